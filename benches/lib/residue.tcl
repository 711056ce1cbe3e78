# ------------------------------------------------------------------------------
# residue.tcl    varactor charge residue against a linear control
# ------------------------------------------------------------------------------
# Two Z varactors, coupled and biased as in the oscillator, swing under an
# ideal 4 GHz tank while vz floats on a held capacitor. A linear capacitor of
# about the branch's mean value stands beside them as a control with its own
# held node. Any net drift of vz that the control does not show is charge that
# the simulator loses on the varactors' Newton residue, so the deck is run at
# several tolerances and steps and the drift is read as a current.

namespace eval residue {
    variable hold      100e-12
    variable stop      300e-9
    variable window    {{100e-9 120e-9} {280e-9 300e-9}}
    variable tank_cm   0.70
    variable tank_peak 0.42
    variable frequency 4e9
    variable control_c 1.0e-12
}

# ==============================================================================
# Deck
# ==============================================================================
# Every case of a list is one transient of one ngspice run; options are set
# before each and put back to ngspice's defaults after it, so that the cases
# do not inherit one another's tolerance.

proc residue::deck {settings name vz cases} {
    variable hold
    variable stop
    variable window
    variable tank_cm
    variable tank_peak
    variable frequency
    variable control_c
    lassign $window early late
    set lines [list [spice::preamble $settings "varactor charge residue"] "
vsup     vdd      0  {vdd}
vtank_p  tank_p   0  sin($tank_cm $tank_peak $frequency)
vtank_n  tank_n   0  sin($tank_cm [expr {-$tank_peak}] $frequency)

* v_var from the bias block, held onto var_filt
xbias    i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias
xld_cp   i_cp     i_cp     0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
evar     var_filt 0 v_var 0 1

* Z branch as drawn in the oscillator
xc_z_p   tank_p   zg_p   sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xm_z_p   vz       zg_p   vz  vz  sky130_fd_pr__pfet_01v8 w=9.1 l=0.5 m=24 ad=2.639 as=2.639 pd=18.78 ps=18.78
xr_z_p   zg_p     var_filt 0 sky130_fd_pr__res_high_po w=0.35 l=9.6
xc_z_n   tank_n   zg_n   sky130_fd_pr__cap_mim_m3_1 w=51 l=51
xm_z_n   vz       zg_n   vz  vz  sky130_fd_pr__pfet_01v8 w=9.1 l=0.5 m=24 ad=2.639 as=2.639 pd=18.78 ps=18.78
xr_z_n   zg_n     var_filt 0 sky130_fd_pr__res_high_po w=0.35 l=9.6
chold    vz       0  $hold

* linear control
xc_c_p   tank_p   cg_p   sky130_fd_pr__cap_mim_m3_1 w=51 l=51
clin_p   vc       cg_p   $control_c
xr_c_p   cg_p     var_filt 0 sky130_fd_pr__res_high_po w=0.35 l=9.6
xc_c_n   tank_n   cg_n   sky130_fd_pr__cap_mim_m3_1 w=51 l=51
clin_n   vc       cg_n   $control_c
xr_c_n   cg_n     var_filt 0 sky130_fd_pr__res_high_po w=0.35 l=9.6
chold_c  vc       0  $hold

.ic v(vz)=$vz v(vc)=$vz
.control
set num_threads=1"]
    set index 0
    foreach case $cases {
        lassign $case step options
        if {$options ne {}} {
            lappend lines "option $options"
        }
        lappend lines "tran $step $stop 0 $step" \
            "meas tran vz_early avg v(vz) from=[lindex $early 0] to=[lindex $early 1]" \
            "meas tran vz_late avg v(vz) from=[lindex $late 0] to=[lindex $late 1]" \
            "meas tran vc_early avg v(vc) from=[lindex $early 0] to=[lindex $early 1]" \
            "meas tran vc_late avg v(vc) from=[lindex $late 0] to=[lindex $late 1]" \
            "meas tran gate_mean avg v(zg_p) from=[lindex $late 0] to=[lindex $late 1]" \
            "meas tran bias_mean avg v(var_filt) from=[lindex $late 0] to=[lindex $late 1]" \
            "let vz_drop = (vz_early - vz_late) * 1e6" \
            "let vc_drop = (vc_early - vc_late) * 1e6" \
            "let gate_offset = (gate_mean - bias_mean) * 1e3" \
            "echo residue_case $index \$&vz_drop \$&vc_drop \$&gate_offset" \
            "rusage time" \
            "destroy all" \
            "option reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7"
        incr index
    }
    lappend lines "echo ${name}_done" ".endc" ".end"
    return [join $lines "\n"]
}

# ==============================================================================
# Reading
# ==============================================================================
# Each echoed case gives the fall of vz's and the control's means from an
# early to a late window, in uV, and the gate's mean above var_filt in mV.
# ngspice echoes six digits, so the falls are scaled before they are echoed.
# The charge lost from the held capacitor over the time between the windows'
# centres is read as a current out of vz, positive for a loss.

proc residue::cases {output count} {
    variable hold
    variable window
    lassign $window early late
    set span [expr {([lindex $late 0] + [lindex $late 1] - [lindex $early 0] - [lindex $early 1]) / 2.0}]
    set result {}
    set seen {}
    foreach {line index vz_drop vc_drop gate} \
        [regexp -all -inline -line {^residue_case\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $output] {
        foreach value [list $vz_drop $vc_drop $gate] {
            if {![string is double -strict $value]} {
                error "residue case $index holds '$value', not a number"
            }
        }
        if {![string is integer -strict $index] || $index in $seen} {
            error "residue case '$index' is not a new case number"
        }
        lappend seen $index
        dict set result $index [dict create \
            loss [expr {$hold * $vz_drop * 1e-6 / $span}] \
            control [expr {$hold * $vc_drop * 1e-6 / $span}] \
            gate_offset [expr {$gate * 1e-3}]]
    }
    if {[llength $seen] != $count} {
        error "the residue deck reported [llength $seen] of $count cases"
    }
    return [lmap index [lsort -integer $seen] {dict get $result $index}]
}

# Static phase error that a current out of vz sets, through the integral pump
# of icp that must return it once a reference period.
proc residue::error_ps {current icp period} {
    if {$icp <= 0} {
        error "pump current $icp is not positive"
    }
    return [expr {$current * $period / $icp * 1e12}]
}
