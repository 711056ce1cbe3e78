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

## 4 Noise budget

ngspice has no periodic noise analysis and its devices are silent in
transient, so the jitter of the model bench is an estimate from simulated
sensitivities and device noise. The bench measures them at the band, tail
code and rp_sel that the model locked with at 125 MHz, with vz where the tank
fit puts that band on 4.0 GHz (`benches/lib/noise.tcl`), writes them to
`noise_budget_input.txt` in its run folder, and `noise_budget.py` (numpy
only) shapes each source by the loop and integrates it.

The oscillator's impulse sensitivity function comes from one transient of
the transistor clock core at 5 ps steps, with 20 Gaussian charge kicks of
20 fC (8 ps wide) across the tank, 3.382 cycles apart. The fraction is the
golden ratio's, so that the kicks spread over the whole cycle even though the
period is only known from the fit. Smooth kicks are used because the corners
of a pulse reset the time step, and the integration's own phase error then
reads as a step of about a fifth of the kick's. The tank's zero crossings are fitted by
a cubic drift of the phase plus one step per kick, leaving out the cycle
after each kick, and each step over its charge is the ISF at the kick's phase
(rad/C, charge pushed from tank_n into tank_p).

The sources and their paths to the oscillator's phase are given in the
following table, with G(s) the open-loop gain of section 3 of the main README
and E = 1/(1 + G).

| Source | Measured by | Enters as | Transfer to the 4 GHz phase |
|---|---|---|---|
| tank devices (pair, bank, varactors, coil, divider inputs) | .noise of the held tank at 10 points of the cycle: (i_p - i_n)/2 at f0, and the 1/f excess between 100 kHz and 10 MHz | oscillator phase, Γ² S / ω² | E |
| tail current | .noise of i_p + i_n with the tank held at its mean, at 2 f0 and over the offsets | differential current s(x) i / 2, s the conducting side | E |
| integral pump | .noise of the current into vz held at the lock level, both switches on less idle, times overlap/T, plus idle | current into vz | 2π Kz E / (s² Cz) |
| proportional pump | the same into vp held at vcm | current into vp | 2π Kp Zp E / s |
| Rp and string switches | current into vp with the pumps idle | current into vp | 2π Kp Zp E / s |
| vcm | voltage of vcm with the pumps idle, the dumped proportional current included | voltage on vp | 2π Kp E / s |
| v_var, follower, filter, gate resistors | Kz and Kp weighted mean of the four gate voltages, tank held | gate voltage | 2π (Kz + Kp) E / s |
| reference | a floor of -150 dBc/Hz, not simulated | phase at the PFD | N G E |
| receiver and feedback divider | kT/C of each node on the path (C from a 1 A probe at 10 GHz) over its edge slope in the ISF run | white timing error, 8π² σ² / T at the PFD | N G E |

A gate voltage acts as -Kz on the Z branch and -Kp on the P branch, because a
varactor with source, drain and well tied sees only the gate less the control
voltage. With Γ the ISF, S the held tank's noise at phase x, F its 1/f
coefficient and S_t the tail's noise, the free-running oscillator is

    S_φ(f) = [ <Γ² S> + <Γ √F>² / f + <(Γ s/2)²> S_t(2 f0) + <Γ s/2>² S_t(f) ] / (2π f)²

with <> the mean over the cycle, Γ joined linearly between the kicks, and s
equal to -1 from the tank's rising zero crossing to its falling one and +1
after it. The 4 GHz phase is halved by the quadrature
divider, so each density is quartered at the 2 GHz output, where the jitter is
integrated from 100 kHz to 62.5 MHz and L(f) = S_φ/2.

The script prints the figures of the following table, and the bench adds the
ISF's rms and mean, the fit's residual, the noise of v_var and of the gates at
1 MHz and the rms edge jitter of the receiver and the divider.

| Figure | Meaning |
|---|---|
| jitter_ps | total rms jitter at the 2 GHz output |
| jitter_pump_ps, jitter_oscillator_ps, jitter_filter_ps, jitter_v_var_ps, jitter_reference_ps, jitter_divider_ps | the share of each group of sources |
| phase_noise_100k_dbc, phase_noise_1m_dbc, phase_noise_10m_dbc | L(f) at 100 kHz, 1 MHz and 10 MHz |
| v_var_noise_nv, gate_noise_nv | nV/√Hz at 1 MHz on v_var and on the weighted gates |

The estimate leaves out the following. The nodes AC-coupled to the tank sit
at their DC bias in the held points, not at their swing. The tail's current
is steered by a hard switch at the tank's zero crossing. A 10 fC kick into the
coil's centre tap raised the amplitude from 0.83 to 0.98 V and slowed the
oscillator by 0.6 % for at least 30 ns (typical, band 8, tail code 6), so
kicks there give no phase step, and the slow path from the tail's current
through the amplitude to the frequency is not counted. The PFD's
flip-flops and the reference source itself are not simulated.

The plot of the phase noise by source is made outside CI from the bench's
table, with gnuplot:

    gnuplot -e "data='RUN/noise_budget_plot.txt'; output='doc/img/phase_noise_tt.png'" doc/phase_noise.gp
