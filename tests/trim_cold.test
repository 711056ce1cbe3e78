# ------------------------------------------------------------------------------
# trim_cold.test    tests of the trim-cold figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval trim_cold {
    variable procedures_only 1
}
source [file join $root benches trim_cold.tcl]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# ==============================================================================
# Swing at the detector threshold
# ==============================================================================
# Code 5 gives 0.40 V and -10 mV, code 6 0.50 V and +30 mV: the margin
# crosses zero a quarter of the way, at 0.425 V.

test crossing-swing {interpolation between the failing and passing codes} -body {
    near [trim_cold::crossing_swing {{5 0.40 -0.010} {6 0.50 0.030} {7 0.60 0.070}}] 0.425 1e-9
} -result 1

test crossing-swing-order {the same tries in another order} -body {
    near [trim_cold::crossing_swing {{7 0.60 0.070} {6 0.50 0.030} {5 0.40 -0.010}}] 0.425 1e-9
} -result 1

test crossing-swing-no-sign-change {every try passing is an error} -body {
    trim_cold::crossing_swing {{5 0.40 0.010} {6 0.50 0.030}}
} -returnCodes error -match glob -result {*does not change sign*}

test crossing-swing-falling {a swing that falls with the code is an error} -body {
    trim_cold::crossing_swing {{5 0.50 -0.010} {6 0.40 0.030}}
} -returnCodes error -match glob -result {*does not grow*}

test crossing-swing-one {one try is an error} -body {
    trim_cold::crossing_swing {{5 0.40 -0.010}}
} -returnCodes error -match glob -result {*two tries*}

test crossing-swing-garbled {a try without a margin is an error} -body {
    trim_cold::crossing_swing {{5 0.40} {6 0.50 0.030}}
} -returnCodes error -match glob -result {*not {code swing margin}*}

# ==============================================================================
# Echoed values and the comparator decision
# ==============================================================================

test echoed-values {lines of one label, values in order} -body {
    trim_cold::echoed "noise\nswing_try 5 0.3 0.25\nswing_try 6 0.35 0.25\n" swing_try 3
} -result {{5 0.3 0.25} {6 0.35 0.25}}

test echoed-garbled {a value that is not a number is an error} -body {
    trim_cold::echoed "swing_try 5 hold_level 0.25\n" swing_try 3
} -returnCodes error -match glob -result {*not a number*}

test echoed-short {a short line is an error} -body {
    trim_cold::echoed "swing_try 5 0.3\n" swing_try 3
} -returnCodes error -match glob -result {*2 values, not 3*}

test echoed-missing {no line of the label is an error} -body {
    trim_cold::echoed "other 1 2 3\n" swing_try 3
} -returnCodes error -match glob -result {*no swing_try*}

test decision-rise {swing_ok rising 40 ns after a release at 6 ns} -body {
    set times {0 6e-9 45e-9 47e-9 100e-9}
    set values {1.8 0.0 0.0 1.8 1.8}
    lassign [trim_cold::decision $times $values 6e-9 0.9] settled high
    list [expr {round($settled * 1e9)}] $high
} -result {41 1}

test decision-low {swing_ok that stays low settles at the release} -body {
    lassign [trim_cold::decision {0 6e-9 100e-9} {1.8 0.0 0.0} 6e-9 0.9] settled high
    list [expr {round($settled * 1e9)}] $high
} -result {0 0}

test decision-bounce {the last crossing counts, not the first} -body {
    set times {0 6e-9 20e-9 22e-9 30e-9 32e-9 60e-9 62e-9 100e-9}
    set values {0.0 0.0 0.0 1.8 1.8 0.0 0.0 1.8 1.8}
    lassign [trim_cold::decision $times $values 6e-9 0.9] settled high
    list [expr {round($settled * 1e9)}] $high
} -result {56 1}

test decision-ragged {a ragged waveform is an error} -body {
    trim_cold::decision {0 1e-9} {0.0} 0 0.9
} -returnCodes error -match glob -result {*ragged*}

