<!-- ------------------------------------------------------------------------------
     README.md    behavioural loop model of meiro-quad
     ------------------------------------------------------------------------------ -->

# meiro-quad behavioural loop model

The model runs the whole loop in ngspice with the oscillator and both dividers
as one phase-domain Verilog-A device (`vco_phase.va`, compiled by OpenVAF), the
PFD and lock detector as XSPICE flip-flops, the pumps as current sources into
Cz and Rp in parallel with Cp, and the logic's own SystemVerilog through d_cosim
and Verilator. Every number comes from the block benches at the corner being
judged. The model bench (`benches/model.tcl`) runs it from reset at 121.9,
125.0 and 128.1 MHz, and the loop bench runs its phase step against the
transistors.

## 1 Oscillator

The tank is written as its equation,

    X = 1/(2 pi f)^2 = x0 + n xu + z1 d + z2 d^2 + z3 d^3 + xp (vp - vcm),   d = vz - vcm

with n the band code, read from four CMOS inputs thresholded smoothly at
mid-rail. The tap's phase is carried as a carrier written from time at
f_carrier plus an excess phase, held as a unit pair (cosine, sine) that turns
at the offset from the carrier alone. The pair stays bounded, and the
trapezoidal rule's phase error goes with the square of the offset, so the
frequency holds over a whole reset run. A phase node that grows with time
would lose its frequency to ngspice's relative tolerance.

The outputs are steep functions of that phase. fb rises once every 32 tank
cycles and tap once every 64, each with a 20 ps edge behind 20 ohm, so a
transistor PFD can take fb directly. The device bounds the time step to 3 ps
(1 ps in the step runs) through every rising fb edge, so an event bridge on fb
or tap is late by at most that step. swing_ok is high for a tail code at or
above tail_min, low while det_reset is high, and recovers in about 2 ns.

The frequency check of the model bench runs the clock core alone for 50 us
with the carrier at 62.5 MHz and compares fb with the fit, in the lowest and
highest bands at the ends of the vz window and in band 8 at vcm. With the tank
of x0 = 1.308e-21 s^2, xu = 4.91e-23 s^2, z1 = -3.46e-22 s^2/V and a vz window
of 0.42 to 1.37 V it gave the following errors.

| Band | vz (V) | fb (MHz) | Error (ppm) |
|---|---|---|---|
| 0 | 0.42 | 129.54 | -0.18 |
| 8 | 0.90 | 120.60 | 0.19 |
| 15 | 1.37 | 114.65 | 1.79 |

## 2 Clock core stand-in

`clock_core.spice` has exactly the ports of the transistor clock core and is
built on vco_phase. Included ahead of `blocks/pll.spice`, it replaces the
transistor core, so the rest of the loop stays on transistors. The carrier
and the quadrature clocks are not simulated, so tank_p, tank_n and clk0 to
clk270 sit at fixed levels. The subcircuit's own values are listed below.

| Item | Value | Reason |
|---|---|---|
| Z branch on vz | 1 pF to vss | varactor channel reached through the AC-coupled gates |
| P branch on vp | 0.1 pF to vss | the branch's well, beside Cp |
| i_tail, i_cmp, i_cml_q, i_cml_fb | 20 kOhm | loads as in the behavioural blocks |
| v_swing, v_var, v_clk, var_settle | 50, 200, 100 and 5 fF | gate loads |
| tap | 20 fF | wire to the logic |

ngspice keeps the first of two definitions of a subcircuit, but stops on a
parameter mismatch when that first one has parameters, and `blocks/pll.spice`
instantiates the core without any. The model library therefore writes a copy
with the fit's numbers in place and no parameters into the run folder
(model::clock_core_files), and the deck loads the OSDI file through the lines
of model::clock_core_lines.

## 3 Loop deck

The reference is a source with 100 ps edges whose ramps bend at mid-rail, so a
time point falls on every crossing and the edge bridge adds no jitter. The
remaining elements are listed below.

| Element | Model |
|---|---|
| PFD | two d_dff, AND reset whose delay plus the flop's makes the measured overlap |
| Lock detector | UP or DN sampled 1 ns after each reference edge and each fb edge |
| Integral pump | up and down currents interpolated in vz from the measured tables, gated by cp_en |
| Proportional pump | ip_up and ip_dn, gated by cp_en |
| Pump compliance | each current fades within about 50 mV of its rail |
| Filter | Cz to vss with a 200 ohm preset to vcm, Rp by rp_sel in parallel with Cp to vcm |
| vcm | vdd/2 through 1 kOhm with 10 pF |
| Window flags | event bridges at vz_th_low and vz_th_high |
| ref_half | divide-by-2 of the reference edge |
| Logic | pll_control_cosim through d_cosim, output delay 1 ps |

d_cosim hands each port vector's bits most significant first, so the deck
lists both vectors from their top bit. vlnggen names its library after the
first .v file it is given, and with SystemVerilog sources alone it writes
".so", which the library renames to pll_control.so in the run folder.

A reset run releases reset at 200 ns and stops 2 us after lock rises, or at
60 us. It takes about 40 s of CPU time. A step run of 46 reference cycles takes
about 1 s.
