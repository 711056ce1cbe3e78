.. ------------------------------------------------------------------------------
.. design_review.rst    findings of the plan review and their cover
.. ------------------------------------------------------------------------------

meiro-quad design review
========================

1 Findings of the first review
------------------------------

The plan was reviewed before any design work against the specification and
the locked limits, by reviewers who had no part in it. Each finding below
came with a concrete failing case, and each is tracked until a test or a run
covers it. A finding whose part is not built yet stays on the pending list
(signoff/pending) under its own key.

The findings, their fixes and their cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Varactor gates tied to the tank (0.6 to 0.77 V) put the P branch at
       0.13 to 0.65 of its peak slope, so fc falls to 0.35 to 1.1 MHz or the
       phase margin to 35 to 49 degrees.
     - serious
     - Each branch's gates are AC-coupled through cap_mim_m3_1 and biased
       from v_var, which tracks the varactor's midpoint, so the P branch sits
       at its steepest slope at vp = vcm.
     - vco bench figures midpoint_v and kp_mhz_v at every corner; model rows
       loop_bandwidth and phase_margin.
     - fixed: midpoint_v is 36 mV below vdd/2 at tt, 23 mV above at ss and
       23 mV above at ff (vco bench of the CI run of dba244b, schematic)
   * - R2
     - The search ends up to one step plus one count above target (62 to
       76 MHz), beyond a Z branch that reaches only 53 to 59 MHz, so vz rails
       at ss near 4.10 GHz.
     - serious
     - A check window moves one band toward the target; the Z branch is sized
       from its measured span for at least 150 MHz, with Cz scaled to hold fz.
     - vco bench figure z_span_mhz at every corner; logic bench cases
       band_edge_at_256, band_edge_one_over, band_edge_one_under and
       band_edge_half_step; the model bench's lock at 121.9 and 128.1 MHz at every
       corner (row lock_time).
     - fixed
   * - R3
     - CML clock pairs fed at the tank common mode run their tails in triode,
       so divider current and least swing follow the oscillator's tail code.
     - serious
     - Both dividers' clock inputs are AC-coupled and biased at v_clk from the
       bias block; the coupling capacitors are counted in the tank.
     - The loop bench, whose dividers are driven by the transistor tank, and
       the vco bench, which carries both dividers on the tank.
     - fixed in both dividers
   * - R4
     - Retiming the ripple divide-by-16 with the 2 GHz clock puts the edge in
       the flop's window at some corner, so fb jumps by 0.5 ns.
     - moderate
     - No retiming; the ripple delay is a fixed offset inside the loop.
     - fb delay of the feedback divider and the static phase error rows.
     - fixed; static_phase_error and static_phase_error_mismatch met at
       every corner (pfd_cp bench)
   * - R5
     - A frequency count cannot see a loop that slips 10 MHz off lock.
     - serious
     - A phase lock detector in the pfd (late) and a vz window comparator in
       the loop filter feed the lock logic.
     - pfd_late bench; logic bench case vz_railed (loss of lock declared,
       one relock, then cal_fail).
     - fixed
   * - R6
     - A calibration that cannot succeed restarts for ever or waits for ever.
     - serious
     - Lock timeout, loss of lock armed only after lock, one retry, then
       cal_fail latched.
     - Logic bench cases reference_high, reference_low and dead_pump.
     - fixed
   * - R7
     - Loss of the reference freezes the logic with lock high and cp_en high.
     - moderate
     - A watchdog clocked by tap clears lock and cp_en.
     - Logic bench case reference_stop (lock and cp_en fall 7 tap
       cycles after the last ref_half edge).
     - fixed
   * - R8
     - The peak detector still holds the search's swing, so the trim stops at
       code 1 without a real check.
     - moderate
     - A reset switch on the detector's hold node, pulsed at each tail
       change, with the dwell counted from its release.
     - Detector reset-to-valid time from the vco block at ss; logic bench
       case detector_pulse.
     - fixed
   * - R9
     - A 450 to 600 transistor loop over 1.5 us at 5 ps steps takes 35 to 47
       minutes a corner.
     - serious
     - The loop bench is kept lean, prints its transistor and time-step
       counts, and its CPU time is recorded before CI is sized.
     - loop bench figures transistors and time_steps, with the minutes in the
       README.
     - fixed by the two-run form of the loop bench (case L7); the lock run
       holds about 620 transistors for 20 reference cycles

2 Cases of the second review
----------------------------

A second reading of the plan raised four more cases. Each was checked by the
shortest run that shows it, or put on the pending list where its part is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 22 8

   * - Id
     - Case
     - Fix
     - Covered by
     - Status
   * - S1
     - With fb leading by 3 ns the NAND clears both pump pulses a few hundred
       ps after the reference edge, so a flop sampling 1 ns after the
       reference edge never flags it, and lock stays high.
     - A second kit flip-flop samples UP or DN about 1 ns after each fb edge,
       and late is the OR of both flops.
     - pfd_late bench rows late_flags_fb_leading and late_flags_fb_lagging
       (both signs on the transistor PFD).
     - fixed
   * - S2
     - Band coverage measured on a bare tank misses the 100 fF a side of both
       dividers, about 80 MHz at the top of the range.
     - The vco bench and the loop bench's preset search both simulate the
       clock core, which holds the oscillator, coil, both dividers, their
       coupling capacitors and the tank wires.
     - vco bench rows coverage_low, coverage_high and band_overlap.
     - fixed
   * - S3
     - A tail trimmed at 125 C loses swing when the chip cools to -40 C,
       because a PTAT tail falls to 0.59 of its value.
     - The bias block feeds the tail a current flat over temperature (PTAT
       plus CTAT), so the trimmed code keeps its current.
     - i_tail over temperature from the bias block; logic bench case
       trim_hot_run_cold for the logic's part; `make trim-cold` (recorded
       run of dba244b, schematic): trimmed at ss, 1.71 V and 125 C to code 12, the tank
       keeps at least 0.857 V at -40 C over the vz window, where the feedback
       divider needs 0.74 V and the phase generator 0.17 V.
     - fixed
   * - S4
     - Noise on v_var tunes the oscillator through both branches at about
       390 MHz/V and is missing from the jitter estimate.
     - v_var is filtered inside the oscillator before its gate-bias
       resistors; the noise budget must carry v_var and gate-resistor noise
       from .noise on the bias block with its real load, times the measured
       gain from v_var.
     - Row v_var_noise (v_var's density at 1 MHz from .noise on the bias
       block loaded by the oscillator) and the budget's share
       jitter_v_var_ps, which carries v_var and the gate resistors through
       the measured Kz and Kp (model bench).
     - fixed

3 Cases of the review of the first loop
---------------------------------------

The landed first loop was read as a designer would, and its PFD and pumps
were run alone at ss with vz and vp held by sources. Each case was then
confirmed or shown wrong by the shortest bench that shows it, mended at its
cause, and kept as a row or a recorded run, as listed in the following
table. The failure notes (meiro-quad design failures, sections 1 and 3) give
the figures before and after.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The dn switch turns on through a NOR with two series PMOS and fb
       reaches the PFD with a 366 ps edge, so charge balances with fb 44 ps
       ahead.
     - serious
     - Alike inverter drivers on all four integral switch gates, two
       squaring inverters on each PFD input, a three-stage fb driver, and
       the enable moved out of the switch path into the PFD's reset.
     - pfd_cp bench rows static_phase_error and static_phase_error_mismatch
       at every corner.
     - fixed
   * - L2
     - The integral unit's charge runs from 10.35 to 4.4 fC over the vz
       window, so the lock point moves by 97 ps.
     - serious
     - Cascoded switches whose gates swing to bias levels, wider sources and
       sinks, cascoded reference and trim legs.
     - pfd_cp bench, phase_error_ps at the low, middle and high end of the
       window at every corner.
     - fixed
   * - L3
     - Both pumps are on for 561 ps at ss, so each 1 % of mismatch costs
       5.6 ps.
     - serious
     - No delay chain in the reset; the overlap is measured at the switch
       gates.
     - pfd_cp bench figure overlap_ps (248 ps at ss).
     - fixed
   * - L4
     - The dump follower sinks one unit current, so dump_z runs to 1.6 V
       with dn alone.
     - moderate
     - A binned native follower with a 100 uA sink.
     - pfd_cp bench figures dump_rise_mv and dump_sag_mv.
     - fixed
   * - L5
     - The ss loop tracks an oscillator that drifts as the varactor gate
       bias settles for microseconds, which reads as 120 ps of static error
       with no drift.
     - serious
     - A follower drives the v_var filter, and fast-settle switches short
       the filter resistor and tie each gate to it while cz_preset is high.
     - settle bench (make settle), recorded at tt and ss; the loop bench's
       settling run with the behavioural oscillator for the static error.
     - partly open: drift after release, partly numerical
   * - L6
     - The settled phase error alternates every reference cycle, from a
       divide-by-2 stage loading the node that drives the PFD.
     - serious
     - The divide-by-2 for ref_half and the tap stage each have their own
       buffer.
     - Block runs of ref_buffer and feedback_divider at tt and ss (under
       0.01 ps); the loop bench figure alternation_ps of the lock run.
     - fixed
   * - L7
     - The whole transistor loop takes about 50 minutes a corner.
     - serious
     - Two runs a corner: a settling run with the oscillator and dividers
       behavioural and fitted at that corner, and a lock run of every block
       on transistors; the 140-cycle loop stays a make target (make
       loop-full).
     - loop bench rows lock_corners_error, lock_corners_drift,
       lock_corners_count, lock_corners_correction and model_agreement.
     - fixed

4 Cases of the review of the corners and the drawn block
--------------------------------------------------------

The landed work was read again after the corners, the noise budget, the drawn
phase generator and the logic flow. The cases on the simulator's tolerance
and on CI's time are listed in the following table, each confirmed or shown
wrong by a run of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T4
     - At the default reltol two Z varactors under the tank's swing lose
       charge from a held vz (444 nA at tt and 10 ps steps), and the model
       took a current on vz from the trims as a leak.
     - serious
     - A tight Newton tolerance (reltol 1e-6, abstol 1e-15, trtol 7000, so
       that the step control stays the default's) on the gate passes, the
       transistor decks of the loop bench and make loop-full, which leaves
       at most 5 nA. The current the model took was the ripple on vz read
       as a slope, and the model now takes none.
     - make residue and make loop-full at tt and ss (recorded in the
       README); loop bench row model_agreement, whose responses are now
       each run less a held run of the same deck, with the model's pumps
       fitted to their fading excess and the proportional pump's gain
       taken into the free filter.
     - residue fixed; model_agreement met at tt, ss and ff
   * - T10
     - CI takes 66 to 76 minutes on 8 cores and about 330 to 370
       CPU-minutes, too long for a 2-core machine.
     - serious
     - Fewer runs side by side than cores, runs of one bench side by side
       where they are independent, and the tight tolerance only on the
       decks that hold charge.
     - The CI run's wall and CPU minutes against those of 2241c05 and
       ae3d019, run one after the other on the same idle machine, in the
       README (section 5): 29.0 minutes and 136.8 CPU-minutes for 48c770e
       against 21.4 and 106.2 for 2241c05.
     - wall time at the 30-minute mark on that machine (29.0 to 30.3 minutes); CPU time open (pending as ci_time)

5 Cases of the review of the drawn phase generator
---------------------------------------------------

The drawn phase generator and its waveforms were read at ss and tt. Each
case below was confirmed by a run of its own before it was mended: the duty
bench (benches/duty.tcl, a kicked run less a held run of the block without
mismatch at the least swing) on the schematic and on the extraction of the
drawn block before the change, development runs at ss.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - The duty loops were under-damped at every corner: a 4 fC kick into
       trim_a at ss rang at 244 MHz with a damping of 0.31 in the schematic
       and at 196 MHz with 0.29 extracted. The integrator's unity gain (near
       315 MHz) met the sum node's pole (two 60 kOhm resistors and about
       48 fF, near 110 MHz) and half a period of sampling delay. At ss nine
       of ten extracted samples had not settled when the quadrature bench
       measured.
     - serious
     - Summing resistors of 15 kOhm (7.5 kOhm on sum, its pole near
       440 MHz) and 120 fF of nfet gate on each trim net. The damping is
       0.72 or more extracted (0.72 at ss, at least 0.83 at tt and ff, where no
       second lobe reaches 1 % of the first) and at least 0.83 in the
       schematic at tt, ss and ff; every extracted mismatch sample settles
       within 0.09 % of duty (development runs).
     - phase_generator configuration: row duty_loop_damping (at least 0.6,
       duty bench at tt, ss and ff) and the quadrature bench's settling
       check in every sample.
     - fixed
   * - T2
     - Each latch output carried about 60 fF of drawn wiring against 5 fF in
       the schematic's estimate, 36 fF of it to the vss shields beside its
       bus, so the latch's slope at the crossing fell and the mismatch
       samples' quadrature error rose toward the limit.
     - serious
     - The gaps between each latch output's bus and its shields grew from
       0.6 to 2.1 um, which takes im's coupling to vss from 36 to 27 fF and
       each output to about 51 fF. With the same stubs the worst of ten
       samples at ss fell from 3.62 to 2.78 deg, and with the stubs set
       again (T3) the worst of thirty was 2.46 deg (development runs,
       extracted). In the redraw the two latches stand side by side with
       the buffers over them, each buffer's input at the side nearer its
       latch output, and the pairs lie nearest the channel, which leaves
       43 to 44 fF on each output, 8.6 fF of it the input capacitor's
       fringe. The aim of 20 fF is not reached.
     - phase_generator configuration: row drawn_quadrature_error (ten
       samples at tt, ss and ff).
     - open (pending as phase_generator_latch_wiring)
   * - T3
     - The balance stubs were set from tt runs and did not hold at ss: the
       drawn block gave pair errors of -0.72, 0.17, 0.91 and -0.32 deg at ss
       without mismatch, against about 0.6 deg in the schematic.
     - moderate
     - The stubs are now set from the duty bench's nominal runs at tt, ss
       and ff with 0.5 fF added to one latch output at a time, for the
       least of the three corners' largest errors: 0.30, 0.48 and 0.45 deg.
       The redraw has no stubs. Its right half mirrors its left, the four
       latch outputs span one length, the two outputs of each duty loop
       one length, ck_p and ck_n one length, and the coupling capacitors
       stand side by side. The nominal errors are 0.56, 0.71 and 0.54 deg
       at tt, ss and ff, and 0.63 and 1.11 deg at ss at 27 and -40 C (duty
       bench, development runs).
     - duty bench figures quad_nominal_deg and quad_nominal_pair0_deg to
       quad_nominal_pair3_deg at tt, ss and ff and at ss at -40 and 27 C.
     - fixed

6 Cases of the review of the duty loops
---------------------------------------

The duty loops were read again at ss, tt and ff and at -40, 27 and 125 C,
without mismatch. Each case below was confirmed by a run of its own before
it was mended: the duty bench on the schematic and on the extraction of the
drawn block, and held runs of both recorded from the start of the drive
(development runs).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T15
     - At ss, 1.71 V and -40 C the schematic's trim starts at the supply
       (1.71 V at the DC point) and was still falling at 18 ns (1.034 V),
       so the duty moved from 50.36 to 51.12 % between 12 and 18 ns
       and the settling check failed. With footers of 40 um the trim has no
       hold on the falling edge above about 1.15 V, where the duty stays
       near 49.5 %, so the loop crawls through that range on a small error.
       The DC point cannot be brought near the working point, because at
       -40 C the second stage rests at 0.72 V, where the output stage's
       NMOS is barely on whatever the footer does.
     - moderate
     - Footers of 24 um (six fingers in place of ten), whose drop still
       moves the falling edge with the trim up to the supply. The loop
       pulls in from the rail and the schematic settles at 10.7, 7.3 and
       9.1 ns at -40, 27 and 125 C at ss. The working trim rises to about
       1.1 V (1.16 V at ss and -40 C).
     - duty bench: settle_ns, printed, and the bench fails past its 12 ns
       wait or when the window before the kick still moves by 0.5 % of
       duty or 1 deg; rows duty_loop_damping (tt, ss, ff) and
       duty_loop_damping_low_temp (ss at -40 and 27 C).
     - mended in the schematic; the drawn block at ss below 125 C waits
       for the buffers' redraw (pending)
   * - T16
     - The duty bench took the damping from the first two lobes of the
       kicked run less the held run, but the first lobe is mostly the
       kick's own fast decay. At ss and 125 C on the drawn block the lobes
       were 12.15, -0.465, +0.173 and -0.027 mV, the bench printed 0.72 at
       204 MHz, and the ringing's own lobes give 0.30 at 270 MHz. At ss and
       27 C the answer grew (-3.0, +4.9, -3.7, +5.7 mV) and the bench
       printed 0.40, from a window that had not settled.
     - serious
     - The damping is read from the lobes after the first that stand above
       1 % of it, a lobe no smaller than the one before is an error, and
       the bench checks that the outputs settled. With the footers of T15
       the drawn block's answer shows no second lobe above 1 % of the first
       at tt, ss and ff (bound 0.826), where it read 0.28 at ss before.
       An amplifier of lvt inputs with a tail of three fingers in place of
       six also stopped the ringing, but left the cold pull-in at 20 ns.
     - ring.test: a damped sine under a fast decay read within 0.01, a
       growing sine and the 27 C lobes refused, an answer without ringing
       and one with a single ringing lobe read as bounds; clocks.test for
       the settling time; rows as for T15.
     - fixed

7 Cases of the review of the drawn block over temperature
---------------------------------------------------------

The drawn phase generator was read at ss, tt and ff and at -40, 27 and
125 C, with its buffers' inner nodes saved, on the extraction of main
310756e. The case below was confirmed by runs of its own before it was
mended: the duty bench on the extraction of the drawn block, on copies of
that extraction with chosen wire capacitors taken out, and on the schematic
with the extraction's wire capacitors added (development runs).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T14
     - At ss, 1.71 V and -40 C the drawn buffers lost their edges: the
       quadrature bench found 4 rising edges of 5, the outputs swung 0.01
       to 1.39 V with edges of 1.5 mV/ps, and each stage gave a gain of
       about 1.25 at 2 GHz (bf 0.47 to 0.98 V against 0.08 to 1.33 V in
       the schematic). At 27 C the duty loops grew after a kick. The
       buffers' inner nets carried 21 to 28 fF of wiring each, 7 fF of it
       across the second stage. Drawn compact with the old sizes, the inner
       nets still carried 15 to 21 fF, much of it the MiM capacitors'
       bottom plates and the stripes of the fingers, and the edges were
       still lost; the schematic with those capacitors added failed the
       same way.
     - serious
     - Each buffer is drawn as one column in the order of its signal, so
       that an inner net runs only between neighbouring bands (bi 9, bf
       12, bj 9 and bs 15 fF to the rails). The first two stages' NMOS are
       lvt, the second stage has three fingers in place of two, both
       coupling capacitors are 180 fF and the self-bias resistors 10 kOhm.
       The duty loops' amplifiers carry 240 uA in place of 120 and each
       trim net 60 fF of gate in place of 120, so that the loops pull the
       stronger buffers in from the supply within the wait. The drawn
       block keeps its edges at -40 C, its loops show no ringing lobe above
       1 % at any corner or temperature and settle within 9.5 ns (duty
       bench, development runs).
     - rows drawn_quadrature_error_low_temp (locked),
       duty_loop_damping_low_temp and drawn_duty_cycle_low_temp (ss at
       -40 and 27 C); the duty bench's settling check at every corner.
     - mended; the quadrature error under mismatch at ss and -40 C stays
       open (pending)

8 Cases of the review of the pumps
----------------------------------

The PFD and pumps were read at tt, ss and ff on main 051451a with the
switch gates, the cascode levels and the switch currents saved, the gain
deck was run with vp released off vcm and with loads added on vp, and the
loop bench's transistor runs were read cycle by cycle. Each case below was
confirmed by a run of its own before it was mended (pfd_cp bench and
development benches that call the model's block decks, schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T5
     - At ss, vz 0.85 V and aligned edges the integral down switch carried
       15.07 fC and the up switch 12.94 fC. At reset the channel charge of
       the driver that turns off threw dn_on 214 mV past vcasn (down
       current peak 192 uA against 58 uA DC) and up_on 83 mV past vcasp
       (90 uA). The lock offset read +24 to +27 ps at ss and -6 to -3 ps
       at ff, a charge that the DN trim cannot track.
     - moderate
     - Each integral switch gate takes an equal 9.5 fF MIM capacitor from
       the complementary PFD output, the down pull-ups are 16/0.35 lvt and
       the dump's release 2 um, and the PFD's reset is delayed by two
       inverters, so that every gate still reaches its level within the
       reset. The proportional drivers carry the same measures at their
       size, with the capacitors set for the balance of both pumps. Peaks
       fell to 50 to 75 uA up and 95 to 128 uA down at tt, ss and ff
       (pfd_cp bench of the CI run of 2176cf1), the overshoot to 5 mV up
       and 40 to 59 mV down (development runs), and the charge ratio at
       mid window is 0.94 to 1.02 (0.88 to 1.05 over the window).
     - pfd_cp bench: charge_up_fc, charge_dn_fc, charge_ratio,
       peak_up_ua and peak_dn_ua at each vz point; rows static_phase_error
       and static_phase_error_mismatch.
     - mended; the integral pump's balance now moves 15 ps over the vz
       window at tt (pending, pump_offset_over_window)
   * - T6
     - The pfd_cp bench started the cascode levels at their DC values, and
       they took 8 to 10 cycles to reach their switching levels, so the
       first vz point read 11.43 ps at ss against 10.15 ps with 12 cycles
       settled first, and -4.06 against -9.52 ps at ff.
     - moderate
     - A three-cycle run of the same front end samples each level at the
       skew deck's start phase, the settled value is extrapolated from the
       last three samples, and the skew deck starts there through .ic. The
       bench fails when a listed level is missing, does not start at its
       value or does not settle geometrically. overlap_ps is read from the
       switch currents (both above half their DC current). Every vz point
       now lies within 0.8 ps of the settled reference at tt, ss and ff,
       for about 4.7 CPU-seconds a run.
     - pump.test: conduction overlap, peak, ratio and settled-level cases
       with known answers, swapped signs, both orders and garbled input;
       the bench's start checks.
     - fixed
   * - T17
     - The proportional switches swung rail to rail, so their source and
       sink nodes followed vp. With vp released 50 mV above vcm at tt its
       offset decayed by 0.467 a cycle with the PFD firing against 0.549
       idle, and the share of the held node's charge that reached the
       filter was 0.662, 0.697 with the vco cell on vp and 0.593 into an
       ideal dump follower. The Rp string was 1.4 times longer to offset
       that deck's figure, and in the loop the transistor step crossed
       zero at cycle 13.5 where the model did at cycle 18.
     - serious
     - The eight units are driven to cascode levels of their own (320 and
       150 uA, 16 pF MOS holds) by drivers eight times the integral ones
       behind two inverters, and dump into a native follower of vp
       (200 uA, 1 pF). Firing and idle decay now match (0.606 and 0.605).
       The gain deck carries the vco cell and the top level's wire on vp.
       The model takes both pumps at their own gain into a held node, and
       Cp and Cz from an impedance deck that holds the idle pumps and the
       vco cell on the filter, since the share that passes the sense
       source with vp free (ip_delivered 0.75 to 0.78) is the pump's own
       output capacitance, which sits on vp in the loop. Rp is set on the
       held gain (26.0 kOhm at code 2 at tt) and Cp drawn 0.31 pF, 0.55
       pF with the loads.
     - loop bench figure ip_delivered at every corner; row model_agreement
       (3.3 to 6.4 % in the CI run of 2176cf1); a 48-cycle development run
       of the loop bench at tt.
     - mended; the transistor step crosses zero at cycle 16.2 and the
       model's at 17.5 (pending, step_crossing_apart)

9 Cases of the review of the dividers at the cold corner
--------------------------------------------------------

The feedback divider was read at ss, 1.71 V and -40 C on main 051451a with
trim-cold's own procedures (the hot trim, the clock core cold on the kept
code and the divider's least dividing swing at 3.9 and 4.1 GHz) on copies
of its schematic with three wire estimates. The case below was confirmed
by runs of its own before it was mended (the divider alone on ideal tank
sources, development runs).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T20
     - The hot trim at ss keeps code 12, and cold on that code the tank
       swings at least 0.8485 V. The divider needed 0.74 V at 4.1 GHz on
       its 3 fF wire estimates, and with the drawn phase generator's wire
       for the same kind of net (35 fF on each latch output, 9 to 15 fF on
       each buffer net) it divided at no swing up to 1.8 V, because its
       standard-threshold first stage gained 0.24 at 2 GHz.
     - serious
     - The schematic carries the drawn phase generator's figures on its
       latch outputs and buffer nets. The buffer is two lvt stages of
       4/16 um, the first self-biased through 10 kOhm behind 83 fF. Cold
       it divides from 0.10 and 0.12 V at 3.9 and 4.1 GHz, and from 0.12
       and 0.18 V with every buffer net 20 % heavier, against 0.8488 V of
       tank swing; it draws 1.93 mA at tt (budget 2.1 mA).
     - row feedback_divider_cold_margin (cold_margin bench, at least 10 %
       at ss); make trim-cold; the vco bench's coverage rows and the
       loop's power.
     - fixed

10 Cases of the review of the drawn quadrature at the cold corner
-----------------------------------------------------------------

The drawn phase generator's ten samples at ss, 1.71 V and -40 C were split
by device group on main 051451a (mismatch on one group at a time and off
one group at a time), and the correction's plan (a quadrature loop on the
rising edges and the complementary outputs held 180 deg apart) was then
reviewed once. T21's ten samples were run again on main 02bb4f1 (the
quadrature bench of the drawn block's configuration, on the extraction and
on the schematic, development runs) and gave the same extremes; its split
by group was not run again. P1 to P4 are faults of
that plan, mended in the plan before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T21
     - At ss, 1.71 V and -40 C the extraction's ten samples give 1.179 to
       5.453 deg (1.136 without mismatch) and the schematic with its wire
       estimates 5.54 deg at worst. Without mismatch the extraction's
       error is spacing that follows its wire: im carries 44.1 fF against
       ip's 43.0 and clk0 26.1 against clk180's 25.0. By share of
       variance the first buffer stage holds half, the latch pairs 18 %,
       the tails 15.5 % (a shift of Q against I of about 1.2 deg per mV),
       the second stage 8.5 % and the output stage 6 %. A common shift of
       Q against I, q = (e0 - e1 + e2 - e3)/4, removed exactly leaves
       2.87 deg at worst.
     - serious
     - A quadrature loop on the rising edges that holds q at zero, and
       the complementary outputs held 180 deg apart for the spacing the
       loop cannot see; the latch pairs sized only if those fall short.
     - row drawn_quadrature_error_low_temp (locked); the loop's damping
       row and the detector's offset and trim range, to come with the
       loop.
     - open (pending)
   * - P1
     - Four times the first stage's area puts about 290 fF on each latch
       output against 120 fF, so the latch reaches about 41 % of its swing
       a phase against 72 %, and adds about 4 mA; twice the width already
       raised the worst of ten from 4.40 to 5.21 deg.
     - serious
     - Matching by area alone is dropped from the plan; the loop and the
       complementary hold are budgeted together at the worst of ten
       samples (q within 0.3 deg, spacing within 2.0 deg).
     - design failures, section 2 (the sizings tried)
     - mended in the plan
   * - P2
     - An XOR detector's pulses span a rising and a falling interval, and
       the duty loops set the falling edges, so such a loop would settle
       at q = 180 deg times the duty difference of the two duty loops,
       about 1.3 deg at the worst of ten from their amplifiers' offsets.
     - serious
     - Rising edges only, compared differentially in identical cells
       (clk0 to clk90 against clk90 to clk180, clk180 to clk270 against
       clk270 to clk0), with an amplifier offset below 0.2 deg sigma.
     - the detector's own offset at a known skew and the trim's range,
       printed at every corner once the loop is built
     - mended in the plan
   * - P3
     - Queued after the release, the correction would change the drawn
       block inside the vco, pfd_cp, model, loop and power decks after
       every later figure had been read, and a preset would need a start
       signal that the block does not have.
     - serious
     - The correction comes right after the feedback divider's buffer,
       ahead of the lock on transistors, the logic and the release; a
       preset's release, if one is needed, is a new pll_control port with
       its register bit in the same work.
     - the order of work
     - mended in the plan
   * - P4
     - The block's 80 quadrature and 5 duty runs cost about 24
       CPU-minutes; detectors, an amplifier, trims and keepers add about
       half of that, which would take CI on two cores near its 120
       minutes.
     - serious
     - The correction is budgeted at about 20 CPU-minutes, won back first
       elsewhere: the planted Cp fault is now judged on the short
       loop_gain bench (about 16 CPU-minutes less in the fault stage), and
       CI pinned to two cores is to stay below 100 minutes.
     - README, section 5 (side-by-side timings); ci_time on the pending
       list
     - mended in the plan; the Cp fault's share done

