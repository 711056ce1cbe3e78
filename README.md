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
321300c on 2026-12-24 (the CI run), which ran `signoff run` on
`signoff/meiro_quad.toml` and `signoff/phase_generator.toml` at tt, ss and
ff with ten mismatch samples where a row asks for them, and at ss with
-40 and 27 C for the phase generator's cold rows. Every analog figure
of the loop's configuration is a transistor-level simulation with the kit's
models, in which the phase generator is its drawn block's extraction and
every other block its schematic with estimated wire loads, or the model
built on such simulations at the same corner. The phase generator is also
judged alone in its own configuration (section 2, Layout). The datasheet is
`doc/datasheet.rst`.

In the CI run every one of the 33 rows of `signoff/meiro_quad.toml` was met
and its fault stage caught all three planted faults, so it ended in
`SIGNOFF PASS meiro_quad`. `signoff run signoff/phase_generator.toml` ended
in `SIGNOFF OPEN phase_generator` (DRC, LVS, extraction, five of its six
rows and its fault passed; drawn_quadrature_error_low_temp is open and on
the pending list). The feedback divider's redrawn buffer (design review,
section 9) raised the loop's power by 0.54 mW at tt and left the other
figures within 0.8 us of lock time, 0.8 ps of lock error, 0.4 ps of drift
and 0.4 % of model agreement of the CI run of 4219afc before it. The
pumps' repair (design review, section 8) raised the loop's power by 1.4 mW
at tt, from the proportional pump's own cascode levels, its dump follower
and its drivers.

The jitter is an estimate from simulated sensitivities and device noise
(the oscillator's impulse sensitivity from charge kicks in one transient, and
.noise at the cycle's bias points), because ngspice has no periodic noise
analysis and its devices are silent in transient.

The specification's rows and the project's own rows gave the following
figures, the worst over the points and samples of each corner. "Drawn PG"
marks a figure whose deck holds the phase generator's extraction.

| Row | Figure (bench, source) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| coverage_low | cover_low_ghz (vco, schematic, drawn PG) | at most 3.90 GHz | 3.450 | 3.289 | 3.606 | met |
| coverage_high | cover_high_ghz (vco, schematic, drawn PG) | at least 4.10 GHz | 4.486 | 4.366 | 4.582 | met |
| band_overlap | overlap_min_mhz (vco, schematic, drawn PG) | at least 0 MHz | 198.7 | 180.8 | 226.1 | met |
| lock_time | lock_time_us, worst of 121.9, 125.0, 128.1 MHz (model) | at most 40 us | 32.05 | 38.21 | 30.74 | met |
| loop_bandwidth | loop_bw_mhz over the bands in use (model) | 1.2 to 3.6 MHz | 1.96 to 2.17 | 2.66 to 2.88 | 1.74 to 1.89 | met |
| phase_margin | phase_margin_deg over the bands in use (model) | at least 55 deg | 62.82 | 60.84 | 60.83 | met |
| loop_gain_margin | phase_margin_deg over the bands in use (loop_gain, the model's loop gain from the block decks alone) | at least 55 deg | 62.82 | | | met |
| feedback_divider_cold_margin | margin_pct (cold_margin, schematic, at ss, 1.71 V, -40 C on the code kept at 125 C) | at least 10 % | | 87.08 | | met |
| jitter, jitter_stretch | jitter_ps, 100 kHz to 62.5 MHz at 2 GHz (model estimate) | at most 1.5 ps (1.2 ps stretch) | 0.636 | 0.712 | 0.593 | met |
| v_var_noise | v_var_noise_nv at 1 MHz (model bench, .noise) | at most 300 nV/rtHz | 164.3 | 182.0 | 148.6 | met |
| reference_spur, reference_spur_stretch | spur_dbc (pfd_cp, schematic, drawn PG for Kz and Kp) | at most -40 dBc (-45 stretch) | -91.44 | -72.73 | -72.13 | met |
| reference_half_spur | spur_half_dbc (pfd_cp, schematic) | at most -40 dBc | -101.63 | -111.82 | -103.57 | met |
| static_phase_error | phase_error_ps at three vz (pfd_cp, schematic) | at most 60 ps | 19.47 | 8.10 | 18.19 | met |
| static_phase_error_mismatch | the same, ten samples (pfd_cp, schematic) | at most 60 ps | 41.41 | 33.65 | 34.22 | met |
| quadrature_error | quad_error_deg, ten samples (quadrature, drawn PG) | at most 3 deg | 2.014 | 1.971 | 2.208 | met |
| duty_cycle | duty_pct of each phase, ten samples (quadrature, drawn PG) | 47 to 53 % | 49.73 to 51.35 | 49.89 to 51.39 | 49.62 to 51.24 | met |
| drawn_quadrature_error | quad_error_deg, ten samples (phase_generator configuration, extracted) | at most 3 deg | 2.014 | 1.971 | 2.208 | met |
| drawn_quadrature_error_low_temp | the same at ss, 1.71 V, -40 and 27 C (extracted) | at most 3 deg | | 5.453 at -40 C, 2.708 at 27 C | | missed, pending |
| duty_loop_damping | damping, least of the two duty loops (duty, phase_generator configuration, extracted) | at least 0.6 | 0.826 (bound) | 0.826 (bound) | 0.826 (bound) | met |
| duty_loop_damping_low_temp | the same at ss, 1.71 V, -40 and 27 C (extracted) | at least 0.6 | | 0.826 (bound) at each | | met |
| drawn_duty_cycle_low_temp | duty_pct, ten samples at ss, 1.71 V, -40 and 27 C (quadrature, extracted) | 47 to 53 % | | 50.25 to 51.94 | | met |
| phase_generator_area | area_um2 of the drawn block (stretch, no limit) | | 24089 | | | printed |
| lock_typical_error, lock_corners_error | lock_error_ps (loop, settling run, schematic) | at most 60 ps | 1.70 | 12.81 | 2.49 | met |
| lock_typical_drift, lock_corners_drift | lock_drift_ps (loop, settling run, schematic) | at most 5 ps | 0.34 | 0.49 | 0.61 | met |
| lock_corners_count | count_error (loop, lock run, schematic, drawn PG) | at most 0 | 0 | 0 | 0 | met |
| lock_corners_correction | correction_sign (loop, lock run, schematic, drawn PG) | at least 1 | 1 | 1 | 1 | met |
| model_agreement | step_error_pct (loop, lock run against the model) | at most 20 % | 5.5 | 6.8 | 3.3 | met |
| power | power_mw (loop, lock run, schematic, drawn PG) | at most 36 mW (tt) | 30.30 | 30.95 | 31.68 | met |
| logic_failures, logic_cases, logic_unknown_outputs | logic bench (RTL) | 0, at least 6, 0 | 0, 22, 0 | | | met |
| flow_route_violations, flow_setup_slack, flow_hold_slack | route_violations, setup_slack_ns, hold_slack_ns, worst of the flow's slow and fast corners (flow) | 0, at least 0 ns, at least 0 ns | 0, 0.720 (slow), 0.105 (fast) | | | met |
| late_quiet_in_lock, late_flags_fb_leading, late_flags_fb_lagging | pfd_late (schematic) | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | met |

duty_loop_damping reads 0.826 where no second lobe of the kick's answer
reaches 1 % of the first: the damping is then at least that bound. The
redrawn block keeps its edges at ss, 1.71 V, -40 and 27 C, where the block
before the redraw gave no figure (design review, section 7, case T14), and
meets its duty and damping rows there. The quadrature row misses at -40 C,
where seven of its ten samples lie above 3 deg (1.178 to 5.453 deg, 1.136
without mismatch), the low and top swings alike; at 27 C it gives 1.073 to
2.708 deg. The attempts on it are in the design failures (sections 2 and
12).

The lock time at ss (38.21 us at 121.9 MHz) has the least margin of the
model's rows. The tail trim there now ends at code 11, four steps of 256 ns
later than before the threshold tracked the tank, and the whole calibration
runs from code 0.

The noise budget's shares at each corner are given in the following table
(model bench of the CI run, ps rms at the 2 GHz output, 100 kHz to
62.5 MHz). The edge jitter of the reference buffer, the PFD and the feedback
divider is kT/C of each node on the edge's way over that edge's slope.

| Source | tt | ss | ff |
|---|---|---|---|
| pumps | 0.595 | 0.672 | 0.546 |
| oscillator | 0.103 | 0.121 | 0.099 |
| filter: Rp and vcm | 0.026 | 0.031 | 0.023 |
| v_var and the varactor gates | 0.157 | 0.141 | 0.168 |
| reference, at an assumed -150 dBc/Hz floor | 0.116 | 0.131 | 0.112 |
| edges: reference buffer, PFD and feedback divider | 0.030 | 0.052 | 0.050 |
| total | 0.636 | 0.712 | 0.593 |

The 140-cycle whole transistor loop (`make loop-full`, every block on
transistors, 10 ps steps, the tight tolerance, outside sign-off, about 50
CPU-minutes a corner on the slower machine of that run) was run on the
schematics of 1c74b13, before the Rp string was lengthened, and has not been
run since; like the other runs outside sign-off it takes every block,
the phase generator included, from its schematic. At tt it gave
11.33 ps of error with 1.43 ps of drift at 26.65 mW, and at ss 31.55 ps with
0.94 ps of drift at 25.06 mW. Both lie inside the 60 ps and 5 ps that the
settling run is held to. The last run before it, on the schematics of
1bfbe1e at the default tolerance, had given 105.46 ps at ss.

### Simulator tolerance

At ngspice's default reltol of 1e-3 a MOS varactor under the tank's swing
loses charge to Newton's residue, cycle after cycle. `make residue` holds two
Z varactors as drawn under an ideal tank of 0.70 V +-0.42 V at 4 GHz, with vz
floating on 100 pF and a linear capacitor pair beside them as a control, for
300 ns, and reads the charge that vz loses as a current (run on the
schematics of this version, outside sign-off). The control lost nothing in
any run. The figures are given in the following table.

| Tolerance | tt, vz 0.85 V, 10 ps | tt, 5 ps | ss, vz 0.45 V, 10 ps | ss, 5 ps |
|---|---|---|---|---|
| default (reltol 1e-3) | 444.1 nA | 235.4 nA | 18.2 nA | 14.4 nA |
| reltol 1e-5 | 12.8 nA | 15.6 nA | 3.7 nA | 1.6 nA |
| tight: reltol 1e-6, abstol 1e-15, trtol 7000 | -5.0 nA | -4.9 nA | -3.2 nA | -2.1 nA |

A held vz may lose about 16 nA, 2 ps of static error through the integral
pump's 64 uA of incremental gain. reltol 1e-5 alone barely meets that at tt
and also tightens the time-step control, which tripled the lock run's time
points. The tight tolerance scales trtol and abstol with reltol, so the steps
stay the default's, and it is set on the decks whose figures rest on charge
held over many cycles: the varactor gate runs, the transistor decks of the
loop bench and `make loop-full`. In the whole loop its effect is small (vz
within 1 uV after 30 ns of the lock deck, the pfd_cp bench's static phase
error within 0.01 ps), because the other devices already take Newton through
more iterations. The tight tolerance tightens Newton only: the step control
stays the default's, truncation error included (the whole loop's oscillator
ran 19 MHz slower than at reltol 1e-5), so every deck that holds it gives
its transient an explicit largest step (10 ps in the loop bench's transistor
decks, 5 ps in the gate runs). The model took a current on vz from the lock run's trims
until this version. That current was neither residue nor leakage but the
ripple on vz read as a slope, and the model now takes none (design failures,
sections 5 and 9).

### Crossings

Each block bench was also run once, without mismatch, at the crossings of the
specification's supply, temperature and passives ranges (`make crossings`,
outside sign-off, schematic): slow and cold (ss, 1.71 V, -40 C), fast and hot
at low supply (ff, 1.71 V, 125 C), and the kit's resistor and capacitor
corners against the transistors' (ss transistors with low resistors and
capacitors at 1.71 V and 125 C, ff transistors with high ones at 1.89 V and
-40 C, corners of `benches/crossings/crossings.toml`). The vco and quadrature
runs were made on the blocks of commit dba244b (the vco runs with the phase
generator's earlier buffer rework, whose tank load is the same), the pfd_cp
and pfd_late runs on those of 2de0806, which differ only in the bias block's
v_var and v_swing branches, and the model runs on 2de0806 with the noise
budget of dba244b. The figures are given in the following table.

| Figure (bench) | Limit | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C | ss, low R and C | ff, high R and C |
|---|---|---|---|---|---|
| cover_low_ghz (vco) | at most 3.90 | 3.331 | 3.606 | 3.593 | 3.334 |
| cover_high_ghz (vco) | at least 4.10 | 4.518 | 4.546 | 4.490 | 4.525 |
| overlap_min_mhz (vco) | at least 0 | 194.3 | 214.4 | 206.7 | 201.7 |
| kz_mhz_v, kp_mhz_v (vco) | | 487.8, 37.68 | 398.2, 29.86 | 371.1, 27.81 | 479.4, 36.62 |
| midpoint_v less vdd/2 (vco) | | -108 mV | +65 mV | +92 mV | -115 mV |
| phase_error_ps, worst of three vz (pfd_cp) | at most 60 | 17.4 | 25.4 | 34.9 | 16.6 |
| spur_dbc, spur_half_dbc (pfd_cp) | at most -40 | -83.9, -90.0 | -62.8, -112.4 | -55.5, -96.9 | -64.8, -96.8 |
| late_locked, late_fb_leads, late_fb_lags (pfd_late) | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 |
| least passing swing into the phase generator, V (quadrature) | | 0.295 | 0.288 | 0.292 | 0.303 |
| quad_error_deg (quadrature) | at most 3 | 0.808 | 0.472 | 0.448 | 0.655 |
| duty_pct (quadrature) | 47 to 53 | 51.0 to 51.1 | 50.6 | 50.6 | 49.8 to 50.2 |
| lock_time_us (model) | at most 40 | | | 31.07 | 37.88 |
| loop_bw_mhz (model) | 1.2 to 3.6 | | | 2.38 to 2.55 | 2.30 to 2.57 |
| phase_margin_deg (model) | at least 55 | | | 65.64 | 68.16 |
| jitter_ps (model estimate) | at most 1.5 | | | 0.581 | 0.532 |

Every row holds at every crossing. The first quadrature runs at the crossings,
on the phase generator of 2de0806, failed at three of the four: at ss and
-40 C the CML-to-CMOS buffers gave no edges, and at the fast and hot and the
low-passives crossings the fixed swing threshold let the trim stop at 0.079
and 0.139 V into the divider, below its floor of about 0.15 V. The tracking
threshold and the buffer rework (design failures, sections 1 and 2) mended
both. Ten mismatch samples at ss and -40 C, beyond the crossings' plan, gave
4.58 deg at worst against 3. These crossings ran on the schematics. The
drawn phase generator, now in the loop's configuration, fails the
quadrature bench at ss and -40 C even without mismatch: its outputs swing
only from about 0.1 to 1.3 V into the spines (development runs on 48c770e;
the drawn block before the duty loop's rework fails the same way). The
phase generator's configuration now judges ss at -40 and 27 C in rows of
its own (section 2, Layout), which stay on the pending list until the
buffers are redrawn. The P branch's steepest slope sits 65 to
115 mV from vdd/2 at the crossings, against the design review's 50 mV at the
sign-off corners, but kp stays between 27.8 and 37.7 MHz/V, inside the
range the filter was sized for.

### Trimmed hot, run cold

`make trim-cold` (commit 321300c, schematics of every block with their
wire estimates, 10.0 CPU-minutes) trims the tail at ss, 1.71 V and 125 C by
the calibration's rule, which ends at code 11 with the kept code 12
(0.7789 V of least passing swing, differential peak), then runs the
oscillator and both dividers at -40 C on that code. The tank then keeps
0.8488, 0.8595 and 0.9207 V at vz = 0.38, 0.855 and 1.235 V, both dividers
divide at every point, and the least input swing at which each still
divides cold is 0.11 V for the feedback divider and 0.12 V for the phase
generator's schematic, so the feedback divider has 0.73 V of margin. The
comparator decides in 50.6 ns at 2 mV of overdrive, inside the
calibration's 256 ns dwell.

The feedback divider's schematic carries the drawn phase generator's wire
for the same kind of net (35 fF on each latch output, 9 to 15 fF on each
buffer net), and its buffer is built as that block's is (design review,
section 9, case T20). The cold_margin bench judges the same crossing in
every CI run at ss: on the clock core with the drawn phase generator's
extraction the tank keeps 0.8511 V on code 12, and the divider alone on
ideal tank sources divides from 0.09 and 0.11 V at 3.9 and 4.1 GHz, a
margin of 87.08 % (development run of 321300c; the CI run's figure is in
the results table). With every buffer net 20 % heavier the divider needed
0.12 and 0.18 V (development runs). The divider draws 1.93 mA at tt
against 1.63 mA before and its 2.1 mA budget.

![Phase noise by source at typical, estimate of the model bench of the CI run of e5501a0](doc/img/phase_noise_tt.png)

![Tuning curves at typical, vco bench of the CI run of e5501a0, schematic](doc/img/tuning_tt.png)

![Settling run at typical, loop bench of the CI run of e5501a0, schematic with the behavioural clock core](doc/img/lock_tt.png)

![Step response at typical, lock run on transistors against the model, loop bench of the CI run of e5501a0](doc/img/step_tt.png)

![Reset to lock at 125 MHz, typical, model bench of the CI run of e5501a0](doc/img/calibration_tt.png)

The planted faults are listed in the following table, each with the run
that showed it caught.

| Fault | Slip | Caught by | Shown in |
|---|---|---|---|
| pfd_late_one_side | the fb-side lock flop clocked from the delayed reference | late_flags_fb_leading (0 at every corner) | fault stage of the CI run |
| logic_loss_armed_early | loss of lock armed before the first lock | logic_failures (2) | fault stage of the CI run |
| cp_four_times | Cp drawn with a doubled side | loop_gain_margin (48.01 to 49.88 deg over the bands at tt) | fault stage of the CI run |
| slave_clock_swapped | the slave latch's clock pair drawn on the master's clock phase (layout script) | lvs of signoff/phase_generator.toml (nets im, qm, ip, qp wired differently) | fault stage of the CI run |

### Layout

The phase generator is drawn in Magic by `layout/phase_generator.tcl`, which
places the kit's own device generators and wires them with paint. `make
layout` writes `build/layout/phase_generator.gds` and the netlist that the
benches simulate. Its tiles' outline is 121.1 by 182.3 um, and the drawn
shapes, with the rails' joins past both ends of the rows, span 126.8 by
189.3 um (24,089 um2, the area that sign-off prints). Two rows of tiles face
a channel of met4 buses. The lower row, turned over, holds the two latches
side by side, the slave mirrored, with the clock coupling and the mid-rail
divider at the ends. The four buffers stand over the latches, those of clk0
and clk180 over the master, each with its input at the side nearer the
latch outputs, and the duty loops at the ends. The right half of the upper
row mirrors the left. The latch pairs, the clock pairs and the tails are
stacked ABBA, and each latch tile holds half of both tails. Every device
has its own guard ring. The layout passes the kit's KLayout DRC deck,
Magic's full rules and LVS (86 devices, 10 ports). Schematic sizes that the
kit draws as fingers or strips are merged for the match: the load resistors
are three res_high_po_1p41 strips in parallel, and the long divider and
coupling-bias resistors are two segments in series.

Each buffer is one column in the order of its signal: input capacitor,
first stage, its self-bias resistor, coupling capacitor, second stage, its
resistor, footer and output stage. An inner net then runs only between two
neighbouring bands. The rails run twice in the channel, at its top for the
upper row and at its bottom for the lower, so that no supply exit crosses
it, and the output tracks lie between the upper rails. The four latch
outputs span one length between vss shields, the two outputs of each duty
loop one length, ck_p and ck_n one length, and the coupling capacitors
stand side by side, so that the routes are alike by construction and carry
no stubs.

The following table gives the wire capacitance of the nets that set the
buffers' gain and the quadrature, from the extraction of the drawn block
(Magic, coupling to other nets included) against the schematic's
estimates, which are now read from it.

| Net | Drawn before the redraw (main 45811b3) | Drawn | Schematic estimate |
|---|---|---|---|
| bi (first stage's input) | 21.4 fF, 5.9 fringe of the input capacitor | 20.2 fF, 9.0 to the rails, 8.6 fringe of the input capacitor | 9 fF and 2.2 fF to bf |
| bf (first stage's output) | 27.5 fF, 9.8 fringe of the coupling capacitor | 23.5 fF, 12.3 to the rails, 8.7 fringe of the coupling capacitor | 12 fF |
| bj (second stage's input) | 27.6 fF, 7.0 of it to bs | 20.3 fF, 9.2 to the rails | 9 fF and 2.0 fF to bs |
| bs (second stage's output) | 28.5 fF | 21.0 fF, 15.3 to the rails | 15 fF |
| latch outputs | 50.7 to 52.2 fF | 43.0 to 44.1 fF | 35 fF |
| clk0 to clk270 | 17.5 to 18.8 fF | 25.0 to 26.1 fF | 25 fF |
| ck_p, ck_n | 71.8, 68.3 fF | 76.5, 75.8 fF | 76 fF each |

The benches simulate Magic's extraction of the block with the fingers of
each transistor merged into one instance whose mult equals its finger
count, as in the schematic. Finger by finger, a quadrature run took 2.8
CPU-minutes in place of 0.7. The aim of 20 fF on each latch output is not
reached (design review, section 5, case T2, pending as
phase_generator_latch_wiring).

Each duty loop sums its two outputs through 15 kOhm resistors and
integrates the sum against mid-rail on its trim net, which carries 60 fF of
nfet gate and the gates of two footers of 24 um, from an amplifier of
240 uA. A 4 fC kick into each trim net, read as a kicked run less a held run
(duty bench, `benches/duty.tcl`), gives the loop's damping from the lobes of
its ringing after the kick's own decay, and the project's row
duty_loop_damping asks 0.6 or more (a phase margin near 60 deg). The same
bench records its held run from the start of the drive, prints the time at
which the four duties and the phase lags have settled (settle_ns), and fails
when that is past the quadrature bench's wait of 12 ns (design review,
sections 6 and 7, cases T14 to T16).

The quadrature bench and the duty bench on the extracted block alone
(`signoff/phase_generator.toml`, ten samples at each corner for the
quadrature rows) gave the figures of the following table in the CI run
(section 2). The planted fault slave_clock_swapped (the slave's clock pair
drawn on the master's phase) is caught by LVS.

| Figure | Corner | Extracted, nominal (duty bench) | Extracted, ten samples (quadrature bench) |
|---|---|---|---|
| quad_error_deg | tt | 0.569 | 0.793 to 2.014 |
| quad_error_deg | ss | 0.713 | 0.739 to 1.971 |
| quad_error_deg | ff | 0.563 | 0.701 to 2.208 |
| quad_error_deg | ss, -40 C | 1.136 | 1.178 to 5.453 |
| quad_error_deg | ss, 27 C | 0.642 | 1.073 to 2.708 |
| duty_pct | tt, ss, ff | 50.56, 50.57, 50.50 | 49.62 to 51.39 |
| duty_pct | ss, -40 and 27 C | 51.09, 50.94 | 50.25 to 51.94 |
| damping | every corner and temperature | 0.826 (bound) | |
| settle_ns | tt, ss, ff | 6.51, 7.68, 7.20 | |
| settle_ns | ss, -40 and 27 C | 6.61, 6.58 | |

A quadrature run took 0.43 CPU-minutes on average in the CI run of 458a0b7
on two cores (0.42 before the redraw) and a duty run 0.68.

The loop's configuration (`signoff/meiro_quad.toml`) names the drawn block
as a cell with its layout and extraction, so the vco, model, pfd_cp,
quadrature and loop benches simulate the extraction in place of the
schematic, whose wire capacitors, read from the extraction, stay only for the
runs outside sign-off. LVS compares the layout with the schematic less
those capacitors, a copy that `make layout` writes into `build/layout`.

![Phase generator layout, built by make layout, drawn by layout/picture.py](doc/img/phase_generator_layout.png)

## 3 Loop design

The loop is sized from the oscillator's measured gains and the pumps'
incremental gains. With Kp and Kz in Hz/V at the lock point of each band,

    fc = Ip Rp Kp / (2 pi N)      fz = Icp Kz / (2 pi Ip Kp Rp Cz)      fp = 1 / (2 pi Rp Cp)

with N = 32. Icp and Ip are the slopes of a cycle's charge against the phase
error near lock, measured with fb 50 ps early and 50 ps late. Each pulse there
lasts little more than the PFD's overlap and never settles, so the slopes
exceed the DC currents (about 51 uA for one integral unit and eight times that
for the proportional pump): at tt the integral pump gives 1.14 times and the
proportional pump 1.15 times its DC current into a held node (58.3 and 470 uA,
loop bench of 73c14a8, development run). Both pumps' switches are driven to
cascode levels and dump into followers of their own outputs, so no switch node
follows vz or vp. With vp free on the filter, 0.75 to 0.78 of the held node's
charge passes a sense source in series with the pump (loop bench of 73c14a8 at
tt, ss and ff, ip_delivered), and the rest charges the pump's own output
capacitance, which sits on vp in the loop. The model therefore takes each pump
at its held gain, and Cp and Cz from small-signal runs of the filter with the
idle pumps and the vco cell on it (design failures, section 3). The excess
fades as the error grows: the gain run also puts fb 150 ps early and late. The
time-domain model takes each pump at its DC current, with an excess K
exp(-t/tau) on it while it runs alone for a time t, so that a cycle's charge
grows as I (1 + K exp(-|phi|/tau)) in the phase error phi; K and tau come from
the slopes between the inner skews and between 50 and 150 ps at each corner (K
0.51 to 0.57 and tau 13 to 17 ps for the integral pump, K 0.30 to 0.36 and tau
25 to 31 ps for the proportional pump, loop bench of 73c14a8 at tt, ss and ff,
development runs). The small-signal figures below take the slopes near lock.
The model bench evaluates the open-loop gain of the dual path,

    G(s) = 1/(N s) [ Icp Kz / (s Cz) + Ip Kp Rp / (1 + s Rp Cp) ] exp(-s T/2)

with every quantity measured at its corner (the pumps' DC currents at the
lock vz scaled by their incremental gains, Rp, Cz and Cp from small-signal
runs of the filter with its loads, Kz and Kp from the tank fit), for every band that the
search can choose over 121.9 to 128.1 MHz and the default Rp table. The
crossover is reported as the loop bandwidth. The filter values are given in
the following table.

| Quantity | Value | Reason |
|---|---|---|
| Rp (rp_sel 0 to 4) | 19.7, 22.9, 26.0, 29.2, 33.0 kOhm at tt (impedance deck of the model bench, development run) | fc near 2.1 MHz across the bands with the proportional pump's held gain |
| Cz | 20.7 pF (11 units of cap_mim_m3_1) | fz near fc/5 |
| Cp | 0.31 pF drawn, 0.55 pF with the pumps' outputs, the P branch and the wire at tt (0.62 pF at ss) | fp near 5 fc with the Rp above |
| Z branch | 24 pfet_01v8 of 9.1/0.5 um a side, behind 5.2 pF, 10 kOhm gate bias (about 60 ns with the gate) | Kz 427 to 464 MHz/V over corners and at least 150 MHz of span over the vz window at ss (217.7 MHz, vco bench of the CI run of dba244b) |
| P branch | 2 pfet_01v8 of 8.0/0.5 um a side, behind 0.46 pF, 50 kOhm gate bias | Kp 31.9 to 35.2 MHz/V over corners, steepest within 50 mV of vdd/2 (vco bench of the CI run of dba244b) |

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

### Logic flow

pll_control is synthesised, placed and routed in sky130hd by the stock
OpenROAD flow (ORFS), with the design configuration in `flow/config.mk` and
the constraints in `flow/constraint.sdc`. `flow/flow.tcl` runs the flow's own
Makefile in a work folder (`build/flow` for `make flow`, the run folder for
sign-off's flow bench) and prints the figures of the final design from the
flow's final metrics, the detailed router's DRC report and the slack of each
corner, which `flow/corners.tcl` writes in the final report step. Timing is
repaired and reported at the slow corner (ss, 1.60 V, 100 C) and the fast
corner (ff, 1.95 V, -40 C) together, with derates of 5 % early and late and a
setup and hold margin of 0.1 ns. ref_half is timed at 15.6 ns (half the top
reference of 128.1 MHz), tap at 6.9 ns (144 MHz, twice its highest rate of
72 MHz in the band search), and sclk and sle at 40 ns. Each crossing between
these clocks ends on the first stage of a synchroniser, or on the settings
register, which copies the shadow register two cycles after the shadow has
settled. It is bounded by a max delay without clock latency in place of a
cycle relation and has no hold check.

The flow bench of the CI run gave the figures in the following table, each
the worst of the two corners, as a development run (`signoff sim
signoff/meiro_quad.toml flow`) had before it.

| Figure | Value | Limit |
|---|---|---|
| detailed-route violations | 0 | at most 0 |
| setup slack | 0.720 ns (slow corner, the tap counter) | at least 0 ns |
| hold slack | 0.105 ns (fast corner) | at least 0 ns |
| cell area | 11270 um2, fill cells left out | |
| cells | 1301, of which 319 are tap cells | |
| die | 158 um by 158 um | |

The run takes about 17 CPU-minutes (12 minutes on two threads), most of it
in the router's two pin-access passes (about 3.5 each) and its five
iterations. The flow's `make lvs` fails as installed, so it is not run.

## 5 Sign-off

The project needs the `signoff` command of this machine, with ngspice 45
(with d_cosim), Verilator 5, Icarus Verilog, OpenVAF, Magic (the layout),
OpenROAD, Yosys and KLayout with the stock ORFS flow under `$FLOW_HOME` (the
logic flow), the SKY130 kit under `$PDK_ROOT`, tclsh with tcllib, python3
with numpy (the noise budget) and PyYAML, time, g++ and make (gnuplot for
`make plots`). `signoff/meiro_quad.toml` includes the locked limits
(`signoff/meiro_quad.limits.toml`, a copy that is never edited here) and
defines the benches and the planted faults of the loop;
`signoff/phase_generator.toml` includes `signoff/phase_generator.limits.toml`
and judges the drawn phase generator alone. Only
`SIGNOFF PASS`, the last line of `signoff run`, is signed off. While rows stay
open the run ends in `SIGNOFF OPEN`, and every open row is listed with its
reason in `signoff/pending`, which CI prints.

`signoff run --release` was run once on each configuration, on a clean clone
of commit 3da8803 with an empty HOME. Its last lines were `SIGNOFF PASS
meiro_quad: 3 passed; not applicable: logic, liberty, arcs, reference,
rebuilt, goals` (64 minutes, the loop's configuration on the schematic) and
`SIGNOFF FAIL phase_generator (not signed off): 5 passed; failed: spec; not
applicable: lef, rebuilt, goals`, because drawn_quadrature_error was open
then. It has not been run since.

The main commands are listed in the following table.

| Command | What it runs |
|---|---|
| `make test` | the measurement scripts' tests (tcltest and the noise budget's unittest), then `make layout` and `signoff run` on each configuration in `signoff/`, side by side on more than four cores and one after the other on four or fewer; `.ci/run` calls it |
| `make layout` | the phase generator drawn by Magic from `layout/phase_generator.tcl` into `build/layout` |
| `make loop`, `make model`, `make vco`, `make pfd-cp`, `make quadrature`, `make logic` | one bench at one corner (`CORNER=tt` by default) |
| `make loop-full` | the whole transistor loop for 140 reference cycles at tt and ss, outside sign-off |
| `make residue` | two Z varactors under an ideal tank beside a linear control, at tt and ss and three tolerances, outside sign-off; writes `build/residue/*/residue_table.txt` |
| `make settle` | the oscillator's gate fast-settle and its release at tt and ss, outside sign-off |
| `make crossings` | each block bench once at the crossings of the supply, temperature and passives ranges, outside sign-off (`BENCHES` and `CROSSINGS` pick a subset); writes `build/crossings/table.md` |
| `make trim-cold` | the tail trimmed at ss and 125 C by the calibration's rule, then the oscillator and both dividers at -40 C on that code, outside sign-off |
| `make flow` | the logic through the stock OpenROAD flow at its slow and fast corners, into `build/flow` |
| `make bringup` | the loop on behavioural blocks, then one block group at a time on transistors |
| `make plots` | the PNG files in `doc/img`, made by `doc/plots.tcl` from a sign-off run's folders |

CI time depends on the machine as much as on the benches. On more than four
cores `make test` runs the two configurations side by side, and on four or
fewer one after the other with two jobs each, because beside the loop's
benches the drawn block's short runs got too little of two cores. A clean
clone of 310756e pinned to two cores took 72.7 minutes and 141 CPU-minutes
and failed that way (seven of its thirty drawn quadrature runs passed their
5 minutes). Each bench's minutes are a time-out against a hung run, set from
the CPU time that one run needs and the crowding of two jobs on two cores
(signoff/meiro_quad.toml and signoff/phase_generator.toml say how). The CI
runs of this change were made on a clean clone with an empty HOME on this
8-core machine, the two-core ones pinned with `taskset` to two cores, and their
wall and CPU minutes (user and system time of `.ci/run`) are given in the
following table.

| Commit | Cores | Wall, min | CPU, min | Verdicts | Beside it |
|---|---|---|---|---|---|
| 2e95a99 | 2 | 85.1 | 164.5 | meiro_quad PASS, phase_generator OPEN | simulations of a study on four of the other cores |
| a887311 (the CI run's code) | 2 | 87.4 | 166.4 | meiro_quad PASS, phase_generator OPEN | nothing |
| a887311 | 8 | 37.1 | 192.1 | meiro_quad PASS, phase_generator OPEN | nothing |
| 45811b3 (before the redraw) | 2 | 109.0 | 210.8 | meiro_quad PASS, phase_generator OPEN | the run of 458a0b7 on two other cores from its 23rd minute on, development simulations on four other cores in its first 20 minutes |
| 458a0b7 (the redraw) | 2 | 109.0 | 209.9 | meiro_quad PASS, phase_generator FAIL (its fault's patch no longer applied; every other stage passed) | the run of 45811b3 on two other cores for its first 86 minutes |
| e5501a0 | 8 | 43.5 | 224.1 | meiro_quad PASS, phase_generator OPEN | nothing |
| d58ab2e (main, layout script review) | 2 | 91.9 | 179.1 | meiro_quad PASS, phase_generator OPEN | development simulations of the pumps on four to six of the other cores |
| 2176cf1 (the pumps' repair) | 8 | 41.0 | 205.1 | meiro_quad FAIL (31 of 31 rows, fault cp_four_times without a value at tt), phase_generator OPEN | nothing |
| 8c21ec0 (the Cp fault on the loop_gain bench) | 8 | 39.5 | 175.5 | meiro_quad PASS (32 rows, 3 faults), phase_generator FAIL (5 of its 30 drawn quadrature runs at tt passed their 5 minutes) | two development workers and, in its first 20 minutes, the side-by-side bench runs below (load up to 17) |
| 4219afc | 8 | 27.4 | 164.9 | meiro_quad PASS (33 rows, 3 faults), phase_generator OPEN | one development worker, at most two simulations |
| 321300c (the feedback divider's buffer, the CI run) | 8 | 28.0 | 162.8 | meiro_quad PASS (33 rows, 3 faults), phase_generator OPEN | one development worker, at most two simulations |
| b1a154d (documents and the pending list after 321300c) | 8 | 28.1 | 158.2 | meiro_quad PASS, phase_generator OPEN, every figure that of 321300c | one development worker, at most two simulations, for its first 25 minutes |
| 6ca84a6 (documents only after b1a154d) | 8 | 29.9 | 183.5 | meiro_quad PASS (33 rows, 3 faults), phase_generator OPEN, every figure that of 321300c | nothing |

The two runs pinned to two cores on 2026-12-23 ran beside each other, each
with `taskset` on its own two cores, so that they met the same crowding;
both took about a quarter more CPU time than a887311 alone and 109 minutes
of wall time, 11 minutes inside CI's 120. Against the run of 45811b3 the
redraw took 0.9 CPU-minutes less. On eight cores the CI run of e5501a0 took
224.1 CPU-minutes against 192.1 for a887311 on 2026-12-22; no run of the
previous main on eight cores was made in this sitting to compare with.
The run of d58ab2e (2026-12-23, a later sitting, its extracted netlist
byte-identical to e5501a0's) was pinned to cores 0 and 1 with no other CI
run beside it, but with development simulations on four to six of the other
cores: 91.9 minutes of wall time, 28 inside CI's 120, and 179.1 CPU-minutes.
Its verdicts were those of the run of e5501a0, drawn_quadrature_error_low_temp
open with the same worst figure (5.453 deg), tcltest 528 passed and unittest
OK; its other figures were not compared one by one. A first run of 45811b3 in
the same sitting is not counted: its simulations were ended part way by a
command that was meant for development runs.

The pumps' repair was timed against the previous main (051451a) by running
the benches it touches at tt side by side on both, on this machine
(2026-12-23, beside a CI run and two development workers). The CPU minutes
that the benches print are given in the following table.

| Bench at tt | 051451a | 8c21ec0 |
|---|---|---|
| pfd_cp, nominal | 2.94 | 3.21 |
| pfd_cp, one mismatch sample | 0.61 to 0.64 | 0.75 to 0.78 |
| model | 6.27 | 7.42 |
| loop | 16.3 | 17.9 |
| loop_gain (new, tt only) | | 2.64 |

The gain deck took 37.5 s in place of 19.7 s (13 s of it the vco cell that
now loads vp), the PFD overlap deck 23.0 s in place of 8.6 s with the pumps'
drivers as its load, and every deck that holds the pumps carries the
proportional pump's levels, follower and drivers. Over CI's three corners
and 30 mismatch samples that is about 13 CPU-minutes more. The planted Cp
fault had rerun the model bench at three corners (about 19 CPU-minutes by
the figure at tt) and is now judged on the loop_gain bench at tt (2.6), so
that CI takes about the same CPU time as the previous main by these
figures (-0.3 CPU-minutes), within the 5 aimed at.

The feedback divider's redrawn buffer and the cold_margin bench were timed
the same way against 162479b, the main before them (2026-12-24, both at
once, beside one development worker). The CPU minutes that the benches
print are given in the following table.

| Bench at tt | 162479b | 321300c |
|---|---|---|
| vco | 5.24 | 4.40 |
| model | 9.19 | 8.75 |
| loop | 16.9 | 16.5 |
| pfd_cp, nominal | 3.47 | 3.29 |
| cold_margin (new, ss only) | | 3.40 |

The benches that hold the divider took no more time with the new buffer
(the differences lie within the spread of runs side by side), so CI gains
about the cold_margin bench's 3.4 CPU-minutes, within the 4 aimed at. The
quadrature bench, which holds the divider too, was not timed.

On two cores the loop's configuration takes 76 minutes (its rows 64, its
faults 11) and the drawn block's 14, and CI's 120 minutes leave about 30
minutes of margin on this machine. The CPU time on two cores is about a
quarter above the same code's on eight, because the crowded runs share the
caches. The drawn block's rows at ss, -40 and 27 C added 20 quadrature runs
and 2 duty runs to its configuration. The earlier runs of the following
table were made on 2026-12-22 on the same machine with nothing else
running, with those of the same code on another day on a machine of the
same kind, where every deck ran about three times slower.

| Commit | Wall, min | CPU, min | CPU against 2241c05 | Same code on another day |
|---|---|---|---|---|
| 2241c05 | 21.4 | 106.2 | | 66.4 min, 327.7 CPU-min |
| ae3d019 (code of 0e6fdba) | 25.6 | 118.5 | +12 % | 78.3 min, 363.1 CPU-min |
| 48c770e, drawn phase generator in every bench | 29.0 | 136.8 | +29 % | |
| 3c1c82c (documents and the plot script after 48c770e) | 29.2 | 134.6 | +27 % | |
| 5906c4e (helper procedures shared, decks unchanged) | 30.3 | 146.4 | +38 % | |
| 045889f (procedures shared, decks and drawn shapes unchanged) | 28.1 | 132.5 | +25 % | |

The run on eight cores took more CPU time than those on two, and each of
its benches took 30 to 70 % more than in the 48c770e run for nearly the same
decks (vco 7.04 against 4.62 CPU-minutes at tt, pfd_cp 3.36 against 1.99,
loop 15.8 against 12.5), so the machine ran slower in this sitting, the
more so with every core busy. The held run of the loop bench (for model_agreement)
and the drawn phase generator's extraction in every deck that holds the
clock core added most of the time since 2241c05. Every deck feeds a row or
the model a row reads (design failures, section 11), so the 40 % cut that
CI aims at needs fewer or coarser time points in the transistor decks,
which moves the rows, and ci_time stays on the pending list.

The following table gives each bench's CPU minutes at each corner in the
CI runs of ae3d019 and 48c770e, as the benches print them (the logic and
flow benches print none).

| Bench | ae3d019 tt | ss | ff | 48c770e tt | ss | ff |
|---|---|---|---|---|---|---|
| vco | 3.66 | 3.73 | 4.35 | 4.62 | 4.34 | 4.67 |
| model | 5.02 | 5.31 | 5.98 | 6.18 | 6.21 | 6.11 |
| model, fault cp_four_times | 5.58 | 5.50 | 5.98 | 5.82 | 5.48 | 7.14 |
| pfd_cp, nominal | 1.81 | 1.78 | 1.94 | 1.99 | 1.95 | 2.20 |
| pfd_cp, ten samples | 4.08 | 4.05 | 4.35 | 4.55 | 4.58 | 4.98 |
| quadrature, ten samples | 2.22 | 2.19 | 2.12 | 2.83 | 2.67 | 2.70 |
| loop | 10.10 | 10.80 | 12.80 | 12.50 | 13.00 | 13.90 |
| phase_generator quadrature, ten samples (settled ones) | 2.30 (nine) | 0.24 (one) | 2.51 | 2.86 | 2.57 | 2.80 |
| phase_generator duty | | | | 0.48 | 0.42 | 0.42 |

A trial of the pfd_cp skew deck at a 50 ps largest step in place of 10 ps
moved the static phase error at tt from 7.75 to 15.83 ps, so the step stays.

## 6 Benches

Every analog bench is a command bench in Tcl that sign-off runs once per
corner (tt, ss and ff of the locked limits), and once per mismatch sample
where a row asks for samples. In both configurations the phase generator is
the drawn block's extraction; every other block is its schematic. Each writes its own decks into its run folder,
includes the corner's models and cells, and fails when a simulation fails or
a figure can't be formed. The shared procedures are in `benches/lib`, and
their tests in `tests/` (`make unit`). The benches are listed in the following
table.

| Bench | Holds | Runs | Figures |
|---|---|---|---|
| vco | bias and the clock core | 16 bands at vz = 0.40 and 1.30 V, branch gains and a vp sweep, 5.8 ns each at 5 ps steps | cover_low_ghz, cover_high_ghz, overlap_min_mhz, z_span_mhz, kz_mhz_v, kp_mhz_v, midpoint_v |
| pfd_cp | ref_buffer, pfd, charge_pump, loop_filter and bias, fed by kit drivers; the clock core for Kz and Kp | three skews at three vz points in one transient, 10 ps steps; in the nominal run also Kz and Kp in the middle band and ten cycles in lock with vz and vp free on the filter, loaded by the varactors | phase_error_ps, p_offset_ps, overlap_ps, dump excursions, spur_dbc, spur_half_dbc |
| model | every block, measured, then the behavioural loop with the logic in d_cosim | tank fit, tail threshold, pump, gain and filter figures, PFD overlap, then reset to lock at 121.9, 125.0 and 128.1 MHz, then the noise budget (ISF kicks and .noise at the lock point) | lock_time_us, loop_bw_mhz and phase_margin_deg for each band in use, jitter_ps with each source's share, v_var_noise_nv |
| loop_gain (tt only) | the same blocks as model | tank fit, pump, gain and filter figures, without the reset runs and the noise budget | loop_bw_mhz and phase_margin_deg for each band in use at 121.9 and 128.1 MHz |
| cold_margin (ss only) | bias and the clock core; the feedback divider alone on ideal tank sources | the tail search at 125 C, the clock core at -40 C on the kept code at three vz points, the divider cold at 3.9 and 4.1 GHz by bracket and bisection | kept_code, cold_swing_v, fb_least_3900_v, fb_least_4100_v, margin_pct |
| quadrature | phase_generator, its wire and spines, with the bias and the clock core for the swings | the divider driven at the least and the largest swing of the tail trim | quad_error_deg, duty_pct for each phase |
| duty (phase_generator configuration) | the same as quadrature, without mismatch | the divider at the least swing, 32 ns, with 4 fC into each trim net at 18 ns, beside a held run without it | damping and ringing of each duty loop from its second lobe on, quad_nominal_deg and each pair's error, duty_nominal_pct, settle_ns (held run, must not exceed 12 ns), duty_drift_pct, quad_drift_deg |
| loop | every block | the same block figures, a transistor probe, the settling run, the lock run and its held run, and the model's runs of the same pair | lock_error_ps, lock_drift_ps, count_error, correction_sign, step_error_pct, power_mw |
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
did, because the coupling capacitors carry the tank's start onto the gates.
The gate runs and the transistor decks of the loop bench hold Newton's
tolerance a thousand times tighter than ngspice's default (reltol 1e-6, with
abstol and trtol scaled so that the time steps stay the default's), because
at the default a varactor's nonlinear charge leaks away through the residue
(section 2, Simulator tolerance). Beside the lock run, a held run of the
same deck takes the reference 80 ps later, so that its first edge meets fb
at the settled error alone; the transistor loop drifts from the settling
run's state toward its own static error (at ss from about 45 toward 20 ps)
in both runs, and the step's response is the lock run's error less the held
run's, cycle by cycle. The model runs the same pair from the same state,
including the oscillator's offset from N times the reference that the last
vz trim left, and step_error_pct is the largest difference of the two
responses as a percent of the step.

The reference enters the loop through a kit buffer (sky130_fd_sc_hd__buf_2)
from a source with 100 ps edges, and static controls are DC levels through
kit buffers. Each quadrature phase drives its lumped lane spine.

## 7 Documents

Three documents sit under `doc/`: the meiro-quad datasheet, for the teams
that integrate the IP; meiro-quad design review, which tracks the review
findings and the test or run that covers each; and meiro-quad design
failures, which keeps every design failure met on the way with its cause and
fix.
