# ------------------------------------------------------------------------------
# ring.test    tests of the kick response's damping
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib ring.tcl]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# A second-order loop's free response, exp(-s t) sin(w t), of damping zeta
# and ringing frequency f, under the kick's own decay, kick exp(-t / tau),
# sampled every 10 ps for 30 ns, as {time value}. A negative zeta grows.
proc kicked_response {zeta frequency {amplitude 1e-3} {kick 5e-3} {tau 0.3e-9}} {
    set pi [expr {acos(-1.0)}]
    set w [expr {2.0 * $pi * $frequency}]
    set s [expr {$zeta * $w / sqrt(1.0 - $zeta * $zeta)}]
    set points {}
    for {set index 1} {$index <= 3000} {incr index} {
        set t [expr {$index * 10e-12}]
        lappend points [list $t [expr {$kick * exp(-$t / $tau) + $amplitude * exp(-$s * $t) * sin($w * $t)}]]
    }
    return $points
}

proc zeta_of {decrement} {
    expr {$decrement / sqrt(acos(-1) ** 2 + $decrement ** 2)}
}

# ==============================================================================
# Damping
# ==============================================================================

test damping-known {damping 0.3 at 270 MHz under a kick five times larger} -body {
    set result [ring::damping [ring::lobes [kicked_response 0.3 270e6]] 1e-4]
    list [near [dict get $result damping] 0.3 0.01] [near [dict get $result ringing_hz] 270e6 5.4e6] \
         [dict get $result bound]
} -result {1 1 0}

test damping-higher {damping 0.6 at 100 MHz reads as such, not half or twice} -body {
    set result [ring::damping [ring::lobes [kicked_response 0.6 100e6]] 1e-4]
    list [near [dict get $result damping] 0.6 0.01] [near [dict get $result ringing_hz] 100e6 2e6] \
         [dict get $result bound]
} -result {1 1 0}

test damping-sign {a response that starts downward reads the same} -body {
    set result [ring::damping [ring::lobes [kicked_response 0.3 270e6 -1e-3 -5e-3]] 1e-4]
    list [near [dict get $result damping] 0.3 0.01] [near [dict get $result ringing_hz] 270e6 5.4e6]
} -result {1 1}

test damping-lobes {lobes 2 and 3 of a kick's answer give the damping, not lobes 1 and 2} -body {
    set result [ring::damping {{18.65e-9 12.15e-3} {21.10e-9 -0.465e-3} {22.95e-9 0.173e-3} {25.6e-9 -0.027e-3}} 0.01]
    list [near [dict get $result damping] [zeta_of [expr {log(0.465 / 0.173)}]] 1e-9] \
         [near [dict get $result damping] 0.30 0.01] [near [dict get $result ringing_hz] 270e6 1e6] \
         [dict get $result bound]
} -result {1 1 1 0}

test damping-mean {the decrement is the mean over the ringing lobes above the floor} -body {
    set result [ring::damping {{1e-9 1.0} {3e-9 -0.4} {5e-9 0.2} {7e-9 -0.05} {9e-9 0.001}} 0.01]
    list [near [dict get $result damping] [zeta_of [expr {log(8.0) / 2}]] 1e-9] \
         [near [dict get $result ringing_hz] 250e6 1e-3] [dict get $result bound]
} -result {1 1 0}

test damping-growing-sine {a growing sine under a kick is an error} -body {
    ring::damping [ring::lobes [kicked_response -0.05 270e6]] 1e-4
} -returnCodes error -match glob -result {*does not settle*}

test damping-growing-lobes {a growing answer of alternating lobes is an error} -body {
    ring::damping {{18.6e-9 -3.0e-3} {20.6e-9 4.9e-3} {22.6e-9 -3.7e-3} {24.6e-9 5.7e-3}
                   {26.6e-9 -3.9e-3} {28.6e-9 6.2e-3} {30.6e-9 -4.7e-3}} 0.01
} -returnCodes error -match glob -result {*does not settle*}

test damping-growing {a second lobe larger than the first is an error} -body {
    ring::damping {{1e-9 0.5} {3e-9 -0.8}} 0.03
} -returnCodes error -match glob -result {*does not settle*}

test damping-again {a lobe above the floor after one below it is an error} -body {
    ring::damping {{1e-9 1.0} {3e-9 -0.1} {5e-9 0.005} {7e-9 -0.02}} 0.01
} -returnCodes error -match glob -result {*above the floor*again*}

test damping-overdamped {a decay with no second lobe gives the floor's bound} -body {
    set points {}
    for {set index 1} {$index <= 1000} {incr index} {
        set t [expr {$index * 10e-12}]
        lappend points [list $t [expr {1e-2 * (exp(-$t / 2e-9) - exp(-$t / 0.5e-9))}]]
    }
    set result [ring::damping [ring::lobes $points] 0.03]
    list [near [dict get $result damping] [zeta_of [expr {log(1 / 0.03)}]] 1e-9] \
         [dict get $result ringing_hz] [dict get $result bound]
} -result {1 0.0 1}

test damping-small-lobe {a second lobe under the floor is taken as none} -body {
    set result [ring::damping {{18.65e-9 12e-3} {21e-9 -6e-6}} 0.01]
    list [format %.3f [dict get $result damping]] [dict get $result bound]
} -result {0.826 1}

test damping-one-lobe {a second lobe above the floor and no third gives the bound from it} -body {
    set result [ring::damping {{1e-9 1.0} {3e-9 -0.05} {5e-9 0.004}} 0.01]
    list [near [dict get $result damping] [zeta_of [expr {log(5.0)}]] 1e-9] \
         [near [dict get $result damping] 0.456 0.001] [dict get $result ringing_hz] [dict get $result bound]
} -result {1 1 0.0 1}

test damping-order {lobes out of time order are an error} -body {
    ring::damping {{3e-9 0.5} {1e-9 -0.2}} 0.03
} -returnCodes error -match glob -result {*not in time order*}

test damping-same-sign {lobes that do not alternate in sign are an error} -body {
    ring::damping {{1e-9 0.5} {3e-9 0.2} {5e-9 -0.1}} 0.03
} -returnCodes error -match glob -result {*do not alternate*}

test damping-garbled {a lobe that is not a number is an error} -body {
    ring::damping {{1e-9 0.5} {3e-9 abc} {5e-9 0.1}} 0.03
} -returnCodes error -match glob -result {*not {time value}*}

test damping-empty {no lobes is an error} -body {
    ring::damping {} 0.03
} -returnCodes error -match glob -result {*no lobe*}

test damping-floor {a floor outside 0 to 1 is an error} -body {
    ring::damping {{1e-9 0.5} {3e-9 -0.2}} 1.5
} -returnCodes error -match glob -result {*between 0 and 1*}

test least-both-orders {the less damped of two loops, in either order} -body {
    set a [dict create damping 0.4 ringing_hz 1e8 bound 0]
    set b [dict create damping 0.7 ringing_hz 0.0 bound 1]
    list [dict get [ring::least_damped $a $b] damping] [dict get [ring::least_damped $b $a] damping]
} -result {0.4 0.4}

# ==============================================================================
# Lobes
# ==============================================================================

test lobes-peaks {each lobe keeps its largest value, wherever it lies} -body {
    ring::lobes {{1 0.1} {2 0.5} {3 0.3} {4 -0.2} {5 -0.6} {6 -0.1} {7 0.05}}
} -result {{2 0.5} {5 -0.6} {7 0.05}}

test lobes-rest {a response that never leaves rest is an error} -body {
    ring::lobes {{1 0} {2 0} {3 0}}
} -returnCodes error -match glob -result {*never leaves rest*}

test lobes-garbled {a point that is not a number is an error} -body {
    ring::lobes {{1 0.1} {2 nan} {3 0.2}}
} -returnCodes error -match glob -result {*not a pair of numbers*}

test lobes-short-point {a point with one value is an error} -body {
    ring::lobes {{1 0.1} {2} {3 0.2}}
} -returnCodes error -match glob -result {*not {time value}*}

# ==============================================================================
# Means over a period
# ==============================================================================

proc rippled {level slope} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 2.5e-12}]
        lappend times $t
        lappend values [expr {$level + $slope * $t + 0.3 * sin(2 * $pi * $t / 500e-12)
                              + 0.1 * sin(4 * $pi * $t / 500e-12 + 0.7)}]
    }
    return [list $times $values]
}

test means-ripple {the ripple of each cycle leaves the mean} -body {
    lassign [rippled 0.9 0.0] times values
    set means [ring::period_means $times $values 0.5e-9 4.5e-9 500e-12 100e-12]
    set worst 0.0
    foreach mean $means {
        set worst [expr {max($worst, abs([lindex $mean 1] - 0.9))}]
    }
    list [llength $means] [expr {$worst < 1e-4}]
} -result {36 1}

test means-slope {on a ramp the mean is the value at the window's centre} -body {
    lassign [rippled 0.0 1e8] times values
    set mean [lindex [ring::period_means $times $values 1e-9 1.5e-9 500e-12 100e-12] 0]
    list [near [lindex $mean 0] 1.25e-9 1e-15] [near [lindex $mean 1] 0.125 1e-4]
} -result {1 1}

test means-outside {a window beyond the waveform is an error} -body {
    lassign [rippled 0.9 0.0] times values
    ring::period_means $times $values 4.8e-9 6e-9 500e-12 100e-12
} -returnCodes error -match glob -result {*no whole period*}

test means-garbled {a waveform value that is not a number is an error} -body {
    ring::period_means {0 1e-9 2e-9} {0.1 abc 0.2} 0 2e-9 1e-9 1e-10
} -returnCodes error -match glob -result {*not a pair of numbers*}

test means-backwards {times that do not rise are an error} -body {
    ring::period_means {0 2e-9 1e-9} {0.1 0.2 0.3} 0 1e-9 1e-9 1e-10
} -returnCodes error -match glob -result {*do not rise*}
