* ------------------------------------------------------------------------------
* vco.spice    NMOS cross-coupled LC oscillator with bank and tail
* ------------------------------------------------------------------------------

.subckt vco vz vp band0 band1 band2 band3 tail0 tail1 tail2 tail3 det_reset
+ var_settle i_tail i_cmp v_swing v_var tank_p tank_n coil_ct swing_ok vdd vss

* ==============================================================================
* Core
* ==============================================================================
xm_core_p       tank_p     tank_n     vss        vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=48   ad=1.45 as=1.45 pd=10.58 ps=10.58  $ near weak inversion at ss, code 0
xm_core_n       tank_n     tank_p     vss        vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=48   ad=1.45 as=1.45 pd=10.58 ps=10.58  $ near weak inversion at ss, code 0
cw_tank_p       tank_p     vss                           15f  $ 100 um across bank and varactors
cw_tank_n       tank_n     vss                           15f  $ 100 um across bank and varactors

xc_fixed        tank_p     tank_n                        sky130_fd_pr__cap_mim_m3_1   w=13.2  l=13.2         $ 0.36 pF across the tank, centres band 8 near 4.0 GHz

* ==============================================================================
* Tail
* ==============================================================================
* The base source is always on and each tail bit switches a binary segment
* by its gate, pulled to vdd when off, so no series switch eats headroom.
* In lock the mirror gates (tail_gate) sit on tail_filt, a 55 kHz low-pass
* of the diode that keeps its noise and the bias block's off the tail. While
* var_settle is high (calibration) they sit on the diode itself, so that a
* code step settles as fast as without the filter. tail_filt keeps tracking
* the diode meanwhile, so the change-over moves the tail by only 0.4 %.

xm_tail_diode   i_tail     i_tail     vdd        vdd     sky130_fd_pr__pfet_01v8  w=2     l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA sunk, unit of every segment
xm_tail_base    coil_ct    tail_gate  vdd        vdd     sky130_fd_pr__pfet_01v8  w=2     l=0.35  m=125  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 mA at code 0
cw_tail_gate    i_tail     vdd                           10f  $ 60 um bias line

* gate filter
xr_tail_filter  i_tail     tail_filt  vss                sky130_fd_pr__res_high_po    w=0.35  l=267          $ 250 kohm
xc_tail_filter  tail_filt  vdd                           sky130_fd_pr__cap_mim_m3_1   w=70    l=70           $ 9.8 pF to vdd, as the diode is referred
xm_tail_direct  tail_gate  var_settle i_tail     vss     sky130_fd_pr__nfet_01v8  w=4     l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ calibration, far below the diode's 15 kohm
xm_tail_filtered tail_gate settle_b   tail_filt  vss     sky130_fd_pr__nfet_01v8  w=8     l=0.15         ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lock, wide so that its own noise stays small
cw_tail_filter  tail_gate  vdd                           6f  $ 40 um along the segment row

xm_tail_seg0    coil_ct    seg_gate0  vdd        vdd     sky130_fd_pr__pfet_01v8  w=2     l=0.35  m=13   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.26 mA segment
xm_tail_pass0   tail_gate  tail0      seg_gate0  vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tail_off0    seg_gate0  tail0      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xm_tail_seg1    coil_ct    seg_gate1  vdd        vdd     sky130_fd_pr__pfet_01v8  w=2     l=0.35  m=27   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.54 mA segment
xm_tail_pass1   tail_gate  tail1      seg_gate1  vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tail_off1    seg_gate1  tail1      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xm_tail_seg2    coil_ct    seg_gate2  vdd        vdd     sky130_fd_pr__pfet_01v8  w=2     l=0.35  m=53   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.06 mA segment
xm_tail_pass2   tail_gate  tail2      seg_gate2  vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tail_off2    seg_gate2  tail2      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xm_tail_seg3    coil_ct    seg_gate3  vdd        vdd     sky130_fd_pr__pfet_01v8  w=2     l=0.35  m=107  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.14 mA segment
xm_tail_pass3   tail_gate  tail3      seg_gate3  vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tail_off3    seg_gate3  tail3      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xc_coil_ct      coil_ct    vss                           sky130_fd_pr__cap_mim_m3_1   w=32    l=32           $ 2.1 pF shunts tail noise at 2f

* ==============================================================================
* Band decoder
* ==============================================================================
* Thermometer code t<k> = (band >= k). Each output comes with its complement
* tn<k>, which biases the unit's bottom plates to vdd while the unit is off.

* predecode
xm_dec_h1_pa    dec_h1_s   band3      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_h1_pb    h1n        band2      dec_h1_s   vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_h1_na    h1n        band3      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_h1_nb    h1n        band2      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_h1i_p    h1         h1n        vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_h1i_n    h1         h1n        vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_h3_pa    h3n        band3      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_h3_pb    h3n        band2      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_h3_na    h3n        band3      dec_h3_s   vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_h3_nb    dec_h3_s   band2      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_h3i_p    h3         h3n        vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_h3i_n    h3         h3n        vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_l1_pa    dec_l1_s   band1      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_l1_pb    l1n        band0      dec_l1_s   vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_l1_na    l1n        band1      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_l1_nb    l1n        band0      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_l1i_p    l1         l1n        vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_l1i_n    l1         l1n        vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_l3_pa    l3n        band1      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_l3_pb    l3n        band0      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_l3_na    l3n        band1      dec_l3_s   vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_l3_nb    dec_l3_s   band0      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_l3i_p    l3         l3n        vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_l3i_n    l3         l3n        vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* units 1 to 3
xm_dec_t1_pa    dec_t1_s   h1         vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t1_pb    tn1        l1         dec_t1_s   vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t1_na    tn1        h1         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t1_nb    tn1        l1         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t2_pa    dec_t2_s   h1         vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t2_pb    tn2        band1      dec_t2_s   vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t2_na    tn2        h1         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t2_nb    tn2        band1      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t3_pa    dec_t3_s   h1         vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t3_pb    tn3        l3         dec_t3_s   vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t3_na    tn3        h1         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t3_nb    tn3        l3         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* units 5 to 7
xm_dec_t5_pa    dec_t5_ps  band3      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t5_pb    tn5        h1         dec_t5_ps  vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t5_pc    tn5        l1         dec_t5_ps  vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t5_na    tn5        band3      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t5_nb    tn5        h1         dec_t5_ns  vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t5_nc    dec_t5_ns  l1         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t6_pa    dec_t6_ps  band3      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t6_pb    tn6        h1         dec_t6_ps  vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t6_pc    tn6        band1      dec_t6_ps  vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t6_na    tn6        band3      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t6_nb    tn6        h1         dec_t6_ns  vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t6_nc    dec_t6_ns  band1      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t7_pa    dec_t7_ps  band3      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t7_pb    tn7        h1         dec_t7_ps  vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t7_pc    tn7        l3         dec_t7_ps  vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t7_na    tn7        band3      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t7_nb    tn7        h1         dec_t7_ns  vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t7_nc    dec_t7_ns  l3         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unit 8
xm_dec_t8_p     tn8        band3      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t8_n     tn8        band3      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* units 9 to 11
xm_dec_t9_pa    dec_t9_ps  h3         vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t9_pb    tn9        band3      dec_t9_ps  vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t9_pc    tn9        l1         dec_t9_ps  vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t9_na    tn9        h3         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t9_nb    tn9        band3      dec_t9_ns  vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t9_nc    dec_t9_ns  l1         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t10_pa   dec_t10_ps h3         vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t10_pb   tn10       band3      dec_t10_ps vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t10_pc   tn10       band1      dec_t10_ps vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t10_na   tn10       h3         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t10_nb   tn10       band3      dec_t10_ns vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t10_nc   dec_t10_ns band1      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t11_pa   dec_t11_ps h3         vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t11_pb   tn11       band3      dec_t11_ps vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t11_pc   tn11       l3         dec_t11_ps vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t11_na   tn11       h3         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t11_nb   tn11       band3      dec_t11_ns vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t11_nc   dec_t11_ns l3         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* units 13 to 15
xm_dec_t13_pa   tn13       h3         vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t13_pb   tn13       l1         vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t13_na   tn13       h3         dec_t13_s  vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t13_nb   dec_t13_s  l1         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t14_pa   tn14       h3         vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t14_pb   tn14       band1      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t14_na   tn14       h3         dec_t14_s  vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t14_nb   dec_t14_s  band1      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t15_pa   tn15       h3         vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t15_pb   tn15       l3         vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_t15_na   tn15       h3         dec_t15_s  vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_t15_nb   dec_t15_s  l3         vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* true outputs (t4, t8 and t12 are h1, band3 and h3)
xm_dec_o1_p     t1         tn1        vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o1_n     t1         tn1        vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_o2_p     t2         tn2        vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o2_n     t2         tn2        vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_o3_p     t3         tn3        vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o3_n     t3         tn3        vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_o5_p     t5         tn5        vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o5_n     t5         tn5        vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_o6_p     t6         tn6        vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o6_n     t6         tn6        vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_o7_p     t7         tn7        vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o7_n     t7         tn7        vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_o9_p     t9         tn9        vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o9_n     t9         tn9        vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_o10_p    t10        tn10       vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o10_n    t10        tn10       vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_o11_p    t11        tn11       vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o11_n    t11        tn11       vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_o13_p    t13        tn13       vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o13_n    t13        tn13       vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_o14_p    t14        tn14       vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o14_n    t14        tn14       vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_dec_o15_p    t15        tn15       vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_dec_o15_n    t15        tn15       vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==============================================================================
* Switched bank
* ==============================================================================
* Each unit is 78 fF a side. The switch sits between the two bottom plates,
* so its on resistance is halved as seen from each side.

xc_bank_p1      tank_p     plate_p1                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1          $ 45 MHz a step at tt
xc_bank_n1      tank_n     plate_n1                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank1        plate_p1   t1         plate_n1   vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 20 um keeps the on loss small
xr_bank_p1      plate_p1   tn1        vss                sky130_fd_pr__res_high_po    w=0.35  l=30           $ 29 kohm, far above the unit reactance
xr_bank_n1      plate_n1   tn1        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t1           t1         vss                           8f  $ 50 um gate line

xc_bank_p2      tank_p     plate_p2                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n2      tank_n     plate_n2                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank2        plate_p2   t2         plate_n2   vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p2      plate_p2   tn2        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n2      plate_n2   tn2        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t2           t2         vss                           8f  $ 50 um gate line

xc_bank_p3      tank_p     plate_p3                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n3      tank_n     plate_n3                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank3        plate_p3   t3         plate_n3   vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p3      plate_p3   tn3        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n3      plate_n3   tn3        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t3           t3         vss                           8f  $ 50 um gate line

xc_bank_p4      tank_p     plate_p4                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n4      tank_n     plate_n4                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank4        plate_p4   h1         plate_n4   vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p4      plate_p4   h1n        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n4      plate_n4   h1n        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t4           h1         vss                           8f  $ 50 um gate line

xc_bank_p5      tank_p     plate_p5                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n5      tank_n     plate_n5                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank5        plate_p5   t5         plate_n5   vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p5      plate_p5   tn5        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n5      plate_n5   tn5        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t5           t5         vss                           8f  $ 50 um gate line

xc_bank_p6      tank_p     plate_p6                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n6      tank_n     plate_n6                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank6        plate_p6   t6         plate_n6   vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p6      plate_p6   tn6        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n6      plate_n6   tn6        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t6           t6         vss                           8f  $ 50 um gate line

xc_bank_p7      tank_p     plate_p7                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n7      tank_n     plate_n7                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank7        plate_p7   t7         plate_n7   vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p7      plate_p7   tn7        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n7      plate_n7   tn7        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t7           t7         vss                           8f  $ 50 um gate line

xc_bank_p8      tank_p     plate_p8                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n8      tank_n     plate_n8                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank8        plate_p8   band3      plate_n8   vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p8      plate_p8   tn8        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n8      plate_n8   tn8        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t8           band3      vss                           8f  $ 50 um gate line

xc_bank_p9      tank_p     plate_p9                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n9      tank_n     plate_n9                      sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank9        plate_p9   t9         plate_n9   vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p9      plate_p9   tn9        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n9      plate_n9   tn9        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t9           t9         vss                           8f  $ 50 um gate line

xc_bank_p10     tank_p     plate_p10                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n10     tank_n     plate_n10                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank10       plate_p10  t10        plate_n10  vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p10     plate_p10  tn10       vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n10     plate_n10  tn10       vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t10          t10        vss                           8f  $ 50 um gate line

xc_bank_p11     tank_p     plate_p11                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n11     tank_n     plate_n11                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank11       plate_p11  t11        plate_n11  vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p11     plate_p11  tn11       vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n11     plate_n11  tn11       vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t11          t11        vss                           8f  $ 50 um gate line

xc_bank_p12     tank_p     plate_p12                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n12     tank_n     plate_n12                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank12       plate_p12  h3         plate_n12  vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p12     plate_p12  h3n        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n12     plate_n12  h3n        vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t12          h3         vss                           8f  $ 50 um gate line

xc_bank_p13     tank_p     plate_p13                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n13     tank_n     plate_n13                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank13       plate_p13  t13        plate_n13  vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p13     plate_p13  tn13       vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n13     plate_n13  tn13       vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t13          t13        vss                           8f  $ 50 um gate line

xc_bank_p14     tank_p     plate_p14                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n14     tank_n     plate_n14                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank14       plate_p14  t14        plate_n14  vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p14     plate_p14  tn14       vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n14     plate_n14  tn14       vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t14          t14        vss                           8f  $ 50 um gate line

xc_bank_p15     tank_p     plate_p15                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xc_bank_n15     tank_n     plate_n15                     sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1   
xm_bank15       plate_p15  t15        plate_n15  vss     sky130_fd_pr__nfet_01v8  w=5     l=0.15  m=4    ad=1.45 as=1.45 pd=10.58 ps=10.58
xr_bank_p15     plate_p15  tn15       vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
xr_bank_n15     plate_n15  tn15       vss                sky130_fd_pr__res_high_po    w=0.35  l=30    
cw_t15          t15        vss                           8f  $ 50 um gate line

* ==============================================================================
* Varactor bias
* ==============================================================================
* v_var comes from about 100 kohm in the bias block, far too weak to recharge
* the gates after the tank's common mode steps, so a follower copies it onto
* var_buf. The follower stays on, so that var_buf does not move when
* var_settle falls. The filter cuts v_var's and the follower's noise above
* 100 kHz.

xm_fol_tail     fol_src    i_cmp      vss        vss     sky130_fd_pr__nfet_01v8  w=2     l=1     m=100  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 uA, 20 times the comparator's diode
xm_fol_in_a     fol_mir    v_var      fol_src    vss     sky130_fd_pr__nfet_01v8  w=20    l=0.5   m=4    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ near weak inversion for a stiff var_buf
xm_fol_in_b     var_buf    var_buf    fol_src    vss     sky130_fd_pr__nfet_01v8  w=20    l=0.5   m=4    ad=5.8 as=5.8 pd=40.58 ps=40.58
xm_fol_mir_a    fol_mir    fol_mir    vdd        vdd     sky130_fd_pr__pfet_01v8  w=20    l=0.5   m=4    ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low Vsg puts fol_mir near var_buf
xm_fol_mir_b    var_buf    fol_mir    vdd        vdd     sky130_fd_pr__pfet_01v8  w=20    l=0.5   m=4    ad=5.8 as=5.8 pd=40.58 ps=40.58
xc_fol_out      var_buf    vss                           sky130_fd_pr__cap_mim_m3_1   w=16    l=16           $ 0.5 pF against the gates' ripple at 2f

xr_var_filter   var_buf    var_filt   vss                sky130_fd_pr__res_high_po    w=0.35  l=171          $ 160 kohm
xc_var_filter   var_filt   vss                           sky130_fd_pr__cap_mim_m3_1   w=70    l=70           $ 9.8 pF, 100 kHz corner

* ==============================================================================
* Fast settle
* ==============================================================================
* While var_settle is high the filter resistor is shorted and every gate is
* tied to var_buf through its own resistor and switch. The switches' wells sit
* at var_buf, so they conduct without body effect, and each is a small part of
* its resistor, so the gate's swing barely reaches it and it rectifies little.
* A switch node shared by both sides of a branch would load the tank even with
* the switch open.

xm_settle_inv_p settle_b   var_settle vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_settle_inv_n settle_b   var_settle vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xm_sw_filt      var_filt   settle_b   var_buf    var_buf sky130_fd_pr__pfet_01v8  w=8     l=0.15         ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 9.8 pF in about 10 ns

xm_sw_z_p       zs_p       settle_b   var_buf    var_buf sky130_fd_pr__pfet_01v8  w=16    l=0.15         ad=4.64 as=4.64 pd=32.58 ps=32.58  $ a tenth of its resistor
xr_sw_z_p       zg_p       zs_p       vss                sky130_fd_pr__res_high_po    w=0.35  l=3.2          $ 4.1 kohm, about 25 ns with the gate
xm_sw_z_n       zs_n       settle_b   var_buf    var_buf sky130_fd_pr__pfet_01v8  w=16    l=0.15         ad=4.64 as=4.64 pd=32.58 ps=32.58
xr_sw_z_n       zg_n       zs_n       vss                sky130_fd_pr__res_high_po    w=0.35  l=3.2

xm_sw_p_p       ps_p       settle_b   var_buf    var_buf sky130_fd_pr__pfet_01v8  w=2     l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a fifth of its resistor
xr_sw_p_p       pg_p       ps_p       vss                sky130_fd_pr__res_high_po    w=0.35  l=10.7         $ 11.6 kohm, about 6 ns with the gate
xm_sw_p_n       ps_n       settle_b   var_buf    var_buf sky130_fd_pr__pfet_01v8  w=2     l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_sw_p_n       pg_n       ps_n       vss                sky130_fd_pr__res_high_po    w=0.35  l=10.7

* ==============================================================================
* Z varactor branch
* ==============================================================================

xc_z_p          tank_p     zg_p                          sky130_fd_pr__cap_mim_m3_1   w=51    l=51           $ 5.23 pF, 5x the branch maximum
xm_z_p          vz         zg_p       vz         vz      sky130_fd_pr__pfet_01v8  w=9.1   l=0.5   m=24   ad=2.639 as=2.639 pd=18.78 ps=18.78  $ Kz 427 to 464 MHz/V over corners, 217 MHz or more over the vz window
xr_z_p          zg_p       var_filt   vss                sky130_fd_pr__res_high_po    w=0.35  l=9.6          $ 10 kohm gate bias, about 60 ns with the gate

xc_z_n          tank_n     zg_n                          sky130_fd_pr__cap_mim_m3_1   w=51    l=51    
xm_z_n          vz         zg_n       vz         vz      sky130_fd_pr__pfet_01v8  w=9.1   l=0.5   m=24   ad=2.639 as=2.639 pd=18.78 ps=18.78
xr_z_n          zg_n       var_filt   vss                sky130_fd_pr__res_high_po    w=0.35  l=9.6   

cw_vz           vz         vss                           10f  $ 70 um control line

* ==============================================================================
* P varactor branch
* ==============================================================================

xc_p_p          tank_p     pg_p                          sky130_fd_pr__cap_mim_m3_1   w=15    l=15           $ 0.46 pF, 5x the branch maximum
xm_p_p          vp         pg_p       vp         vp      sky130_fd_pr__pfet_01v8  w=8     l=0.5   m=2    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ Kp 32 to 35 MHz/V at its midpoint over corners
xr_p_p          pg_p       var_filt   vss                sky130_fd_pr__res_high_po    w=0.35  l=53           $ 50 kohm gate bias

xc_p_n          tank_n     pg_n                          sky130_fd_pr__cap_mim_m3_1   w=15    l=15    
xm_p_n          vp         pg_n       vp         vp      sky130_fd_pr__pfet_01v8  w=8     l=0.5   m=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_p_n          pg_n       var_filt   vss                sky130_fd_pr__res_high_po    w=0.35  l=53    

cw_vp           vp         vss                           10f  $ 70 um control line

* ==============================================================================
* Peak detector and comparator
* ==============================================================================
* The followers hold the larger tank peak less one Vgs on hold. det_reset
* empties hold so that a new tail code is judged on its own swing.
* v_swing, the comparator's reference, is built from the tank itself: a
* replica follower, its gate at the centre tap lifted by xr_swing_shift,
* gives the common mode less one follower Vgs, and the bias block's flat
* current on v_swing adds a fixed step through xr_swing_offset. The least
* swing that passes then follows the common mode and the follower over
* corners. The lift keeps the replica's sink out of triode, since one Vgs
* below the common mode is only about 30 mV at typical.

xm_cmp_diode    i_cmp      i_cmp      vss        vss     sky130_fd_pr__nfet_01v8  w=2     l=1     m=5    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA sourced

* threshold replica
xm_swing_shift  cm_shift   i_tail     vdd        vdd     sky130_fd_pr__pfet_01v8  w=2     l=0.35         ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 uA, a tail unit
xr_swing_shift  cm_shift   coil_ct    vss                sky130_fd_pr__res_high_po    w=0.35  l=13           $ 13 kohm, lifts the gate 0.26 V
xc_swing_shift  cm_shift   vss                           sky130_fd_pr__cap_mim_m3_1   w=10    l=10           $ 0.2 pF, 2 ns against the ripple at 2f
cw_swing_shift  cm_shift   vss                           8f  $ 50 um from the centre tap
xm_swing_rep    vdd        cm_shift   rep_src    vss     sky130_fd_pr__nfet_01v8  w=4     l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same device as a detector follower
xm_swing_sink   rep_src    i_cmp      vss        vss     sky130_fd_pr__nfet_01v8  w=2     l=1     m=25   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 25 uA, 15 uA of it in the replica
xr_swing_offset v_swing    rep_src    vss                sky130_fd_pr__res_high_po    w=0.35  l=4.8          $ 4.8 kohm, least passing swing near 0.75 V

* detector
xm_det_bleed    hold       i_cmp      vss        vss     sky130_fd_pr__nfet_01v8  w=2     l=1     m=5    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA bleed, 1 ns droop
xm_det_p        vdd        tank_p     hold       vss     sky130_fd_pr__nfet_01v8  w=4     l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small load on tank
xm_det_n        vdd        tank_n     hold       vss     sky130_fd_pr__nfet_01v8  w=4     l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_det_reset    hold       det_reset  vss        vss     sky130_fd_pr__nfet_01v8  w=1     l=0.15         ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties hold in about 1 ns
xc_hold         hold       vss                           sky130_fd_pr__cap_mim_m3_1   w=7     l=7            $ 102 fF
cw_hold         hold       vss                           5f  $ 30 um to comparator

* comparator bias
xm_cmp_sink     cmp_pbias  i_cmp      vss        vss     sky130_fd_pr__nfet_01v8  w=2     l=1     m=5    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cmp_pdiode   cmp_pbias  cmp_pbias  vdd        vdd     sky130_fd_pr__pfet_01v8  w=2     l=1     m=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cmp_tail     cmp_src    cmp_pbias  vdd        vdd     sky130_fd_pr__pfet_01v8  w=2     l=1     m=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA

* PMOS input stage, for the low level of hold
xm_cmp_in_a     cmp_a      hold       cmp_src    cmp_src sky130_fd_pr__pfet_01v8  w=4     l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_cmp_in_b     cmp_b      v_swing    cmp_src    cmp_src sky130_fd_pr__pfet_01v8  w=4     l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_cmp_load_a   cmp_a      cmp_a      vss        vss     sky130_fd_pr__nfet_01v8  w=1     l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_cmp_load_b   cmp_b      cmp_a      vss        vss     sky130_fd_pr__nfet_01v8  w=1     l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage and output
xm_cmp_gain     cmp_c      cmp_b      vss        vss     sky130_fd_pr__nfet_01v8  w=2     l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same density as the load
xm_cmp_gain_ld  cmp_c      cmp_pbias  vdd        vdd     sky130_fd_pr__pfet_01v8  w=2     l=1     m=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_cmp_out_p    swing_ok   cmp_c      vdd        vdd     sky130_fd_pr__pfet_01v8  w=0.84  l=0.15         ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_cmp_out_n    swing_ok   cmp_c      vss        vss     sky130_fd_pr__nfet_01v8  w=0.42  l=0.15         ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vco
