# ------------------------------------------------------------------------------
# oscillator.test    tests of the tank fit, tail search and settling
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib oscillator.tcl]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# ==============================================================================
# Tank of known L and C
# ==============================================================================
# L = 1.2 nH, C = 1.5 pF + 40 fF n - 200 fF d + 30 fF d^2 + 50 fF d^3
# - 20 fF (vp - vcm), d = vz - vcm, vcm = 0.9 V. X = L C gives the answers.

set vcm 0.9
set expected {x0 1.8e-21 xu 4.8e-23 z1 -2.4e-22 z2 3.6e-23 z3 6.0e-23 xp -2.4e-23}

proc known_frequency {band vz vp} {
    global vcm
    set d [expr {$vz - $vcm}]
    set c [expr {1.5e-12 + 40e-15 * $band - 200e-15 * $d + 30e-15 * $d * $d + 50e-15 * $d * $d * $d
                 - 20e-15 * ($vp - $vcm)}]
    return [expr {1.0 / (2.0 * acos(-1.0) * sqrt(1.2e-9 * $c))}]
}

proc known_points {} {
    global vcm
    set points {}
    foreach point [list {0 0.9 0.9} {8 0.9 0.9} {15 0.9 0.9} {8 0.40 0.9} {8 0.70 0.9} \
                        {8 1.10 0.9} {8 1.30 0.9} {8 0.9 0.85} {8 0.9 0.95}] {
        lappend points [concat $point [known_frequency {*}$point]]
    }
    return $points
}

proc coefficients_match {fit} {
    global expected
    dict for {key value} $expected {
        if {abs([dict get $fit $key] - $value) > 1e-6 * abs($value)} {
            return "$key [dict get $fit $key], expected $value"
        }
    }
    return ok
}

test fit-known {a known tank gives its own coefficients} -body {
    set fit [oscillator::fit_tank [known_points] $vcm]
    list [coefficients_match $fit] [expr {[dict get $fit fit_error_mhz] < 1e-6}] [dict get $fit vcm]
} -result {ok 1 0.9}

test fit-order {the same tank with its points in the other order} -body {
    set fit [oscillator::fit_tank [lreverse [known_points]] $vcm]
    list [coefficients_match $fit] [llength [dict get $fit residuals_mhz]] [llength [dict get $fit points]]
} -result {ok 9 9}

# Band 15 raised by 3 MHz: the bank's line takes it up with weights 0.19 at
# band 15, -0.36 at band 8 and 0.17 at band 0, and every band-8 point carries
# band 8's share, largest at vz = 1.30 V.
test fit-residuals {residuals of one raised point} -body {
    set points [known_points]
    lset points 2 3 [expr {[lindex $points 2 3] + 3e6}]
    set fit [oscillator::fit_tank $points $vcm]
    set residuals [dict get $fit residuals_mhz]
    list [near [lindex $residuals 0] 0.8219 0.002] [near [lindex $residuals 1] -1.3190 0.002] \
         [near [lindex $residuals 2] 0.5687 0.002] [near [lindex $residuals 6] -1.4014 0.002] \
         [near [dict get $fit fit_error_mhz] 1.4014 0.002]
} -result {1 1 1 1 1}

test fit-no-vp {no vp points fail} -body {
    oscillator::fit_tank [lrange [known_points] 0 6] $vcm
} -returnCodes error -match glob -result {*two vp points*}

test fit-one-band {one band at vcm fails} -body {
    oscillator::fit_tank [lreplace [lreplace [known_points] 2 2] 0 0] $vcm
} -returnCodes error -match glob -result {*two bands*}

test fit-twice {two points of one band at vcm fail} -body {
    oscillator::fit_tank [concat [known_points] [list [lindex [known_points] 1]]] $vcm
} -returnCodes error -match glob -result {*two points at vcm*}

test fit-garbled {a frequency that is not a number fails} -body {
    set points [known_points]
    lset points 4 3 4.0e9x
    oscillator::fit_tank $points $vcm
} -returnCodes error -match glob -result {*not a number*}

test fit-short {a point without its frequency fails} -body {
    set points [known_points]
    lset points 5 [lrange [lindex $points 5] 0 2]
    oscillator::fit_tank $points $vcm
} -returnCodes error -match glob -result {*not {band vz vp f}*}

test fit-two-bands {vz points in two bands fail} -body {
    set points [known_points]
    lset points 3 0 15
    oscillator::fit_tank $points $vcm
} -returnCodes error -match glob -result {*span bands*}

# ==============================================================================
# Tail search
# ==============================================================================

test tail-middle {threshold 5, tries in the search's order and reversed} -body {
    set probes {{7 0.035} {3 -0.061} {5 0.002} {4 -0.015}}
    list [oscillator::threshold_from_probes $probes] \
         [oscillator::threshold_from_probes [lreverse $probes]]
} -result {5 5}

test tail-sign {margins of the other sign give another answer} -body {
    oscillator::threshold_from_probes {{7 -0.035} {11 0.061} {9 0.002} {8 -0.015}}
} -result 9

test tail-none {every code fails, 15 included} -body {
    oscillator::threshold_from_probes {{7 -0.2} {11 -0.1} {13 -0.05} {14 -0.01} {15 -0.001}}
} -result 16

test tail-unchecked-top {code 15 never tried} -body {
    oscillator::threshold_from_probes {{7 -0.2} {11 -0.1} {13 -0.05} {14 -0.01}}
} -returnCodes error -match glob -result {*never tried*}

test tail-zero {code 0 passes} -body {
    oscillator::threshold_from_probes {{7 0.1} {3 0.05} {1 0.02} {0 0.001}}
} -result 0

test tail-not-monotonic {a failure above a pass fails} -body {
    oscillator::threshold_from_probes {{7 0.1} {3 0.05} {5 -0.01} {2 -0.02}}
} -returnCodes error -match glob -result {*failed above*}

test tail-garbled {a level that is not a number fails} -body {
    oscillator::threshold_from_probes {{7 0.1} {3 high}}
} -returnCodes error -match glob -result {*not a code*}

test tail-parse {tries read from ngspice output} -body {
    oscillator::tail_probes "hold_level = 1.2\ntail_probe 7 0.035\nno\ntail_probe 3 -2.1e-03\n"
} -result {{7 0.035} {3 -2.1e-03}}

test tail-empty {output without tries fails} -body {
    oscillator::threshold_from_probes [oscillator::tail_probes "tail_threshold_done\n"]
} -returnCodes error -match glob -result {*no tries*}

# ==============================================================================
# Settling
# ==============================================================================
# Tank crossings at 4.000 GHz up to 20 ns and at 4.004 GHz after it.

proc crossings_two_rates {} {
    set times {}
    for {set index 0} {$index <= 80} {incr index} {
        lappend times [expr {$index * 0.25e-9}]
    }
    set period [expr {1.0 / 4.004e9}]
    for {set index 1} {$index <= 80} {incr index} {
        lappend times [expr {20e-9 + $index * $period}]
    }
    return $times
}

test windows-rates {window frequencies on both sides of a step} -body {
    set windows [oscillator::window_frequencies [crossings_two_rates] 0 40e-9 10e-9]
    lmap window $windows {format %.1f [expr {[lindex $window 1] / 1e6}]}
} -result {4000.0 4000.0 4004.0 4004.0}

test settle-late {settled from the first window within tolerance} -body {
    oscillator::settling_time {{0 4.010e9} {1e-8 4.0015e9} {2e-8 4.0008e9} {3e-8 4.0002e9}} 4.0e9 1e6
} -result 2e-8

test settle-reentry {a window that leaves the tolerance restarts the count} -body {
    oscillator::settling_time {{0 4.0005e9} {1e-8 4.003e9} {2e-8 4.0001e9} {3e-8 3.9995e9}} 4.0e9 1e6
} -result 2e-8

test settle-never {a last window outside the tolerance fails} -body {
    oscillator::settling_time {{0 4.0e9} {1e-8 4.003e9}} 4.0e9 1e6
} -returnCodes error -match glob -result {*from the final frequency*}

test windows-empty {a window with too few crossings fails} -body {
    oscillator::window_frequencies {1e-9 2e-9} 0 10e-9 10e-9
} -returnCodes error -match glob -result {*crossings*}

test lock-conditions {gate start under a prefix} -body {
    oscillator::lock_conditions xpll.xcore.xvco. {zg_p 0.95 pg_n 1.01}
} -result {xpll.xcore.xvco.zg_p 0.95 xpll.xcore.xvco.pg_n 1.01}


# ==============================================================================
# Points dealt into decks
# ==============================================================================

test deal-three {seven points into three decks, round the decks in turn} -body {
    oscillator::deal 7 3
} -result {{0 0} {1 0} {2 0} {0 1} {1 1} {2 1} {0 2}}

test deal-one {one deck keeps the points' order} -body {
    oscillator::deal 3 1
} -result {{0 0} {0 1} {0 2}}

test deal-more-parts {more decks than points leaves one point a deck} -body {
    oscillator::deal 2 5
} -result {{0 0} {1 0}}

test deal-zero {no decks fail} -body {
    oscillator::deal 4 0
} -returnCodes error -match glob -result {*not a positive integer*}

test deal-garbled {a garbled count fails} -body {
    oscillator::deal four 2
} -returnCodes error -match glob -result {*not a positive integer*}

test part-names {decks are named by part only when there are several} -body {
    list [oscillator::part_name vco 0 1] [oscillator::part_name vco 2 4]
} -result {vco vco_part2}
