# ------------------------------------------------------------------------------
# vco.tcl    oscillator bands, branch gains and midpoint on the loaded tank
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib edges.tcl]
source [file join $here lib spice.tcl]
source [file join $here lib bands.tcl]
source [file join $here lib oscillator.tcl]

set settings [spice::environment]
set vdd      [dict get $settings vdd]
set vcm      [expr {$vdd / 2.0}]
set window   {0.40 1.30}
set centre   4.0e9
set gain_band 8

# ==============================================================================
# Points
# ==============================================================================
# Every band at both ends of the vz window; vz and vp 0.1 V about vcm for the
# branch gains, and a vp sweep for the P branch's midpoint, in the middle band.

set points {}
for {set band 0} {$band < 16} {incr band} {
    foreach vz $window {
        lappend points [list $band $vz $vcm]
    }
}
set kz_points [list [list $gain_band [expr {$vcm - 0.1}] $vcm] [list $gain_band [expr {$vcm + 0.1}] $vcm]]
set vp_values {}
for {set index -2} {$index <= 2} {incr index} {
    lappend vp_values [expr {$vcm + 0.2 * $index}]
}
set vp_points [lmap vp $vp_values {list $gain_band $vcm $vp}]
set kp_points [list [list $gain_band $vcm [expr {$vcm - 0.05}]] [list $gain_band $vcm [expr {$vcm + 0.05}]]]

# The points run in two decks side by side, so that the bench is not the
# last of the first runs to end.
oscillator::settle_gates $settings [list $gain_band $vcm $vcm]
set frequencies [oscillator::frequencies $settings vco [concat $points $kz_points $kp_points $vp_points] {} 2]

# ==============================================================================
# Figures
# ==============================================================================

set edge_frequencies [lrange $frequencies 0 31]
set band_pairs {}
foreach {low high} $edge_frequencies {
    lappend band_pairs [list $low $high]
}
lassign [lrange $frequencies 32 33] kz_low kz_high
lassign [lrange $frequencies 34 35] kp_low kp_high
set vp_frequencies [lrange $frequencies 36 end]

lassign [bands::coverage $band_pairs $centre] cover_low cover_high
set overlap [bands::overlap_min $band_pairs]
set span [bands::span_min $band_pairs]
set kz [expr {($kz_high - $kz_low) / 0.2}]
set kp [expr {($kp_high - $kp_low) / 0.1}]
set midpoint [bands::steepest $vp_values $vp_frequencies]

set tuning [open [file join [dict get $settings dir] tuning.txt] w]
puts $tuning "# band vz_v freq_ghz"
set band 0
foreach pair $band_pairs {
    foreach vz $window frequency $pair {
        puts $tuning [format "%d %.3f %.5f" $band $vz [expr {$frequency / 1e9}]]
    }
    puts $tuning ""
    incr band
}
close $tuning

puts [format "cover_low_ghz = %.4f" [expr {$cover_low / 1e9}]]
puts [format "cover_high_ghz = %.4f" [expr {$cover_high / 1e9}]]
puts [format "overlap_min_mhz = %.1f" [expr {$overlap / 1e6}]]
puts [format "z_span_mhz = %.1f" [expr {$span / 1e6}]]
puts [format "kz_mhz_v = %.1f" [expr {$kz / 1e6}]]
puts [format "kp_mhz_v = %.2f" [expr {$kp / 1e6}]]
puts [format "midpoint_v = %.3f" $midpoint]
puts [format "gate_offset_mv = %.1f" [expr {$oscillator::gate_offset * 1e3}]]
puts [format "var_bias_v = %.4f" [dict get $oscillator::gate_start var_filt]]
puts [format "band0_high_ghz = %.4f" [expr {[lindex $band_pairs 0 1] / 1e9}]]
puts [format "band15_low_ghz = %.4f" [expr {[lindex $band_pairs 15 0] / 1e9}]]
puts [format "cpu_minutes = %.2f" [spice::cpu_minutes]]
