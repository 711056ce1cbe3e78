.. ------------------------------------------------------------------------------
.. datasheet.rst    meiro-quad clock IP datasheet
.. ------------------------------------------------------------------------------

meiro-quad datasheet
====================

4.0 GHz integer-N LC PLL with quadrature 2 GHz outputs, SKY130

1 Description
-------------

meiro-quad is the clock IP of a four-lane serial-link receiver. It multiplies
a 121.9 to 128.1 MHz CMOS reference by N = 32 to 3.90 to 4.10 GHz in an LC
oscillator, and a CML divide-by-2 quadrature divider turns the oscillator
into four 2 GHz phases (clk0, clk90, clk180 and clk270) that drive the four
lanes' clock spines. The loop filter is passive and dual-path. An integral
pump charges Cz, which tunes a Z varactor branch, and a proportional pump of
eight times its current drives Rp in parallel with Cp referred to a mid-rail
voltage, which tunes a P varactor branch in the same tank, so the two paths
are summed in the tank's capacitance without an amplifier. Control logic on
half the reference calibrates the band and the oscillator's tail current,
sets Rp from the band, closes the loop and watches lock. The IP runs from one
1.8 V supply (1.71 to 1.89 V) at junction temperatures of -40 to 125 C.

The blocks are connected as in the following diagram.

::

   ref_in -> ref_buffer -ref_buf-> pfd -up/dn-> charge_pump -iz--> Cz -----------vz--> vco Z branch
                | ref_half          ^   | late         +-ip (8x)-> Rp || Cp to vcm -vp--> vco P branch
                v                   | fb                                               | tank_p, tank_n, coil
           pll_control <--- tap -- feedback_divider (CML /2, TSPC /16, /2 tap) <-------+
     band, tail, rp_sel, cp_en,                                                        v
     cz_preset, det_reset          phase_generator (CML /2 I/Q, 4 CML-to-CMOS) -> clk0/90/180/270 -> lane spines
   bias (beta multiplier): pump, tail, CML and comparator currents, v_var, v_clk, v_swing

2 Pins
------

The IP's pins are listed in the following table. Every digital pin is a
1.8 V CMOS level referred to vss.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Type
     - Voltage range
     - Description
   * - ref_in
     - input
     - CMOS clock
     - 0 to vdd
     - reference, 121.9 to 128.1 MHz, simulated at 50 % duty with 100 ps edges
   * - rst_n
     - input
     - CMOS
     - 0 to vdd
     - asynchronous reset, active low; released synchronously to ref_half
   * - sclk, sdi, sle
     - input
     - CMOS
     - 0 to vdd
     - serial register clock, data and load (section 4)
   * - sdo
     - output
     - CMOS
     - 0 to vdd
     - serial data out, the register's last bit
   * - clk0, clk90, clk180, clk270
     - output
     - CMOS clock
     - 0 to vdd
     - 2 GHz phases, each into one lane spine (section 9)
   * - lock
     - output
     - CMOS
     - 0 to vdd
     - high while the loop is locked
   * - cal_done
     - output
     - CMOS
     - 0 to vdd
     - high once the calibrations have ended and the loop is closed
   * - cal_fail
     - output
     - CMOS
     - 0 to vdd
     - latched high when a calibration or the lock fails; the loop is then open
   * - vdd
     - supply
     - power
     - 1.71 to 1.89 V
     - the only supply, for the analog blocks and the logic
   * - vss
     - supply
     - ground
     - 0 V
     - ground and substrate

3 Supplies and power
--------------------

The IP draws from vdd alone. Its power in lock is the mean supply power of
the lock run of the loop bench over its last ten reference cycles, every
block on transistors. The budget by block, from which the blocks were sized,
is given in the following table with the measured total.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget, mA
     - Budget, mW
   * - oscillator core
     - 4.5
     - 8.1
   * - phase generator dividers
     - 2.4
     - 4.3
   * - phase generator buffers with the lane spines
     - 3.0
     - 5.4
   * - feedback divider
     - 2.1
     - 3.8
   * - reference buffer, PFD and pumps
     - 0.8
     - 1.4
   * - bias, vcm and comparators
     - 1.0
     - 1.8
   * - control logic (estimate, not in the transistor run)
     - 0.6
     - 1.1
   * - total budget
     - 14.4
     - 25.9
   * - measured in lock, analog blocks, tt
     - 16.83
     - 30.30

The measured total lies 2.4 mA above the budget that sized the blocks. The
redrawn phase generator's buffers, with lvt NMOS and wider second stages,
and its duty loops' amplifiers of 240 uA added 0.9 mA of it, and the
proportional pump's own cascode levels, dump follower and drivers about
0.8 mA (loop bench of the CI run of 2176cf1, 28.39 mW before the pumps'
repair and 26.80 mW before the redraw). The feedback divider's buffer,
redrawn for a drawing's wire, added 0.3 mA (1.93 mA for the divider at tt
against its 2.1 mA budget; CI run of 321300c).

4 Registers and calibration
---------------------------

The 32-bit register is shifted in on the rising edge of sclk, most
significant bit first, and copied to the shadow register on the rising edge
of sle. A write to the shadow register restarts the calibration. The fields
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Reset
     - Meaning
   * - 0
     - cal_enable
     - 1
     - run the calibrations after reset
   * - 1
     - band_force
     - 0
     - use band_value and skip the band search
   * - 5:2
     - band_value
     - 8
     - band code when forced
   * - 6
     - tail_force
     - 0
     - use tail_value and skip the tail trim
   * - 10:7
     - tail_value
     - 12
     - tail code when forced
   * - 11
     - rp_force
     - 0
     - use rp_value in place of the table
   * - 14:12
     - rp_value
     - 2
     - Rp step, 0 to 4
   * - 17:15
     - cp_trim
     - 4
     - DN current trim, 4 is nominal
   * - 18
     - loop_open
     - 0
     - hold Cz at vcm, pumps off
   * - 19
     - relock_enable
     - 1
     - recalibrate once on loss of lock
   * - 23:20
     - reserved
     - 0
     -
   * - 24
     - core_select
     - 0
     - reserved for a second oscillator core
   * - 31:25
     - reserved
     - 0
     -

After reset release the logic runs the calibration in the order of the
following table, with the loop open (cp_en low and Cz held at vcm). The
lengths are at the lowest reference, 121.9 MHz.

.. list-table::
   :header-rows: 1

   * - Step
     - Action
     - Length
   * - bias wait
     - pumps off, Cz preset, varactor gates in fast settle
     - 64 ref_half cycles, 1.0 us
   * - band search
     - 4-bit binary search at tail code 12; a Gray counter on tap is sampled through a synchroniser over a window of 256 ref_half cycles, and a count above 256 keeps the bit
     - about 18 us
   * - tail trim
     - from code 0 up, det_reset at each step, swing_ok read 16 cycles after its release; the first good code plus one is kept
     - up to 16 steps of 20 cycles, 5.3 us
   * - check window
     - one more count at the chosen band and tail; the band moves by one when the count is 2 or more from 256
     - 4.2 us
   * - close
     - Rp from the band's table entry, cz_preset released, cp_en high, 150 cycles of settling
     - 2.5 us
   * - lock
     - a window with no late sample, the count at 256 +- 1 and both vz flags quiet
     - 4.2 us

Loss of lock is armed only after lock: four late samples in a window, a count
outside 256 +- 2, or a vz flag. With relock_enable set the logic then
recalibrates once. A lock timeout of four windows after the loop closes, a
search that ends at band 0 or 15 more than two counts from 256, or a trim that
reaches code 15 without swing_ok raises cal_fail, which opens the loop and is
latched until reset or a register write. A watchdog on tap clears lock and
cp_en when eight tap cycles pass without a ref_half edge.


5 Electrical characteristics
----------------------------

Every row of the specification in the table below holds at each corner. The
corners are those of sign-off: tt (1.80 V, 27 C, typical passives, coil Q
11), ss (1.71 V, 125 C, high resistors and capacitors, coil Q 10) and ff
(1.89 V, -40 C, low resistors and capacitors, coil Q 12). The drawn phase
generator's own rows follow the table.

The figures come from the CI run of commit 321300c (section 10), the
worst over the points and mismatch samples of each corner. "Schematic" is a
transistor-level simulation of the blocks with the kit's models and the
estimated wire loads, with the drawn phase generator's extraction in place
of its schematic; "model" is the behavioural loop built at the same corner
from such simulations; "extracted" is the drawn phase generator alone.

The extracted phase generator's netlist is written in a fixed card order, so
that two layout builds give the same netlist and the same figures. Two runs
of the same commit pinned to two cores gave every figure to the printed
digit.

The rows are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Parameter
     - Limit
     - tt
     - ss
     - ff
     - Bench, source
   * - coverage_low
     - lowest frequency of continuous band coverage, GHz
     - at most 3.90
     - 3.450
     - 3.289
     - 3.606
     - vco, schematic
   * - coverage_high
     - highest frequency of continuous band coverage, GHz
     - at least 4.10
     - 4.486
     - 4.366
     - 4.582
     - vco, schematic
   * - band_overlap
     - least overlap of adjacent bands, MHz
     - at least 0
     - 198.7
     - 180.8
     - 226.1
     - vco, schematic
   * - lock_time
     - reset release to lock at 121.9, 125.0 and 128.1 MHz, worst, us
     - at most 40
     - 32.05
     - 38.21
     - 30.74
     - model
   * - loop_bandwidth
     - loop bandwidth over the bands in use, MHz
     - 1.2 to 3.6
     - 1.96 to 2.17
     - 2.66 to 2.88
     - 1.74 to 1.89
     - model
   * - phase_margin
     - phase margin over the bands in use, deg
     - at least 55
     - 62.82
     - 60.84
     - 60.83
     - model
   * - loop_gain_margin
     - phase margin of the model's loop gain from the block decks alone, deg
     - at least 55
     - 62.82
     -
     -
     - loop_gain, schematic
   * - feedback_divider_cold_margin
     - feedback divider's cold margin below the tank's swing at -40 C on the code kept at 125 C, %
     - at least 10
     -
     - 87.08
     -
     - cold_margin, schematic
   * - jitter
     - integrated jitter, 100 kHz to 62.5 MHz at 2 GHz, ps rms
     - at most 1.5
     - 0.636
     - 0.712
     - 0.593
     - model estimate
   * - reference_spur
     - reference spur at the oscillator, dBc
     - at most -40
     - -91.44
     - -72.73
     - -72.13
     - pfd_cp, schematic
   * - static_phase_error
     - static phase error before trim, worst of three vz, ps
     - at most 60
     - 19.47
     - 8.10
     - 18.19
     - pfd_cp, schematic
   * - static_phase_error_mismatch
     - the same over ten mismatch samples, ps
     - at most 60
     - 41.41
     - 33.65
     - 34.22
     - pfd_cp, schematic
   * - quadrature_error
     - quadrature error over ten mismatch samples, deg
     - at most 3
     - 2.014
     - 1.971
     - 2.208
     - quadrature, drawn phase generator
   * - duty_cycle
     - duty cycle of each phase over ten mismatch samples, %
     - 47 to 53
     - 49.73 to 51.35
     - 49.89 to 51.39
     - 49.62 to 51.24
     - quadrature, drawn phase generator
   * - lock_typical_error, lock_corners_error
     - mean phase error over the last 20 cycles, ps
     - at most 60
     - 1.70
     - 12.81
     - 2.49
     - loop, settling run, schematic
   * - lock_typical_drift, lock_corners_drift
     - drift between the last two groups of ten cycles, ps
     - at most 5
     - 0.34
     - 0.49
     - 0.61
     - loop, settling run, schematic
   * - lock_corners_count
     - largest difference from 32 of tank cycles in one fb cycle
     - at most 0
     - 0
     - 0
     - 0
     - loop, lock run, schematic
   * - lock_corners_correction
     - 1 when the pumps move vp against the step
     - at least 1
     - 1
     - 1
     - 1
     - loop, lock run, schematic
   * - model_agreement
     - model against transistors on an 80 ps step, % of the step
     - at most 20
     - 5.5
     - 6.8
     - 3.3
     - loop, lock run and model
   * - power
     - supply power in lock, mW
     - at most 36 (tt)
     - 30.30
     - 30.95
     - 31.68
     - loop, lock run, schematic
   * - logic_failures, logic_cases, logic_unknown_outputs
     - logic bench and reset test
     - 0, at least 6, 0
     - 0, 22, 0 (no corner)
     -
     -
     - logic, RTL
   * - flow_route_violations
     - detailed-route violations of the logic
     - at most 0
     - 0 (slow and fast)
     -
     -
     - flow
   * - flow_setup_slack
     - worst setup slack, slow and fast corners, 5 % derate, ns
     - at least 0
     - 0.720 (slow)
     -
     -
     - flow
   * - flow_hold_slack
     - worst hold slack, slow and fast corners, 5 % derate, ns
     - at least 0
     - 0.105 (fast)
     -
     -
     - flow


The stretch rows print and gate nothing: jitter_stretch (at most 1.2 ps) and
reference_spur_stretch (at most -45 dBc) are both met at every corner, by the
figures of jitter and reference_spur above. The project's own rows are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Parameter
     - Limit
     - tt
     - ss
     - ff
   * - reference_half_spur
     - spur at fref/2 from the ref_half divider's ripple, dBc
     - at most -40
     - -101.6
     - -111.8
     - -103.6
   * - v_var_noise
     - noise density of v_var at 1 MHz, nV/rtHz
     - at most 300
     - 164.3
     - 182.0
     - 148.6
   * - late_quiet_in_lock, late_flags_fb_leading, late_flags_fb_lagging
     - phase lock detector aligned, fb 3 ns early, fb 3 ns late
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1
     - 0, 1, 1

The drawn phase generator is also judged alone on its extracted netlist with
the same bench and load. Its quadrature error over ten samples is 2.014,
1.971 and 2.208 deg at tt, ss and ff, with duty 49.62 to 51.39 %, and the
duty loops' damping after a 4 fC kick into each trim net is at least 0.826
at each corner and at ss at -40 and 27 C (no lobe of the ringing after the
kick's own decay above 1 % of the first, at least 0.6 asked by the
project's row duty_loop_damping). Without mismatch its largest pair error
is 0.569, 0.713 and 0.563 deg, and its outputs settle 6.51, 7.68 and 7.20 ns
after the drive starts. At ss, 1.71 V and 27 C the ten samples give 1.073 to
2.708 deg and 50.25 to 51.76 % of duty. At -40 C they give 1.178 to 5.453
deg, past the 3 deg of the row drawn_quadrature_error_low_temp, which stays
open, and 50.34 to 51.94 % of duty.

Each block bench was also run once at the crossings of the supply,
temperature and passives ranges (schematic, no mismatch, outside sign-off):
slow and cold (ss, 1.71 V, -40 C), fast and hot at low supply (ff, 1.71 V,
125 C), and ss transistors with low passives against ff with high ones. Every
row held at every crossing, with at worst 3.606 and 4.490 GHz of coverage,
34.9 ps of static phase error, -55.5 dBc of spur, 0.808 deg of quadrature
error, 51.1 % of duty, 37.88 us of lock time and 0.581 ps of jitter. Ten
mismatch samples at ss and -40 C, beyond that plan, gave 4.58 deg of
quadrature error at worst, against the 3 deg of the sign-off corners.

6 Jitter estimate
-----------------

The jitter is an estimate from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in
a transient. The model bench builds it at each corner from that corner's own
runs, as follows.

- The oscillator's impulse sensitivity function comes from small charge
  kicks spread over one cycle in one transient of the clock core at the lock
  band and tail code, and the noise of its devices from .noise at the
  cycle's bias points. Flicker noise enters through the function's DC term,
  and the tail's noise through the switching pair.
- The pumps' noise currents come from .noise with the switches on and idle,
  weighted by the measured overlap of UP and DN in a reference cycle. Rp,
  vcm, v_var and the varactor gate resistors come from .noise on the filter
  and the bias block with their real loads.
- The reference buffer, the PFD's nodes and the feedback divider add their
  edge jitter, kT/C of each node on the edge's way over that edge's slope.
  The reference itself is taken at a floor of -150 dBc/Hz.
- Each source is shaped by the loop's transfer function from this corner's
  measured gains and filter, and the sum is integrated from 100 kHz to
  62.5 MHz at the 2 GHz output.

The slow path from the tail current to the frequency through the swing is
not counted, because a charge kick into the coil's centre tap moved the
period for over 30 ns with no phase step to read.


The shares of the estimate are given in the following table (model bench of
the CI run, ps rms at the 2 GHz output, 100 kHz to 62.5 MHz).

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - pumps
     - 0.595
     - 0.673
     - 0.546
   * - oscillator
     - 0.103
     - 0.121
     - 0.099
   * - filter: Rp and vcm
     - 0.026
     - 0.031
     - 0.023
   * - v_var and the varactor gates
     - 0.157
     - 0.141
     - 0.168
   * - reference, at a floor of -150 dBc/Hz
     - 0.116
     - 0.131
     - 0.112
   * - edges: reference buffer, PFD and feedback divider
     - 0.030
     - 0.052
     - 0.050
   * - total
     - 0.636
     - 0.712
     - 0.593

7 Plots
-------

Each plot below names the bench that made it and whether it comes from the
model, the schematic or the extracted layout. The plots of the benches were
drawn by doc/plots.tcl from the typical runs of the CI run of e5501a0, in
which the drawn phase generator's extraction stands in every deck that
holds the clock core; the layout was drawn by layout/picture.py from make
layout of the same commit.

.. figure:: img/tuning_tt.png

   Tuning curves of the sixteen bands at typical (vco bench, schematic).

.. figure:: img/lock_tt.png

   Settling from 250 ps of phase error at typical (loop bench, settling run,
   schematic with the behavioural clock core).

.. figure:: img/step_tt.png

   Response to an 80 ps step of the reference at typical, every block on
   transistors against the model (loop bench, lock run).

.. figure:: img/calibration_tt.png

   Calibration from reset to lock at 125 MHz, typical (model bench).

.. figure:: img/phase_noise_tt.png

   Phase noise at the 2 GHz output by source, typical (model bench,
   estimate).

.. figure:: img/phase_generator_layout.png

   Layout of the phase generator, 126.8 by 189.3 um (make layout).

8 Area
------

Only the phase generator is drawn. The areas of the other blocks are
estimates from their device sizes: the MIM capacitors at 1.3 times their
plate area, and the transistors and resistors at five times their drawn
area, from guard rings, wells and wiring (the drawn phase generator spends
most of its 24,089 um2 on guard rings and wiring, and a denser block of
capacitors packs better). The logic's area is the die of its flow run. The figures are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Area, um2
     - Source
   * - phase_generator
     - 24,089 (126.8 by 189.3 um)
     - drawn (make layout)
   * - vco (core, bank, varactors, detector)
     - about 53,000
     - estimate
   * - loop_filter (Cz 20.7 pF, Cp, Rp, vcm, comparators)
     - about 23,000
     - estimate
   * - bias
     - about 24,000
     - estimate
   * - charge_pump
     - about 6,600
     - estimate
   * - feedback_divider, pfd, ref_buffer
     - about 3,900
     - estimate
   * - pll_control (sky130hd)
     - 24,961 die, 11,270 of cells
     - flow run
   * - total without the coil
     - about 0.17 mm2
     - estimate
   * - coil, 1.2 nH centre-tapped, with its keep-out
     - about 0.06 mm2
     - estimate for a coil of about 200 um across

9 Integration notes
-------------------

Reference input
   ref_in is a CMOS input of one kit buffer (sky130_fd_sc_hd__buf_2). Every
   figure of this datasheet was simulated with it driven by a second kit
   buffer from a source with 100 ps edges. A slower reference edge adds its
   own noise to the jitter estimate of section 6 through the buffer's slope,
   and the reference's phase noise floor was taken as -150 dBc/Hz at 125 MHz.

Lane spines
   Each phase drives its lane spine directly: 600 um of met3 at 1 um width
   (about 28 ohm and 60 fF in three sections) ending in four lane clock
   inputs of 10 fF each. A heavier spine slows the phases' edges and moves
   the quadrature and duty figures, which were judged on this load. The four
   spines must be equal in length, width and load.

Coil and tank
   The coil is not part of the drawn IP. The loop was designed for a
   centre-tapped coil of 1.2 nH differential with a Q of 10 to 12 at 4 GHz
   and about 15 fF of oxide capacitance at each end. The coil must be drawn
   symmetric about its centre tap on the top metal, with no metal and no
   active circuit under it within one coil diameter, and with a patterned
   ground shield if the Q needs it. The tank wires from the coil to the
   oscillator and to both dividers' coupling capacitors were modelled as
   15 fF on each tank node across the bank and varactors and 3 fF at each
   divider input; they must be drawn as matched pairs, because any
   difference between tank_p and tank_n loads the divider inputs unequally.

Supply and ground
   vdd is shared by the analog blocks and the logic. The oscillator's tail
   and the bias block should be fed by a separate branch of the supply grid
   from the dividers' buffers, and the substrate under the tank should be
   tied to vss with a dense ring, because the tank's 4 GHz swing couples
   into the substrate through the coil's oxide.

Control
   The IP calibrates itself after reset with the register at its reset
   value. The register needs no write for normal operation. A write
   restarts the calibration, so a write during lock costs one lock time.


10 Runs
-------

Every figure of this datasheet names its source above. The sign-off figures
come from one whole CI run (.ci/run on a clean clone of commit 321300c with
an empty HOME, 2026-12-24), which ran signoff run on signoff/meiro_quad.toml
and signoff/phase_generator.toml at tt, ss and ff with ten mismatch samples
where a row asks for them, and at ss with -40 and 27 C for the drawn block's
cold rows. The crossings come from make crossings on the
blocks of commits dba244b and 2de0806, whose figures at the sign-off corners
are those of this run, and the flow's figures from its bench in the same CI
run. The drawn block's quadrature figures come from its own configuration in
that run and from development runs of the same bench. Only SIGNOFF PASS, the
last line of signoff run, signs the IP off. The loop's configuration ends in
SIGNOFF PASS, and the drawn block's in SIGNOFF OPEN, with its quadrature row
at ss and -40 C on the project's pending list. The plots of section 7 are those of the CI run
of e5501a0, before the pumps' repair, and were not drawn again.
