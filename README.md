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
+-5 % and the junction temperature -40 to 125 C. The control logic
(SystemVerilog) calibrates the band and the oscillator's tail current, sets Rp
from the band, closes the loop and watches lock.

## 1 Block diagram

```
 ref_in -> ref_buffer -ref_buf-> pfd -up/dn-> charge_pump -iz (1 unit)--> Cz ------------vz--> vco Z branch
              | ref_half           ^   | late        +-ip (8 units)--> Rp || Cp to vcm --vp--> vco P branch
              v                    | fb                                                        | tank_p/tank_n <- coil (pi model)
         pll_control <---- tap -- feedback_divider (CML /2, TSPC /16, /2 tap) <----------------+
   band, tail, rp_sel, cp_en,                                                                   v
   cz_preset, det_reset           phase_generator (CML /2 I/Q, 4 CML-to-CMOS) -> clk0/90/180/270 -> lane spines
 bias (beta-multiplier): i_cp, i_tail, i_cml_q, i_cml_fb, i_cmp, v_var, v_clk, v_swing
```

Each analog block is one hand-written SPICE subcircuit in `blocks/`, with the
reason for each size beside the device. `blocks/pll.spice` joins them with
the estimated wire loads between blocks, and holds the clock core (oscillator,
coil, both dividers, tank wires and lane spines) that the oscillator bench and
the loop bench share. The logic is in `rtl/`, one module a file. `model/`
holds the phase-domain oscillator of the loop model (Verilog-A) and the
behavioural clock core built on it. `behavioural/` holds a behavioural
stand-in for every block with the same ports, used for the bring-up.

cp_en enters the pfd, not the pumps: while it is low both of the PFD's
flip-flops are held reset, so every pump switch dumps and the pumps'
references stay biased. cz_preset also holds the oscillator's varactor gate
bias in fast settle, so that the gates have settled when the loop closes.

## 2 Results

The figures below come from one whole `.ci/run` on a clean clone of commit
1bfbe1e on 2026-12-21 (the CI run), which ran `signoff run` on
`signoff/meiro_quad.toml` at tt, ss and ff with ten mismatch samples where a
row asks for them. Every analog figure is a schematic simulation
(transistor-level SPICE of the blocks with the kit's models and estimated
wire loads) or the model built on such simulations at the same corner;
nothing is drawn or extracted yet. The jitter is an estimate from simulated
sensitivities and device noise (the oscillator's impulse sensitivity from
charge kicks in one transient, and .noise at the cycle's bias points),
because ngspice has no periodic noise analysis and its devices are silent in
transient.

The specification's rows and the project's own rows gave the following
figures, the worst over the points and samples of each corner.

| Row | Figure (bench, source) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| coverage_low | cover_low_ghz (vco, schematic) | at most 3.90 GHz | 3.433 | 3.284 | 3.577 | met |
| coverage_high | cover_high_ghz (vco, schematic) | at least 4.10 GHz | 4.452 | 4.382 | 4.507 | met |
| band_overlap | overlap_min_mhz (vco, schematic) | at least 0 MHz | 215.0 | 199.3 | 221.9 | met |
| lock_time | lock_time_us, worst of 121.9, 125.0, 128.1 MHz (model) | at most 40 us | 32.38 | 36.90 | 31.39 | met |
| loop_bandwidth | loop_bw_mhz over the bands in use (model) | 1.2 to 3.6 MHz | 2.24 to 2.55 | 2.98 to 3.28 | 1.81 to 1.95 | met |
| phase_margin | phase_margin_deg over the bands in use (model) | at least 55 deg | 67.27 | 67.71 | 62.34 | met |
| jitter, jitter_stretch | jitter_ps, 100 kHz to 62.5 MHz at 2 GHz (model estimate) | at most 1.5 ps (1.2 ps stretch) | 0.566 | 0.548 | 0.606 | met |
| v_var_noise | v_var_noise_nv at 1 MHz (model bench, .noise) | at most 300 nV/rtHz | 149.5 | 163.8 | 135.9 | met |
| reference_spur, reference_spur_stretch | spur_dbc (pfd_cp, schematic) | at most -40 dBc (-45 stretch) | -73.53 | -61.38 | -82.66 | met |
| reference_half_spur | spur_half_dbc (pfd_cp, schematic) | at most -40 dBc | -100.29 | -95.09 | -101.18 | met |
| static_phase_error | phase_error_ps at three vz (pfd_cp, schematic) | at most 60 ps | 8.32 | 26.55 | 5.67 | met |
| static_phase_error_mismatch | the same, ten samples (pfd_cp, schematic) | at most 60 ps | 27.75 | 40.32 | 29.45 | met |
| quadrature_error | quad_error_deg, ten samples (quadrature, schematic) | at most 3 deg | 2.558 | 2.285 | 2.922 | met |
| duty_cycle | duty_pct of each phase, ten samples (quadrature, schematic) | 47 to 53 % | 48.98 to 50.66 | 48.99 to 50.71 | 48.61 to 50.23 | met |
| lock_typical_error, lock_corners_error | lock_error_ps (loop, settling run, schematic) | at most 60 ps | 14.16 | 41.09 | 5.41 | met |
| lock_typical_drift, lock_corners_drift | lock_drift_ps (loop, settling run, schematic) | at most 5 ps | 0.17 | 0.48 | 0.04 | met |
| lock_corners_count | count_error (loop, lock run, schematic) | at most 0 | 0 | 0 | 0 | met |
| lock_corners_correction | correction_sign (loop, lock run, schematic) | at least 1 | 1 | 1 | 1 | met |
| model_agreement | step_error_pct (loop, lock run against the model) | at most 20 % | 7.8 | 26.8 | 14.1 | missed at ss (pending) |
| power | power_mw (loop, lock run, schematic) | at most 36 mW | 24.25 | 23.22 | 25.03 | met at tt |
| logic_failures, logic_cases, logic_unknown_outputs | logic bench (RTL) | 0, at least 6, 0 | 0, 22, 0 | | | met |
| flow rows | logic flow | | | | | not built (pending) |
| late_quiet_in_lock, late_flags_fb_leading, late_flags_fb_lagging | pfd_late (schematic) | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | met |

The noise budget's shares at each corner are given in the following table
(model bench of the CI run, ps rms at the 2 GHz output, 100 kHz to 62.5 MHz).

| Source | tt | ss | ff |
|---|---|---|---|
| pumps and PFD | 0.405 | 0.473 | 0.374 |
| oscillator | 0.338 | 0.139 | 0.434 |
| filter: Rp, vcm, v_var and the varactor gates | 0.115 | 0.146 | 0.093 |
| reference, at an assumed -150 dBc/Hz floor | 0.124 | 0.136 | 0.116 |
| dividers and reference buffer | 0.031 | 0.051 | 0.022 |
| total | 0.566 | 0.548 | 0.606 |

The 140-cycle whole transistor loop (`make loop-full`, every block on
transistors, 10 ps steps, outside sign-off) was run once more on the
schematics of the CI run's commit, except for an earlier state of the
phase_generator's buffer rework. At tt it gave 15.84 ps of error with 1.78 ps of drift at
24.64 mW. At ss it gave 105.46 ps of error with 0.01 ps of drift at 22.86 mW,
which misses the 60 ps that the settling run meets at 44 ps. The cause is
not shown yet; the item stands on the pending list as loop_full_ss_error.

![Phase noise by source at typical, estimate of a development run of the model bench](doc/img/phase_noise_tt.png)

![Tuning curves at typical, vco bench of the CI run of a59c857, before the divider and gate-bias changes, schematic](doc/img/tuning_tt.png)

![Settling run at typical, loop bench of the CI run of a59c857, before the halved Rp, schematic with the behavioural clock core](doc/img/lock_tt.png)

![Reset to lock at 125 MHz, typical, model bench of the CI run of a59c857, before the halved Rp](doc/img/calibration_tt.png)

The planted faults are listed in the following table, each with the run
that showed it caught.

| Fault | Slip | Caught by | Shown in |
|---|---|---|---|
| pfd_late_one_side | the fb-side lock flop clocked from the delayed reference | late_flags_fb_leading | fault stage of the CI run |
| logic_loss_armed_early | loss of lock armed before the first lock | logic_failures | fault stage of the CI run |
| cp_four_times | Cp drawn with a doubled side | phase_margin (46.00 deg at ss, 52.04 deg at tt) | model bench on the patched copy, in the fault stage of `signoff run --only faults` on a clean clone of ac397a1 |

## 3 Loop design

The loop is sized from the oscillator's measured gains and the pumps'
incremental gains. With Kp and Kz in Hz/V at the lock point of each band,

    fc = Ip Rp Kp / (2 pi N)      fz = Icp Kz / (2 pi Ip Kp Rp Cz)      fp = 1 / (2 pi Rp Cp)

with N = 32. Icp and Ip are the slopes of a cycle's charge against the phase
error near lock, measured with fb 50 ps early and 50 ps late. Each pulse
there lasts little more than the PFD's overlap and never settles, so the
slopes exceed the DC currents (about 51 uA for one integral unit and eight
times that for the proportional pump): at tt the integral pump gives 1.26
times and the proportional pump 1.97 times its DC current. The model bench
evaluates the open-loop gain of the dual path,

    G(s) = 1/(N s) [ Icp Kz / (s Cz) + Ip Kp Rp / (1 + s Rp Cp) ] exp(-s T/2)

with every quantity measured at its corner (the pumps' DC currents at the
lock vz scaled by their incremental gains, Rp, Cz and Cp from small-signal
runs of the filter, Kz and Kp from the tank fit), for every band that the
search can choose over 121.9 to 128.1 MHz and the default Rp table. The
crossover is reported as the loop bandwidth. The filter values are given in
the following table.

| Quantity | Value | Reason |
|---|---|---|
| Rp (rp_sel 0 to 4) | 12.1, 14.2, 16.0, 18.1, 20.1 kOhm at tt (block figures, development run) | fc near 2.2 MHz across the bands |
| Cz | 20.7 pF (11 units of cap_mim_m3_1) | fz near fc/5 |
| Cp | 0.45 pF plus the P branch's well | fp near 10 fc |
| Z branch | 24 pfet_01v8 of 9.1/0.5 um a side, behind 5.2 pF, 10 kOhm gate bias (about 60 ns with the gate) | Kz 434 to 472 MHz/V over corners, at least 150 MHz of span over the vz window at ss |
| P branch | 2 pfet_01v8 of 8.0/0.5 um a side, behind 0.46 pF, 50 kOhm gate bias | Kp 32 to 36 MHz/V over corners, steepest within 50 mV of vdd/2 |

The Rp table of the logic (rtl/pll_rp_table.sv) maps band codes 0 to 2 to
rp_sel 0, 3 to 5 to 1, 6 to 9 to 2, 10 to 12 to 3 and 13 to 15 to 4, because
Kp rises roughly as f^3 and band 0 is the highest frequency.

## 4 Control logic

pll_control runs on ref_half (fref/2). Reset is asserted asynchronously and
released synchronously. The calibration runs in the order of the following
table, with the loop open (cp_en low, Cz held at vcm by cz_preset).

| Step | What it does | Length at 121.9 MHz |
|---|---|---|
| bias wait | pumps off, Cz preset, varactor gates in fast settle | 64 cycles, 1.0 us |
| band search | 4-bit binary search at tail code 12; a Gray counter on tap is sampled through a synchroniser over 256 cycles, and a count above 256 keeps the bit | about 18 us |
| tail trim | from code 0 up, det_reset at each step, swing_ok read 16 cycles after its release; the first good code plus one is kept | up to 16 steps |
| check window | one more count at the chosen band and tail; the band moves by one when the count is 2 or more from 256 | 4.2 us |
| close | Rp from the table, cz_preset released, cp_en high, then 150 cycles of settling | 2.5 us |
| lock | a window of 256 cycles with no late sample, the count at 256 +- 1 and both vz flags quiet | 4.2 us |

Loss of lock is armed only after lock: four late samples in a window, a count
outside 256 +- 2, or a vz flag. With relock enabled it restarts calibration
once. A lock timeout of four windows, a search that ends at band 0 or 15 more
than two counts from 256, or a trim that reaches code 15 without swing_ok
raises cal_fail, which opens the loop and is latched until reset or a register
write. A watchdog on tap clears lock and cp_en when ref_half stops.

The 32-bit register is shifted in on sclk and copied to the shadow register
on the rising edge of sle. A write restarts calibration. The map is given in
the following table.

| Bits | Field | Reset | Meaning |
|---|---|---|---|
| 0 | cal_enable | 1 | run the calibrations after reset |
| 1 | band_force | 0 | use band_value and skip the search |
| 5:2 | band_value | 8 | band code when forced |
| 6 | tail_force | 0 | use tail_value and skip the trim |
| 10:7 | tail_value | 12 | tail code when forced |
| 11 | rp_force | 0 | use rp_value in place of the table |
| 14:12 | rp_value | 2 | Rp step, 0 to 4 |
| 17:15 | cp_trim | 4 | DN current trim, 4 is nominal |
| 18 | loop_open | 0 | hold Cz at vcm |
| 19 | relock_enable | 1 | recalibrate once on loss of lock |
| 23:20 | reserved | 0 | |
| 24 | core_select | 0 | reserved for a second oscillator core |
| 31:25 | reserved | 0 | |

## 5 Sign-off

The project needs the `signoff` command of this machine, with ngspice 45
(with d_cosim), Verilator 5, Icarus Verilog, OpenVAF, the SKY130 kit under
`$PDK_ROOT`, tclsh with tcllib, python3 with numpy (the noise budget), g++
and make (gnuplot for `make plots`). `signoff/meiro_quad.toml`
includes the locked limits (`signoff/meiro_quad.limits.toml`, a copy that is
never edited here) and defines the benches and the planted faults. Only
`SIGNOFF PASS`, the last line of `signoff run`, is signed off. While rows stay
open the run ends in `SIGNOFF OPEN`, and every open row is listed with its
reason in `signoff/pending`, which CI prints.

The main commands are listed in the following table.

| Command | What it runs |
|---|---|
| `make test` | the measurement scripts' tests (tcltest and the noise budget's unittest), then `signoff run` on each configuration in `signoff/`; `.ci/run` calls it |
| `make loop`, `make model`, `make vco`, `make pfd-cp`, `make quadrature`, `make logic` | one bench at one corner (`CORNER=tt` by default) |
| `make loop-full` | the whole transistor loop for 140 reference cycles at tt and ss, outside sign-off |
| `make settle` | the oscillator's gate fast-settle and its release at tt and ss, outside sign-off |
| `make crossings` | each block bench once at the crossings of the supply, temperature and passives ranges, outside sign-off (`BENCHES` and `CROSSINGS` pick a subset); writes `build/crossings/table.md` |
| `make trim-cold` | the tail trimmed at ss and 125 C by the calibration's rule, then the oscillator and both dividers at -40 C on that code, outside sign-off |
| `make bringup` | the loop on behavioural blocks, then one block group at a time on transistors |
| `make plots` | the PNG files in `doc/img`, made by `doc/plots.tcl` from a sign-off run's folders |

The CI run of commit 1bfbe1e took 52.8 minutes of wall time on 8 cores,
which other simulations shared for part of it, and about 249 CPU-minutes of
sign-off before its fault stage. That stage failed at once, because the
cp_four_times patch no longer applied to the filter with the halved Rp. The
patch was remade (ac397a1). In the fault stage alone (`signoff run ...
--only faults` on a clean clone of that commit) the patched copy's model
bench gave a phase margin of 46.00 deg at ss and 52.04 deg at tt, so the row
catches the fault. That stage also reruns the whole clean specification, and
it had not finished when this page was written. sign-off
dispatches the runs in the order of the limits' rows, so the loop bench
starts after the vco, model, pfd_cp and quadrature runs and their 60
mismatch samples, and the fault stage follows the whole spec stage. The loop
bench takes 23 to 26 CPU-minutes a corner and the model bench 13.5 to 15.5,
and the cp_four_times fault reruns the model bench at every corner. The
whole run is about 295 CPU-minutes, which would take about 150 minutes on 2
cores, past CI's 120, and it is twice the 30 minutes aimed at on 8 cores.
Both are on the pending list (ci_time).

## 6 Benches

Every analog bench is a command bench in Tcl that sign-off runs once per
corner (tt, ss and ff of the locked limits), and once per mismatch sample
where a row asks for samples. Each writes its own decks into its run folder,
includes the corner's models and cells, and fails when a simulation fails or
a figure can't be formed. The shared procedures are in `benches/lib`, and
their tests in `tests/` (`make unit`). The benches are listed in the following
table.

| Bench | Holds | Runs | Figures |
|---|---|---|---|
| vco | bias and the clock core | 16 bands at vz = 0.40 and 1.30 V, branch gains and a vp sweep, 5.8 ns each at 5 ps steps | cover_low_ghz, cover_high_ghz, overlap_min_mhz, z_span_mhz, kz_mhz_v, kp_mhz_v, midpoint_v |
| pfd_cp | ref_buffer, pfd, charge_pump, loop_filter and bias, fed by kit drivers; the clock core for Kz and Kp | three skews at three vz points in one transient, 10 ps steps; in the nominal run also Kz and Kp in the middle band and ten cycles in lock with vz and vp free on the filter, loaded by the varactors | phase_error_ps, p_offset_ps, overlap_ps, dump excursions, spur_dbc, spur_half_dbc |
| model | every block, measured, then the behavioural loop with the logic in d_cosim | tank fit, tail threshold, pump, gain and filter figures, PFD overlap, then reset to lock at 121.9, 125.0 and 128.1 MHz, then the noise budget (ISF kicks and .noise at the lock point) | lock_time_us, loop_bw_mhz and phase_margin_deg for each band in use, jitter_ps with each source's share, v_var_noise_nv |
| quadrature | phase_generator, its wire and spines, with the bias and the clock core for the swings | the divider driven at the least and the largest swing of the tail trim | quad_error_deg, duty_pct for each phase |
| loop | every block | the same block figures, a transistor probe, the settling run, the lock run and the model's run of the same step | lock_error_ps, lock_drift_ps, count_error, correction_sign, step_error_pct, power_mw |
| logic | pll_control | Verilator lint, the self-checking bench (22 cases), the Icarus reset test | failures, cases, unknown_outputs |
| pfd_late | pfd with kit drivers | aligned, fb 3 ns early, fb 3 ns late | late_locked, late_fb_leads, late_fb_lags |

The loop bench judges each corner in two runs, because the whole transistor
loop takes about 50 CPU-minutes a corner. The settling run holds the
transistor ref_buffer, pfd, charge_pump, loop_filter and bias with the
behavioural clock core (the phase-domain oscillator and both dividers, fitted
to the tank runs of the same corner and to a transistor probe at the lock
band), and settles for 160 reference cycles from the preset band and vz with
fb 250 ps ahead. The lock run holds every block on transistors, starts from
the settled vz and vp with the reference stepped by 80 ps, and runs 20
reference cycles at 10 ps steps. Every transistor run of the loop bench
starts the tank and the varactor gates as the gate runs of the clock core
did, because the coupling capacitors carry the tank's start onto the gates. The model runs the same step from the same
state, and step_error_pct is the largest difference of the two responses as
a percent of the step.

The reference enters the loop through a kit buffer (sky130_fd_sc_hd__buf_2)
from a source with 100 ps edges, and static controls are DC levels through
kit buffers. Each quadrature phase drives its lumped lane spine.

## 7 Documents

Two documents sit under `doc/`: meiro-quad design review, which tracks the
review findings and the test or run that covers each, and meiro-quad design
failures, which keeps every design failure met on the way with its cause and
fix.
