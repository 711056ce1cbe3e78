* ------------------------------------------------------------------------------
* feedback_divider.spice    CML and TSPC divide-by-32 with fvco/64 tap
* ------------------------------------------------------------------------------

.subckt feedback_divider tank_p tank_n i_cml_fb v_clk fb tap vdd vss

* ==============================================================================
* Clock coupling from the tank
* ==============================================================================

xcc_p  tank_p  ck_p  sky130_fd_pr__cap_mim_m3_1  w=6     l=6      $ 75 fF, 0.69 of the tank swing at the gates
xcc_n  tank_n  ck_n  sky130_fd_pr__cap_mim_m3_1  w=6     l=6
xrb_p  v_clk   ck_p  vss  sky130_fd_pr__res_high_po  w=0.35  l=19  $ 20 kOhm, corner near 70 MHz
xrb_n  v_clk   ck_n  vss  sky130_fd_pr__res_high_po  w=0.35  l=19

* tank to coupling caps, 20 um each
cw_tank_p  tank_p  vss  3f
cw_tank_n  tank_n  vss  3f
* coupling caps to both latches, 25 um each
cw_ck_p    ck_p    vss  4f
cw_ck_n    ck_n    vss  4f

* ==============================================================================
* Tail bias
* ==============================================================================

xmbd   i_cml_fb i_cml_fb vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.3  m=1    ad=0.58 as=0.58 pd=4.58   ps=4.58    $ 20 uA unit, 2 um finger
xmtm   tail_m   i_cml_fb vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.3  m=40   ad=0.58 as=0.58 pd=4.58   ps=4.58    $ 1:40, about 0.7 mA a latch
xmts   tail_s   i_cml_fb vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.3  m=40   ad=0.58 as=0.58 pd=4.58   ps=4.58

* ==============================================================================
* Master latch, transparent while tank_p is high
* ==============================================================================

* The im load is drawn 5 % longer than ip. A fully symmetric divider can rest in
* its balanced state from the DC point and never divide, and the offset does not
* pass the AC-coupled buffer.
xmcm1  tr_m  ck_p  tail_m  vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15  m=2  ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt keeps the tail in saturation at v_clk
xmcm2  lt_m  ck_n  tail_m  vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15  m=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmdm1  im    qm    tr_m    vss  sky130_fd_pr__nfet_01v8_lvt w=7  l=0.15  m=1  ad=2.03 as=2.03 pd=14.58 ps=14.58  $ lvt, gain above 1 with the body effect
xmdm2  ip    qp    tr_m    vss  sky130_fd_pr__nfet_01v8_lvt w=7  l=0.15  m=1  ad=2.03 as=2.03 pd=14.58 ps=14.58
xmlm1  im    ip    lt_m    vss  sky130_fd_pr__nfet_01v8_lvt w=7  l=0.15  m=1  ad=2.03 as=2.03 pd=14.58 ps=14.58
xmlm2  ip    im    lt_m    vss  sky130_fd_pr__nfet_01v8_lvt w=7  l=0.15  m=1  ad=2.03 as=2.03 pd=14.58 ps=14.58
xrlm1  vdd   ip    vss  sky130_fd_pr__res_high_po  w=1.41  l=2.05  $ 750 Ohm, 0.65 V swing
xrlm2  vdd   im    vss  sky130_fd_pr__res_high_po  w=1.41  l=2.15

* ==============================================================================
* Slave latch, transparent while tank_n is high
* ==============================================================================

xmcs1  tr_s  ck_n  tail_s  vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15  m=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcs2  lt_s  ck_p  tail_s  vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15  m=2  ad=1.74 as=1.74 pd=12.58 ps=12.58
xmds1  qm    ip    tr_s    vss  sky130_fd_pr__nfet_01v8_lvt w=7  l=0.15  m=1  ad=2.03 as=2.03 pd=14.58 ps=14.58
xmds2  qp    im    tr_s    vss  sky130_fd_pr__nfet_01v8_lvt w=7  l=0.15  m=1  ad=2.03 as=2.03 pd=14.58 ps=14.58
xmls1  qm    qp    lt_s    vss  sky130_fd_pr__nfet_01v8_lvt w=7  l=0.15  m=1  ad=2.03 as=2.03 pd=14.58 ps=14.58
xmls2  qp    qm    lt_s    vss  sky130_fd_pr__nfet_01v8_lvt w=7  l=0.15  m=1  ad=2.03 as=2.03 pd=14.58 ps=14.58
xrls1  vdd   qp    vss  sky130_fd_pr__res_high_po  w=1.41  l=2.05
xrls2  vdd   qm    vss  sky130_fd_pr__res_high_po  w=1.41  l=2.05

* Latch outputs, from the drawn phase generator's extraction of its own latch
* outputs, each with the same kind of route to the clock pairs and a buffer.
cw_ip  ip  vss  35f
cw_im  im  vss  35f
cw_qp  qp  vss  35f
cw_qm  qm  vss  35f

* ==============================================================================
* CML-to-CMOS buffer
* ==============================================================================
* Two inversions, so clk2g follows ip. The first stage is AC-coupled and rests
* at its own trip point through the feedback resistor. The output stage is
* driven from it directly and, drawn with the same devices, rests near its
* trip point too.
* The NMOS of both stages are lvt. At ss, 1.71 V and -40 C a standard NMOS at
* the trip point is barely on. With the drawn wire on its nets the standard
* first stage gained less than 1 at 2 GHz, and the divider stopped at every
* swing up to 1.8 V. Stages of 2 um NMOS and 6 um PMOS left clk2g between
* 0.35 and 1.04 V at that corner, and the divider stopped too. Both stages
* conduct at their trip points and draw about 0.3 mA at tt.

xcb    ip     bi                  sky130_fd_pr__cap_mim_m3_1  w=6.3   l=6.3   $ 83 fF, about twice bi's gates and wire
xrf    bi     bf     vss          sky130_fd_pr__res_high_po  w=0.35  l=9.5   $ 10 kOhm self-bias, 1.3 ns with the capacitor
xmn1   bf     bi     vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15 m=2  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1.6 at 2 GHz at ss -40 C into bf's wire and the output stage, against 0.24 for a 1 um standard stage
xmp1   bf     bi     vdd    vdd   sky130_fd_pr__pfet_01v8      w=4  l=0.15 m=4  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 4x the NMOS, trip point near 0.75 V at ss -40 C
xmn2   clk2g  bf     vss    vss   sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15 m=2  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 15 fF of wire and the first TSPC stage's clock gates
xmp2   clk2g  bf     vdd    vdd   sky130_fd_pr__pfet_01v8      w=4  l=0.15 m=4  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ same ratio as the first stage, so it rests at bf's level

* Buffer nets, from the drawn phase generator's extraction of its first
* buffer stage. The input capacitor's fringe is counted to vss, scaled from
* that block's 8.6 fF by the plate's perimeter.
cw_bi     bi     vss  9f
cw_cb     bi     vss  5.7f
cw_bf     bf     vss  12f
cw_bibf   bi     bf   2.2f
cw_clk2g  clk2g  vss  15f

* ==============================================================================
* TSPC ripple divide-by-16 and tap
* ==============================================================================

* clk2g to d1, 2 GHz
xmp1a  x1     d1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 m=1   ad=0.435 as=0.435 pd=3.58  ps=3.58   $ 2 GHz toggle at ss
xmp1b  a1     clk2g  x1     vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 m=1   ad=0.435 as=0.435 pd=3.58  ps=3.58
xmn1a  a1     d1     vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp1c  b1     clk2g  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 m=1   ad=0.435 as=0.435 pd=3.58  ps=3.58
xmn1b  b1     a1     y1     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn1c  y1     clk2g  vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp1d  d1     b1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 m=1   ad=0.435 as=0.435 pd=3.58  ps=3.58
xmn1d  d1     clk2g  z1     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn1e  z1     b1     vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* d1 to d2, 1 GHz
xmp2a  x2     d2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 m=1   ad=0.435 as=0.435 pd=3.58  ps=3.58
xmp2b  a2     d1     x2     vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 m=1   ad=0.435 as=0.435 pd=3.58  ps=3.58
xmn2a  a2     d2     vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp2c  b2     d1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 m=1   ad=0.435 as=0.435 pd=3.58  ps=3.58
xmn2b  b2     a2     y2     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn2c  y2     d1     vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp2d  d2     b2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 m=1   ad=0.435 as=0.435 pd=3.58  ps=3.58
xmn2d  d2     d1     z2     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn2e  z2     b2     vss    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* d2 to d3, 500 MHz
xmp3a  x3     d3     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ slow stages at near-minimum width
xmp3b  a3     d2     x3     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn3a  a3     d3     vss    vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmp3c  b3     d2     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn3b  b3     a3     y3     vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmn3c  y3     d2     vss    vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmp3d  d3     b3     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn3d  d3     d2     z3     vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmn3e  z3     b3     vss    vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88

* d3 to d4, 250 MHz
xmp4a  x4     d4     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp4b  a4     d3     x4     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn4a  a4     d4     vss    vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmp4c  b4     d3     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn4b  b4     a4     y4     vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmn4c  y4     d3     vss    vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmp4d  d4     b4     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn4d  d4     d3     z4     vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmn4e  z4     b4     vss    vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88

* d4 to d5, tap stage
* The tap stage is clocked through its own buffer. Its load on d4 changes with
* its state, which toggles every fb cycle, and on d4 directly it would move
* every other fb edge.
xmnb1  d4_n   d4     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ small load on d4
xmpb1  d4_n   d4     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 m=1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb2  d4_tap d4_n   vss    vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189  as=0.189  pd=1.88 ps=1.88
xmpb2  d4_tap d4_n   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.3  l=0.15 m=1   ad=0.377  as=0.377  pd=3.18 ps=3.18
xmp5a  x5     d5     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmp5b  a5     d4_tap x5     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn5a  a5     d5     vss    vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmp5c  b5     d4_tap vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn5b  b5     a5     y5     vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmn5c  y5     d4_tap vss    vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmp5d  d5     b5     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xmn5d  d5     d4_tap z5     vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88
xmn5e  z5     b5     vss    vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88

* ==============================================================================
* Output drivers
* ==============================================================================

* fb leaves through three stages of rising size. Its edge into the PFD wire
* then matches the reference receiver's, since the PFD fires later on a
* slower edge, and d4 sees one small gate.
xmnf1  fb_a   d4     vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 m=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ small load on d4
xmpf1  fb_a   d4     vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 m=1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnf2  fb_b   fb_a   vss    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 m=1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpf2  fb_b   fb_a   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 m=1   ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmnf3  fb     fb_b   vss    vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 m=1   ad=0.725  as=0.725  pd=5.58 ps=5.58   $ 30 fF of wire and the PFD inputs, about buf_4
xmpf3  fb     fb_b   vdd    vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 m=1   ad=1.16   as=1.16   pd=8.58 ps=8.58
xmnt   tap   d5    vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15 m=1   ad=0.189 as=0.189 pd=1.88  ps=1.88   $ 10 fF logic input
xmpt   tap   d5    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends feedback_divider
