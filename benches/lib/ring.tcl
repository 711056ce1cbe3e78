# ------------------------------------------------------------------------------
# ring.tcl    damping of a loop from its response to a charge kick
# ------------------------------------------------------------------------------
# A short charge pulse into a loop's integrating node moves the node, and the
# loop brings it back. A second-order loop answers with A exp(-s t) sin(w t +
# p), whose extrema are half a ringing period apart and fall by exp(-s pi / w)
# from one to the next, so the ratio of the first two lobes of opposite sign
# gives the damping:
#
#     d = ln(a1 / |a2|),   zeta = d / sqrt(pi^2 + d^2),   f = 1 / (2 (t2 - t1))
#
# A lobe below floor times the first is taken as none: the loop is then at
# least as damped as that floor allows, and the figure is that bound.

source [file join [file dirname [file normalize [info script]]] clocks.tcl]

namespace eval ring {
    namespace export period_means lobes damping least_damped
}

# ==============================================================================
# Means over a period
# ==============================================================================
# The node carries the ripple of each output cycle. Its mean over one period,
# taken every step from start to stop, is free of that ripple. Each mean is
# given as {centre mean}; the integral is trapezoidal and read between points
# by interpolation.

proc ring::period_means {times values start stop period step} {
    clocks::check_wave $times $values
    foreach {name value} [list start $start stop $stop period $period step $step] {
        if {![clocks::number $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {$period <= 0 || $step <= 0} {
        error "period and step must be positive"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop - $start < $period * (1 - 1e-9)} {
        error "no whole period between [format %.4g $start] and [format %.4g $stop] s inside the waveform"
    }
    set integral [list 0.0]
    set sum 0.0
    foreach t1 [lrange $times 0 end-1] t2 [lrange $times 1 end] v1 [lrange $values 0 end-1] v2 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v1 + $v2) * ($t2 - $t1)}]
        lappend integral $sum
    }
    set means {}
    for {set from $start} {$from + $period <= $stop * (1 + 1e-12)} {set from [expr {$from + $step}]} {
        set to [expr {$from + $period}]
        set mean [expr {([integral_at $times $values $integral $to]
                         - [integral_at $times $values $integral $from]) / $period}]
        lappend means [list [expr {$from + $period / 2.0}] $mean]
    }
    return $means
}

# The running integral at time t, by binary search for the interval that
# holds it and the trapezoid from its start.
proc ring::integral_at {times values integral t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t1 [lindex $times $low]
    set t2 [lindex $times $high]
    set v1 [lindex $values $low]
    set v2 [lindex $values $high]
    set dt [expr {$t - $t1}]
    set slope [expr {($v2 - $v1) / ($t2 - $t1)}]
    return [expr {[lindex $integral $low] + $v1 * $dt + 0.5 * $slope * $dt * $dt}]
}

# ==============================================================================
# Lobes
# ==============================================================================
# The deviation from rest, as {time value} pairs, split where it changes sign.
# Each lobe is given by its extremum as {time value}, in time order.

proc ring::lobes {points} {
    if {[llength $points] < 3} {
        error "a response needs three points or more"
    }
    set lobes {}
    set peak {}
    set sign 0
    foreach point $points {
        if {[llength $point] != 2} {
            error "response point '$point' is not {time value}"
        }
        lassign $point time value
        if {![clocks::number $time] || ![clocks::number $value]} {
            error "response point '$point' is not a pair of numbers"
        }
        set here [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}]
        if {$here == 0} {
            continue
        }
        if {$here != $sign} {
            if {$peak ne {}} {
                lappend lobes $peak
            }
            set sign $here
            set peak $point
        } elseif {abs($value) > abs([lindex $peak 1])} {
            set peak $point
        }
    }
    if {$peak ne {}} {
        lappend lobes $peak
    }
    if {$lobes eq {}} {
        error "the response never leaves rest"
    }
    return $lobes
}

# ==============================================================================
# Damping
# ==============================================================================
# From the first two lobes, as a dict of damping, ringing_hz (0 when no second
# lobe stands above the floor) and bound (1 when the damping is the floor's
# bound and not a reading).

proc ring::damping {lobes floor} {
    if {![clocks::number $floor] || $floor <= 0 || $floor >= 1} {
        error "floor '$floor' must lie between 0 and 1"
    }
    if {[llength $lobes] < 1} {
        error "no lobe to read"
    }
    set pi [expr {acos(-1.0)}]
    lassign [lindex $lobes 0] t1 a1
    if {$a1 == 0} {
        error "the first lobe is zero"
    }
    set bound [expr {log(1.0 / $floor)}]
    if {[llength $lobes] < 2 || abs([lindex $lobes 1 1]) < $floor * abs($a1)} {
        return [dict create damping [expr {$bound / sqrt($pi * $pi + $bound * $bound)}] ringing_hz 0.0 bound 1]
    }
    lassign [lindex $lobes 1] t2 a2
    if {$t2 <= $t1} {
        error "lobes are not in time order"
    }
    set decrement [expr {log(abs($a1) / abs($a2))}]
    if {$decrement <= 0} {
        error [format "the second lobe (%.3g) is no smaller than the first (%.3g): the loop does not settle" $a2 $a1]
    }
    return [dict create damping [expr {$decrement / sqrt($pi * $pi + $decrement * $decrement)}] \
                ringing_hz [expr {1.0 / (2.0 * ($t2 - $t1))}] bound 0]
}

# The less damped of two loops' results.
proc ring::least_damped {first second} {
    foreach result [list $first $second] {
        if {![dict exists $result damping] || ![clocks::number [dict get $result damping]]} {
            error "result '$result' holds no damping"
        }
    }
    return [expr {[dict get $second damping] < [dict get $first damping] ? $second : $first}]
}
