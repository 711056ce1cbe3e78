.. ------------------------------------------------------------------------------
.. failures.rst    design failures met on the way, with cause and fix
.. ------------------------------------------------------------------------------

meiro-quad design failures
==========================

Each note below records a failure met while the first-cut blocks and the loop
were brought up, its cause and its fix. Figures are schematic simulations at
typical unless a corner is named.

1 Oscillator and coil
---------------------

Band decoder contention
   The first band sweep gave a tuning curve that was not monotonic (band 4
   ran faster than band 3) and 0.28 mA of extra supply current for each of
   band0 and band1. The AOI21 gates of the thermometer decoder used one name
   for the inner node of the PMOS and of the NMOS stack, which shorted the
   two stacks. The nodes were named apart, after which the sixteen bands fall
   monotonically and the decoder draws no static current.

Tank far above its frequency
   The first cut oscillated at 6.6 to 7.5 GHz. Its bank, varactors and pair
   held only about 1 pF a side, against the 2.2 to 3.2 pF a side that the
   1.2 nH coil needs between 4.6 and 3.5 GHz. A fixed MIM capacitor across
   the tank was added and later shrunk to 0.36 pF as the pair and the Z
   branch grew.

Weak start at ss, tail code 0
   At ss in band 15 at tail code 0 the oscillator settled at only 0.11 to
   0.14 V single-ended peak. The pair runs near weak inversion at 125 C, so
   widening it from 100 to 320 um raised gm only from 15.6 to 17.4 mS. The
   pair was set to 240 um as a compromise with its capacitance. The start
   margin there is still thin and is set by the tail current and the tank
   loss. Tail code 8 gives 0.35 V at the same point.

Z span short at ss
   With 18 varactors a side the Z span at ss in band 15 was 115 MHz, below
   the 150 MHz needed. The branch was raised to 24 varactors a side, with
   its coupling capacitors grown to 5.2 pF to keep the five-times rule. The
   span at ss is now 187 MHz (development bench, 100 fF stand-in for the
   dividers), and Kz at typical rose to about 460 MHz/V. Cz was scaled with
   it (section 4).

Slow peak detector
   With a 1 uA bleed on a 200 fF hold node the detector settled with a time
   constant of about 10 ns, so swing_ok at ss was still low 8 ns after
   det_reset was released. The bleed was raised to 5 uA and the hold
   capacitor cut to 105 fF. At ss a swing 38 mV above the threshold now
   gives a valid swing_ok 16 ns after release.

Frequency lost at the low bands
   The development bench measured ten periods from 6 ns and stopped at 9 ns.
   Below about 3.6 GHz the eleventh crossing fell after the end of the run,
   so the measure failed. The runs were lengthened, and every frequency in
   the benches now comes from counted crossings, with too few crossings an
   error.

Varactor gates settling for microseconds (review case L5)
   The ss loop of the first cut held 120 ps of static error with vz still
   rising about 21 mV/us, because it tracked an oscillator that drifted down
   while the gate bias networks settled after the tank's common mode stepped.
   Shorting the v_var filter resistor alone could not help: the bias block's
   v_var output has 105 to 122 kOhm behind it (small-signal run of the bias
   block at tt and ss), which with 24 pF of gates and filter still gives
   about 2.5 us. A follower now drives the filter from v_var and stays on,
   because switching it off kicked v_var by 18 mV. With var_settle high
   (cz_preset, the whole calibration) one switch shorts the filter resistor
   and each gate has its own resistor and switch to the follower, with the
   switch wells at the follower's output to avoid body effect. One switch
   node shared by both sides of a branch first loaded the tank even with
   the switches open (swing 0.868 against 0.877 V), so each gate has its
   own. The follower's tail was first 20 uA in place of 100 uA, from a unit
   miscount, and sat 10 to 20 mV low under load. The gates now settle to
   within 1 MHz 162 ns after the oscillator starts at tt and 172 ns at ss,
   and release costs a step of -3.6 MHz at tt and -1.9 MHz at ss, from the
   switches' load on the swing (settle bench, schematic).

Drift after release, partly numerical (review case L5)
   Runs of 1.6 us with the dividers as 25 fF loads still drifted by -3.9
   MHz (tt) and -9.5 MHz (ss) over the 1.1 us after release. A reduced
   circuit of one gate, its varactor, its 50 kOhm resistor and a sine drive
   settled its gate mean +21, +5.3, +1.4 and +13.4 mV from its bias at 20,
   10, 5 and 2 ps steps, and +1.6 and -1.2 mV at reltol 1e-4 and 1e-5. The
   kit's pfet has no gate current, so no DC can reach the gate, and most of
   the offset is the integration's charge error on a high-impedance node.
   The lock run therefore starts its gates at the level found with its own
   time step and tail code.
   A charge error on the gate node leaves an offset of the error current
   times the gate resistor, which then relaxes with the resistor and the
   node's 6 pF. The Z gates' resistors were cut from 50 to 10 kOhm, so the
   node settles in about 60 ns where it took 300 ns. By estimate (the
   gates swing with the tank through 5.2 pF) they take about 1 % of the
   tank's Q, and the vco bench at tt kept its coverage (3.455 and 4.496
   GHz). The settle bench now gives -0.21 MHz (tt) and
   -0.23 MHz (ss) of drift over the 1.1 us after release, with release steps
   of -3.5 and -1.8 MHz that the closing loop takes up (make settle,
   schematic).

P branch's steepest slope above mid-rail (review case R1)
   With the tank swinging, the P branch's steepest slope (midpoint_v, band
   8) sat 78 mV (tt), 68 mV (ss) and 199 mV (ff) above vdd/2, against the
   review's +-50 mV, because the large-signal C-V curve is centred about 0.1
   V below the small-signal one, rises about 1.9 mV/K against the pfet
   threshold, and falls a further 0.1 V with the larger swing at ff. v_var
   now takes half a replica Vsg and a PTAT current alone (about 2.4 mV/K),
   and the varactors were narrowed to keep the gains (Z 9.1 um, P 8.0 um).
   midpoint_v is now 36 mV below (tt), 23 mV above (ss) and 23 mV above (ff)
   vdd/2 (vco bench of the CI run of dba244b, schematic). A first trim (Z 9.3,
   P 8.4 um) gave kz 476.9 and kp 36.7 MHz/V at ff in a development run,
   above the loop filter's design range, and was narrowed again.

Swing threshold fixed against a moving common mode
   v_swing was a ladder tap, so the least passing swing moved with the tank
   common mode and the followers' Vgs: 0.747 V (tt), 0.601 V (ss) and 0.827 V
   (ff) of differential peak, ending at tail codes 6, 7 and 3 (development
   runs of the tail search, schematic). The threshold
   is now built in the oscillator from a replica follower at the coil's
   centre tap, lifted by a tail unit through 13 kOhm, and a flat current
   from the bias block through 4.8 kOhm. The least passing swing is now
   0.748, 0.778 and 0.750 V (codes 5, 11 and 1, development runs), a spread
   of 30 mV where it was 226 mV; the loop bench of the CI run of dba244b
   keeps codes 6, 12 and 2, one above each threshold. The comparator decides in 52 ns at 2 mV of overdrive, inside
   the calibration's 256 ns dwell.

Tail mirror noise in the oscillator's share
   The noise budget gave the oscillator 0.34 ps (tt) and 0.43 ps (ff)
   against the plan's 0.15 ps, mostly the tail mirror's low-frequency current
   noise through the ISF. A first filter (100 kOhm in series with the mirror
   gates, a pfet bypass gated by settle_b, 9.8 pF) did not settle: 400 ns
   after a code step the tail was at 4.08 of 4.685 mA, because the bypass had
   only 0.56 V of drive and 9.8 pF on the diode's 15 kOhm alone is 180 ns.
   The mirror gates now sit on the diode through an nfet while var_settle is
   high (calibration) and on a 250 kOhm, 9.8 pF low-pass of it in lock. A
   code step settles to 0.5 % in 69 ns (7 to 8) as without the filter, the
   change-over moves the tail by -0.38 %, and the tail noise at code 8 fell
   from 0.85 to 0.072 nA/rtHz at 1 MHz (development runs, schematic). The
   model bench of the CI run of dba244b gave an oscillator share of 0.089
   (tt), 0.107 (ss) and 0.090 ps (ff), where the CI run of 1bfbe1e gave
   0.338, 0.139 and 0.434 ps (model estimates).

2 Dividers
----------

Kit transistor fingers below about 1 um failed the model check
   ngspice stopped with "u0 at current temperature is not positive" for an
   nfet_01v8 of w=6 nf=6. The kit bins by total width while each finger is
   1 um wide, so the bin was wrong. Single-finger devices repeated with m=
   on the kit device replaced them.

Narrow mirror diode set a wrong tail current
   A 1 um diode needed 0.88 V at 20 uA and the 10 um tail fingers sat in
   triode. The diode and the tails are now drawn from the same 2 um finger at
   l = 0.3.

CML divider rested in its balanced state
   From the DC point ip = im and qp = qm for the whole run, and every buffer
   idled at mid-rail, because a fully symmetric netlist has a balanced
   equilibrium that a noiseless simulator never leaves. One master load is
   5 % longer than its twin. The buffers are AC-coupled, so the offset does
   not reach the outputs (quadrature moved by less than 0.5 degrees).

CML latches had no regeneration with standard devices
   With the clock common mode at v_clk = 1.05 V the clock pair needed 0.97 V
   of Vgs, the tail node fell to 0.1 V (triode) and body effect put the data
   pairs at Vth = 0.8 V, so gm times R was about 0.8. The clock, data and
   latch pairs are nfet_01v8_lvt with 10 um data and latch pairs.

Buffer duty cycle sensitive to the output PMOS
   The duty cycle was 47.9 % with a 6 by 2 um PMOS and 52.6 % with 8 by 2 um
   against a 6 by 1 um NMOS, with 100 ps edges into the spine. The final
   chain (8 by 1 um NMOS, 9 by 2.1 um PMOS) gives 49.8 % at typical and
   52.0 % at ss, which leaves little room for mismatch.

A weaker latch pair lowered sensitivity
   With 6 um latch pairs against 10 um track pairs the divider failed at
   0.13 V (typical) and 0.25 V (ss), where the chosen design passes. The
   held state decayed before the next phase. Equal 10 um pairs were kept.

Buffers failed under mismatch
   The first quadrature bench at ss gave up to 13.5 deg of quadrature error
   (8 of 10 samples over 3 deg) and duty from 48.1 to 55.1 % (quadrature
   bench, old phase_generator). Taking the mismatch off group by group
   showed the clock pairs as the largest share, then the first and second
   buffer stages. Their 1 um fingers carried about 20 mV of offset, m=
   without mult= gave all fingers of a device one shared offset, and the
   1.41 by 1 um latch loads matched to 2.5 %. Multi-finger devices now carry
   mult=, the buffer stages are single wide fingers, the clock pairs have six
   fingers, and the latch loads are 4.23 um wide (0.4 %). The feedback
   divider keeps the narrow loads, and other blocks still use m= without
   mult=, so their mismatch spread is overstated.

Duty drifting with the corner
   Without mismatch the duty was 52.5 % at ss and 48.3 % at ff, because the
   self-biased first stage follows its trip point over the supply. A duty
   loop now sums clk0 with clk180 (and clk90 with clk270) through 60 kOhm,
   compares each sum with mid-rail in a 40 uA amplifier, and trims footers
   under the output NMOS, so only falling edges move and quadrature is kept.
   The block draws about 0.75 mA more at tt (5.57 mA with the spines against
   5.4 in the plan) and loads each tank node with 56 fF more. Variants that
   injected the trim into the self-bias node, added a PMOS header in the
   second stage or cross-coupled keepers were tried and dropped.

Detector sweep in gmin stepping
   The quadrature bench first found the peak detector's threshold by a DC
   sweep of the vco cell, which fell back to gmin stepping at ff (56 s a
   deck). A bisection that solves one operating point a step finds the same
   threshold in 1 to 2 s.

Quadrature error at ff under mismatch
   The CI run of efa32de missed quadrature_error at ff (3.237 deg, sample 4).
   A sensitivity run at nominal ff and the least swing (a 5 mV gate offset on
   each transistor and 1 % on each resistor in turn, scaled by the kit's
   mismatch sigma) predicted 1.32 deg of sigma for each adjacent pair against
   1.34 to 1.58 deg measured. The first buffer stage carried 0.93 deg (its
   pfet 0.65 deg a buffer), the clock pairs 0.62, the tails 0.49 and the
   second stage's nfet 0.45. These move rising edges, which the duty loop
   never trims. The first stage was doubled (12 and 24 um), the tails made
   four times the area, the clock pairs given eight fingers and the coupling
   capacitors widened to keep the swing ratios. The worst of ten samples was
   then 1.78 (tt), 2.02 (ss) and 1.85 deg (ff) in development runs, for
   0.47 mA more and about 29 fF more on each tank node, and with the buffer
   mend for the cold crossing below and the tracking swing threshold it is
   1.62, 2.06 and 1.76 deg (quadrature bench of the CI run of dba244b,
   schematic). Scaling both buffer stages by 1.41 in W and
   L gave 2.5 deg at ff with 47.6 % duty (slower edges), an AC-coupled
   self-biased second stage put the nominal duty at 52.3 % at ff, and a duty
   amplifier for each phase into the first stage's bias oscillated without
   an integrating capacitor. All three were dropped.

Buffers without edges at slow and cold
   The first crossings run of the quadrature bench at ss, 1.71 V and -40 C
   (make crossings, phase generator of 2de0806) gave no rising edge. The
   latches divided with about 0.75 V of differential swing, but a 0.25 um
   standard pfet gives only 7.7 uA/um there at 1.2 V of drive against 90 for
   the nfet, so the first stage rested at 0.66 V and swung 0.26 to 0.99 V,
   the output stage never finished its edges and the duty loop cycled with a
   4.5 ns period. The first stage's pfet is now 36/0.18 um (14 uA/um cold),
   the second stage is AC-coupled and self-biased so that the trim starts
   near its final level, the output nfet and footer are stronger, and the
   duty amplifier runs at 120 uA. The block now draws about 0.5 mA more at
   tt, and the crossings run of dba244b gives 0.81 deg and 51.0 to 51.1 % of
   duty there. lvt pfets in the first two stages also mended the cold case
   but put the trim at its ceiling with 52.2 % duty at ss and gave 3.14 deg
   under mismatch (kit matching 10.9 against 5.86 mV um), and a doubled duty
   amplifier gain made the loop ring cold; both were dropped (development
   runs). Ten mismatch samples at the cold crossing gave 4.58 deg then
   (make crossings).

Duty loops rang where the bench read them as damped
   The duty bench read the damping from the first two lobes of a kick's
   answer, and the first lobe is mostly the kick's own decay. Read from the
   lobes after it, the drawn block's loops had a damping of 0.28 to 0.30 at
   270 MHz at ss and 125 C (the bench had printed 0.72), and at ss and 27 C
   they grew into a cycle of about 3.6 ns. The ringing is small against the
   first lobe (4 % of it at ss) and rises with the loop's gain. The trials
   below ran on copies of the extraction at ss and 125 C and of the schematic
   at ss and -40 C, with the held run recorded from the start of the drive
   (development runs). Each is given by the second and third lobes of the
   drawn block's answer at 125 C and by the schematic's duty at 12 and 18 ns
   at -40 C.

   - lvt inputs in the duty amplifier, tail of six fingers: -0.71 and
     +0.17 mV (damping 0.41), duty 51.23 and 51.35 %.
   - lvt inputs, tail of three fingers: no second lobe above 0.1 %, but the
     trim crawled from the rail and the duty read 49.60 and 50.38 %.
   - lvt inputs, tails of four and five fingers: -0.10 and +0.06 mV, and
     -0.40 and +0.11 mV; the cold duty still moved by 1.1 and 0.5 %.
   - lvt inputs, tail of six, summing resistors of 10 kOhm: -0.34 and
     +0.13 mV (0.30), duty 51.25 and 51.39 %.
   - lvt inputs, tail of three, output nfet of seven fingers in place of
     five: -1.05 and +0.17 mV, duty 48.69 and 50.88 %.
   - Footers of six fingers (24 um) in place of ten, with the amplifier
     unchanged: no second lobe above 0.1 % of the first drawn at tt, ss and
     ff, duty 51.17 and 51.30 %, and in the duty bench the schematic at ss
     settles at 10.7, 7.3 and 9.1 ns at -40, 27 and 125 C. This one was
     kept.

   A weaker footer keeps a hold on the falling edge up to the supply, where
   the strong one lost it above about 1.15 V and left the loop a small
   error to crawl on, and its gate adds less charge per volt of trim, so
   the loop's gain near its working point falls. The trim now settles near
   1.1 V (1.16 V at ss and -40 C, 1.09 V drawn at ff), well under the
   amplifier's ceiling.

Duty loops started from the rail when cold
   At ss, 1.71 V and -40 C the trim's DC point is at the supply, because
   the second stage rests at 0.72 V and holds the output stage high however
   strong the footer is. With the footers of 24 um the trim's DC point is
   0.92 V at ff, 1.46 V at tt and 1.56 to 1.71 V at ss from 125 to -40 C
   (operating points of the schematic), so no sizing of the output stage puts it near the working
   point at every corner, and a preset needs a start signal that the block
   does not have. The weaker footer of the case above lets the loop pull in
   from the rail within the wait instead.

Quadrature under mismatch at ss and -40 C
   The schematic's ten samples at ss, 1.71 V and -40 C give 0.70 to 4.40
   deg and 0.50 to 1.87 deg at 27 C, so three of the twenty runs exceed 3 deg.
   A large mult on one group of devices at a time takes its
   mismatch off with the same draws for the rest. The worst of ten then
   reads 3.49 deg without the first stage's mismatch (3.31 with only its
   nfet ideal), 4.57 without the second stage's, 3.29 with every buffer
   transistor ideal, 3.31 without the latches' data and latch pairs, 4.35
   without the clock pairs', 4.09 without the tails' and 3.78 without the
   load resistors'. The data and latch pairs hold about 40 % of the
   variance and the first stage about a sixth. The attempts below ran on
   the schematic at ss and -40 C, ten samples each, with every buffer
   alike (development runs).

   - First stage twice as wide (24 and 72 um) with its coupling capacitor
     widened to match: 5.21 deg, because it loads the latch outputs. Four
     times as wide: no figure (irregular cycles).
   - First-stage nfet of 24 um, or 0.5 or 0.18 um long, or a pfet of 48 um,
     each with the capacitor resized: 4.14, 4.82, 4.17 and 4.84 deg.
   - Stages of 0.5, 0.7, 0.85 and 1.25 times the size: 6.34, 5.05, 4.60 and
     4.36 deg.
   - Larger coupling capacitors with the same stage, from 8.6 to 15.4 um a
     side: 4.00 down to 2.92 deg, while the self-bias slows. With 8.2 by
     28.9 um (485 fF) the worst was 2.91 deg at -40 C, but at ss and 125 C
     two samples of ten had not settled in the window and the duty bench
     settled at 12.02 ns; with 320 fF it was 3.26 deg.

   The swing at the first stage's input, not its offset, is the lever, and
   the latches hold the largest share, so the sizes stay and the latches
   are to be sized for matching with the buffers' redraw. A 40 ns run of the
   worst sample settles at 4.75 deg where the bench's window from 12 to 18
   ns reads 4.38, so the window is short for the slowest samples (pending
   list, quadrature_window_short).

Complementary outputs held 180 deg apart (the cold quadrature's correction, first part)
   The correction of the cold quadrature (design review, section 10, case
   T21) starts with the complementary outputs held 180 deg apart, measured
   on the ten samples at ss, 1.71 V and -40 C before the quadrature loop is
   added. Without a hold the extraction gives 1.179 to 5.453 deg (1.136
   without mismatch) and the schematic with its wire estimates 5.54 deg at
   worst. With q = (e0 - e1 + e2 - e3)/4 taken out, the spacing left is
   2.87 deg on the extraction and 2.27 deg on the schematic. The holds below
   were added after every existing device, so that the samples keep their
   draws, to the schematic and, mapped onto the extracted nets, to a copy
   of the extraction, each with 4 fF of wire on each held net and 2 fF
   between the pair (quadrature and duty benches, development runs; worst
   error and spacing left on the schematic, spacing left on the
   extraction).

   - Cross-coupled inverters between the complementary second-stage
     outputs (bs0 and bs2, bs1 and bs3), a third of the second stage: 8.09
     deg, spacing 2.31 and 2.70 deg, 1.2 mA more; at a sixth and a twelfth,
     spacing 2.98 and 3.12 deg on the extraction. Each bs is high about 39 %
     of the period, so the hold fights the stage and q grows.
   - The same between the first-stage outputs (bf): a third of the stage
     latched and the outputs stopped; 2 and 1 um NMOS gave 9.03 and 6.47
     deg.
   - Cross-coupled inverters on the outputs, 2/2.35 um: 5.21 deg, spacing
     1.52 and 2.35 deg, but the duty bench read a damping of 0.075; 4/4.7
     and 1/1.2 um: 6.07 and 5.53 deg. PMOS alone: 5.66 and 5.69 deg.
   - Cross-coupled NMOS alone on the outputs, 2/0.15 um: 4.42 deg, spacing
     1.22 and 2.37 deg, 0.33 mA, the best spacing, but a damping of 0.228;
     1.5 and 4 um wide or 0.3 um long and a hold to the footer node gave
     damping bounds of 0.03 to 0.25. With the hold the duty loop's answer
     to a kick undershoots by 1 to 2 % of its first lobe with no third
     lobe, and the duty bench reads that as a low bound, so the row fails.
   - Cross-coupled NMOS of 1/0.15 um on the outputs: 5.03 deg, spacing 1.88
     and 2.78 deg, 0.20 mA, damping 0.826 (the bound of a loop without
     ringing) and the duty loops settling in 10.5 ns in place of 6.2 at ss
     and -40 C; at ss and 27 C, tt and ff the worst of ten fell by 0.12 to
     0.23 deg.

   Taken one device group at a time (mismatch-free copies of the kit's
   models for the others, schematic), the spacing left after q is 2.16 deg
   from the first stage alone, 1.86 from the latches, 1.21 from the second
   stage and 0.76 from the output stage. A cross-coupled hold only averages
   a pair's delays, and most of the spacing is a duty moved inside a
   self-biased buffer, which passes through it. The best hold that keeps
   the duty rows met leaves 2.78 deg of spacing on the extraction against
   the plan's 2.0, so none is kept. A hold would need a duty equalizer
   inside each pair ahead of the output stage beside it. The quadrature
   loop on the rising edges, the next part of the correction, is not built
   yet.

Feedback divider's buffer stopped cold with a drawing's wire
   With the wire that the drawn phase generator carries on the same kind
   of net (35 fF on each latch output, bi 9 fF, bf 12 fF, 2.2 fF between
   them, 15 fF on clk2g and the input capacitor's fringe), the feedback
   divider did not divide at ss, 1.71 V and -40 C at any swing up to
   1.8 V: bf swung only 0.71 to 0.84 V, because the standard-threshold
   first stage gained below 1 at 2 GHz (0.24 with the wire). On its old 3
   fF estimates it needed 0.47 and 0.74 V at 3.9 and 4.1 GHz against 0.85 V
   of cold tank swing. The attempts below ran on the divider alone on ideal
   tank sources, the least dividing differential peak at 3.9 and 4.1 GHz
   (development runs).

   - lvt NMOS in both stages at the old sizes, or 2/6 um stages: no
     division, clk2g only 0.35 to 1.04 V.
   - Three stages, the second AC-coupled, with a standard-threshold output
     stage: no division, because that stage trips above the lvt stage's
     rest level and clk2g sat at 0.91 to 1.55 V.
   - Two lvt stages of 4/12 um behind 75 fF: 0.15 and 0.20 V, 0.25 and
     0.40 V with every buffer net 20 % heavier, but clk2g rose only to 1.31
     to 1.67 V cold; with a 2/8 um output stage the low level stayed at
     0.35 V.
   - Two lvt stages of 4/16 um: 0.10 and 0.15 V, 0.12 and 0.18 V heavier.

   Kept: two lvt stages of 4/16 um, the first self-biased through 10 kOhm
   behind 83 fF, the second driven directly and resting at the first's
   level, 0.10 and 0.12 V (0.12 and 0.18 V heavier) against 0.85 V of cold
   swing. The divider draws 1.93 mA at tt against 1.63 mA before.

3 Reference buffer, PFD, pumps and filter
-----------------------------------------

Down current twice its target
   The sink reference came from a PMOS leg of 0.42 um fingers mirrored from
   an 8.4 um diode, so the narrow fingers carried more current per micron
   and the sinks gave 104 uA in place of 50 uA. The leg now uses the sources'
   own 2.625/0.5 um finger.

Down current 11 % low at ss
   At ss the 0.42 um NMOS trim switches passed a node near 0.8 V with little
   overdrive and held the code-4 trim device in triode, so DN was 46.3 uA
   against 51.8 uA up. The switches were widened to 2 um.

Down current falls at the bottom of the vz window
   With 0.5 um sinks the DN current dropped 5 % from vz = 0.9 to 0.4 V,
   which moved the zero-charge offset to -44 ps. The cause was channel-length
   modulation, so the sinks and their diode now use 1 um channels.

Rp steps 1 kOhm high
   The first Rp shorting switches measured about 1 kOhm each at mid-rail,
   where both devices see only 0.9 V of gate drive. They were widened to
   24 um (about 0.3 kOhm) and the base segment shortened to match.

vcm 10 mV high
   Divider segments sized from an isolated res_high_po gave vcm = 0.910 V,
   because the resistance depends on the segment's voltage against its body.
   The four lengths were corrected once from the simulated drops.

Dead-zone delay longer than 250 ps at ss
   The five-inverter reset chain measures 204 ps at typical, 158 ps at ff and
   276 ps at ss. An inverter chain cannot hold 150 to 250 ps at every corner,
   because its spread (118 ps) is wider than the range. It stays at 204 ps for
   the first cut, and the ss figure is on the pending list until a
   supply-tracking delay is chosen.

UP charge larger than DN with aligned edges (review case L1)
   At ss the integral path's charge balanced only with fb 26 ps ahead of
   ref_buf at mid vz, and 64 ps ahead at the low end (pfd_cp bench on the
   first-cut blocks). The dn switch turned on through a NOR with two series
   PMOS and the up switch through a NAND, and fb reached the PFD with a much
   slower edge than ref_buf. A buf_2 into 30 fF on fb against 11 fF on
   ref_buf moved the ss result by about 50 ps on its own. The four integral
   switch gates are now driven by alike inverters, each PFD input has two
   squaring inverters, and fb leaves the divider through three inverters of
   rising size. The signed offsets are now +2.9, +12.0 and +13.4 ps at ss
   (pfd_cp bench, schematic).

Integral charge moving with vz (review case L2)
   The up switch dropped 0.36 V at vz = 0.85 V, so the unit's charge a cycle
   fell from 10.35 fC at vz = 0.45 V to 4.4 fC at 1.30 V. A first repair
   with sources of W/L 40 left them in triode while the trim base was
   saturated (51.5 uA up against 76.2 uA down at ss). Switches of 0.15 um
   then made weak cascodes and moved the source node 0.13 V across the
   window (up 9.7 % low at ff, vz = 1.39 V). The switch gates now swing only
   to two cascode levels (vcasp, vcasn), so each switch works as a cascode,
   with 0.25 um switches, W/L 128 sources and a cascode on every reference
   and trim leg. Up and down agree within 1.2 to 3.2 % over the window at
   every corner. Coupling spikes of up to about 180 uA for some tens of ps
   at switch turn-off remain, balanced but not removed.

Both pumps on for 561 ps at ss (review case L3)
   The five-inverter reset chain gave 276 ps and the flip-flops' own release
   281 ps more. The chain was removed, and the reset is now the NAND and one
   driver. The overlap measured at the switch gates is 248 ps at ss, 172 ps
   at tt and 123 ps at ff, and both gates still reach their on levels. The
   first chainless version read 79 ps at ss with the up switch barely on,
   because that run had fb 60 ps ahead and a slower PFD, so it was not
   taken. The first mismatch set at ss reached 52 ps with a signed sigma of
   18 ps, and doubling the PFD input buffers, flip-flops and reset devices
   brought the worst of ten samples to 23 ps.
   The present pfd_cp bench reads 188 ps at tt, 268 ps at ss and 135 ps at
   ff, with the gates travelling 106 to 120 % of the way to their on levels,
   so the shorter overlap at ff leaves no dead zone. The noise budget takes
   the pumps' noise for the overlap it measures.

Dump follower overrun (review case L4)
   The follower's one-unit sink let dump_z rise 242 mV in 1.5 ns with dn on
   alone at ss. The follower is now a binned native device (w = 10 um) with
   a 100 uA sink, and with the cascoded switches dump_z moves 75 mV and no
   longer changes the integral charge.

Edge moved by the divide-by-2 stages (review case L6)
   With each block alone at ss (5 ps steps), the divide-by-2 for ref_half
   loaded the shared receiver and moved ref_buf by 6.6 ps every second
   cycle, and the tap stage's load on d4 moved fb by 22.9 ps. The
   divide-by-2 now has its own kit receiver, and the tap stage its own
   buffer from d4. Both alternations are now under 0.01 ps. At tt the
   first-cut blocks alone showed none, so part of the 4.8 ps seen in the
   first loop runs at tt came from their 10 ps steps: a 20 ps step made a
   false 7 ps alternation in the same block run.

Pump bias collapsed while disabled
   The first repaired pump stopped its references while cp_en was low. The
   first loop run with it showed the pumps nearly idle for six reference
   cycles after cp_en rose, with vz moving the wrong way, and then a kick
   that drove vp to 1.58 V (loop bench at tt, settling and lock runs),
   because the cascode levels and bias gates took about 50 ns to recover.
   The enable moved into the pfd: cp_en now holds both flip-flops reset
   through a NAND in the reset driver, so up and dn stay low and every
   switch dumps while the references keep running.

Proportional pump balanced 30 ps away from the integral one
   With the repaired pump the loop's settling run still read 49 ps of error
   after 160 cycles at tt, with vz rising and vp 45 mV below vcm, while the
   pfd_cp bench put the integral balance within 2 ps. The proportional
   pump's own charge a cycle, measured in the same bench, balanced with fb
   29 to 31 ps late (p_offset_ps), so in lock it pushed vp off vcm and the
   loop's slow mode took microseconds to move vz to match. The proportional
   switch gates swing rail to rail, and a slow edge shortens a PMOS switch's
   on time and lengthens an NMOS one's, while the eight 24 um PMOS gates
   load their driver 2.8 times as much as the NMOS ones. Up drivers of
   24/10 um overshot to -31 ps and moved the integral balance 13 ps through
   the extra load on up and upb. Each proportional path now has an 8/4 um
   first inverter from the complementary PFD output, so the four PFD outputs
   carry alike loads, and a second inverter of 14/6 um (up) or 8/4 um (dn).
   p_offset_ps is now -2.2 to -0.2 ps at tt, -16.7 to -1.9 ps at ss and
   -0.3 to 2.9 ps at ff (pfd_cp bench, schematic).

Settling run fed a 20 ps feedback edge
   The behavioural clock core first drove fb with a 20 ps edge, where the
   transistor divider's edge is 131 ps (10 to 90 %) and ref_buf's 172 ps at
   tt. The loop bench now measures the transistor fb edge in an open-loop
   probe of the whole transistor loop and gives the behavioural core the
   same edge, and moves the fit's x0 so that its oscillator meets the
   transistor one at the lock band.

Bench steps too coarse for the pump
   A 20 ps maximum step moved the pfd_cp results at ss by up to 20 ps. Runs
   at 10, 5 and 2 ps agree within 0.5 ps, so the bench uses 10 ps.

Pumps' small-signal gain above their DC currents
   The loop equations and the model took the pumps' DC currents. Near lock
   each pulse lasts little more than the PFD's overlap and never settles, so
   a cycle's charge grows faster with the phase error than the DC current
   gives. A PFD-and-pump run with fb 50 ps early and 50 ps late (the gain
   run of the block figures) gave 1.26, 1.16 and 1.40 times the DC current
   for the integral pump and 1.97, 1.86 and 1.96 times for the proportional
   pump at tt, ss and ff. With those gains the loop equations gave 4.0 to
   4.4 MHz at tt and 5.0 to 5.5 MHz with 49.7 deg at ss, so loop_bandwidth
   and phase_margin were missed, while the DC figures had shown them met.
   The block figures now scale the pump tables to the measured gains, and
   Rp was halved (11.5 to 19.2 kOhm at tt), which puts fp near 10 fc. The
   model bench then gave 3.02 to 3.32 MHz with 67.6 deg at ss and 1.82 to
   2.01 MHz with 63.5 deg at ff (development runs, schematic).

Proportional pump's charge into a moving vp
   The gain run held vp at vcm through a source, while in the loop vp moves
   on Rp and Cp with each pulse (about 100 mV at 80 ps of error). The
   proportional switches swing rail to rail, so the source and sink nodes
   of the eight units follow vp and share their charge with it; what they
   take while vp moves goes to the dump at vcm when the pulse ends. With a
   sense source in series with the pump's output and vp free on the filter
   (development run at ss), the slope between fb 50 ps early and late fell
   from 900 to 593 uA and between 50 and 150 ps from 621 to 406 uA, about
   0.66 of the held node's at every skew, while the pump's DC current moved
   by 2 % over vp +-0.4 V. The transistor lock run agreed: vp's mean over a
   cycle rose by 73 mV after an 80 ps step at ss against 105 mV in the model
   that took the held node's gain. With Ip taken into the free filter the
   model bench gave 1.57 to 1.65 MHz with 54.4 to 58.1 deg at ff, below the
   55 deg of phase_margin, and 1.65 to 1.74 MHz at tt (development runs).
   The gain deck now runs its last three cycles with vp free on the filter
   (blocks_gain), Ip is the slope there, and the Rp string is 1.4 times
   longer (16.6 to 27.7 kOhm at tt), which puts fc back near 2.2 MHz and fp
   near 7 fc. The model bench then gave 2.13 to 2.29 MHz with 64.2 to 65.2
   deg at tt, 2.59 to 2.82 MHz with 64.7 to 65.2 deg at ss and 1.93 to
   2.14 MHz with 62.4 to 64.2 deg at ff, jitter 0.559, 0.665 and 0.506 ps,
   and the pfd_cp bench spurs of -73.3, -62.1 and -82.1 dBc (development
   runs). The pump itself still loses a third of its charge: switches
   driven to the cascode levels, as in the integral unit, would keep the
   source and sink nodes put.

Integral switches kicked unequally (review case T5)
   At reset the driver that turns off throws its switch gate past the
   cascode level through its channel charge. The down gate is the smaller
   node, so at ss dn_on went 214 mV past vcasn and the down switch carried
   15.07 fC against 12.94 fC up. Cancelling capacitors from the
   complementary PFD outputs alone (2.8 and 5.6 fF) either left a 136 uA
   down peak or left the down gate short of vcasn within the reset (98.4 %
   of its travel, -33 ps). Wider down pull-ups alone brought more channel
   charge (+54 ps, 199 mV of overshoot). Unequal capacitors (4.3 fF down,
   2.8 fF up) gave -8 ps at ss but -28 and -31 ps at tt and ff, which showed
   that the down switch also turns on 30 to 70 ps behind the up one. A
   weaker up release moved tt by +14 ps and ss by +39 ps. The mend is four
   equal 9.5 fF capacitors, down pull-ups of 16/0.35 um, a 2 um dump release
   and the PFD's reset delayed by two inverters (development runs of the
   pfd_cp bench, schematic).

PFD reset left half set at the operating point
   With the reset delayed by two inverters of 2/1 um the lock deck of the
   pfd_cp bench at ff found no operating point: gmin and source stepping
   failed, ngspice fell back to a transient start and dropped the .ic on
   vz, so vz started at 0 V and the spur read -67.9 dBc without an error.
   Inverters of 4/2 um converged in that deck but not once the
   proportional drivers were added. The bench now holds the PFD reset
   until 1 ns and fails when the lock deck's vz does not start at its .ic.

Cascode levels read before they settle (review case T6)
   The pfd_cp bench started vcasp and vcasn at their DC values, which move
   about 0.1 V over 8 to 10 cycles once the switches toggle, so the first
   vz point read up to 9 ps off. Holding the levels with sources against a
   DC sweep of the level generator cost 30 CPU-seconds and ignored the
   charge per edge, and 10 more cycles in every run would have cost about
   37 CPU-minutes of CI. The levels are now found by a three-cycle run of
   the same front end at 25 ps steps (50 ps shifted them by 2 to 3 mV) and
   extrapolated to their settled value.

Proportional switch nodes sharing charge with vp (review case T17)
   The proportional switches swung rail to rail, so their source and sink
   nodes followed vp and added a path to vcm while the PFD fired (decay
   0.467 a cycle firing against 0.549 idle at tt). Driving them to cascode
   levels of their own, with a follower of vp as the dump, matched the two
   (0.606 and 0.605). A first netlist took the down drivers from dn in
   place of dnb, which held the sinks on (vcm 0.48 V), and was mended before
   any figure. The held slope of the proportional pump fell from 861 to
   about 460 uA at tt, because most of the old pump's excess came from the
   rail-to-rail switching, so Rp had to grow, not shrink: the string is
   1.21 times the old one (26.0 kOhm at code 2 at tt). Its gain with vp
   free still read 0.75 to 0.78 of the held one. Adding 200 fF on the
   pump's side of the sense source lowered that share from 0.82 to 0.66,
   so it is the pump's own output capacitance, which sits on vp in the
   loop, and the model now takes the held gain with Cp measured with the
   idle pumps and the vco cell on the filter (0.55 pF at tt with Cp drawn
   0.31 pF). With the drawn Cp of 0.45 pF the loaded Cp read 0.69 pF and
   the model gave 57.3 deg at ss.

Proportional pump balanced 15 ps after the integral one
   Once the integral kick was mended, the proportional drivers, sized as
   eight integral ones of the old kind, balanced 15 to 55 ps later than
   the integral pump (p_offset_ps at tt). Driver-only changes moved it
   little: doubling the up second inverters -1.6 to -5.8 ps, the down ones
   +1.8 to +3.8 ps. Cancelling capacitors at eight integral ones (76 fF)
   left +14.7 ps at mid window, 135 fF on the down gates alone +5.7 ps,
   207 fF +11.4 ps, 34 fF on the up gates alone +6.3 ps. 135 fF down with
   53 fF up gave +2.2 ps at mid window at tt (pfd_cp bench of 73c14a8),
   but with the proportional levels also started settled it read -3.8 ps,
   and 104 fF down gave -3.3 ps. 104 fF down with 64 fF up gives -1.4 ps
   at tt, -8.1 at ss and -6.0 at ff (pfd_cp bench of 2176cf1, development
   runs).

4 Bias
------

Kit multiplier that did not multiply
   The K = 8 device of the beta-multiplier was written as one instance with
   mult=8, and the core settled at 0.3 uA. The kit's transistor subcircuits
   use mult only to scale mismatch and never pass it to the device (m= on
   the instance does multiply). The K device and every multi-unit mirror are
   now fingers of the unit.

CTAT converter out of headroom
   The Vgs-over-R converter used a pfet_01v8 diode above its follower. At
   -40 C the diode needed 1.25 V, so the follower sat in triode and the CTAT
   current was wrong at every temperature. The diode and its mirrors are now
   pfet_01v8_lvt, and the sense device is W/L 160.

Start-up that did not start from a supply ramp
   A PMOS diode from the core's PMOS gate to its NMOS gate saw only about
   1.0 V during a 1 us ramp, so the core stayed at 1 nA. A low-Vt diode
   started it but leaked 0.6 uA at 125 C. The starter now senses current (a
   weak PMOS pulls a node up while the core is off, a mirror of the core
   pulls it down once it runs) and leaves under 1 nA.

Varactor midpoint moves against the PMOS threshold
   The varactor's steepest point sits at Vgw = 0.13, 0.25 and 0.41 V at -40,
   27 and 125 C while |Vtp| falls, so an offset that rises with |Vtp| would
   move v_var the wrong way. v_var subtracts half a replica Vsg and adds a
   mixed PTAT and CTAT current through its divider.

Peak-detector threshold at the wrong tap
   The first bias put v_swing at mid-rail (0.9 V), while the detector's hold
   node sits one follower Vgs below the tank peak and needs about 0.2 V for a
   0.35 V threshold. The tap was moved to 0.225 V. A fixed tap does not
   track the tank common mode, so the threshold is now built beside the
   detector from a replica follower (section 1).

5 Loop bring-up
---------------

Behavioural loop stand-ins
   The first behavioural netlist gave adc_bridge a scalar port and ngspice
   stopped (bridge ports are vectors). The integrator nodes of the
   behavioural oscillator had no conductance in the first Newton iteration,
   so a 1 GOhm leak was added. Both were fixed in the stand-ins.

Loop started in the wrong PFD pairing
   The first behavioural loop run started with the feedback divider's first
   edge at 0.15 ns and the reference's first edge 7.7 ns later, placed to
   lead the next fb edge by 300 ps. The PFD pairs edges in the order they
   arrive, so every cycle read as fb leading by 7.7 ns, DN ran for most of
   each period, vp fell to -7 V and the loop slipped cycles. The bench now
   places each reference edge a fixed time after an fb edge, with the first
   reference edge after the first fb edge, so the start error is -250 ps
   (fb ahead) and the PFD pairs the intended edges.

Waveforms written outside the run folder
   The first bench wrote its wrdata files into the project's root, because
   ngspice ran from there and wrdata takes a relative path. Every run now
   starts in the bench's own folder.

Loop filter sized from plan gains
   The plan's filter (Cz 15 pF, Rp 26 kOhm) assumed Kz = 350 and
   Kp = 40 MHz/V. The oscillator bench with both dividers on the tank
   measured Kz = 459 and Kp = 34.7 MHz/V at typical, so Rp was moved to
   30.4 kOhm (fc = 2.1 MHz), Cz to 20.6 pF (fz = fc/5) and Cp to 0.45 pF
   (fp = 5 fc).

Oscillator frequency drifting for microseconds after its start
   The first whole transistor loop (bring-up step 6, 100 cycles) corrected
   its start error within 60 ns and then slipped to +834 ps, with vp held
   0.48 V above vcm, before vz caught up. A 600 ns run of the oscillator
   alone showed why: its frequency fell from 3.994 GHz in the first 7 ns to
   3.961 GHz at 550 ns and was still falling. When the oscillation starts
   the tank's common mode drops by about 0.17 V, the coupling capacitors
   carry that step onto the varactor gates, and the gates then drift back to
   v_var through their 50 kOhm resistors and the v_var filter (160 kOhm,
   9.8 pF), with time constants of 0.26 and about 3 us. Every frequency
   measured in the first nanoseconds was therefore about 80 MHz too high, and
   the loop chased a drifting oscillator. The benches now start each gate at
   v_var less the step, found by two short runs, with the filter node held at
   v_var while the operating point is found. The same 300 ns run then drifted
   by 7.5 MHz in place of 34 MHz, and the oscillator bench prints the largest
   distance of a gate's mean from v_var (gate_offset_mv). The slow bias
   network itself stays on the pending list, because it is also longer than
   the 1 us allowed for bias settling in the lock-time budget.

Loop not settled in 100 cycles
   With the filter at fz = fc/5 the phase error of a 250 ps start overshoots
   to about +95 ps and decays with a time constant of about 250 ns (bring-up
   step 5 with the behavioural oscillator at the measured gains). After 100
   cycles the drift between the last two groups of ten cycles was still 7 ps.
   The loop bench now runs 140 reference cycles after the pumps are enabled.

Whole loop over its time-out at 5 ps steps
   The first CI rehearsal ran the loop bench at 5 ps steps for 140 cycles at
   the three corners side by side. After 90 minutes none had finished, which
   left no room in the 120 minutes of a CI run, and the runs were stopped.
   The whole loop deck now runs at 10 ps steps. The open-loop runs use the
   same deck and step, so the trapezoidal rule's slowing of the oscillator
   (about 0.5 % at 25 steps a cycle) is trimmed out through vz before the
   loop is closed. The frequency runs of the oscillator bench keep 5 ps.

Oscillator bench over its time budget
   The first oscillator bench ran 43 points of 10 ns each and took 15.7
   minutes at typical, against a budget of 4. Each point now runs 7.5 ns and
   the vp sweep uses five points, 41 points in all.

Whole transistor loop off by 105 ps at ss
   make loop-full at ss (schematics of 1bfbe1e) settled at 105.46 ps of
   error with 0.01 ps of drift, against 41 ps from the settling run and 24
   to 27 ps from the pfd_cp bench. In lock vz still ramped at 12 to 13 V/ms
   and vp sat about 115 mV above vcm, so the loop was tracking a slow
   frequency drift. A skew deck of the pumps alone at the loop's lock point
   (vz 0.803 V, rp_sel 2, trim 4) balanced at 21.6 ps at ss and 4.5 ps at
   tt, so the pumps are not the cause. The first reading of it blamed a mean
   current from vz into one Z varactor's gate under an ideal 4 GHz drive
   (2.0 uA at 10 ps steps, 3.76 uA at 0.1 ps). That reading was wrong: a
   plain linear 0.9 pF capacitor in the varactor's place draws the same from
   its ideal source, so it measured capacitive current through the source
   and said nothing about the varactor. The next two notes give the real
   figures. make loop-full was run again at tt and ss on the schematics of
   this version with the tight tolerance. It gave 11.33 ps of error with
   1.43 ps of drift at tt (26.65 mW) and 31.55 ps with 0.94 ps of drift at
   ss (25.06 mW), both inside the 60 ps and 5 ps of the settling run's rows,
   so the item is closed. Between 1bfbe1e and this version the oscillator's
   tail, threshold and varactors and the phase generator were reworked as
   well, so the run does not tell how much of the 105 ps each change took.

Newton residue on the varactors (design review, case T4)
   make residue holds two Z varactors as drawn (24 of 9.1/0.5 um a side
   behind 5.23 pF, 10 kOhm to var_filt held at v_var from the bias block)
   under an ideal tank of 0.70 V +-0.42 V at 4 GHz, with vz floating on
   100 pF, and a linear 1 pF pair beside them as a control, for 300 ns. The
   charge lost from vz between the means of 100 to 120 ns and 280 to 300 ns
   is given below as a current. The control lost none in any run.

   ===========================  ========  ========  ========  ========
   Tolerance                    tt 10 ps  tt 5 ps   ss 10 ps  ss 5 ps
   ===========================  ========  ========  ========  ========
   ngspice default              444.1 nA  235.4 nA  18.2 nA   14.4 nA
   reltol 1e-5                  12.8 nA   15.6 nA   3.7 nA    1.6 nA
   tight (see below)            -5.0 nA   -4.9 nA   -3.2 nA   -2.1 nA
   ===========================  ========  ========  ========  ========

   vz sits at 0.85 V at tt and 0.45 V at ss. At the default reltol of 1e-3
   Newton stops with a residue on the varactors' nonlinear charge, and the
   loss adds up cycle after cycle; it is largest where the C-V is steepest.
   reltol 1e-5 alone leaves 12.8 to 15.6 nA at tt, close to the 16 nA (2 ps
   of static error through the integral pump's 64 uA of gain) that a held vz
   may lose, and also tightens the time-step control. The tight tolerance
   (reltol 1e-6, abstol 1e-15, trtol 7000) keeps the default's step control
   and leaves at most 5 nA. It is set on the gate passes, the transistor
   decks of the loop bench and make loop-full (section 11).

Oscillator and vz in the lock run's trims
   The model had taken 57 to 100 nA into vz from the lock run's last trim,
   read as a least-squares slope of vz over 12 to 24 ns with the pumps off.
   Trims of 72 ns at tt and ss gave the same slope at the default and the
   tight tolerance (80.3 against 82.5 nA at tt, 50.8 against 52.1 nA at ss),
   so it was no residue. An operating point of the whole loop with vz held
   drew 0.4 pA at tt and 0.10 nA at ss, so it was no leakage either. vz
   averaged over whole 8 ns periods rose by only about 2 nA on Cz at both
   corners over 8 to 72 ns: the slope had read the ripple on vz. The model
   now takes no current on vz. The same trims show the transistor
   oscillator falling with the pumps off, from 4000.74 to 4000.60 MHz over
   12 to 72 ns at tt and from 3999.98 to 3999.53 MHz at ss, while var_filt
   fell by 0.5 and 1.1 mV: the varactor gates start within about a
   millivolt of their level, and var_filt (160 kOhm, 9.8 pF) takes
   microseconds to settle the difference.

6 Control logic
---------------

Lock asserted with vz outside its window
   In a logic bench case with the Z branch short of reach (40 MHz/V), vz
   ended beyond 1.30 V with the loop closed. The lock rule of the plan (no
   late cycle and a count of 256 +- 1 in a window) asserted lock, the vz flag
   then declared its loss, and the retry came 6.51 us after the loop closed
   in place of 18.78 us. Lock now also needs both vz flags quiet for the
   whole window. The same case then never asserts lock, retries at 18.78 us
   and raises cal_fail at 86.0 us (logic bench, RTL).

7 Loop model
------------

Proportional pump driving vp to -1 V
   The first reset run of the model (125 MHz) drove vp to -1.05 V when the
   loop closed, because its pumps were ideal currents: about 2.7 ns of error
   times 400 uA into 0.65 pF. Each pump current now fades within 50 mV of
   its rail, as a transistor pump does. vp then stops 4 mV above ground and
   the loop acquires within about 1 us.

Reset run too slow
   The first reset deck cost about 2 CPU-seconds for each simulated
   microsecond, most of it in ngspice's evaluation of behavioural-source
   expressions (the swing detector alone took 40 %). The detector moved into
   the Verilog-A device, the deck saves three vectors, and a microsecond now
   costs about 1 CPU-second.

Parameterised stand-in rejected
   A clock-core stand-in with subcircuit parameters, placed ahead of the
   transistor one, stopped ngspice with "Mismatch: 16 formal but 0 actual
   params", because ngspice keeps the first definition and the top level
   passes none. The stand-in is now written into the run folder as a
   parameter-free copy with the fitted numbers in place.

Feedback edge late by 4 ps
   A phase step run showed the first fb crossing 4 ps after the phase that
   was set, from the output's 100 ohm and 40 fF. The output resistance is
   now 20 ohm.

Logic library with a hidden name
   The vlnggen script of ngspice names its library after the first source
   ending in .v, so with SystemVerilog sources alone it wrote a file called
   .so. The benches rename it after the build.

False impulse sensitivity from sharp kicks
   Charge kicks with 10 ps edges gave an impulse sensitivity that jumped
   from kick to kick (one value 3e12 against an rms near 5e11 rad/C, 33 fs
   of fit residual), because each corner reset the time step and the
   simulator's own phase error read as a step. Gaussian kicks of 8 ps,
   spaced by a golden-ratio step of cycles so that they cover the cycle at
   any period, brought the residual to 8 to 19 fs.

Divider noise from DC operating points
   .noise at the dividers' DC point read 46 mV rms on a latch node, because
   the latches rest at their trip point and the stage gain multiplies kT/C.
   The budget takes kT/C with C from an AC probe at 10 GHz, over the edge
   slope of the running divider.

Centre-tap kicks give no phase step
   A 10 fC kick into the coil's centre tap raised the swing from 0.83 to
   0.98 V and lengthened the period from 259.8 to 261.4 ps for over 30 ns,
   with no phase step to read. Those kicks were dropped, and this slow path
   from the tail current to the frequency is not in the budget (pending
   list, noise_terms_uncounted).

Bench stopped by a loop that did not lock
   With the planted Cp of four times its size, the model's loop at tt did
   not lock within the reset run's 60 us at 121.9 MHz, and the model bench
   stopped with an error, so phase_margin had no value there and the fault
   check could not count the catch (CI run of 2176cf1). A loop that does not
   lock is a failed row, not a failed bench: the bench now prints the run's
   length as lock_time_us, a lower bound that fails the lock_time row, with
   a note that says so, and goes on to the loop figures.

8 Block figures for the model
-----------------------------

Block figures too slow in one deck
   The first measurement put the pump and the filter in one deck, so each of
   the 750 points of the window comparators' sweep solved the pump too, 76
   CPU-seconds at tt. The window sweep and the filter's small-signal runs now
   use a deck of the filter and bias alone, about 8 seconds at tt.

Window sweep slow at ff
   At -40 C the sweep of vz falls back to gmin stepping at 571 of its 796
   points, so the block figures take 40 CPU-seconds at ff against 7 at ss.
   Tighter or looser tolerances did not help. It stays within its budget and
   is not fixed.

Instance name joined to its node
   A generated deck line lost the space after a nine-character instance name
   (xdrv_rps0rps0_src) and ngspice stopped with "Too few parameters". The
   run failed as it should, by its missing end marker. The line formats now
   carry explicit separators.

Tail search waiting for the comparator
   The tail search read swing_ok about 55 ns after each try's release, 4.3
   CPU-minutes a corner in both the model and the loop bench. The
   detector's hold level settles within 6 ns of the release, and the
   comparator then took 46 ns to flip with 2 mV of overdrive (tt, band 8,
   code 5). A try now compares hold with v_swing 10 to 14 ns after the
   release. That is the decision that the calibration's 256 ns dwell gives,
   less the comparator's offset, in a third of the run time.

9 Model against transistors
---------------------------

The row model_agreement compares the model with the lock run of the loop
bench on an 80 ps step of the reference. The attempts are listed below, each
with its run.

Attempt 1, pump enable (tt)
   The first two-run loop gave 219.5 % at tt. The transistor pumps were
   nearly idle for six cycles after cp_en rose, because the first repaired
   pump stopped its references while disabled (section 3, "Pump bias
   collapsed while disabled"). The enable moved into the PFD's reset.

Attempt 2, feedback edge and proportional offset (tt)
   The next run gave 46.2 % at tt. The settling run's behavioural fb edge
   was 20 ps against the transistor divider's 131 ps, and the proportional
   pump balanced 30 ps away from the integral one, so the settled state
   that the lock run starts from was not the transistor loop's own. Both
   were mended (section 3).

Attempt 3, fitted edge and x0 (tt, ss, ff)
   With the behavioural core fitted to a transistor probe, the runs gave
   89.1 % at tt, 258.4 % at ss and 27.1 % at ff. The first eight cycles
   agree within about 10 % at every corner. At tt and ss the transistor
   response then ramps by 2 and 7 ps a cycle while vz falls against a late
   fb: the transistor oscillator drifts down during the run, as in the
   gate-release runs of section 1. At ff, where the drift is smallest, the
   transistor loop reaches zero error at cycle 12 and the model at cycle
   20. The pfd_cp waveforms at ff show why: near lock the integral pump's
   charge a cycle grows by 73 uA times the phase error and the
   proportional pump's by 866 uA, against DC currents of about 47 and
   384 uA, while the model takes the DC currents. The model's pumps are
   still to be fitted to the incremental gains.

Attempt 4, tighter tolerances for the lock run (tt, ss, ff)
   A CI run with reltol = 1e-4 and chgtol = 1e-16 on the lock run's
   transistor decks ran its lock runs for over 24 minutes a corner against
   about 12, which would have taken the whole CI run past its 120 minutes,
   and had not finished at the time of writing. The tolerances were taken
   out again and the attempt gave no figure.

Attempt 5, the pumps' incremental gains (tt)
   The block figures now scale the pumps to their incremental gains near
   lock (section 3, "Pumps' small-signal gain above their DC currents"), and
   Rp was halved to hold the bandwidth. The first four cycles then agreed
   within 5 ps at tt, but the transistor error stopped falling at 44.6 ps
   and rose again from cycle 9, so the run gave 84.0 % and correction_sign
   -1, the error never falling below half the step (loop bench, development
   run). A
   second run with the Z gates' bias at 10 kOhm, so that they settle in
   about 60 ns, gave 175.6 % at tt and 264.7 % at ss: the error now rose
   from the first cycle, by up to 5 ps a cycle.

Attempt 6, the tank started as in the gate runs (tt, ss)
   The gate start comes from runs that kick the tank by 0.1 V about a common
   mode of 0.7 V, while the whole-loop decks started the tank at its
   operating point, so the coupling capacitors put another charge on the
   gates. In the probe of attempt 5 the oscillator fell by 2 MHz between 8
   and 19 ns. With the same tank start in every transistor run of the loop
   bench it settles within 0.5 MHz in the probe and the trims, and the runs
   gave 13.1 % at tt and 13.4 % at ss with correction_sign 1 (loop bench,
   development runs). The row is met at these corners.

After the oscillator rework (tt, ss, ff)
   The CI run of dba244b, with the tracking swing threshold (tail codes 6,
   12 and 2 in place of about 8), the tail filter and the narrower
   varactors, gave 20.3 % at tt, 21.9 % at ss and 26.6 % at ff. The first
   six cycles still agree within 4 ps at every corner, but from cycle 10 the
   transistor error keeps falling by 1.2 to 2.3 ps a cycle and ends at -20
   to -24 ps, while the model settles near -3 ps. A ramp of 1.6 ps a cycle is
   what the lock run's start tolerance allows (the vz trim stops within 2e-4
   of 4.0 GHz, 0.8 MHz), and the Z varactors' charge error under the tank's
   swing (section 5, "Whole transistor loop off by 105 ps at ss") ramps vz
   the same way. The next attempt is a vz trim to 5e-5 before the lock run,
   at about 100 CPU-seconds more a trim.

Attempt 8, the lock run's start in the model (tt, ss, ff)
   The model had started exactly on frequency and with nothing flowing into
   vz, while the lock run starts with the oscillator where the last vz trim
   left it (+0.73, -0.02 and +0.69 MHz at tt, ss and ff) and with vz
   drifting on Cz by 1.5 to 5.5 mV/us with the pumps off (the Z varactors'
   charge error and the leaks of the pumps and comparators). The model now
   takes both from the last trim: its reference moves at the step so that
   the oscillator sits as far off N times the reference, and the drift
   times the simulated Cz (57 to 100 nA) flows into vz from half a period
   before the step. The loop bench gave 6.3 % at tt, 19.3 % at ss and 10.0 %
   at ff (development runs on the schematics of dba244b), so the row is met
   at every corner. At ss the transistor error still ends 15 ps below the
   model's at cycle 19, and in the first eight cycles the model falls up to
   9 ps faster: its proportional gain comes from the charge slopes at 50 ps
   of skew, steeper than over the 80 ps of the step.

Attempt 9, no current on vz (tt, ss, ff)
   The current that attempt 8 put into vz was read from the ripple on vz,
   not from a leak or a residue (section 5, "Oscillator and vz in the lock
   run's trims"), so the model now takes the trim's offset alone. The loop
   bench gave 9.6 % at tt, 21.6 % at ss and 15.1 % at ff (development runs
   with the tight tolerance) and 10.2, 21.8 and 14.9 % in the CI run of
   1c74b13, so the row misses at ss. At ss the transistor
   error still falls by 1.6 ps a cycle at cycle 19 and ends at -22.3 ps
   against the model's -5.0 ps, and vp falls from the settled 0.887 V
   toward about 0.86 V: the transistor loop heads for about 20 ps of static
   error, while the settling run, whose error both responses are taken
   against, settled at 44.7 ps.

Attempt 10, the oscillator's drift from the trim (tt, ss, ff)
   The model took the transistor oscillator's drift with the pumps off, read
   from the trim's two 6 ns halves and fed into vz as the current that moves
   the model's oscillator at that rate. It read +5.15 kHz/ns at tt, where
   72 ns trims fall by about 3 kHz/ns, and -8.40 kHz/ns at ss, and gave
   6.7 %, 35.5 % and 10.6 % (development runs). Halves of 6 ns against an
   8 ns reference period read the ripple again, and a falling oscillator
   pulls the model's error up while the transistor error falls, so the
   drift was taken out again.

Settling run's steps at ss
   The ss settling run of attempt 9 settled at 44.72 ps with its steps of 20
   to 100 ps. The same deck gave 38.63 ps with trtol 1, 37.55 ps with steps
   of at most 20 ps and 37.00 ps with steps of at most 10 ps (1076
   CPU-seconds against about 250). About 8 ps of the settled error is the
   coarse steps, and 15 ps or more lies between the behavioural clock core
   and the transistor one, which the lock run then moves toward.

Attempt 11, a held run beside the lock run (tt, ss, ff)
   The lock run's drift toward the transistor loop's own static error is in
   any run from the settled state, with or without the step, so a held run
   of the same deck now takes the reference 80 ps later (its first edge
   meets fb at the settled error alone), and each response is the stepped
   run less the held run, cycle by cycle, for the transistors and for the
   model alike. The drift left the response, and the figure became 9.3 % at
   tt, 28.2 % at ss and 13.0 % at ff (loop bench, development runs on the
   schematics of this version). At ss the transistor response is now
   slower than the model's from cycle 2 (42.6 against 20.0 ps at cycle 7):
   the held run, 20 to 25 ps from its own static error, relaxes as fast as
   the model, but the stepped run, 80 to 105 ps from it, much slower. The
   held run costs about 8 CPU-minutes a corner, side by side with the lock
   run.

Attempt 12, the pumps' excess fading with the phase error (tt, ss, ff)
   A gain deck at ss with fb up to 150 ps early and late (development run)
   showed why: the proportional pump's charge slope is about 1040 uA at
   alignment, 900 uA between -50 and 50 ps and 575 uA at 130 ps, and the
   integral pump's 75, 67 and 59 uA, while the model had taken the slope
   between -50 and 50 ps at every error. The gain deck now adds fb 150 ps
   late and early, and the model takes each pump at its DC current with an
   excess K exp(-t/tau) while it runs alone for a time t, fitted to the
   slopes near lock and between 50 and 150 ps (blocks::excess). At ss this
   gives K 1.22 and tau 63 ps for the proportional pump (slope 1084 uA at
   alignment and 564 uA at 130 ps against the 1040 and 575 of the deck).
   The model bench's figures stayed those of the CI run of 1c74b13 to the
   printed digit (lock times, bandwidths, phase margins, jitter and v_var
   noise at tt, ss and ff). The loop bench gave 4.5 % at tt, 23.3 % at ss
   and 6.8 % at ff (development runs), so the row still misses at ss. At
   ss the model settles near 15 ps and the transistor loop near 20 to 28
   ps; starting the model's lead-in at the settled error of 44.7 ps in
   place of 0 ps gave the same 23.3 % (a trial on copies of the two model
   decks). The transistor response stays slower than the model's over
   cycles 2 to 12 (42.6 against 24 ps at cycle 7). Still unmodelled and not
   yet measured: the proportional pump's current against vp (the pump deck
   holds vp at vcm, while vp rises by 78 mV in the stepped run at ss), Kp
   away from vcm (the tank fit is linear in vp), and the vcm buffer's
   output impedance, which the model takes as 1 kOhm.

Attempt 13, the proportional pump into the free filter (tt, ss, ff)
   Two of those were measured on copies at ss: the pump's DC current
   moved by 2 % over vp +-0.4 V, and a 40 mV step of vp moved the
   transistor oscillator by 1.38 MHz at once and 1.5 MHz after 20 ns, so
   neither the pump's compliance nor a lag in the P branch's gate bias is
   the cause. The lock run's vp, averaged over each cycle, rose by 73 mV
   after the step against 105 mV in the model, and a gain deck with vp free
   on the filter showed why: the proportional pump delivers about 0.66 of
   the charge that a held vp takes (section 3, "Proportional pump's charge
   into a moving vp"). With Ip taken into the free filter the loop bench
   gave 16.8 % at tt, 6.2 % at ss and 13.9 % at ff, but the model's phase
   margin at ff fell to 54.4 deg, so the Rp string was made 1.4 times
   longer. With both, the loop bench gave 16.3 % at tt, 7.6 % at ss and
   14.0 % at ff (development runs on the schematics of this version), so
   the row is met at every corner. At tt the model now falls up to 13 ps
   slower than the transistors over cycles 5 to 12; the tank fit, linear in
   vp over vcm +-50 mV, is the next suspect, since at ss the transistor
   oscillator's Kp was 37.5 MHz/V between 0.887 and 0.927 V against 32.6
   MHz/V over vcm +-50 mV (vco bench of the CI run of 1c74b13).
   The CI run of 0e6fdba gave the same 16.3, 7.6 and 14.0 %.

10 Verification scripts
-----------------------

Two test files left out of the total
   tests/all.tcl adds up each file's counts after sourcing it, but
   oscillator.test and pump.test ended in cleanupTests, which empties the
   counts first. Their 59 tests, failures included, never reached the total,
   so the test command reported 183 passed where 242 had run. Neither file
   calls cleanupTests now. A failing test added to pump.test for a trial,
   and taken out again, showed as a failure of the total.

The noise tests left out as well
   noise.test, written after that repair, ended in cleanupTests too, so its
   40 tests were again missing from the total (287 reported where 327 had
   run). tests/all.tcl now fails when a file leaves no counted tests behind,
   and a trial with cleanupTests put back at the end of noise.test gave
   "noise.test left no counted tests" and a failed total.

Crossings script
   With nothing to run, benches/crossings.tcl waited for ever, because it set
   its finish flag before entering the wait. It now waits only while runs
   remain. Diagnostic decks copied from a run folder without sign-off's
   .spiceinit (ngbehavior=hsa) divided cleanly where the bench failed; with
   that file they reproduce the bench.

Unknown command passed as a good run
   A development deck with a control command that ngspice does not know
   printed "no such command available in ngspice", and benches/lib/spice.tcl
   read the run as good, because it looked only for lines that begin with
   Error, Fatal and a few messages; only the missing output file stopped
   that run. The check now takes every line that ngspice gives as an error
   as a failure of the run: besides those, an unknown command, a vector that
   print, let or wrdata can't find (a checkvalid warning), a model that
   can't be found, a subcircuit with too few or too many parameters, an
   interrupted simulation and a d_cosim message of a failed load. Tests feed
   it such a log and a deck with each of the first two, which must fail,
   and a clean log with remarks and warnings, which must pass. The logs of
   the CI run of 2176cf1 hold none of these lines.

11 Run time
-----------

CI is meant to finish within 30 minutes on 8 cores and within 120 minutes on
2. The CI run of dba244b took 81.6 minutes and 345 CPU-minutes. The attempts
to shorten it without touching a row's figure are listed below.

Larger steps in the pump decks
   A 50 ps largest step in place of 10 ps in the pfd_cp skew deck moved the
   static phase error at tt from 7.75 to 15.83 ps. A trial of a mismatch
   sample's deck with a 10 ps first step and an adaptive step of at most 50
   or 100 ps put the charge zeros 15 to 19 ps and 1 to 4 ps away from the
   fixed 10 ps run (tt, sample 3, development runs). The step stays at 10 ps.

KLU
   The lock run's deck for 30 ns at tt took 62 CPU-seconds with KLU against
   64 with the default solver. Device evaluation, not the matrix, sets the
   time, so the default stays.

Start-up without ngbehavior=hsa
   sign-off's start-up file sets ngbehavior=hsa. Without it the transient of
   8 ns of the lock deck at tt took 15.3 CPU-seconds against 22.8, with
   results equal to 7e-6, and the loop bench at tt took 16.9 CPU-minutes
   against 27.7 with the same figures. At ss and ff the two modes do not
   agree: an nfet_01v8 of 1/0.15 um at 0.9 V drew 28.76 uA against 28.03 at
   ss and 43.35 against 44.16 uA at ff, and the pump currents of the pfd_cp
   deck moved by up to 5 %. hsa is the mode that the kit's models are read
   in, so it stays, and the benches keep sign-off's file. skywaterpdk added
   to it changed no result and saved no time.

Gate passes
   The three runs that settle the varactor gates cost about 80 CPU-seconds
   at each call, and a bench calls them up to twice. Between the second and
   the third pass the gate start still moved by 8 to 31 mV (model and loop
   benches of the CI run of dba244b), so all three stay.

Baseline of the run-time work
   The CI run of 2241c05 on a clean clone with an empty HOME, on this
   8-core machine, took 66.4 minutes and 327 CPU-minutes (user and system
   time of .ci/run). Small decks of the residue and tolerance trials below
   ran beside its second half at a lower priority, outside its process tree.
   Its first 25 minutes ran at a load of 15 to 18, because both
   configurations took every core and the model and loop benches start five
   runs of their own side by side. The same model bench took 15.9 to 19.2
   CPU-minutes there and 11.2 to 13.8 in the fault stage, at a load of about
   4, so about a quarter of the CPU time of the crowded runs went to their
   crowding.

Tolerance without the time-step control (kept)
   reltol 1e-5 on its own also tightens ngspice's truncation-error control:
   30 ns of the lock deck at tt took 10 112 time points and 329 CPU-seconds
   against 3038 points and 93 seconds at the default, and moved vz by 2.7 mV
   at 30 ns through the finer steps alone. With trtol and abstol scaled
   against reltol (reltol 1e-6, abstol 1e-15, trtol 7000) the step control
   is the default's: the same deck took 3038 points and 90 CPU-seconds, and
   vz at 30 ns lay within 1 uV of the default's. Measured side by side on
   other decks, this tolerance cost 15 % on the tank fit, 23 % on the
   pfd_cp skew deck, 22 % on a quadrature sample, 2 to 6 % on the trims
   and 5 % on a gate pass. The pfd_cp bench's static phase error moved by at
   most 0.01 ps with it at tt and ss, and a gate pass's gate means by 0.07
   mV, so it is set only on the decks that hold charge on vz or the gates
   over many cycles: the gate passes, the transistor decks of the loop bench
   and make loop-full.

Device bypass (dropped)
   bypass=1 took the tank fit's deck from 112 to 92 CPU-seconds but moved its
   frequencies by 0.6 to 1.1 MHz, so it is not used.

Crowding (kept)
   The configurations still run side by side, but the loop's takes three
   cores fewer than the machine has and the drawn block's takes two at a
   lower priority, so that the benches' own side-by-side runs fill the
   machine without crowding it. The CI run of 1c74b13 took 64.3 minutes and
   282.6 CPU-minutes against 66.4 and 327.7 for 2241c05 on the same machine,
   14 % less CPU time, most of it from the model bench (10.9 to 13.9
   CPU-minutes against 15.9 to 19.2) and the pfd_cp nominal runs. The loop
   bench did not fall (22.6 to 28.0 CPU-minutes), and it still starts 24
   minutes in, so the 40 % and the 30 minutes stay out of reach with these
   benches.

Runs side by side within a bench (kept, wall time only)
   The vco bench's 41 points run in two decks side by side, the PFD overlap
   deck runs beside the block figures of the model and loop benches, the
   model's frequency check beside its reset runs, and the noise budget's
   pump deck beside its kick run. The figures of the vco and model benches
   at tt were those of the CI run of 2241c05 within the tight tolerance's
   own change (development run).

Settling run ended once settled (dropped)
   In the settle traces of the CI run of 2241c05 the drift falls below 5 ps
   by cycle 110 to 120, where the mean error still lies 3 to 7 ps above its
   final value (17.9 against 14.4 ps at tt at cycle 120). Ending the run
   there would move lock_error_ps by more than the run-to-run spread of a
   simulation that repeats exactly, so the 160 cycles stay.

Where the CPU time goes (tt, development run)
   The vco, model, loop and pfd_cp benches at tt, run side by side with an
   ngspice wrapper that timed each deck, gave these CPU-seconds: the three
   gate passes 80 in each of the four benches (about 10 s a pass at the
   loop's 10 ps step, which it runs again); the tank fit 121 and the tail
   search 114 in both the model and the loop bench, with the gain deck 26,
   the PFD overlap 25, the filter 10 and the pump 2; the vco bench's two
   point decks 236 and 298; the model's three reset runs 111, its frequency
   check 24 and its noise decks 65; the loop's probe 57, settling run 256,
   each vz trim 74 and lock run 492; pfd_cp's skew deck 80, gains 66 and
   lock ripple 92, and each mismatch sample 46 to 72. The clock core costs
   about 11 ms a time point and the whole loop 26 ms, so the time follows
   the time points of the transistor decks. Every deck feeds a row or the
   model that a row reads, except the vco bench's nine points for Kz, Kp
   and the vp sweep (about 2 CPU-minutes a corner, figures of the
   datasheet), and each bench's decks are its own by the rule that benches
   share no results. A cut of 40 % therefore needs fewer or coarser time
   points in the transistor decks, which moves the rows' figures (the
   attempts above), and the held run of section 9 adds about 8 CPU-minutes
   a corner. ci_time stays on the pending list.

The machine, measured side by side
   On 2026-12-22 the CI runs of 2241c05 and of ae3d019 (the code of 0e6fdba
   with notes added) ran one after the other on a clean clone with an
   empty HOME, on an 8-core machine of the same kind with nothing else
   running. 2241c05 took 21.4 minutes and 106.2 CPU-minutes, ae3d019 25.6
   minutes and 118.5, where the same code of 0e6fdba had taken 78.3 minutes
   and 363.1 CPU-minutes on another day: every deck ran about three times
   faster, so the machine, not the benches, set most of the earlier figures.
   On this machine CI keeps within its 30 minutes on 8 cores, and on 2
   cores it would need about an hour. The CPU time of ae3d019 is 12 % above
   2241c05, against the 40 % less that is asked; the loop bench (10.1 to
   12.8 CPU-minutes a corner), the model bench with its fault run (5.0 to
   6.0 each) and the pfd_cp samples (4.1 to 4.4 a corner) take two thirds of
   it. The CI run of 48c770e, the third of the sitting, with the drawn phase
   generator's extraction in every bench, took 29.0 minutes and 136.8
   CPU-minutes (29 % above 2241c05), so ci_time stays on the pending list.
   The last CI run, of 5906c4e with the same decks, took 30.3 minutes and
   146.4 CPU-minutes, 5 to 25 % more in nearly every bench, so the
   machine's speed also varied within the sitting.


Pumps' repair against its CPU aim
   The pumps' repair of 2176cf1 added about 20 CPU-minutes over CI against
   the 5 aimed at, from the gain deck's vco load (13 s a deck), the overlap
   deck's pump load (14 s) and the proportional pump's levels, follower and
   drivers in every deck. The planted Cp fault had rerun the whole model
   bench at three corners (6.3 CPU-minutes each at tt, its reset runs and
   noise budget included) to move phase_margin. It is now judged on a short
   bench of the model's loop gain from the block decks alone (2.6
   CPU-minutes), whose row loop_gain_margin is read at tt, where the fault
   gives 48.0 to 49.9 deg against 62.8 to 63.2 clean. That saves about 16
   CPU-minutes of the fault stage for 2.6 in the rows (README, section 5).

Drawn block's runs starved on two cores
   A clean clone of 310756e run by .ci/run pinned to two cores took 72.7
   minutes and 141 CPU-minutes and failed: the drawn block's configuration,
   at nice 10 beside the loop's on both cores, had seven of its thirty
   quadrature runs pass their 5 minutes, though each needs about 0.7
   CPU-minutes. A bench's minutes are a time-out set for a run that has a
   core to itself. On four cores or fewer the configurations now run one
   after the other, each with two jobs.

12 Phase generator layout
-------------------------

Duty loop on a single row
   The first floorplan put every tile in one row 222 um long. The duty loop
   never settled (6.9 % of duty drift, 1.7 to 2.5 deg of error without
   mismatch, extracted, tt), because its sum node carried 21 fF of wiring and
   5 fF of coupling to its own trim net. Adding 20 fF to sum in the schematic
   rang the same way. The buses were separated and each duty loop was moved
   between the two buffers that it trims, with the summing resistors drawn
   whole and side by side, which brought sum down to 4.3 fF.

Finger-by-finger netlist
   sign-off's extraction holds every finger as a transistor of its own, six
   times the schematic's count, and a quadrature run took 2.8 CPU-minutes, so
   ten samples side by side passed the bench's 5 minutes. The layout script
   writes its own netlist from Magic's extraction with each transistor's
   fingers merged into one instance whose mult is their count, which the
   benches simulate (0.7 CPU-minutes a run) and which holds all of Magic's
   capacitance.

Magic's own merge
   ext2spice merge aggressive kept one finger's junction areas, an end
   finger in some tiles and an inner one in their mirror images, so the
   mirrored buffers lagged by about 5 deg (7.5 deg of error without
   mismatch). The script's merge takes the mean areas.

Latch outputs out of balance
   2 to 3 fF of difference between the latch outputs gave 2 to 4 deg of error
   without mismatch. The buses now lie between vss shields with equal spans
   and extra length on the lighter ones, set from nominal runs against the
   0.55 deg that 1 fF on one output gives, and the error is 0.46 deg at tt.

Output wiring and the duty loop at ss
   About 24 fF of wiring on each output slowed the falling edges and the duty
   loop rang for longer than the bench waits: at ss nine samples of ten still
   moved by 0.54 to 2.14 % of duty between 12 and 18 ns, against the bench's
   0.5 %. In one ss sample, taking that wiring out of the netlist cut the
   movement from 1.04 to 0.37 %. Moving the output stages next to the exits
   cut the wiring to 19 fF, which was not enough, and 50 fF more on the trim
   node helped only partly (0.32 to 0.66 %).

Duty loop under-damped (fixed)
   The cause was the loop itself, in the schematic as well as drawn: a 4 fC
   kick into trim_a at ss (duty bench, no mismatch, least swing) rang at
   244 MHz with a damping of 0.31 in the schematic and at 196 MHz with 0.29
   extracted. The sum node's pole (two 60 kOhm resistors with about 48 fF,
   near 110 MHz) sat below the integrator's unity gain (near 315 MHz), with
   half a period of sampling delay on top. Summing resistors of 15 kOhm
   moved that pole to about 440 MHz, and 120 fF more on each trim net halved
   the unity gain. The damping is now 0.72 at ss and at least 0.83 at tt and ff
   extracted, every sample settles within 0.09 % of duty, and the block
   draws 7.1 to 7.8 mA over the samples and corners (development runs).

Trim capacitor as a MiM capacitor (dropped)
   The first drawing put a 120 fF MiM capacitor at the top of each duty
   tile. Its bottom plate must reach the vss line at the tile's edge, which
   brought it within 0.6 um of the next buffer's vdd line (capm.2b_a asks
   1.2 um, capm.11 1.34 um), and a wider one had shorted vdd to vss. Each
   trim capacitor is now an nfet's gate (8 by 1.8 um, about 120 fF at the
   trim's 0.9 to 1.0 V).

Latch outputs against their shields
   Each latch output carried about 60 fF, 36 fF of it to vss, most of that
   to the shields 0.6 um from its bus. With 2.1 um gaps each output carries
   about 51 fF, and with the same stubs the worst of ten samples at ss fell
   from 3.62 to 2.78 deg (development runs). Placing the buffers beside the
   latch outputs, for 20 fF or less, is the next step and is not drawn yet.

Balance stubs set at typical
   The stubs had been set from nominal runs at tt, and at ss the block gave
   pair errors of -0.72, 0.17, 0.91 and -0.32 deg without mismatch. They are
   now set from the duty bench's nominal runs at tt, ss and ff with 0.5 fF
   added to one latch output at a time (a linear fit of the twelve runs),
   for the least of the corners' largest errors: 0.30, 0.48 and 0.45 deg.
   A first fit, made before the gaps were widened, gave 0.44, 0.38 and 0.49
   deg. The longest stub reaches 3.55 um past the tiles' outline at each end
   of the channel. The worst of thirty mismatch samples is 2.46 deg at ss
   (development run, extracted), so drawn_quadrature_error is met.

Mismatch draws follow the device list
   Adding the two trim capacitors changed every later device's mismatch
   draw, so the ten samples before and after the change are not the same
   ten dice: the worst sample at ss moved from 2.81 to 3.62 deg with the
   same nominal errors. Margin against the limit, not one sample set, is
   what the rework aims at.

Drawn block cold at ss (open)
   The quadrature bench on the drawn block at ss, 1.71 V and -40 C (signoff
   sim with --at temp=-40, no mismatch, development runs) fails: at both
   drive swings the four outputs swing only from about 0.1 to 1.3 V into
   their spines, and too few rising edges cross mid-rail to form a period.
   The drawn block before the duty loop's rework fails the same way, so the
   rework did not cause it; the schematic, with its light wire estimates,
   had divided and met its rows there without mismatch. It stays on the
   pending list (crossing_quadrature_cold_mismatch) until it is traced.

Extraction's card order (open)
   The CI runs of 3c1c82c and 5906c4e ran the same decks on clean clones,
   yet at tt the loop bench gave lock_error 14.55 and 14.52 ps and
   model_agreement 16.3 and 16.8 %. The first deck that differed was the
   first gate pass: the extracted netlists held the same capacitors in
   another order, because Magic's ext2spice writes them in an order that
   changes from one make layout to the next, and the long transistor runs
   follow the order of the simulator's sums. Every other figure of both
   configurations was equal. The layout script is to write the cards in a
   fixed order (pending as extraction_card_order).

Rules met on the way
   capm.11 keeps other met3 1.34 um from the MIM layer, nwell.2a needed wider
   gaps between neighbouring PMOS bands, stacked via pads left met3.2 notches
   until the lines were 0.38 um wide, and same-net exits 0.4 um apart broke
   met3.2, which the script now checks for.

Magic in batch
   Running the full DRC style before the extraction in the same session made
   res_high_po extract as plain nodes, so the script extracts first. A
   generated cell that was never saved could not be loaded again, which
   writeall force avoids. Magic exits with 0 when the script fails, so the
   Makefile checks the log and the GDS.

Netlist card order
   Magic's ext2spice wrote the parasitic capacitors in an order, and with
   node pairs, that changed from one make layout to the next, and the
   simulator's sums and the kit's mismatch draws follow the card order. The
   CI runs of 3c1c82c and 5906c4e, with the same decks, gave lock_error 14.55
   and 14.52 ps and model_agreement 16.3 and 16.8 % at tt. The layout script
   now writes every card sorted and numbered afresh, and a test draws the
   block twice and compares the netlists.

Buffers losing their edges when cold
   At ss, 1.71 V and -40 C the drawn buffers of main 310756e lost their
   edges (design review, section 7, case T14). Four attempts, each a duty
   bench at ss, -40 and 27 C (development runs):

   1. The buffer drawn compact as one column in signal order, with the old
      sizes, and the latches side by side. Its inner nets fell from 21 to
      28 fF to 15 to 21 fF, but the MiM capacitors' bottom plates and the
      fingers' stripes stay, and the outputs still lost their edges at -40 C
      while the loops grew at 27 C.
   2. The schematic with that drawing's wire capacitors added failed the
      same way, so the sizing was studied on it. A fourth inverter, a second
      coupling capacitor of 80 fF, first and second stages and capacitors
      1.5 times larger with standard devices, and PMOS of 0.15 um all failed
      at -40 C. lvt NMOS in the first two stages alone settled at 13.9 ns.
   3. lvt NMOS in the first two stages, the second stage 1.5 times wider and
      both coupling capacitors of 180 fF kept the edges in the schematic
      (settled at 9.25, 8.97 and 11.57 ns at -40, 27 and 125 C) and drawn
      (11.14, 10.98 and 12.70 ns), but drawn at 125 C it settled past the
      12 ns wait. Self-bias resistors of 20 and 10 kOhm, footers of four
      fingers and an amplifier a third stronger each left one temperature
      past the wait (12.6 to 14.4 ns). With 10 kOhm the phases
      settled within 6 ns and the duty crept for another 10 ns while the
      trim drifted down from the supply.
   4. The third attempt with 10 kOhm, amplifiers of 240 uA and 60 fF of gate
      on each trim net settles at 6.7, 9.5 and 6.6 ns at ss at 125, -40 and
      27 C and within 6.5 ns at tt and ff, with no ringing lobe above 1 %.
      With the mid-rail reference then set 2.6 % below half supply, for a
      duty near 50.5 % in place of 51.5, the CI run of e5501a0 gives 7.68,
      6.61 and 6.58 ns at ss and 6.51 and 7.20 ns at tt and ff.

Latch outputs of 20 fF
   The buffers over the latches, each input at the side nearer its latch
   output, and the latch tile with its pairs nearest the channel and its
   pairs and clock pairs drawn with more, shorter fingers, took each latch
   output from 51 to 43 to 44 fF, 8.6 fF of it the input capacitor's fringe
   to bi. The rest is the latch tiles' own lines (the out line crosses the
   pairs and the loads), the channel's span of 52 um between shields and the
   drops across the channel. The aim of 20 fF would need the loads beside
   the pairs and the buffers' inputs inside the latch tiles, and stays on
   the pending list.

Mirrored slave tile
   With the slave drawn as a mirror of the master and its two data inputs
   swapped, each latch output's route was the mirror image of another's, but
   in both tiles im ran beside qm and ip beside qp. im then carried 3.9 fF to
   qm and 1.6 fF to qp, and the coupling between quadrature outputs turned
   the phases by about 2 deg (clk0 1.5 to 2.2 deg late at ss, duty bench).
   With every coupling between signal nets moved to vss in a copy of the
   extraction the error fell to 0.7 deg. The slave keeps the master's input
   order, so each output runs beside one of each quadrature partner (2.4
   against 2.7 fF), and the four buses span one length.

Tails beside the outputs
   With tail_m and tail_s on the tracks next to clk180 and clk270, each of
   those outputs carried 1.9 fF to tail_m, whose 4 GHz ripple pulled clk180
   and clk270 against clk0 and clk90 by up to 2 deg at ff (duty bench,
   development run; moving only the couplings of the outputs to vss in a copy
   of the extraction took it to 0.7 deg). The output tracks now lie between
   the upper vdd and vss rails.

Master load 2.2 % longer
   The master's im load was drawn 9.1 um long against 8.9 um, so that the
   divider leaves its balanced DC state. Its 18 mV of offset made clk0 late
   by 2.2 deg at ss and 3.6 deg at ff once the balance stubs were gone (duty
   bench, development runs). 8.92 um (0.2 %) still starts the divide at once
   and leaves about 0.2 deg.

Coupling capacitors stacked
   The clock coupling tile held its two capacitors one above the other, so
   ck_p's line passed beside the lower one and carried 3.7 fF more than
   ck_n. The capacitors now stand side by side and the two buses span one
   length (76.5 and 75.8 fF).

Cold quadrature under mismatch, after the redraw
   With the redraw the drawn block gives figures at ss and -40 C, but its ten
   samples give 1.19 to 5.39 deg there (1.08 to 2.71 at 27 C, development
   run), the low and top swings alike. On the schematic with the drawing's
   wire added, data and latch pairs of 20 by 0.15 um left nine samples of ten
   unsettled at 12 ns, and standard-threshold pairs gave 1.17 to 4.91 deg
   with one unsettled (development runs). The row stays unmet on the pending
   list with its best figure.

13 Logic flow
-------------

Crossings timed as cycle relations
   The first timing check after floorplan missed sle to ref_half by 1.26 ns
   and rst_n's recovery into sclk and sle by 4.90 ns, because OpenSTA lines
   up unrelated periods (15.6 and 40 ns) over their common multiple. Each
   crossing ends on a synchroniser's first stage or on the settings register,
   so each is now bounded by a max delay without clock latency, with no hold
   check.

Global-route estimate
   After global routing ref_half showed -0.502 ns of setup slack on the
   sequencer's state, on a path of about 14.3 ns at the slow corner from the
   count synchroniser through the Gray-to-binary chain and the subtraction to
   the compare. The flow's own repair brought it to +0.286 ns, and the final
   design has +1.04 ns on that clock.

Area and count written twice
   The final report writes the design's area and cell count twice, with and
   without fill cells (23402.4 and 3374, then 11269.6 and 1301), and the first
   reading of it stopped on the repeated key. The script takes the last
   value, as a JSON reader does, and a test covers it.

Run time
   The flow takes about 17 CPU-minutes (11.7 minutes of wall time on two
   threads). Two pin-access passes cost 3 to 3.5 CPU-minutes each and every
   detailed-route iteration about 1. A utilisation of 30 or 20 % in place of
   40 % took as long and needed 7 and 16 router iterations in place of 5.
