# ------------------------------------------------------------------------------
# bands.test    tests of the band coverage and slope figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib bands.tcl]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# ==============================================================================
# Coverage and overlap
# ==============================================================================
# Three bands falling with code, rising with vz: 4.20-4.30, 4.10-4.22,
# 3.95-4.12 GHz. Coverage 3.95 to 4.30, overlaps 20 and 20 MHz.

set falling {{4.20e9 4.30e9} {4.10e9 4.22e9} {3.95e9 4.12e9}}

test coverage-joined {three overlapping bands} -body {
    bands::coverage $falling 4.0e9
} -result {3950000000.0 4300000000.0}

test coverage-gap {a gap splits the coverage; the stretch with the centre wins} -body {
    bands::coverage {{4.20e9 4.30e9} {4.00e9 4.15e9} {3.90e9 4.05e9}} 4.0e9
} -result {3900000000.0 4150000000.0}

test coverage-order {the same bands in the other code order} -body {
    bands::coverage [lreverse $falling] 4.0e9
} -result {3950000000.0 4300000000.0}

test overlap-least {least of 20 and 50 MHz, in both orders} -body {
    set uneven {{4.20e9 4.30e9} {4.10e9 4.22e9} {3.95e9 4.15e9}}
    list [expr {round([bands::overlap_min $uneven] / 1e6)}] \
         [expr {round([bands::overlap_min [lreverse $uneven]] / 1e6)}]
} -result {20 20}

test overlap-gap {a gap reads negative} -body {
    expr {round([bands::overlap_min {{4.20e9 4.30e9} {4.00e9 4.15e9}}] / 1e6)}
} -result -50

test span-least {least span, in both orders} -body {
    set spans {{4.20e9 4.30e9} {4.10e9 4.22e9} {3.95e9 4.12e9}}
    list [expr {round([bands::span_min $spans] / 1e6)}] \
         [expr {round([bands::span_min [lreverse $spans]] / 1e6)}]
} -result {100 100}

test span-sign {a band that falls with vz gives a negative span} -body {
    expr {round([bands::span_min {{4.30e9 4.20e9} {4.22e9 4.10e9}}] / 1e6)}
} -result -120

test bands-garbled {a band that is not a pair fails} -body {
    bands::coverage {{4.2e9 4.3e9} {4.1e9 x}} 4.0e9
} -returnCodes error -match glob -result {*not a pair*}

test bands-missing {no bands fail} -body {
    bands::overlap_min {}
} -returnCodes error -result {fewer than two bands}

# ==============================================================================
# Tuning slope
# ==============================================================================
# A tanh curve centred at 0.85 V, sampled every 0.1 V: the steepest point and
# the slope at vcm are known.

proc tanh_curve {centre} {
    set xs {}
    set ys {}
    for {set index 0} {$index <= 10} {incr index} {
        set x [expr {0.4 + 0.1 * $index}]
        lappend xs $x
        lappend ys [expr {4.0e9 + 20e6 * tanh(($x - $centre) / 0.25)}]
    }
    list $xs $ys
}

test steepest-left {centre left of vcm} -body {
    lassign [tanh_curve 0.85] xs ys
    near [bands::steepest $xs $ys] 0.85 0.01
} -result 1

test steepest-right {centre right of vcm} -body {
    lassign [tanh_curve 0.97] xs ys
    near [bands::steepest $xs $ys] 0.97 0.01
} -result 1

test steepest-falling {a falling curve has its steepest rise at an end} -body {
    lassign [tanh_curve 0.85] xs ys
    expr {[bands::steepest $xs [lreverse $ys]] < 0.5 || [bands::steepest $xs [lreverse $ys]] > 1.3}
} -result 1

test curve-order {unsorted points fail} -body {
    bands::steepest {0.5 0.4 0.6} {1 2 3}
} -returnCodes error -result {curve points are not in rising order}
