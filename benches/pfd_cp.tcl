# ------------------------------------------------------------------------------
# pfd_cp.tcl    static phase error, overlap and integral pump charge
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib pump.tcl]

set settings [spice::environment]
set vdd      [dict get $settings vdd]
set period   8e-9
set skew     50e-12
set apart    1.5e-9
set up_device  @m.xcp.xintegral.xup_out.msky130_fd_pr__pfet_01v8
set dn_device  @m.xcp.xintegral.xdn_out.msky130_fd_pr__nfet_01v8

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
# and the dump node shows its excursion.

set plan {}
foreach vz $vz_points {
    lappend plan [list $vz 0 settle]
    foreach offset [list [expr {-$skew}] 0 $skew] {
        lappend plan [list $vz $offset point]
    }
    if {$vz == $vz_mid} {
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
# Deck
# ==============================================================================
# The pumps see vz through a source, so its current is the integral pump's
# charge. vp is tied to vcm through a second source. Cz stays in the loop
# filter but draws no current while vz is held.

# The top level is not included, so the bench needs no clock core.
set deck [join [list "* pfd_cp    PFD and pumps at held vz, three skews a point" \
                     ".include \"[dict get $settings header]\"" \
                     ".include \"[dict get $settings netlist]\"" \
                     ".options method=trap"] "\n"]
append deck "\n" [string map [list @VDD@ $vdd @FB@ [pwl $fb_points] @VZ@ [pwl $vz_wave] \
                                   @STOP@ $stop @UPDEV@ $up_device @DNDEV@ $dn_device] {
.param vdd = @VDD@
vdd          vdd      0        {vdd}

* bias and its unused outputs
xbias        i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias
vtail        i_tail   vdd      0
vcml_q       i_cml_q  0        0
vcml_fb      i_cml_fb 0        0
vcmp_vco     i_cmp_vco 0       0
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

* detector, pumps and filter with the top level's wire loads
xpfd         ref_buf fb vdd up upb dn dnb late vdd 0 pfd
cw_up        up       0        5f
cw_upb       upb      0        5f
cw_dn        dn       0        5f
cw_dnb       dnb      0        5f
xcp          up upb dn dnb i_cp 0 0 vdd vz vp vcm vdd 0 charge_pump
xlf          vz vp vcm 0 0 0 0 i_cmp_lf vz_low vz_high vdd 0 loop_filter
vvz          vz       0        @VZ@
vvp          vp       vcm      0

* The step is held to 10 ps. At 20 ps the lock offset moved by up to 20 ps.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_buf) v(fb) i(vvz) i(vvp) v(xcp.up_on) v(xcp.dn_on) v(xcp.dump_z) v(xcp.vcasp) v(xcp.vcasn) @UPDEV@[id] @DNDEV@[id]
tran 10p @STOP@ 0 10p
wrdata pfd_cp.txt v(ref_buf) v(fb) i(vvz) i(vvp) v(xcp.up_on) v(xcp.dn_on) v(xcp.dump_z) v(xcp.vcasp) v(xcp.vcasn) @UPDEV@[id] @DNDEV@[id]
echo pfd_cp_done
.endc
.end
}]

spice::run $settings pfd_cp $deck

# ==============================================================================
# Figures
# ==============================================================================

set table [edges::read_table [file join [dict get $settings dir] pfd_cp.txt]]
foreach {name vector} [list time time ref_buf v(ref_buf) fb v(fb) current i(vvz) proportional i(vvp) \
                            up_gate v(xcp.up_on) dn_gate v(xcp.dn_on) dump v(xcp.dump_z) \
                            up_level v(xcp.vcasp) dn_level v(xcp.vcasn) \
                            up_switch $up_device\[id\] dn_switch $dn_device\[id\]] {
    if {![dict exists $table $vector]} {
        error "vector $vector is missing from the waveform file"
    }
    set wave($name) [dict get $table $vector]
}
set half [expr {$vdd / 2.0}]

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
    puts [format "vz_v = %.3f" $vz]
    puts [format "phase_error_ps = %.2f" [expr {abs($zero) * 1e12}]]
    puts [format "phase_error_signed_ps = %.2f" [expr {$zero * 1e12}]]
    puts [format "charge_up_fc = %.3f" [expr {[edges::mean $up_charges($vz)] * 1e15}]]
    puts [format "charge_dn_fc = %.3f" [expr {[edges::mean $dn_charges($vz)] * 1e15}]]

    # The proportional pump's own balance point, against the integral one's.
    # Apart, they leave vp off vcm in lock and a slow settling tail.
    set proportional_zero [pump::zero_offset $offsets($vz) $proportional_charges($vz)]
    puts [format "p_offset_ps = %.2f" [expr {($proportional_zero - $zero) * 1e12}]]
}

# overlap at the integral switch gates, aligned edges at mid window
set cycle [dict get $aligned $vz_mid]
lassign [window $cycle] start stop
# Each gate's threshold is the middle of its own swing, between the rail and
# its cascode level at the window's start.
set first [lsearch -sorted -real -bisect $wave(time) $start]
set up_threshold [expr {($vdd + [lindex $wave(up_level) $first]) / 2.0}]
set dn_threshold [expr {[lindex $wave(dn_level) $first] / 2.0}]
set overlap [pump::overlap $wave(time) $wave(up_gate) $wave(dn_gate) $up_threshold $dn_threshold $start $stop]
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

