* ------------------------------------------------------------------------------
* phase_generator.spice    CML quadrature divide-by-2 with CMOS phase buffers
* ------------------------------------------------------------------------------

.subckt phase_generator tank_p tank_n i_cml_q v_clk clk0 clk90 clk180 clk270 vdd vss

* ==============================================================================
* Clock coupling from the tank
* ==============================================================================

xcc_p  tank_p  ck_p                 sky130_fd_pr__cap_mim_m3_1  w=12.1  l=12.1  $ 290 fF, 0.61 of the tank swing at the gates of the eight-finger clock pairs
xcc_n  tank_n  ck_n                 sky130_fd_pr__cap_mim_m3_1  w=12.1  l=12.1
xrb_p  v_clk   ck_p    vss          sky130_fd_pr__res_high_po  w=0.35  l=19    $ 20 kOhm, corner near 25 MHz with the gates
xrb_n  v_clk   ck_n    vss          sky130_fd_pr__res_high_po  w=0.35  l=19

* Wire capacitance of every net below is read from the extraction of the
* drawn block (phase_generator layout, development run of its final
* drawing), coupling to other nets counted to vss.
cw_tank_p  tank_p  vss  23f
cw_tank_n  tank_n  vss  22f
cw_ck_p    ck_p    vss  76f
cw_ck_n    ck_n    vss  76f
cw_vclk    v_clk   vss  10f

* ==============================================================================
* Tail bias
* ==============================================================================
* mult equal to m gives a device of m fingers the mismatch of its whole area.
* Without it the kit draws one offset for all the fingers together.

xmbd   i_cml_q i_cml_q vss     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.6                 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 20 uA unit, the tails' finger
xmtm   tail_m  i_cml_q vss     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.6   m=60 mult=60  ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 1:60, about 1.1 mA a latch; 0.6 um long for 0.28 mV, since 1 mV between the tails skews I against Q by 0.6 deg
xmts   tail_s  i_cml_q vss     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.6   m=60 mult=60  ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* Master latch (I), transparent while tank_p is high
* ==============================================================================
* The im load is drawn 0.2 % longer than ip. A fully symmetric divider can
* rest in its balanced state from the DC point and never divide.

xmcm1  tr_m    ck_p    tail_m  vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  m=8 mult=8    ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 1.8 mV offset; at the least swing the clock pairs set most of the divider's quadrature error
xmcm2  lt_m    ck_n    tail_m  vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  m=8 mult=8    ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdm1  im      qm      tr_m    vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15                ad=2.9 as=2.9 pd=20.58 ps=20.58      $ lvt, gain above 1 with the body effect
xmdm2  ip      qp      tr_m    vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15                ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlm1  im      ip      lt_m    vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15                ad=2.9 as=2.9 pd=20.58 ps=20.58      $ holds the swing across the hold phase
xmlm2  ip      im      lt_m    vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15                ad=2.9 as=2.9 pd=20.58 ps=20.58
xrlm1  vdd     ip      vss          sky130_fd_pr__res_high_po  w=4.23  l=8.9   $ 800 Ohm, 0.9 V swing for steep buffer inputs; 4.23 um wide for 0.4 % matching
xrlm2  vdd     im      vss          sky130_fd_pr__res_high_po  w=4.23  l=8.92  $ 0.2 % longer starts the divide; 2.2 % left clk0 3.6 deg late at ff

* ==============================================================================
* Slave latch (Q), transparent while tank_n is high
* ==============================================================================

xmcs1  tr_s    ck_n    tail_s  vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  m=8 mult=8    ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcs2  lt_s    ck_p    tail_s  vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=0.15  m=8 mult=8    ad=2.32 as=2.32 pd=16.58 ps=16.58
xmds1  qm      ip      tr_s    vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15                ad=2.9 as=2.9 pd=20.58 ps=20.58
xmds2  qp      im      tr_s    vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15                ad=2.9 as=2.9 pd=20.58 ps=20.58
xmls1  qm      qp      lt_s    vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15                ad=2.9 as=2.9 pd=20.58 ps=20.58
xmls2  qp      qm      lt_s    vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=0.15                ad=2.9 as=2.9 pd=20.58 ps=20.58
xrls1  vdd     qp      vss          sky130_fd_pr__res_high_po  w=4.23  l=8.9
xrls2  vdd     qm      vss          sky130_fd_pr__res_high_po  w=4.23  l=8.9

* latch outputs, less the input capacitor's 8.6 fF of fringe to bi
cw_ip  ip  vss  35f
cw_im  im  vss  35f
cw_qp  qp  vss  35f
cw_qm  qm  vss  35f
cw_tail_m  tail_m   vss  118f
cw_tail_s  tail_s   vss  115f
cw_bias    i_cml_q  vss  216f

* ==============================================================================
* CML-to-CMOS buffers
* ==============================================================================
* Each buffer inverts three times, so clk0 is taken from im to follow ip. The
* first two stages are AC-coupled and each rests at its own trip point through
* a feedback resistor. The output stage pulls down through a footer whose gate
* is the duty loop's trim, so the loop moves only the falling edges and leaves
* the rising edges, which set the quadrature, where the dividers put them.
* The loop does not correct a rising edge that the buffer itself moves. The
* first stage's PMOS and the second stage's NMOS carry that edge, so the first
* stage is wide and fast rather than long.
* The PMOS of the first two stages are 0.18 um long. At ss, 1.71 V and -40 C a
* 0.25 um PMOS gives 8 uA/um at 1.2 V against 90 uA/um for the NMOS, and a
* first stage drawn with it rested at 0.66 V and swung only 0.26 to 0.99 V.
* An lvt PMOS tracks the NMOS better over the corners but matches 1.9 times
* worse, and the worst quadrature error of ten samples at ss grew to 3.1 deg.
* The NMOS of the first two stages are lvt. Each stage rests where its NMOS
* and PMOS currents meet, and at ss and -40 C a standard NMOS there is barely
* on, so each stage gave a gain near 1.3 at 2 GHz once its drawn wire was
* added and the outputs lost their edges. The lvt NMOS raises the current
* and the gain at that point. Its offset is 1.6 times that of a standard
* device, but each AC-coupled stage nulls its own trip point.
* The second stage has its own coupling capacitor so that its output rests
* near mid-rail at the DC point. Driven directly, it rested near a rail, the
* trim started at the supply and took 12 ns to settle at ss.
* The first stage is not sized up. Twice as wide, with its capacitor
* doubled, it loads the latch outputs and raised the worst of ten samples at
* ss and -40 C from 4.40 to 5.21 deg.

* clk0 from im; the inner nets' wire from the drawn buffer, its MiM
* capacitors' fringe left out
xcb0   im      bi0                  sky130_fd_pr__cap_mim_m3_1  w=9.43 l=9.43   $ 180 fF, about twice bi's gates and wire; at 120 fF the drawn stages lost their edges at ss -40 C
xrf0   bi0     bf0     vss          sky130_fd_pr__res_high_po  w=0.35 l=9.5    $ 10 kOhm self-bias, 3 ns with the capacitor; 30 kOhm settled the phases only after 12 ns
xmn10  bf0     bi0     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.25                ad=3.48 as=3.48 pd=24.58 ps=24.58    $ 0.25 um long for matching
xmp10  bf0     bi0     vdd     vdd  sky130_fd_pr__pfet_01v8     w=36    l=0.18                ad=10.44 as=10.44 pd=72.58 ps=72.58    $ 3x the NMOS for a trip point near mid-rail at ss -40 C; 2.3 mV offset
xcs0   bf0     bj0                  sky130_fd_pr__cap_mim_m3_1  w=9.43 l=9.43   $ 180 fF, 2x the second stage's input
xrs0   bj0     bs0     vss          sky130_fd_pr__res_high_po  w=0.35 l=9.5    $ 10 kOhm self-bias
xmn20  bs0     bj0     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5.3   l=0.2   m=3 mult=3    ad=1.54 as=1.54 pd=11.18 ps=11.18    $ three fingers drive the output stage and its 15 fF of drawn wire
xmp20  bs0     bj0     vdd     vdd  sky130_fd_pr__pfet_01v8     w=10.6  l=0.18  m=3 mult=3    ad=3.074 as=3.074 pd=21.78 ps=21.78    $ twice the NMOS, 0.18 um long as in the first stage
xmn30  clk0    bs0     ft0     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  m=5 mult=5    ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 100 fF spine at 2 GHz, in series with the footer
xmf30  ft0     trim_a  vss     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  m=6 mult=6    ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 24 um, weak enough that its drop still moves the edge with the trim up to the supply; the trim settles near 1.1 V
xmp30  clk0    bs0     vdd     vdd  sky130_fd_pr__pfet_01v8     w=4.7   l=0.15  m=4 mult=4    ad=1.363 as=1.363 pd=9.98 ps=9.98    $ ratio leaves the trim mid-range at every corner
cw_bi0   bi0   vss  9f
cw_bf0   bf0   vss  12f
cw_bj0   bj0   vss  9f
cw_bs0   bs0   vss  15f
cw_bibf0 bi0   bf0 2.2f
cw_bjbs0 bj0   bs0 2f
cw_clk0  clk0  vss  25f

* clk90 from qm
xcb1   qm      bi1                  sky130_fd_pr__cap_mim_m3_1  w=9.43 l=9.43
xrf1   bi1     bf1     vss          sky130_fd_pr__res_high_po  w=0.35 l=9.5
xmn11  bf1     bi1     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.25                ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp11  bf1     bi1     vdd     vdd  sky130_fd_pr__pfet_01v8     w=36    l=0.18                ad=10.44 as=10.44 pd=72.58 ps=72.58
xcs1   bf1     bj1                  sky130_fd_pr__cap_mim_m3_1  w=9.43 l=9.43
xrs1   bj1     bs1     vss          sky130_fd_pr__res_high_po  w=0.35 l=9.5
xmn21  bs1     bj1     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5.3   l=0.2   m=3 mult=3    ad=1.54 as=1.54 pd=11.18 ps=11.18
xmp21  bs1     bj1     vdd     vdd  sky130_fd_pr__pfet_01v8     w=10.6  l=0.18  m=3 mult=3    ad=3.074 as=3.074 pd=21.78 ps=21.78
xmn31  clk90   bs1     ft1     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  m=5 mult=5    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf31  ft1     trim_b  vss     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  m=6 mult=6    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp31  clk90   bs1     vdd     vdd  sky130_fd_pr__pfet_01v8     w=4.7   l=0.15  m=4 mult=4    ad=1.363 as=1.363 pd=9.98 ps=9.98
cw_bi1   bi1   vss  9f
cw_bf1   bf1   vss  12f
cw_bj1   bj1   vss  9f
cw_bs1   bs1   vss  15f
cw_bibf1 bi1   bf1 2.2f
cw_bjbs1 bj1   bs1 2f
cw_clk90  clk90  vss  25f

* clk180 from ip
xcb2   ip      bi2                  sky130_fd_pr__cap_mim_m3_1  w=9.43 l=9.43
xrf2   bi2     bf2     vss          sky130_fd_pr__res_high_po  w=0.35 l=9.5
xmn12  bf2     bi2     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.25                ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp12  bf2     bi2     vdd     vdd  sky130_fd_pr__pfet_01v8     w=36    l=0.18                ad=10.44 as=10.44 pd=72.58 ps=72.58
xcs2   bf2     bj2                  sky130_fd_pr__cap_mim_m3_1  w=9.43 l=9.43
xrs2   bj2     bs2     vss          sky130_fd_pr__res_high_po  w=0.35 l=9.5
xmn22  bs2     bj2     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5.3   l=0.2   m=3 mult=3    ad=1.54 as=1.54 pd=11.18 ps=11.18
xmp22  bs2     bj2     vdd     vdd  sky130_fd_pr__pfet_01v8     w=10.6  l=0.18  m=3 mult=3    ad=3.074 as=3.074 pd=21.78 ps=21.78
xmn32  clk180  bs2     ft2     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  m=5 mult=5    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf32  ft2     trim_a  vss     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  m=6 mult=6    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp32  clk180  bs2     vdd     vdd  sky130_fd_pr__pfet_01v8     w=4.7   l=0.15  m=4 mult=4    ad=1.363 as=1.363 pd=9.98 ps=9.98
cw_bi2   bi2   vss  9f
cw_bf2   bf2   vss  12f
cw_bj2   bj2   vss  9f
cw_bs2   bs2   vss  15f
cw_bibf2 bi2   bf2 2.2f
cw_bjbs2 bj2   bs2 2f
cw_clk180  clk180  vss  25f

* clk270 from qp
xcb3   qp      bi3                  sky130_fd_pr__cap_mim_m3_1  w=9.43 l=9.43
xrf3   bi3     bf3     vss          sky130_fd_pr__res_high_po  w=0.35 l=9.5
xmn13  bf3     bi3     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.25                ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp13  bf3     bi3     vdd     vdd  sky130_fd_pr__pfet_01v8     w=36    l=0.18                ad=10.44 as=10.44 pd=72.58 ps=72.58
xcs3   bf3     bj3                  sky130_fd_pr__cap_mim_m3_1  w=9.43 l=9.43
xrs3   bj3     bs3     vss          sky130_fd_pr__res_high_po  w=0.35 l=9.5
xmn23  bs3     bj3     vss     vss  sky130_fd_pr__nfet_01v8_lvt w=5.3   l=0.2   m=3 mult=3    ad=1.54 as=1.54 pd=11.18 ps=11.18
xmp23  bs3     bj3     vdd     vdd  sky130_fd_pr__pfet_01v8     w=10.6  l=0.18  m=3 mult=3    ad=3.074 as=3.074 pd=21.78 ps=21.78
xmn33  clk270  bs3     ft3     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  m=5 mult=5    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf33  ft3     trim_b  vss     vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15  m=6 mult=6    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp33  clk270  bs3     vdd     vdd  sky130_fd_pr__pfet_01v8     w=4.7   l=0.15  m=4 mult=4    ad=1.363 as=1.363 pd=9.98 ps=9.98
cw_bi3   bi3   vss  9f
cw_bf3   bf3   vss  12f
cw_bj3   bj3   vss  9f
cw_bs3   bs3   vss  15f
cw_bibf3 bi3   bf3 2.2f
cw_bjbs3 bj3   bs3 2f
cw_clk270  clk270  vss  25f

* ==============================================================================
* Duty-cycle loop
* ==============================================================================
* clk0 and clk180 are summed through equal resistors, so sum_a carries their
* common duty with almost no ripple, and the difference to mid-rail is
* integrated on the footer gates. clk90 and clk270 have a loop of their own.

* mid-rail reference
xrmd1  vdd     mid     vss          sky130_fd_pr__res_high_po  w=0.35  l=20    $ 20 kOhm, stiff against the kicks of both amplifiers' inputs; 5 % longer than the lower leg, so that the duty measured at mid-rail is near 50.5 % in place of 51.5
xrmd2  mid     vss     vss          sky130_fd_pr__res_high_po  w=0.35  l=19
xcmd   mid     vss                  sky130_fd_pr__cap_mim_m3_1  w=14   l=14    $ 400 fF, 4 ns
cw_mid    mid     vss  61f

* loop of clk0 and clk180
xrsa0  clk0    sum_a   vss          sky130_fd_pr__res_high_po  w=0.35  l=14.25 $ 15 kOhm: 7.5 kOhm on sum moves its pole (with about 48 fF) from near 110 to 440 MHz, past the loop's crossover
xrsa1  clk180  sum_a   vss          sky130_fd_pr__res_high_po  w=0.35  l=14.25
xcta   vss     trim_a  vss     vss  sky130_fd_pr__nfet_01v8     w=4     l=1.8   m=1 mult=1    ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 60 fF of gate beside the footers' 60 fF; with the stronger buffers the trim moves the duty less, and 120 fF left the trim still drifting at 12 ns at ss -40 C
xmota  ots_a   i_cml_q vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=0.3   m=12 mult=12  ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 240 uA; at 120 uA the trim crept from the supply and the outputs settled at 12 to 14 ns at ss; no ringing lobe above 1 % at tt, ss or ff (duty bench, drawn)
xmoaa  otd_a   sum_a   ots_a   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5                 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 8 um for twice the gain of a 4 um pair at the same current
xmoba  trim_a  mid     ots_a   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5                 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmoca  otd_a   otd_a   vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.5                 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoda  trim_a  otd_a   vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.5                 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_trim_a trim_a  vss  45f

* loop of clk90 and clk270
xrsb0  clk90   sum_b   vss          sky130_fd_pr__res_high_po  w=0.35  l=14.25
xrsb1  clk270  sum_b   vss          sky130_fd_pr__res_high_po  w=0.35  l=14.25
xctb   vss     trim_b  vss     vss  sky130_fd_pr__nfet_01v8     w=4     l=1.8   m=1 mult=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmotb  ots_b   i_cml_q vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=0.3   m=12 mult=12  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoab  otd_b   sum_b   ots_b   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5                 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmobb  trim_b  mid     ots_b   vss  sky130_fd_pr__nfet_01v8     w=8     l=0.5                 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmocb  otd_b   otd_b   vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.5                 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmodb  trim_b  otd_b   vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.5                 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_trim_b trim_b  vss  46f

.ends phase_generator
