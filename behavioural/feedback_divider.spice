* ------------------------------------------------------------------------------
* feedback_divider.spice    ideal divide-by-32 feedback and divide-by-64 tap
* ------------------------------------------------------------------------------

.subckt feedback_divider tank_p tank_n i_cml_fb v_clk fb tap vdd vss

* bias current load
rcml     i_cml_fb  vss  20k

* tank slicer and counters
ain      [%vd(tank_p tank_n)]  [clock]  slicer
afb      clock  fb_d   by32
atap     clock  tap_d  by64

* CMOS outputs
aout     [fb_d tap_d]  [fb_level tap_level]  level
bfb      fb   vss  v = v(vdd, vss)*v(fb_level)
btap     tap  vss  v = v(vdd, vss)*v(tap_level)

.model slicer  adc_bridge(in_low=0 in_high=0 rise_delay=2p fall_delay=2p)
.model by32    d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=2p
+                     fall_delay=2p)
.model by64    d_fdiv(div_factor=64 high_cycles=32 i_count=0 rise_delay=2p
+                     fall_delay=2p)
.model level   dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p
+                         t_fall=30p)
.ends feedback_divider
