* ------------------------------------------------------------------------------
* ref_buffer.spice    ideal reference receiver and divide-by-two
* ------------------------------------------------------------------------------

.subckt ref_buffer ref_in ref_buf ref_half vdd vss

* mid-rail threshold
rtop     vdd   mid   1meg
rbot     mid   vss   1meg

* receiver and toggle flip-flop
areceive  [%vd(ref_in mid)]  [ref_d]  receive
ahalf     half_n  ref_d  NULL  NULL  half_q  half_n  toggle

* CMOS outputs
aout      [ref_d half_q]  [buf_level half_level]  level
bbuf      ref_buf   vss  v = v(vdd, vss)*v(buf_level)
bhalf     ref_half  vss  v = v(vdd, vss)*v(half_level)

.model receive  adc_bridge(in_low=0 in_high=0 rise_delay=5p fall_delay=5p)
.model toggle   d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0
+                     rise_delay=5p fall_delay=5p)
.model level    dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p
+                          t_fall=30p)
.ends ref_buffer
