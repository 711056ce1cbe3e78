* ------------------------------------------------------------------------------
* pfd.spice    tri-state phase-frequency detector with reset delay
* ------------------------------------------------------------------------------

.subckt pfd ref_buf fb enable up upb dn dnb late vdd vss

* mid-rail threshold
rtop     vdd   mid   1meg
rbot     mid   vss   1meg

* input slicers
ain      [%vd(ref_buf mid) %vd(fb mid) %vd(enable mid)]  [ref_d fb_d enable_d]  slicer

* flip-flops with delayed AND reset, held reset while enable is low
aone     one  high
aup      one  ref_d  NULL  reset  up_d  upb_d  flop
adn      one  fb_d   NULL  reset  dn_d  dnb_d  flop
aboth    [up_d dn_d]  both  reset_gate
aoff     enable_d  disabled  not
areset   [both disabled]  reset  either

* CMOS outputs
aout     [up_d upb_d dn_d dnb_d]  [up_level upb_level dn_level dnb_level]  level
bup      up   vss  v = v(vdd, vss)*v(up_level)
bupb     upb  vss  v = v(vdd, vss)*v(upb_level)
bdn      dn   vss  v = v(vdd, vss)*v(dn_level)
bdnb     dnb  vss  v = v(vdd, vss)*v(dnb_level)

* lock detector flag held low
rlate    late  vss  1k

.model slicer      adc_bridge(in_low=0 in_high=0 rise_delay=5p fall_delay=5p)
.model high        d_pullup(load=0)
.model flop        d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0
+                        rise_delay=5p fall_delay=5p)
* Rising delay sets the 200 ps overlap of UP and DN that removes the dead zone.
.model reset_gate  d_and(rise_delay=200p fall_delay=5p)
.model not         d_inverter(rise_delay=5p fall_delay=5p)
.model either      d_or(rise_delay=5p fall_delay=5p)
.model level       dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p
+                             t_fall=30p)
.ends pfd
