# ------------------------------------------------------------------------------
# trim_cold.test    tests of the trim-cold figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib edges.tcl]
namespace eval trim_cold {
    variable procedures_only 1
}
source [file join $root benches trim_cold.tcl]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# Square wave of the given period from 0 to stop, sampled every step.
proc square {period stop {step 1e-12} {high 1.8}} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {fmod($time, $period) < $period / 2.0 ? $high : 0.0}]
    }
    return [list $times $values]
}

# ==============================================================================
# Division
# ==============================================================================

test divides-right {a 2 GHz output of a 4 GHz drive divides} -body {
    lassign [square 500e-12 6e-9] times values
    trim_cold::divides $times $values 0.9 1e-9 500e-12
} -result 1

test divides-undivided {the drive's own rate is not a division} -body {
    lassign [square 250e-12 6e-9] times values
    trim_cold::divides $times $values 0.9 1e-9 500e-12
} -result 0

test divides-free-running {a divider running 5 % slow fails} -body {
    lassign [square 525e-12 6e-9] times values
    trim_cold::divides $times $values 0.9 1e-9 500e-12
} -result 0

test divides-skipped {one missing edge fails} -body {
    lassign [square 500e-12 6e-9] times values
    set values [lmap time $times value $values {expr {$time > 3e-9 && $time < 3.5e-9 ? 0.0 : $value}}]
    trim_cold::divides $times $values 0.9 1e-9 500e-12
} -result 0

test divides-stalled {a flat output fails} -body {
    lassign [square 500e-12 6e-9 1e-12 0.0] times values
    trim_cold::divides $times $values 0.9 1e-9 500e-12
} -result 0

test divides-bad-period {a period of zero is an error} -body {
    lassign [square 500e-12 2e-9] times values
    trim_cold::divides $times $values 0.9 0 0
} -returnCodes error -match glob -result {*positive*}

# ==============================================================================
# Least dividing amplitude
# ==============================================================================

test least-dividing {the least amplitude above which every run divides} -body {
    trim_cold::least_dividing {{0.02 0} {0.04 1} {0.06 0} {0.08 1} {0.10 1}}
} -result 0.08

test least-dividing-order {the same runs in the other order} -body {
    trim_cold::least_dividing {{0.10 1} {0.08 1} {0.06 0} {0.04 1} {0.02 0}}
} -result 0.08

test least-dividing-all {every run divides} -body {
    trim_cold::least_dividing {{0.04 1} {0.02 1}}
} -result 0.02

test least-dividing-top-fails {the largest amplitude failing is an error} -body {
    trim_cold::least_dividing {{0.04 1} {0.08 0}}
} -returnCodes error -match glob -result {*largest*}

test least-dividing-empty {no runs is an error} -body {
    trim_cold::least_dividing {}
} -returnCodes error -match glob -result {*no divider runs*}

test least-dividing-garbled {a run that is not a pair is an error} -body {
    trim_cold::least_dividing {{0.04 1} {0.08 yes}}
} -returnCodes error -match glob -result {*is not \{amplitude*}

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

