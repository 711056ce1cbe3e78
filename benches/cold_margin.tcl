# ------------------------------------------------------------------------------
# cold_margin.tcl    feedback divider's margin on the cold tank swing
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib cold.tcl]

# The coarse bracket's amplitudes are each side's, up to 1.0 V, so up to
# 2.0 V of differential peak.
namespace eval cold_margin {
    variable coarse_amplitudes {0.04 0.08 0.14 0.20 0.36 0.52 0.68 0.84 1.00}
    variable resolution        0.005
}

# ==============================================================================
# Corners
# ==============================================================================

set hot [spice::environment]
set vdd [dict get $hot vdd]
set vcm [expr {$vdd / 2.0}]
set window [list [expr {0.40 * $vdd / 1.8}] $vcm [expr {1.30 * $vdd / 1.8}]]
set cold [cold::settings $hot $cold::temperature]

# ==============================================================================
# Tail trim at the corner's temperature
# ==============================================================================

set threshold [oscillator::tail_threshold $hot $cold::band]
set kept [cold::kept_code $threshold [dict get $hot temp]]

# ==============================================================================
# Cold swing on the kept code
# ==============================================================================
# Bottom, middle and top of the vz window. The divider runs take the middle
# run's common mode.

set oscillator::tail_code $kept
oscillator::settle_gates $cold [list $cold::band $vcm $vcm]
set core [cold::core_runs $cold cold_core $kept [lmap vz $window {list $cold::band $vz $vcm}]]
set cold_swing [tcl::mathfunc::min {*}[lmap run $core {dict get $run swing}]]
set cold_common [dict get [lindex $core 1] common]

# ==============================================================================
# Least dividing swing of the feedback divider
# ==============================================================================
# The divider alone on ideal tank sources. Each frequency's coarse bracket is
# one deck. Each bisection step is a deck of its own, because its amplitude
# rests on the last run's waveform; a deck loads in about a second against
# about 3 s a run. The two frequencies run side by side.

set searches [dict create]
set pending {}
foreach frequency $cold::drive_frequencies {
    set label [format %.0f [expr {$frequency / 1e6}]]
    dict set searches $label [dict create frequency $frequency results {} step 0]
    lappend pending $label $cold_margin::coarse_amplitudes
}
while {$pending ne {}} {
    set jobs {}
    foreach {label amplitudes} $pending {
        set name fb_${label}_[dict get $searches $label step]
        set frequency [dict get $searches $label frequency]
        lappend jobs $label $name $amplitudes \
            [cold::divider_deck $cold $name $cold_common $frequency $amplitudes feedback]
    }
    set started {}
    foreach {label name amplitudes text} [lrange $jobs 4 end] {
        lappend started $name $text
    }
    spice::start $cold $started
    set pending {}
    foreach {label name amplitudes text} $jobs {
        set frequency [dict get $searches $label frequency]
        set results [dict get $searches $label results]
        lappend results {*}[cold::divider_runs $cold $name $cold_common $frequency $amplitudes feedback]
        dict set searches $label results $results
        dict set searches $label step [expr {[dict get $searches $label step] + 1}]
        set next [cold::next_amplitude $results $cold_margin::resolution]
        if {$next ne {}} {
            lappend pending $label [list $next]
        }
    }
}

# ==============================================================================
# Figures
# ==============================================================================
# Swings are differential peaks. A divider that divides at no amplitude tried
# leaves the margin as a bound from the largest amplitude, which lies above
# the true margin.

set peaks {}
set notes {}
puts [format "kept_code = %d" $kept]
foreach run $core {
    lassign [dict get $run point] band vz vp
    puts [format "cold_swing_vz%d_v = %.4f" [expr {round($vz * 1e3)}] [dict get $run swing]]
}
puts [format "cold_swing_v = %.4f" $cold_swing]
dict for {label search} $searches {
    set results [dict get $search results]
    lassign [cold::least_peak $results] peak bound
    lappend peaks [list $peak $bound]
    if {$bound} {
        lappend notes [format "the feedback divider divides at no amplitude up to %.2f V a side at %s MHz" \
                           [expr {$peak / 2.0}] $label]
    } else {
        puts [format "fb_least_%s_v = %.4f" $label $peak]
        if {$peak == 2.0 * [tcl::mathfunc::min {*}[lmap result $results {lindex $result 0}]]} {
            lappend notes "the feedback divider divides at the least amplitude tried at $label MHz"
        }
    }
}
lassign [cold::margin $cold_swing $peaks] margin bound
puts [format "margin_pct = %.2f" $margin]
if {$bound} {
    lappend notes "margin_pct is a bound from the largest amplitude tried; the true margin lies below it"
}
foreach note $notes {
    puts "note: $note"
}
puts [format "cpu_minutes = %.2f" [spice::cpu_minutes]]
