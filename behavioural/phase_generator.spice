* ------------------------------------------------------------------------------
* phase_generator.spice    ideal divide-by-two quadrature clocks
* ------------------------------------------------------------------------------

.subckt phase_generator tank_p tank_n i_cml_q v_clk clk0 clk90 clk180 clk270
+ vdd vss

* bias current load
rcml     i_cml_q  vss  20k

* tank slicers, true and inverted
ain      [%vd(tank_p tank_n) %vd(tank_n tank_p)]  [clock clock_b]  slicer

* Johnson pair, first stage on the rising tank edge, second on the falling
ai       q_n  clock    NULL  NULL  i  i_n  flop
aq       i    clock_b  NULL  NULL  q  q_n  flop

* CMOS outputs
aout     [i q i_n q_n]  [level0 level90 level180 level270]  level
b0       clk0    vss  v = v(vdd, vss)*v(level0)
b90      clk90   vss  v = v(vdd, vss)*v(level90)
b180     clk180  vss  v = v(vdd, vss)*v(level180)
b270     clk270  vss  v = v(vdd, vss)*v(level270)

.model slicer  adc_bridge(in_low=0 in_high=0 rise_delay=2p fall_delay=2p)
.model flop    d_dff(clk_delay=2p set_delay=2p reset_delay=2p ic=0
+                    rise_delay=2p fall_delay=2p)
.model level   dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p
+                         t_fall=30p)
.ends phase_generator
