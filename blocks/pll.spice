* ------------------------------------------------------------------------------
* pll.spice    meiro-quad top level with inter-block wire loads
* ------------------------------------------------------------------------------
* The cells come from their own files (sign-off supplies them), so this file
* only joins them. It is not a sign-off cell, so that a drawn child's layout is
* seen through it. The coil's quality factor is the corner parameter coil_q.

* ==============================================================================
* Lane spine
* ==============================================================================
* 600 um of met3 at 1 um width (0.047 ohm/sq, 0.1 fF/um) as three sections,
* ending in four lane clock inputs of 10 fF each.

.subckt lane_spine in vss
rs1     in   s1    9.4
cs1     s1   vss   20f
rs2     s1   s2    9.4
cs2     s2   vss   20f
rs3     s2   s3    9.4
cs3     s3   vss   20f
clanes  s3   vss   40f
.ends lane_spine

* ==============================================================================
* Clock core: oscillator, coil, both dividers, tank wires and spines
* ==============================================================================
* The oscillator bench uses this same subcircuit, so that band coverage is
* measured with both dividers and their wires on the tank.

.subckt clock_core vz vp band0 band1 band2 band3 tail0 tail1 tail2 tail3
+ det_reset var_settle i_tail i_cmp v_swing v_var i_cml_q i_cml_fb v_clk
+ tank_p tank_n swing_ok fb tap clk0 clk90 clk180 clk270 vdd vss

xcoil  tank_p tank_n coil_ct vss coil coil_q={coil_q}
xvco   vz vp band0 band1 band2 band3 tail0 tail1 tail2 tail3 det_reset
+      var_settle i_tail i_cmp v_swing v_var tank_p tank_n coil_ct swing_ok
+      vdd vss vco
xquad  tank_q_p tank_q_n i_cml_q v_clk clk0 clk90 clk180 clk270 vdd vss
+      phase_generator
xfbdiv tank_f_p tank_f_n i_cml_fb v_clk fb tap vdd vss feedback_divider

* tank to phase generator, 60 um of met4 a side
rw_tank_qp  tank_p    tank_q_p  1.5
rw_tank_qn  tank_n    tank_q_n  1.5
cw_tank_qp  tank_q_p  vss       9f
cw_tank_qn  tank_q_n  vss       9f

* tank to feedback divider, 100 um of met4 a side
rw_tank_fp  tank_p    tank_f_p  2.5
rw_tank_fn  tank_n    tank_f_n  2.5
cw_tank_fp  tank_f_p  vss       15f
cw_tank_fn  tank_f_n  vss       15f

* lane spines
xspine0   clk0    vss lane_spine
xspine90  clk90   vss lane_spine
xspine180 clk180  vss lane_spine
xspine270 clk270  vss lane_spine

* tap to the logic, 150 um
cw_tap    tap     vss 20f
.ends clock_core

* ==============================================================================
* Whole loop
* ==============================================================================

.subckt pll ref_in ref_half tap late swing_ok vz_low vz_high
+ clk0 clk90 clk180 clk270
+ band0 band1 band2 band3 tail0 tail1 tail2 tail3 rp_sel0 rp_sel1 rp_sel2
+ cp_trim0 cp_trim1 cp_trim2 cp_en cz_preset det_reset vdd vss

xbias  i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk
+      vdd vss bias
xref   ref_in ref_buf ref_half vdd vss ref_buffer
xpfd   ref_buf fb cp_en up upb dn dnb late vdd vss pfd
xcp    up upb dn dnb i_cp cp_trim0 cp_trim1 cp_trim2 vz vp vcm vdd vss
+      charge_pump
xlf    vz vp vcm rp_sel0 rp_sel1 rp_sel2 cz_preset i_cmp_lf vz_low vz_high
+      vdd vss loop_filter
xcore  vz vp band0 band1 band2 band3 tail0 tail1 tail2 tail3 det_reset
+      cz_preset i_tail i_cmp_vco v_swing v_var i_cml_q i_cml_fb v_clk
+      tank_p tank_n swing_ok fb tap clk0 clk90 clk180 clk270 vdd vss clock_core

* feedback and reference to the PFD, 200 um and 50 um
cw_fb      fb       vss  30f
cw_ref_buf ref_buf  vss  8f

* pump switches, 30 um each
cw_up      up       vss  5f
cw_upb     upb      vss  5f
cw_dn      dn       vss  5f
cw_dnb     dnb      vss  5f

* filter nodes to the oscillator's branches, 150 um
cw_vz      vz       vss  20f
cw_vp      vp       vss  20f
cw_vcm     vcm      vss  15f

* bias lines, 250 um each
cw_i_cp    i_cp     vss  35f
cw_i_tail  i_tail   vss  35f
cw_i_cml_q i_cml_q  vss  35f
cw_i_cml_f i_cml_fb vss  35f
cw_i_cmp_l i_cmp_lf vss  35f
cw_i_cmp_v i_cmp_vco vss 35f
cw_v_swing v_swing  vss  35f
cw_v_var   v_var    vss  35f
cw_v_clk   v_clk    vss  35f

* preset to the oscillator's settle switches, 150 um
cw_cz_pre  cz_preset vss 20f
.ends pll
