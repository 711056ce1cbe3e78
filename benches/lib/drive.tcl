# ------------------------------------------------------------------------------
# drive.tcl    tank swings that drive the phase generator in its own benches
# ------------------------------------------------------------------------------
# The quadrature and duty benches drive the phase generator from sources in
# place of the tank, at the least swing that the tail trim can leave and at
# the top swing of tail code 15 in band 0. Both swings come from runs of the
# clock core and of the swing detector, as in the loop.

source [file join [file dirname [file normalize [info script]]] oscillator.tcl]

namespace eval drive {
    # coil quality factor at each corner of the loop's configuration
    variable coil_q_at {tt 11 ss 10 ff 12}

    # drive of the divider runs: tank frequency, fixed step, the time from
    # which the waveforms are written and the time from which edges count
    variable frequency    4.0e9
    variable step         2.5e-12
    variable record_from  11e-9
    variable measure_from 12e-9

    # clock-core run for the top swing
    variable top_band     0
    variable top_code     15
    variable core_stop    4.0e-9
    variable core_step    5e-12
    variable core_windows {{2.5e-9 3.25e-9} {3.25e-9 4.0e-9}}
    variable core_settled 0.02

    # detector threshold, to 0.1 mV
    variable bracket_low     0.6
    variable bracket_high_below_vdd 0.4
    variable bisection_steps 13

    variable borrowed {}
    variable extra_param {}
}

# ==============================================================================
# Cells from blocks/
# ==============================================================================
# A configuration of the phase generator alone gives a netlist without the
# oscillator, coil, feedback divider and bias, and a header without coil_q.
# The decks then take those cells from their schematics, and coil_q at the
# corner as the loop's configuration sets it, so that the swings are derived
# as in the loop.

proc drive::setup {settings} {
    variable coil_q_at
    variable borrowed
    variable extra_param
    set channel [open [dict get $settings netlist] r]
    set netlist [read $channel]
    close $channel
    set borrowed {}
    foreach block {vco coil feedback_divider bias} {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$block\\s" $netlist]} {
            lappend borrowed [file join blocks $block.spice]
        }
    }
    set extra_param {}
    if {![info exists ::env(SIGNOFF_COIL_Q)] || $::env(SIGNOFF_COIL_Q) eq {}} {
        if {![dict exists $coil_q_at [dict get $settings corner]]} {
            error "no coil_q for corner [dict get $settings corner]"
        }
        set extra_param ".param coil_q=[dict get $coil_q_at [dict get $settings corner]]"
    }
}

proc drive::head {settings title} {
    variable borrowed
    variable extra_param
    return [string trimright [join [list [spice::preamble $settings $title {} $borrowed] $extra_param] "\n"]]
}

# ==============================================================================
# Bias
# ==============================================================================
# Each deck holds the bias block with the top level's wire loads on the lines
# it uses, and a diode load on every output that feeds no block in the deck.
# v_swing gets one too where the oscillator is absent, so that the deck holds
# whether the bias block gives it as a ladder tap or as a current.

proc drive::bias_lines {unused} {
    set lines [list "xbias    i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias"]
    foreach net {i_cml_q i_cml_fb i_cmp_vco v_swing v_var v_clk} {
        if {$net ni $unused} {
            lappend lines [format "%-13s %-10s 0  35f" cw_$net $net]
        }
    }
    foreach net $unused {
        if {$net eq "i_tail"} {
            set device "vdd vdd sky130_fd_pr__pfet_01v8"
        } else {
            set device "0   0   sky130_fd_pr__nfet_01v8"
        }
        lappend lines [format "%-13s %-10s %-10s %s w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" xld_$net $net $net $device]
    }
    return [join $lines "\n"]
}

# ==============================================================================
# Swings
# ==============================================================================
# Returns a dict of least_peak, common_mode, low (the least swing) and top.
#
# Top swing: tail code 15 in band 0, the band of the largest swing, on the
# clock core with both dividers and their wires. The amplitude must agree in
# two windows, or the run has not settled.
#
# Least swing: the tail trim stops at the first code whose swing lifts the
# detector's hold above v_swing. A follower that conducts only near the peak
# needs more than its bleed current there, so the DC level of one tank node at
# which swing_ok flips, with the other node low, is the least peak that can
# pass. Each side is found by bisection, and the lower side is kept, because
# hold follows the larger of the two peaks. The centre tap is held at the
# tank's common mode of the top swing, for a threshold that is referred to it.
# The bisection solves one operating point a step. A DC sweep of the same deck
# fell back to gmin stepping at every point in some samples at tt and ff (40
# to 110 s for the deck), with or without a shunt on every node.

proc drive::swings {settings prefix} {
    variable top_band
    variable top_code
    variable core_stop
    variable core_step
    variable core_windows
    variable core_settled
    variable bracket_low
    variable bracket_high_below_vdd
    variable bisection_steps
    set vdd [dict get $settings vdd]
    set half [expr {$vdd / 2.0}]
    set bracket_high [expr {$vdd - $bracket_high_below_vdd}]

    set deck [join [list [head $settings "$prefix: clock core at the top tail code"] "[oscillator::supplies]
[bias_lines {i_cp i_cmp_lf}]
xcore    mid mid [join [lmap bit {0 1 2 3} {expr {($top_band >> $bit) & 1 ? "ctl_hi" : "ctl_lo"}}]]
+        [join [lmap bit {0 1 2 3} {expr {($top_code >> $bit) & 1 ? "ctl_hi" : "ctl_lo"}}]] ctl_lo ctl_lo
+        i_tail i_cmp_vco v_swing v_var i_cml_q i_cml_fb v_clk
+        tank_p tank_n swing_ok fb tap clk0 clk90 clk180 clk270 vdd 0 clock_core
vmid     mid     0  [format %.4f $half]
cl_fb    fb      0  30f
cl_swing swing_ok 0 5f
.ic v(tank_p)=0.7 v(tank_n)=0.6
.save v(tank_p) v(tank_n)
.control
set num_threads=1
tran $core_step $core_stop 0 $core_step
let difference = v(tank_p) - v(tank_n)
let common = (v(tank_p) + v(tank_n)) / 2"] "\n"]
    set index 0
    foreach window $core_windows {
        lassign $window from to
        append deck "\n" "meas tran high$index max difference from=$from to=$to" \
                    "\n" "meas tran low$index min difference from=$from to=$to"
        incr index
    }
    lassign [lindex $core_windows end] from to
    append deck "\nmeas tran common_mode avg common from=$from to=$to\necho ${prefix}_core_done\n.endc\n.end\n"
    set output [spice::run $settings ${prefix}_core $deck]

    set amplitudes {}
    for {set index 0} {$index < [llength $core_windows]} {incr index} {
        lappend amplitudes [expr {([spice::value $output high$index] - [spice::value $output low$index]) / 4.0}]
    }
    lassign $amplitudes early late
    if {$late <= 0 || abs($late - $early) > $core_settled * $late} {
        error [format "tank amplitude %.4f V then %.4f V, not settled at tail code %d" $early $late $top_code]
    }
    set top_swing $late
    set common_mode [spice::value $output common_mode]

    set deck [join [list [head $settings "$prefix: detector threshold"] "
vsup     vdd     0  {vdd}
[bias_lines {i_cp i_cml_q i_cml_fb i_cmp_lf}]
xvco     mid mid 0 0 0 0 0 0 0 0 0 0 i_tail i_cmp_vco v_swing v_var tank_p tank_n coil_ct swing_ok vdd 0 vco
vmid     mid     0  [format %.4f $half]
vtank_p  tank_p  0  0.3
vtank_n  tank_n  0  0.3
vcentre  coil_ct 0  [format %.4f $common_mode]
cl_swing swing_ok 0 5f
.control
set num_threads=1"] "\n"]
    foreach side {p n} {
        append deck "\n" [string map [list @SIDE@ $side @HALF@ $half @LOW@ $bracket_low @HIGH@ $bracket_high \
                                          @STEPS@ $bisection_steps] {
* bracket, then bisection on tank_@SIDE@
alter vtank_@SIDE@ dc = @LOW@
op
let below_@SIDE@ = v(swing_ok)
print below_@SIDE@
destroy all
alter vtank_@SIDE@ dc = @HIGH@
op
let above_@SIDE@ = v(swing_ok)
print above_@SIDE@
destroy all
setplot const
let low = @LOW@
let high = @HIGH@
repeat @STEPS@
  setplot const
  let middle = (low + high) / 2
  alter vtank_@SIDE@ dc = $&middle
  op
  if v(swing_ok) > @HALF@
    setplot const
    let high = middle
  else
    setplot const
    let low = middle
  end
  destroy all
end
setplot const
let peak_@SIDE@ = (low + high) / 2
print peak_@SIDE@
alter vtank_@SIDE@ dc = 0.3}]
    }
    append deck "\necho ${prefix}_threshold_done\n.endc\n.end\n"
    set output [spice::run $settings ${prefix}_threshold $deck]
    foreach side {p n} {
        if {[spice::value $output below_$side] >= $half || [spice::value $output above_$side] <= $half} {
            error "swing_ok does not flip between $bracket_low V and $bracket_high V on tank_$side"
        }
    }
    set least_peak [expr {min([spice::value $output peak_p], [spice::value $output peak_n])}]

    # The tank's common mode rises with the tail code, so the top code's
    # common mode leaves the least amplitude for the least peak.
    set low_swing [expr {$least_peak - $common_mode}]
    if {$low_swing <= 0 || $low_swing >= $top_swing} {
        error [format "least peak %.4f V and common mode %.4f V leave no swing below the top one" $least_peak $common_mode]
    }
    return [dict create least_peak $least_peak common_mode $common_mode low $low_swing top $top_swing]
}

# ==============================================================================
# Divider deck
# ==============================================================================
# The tank nodes are driven by sources through the wires that join the tank
# to the phase generator in the clock core. Each phase drives its own spine,
# and the block has a supply of its own for its current. extra holds more
# element lines, saves names the vectors kept.

proc drive::divider_lines {settings title common_mode swing frequency extra saves} {
    return [list [head $settings $title] "
vsup     vdd     0  {vdd}
vquad    vquad   0  {vdd}
[bias_lines {i_cp i_tail i_cml_fb i_cmp_lf i_cmp_vco v_swing}]

vtank_p  tank_p  0  sin([format %.5f $common_mode] [format %.5f $swing] $frequency 0 0 0)
vtank_n  tank_n  0  sin([format %.5f $common_mode] [format %.5f $swing] $frequency 0 0 180)
rw_tank_qp  tank_p    tank_q_p  1.5
rw_tank_qn  tank_n    tank_q_n  1.5
cw_tank_qp  tank_q_p  0         9f
cw_tank_qn  tank_q_n  0         9f

xquad    tank_q_p tank_q_n i_cml_q v_clk clk0 clk90 clk180 clk270 vquad 0 phase_generator
xspine0   clk0    0 lane_spine
xspine90  clk90   0 lane_spine
xspine180 clk180  0 lane_spine
xspine270 clk270  0 lane_spine
$extra
.save [join $saves]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"]
}
