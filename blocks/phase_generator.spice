* ------------------------------------------------------------------------------
* phase_generator.spice    CML quadrature divide-by-2 with CMOS phase buffers
* ------------------------------------------------------------------------------

.subckt phase_generator tank_p tank_n i_cml_q v_clk clk0 clk90 clk180 clk270 vdd vss

* ==============================================================================
* Clock coupling from the tank
* ==============================================================================

xcc_p  tank_p  ck_p  sky130_fd_pr__cap_mim_m3_1  w=7     l=7      $ 100 fF, 0.68 of the tank swing at the gates
xcc_n  tank_n  ck_n  sky130_fd_pr__cap_mim_m3_1  w=7     l=7
xrb_p  v_clk   ck_p  vss  sky130_fd_pr__res_high_po  w=0.35  l=19  $ 20 kOhm, corner near 60 MHz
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

xmbd   i_cml_q  i_cml_q  vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.3  m=1    ad=0.58 as=0.58 pd=4.58   ps=4.58    $ 20 uA unit, 2 um finger
xmtm   tail_m   i_cml_q  vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.3  m=60   ad=0.58 as=0.58 pd=4.58   ps=4.58    $ 1:60, about 1.1 mA a latch
xmts   tail_s   i_cml_q  vss  vss  sky130_fd_pr__nfet_01v8  w=2    l=0.3  m=60   ad=0.58 as=0.58 pd=4.58   ps=4.58

* ==============================================================================
* Master latch (I), transparent while tank_p is high
* ==============================================================================

* The im load is drawn 5 % longer than ip. A fully symmetric divider can rest in
* its balanced state from the DC point and never divide, and the small offset
* this gives is removed by the AC-coupled buffers.

xmcm1  tr_m  ck_p  tail_m  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15  m=2  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt keeps the tail in saturation at v_clk
xmcm2  lt_m  ck_n  tail_m  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15  m=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdm1  im    qm    tr_m    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15  m=1  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ lvt, gain above 1 with the body effect
xmdm2  ip    qp    tr_m    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15  m=1  ad=2.9  as=2.9  pd=20.58 ps=20.58
xmlm1  im    ip    lt_m    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15  m=1  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ holds 0.6 V across the hold phase
xmlm2  ip    im    lt_m    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15  m=1  ad=2.9  as=2.9  pd=20.58 ps=20.58
xrlm1  vdd   ip    vss  sky130_fd_pr__res_high_po  w=1.41  l=1     $ 500 Ohm, 0.6 V swing
xrlm2  vdd   im    vss  sky130_fd_pr__res_high_po  w=1.41  l=1.05

* ==============================================================================
* Slave latch (Q), transparent while tank_n is high
* ==============================================================================

xmcs1  tr_s  ck_n  tail_s  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15  m=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcs2  lt_s  ck_p  tail_s  vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15  m=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xmds1  qm    ip    tr_s    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15  m=1  ad=2.9  as=2.9  pd=20.58 ps=20.58
xmds2  qp    im    tr_s    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15  m=1  ad=2.9  as=2.9  pd=20.58 ps=20.58
xmls1  qm    qp    lt_s    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15  m=1  ad=2.9  as=2.9  pd=20.58 ps=20.58
xmls2  qp    qm    lt_s    vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15  m=1  ad=2.9  as=2.9  pd=20.58 ps=20.58
xrls1  vdd   qp    vss  sky130_fd_pr__res_high_po  w=1.41  l=1
xrls2  vdd   qm    vss  sky130_fd_pr__res_high_po  w=1.41  l=1

* latch outputs to the other latch and the buffers, 30 um each
cw_ip  ip  vss  5f
cw_im  im  vss  5f
cw_qp  qp  vss  5f
cw_qm  qm  vss  5f

* ==============================================================================
* CML-to-CMOS buffers
* ==============================================================================

* Each buffer inverts three times, so clk0 is taken from im to follow ip.

* clk0 from im
xcb0   im    bi0   sky130_fd_pr__cap_mim_m3_1  w=4.5  l=4.5  $ 44 fF, 4x the inverter input
xrf0   bi0   bf0   vss  sky130_fd_pr__res_high_po  w=0.35  l=29  $ 30 kOhm self-bias
xmn10  bf0   bi0   vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=2   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 1 um unit finger keeps trip points equal
xmp10  bf0   bi0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  m=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn20  bs0   bf0   vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=4   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ fanout of 2 to 2.5
xmp20  bs0   bf0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  m=4   ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn30  clk0  bs0   vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=8   ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 100 fF spine at 2 GHz
xmp30  clk0  bs0   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.1 l=0.15  m=9   ad=0.61 as=0.61 pd=4.78  ps=4.78  $ ratio trimmed for 50 % duty

* clk90 from qm
xcb1   qm    bi1   sky130_fd_pr__cap_mim_m3_1  w=4.5  l=4.5
xrf1   bi1   bf1   vss  sky130_fd_pr__res_high_po  w=0.35  l=29
xmn11  bf1   bi1   vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=2   ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp11  bf1   bi1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  m=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn21  bs1   bf1   vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=4   ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp21  bs1   bf1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  m=4   ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn31  clk90 bs1   vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=8   ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp31  clk90 bs1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.1 l=0.15  m=9   ad=0.61 as=0.61 pd=4.78  ps=4.78

* clk180 from ip
xcb2   ip    bi2   sky130_fd_pr__cap_mim_m3_1  w=4.5  l=4.5
xrf2   bi2   bf2   vss  sky130_fd_pr__res_high_po  w=0.35  l=29
xmn12  bf2   bi2   vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=2   ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp12  bf2   bi2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  m=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn22  bs2   bf2   vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=4   ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp22  bs2   bf2   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  m=4   ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn32  clk180 bs2  vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=8   ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp32  clk180 bs2  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.1 l=0.15  m=9   ad=0.61 as=0.61 pd=4.78  ps=4.78

* clk270 from qp
xcb3   qp    bi3   sky130_fd_pr__cap_mim_m3_1  w=4.5  l=4.5
xrf3   bi3   bf3   vss  sky130_fd_pr__res_high_po  w=0.35  l=29
xmn13  bf3   bi3   vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=2   ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp13  bf3   bi3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  m=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn23  bs3   bf3   vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=4   ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp23  bs3   bf3   vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15  m=4   ad=0.58 as=0.58 pd=4.58  ps=4.58
xmn33  clk270 bs3  vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15  m=8   ad=0.29 as=0.29 pd=2.58  ps=2.58
xmp33  clk270 bs3  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2.1 l=0.15  m=9   ad=0.61 as=0.61 pd=4.78  ps=4.78

.ends phase_generator
