* ------------------------------------------------------------------------------
* bias.spice    ideal bias currents and reference voltages
* ------------------------------------------------------------------------------

.subckt bias i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var
+ v_clk vdd vss

* sourced currents
icp        vdd     i_cp       dc 20u
icml_q     vdd     i_cml_q    dc 20u
icml_fb    vdd     i_cml_fb   dc 20u
icmp_lf    vdd     i_cmp_lf   dc 5u
icmp_vco   vdd     i_cmp_vco  dc 5u
iswing     vdd     v_swing    dc 10u

* sunk current
itail      i_tail  vss        dc 20u

* bias voltages
bvar       var     vss        v = v(vdd, vss)/2 + 0.08
bclk       clk     vss        v = 1.05
rvar       var     v_var      1k
rclk       clk     v_clk      1k
.ends bias
