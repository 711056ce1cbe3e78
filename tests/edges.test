# ------------------------------------------------------------------------------
# edges.test    tests of edge, phase error and power figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib edges.tcl]
set cases [file join $root tests cases]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# ==============================================================================
# Waveform table
# ==============================================================================

test read_table-good {columns by name} -body {
    set table [edges::read_table [file join $cases wave_good.txt]]
    list [dict get $table time] [dict get $table v(fb)]
} -result {{0 1e-09 2e-09} {0.1 1.7 0.2}}

test read_table-missing {missing file fails} -body {
    edges::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*missing*}

test read_table-short {short row fails} -body {
    edges::read_table [file join $cases wave_short_row.txt]
} -returnCodes error -match glob -result {*line 3: 2 fields, expected 3*}

test read_table-garbled {text in a number field fails} -body {
    edges::read_table [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

# ==============================================================================
# Rising crossings
# ==============================================================================

test rising-only-up {falling crossings are not edges} -body {
    edges::rising {0 1 2 3 4} {0 1 0 1 0} 0.5
} -result {0.5 2.5}

test rising-interpolates {threshold at a quarter of the step} -body {
    edges::rising {0 4} {0 2} 0.5
} -result {1.0}

proc sine {frequency phase stop} {
    set times {}
    set values {}
    for {set k 0} {$k * 1e-12 <= $stop} {incr k} {
        lappend times [expr {$k * 1e-12}]
        lappend values [expr {sin(2.0 * acos(-1.0) * $frequency * $k * 1e-12 + $phase)}]
    }
    return [list $times $values]
}

test frequency-known {a 4.1 GHz sine read after 5 ns} -body {
    lassign [sine 4.1e9 0.3 20e-9] times values
    expr {abs([edges::frequency $times $values 5e-9] / 4.1e9 - 1.0) < 1e-5}
} -result 1

test frequency-inverted {the same sine inverted gives the same frequency} -body {
    lassign [sine 4.1e9 0.3 20e-9] times values
    set inverted [lmap value $values {expr {-$value}}]
    expr {abs([edges::frequency $times $inverted 5e-9] / 4.1e9 - 1.0) < 1e-5}
} -result 1

test frequency-short {fewer than ten cycles after the start fail} -body {
    lassign [sine 4.1e9 0.3 6e-9] times values
    edges::frequency $times $values 5e-9
} -returnCodes error -match glob -result {*fewer than 10}

test rising-length {unequal lists fail} -body {
    edges::rising {0 1 2} {0 1} 0.5
} -returnCodes error -result {time and value lists differ in length}

# ==============================================================================
# Phase error
# ==============================================================================
# An edge train with a 30 ps offset that grows by 0.5 ps a cycle: the last 20
# cycles (80 to 99) have a mean of 74.75 ps, and their two halves differ by 5 ps.

proc edge_train {offset growth count} {
    set reference {}
    set feedback {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend reference [expr {$cycle * 8e-9}]
        lappend feedback [expr {$cycle * 8e-9 + $offset + $growth * $cycle}]
    }
    list $reference $feedback
}

test phase-late-positive {late feedback reads positive} -body {
    lassign [edge_train 300e-12 0 10] reference feedback
    set errors [edges::phase_errors $reference $feedback]
    expr {[llength $errors] == 9 && [near [lindex $errors 0] 300e-12 1e-15]}
} -result 1

test phase-early-negative {early feedback reads negative} -body {
    lassign [edge_train -200e-12 0 10] reference feedback
    set errors [edges::phase_errors $reference $feedback]
    near [lindex $errors end] -200e-12 1e-15
} -result 1

test phase-figures {offset and drift of a known train} -body {
    lassign [edge_train 30e-12 0.5e-12 100] reference feedback
    lassign [edges::lock_figures [edges::phase_errors $reference $feedback]] error drift
    list [near $error 74.75e-12 1e-15] [near $drift 5e-12 1e-15]
} -result {1 1}

test phase-figures-falling {a shrinking error gives the same drift magnitude} -body {
    lassign [edge_train 100e-12 -0.5e-12 100] reference feedback
    lassign [edges::lock_figures [edges::phase_errors $reference $feedback]] error drift
    list [near $error 55.25e-12 1e-15] [near $drift 5e-12 1e-15]
} -result {1 1}

test phase-figures-order {halves in either order} -body {
    set rising [concat [lrepeat 10 10e-12] [lrepeat 10 16e-12]]
    set falling [concat [lrepeat 10 16e-12] [lrepeat 10 10e-12]]
    set figures [concat [edges::lock_figures $rising] [edges::lock_figures $falling]]
    lmap value $figures expected {13e-12 6e-12 13e-12 6e-12} {near $value $expected 1e-16}
} -result {1 1 1 1}

test phase-figures-negative {error is a magnitude} -body {
    near [lindex [edges::lock_figures [lrepeat 20 -13e-12]] 0] 13e-12 1e-16
} -result 1

test phase-figures-short {fewer than 20 cycles fail} -body {
    edges::lock_figures [lrepeat 19 1e-12]
} -returnCodes error -match glob -result {*at least 20*}

test phase-no-feedback {no feedback edges fail} -body {
    edges::phase_errors {0 8e-9} {}
} -returnCodes error -result {fewer than two feedback edges}

# ==============================================================================
# Mean power
# ==============================================================================

test power-constant {10 mA at 1.8 V} -body {
    near [edges::mean_power {0 1e-6 2e-6} {10e-3 10e-3 10e-3} 1.8 0 2e-6] 18e-3 1e-12
} -result 1

test power-ramp-window {later half of a 0 to 20 mA ramp} -body {
    near [edges::mean_power {0 1e-6} {0 20e-3} 1.8 0.5e-6 1e-6] 27e-3 1e-12
} -result 1

test power-outside {window past the waveform fails} -body {
    edges::mean_power {0 1e-6} {0 20e-3} 1.8 0.5e-6 2e-6
} -returnCodes error -result {averaging window lies outside the waveform}

test mean-uneven-steps {steps weigh by their length} -body {
    near [edges::time_mean {0 1e-9 1.1e-9 1.2e-9 4e-9} {1 1 3 1 1} 0 4e-9] 1.05 1e-12
} -result 1

test mean-empty {an empty window fails} -body {
    edges::time_mean {0 1e-9} {0 1} 1e-9 1e-9
} -returnCodes error -result {empty averaging window}

# ==============================================================================
# Rise time
# ==============================================================================

# Two ramps of 100 ps from 0 to 1.8 V and one of 300 ps, 10 to 90 % taken.
proc ramp_wave {} {
    set times {}
    set values {}
    foreach {start width} {1e-9 100e-12 5e-9 300e-12 9e-9 100e-12} {
        lappend times [expr {$start - 1e-9}] $start [expr {$start + $width}] [expr {$start + 2e-9}]
        lappend values 0.0 0.0 1.8 1.8
    }
    return [list $times $values]
}

test rise-time-median {median of 80, 240 and 80 ps reads 80 ps} -body {
    lassign [ramp_wave] times values
    format %.1f [expr {[edges::rise_time $times $values 0.18 1.62] * 1e12}]
} -result 80.0

test rise-time-falling {a falling edge is not counted} -body {
    edges::rise_time {0 1e-9 2e-9} {1.8 0.9 0.0} 0.18 1.62
} -returnCodes error -match glob -result {*no rising edge*}

test rise-time-order {thresholds in the wrong order fail} -body {
    lassign [ramp_wave] times values
    edges::rise_time $times $values 1.62 0.18
} -returnCodes error -match glob -result {*above the low one*}
