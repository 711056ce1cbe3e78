* ------------------------------------------------------------------------------
* loop_filter.spice    ideal dual-path filter with vz window flags
* ------------------------------------------------------------------------------

.subckt loop_filter vz vp vcm rp_sel0 rp_sel1 rp_sel2 cz_preset i_cmp
+ vz_low vz_high vdd vss
+ c_z=15p c_p=0.6p r_p=15k r_step=1.14 r_preset=200 v_soft=0.1

* bias current load
rcmp     i_cmp    vss  20k

* integral path with preset
cz       vz       vss  {c_z}
bpreset  vz       vcm  i = v(vz, vcm)/r_preset
+          *0.5*(1 + tanh((v(cz_preset, vss) - v(vdd, vss)/2)/v_soft))

* proportional path, Rp stepped by rp_sel (code 2 nominal)
brp_code rp_code  vss  v = 0.5*(1 + tanh((v(rp_sel0, vss) - v(vdd, vss)/2)/v_soft))
+                        + 1.0*(1 + tanh((v(rp_sel1, vss) - v(vdd, vss)/2)/v_soft))
+                        + 2.0*(1 + tanh((v(rp_sel2, vss) - v(vdd, vss)/2)/v_soft))
brp      vp       vcm  i = v(vp, vcm)/(r_p*pow(r_step, v(rp_code) - 2))
cp       vp       vcm  {c_p}

* common-mode reference
bmid     mid      vss  v = v(vdd, vss)/2
rvcm     mid      vcm  1k
cvcm     vcm      vss  10p

* vz window flags
blow     vz_low   vss  v = v(vdd, vss)*0.5*(1 - tanh((v(vz, vss) - 0.40)/0.01))
bhigh    vz_high  vss  v = v(vdd, vss)*0.5*(1 + tanh((v(vz, vss) - 1.30)/0.01))
.ends loop_filter
