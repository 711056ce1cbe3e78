* ------------------------------------------------------------------------------
* charge_pump.spice    ideal integral and proportional pumps
* ------------------------------------------------------------------------------

.subckt charge_pump up upb dn dnb i_cp cp_trim0 cp_trim1 cp_trim2
+ vz vp vcm vdd vss
+ i_unit=50u ratio=8 trim_step=0.03 v_soft=0.1

* bias current load
rcp      i_cp     vss  20k

* switch states
bup_on   up_on    vss  v = 0.5*(1 + tanh(v(up, upb)/(2*v_soft)))
bdn_on   dn_on    vss  v = 0.5*(1 + tanh(v(dn, dnb)/(2*v_soft)))

* DN trim, code 4 nominal
btrim    dn_gain  vss  v = 1 + trim_step*(
+          0.5*(1 + tanh((v(cp_trim0, vss) - v(vdd, vss)/2)/v_soft))
+        + 1.0*(1 + tanh((v(cp_trim1, vss) - v(vdd, vss)/2)/v_soft))
+        + 2.0*(1 + tanh((v(cp_trim2, vss) - v(vdd, vss)/2)/v_soft)) - 4)

* pump currents
bz       vss  vz  i = i_unit*(v(up_on) - v(dn_gain)*v(dn_on))
bp       vss  vp  i = ratio*i_unit*(v(up_on) - v(dn_gain)*v(dn_on))
.ends charge_pump
