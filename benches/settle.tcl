# ------------------------------------------------------------------------------
# settle.tcl    varactor gate fast-settle and its release
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib edges.tcl]
source [file join $here lib spice.tcl]
source [file join $here lib oscillator.tcl]

set settings [spice::environment]
set vcm      [expr {[dict get $settings vdd] / 2.0}]
set band     8

# The clock core starts with var_settle high, as during calibration, and the
# switches are released once the gates have settled.
set settle [oscillator::settle_run $settings settle [list $band $vcm $vcm]]

puts [format "settle_ns = %.0f" [expr {[dict get $settle settle_time] * 1e9}]]
puts [format "release_step_mhz = %.2f" [expr {[dict get $settle step] / 1e6}]]
puts [format "release_drift_mhz = %.2f" [expr {[dict get $settle drift] / 1e6}]]
puts [format "gate_offset_mv = %.2f" [expr {[dict get $settle gate_offset] * 1e3}]]
puts [format "swing_on_v = %.3f" [dict get $settle amplitude_on]]
puts [format "swing_off_v = %.3f" [dict get $settle amplitude_off]]
puts [format "cpu_minutes = %.1f" [spice::cpu_minutes]]
