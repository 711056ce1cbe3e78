# ------------------------------------------------------------------------------
# clocks.test    tests of crossing, duty and quadrature figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib clocks.tcl]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

proc all_near {actuals expecteds tolerance} {
    if {[llength $actuals] != [llength $expecteds]} {
        return 0
    }
    foreach actual $actuals expected $expecteds {
        if {![near $actual $expected $tolerance]} {
            return 0
        }
    }
    return 1
}

# ==============================================================================
# Waveforms
# ==============================================================================
# A 2 GHz sine delayed by the given phase in degrees, offset so that its time
# above zero is the given duty, sampled every picosecond.

set period 500e-12

proc sine {lag duty {stop 5e-9}} {
    global period
    set pi [expr {acos(-1.0)}]
    set offset [expr {sin($pi * ($duty / 100.0 - 0.5))}]
    set times {}
    set values {}
    for {set step 0} {$step * 1e-12 <= $stop} {incr step} {
        set time [expr {$step * 1e-12}]
        lappend times $time
        lappend values [expr {sin(2.0 * $pi * ($time / $period - $lag / 360.0)) + $offset}]
    }
    return [list $times $values]
}

# A 0 to 1 square wave with 20 ps ramps. It rises at the time first and falls
# the time high later, once in each period.
proc square {first high {stop 3e-9}} {
    global period
    set times {}
    set values {}
    for {set edge $first} {$edge + $period <= $stop} {set edge [expr {$edge + $period}]} {
        set fall [expr {$edge + $high}]
        lappend times [expr {$edge - 10e-12}] [expr {$edge + 10e-12}] \
                      [expr {$fall - 10e-12}] [expr {$fall + 10e-12}]
        lappend values 0.0 1.0 1.0 0.0
    }
    return [list $times $values]
}

proc rises {wave {threshold 0.0}} {
    lassign $wave times values
    return [clocks::crossings $times $values $threshold rise]
}

proc falls {wave {threshold 0.0}} {
    lassign $wave times values
    return [clocks::crossings $times $values $threshold fall]
}

# ==============================================================================
# Crossings
# ==============================================================================

test crossings-square {edges at the middle of each ramp} -body {
    lassign [square 100e-12 200e-12 1.2e-9] times values
    list [all_near [clocks::crossings $times $values 0.5 rise] {100e-12 600e-12} 1e-18] \
         [all_near [clocks::crossings $times $values 0.5 fall] {300e-12 800e-12} 1e-18]
} -result {1 1}

test crossings-threshold {a quarter-way threshold meets the ramp early} -body {
    lassign [square 100e-12 200e-12 0.7e-9] times values
    all_near [clocks::crossings $times $values 0.25 rise] {95e-12} 1e-18
} -result 1

test crossings-garbled {a value that is not a number fails} -body {
    clocks::crossings {0 1e-12 2e-12} {0.0 oops 1.0} 0.5 rise
} -returnCodes error -match glob -result {*not a pair of numbers}

test crossings-nan {a nan written by the simulator fails} -body {
    clocks::crossings {0 1e-12 2e-12} {0.0 nan 1.0} 0.5 rise
} -returnCodes error -match glob -result {*not a pair of numbers}

test crossings-order {times out of order fail} -body {
    clocks::crossings {0 2e-12 1e-12} {0.0 1.0 0.0} 0.5 rise
} -returnCodes error -match glob -result {waveform times do not rise*}

test crossings-length {unequal lists fail} -body {
    clocks::crossings {0 1e-12 2e-12} {0.0 1.0} 0.5 rise
} -returnCodes error -result {3 times against 2 values}

test crossings-direction {an unknown direction fails} -body {
    clocks::crossings {0 1e-12} {0.0 1.0} 0.5 up
} -returnCodes error -match glob -result {*up*}

# ==============================================================================
# Period and duty
# ==============================================================================

test period-known {the mean of evenly spaced edges} -body {
    near [clocks::period [rises [sine 0 50]]] 500e-12 1e-15
} -result 1

test period-skipped {a missing edge fails} -body {
    clocks::period {0 500e-12 1000e-12 2000e-12 2500e-12 3000e-12}
} -returnCodes error -result {cycle of 500 ps against a mean of 600 ps}

test period-short {too few edges fail} -body {
    clocks::period {0 500e-12 1000e-12}
} -returnCodes error -result {3 rising edges, at least 5 needed}

test window-known {a 2 GHz square's edges inside the window and its period} -body {
    lassign [square 100e-12 250e-12 5e-9] times values
    lassign [clocks::window_edges $times $values 0.5 0.5e-9 3.2e-9 500e-12 clk0] rises falls
    list [all_near $rises {0.6e-9 1.1e-9 1.6e-9 2.1e-9 2.6e-9 3.1e-9} 1e-15] \
         [all_near $falls {0.85e-9 1.35e-9 1.85e-9 2.35e-9 2.85e-9} 1e-15]
} -result {1 1}

test window-halved {an output at half the expected rate fails and is named} -body {
    lassign [square 100e-12 250e-12 5e-9] times values
    clocks::window_edges $times $values 0.5 0.5e-9 3.2e-9 250e-12 "clk90 at the low swing"
} -returnCodes error -result {clk90 at the low swing has a period of 500.0 ps, not 250.0 ps}

test window-doubled {an output at twice the expected rate fails} -body {
    lassign [square 100e-12 250e-12 5e-9] times values
    clocks::window_edges $times $values 0.5 0.5e-9 3.2e-9 1000e-12 clk0
} -returnCodes error -match glob -result {clk0 has a period of 500.0 ps, not 1000.0 ps}

test window-garbled {a garbled value fails} -body {
    clocks::window_edges {0 1e-10 2e-10} {0 x 1} 0.5 0 2e-10 500e-12 clk0
} -returnCodes error -match glob -result {*not a pair of numbers*}

test duty-sine {sines offset for 50, 40 and 66.7 % give them} -body {
    set result {}
    foreach duty {50 40 66.7} {
        set wave [sine 30 $duty]
        lappend result [all_near [clocks::duty_cycles [rises $wave] [falls $wave]] \
                            [lrepeat 9 $duty] 0.01]
    }
    set result
} -result {1 1 1}

test duty-square {a square of 125 ps high in 500 ps is 25 %, not 50 %} -body {
    set wave [square 100e-12 125e-12]
    set duties [clocks::duty_cycles [rises $wave 0.5] [falls $wave 0.5]]
    list [llength $duties] [all_near $duties {25 25 25 25} 1e-9]
} -result {4 1}

test duty-missing-fall {a cycle without a falling edge fails} -body {
    clocks::duty_cycles {0 500e-12 1000e-12 1500e-12 2000e-12} {250e-12 1250e-12 1750e-12}
} -returnCodes error -match glob -result {0 falling edges in the cycle from 0.5 ns}

test duty-garbled {a garbled edge fails} -body {
    clocks::duty_cycles {0 500e-12 1000e-12} {250e-12 x 1250e-12}
} -returnCodes error -result {falling edge 'x' is not a number}

# ==============================================================================
# Quadrature
# ==============================================================================

set four {}
foreach lag {0 90 180 270} {
    lappend four [rises [sine $lag 50]]
}

test quadrature-ideal {four phases 90 degrees apart have no error} -body {
    all_near [clocks::quadrature_errors $four $period] {0 0 0 0} 1e-3
} -result 1

test quadrature-known {clk90 late by 2 degrees shows in both of its pairs} -body {
    set phases [list [rises [sine 0 50]] [rises [sine 92 50]] [rises [sine 180 50]] [rises [sine 270 50]]]
    all_near [clocks::quadrature_errors $phases $period] {2 -2 0 0} 1e-3
} -result 1

test quadrature-wrap {a lag measured across a cycle boundary} -body {
    set phases [list [rises [sine 10 50]] [rises [sine 100 50]] [rises [sine 190 50]] [rises [sine 277 50]]]
    all_near [clocks::quadrature_errors $phases $period] {0 0 -3 3} 1e-3
} -result 1

test quadrature-swapped {clk90 and clk270 swapped are 180 degrees out} -body {
    set phases [list [lindex $four 0] [lindex $four 3] [lindex $four 2] [lindex $four 1]]
    all_near [clocks::quadrature_errors $phases $period] {180 180 180 180} 1e-3
} -result 1

test quadrature-double {a phase at 45 degrees, half its step} -body {
    set phases [list [rises [sine 0 50]] [rises [sine 45 50]] [rises [sine 180 50]] [rises [sine 270 50]]]
    all_near [clocks::quadrature_errors $phases $period] {-45 45 0 0} 1e-3
} -result 1

test quadrature-three {three phases fail} -body {
    clocks::quadrature_errors [lrange $four 0 2] $period
} -returnCodes error -result {3 phases, four needed}

test quadrature-no-edges {a phase without edges fails} -body {
    clocks::quadrature_errors [lreplace $four 2 2 {}] $period
} -returnCodes error -result {0 phase lags, at least 4 needed}

test lags-period {a period that is not positive fails} -body {
    clocks::phase_lags [lindex $four 0] [lindex $four 1] 0
} -returnCodes error -result {period '0' is not positive}

test lags-degrees {clk90 lags clk0 by 90 degrees in every cycle} -body {
    all_near [clocks::phase_lags [lindex $four 0] [lindex $four 1] $period] [lrepeat 9 90] 1e-3
} -result 1

# ==============================================================================
# Worst values
# ==============================================================================

test farthest-order {the duty farthest from 50 % in either order} -body {
    list [clocks::farthest {48.5 53.5 50.2} 50.0] [clocks::farthest {50.2 53.5 48.5} 50.0] \
         [clocks::farthest {46.5 52.0} 50.0] [clocks::farthest {52.0 46.5} 50.0]
} -result {53.5 53.5 46.5 46.5}

test largest-order {the largest error keeps its sign in either order} -body {
    list [clocks::largest {-2.5 1.0}] [clocks::largest {1.0 -2.5}] \
         [clocks::largest {0.5 2.0 -1.5}] [clocks::largest {-1.5 2.0 0.5}]
} -result {-2.5 -2.5 2.0 2.0}

test spread-known {a drift of 0.3 % over the cycles in either order} -body {
    list [near [clocks::spread {50.1 50.3 50.4}] 0.3 1e-9] [near [clocks::spread {50.4 50.1 50.3}] 0.3 1e-9]
} -result {1 1}

test spread-garbled {a garbled value fails} -body {
    clocks::spread {50.1 x}
} -returnCodes error -result {value 'x' is not a number}

test farthest-empty {no values fail} -body {
    clocks::farthest {} 50.0
} -returnCodes error -result {no values to judge}

test largest-garbled {a garbled value fails} -body {
    clocks::largest {1.0 nan 2.0}
} -returnCodes error -result {value 'nan' is not a number}


# ==============================================================================
# Settling
# ==============================================================================
# A 0 to 1 square wave with 20 ps ramps, one cycle of the period for each high
# time in highs, rising first at 100 ps, with one more rise to close the last
# cycle. Its rises and per-cycle duty are given as {rises duties}.

proc stepped {highs} {
    global period
    set times {}
    set values {}
    set edge 100e-12
    foreach high [concat $highs [lindex $highs end]] {
        set fall [expr {$edge + $high}]
        lappend times [expr {$edge - 10e-12}] [expr {$edge + 10e-12}] \
                      [expr {$fall - 10e-12}] [expr {$fall + 10e-12}]
        lappend values 0.0 1.0 1.0 0.0
        set edge [expr {$edge + $period}]
    }
    set wave [list $times $values]
    set rises [rises $wave 0.5]
    return [list $rises [clocks::duty_cycles $rises [falls $wave 0.5]]]
}

test settle-step {duty stepping from 55 to 50 % after cycle 10 settles at the end of that cycle} -body {
    lassign [stepped [concat [lrepeat 10 275e-12] [lrepeat 20 250e-12]]] rises duties
    list [llength $duties] [near [clocks::settle_time $rises $duties 13e-9 0.25] 5.1e-9 1e-15]
} -result {30 1}

test settle-already {duty settled from the start gives the first cycle} -body {
    lassign [stepped [lrepeat 30 250e-12]] rises duties
    near [clocks::settle_time $rises $duties 13e-9 0.25] 100e-12 1e-15
} -result 1

test settle-within {a step smaller than the tolerance is settled} -body {
    lassign [stepped [concat [lrepeat 10 251e-12] [lrepeat 20 250e-12]]] rises duties
    near [clocks::settle_time $rises $duties 13e-9 0.25] 100e-12 1e-15
} -result 1

test settle-never {duty that still falls at the end gives the end of the last cycle} -body {
    set highs {}
    for {set cycle 0} {$cycle < 30} {incr cycle} {
        lappend highs [expr {275e-12 - $cycle * 1e-12}]
    }
    lassign [stepped $highs] rises duties
    near [clocks::settle_time $rises $duties 13e-9 0.25] [lindex $rises end] 1e-15
} -result 1

test settle-lags {lags of 95 degrees for five cycles, then 90, settle at 2.5 ns} -body {
    set edges {}
    for {set cycle 0} {$cycle <= 20} {incr cycle} {
        lappend edges [expr {$cycle * 500e-12}]
    }
    near [clocks::settle_time $edges [concat [lrepeat 5 95.0] [lrepeat 15 90.0]] 8e-9 0.5] 2.5e-9 1e-15
} -result 1

test settle-count {values without one more edge than cycles fail} -body {
    clocks::settle_time {0 1e-9 2e-9} {50.0 50.0 50.0} 0 0.25
} -returnCodes error -match glob -result {*one more edge than cycles*}

test settle-garbled {a garbled duty fails} -body {
    clocks::settle_time {0 1e-9 2e-9} {50.0 abc} 0 0.25
} -returnCodes error -result {value 'abc' is not a number}

test settle-edge {a garbled edge fails} -body {
    clocks::settle_time {0 nan 2e-9} {50.0 50.0} 0 0.25
} -returnCodes error -match glob -result {*'nan' is not a number}

test settle-order {edges out of time order fail} -body {
    clocks::settle_time {0 2e-9 1e-9} {50.0 50.0} 0 0.25
} -returnCodes error -match glob -result {*not in time order*}

test settle-window {no cycle in the settled window fails} -body {
    clocks::settle_time {0 1e-9 2e-9} {50.0 50.0} 1.5e-9 0.25
} -returnCodes error -match glob -result {no whole cycle starts*}

test settle-empty {no cycles fail} -body {
    clocks::settle_time {} {} 0 0.25
} -returnCodes error -result {no values to judge}

test settle-tolerance {a tolerance that is not positive fails} -body {
    clocks::settle_time {0 1e-9 2e-9} {50.0 50.0} 0 0
} -returnCodes error -match glob -result {tolerance*not positive}

test settle-integers {whole-number values give the same time as decimals} -body {
    near [clocks::settle_time {0 1e-9 2e-9 3e-9} {53 50 51} 1e-9 0.6] 1e-9 1e-15
} -result 1
