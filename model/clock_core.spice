* ------------------------------------------------------------------------------
* clock_core.spice    behavioural clock core on the phase-domain oscillator
* ------------------------------------------------------------------------------
* The deck must load vco_phase.osdi with pre_osdi. Ahead of blocks/pll.spice,
* ngspice keeps this definition over the transistor one only once its
* parameters are written in (it stops on a parameter mismatch otherwise), so
* transistor decks include the copy that model::clock_core_files makes. The
* carrier and the quadrature clocks are not simulated: tank_p, tank_n and clk0
* to clk270 sit at fixed levels, and only fb, tap and swing_ok move.

.subckt clock_core vz vp band0 band1 band2 band3 tail0 tail1 tail2 tail3
+ det_reset var_settle i_tail i_cmp v_swing v_var i_cml_q i_cml_fb v_clk
+ tank_p tank_n swing_ok fb tap clk0 clk90 clk180 clk270 vdd vss
+ x0=1.308e-21 xu=4.91e-23 z1=-3.46e-22 z2=0 z3=0 xp=-2.64e-23 vcm=0.9
+ ratio=32 tail_min=5 f_carrier=62.5e6 start=0 step_edge=3p
+ c_zbranch=1p c_pbranch=0.1p tank_cm=0.7 t_detector=2n t_edge=20p

* ==============================================================================
* Oscillator and dividers
* ==============================================================================

nosc     vz vp band0 band1 band2 band3 tail0 tail1 tail2 tail3 det_reset
+        fb tap swing_ok vdd vss phase_model
.model phase_model vco_phase x0={x0} xu={xu} z1={z1} z2={z2} z3={z3} xp={xp}
+ vcm={vcm} ratio={ratio} f_carrier={f_carrier} start={start} step_edge={step_edge}
+ tail_min={tail_min} t_detector={t_detector} t_edge={t_edge}

* Varactor branches seen from the filter nodes. The Z branch's channel
* capacitance reaches vz through its AC-coupled gates, about 1 pF, and the P
* branch adds its well to Cp.
czbranch vz   vss  {c_zbranch}
cpbranch vp   vss  {c_pbranch}

* ==============================================================================
* Bias loads
* ==============================================================================
* Resistive loads as in the behavioural blocks, and gate loads on the
* bias voltages.

rtail    i_tail      vdd  20k
rcmp     i_cmp       vss  20k
rcml_q   i_cml_q     vss  20k
rcml_fb  i_cml_fb    vss  20k
cswing   v_swing     vss  50f
cvar     v_var       vss  200f
cclk     v_clk       vss  100f
csettle  var_settle  vss  5f

* ==============================================================================
* Static outputs
* ==============================================================================

vtank    tank_drive  vss     {tank_cm}
rtank_p  tank_drive  tank_p  100
rtank_n  tank_drive  tank_n  100
rclk0    clk0        vss     1k
rclk90   clk90       vss     1k
rclk180  clk180      vss     1k
rclk270  clk270      vss     1k

* tap to the logic, 150 um
cw_tap   tap         vss     20f
.ends clock_core
