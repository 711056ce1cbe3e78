# ------------------------------------------------------------------------------
# pfd_cp.tcl    static phase error, overlap and integral pump charge
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice pump edges oscillator} {
    source [file join $here lib $library.tcl]
}

set settings   [spice::environment]
set vdd        [dict get $settings vdd]
set sample     [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne {}}]
set period     8e-9
set skew       50e-12
set apart      1.5e-9
set up_device  @m.xcp.xintegral.xup_out.msky130_fd_pr__pfet_01v8
set dn_device  @m.xcp.xintegral.xdn_out.msky130_fd_pr__nfet_01v8
set up_source  @m.xcp.xintegral.xsource.msky130_fd_pr__pfet_01v8
set dn_sink    @m.xcp.xintegral.xsink.msky130_fd_pr__nfet_01v8
set conducting 0.5

# pump levels started at their switching value
set level_nodes  {xcp.vcasp xcp.vcasn xcp.vcasp_prop xcp.vcasn_prop}
set level_cycles 3

# ==============================================================================
# Window points
# ==============================================================================
# The vz window is 0.40 to 1.30 V at 1.71 V and scales with the supply, as the
# loop filter's thresholds do. Each point sits 0.05 V inside its end.

set vz_low  [expr {0.40 * $vdd / 1.71 + 0.05}]
set vz_high [expr {1.30 * $vdd / 1.71 - 0.05}]
set vz_mid  [expr {($vz_low + $vz_high) / 2.0}]
set vz_points [list $vz_low $vz_mid $vz_high]

# ==============================================================================
# Cycle plan
# ==============================================================================
# One transient holds every point, so the models load once. Each vz point
# gets a settling cycle and then three skews about alignment. At mid window fb
# then leads and lags by 1.5 ns for a cycle each, so that dn and up run alone
# and the dump node shows its excursion. A mismatch sample judges the phase
# error alone and leaves those two cycles out.

set plan {}
foreach vz $vz_points {
    lappend plan [list $vz 0 settle]
    foreach offset [list [expr {-$skew}] 0 $skew] {
        lappend plan [list $vz $offset point]
    }
    if {$vz == $vz_mid && !$sample} {
        lappend plan [list $vz [expr {-$apart}] dn_alone] [list $vz $apart up_alone]
    }
}
set cycles [llength $plan]
set stop [expr {($cycles + 0.5) * $period}]

# Cycle k's window opens 2 ns into its period, 2 ns before the reference edge,
# so that no clock edge and no vz step falls on a window boundary.
proc window {cycle} {
    global period
    set start [expr {$cycle * $period + 2e-9}]
    return [list $start [expr {$start + $period}]]
}

# ==============================================================================
# Sources
# ==============================================================================
# Each fb pulse starts at the reference pulse's time plus its cycle's skew.
# vz steps half a nanosecond after a window opens, in a settling cycle.

set fb_points {0 0}
set vz_wave [list 0 [lindex $plan 0 0]]
set previous_vz [lindex $plan 0 0]
set cycle 0
foreach entry $plan {
    lassign $entry vz offset role
    set rise [expr {$cycle * $period + 4e-9 + $offset}]
    lappend fb_points $rise 0 [expr {$rise + 100e-12}] $vdd \
                      [expr {$rise + 4.0e-9}] $vdd [expr {$rise + 4.1e-9}] 0
    if {$vz != $previous_vz} {
        set ramp [expr {$cycle * $period + 2.5e-9}]
        lappend vz_wave $ramp $previous_vz [expr {$ramp + 0.5e-9}] $vz
        set previous_vz $vz
    }
    incr cycle
}
proc pwl {points} {
    return "pwl([join [lmap value $points {format %.6g $value}] { }])"
}

# ==============================================================================
# Decks
# ==============================================================================
# Both decks share the bias, the kit drivers, the reference buffer, the PFD,
# the pumps and the filter, with the top level's wire loads. The top level is
# not included, so no clock core is built into them.

proc front_end {title fb_wave rp_code} {
    global settings vdd
    set rp_bits [lmap bit {0 1 2} {expr {($rp_code >> $bit) & 1 ? "vdd" : "0"}}]
    return [string map [list @TITLE@ $title @HEADER@ [dict get $settings header] \
                             @NETLIST@ [dict get $settings netlist] @VDD@ $vdd @FB@ $fb_wave \
                             @RP@ [join $rp_bits " "]] {* @TITLE@
.include "@HEADER@"
.include "@NETLIST@"
.options method=trap
.param vdd = @VDD@
vdd          vdd      0        {vdd}

* bias
xbias        i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias
vcml_q       i_cml_q  0        0
vcml_fb      i_cml_fb 0        0
cw_i_cp      i_cp     0        35f

* reference and feedback through kit drivers. The second fb driver stands for
* the feedback divider's output stage, whose last inverter (2.5 um and 4 um)
* is close to buf_4's, so fb reaches the PFD with the loop's edge.
vref_src     ref_src  0        pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
vfb_src      fb_src   0        @FB@
xref_drive   ref_src  0 0 vdd vdd ref_in   sky130_fd_sc_hd__buf_2
xfb_drive    fb_src   0 0 vdd vdd fb_early sky130_fd_sc_hd__buf_2
xfb_stage    fb_early 0 0 vdd vdd fb       sky130_fd_sc_hd__buf_4
xref         ref_in   ref_buf  ref_half vdd 0 ref_buffer
cw_ref_half  ref_half 0        10f
cw_ref_buf   ref_buf  0        8f
cw_fb        fb       0        30f

* detector, pumps and filter. The PFD is held reset until 1 ns, so that the
* operating point never holds both flip-flops set against their own reset;
* from such a point ngspice at ff fell back to a transient start and dropped
* the deck's .ic.
ven_src      en_src   0        pwl(0 0 1n 0 1.1n {vdd})
xen_drive    en_src   0 0 vdd vdd pfd_en   sky130_fd_sc_hd__buf_2
xpfd         ref_buf fb pfd_en up upb dn dnb late vdd 0 pfd
cw_up        up       0        5f
cw_upb       upb      0        5f
cw_dn        dn       0        5f
cw_dnb       dnb      0        5f
xcp          up upb dn dnb i_cp 0 0 vdd vz vp vcm vdd 0 charge_pump
xlf          vz vp vcm @RP@ 0 i_cmp_lf vz_low vz_high vdd 0 loop_filter
}]
}

# ==============================================================================
# Level start
# ==============================================================================
# The gate charge of every switch edge moves each cascode level from its DC
# value (vcasp 0.10 V up and vcasn 0.10 V down at ss), and each level follows
# through its 2 pF hold over about ten periods. The skew deck therefore starts
# the levels through .ic at their final value while switching, found from a
# short run of the same front end with aligned edges at the first vz point.
# Each level's final value at the start phase is extrapolated from its last
# three cycles. That run steps up to 25 ps, which moves the levels it finds by
# under 0.5 mV against 10 ps at less than half the CPU time. A listed level
# node that the front end lacks fails the run.
#
# Between edges the settled levels leave the unit source 0.19 to 0.20 V at ss
# and 0.11 to 0.13 V at ff, about 20 mV less at the edges, and the sink 0.21
# to 0.22 V at ss and 0.15 to 0.16 V at ff.

set level_deck [front_end "pfd_cp levels    cascode levels while switching" \
                    "pulse(0 {vdd} 4n 100p 100p 3.9n 8n)" 0]
set level_vectors [lmap node $level_nodes {string cat v( $node )}]
append level_deck [string map [list @VZ@ [format %.4f $vz_low] @STOP@ [expr {$level_cycles * $period + 0.1e-9}] \
                                    @VECTORS@ [join $level_vectors " "]] {
vtail        i_tail   vdd      0
vcmp_vco     i_cmp_vco 0       0
vvz          vz       0        @VZ@
vvp          vp       vcm      0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @VECTORS@
tran 10p @STOP@ 0 25p
wrdata pfd_cp_levels.txt @VECTORS@
echo pfd_cp_levels_done
.endc
.end
}]
spice::run $settings pfd_cp_levels $level_deck

set table [edges::read_table [file join [dict get $settings dir] pfd_cp_levels.txt]]
set level_start {}
foreach node $level_nodes vector $level_vectors {
    if {![dict exists $table $vector]} {
        error "level node $node is missing from the front end"
    }
    set samples {}
    for {set cycle 0} {$cycle <= $level_cycles} {incr cycle} {
        lappend samples [pump::value_at [dict get $table time] [dict get $table $vector] [expr {$cycle * $period}]]
    }
    dict set level_start $node [pump::settled_level $samples]
}
set initial [join [dict values [dict map {node value} $level_start {format "v(%s)=%.5f" $node $value}]] " "]

# The skew deck holds vz through a source, so its current is the integral
# pump's charge, and ties vp to vcm through a second source. Cz stays in the
# filter but draws no current while vz is held. The step is held to 10 ps. At
# 20 ps the lock offset moved by up to 20 ps.

set skew_vectors [list v(ref_buf) v(fb) i(vvz) i(vvp) v(xcp.up_on) v(xcp.dn_on) v(xcp.dump_z) v(xcp.vcasp) v(xcp.vcasn) \
                      $up_device\[id\] $dn_device\[id\] $up_source\[id\] $dn_sink\[id\] \
                      v(xcp.xintegral.source) v(xcp.xintegral.sink)]
foreach vector $level_vectors {
    if {$vector ni $skew_vectors} {
        lappend skew_vectors $vector
    }
}
set deck [front_end "pfd_cp    PFD and pumps at held vz, three skews a point" [pwl $fb_points] 0]
append deck [string map [list @VZ@ [pwl $vz_wave] @STOP@ $stop @IC@ $initial @VECTORS@ [join $skew_vectors " "]] {
* the oscillator's tail, the divider's CML and its comparator bias unloaded
vtail        i_tail   vdd      0
vcmp_vco     i_cmp_vco 0       0

vvz          vz       0        @VZ@
vvp          vp       vcm      0

.ic @IC@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @VECTORS@
tran 10p @STOP@ 0 10p
wrdata pfd_cp.txt @VECTORS@
echo pfd_cp_done
.endc
.end
}]

# ==============================================================================
# Oscillator gains
# ==============================================================================
# The spur needs Kz and Kp at this corner, from the clock core in the middle
# band, while the skew deck runs beside it. A mismatch sample skips both.

set gain_band 8
if {$sample} {
    spice::run $settings pfd_cp $deck
} else {
    spice::start $settings [list pfd_cp $deck]
    set vcm [expr {$vdd / 2.0}]
    oscillator::settle_gates $settings [list $gain_band $vz_mid $vcm]
    set gain_points [list [list $gain_band [expr {$vz_mid - 0.1}] $vcm] [list $gain_band [expr {$vz_mid + 0.1}] $vcm] \
                          [list $gain_band $vz_mid [expr {$vcm - 0.05}]] [list $gain_band $vz_mid [expr {$vcm + 0.05}]]]
    lassign [oscillator::frequencies $settings gains $gain_points] z_low z_high p_low p_high
    set kz [expr {($z_high - $z_low) / 0.2}]
    set kp [expr {($p_high - $p_low) / 0.1}]
    set core [edges::read_table [file join [dict get $settings dir] gains_2.txt]]
    set tank_cm [edges::time_mean [dict get $core time] \
                     [lmap p [dict get $core v(tank_p)] n [dict get $core v(tank_n)] {expr {($p + $n) / 2.0}}] \
                     $oscillator::start $oscillator::stop]
    spice::run $settings pfd_cp $deck
}

# ==============================================================================
# Figures
# ==============================================================================

set table [edges::read_table [file join [dict get $settings dir] pfd_cp.txt]]
foreach {name vector} [list time time ref_buf v(ref_buf) fb v(fb) current i(vvz) proportional i(vvp) \
                            up_gate v(xcp.up_on) dn_gate v(xcp.dn_on) dump v(xcp.dump_z) \
                            up_level v(xcp.vcasp) dn_level v(xcp.vcasn) \
                            up_switch $up_device\[id\] dn_switch $dn_device\[id\] \
                            up_full $up_source\[id\] dn_full $dn_sink\[id\] \
                            source v(xcp.xintegral.source) sink v(xcp.xintegral.sink)] {
    if {![dict exists $table $vector]} {
        error "vector $vector is missing from the waveform file"
    }
    set wave($name) [dict get $table $vector]
}
set half [expr {$vdd / 2.0}]

# levels at the start as set
foreach node $level_nodes vector $level_vectors {
    if {![dict exists $table $vector]} {
        error "level node $node is missing from the skew deck"
    }
    set found [lindex [dict get $table $vector] 0]
    if {abs($found - [dict get $level_start $node]) > 1e-3} {
        error "level node $node starts at $found V, not at its start value [dict get $level_start $node] V"
    }
}

# per cycle: offset of fb from ref_buf and the integral pump's net charge
set cycle 0
foreach entry $plan {
    lassign $entry vz offset role
    lassign [window $cycle] start stop
    set reference [pump::edge_in $wave(time) $wave(ref_buf) $half $start $stop]
    set feedback [pump::edge_in $wave(time) $wave(fb) $half $start $stop]
    set measured($cycle) [expr {$feedback - $reference}]
    set charge($cycle) [pump::charge $wave(time) $wave(current) $start $stop]
    set proportional_charge($cycle) [pump::charge $wave(time) $wave(proportional) $start $stop]
    incr cycle
}

# lock offset at each vz point, and the switch charges of a cycle averaged
# over the three skews
set cycle 0
set aligned {}
foreach entry $plan {
    lassign $entry vz offset role
    if {$role eq "point"} {
        lassign [window $cycle] start stop
        lappend offsets($vz) $measured($cycle)
        lappend charges($vz) $charge($cycle)
        lappend proportional_charges($vz) $proportional_charge($cycle)
        lappend up_charges($vz) [expr {abs([pump::charge $wave(time) $wave(up_switch) $start $stop])}]
        lappend dn_charges($vz) [expr {abs([pump::charge $wave(time) $wave(dn_switch) $start $stop])}]
        if {$offset == 0} {
            dict set aligned $vz $cycle
        }
    }
    incr cycle
}
foreach vz $vz_points {
    set zero [pump::zero_offset $offsets($vz) $charges($vz)]
    set balance($vz) $zero
    puts [format "vz_v = %.3f" $vz]
    puts [format "phase_error_ps = %.2f" [expr {abs($zero) * 1e12}]]
    puts [format "phase_error_signed_ps = %.2f" [expr {$zero * 1e12}]]
    puts [format "charge_up_fc = %.3f" [expr {[edges::mean $up_charges($vz)] * 1e15}]]
    puts [format "charge_dn_fc = %.3f" [expr {[edges::mean $dn_charges($vz)] * 1e15}]]

    # The ratio is taken of the two means over the three skews, as printed.
    puts [format "charge_ratio = %.3f" [pump::ratio [edges::mean $dn_charges($vz)] [edges::mean $up_charges($vz)]]]

    # switch peaks in the aligned cycle, and the unit's source and sink
    # headroom between its edges
    lassign [window [dict get $aligned $vz]] start stop
    puts [format "peak_up_ua = %.1f" [expr {[pump::peak $wave(time) $wave(up_switch) $start $stop] * 1e6}]]
    puts [format "peak_dn_ua = %.1f" [expr {[pump::peak $wave(time) $wave(dn_switch) $start $stop] * 1e6}]]
    puts [format "source_vsd_mv = %.0f" [expr {($vdd - [pump::value_at $wave(time) $wave(source) $start]) * 1e3}]]
    puts [format "sink_vds_mv = %.0f" [expr {[pump::value_at $wave(time) $wave(sink) $start] * 1e3}]]

    # The proportional pump's own balance point, against the integral one's.
    # Apart, they leave vp off vcm in lock and a slow settling tail.
    set proportional_zero [pump::zero_offset $offsets($vz) $proportional_charges($vz)]
    puts [format "p_offset_ps = %.2f" [expr {($proportional_zero - $zero) * 1e12}]]
}

# Overlap of the integral switches' conduction, aligned edges at mid window.
# A switch conducts while it carries more than half of its unit's DC
# current, read from the source or sink at the window's start, when every
# switch is off and the unit's current goes to the dump.
set cycle [dict get $aligned $vz_mid]
lassign [window $cycle] start stop
set first [lsearch -sorted -real -bisect $wave(time) $start]
set overlap [pump::conduction_overlap $wave(time) $wave(up_switch) $wave(dn_switch) \
                 [lindex $wave(up_full) $first] [lindex $wave(dn_full) $first] $conducting $start $stop]
puts [format "overlap_ps = %.1f" [expr {$overlap * 1e12}]]

# how far each gate travels toward its on level in that cycle
set up_travel [pump::gate_travel $wave(time) $wave(up_gate) $vdd [lindex $wave(up_level) $first] $start $stop]
set dn_travel [pump::gate_travel $wave(time) $wave(dn_gate) 0.0 [lindex $wave(dn_level) $first] $start $stop]
puts [format "up_gate_travel_pct = %.1f" $up_travel]
puts [format "dn_gate_travel_pct = %.1f" $dn_travel]

# dump node with one switch on alone
set cycle 0
foreach entry $plan {
    lassign $entry vz offset role
    lassign [window $cycle] start stop
    if {$role in {dn_alone up_alone}} {
        set quiet [lindex $wave(dump) [lsearch -sorted -real -bisect $wave(time) $start]]
        lassign [pump::excursion $wave(time) $wave(dump) $quiet $start $stop] rise fall
        if {$role eq "dn_alone"} {
            puts [format "dump_rise_mv = %.1f" [expr {$rise * 1e3}]]
        } else {
            puts [format "dump_sag_mv = %.1f" [expr {$fall * 1e3}]]
        }
    }
    incr cycle
}

# ==============================================================================
# Reference spur
# ==============================================================================
# In lock vz and vp are free on the filter, loaded by the oscillator's
# varactors as in the loop (the vco cell with its tank held at the clock
# core's common mode, so its branches sit at their operating capacitance).
# fb keeps the balance offset found above at mid window, so the pumps deliver
# the charge they deliver in lock. The ripple is read over the last four
# cycles, at fref and at fref/2, which the divide-by-2 for ref_half leaves.

if {$sample} {
    puts [format "cpu_minutes = %.2f" [spice::cpu_minutes]]
    exit 0
}
set cycle [dict get $aligned $vz_mid]
set path_skew $measured($cycle)
set lock_offset [expr {$balance($vz_mid) - $path_skew}]
set lock_cycles 10
set lock_stop [expr {($lock_cycles + 0.5) * $period}]
set lock_points {0 0}
for {set cycle 0} {$cycle < $lock_cycles} {incr cycle} {
    set rise [expr {$cycle * $period + 4e-9 + $lock_offset}]
    lappend lock_points $rise 0 [expr {$rise + 100e-12}] $vdd \
                        [expr {$rise + 4.0e-9}] $vdd [expr {$rise + 4.1e-9}] 0
}
set band_bits [lmap bit {0 1 2 3} {expr {($gain_band >> $bit) & 1 ? "vdd" : "0"}}]
set tail_bits [lmap bit {0 1 2 3} {expr {(8 >> $bit) & 1 ? "vdd" : "0"}}]
set lock_deck [front_end "pfd_cp lock    ripple of vz and vp in lock" [pwl $lock_points] 2]
append lock_deck [string map [list @BAND@ [join $band_bits " "] @TAIL@ [join $tail_bits " "] \
                                   @CM@ [format %.4f $tank_cm] @VZ@ [format %.4f $vz_mid] @STOP@ $lock_stop] {
* varactor load: the vco cell at band 8 and tail code 8, its tank held
xvco         vz vp @BAND@ @TAIL@ 0 0 i_tail i_cmp_vco v_swing v_var
+            tank_p tank_n coil_ct swing_ok vdd 0 vco
vtank_p      tank_p   0        @CM@
vtank_n      tank_n   0        @CM@
vcoil_ct     coil_ct  0        @CM@
cw_swing_ok  swing_ok 0        5f

.ic v(vz)=@VZ@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vz) v(vp)
tran 10p @STOP@ 0 10p
wrdata pfd_cp_lock.txt v(vz) v(vp)
echo pfd_cp_lock_done
.endc
.end
}]
spice::run $settings pfd_cp_lock $lock_deck

set table [edges::read_table [file join [dict get $settings dir] pfd_cp_lock.txt]]
set vz_start [lindex [dict get $table v(vz)] 0]
if {abs($vz_start - $vz_mid) > 1e-3} {
    error "the lock deck starts vz at $vz_start V, not at its .ic of $vz_mid V"
}
set window_stop [expr {$lock_stop - $period / 2 + 2e-9}]
set window_start [expr {$window_stop - 4 * $period}]
set fref [expr {1.0 / $period}]
set frequencies [list $fref [expr {$fref / 2.0}]]
lassign [pump::phasors [dict get $table time] [dict get $table v(vz)] $window_start $window_stop $frequencies] vz_ref vz_half
lassign [pump::phasors [dict get $table time] [dict get $table v(vp)] $window_start $window_stop $frequencies] vp_ref vp_half

# The spur is read at the oscillator, 6 dB above its level at the 2 GHz clock.
puts [format "kz_mhz_v = %.1f" [expr {$kz / 1e6}]]
puts [format "kp_mhz_v = %.2f" [expr {$kp / 1e6}]]
puts [format "lock_offset_ps = %.2f" [expr {$balance($vz_mid) * 1e12}]]
foreach {name phasor} [list vz_ripple_uv $vz_ref vp_ripple_uv $vp_ref vz_half_uv $vz_half vp_half_uv $vp_half] {
    lassign $phasor re im
    puts [format "%s = %.2f" $name [expr {hypot($re, $im) * 1e6}]]
}
puts [format "spur_dbc = %.2f" [pump::spur_dbc [list $vz_ref $vp_ref] [list $kz $kp] $fref]]
puts [format "spur_half_dbc = %.2f" [pump::spur_dbc [list $vz_half $vp_half] [list $kz $kp] [expr {$fref / 2.0}]]]
puts [format "cpu_minutes = %.2f" [spice::cpu_minutes]]
