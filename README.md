<!-- ------------------------------------------------------------------------------
     README.md    meiro-quad clock IP, overview and results
     ------------------------------------------------------------------------------ -->

# meiro-quad

meiro-quad is the clock IP of a serial-link receiver in SKY130. It is a 4.0 GHz
integer-N LC charge-pump PLL (N = 32, reference 121.9 to 128.1 MHz) whose CML
quadrature divider gives four 2 GHz phases to four quarter-rate lanes at
8 Gb/s each. The loop filter is dual-path and summed in the tank's
capacitance: an integral pump charges Cz, which tunes a Z varactor branch, and
a proportional pump of eight times the current drives Rp in parallel with Cp,
referred to vcm, which tunes a P varactor branch in the same tank. No summing
amplifier and no large integrating capacitor is needed. The supply is 1.8 V
+-5 % and the junction temperature -40 to 125 C.

## 1 Block diagram

```
 ref_in -> ref_buffer -ref_buf-> pfd -up/dn-> charge_pump -iz (1 unit)--> Cz ------------vz--> vco Z branch
              | ref_half           ^   | late        +-ip (8 units)--> Rp || Cp to vcm --vp--> vco P branch
              v                    | fb                                                        | tank_p/tank_n <- coil (pi model)
         logic (later) <-- tap -- feedback_divider (CML /2, TSPC /16, /2 tap) <----------------+
                                                                                               v
                                  phase_generator (CML /2 I/Q, 4 CML-to-CMOS) -> clk0/90/180/270 -> lane spines
 bias (beta-multiplier): i_cp, i_tail, i_cml_q, i_cml_fb, i_cmp, v_var, v_clk, v_swing
```

Each analog block is one hand-written SPICE subcircuit in `blocks/`, with the
reason for each size beside the device. `blocks/pll.spice` joins them with
the estimated wire loads between blocks, and holds the clock core (oscillator,
coil, both dividers, tank wires and lane spines) that the oscillator bench and
the loop bench share. `behavioural/` holds a behavioural stand-in for every
block with the same ports, used to close the loop before the transistors and
as the start of the model.

## 2 Results

All figures below are schematic simulations (transistor-level SPICE of the
blocks with the kit's models and estimated wire loads); nothing is drawn or
extracted yet. The oscillator and lock-detector figures come from a whole
`.ci/run` on a clean clone of commit b8e57d8 on 2026-12-20 (the CI rehearsal
run), whose vco and pfd_late benches ran at all three corners. That run's
loop bench, at 5 ps steps, was stopped before its end because it would have
passed its time-out (meiro-quad design failures, section 5), so the loop figures come from the runs named
in their table.

The oscillator bench (vco) gave the following figures, with both dividers and
their wires on the tank and tail code 8.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| cover_low_ghz | 3.457 | 3.308 | 3.603 | at most 3.90 (met) |
| cover_high_ghz | 4.484 | 4.419 | 4.539 | at least 4.10 (met) |
| overlap_min_mhz | 217.8 | 203.3 | 225.5 | at least 0 (met) |
| z_span_mhz | 250.0 | 237.2 | 257.4 | at least 150 (design review) |
| kz_mhz_v | 423.6 | 446.4 | 405.1 | about 350 planned |
| kp_mhz_v | 32.40 | 34.36 | 31.10 | about 40 planned |
| midpoint_v (vcm) | 0.985 (0.900) | 0.929 (0.855) | 1.245 (0.945) | vcm +-50 mV (open) |
| gate_offset_mv | 38.7 | 39.0 | 32.9 | residual gate offset of the start correction |

The phase lock detector (pfd_late bench) gave late = 0 with ref_buf and fb
aligned and late = 1 with fb 3 ns early and 3 ns late, at tt, ss and ff, so
the rows late_quiet_in_lock, late_flags_fb_leading and late_flags_fb_lagging
are met. The fault pfd_late_one_side (the fb-side flop clocked from the
reference delay) was caught by late_flags_fb_leading in the same run.

The whole loop with every block on transistors, run by the loop bench at
the committed 10 ps steps for 141 cycles (bring-up folder with no stand-ins,
schematic), gave lock_error_ps = 17.50, lock_drift_ps = 3.04 and
power_mw = 22.58 at typical (limits 60 ps, 5 ps and 36 mW, met), in 116 463
time steps. The same bench at ss gave 120.1 ps of error with 0 ps of drift
(a static offset, on the pending list). A
40-cycle run of the same bench at typical (`benches/bringup.tcl` with no
stand-ins, 10 ps steps, schematic) gave the following figures.

| Figure | Value | Note |
|---|---|---|
| start_error_ps | -231.3 | fb ahead of ref_buf, at least 200 ps as the bench requires |
| peak of the phase error | +97 ps at 0.28 us | overshoot of the slow zero |
| lock_error_ps, lock_drift_ps after 40 cycles | 94.8, 5.8 | still settling; the limits (60 and 5 ps) apply after 140 cycles |
| power_mw | 22.6 | limit 36 mW at typical |
| transistors | 567 (543 in the pll, 24 in the bench's kit drivers) | |
| time_steps | 35 263 for 40 cycles | about 115 000 for 140 cycles |
| CPU minutes | 13 for the 40-cycle deck, one thread | about 42 for 140 cycles, plus 8 for the preset runs |

The trajectory matches the bring-up run with the behavioural oscillator at
the measured gains (step 5 below), which peaked at +95 ps at 0.28 us and
fell to 10.6 ps at 0.82 us with a time constant of about 250 ns, so the
140-cycle run is expected to end near 3 ps of drift. One corner's whole loop
takes about 50 minutes, over the 30 minutes a corner that the specification
allows before the two-run form, which is listed on the pending list.

![Lock transient at typical, 40-cycle bring-up run at 10 ps, schematic](doc/img/lock_tt.png)

![Tuning curves at typical, vco bench of the CI rehearsal run, schematic](doc/img/tuning_tt.png)

The loop was brought up on behavioural blocks first and then swapped to
transistors a group at a time (`make bringup`), with the following results
at typical. Steps 0 to 3 ran with a 300 ps start and 110 cycles, steps 4 to
6 with a 250 ps start and 100 cycles, all at 5 ps steps.

| Step | Blocks on transistors | lock_error_ps | lock_drift_ps | Result |
|---|---|---|---|---|
| 0 | none | 7.40 | 2.60 | locked |
| 1 | bias | 7.40 | 2.60 | locked |
| 2 | and feedback_divider | 14.60 | 4.54 | locked |
| 3 | and phase_generator | 14.75 | 4.46 | locked |
| 4 | and pfd, ref_buffer | 11.25 | 4.88 | locked |
| 5 | and charge_pump, loop_filter (behavioural oscillator at the measured gains) | 18.89 | 7.09 | settling, not done in 100 cycles |
| 6 | and vco, coil, before the gate-start correction | 223.5 | 205.5 | slipped to +834 ps, then recovering |

Step 5 showed that the filter's slow zero needs more than 100 cycles, and
step 6 that the oscillator drifted after its start (meiro-quad design
failures, section 5). Both were mended in the bench before the runs of the
table above.

## 3 Loop design

The loop is sized from the oscillator's measured gains, never from hand
estimates. With Kp and Kz in Hz/V at the midpoints of the two branches,

    fc = B Icp Rp Kp / (2 pi N)      fz = Kz / (2 pi B Kp Rp Cz)      fp = 1 / (2 pi Rp Cp)

with B = 8, Icp = 50 uA and N = 32. The first oscillator bench run at tt
measured Kp = 34.7 MHz/V and Kz = 459 MHz/V (vco bench, typical, schematic,
before the gate-start correction described in meiro-quad design failures, section 5), from which the filter was
sized as in the following table.

| Quantity | Value | Reason |
|---|---|---|
| Rp (rp_sel 2) | 30.2 kOhm, steps 23.1, 26.6, 30.2, 33.7, 38.5 kOhm | fc = 2.1 MHz |
| Cz | 20.6 pF (11 units of cap_mim_m3_1) | fz = fc/5 |
| Cp | 0.45 pF plus the P branch's well | fp = 5 fc |
| Z branch | 24 pfet_01v8 of 10/0.5 um a side, behind 5.2 pF, 50 kOhm gate bias | at least 150 MHz of span over 0.40 to 1.30 V at ss |
| P branch | 2 pfet_01v8 of 9/0.5 um a side, behind 0.46 pF, 50 kOhm gate bias | Kp near 35 MHz/V |

With the gate-start correction the CI run's oscillator bench reads
Kp = 32.4 MHz/V and Kz = 424 MHz/V at tt, which puts fc at 1.96 MHz and fz at
0.42 MHz by the equations above (hand figures from the schematic gains; the
model rows for bandwidth and phase margin are not built yet).

## 4 Sign-off

The project needs the `signoff` command of this machine, with ngspice 45, the
SKY130 kit under `$PDK_ROOT`, tclsh with tcllib, and make. `signoff/meiro_quad.toml`
includes the locked limits (`signoff/meiro_quad.limits.toml`, a copy that is
never edited here) and defines the benches. Only `SIGNOFF PASS`, the last line
of `signoff run`, is signed off. While rows stay open the run ends in
`SIGNOFF OPEN`, and every open row is listed with its reason in
`signoff/pending`, which CI prints.

The two commands are:

| Command | What it runs |
|---|---|
| `make` | the whole transistor loop at typical (`signoff sim signoff/meiro_quad.toml loop --corner tt`), ending in its figures |
| `make test` | the measurement scripts' tests (tcltest), then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what it uses and calls `make test`. Other targets are
`make vco` (the oscillator bench at typical), `make bringup` (the loop on
behavioural blocks, then one block group at a time on transistors) and
`make plots` (the PNG files in `doc/img`, made by `doc/plots.tcl` from the
typical runs of the two benches).

## 5 Benches

Every bench is a command bench in Tcl that sign-off runs once per corner
(tt, ss and ff of the locked limits). Each writes its own decks into its run
folder, includes the corner's models (`$SIGNOFF_HEADER`), the cells
(`$SIGNOFF_NETLIST`) and `blocks/pll.spice`, and fails when a simulation
fails or a figure can't be formed. The shared procedures are in
`benches/lib`, and their tests in `tests/` (`make unit`).

| Bench | Holds | Run | Figures |
|---|---|---|---|
| vco | bias and the clock core: oscillator, coil, both dividers with their coupling capacitors, tank wires, lane spines | 16 bands at vz = 0.40 and 1.30 V, vz and vp at vcm +-0.1 V, a vp sweep, 7.5 ns each at 5 ps steps | cover_low_ghz, cover_high_ghz, overlap_min_mhz, z_span_mhz, kz_mhz_v, kp_mhz_v, midpoint_v, gate_offset_mv |
| loop | every block on transistors | preset band and vz from short clock-core runs at the bench's own corner, a 30 ns open-loop run for the feedback phase, then the whole loop from a 250 ps phase error for 140 reference cycles at 10 ps steps | lock_error_ps, lock_drift_ps, power_mw, transistors, time_steps, start_error_ps |
| pfd_late | pfd with kit drivers on ref_buf and fb | aligned, fb 3 ns early, fb 3 ns late | late_locked, late_fb_leads, late_fb_lags |

The reference enters the loop through a kit buffer (sky130_fd_sc_hd__buf_2)
from a source with 100 ps edges. The static controls (band, tail code 8,
rp_sel 2, cp_trim 4, cz_preset and det_reset low) are DC levels through kit
buffers, one for each level, and cp_en steps high through its own kit buffer
half a reference period before the first corrected edge. Each quadrature
phase drives its lumped lane spine. The loop starts with fb 250 ps ahead of
ref_buf, so the PFD pairs the intended edges from the first cycle.

The oscillator's varactor gates are AC-coupled and biased through slow
networks, so the benches start each gate at v_var less the step that the
tank's common mode puts on it when the oscillation starts (meiro-quad design
failures, section 5). Without this the frequency measured in the first
nanoseconds is about 2 % high.

## 6 Documents

Two documents sit under `doc/`: meiro-quad design review, which tracks the
plan review's findings and the test or run that covers each, and meiro-quad
design failures, which keeps every design failure met on the way with its
cause and fix.
