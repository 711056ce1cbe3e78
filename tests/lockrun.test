# ------------------------------------------------------------------------------
# lockrun.test    tests of the lock run and comparison figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib lockrun.tcl]

# Tank edges every 250 ps from 0, fb edges every 8 ns, with an optional
# extra or missing tank edge inside the second fb cycle.
proc tank_edges {{extra 0}} {
    set edges {}
    for {set index 0} {$index < 96} {incr index} {
        lappend edges [expr {$index * 250e-12 + 10e-12}]
    }
    if {$extra > 0} {
        lappend edges 12.1e-9
        set edges [lsort -real $edges]
    } elseif {$extra < 0} {
        set edges [lreplace $edges 40 40]
    }
    return $edges
}
set fb {0 8e-9 16e-9 24e-9}

# ==============================================================================
# Cycle count
# ==============================================================================

test count-exact {32 tank cycles in every fb cycle} -body {
    lockrun::count_error [tank_edges] $fb 32
} -result 0

test count-extra {one extra tank edge reads 1} -body {
    lockrun::count_error [tank_edges 1] $fb 32
} -result 1

test count-missing {one missing tank edge reads 1} -body {
    lockrun::count_error [tank_edges -1] $fb 32
} -result 1

test count-ratio {a ratio of 16 reads 16} -body {
    lockrun::count_error [tank_edges] $fb 16
} -result 16

test count-short {one fb edge fails} -body {
    lockrun::count_error [tank_edges] {0} 32
} -returnCodes error -match glob -result {*at least 2*}

test count-garbled {text in the fb list fails} -body {
    lockrun::count_error [tank_edges] {0 x 16e-9} 32
} -returnCodes error -match glob -result {*not a number*}

test count-order {fb edges out of order fail} -body {
    lockrun::count_error [tank_edges] {8e-9 0 16e-9} 32
} -returnCodes error -match glob -result {*rising order*}

# ==============================================================================
# Direction of the correction
# ==============================================================================

set decay {100e-12 70e-12 45e-12 25e-12 10e-12 2e-12}

test sign-late-raises {late fb with vp rising reads 1} -body {
    lockrun::correction_sign $decay 0 {0.90 0.95 0.94 0.93 0.92 0.91} 0.90
} -result 1

test sign-early-lowers {early fb with vp falling reads 1} -body {
    lockrun::correction_sign [lmap value $decay {expr {-$value}}] 0 {0.90 0.85 0.86 0.87 0.88 0.89} 0.90
} -result 1

test sign-wrong-way {late fb with vp falling reads -1} -body {
    lockrun::correction_sign $decay 0 {0.90 0.85 0.86 0.87 0.88 0.89} 0.90
} -result -1

test sign-no-shrink {vp right but the offset does not shrink reads -1} -body {
    lockrun::correction_sign {100e-12 95e-12 98e-12 99e-12 100e-12} 0 {0.90 0.95 0.94 0.93 0.92} 0.90
} -result -1

test sign-settled-offset {settled error is taken out first} -body {
    lockrun::correction_sign [lmap value $decay {expr {$value + 20e-12}}] 20e-12 {0.90 0.95 0.94 0.93 0.92 0.91} 0.90
} -result 1

test sign-no-offset {no offset fails} -body {
    lockrun::correction_sign {0 0 0 0 0} 0 {0.9 0.9 0.9 0.9 0.9} 0.9
} -returnCodes error -match glob -result {*no phase offset*}

test sign-short {too few cycles fail} -body {
    lockrun::correction_sign {1e-10 5e-11} 0 {0.9 0.95} 0.9
} -returnCodes error -match glob -result {*at least 4*}

# ==============================================================================
# Model against transistors
# ==============================================================================

test difference-held {a drift present in both runs leaves the response} -body {
    # held run drifts down by 3 ps a cycle; the stepped run carries the same
    # drift on top of a step response of 80, 50 and 20 ps
    lmap value [lockrun::difference {125e-12 92e-12 59e-12} {45e-12 42e-12 39e-12}] {format %.1f [expr {$value * 1e12}]}
} -result {80.0 50.0 20.0}

test difference-order {the held run is subtracted, not added or swapped} -body {
    lmap value [lockrun::difference {45e-12 42e-12} {125e-12 92e-12}] {format %.1f [expr {$value * 1e12}]}
} -result {-80.0 -50.0}

test difference-shorter {the cycles that both runs hold} -body {
    lmap value [lockrun::difference {30e-12 20e-12 10e-12} {10e-12 10e-12}] {format %.1f [expr {$value * 1e12}]}
} -result {20.0 10.0}

test difference-too-short {a held run of one cycle fails} -body {
    lockrun::difference {30e-12 20e-12} {10e-12}
} -returnCodes error -match glob -result {*held run's phase errors holds 1 values*}

test difference-garbled {text in the held run fails} -body {
    lockrun::difference {30e-12 20e-12} {10e-12 x}
} -returnCodes error -match glob -result {*not a number*}

test step-error-equal {equal responses read 0} -body {
    lockrun::step_error {1e-10 5e-11 1e-11} {1e-10 5e-11 1e-11} 1e-10
} -result 0.0

test step-error-worst {largest difference as a percent of the step} -body {
    format %.1f [lockrun::step_error {1e-10 5e-11 1e-11} {1e-10 3e-11 1.5e-11} 1e-10]
} -result 20.0

test step-error-order {the same figure with the runs swapped} -body {
    format %.1f [lockrun::step_error {1e-10 3e-11 1.5e-11} {1e-10 5e-11 1e-11} 1e-10]
} -result 20.0

test step-error-negative-step {a negative step uses its magnitude} -body {
    format %.1f [lockrun::step_error {-1e-10 -5e-11} {-1e-10 -4e-11} -1e-10]
} -result 10.0

test step-error-zero {a zero step fails} -body {
    lockrun::step_error {1e-10 5e-11} {1e-10 5e-11} 0
} -returnCodes error -match glob -result {*step of zero*}

test step-error-garbled {text in a response fails} -body {
    lockrun::step_error {1e-10 nan?} {1e-10 5e-11} 1e-10
} -returnCodes error -match glob -result {*not a number*}


# ==============================================================================
# Alternation
# ==============================================================================

test alternation-pattern {4.8 ps peak to peak on a ramp reads 4.8} -body {
    set errors {}
    for {set cycle 0} {$cycle < 20} {incr cycle} {
        lappend errors [expr {(10.0 - 0.5 * $cycle + ($cycle % 2 ? -2.4 : 2.4)) * 1e-12}]
    }
    format %.2f [expr {[lockrun::alternation $errors] * 1e12}]
} -result 4.80

test alternation-phase {the same pattern starting on the other parity reads 4.8} -body {
    set errors {}
    for {set cycle 0} {$cycle < 21} {incr cycle} {
        lappend errors [expr {($cycle % 2 ? 2.4 : -2.4) * 1e-12}]
    }
    format %.2f [expr {[lockrun::alternation $errors] * 1e12}]
} -result 4.80

test alternation-ramp {a ramp alone reads 0} -body {
    format %.2f [expr {[lockrun::alternation {1e-12 2e-12 3e-12 4e-12 5e-12 6e-12}] * 1e12}]
} -result 0.00

test alternation-short {three cycles fail} -body {
    lockrun::alternation {1e-12 2e-12 3e-12}
} -returnCodes error -match glob -result {*at least 4*}
