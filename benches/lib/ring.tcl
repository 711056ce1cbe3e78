# ------------------------------------------------------------------------------
# ring.tcl    damping of a loop from its response to a charge kick
# ------------------------------------------------------------------------------
# A short charge pulse into a loop's integrating node moves the node, and the
# loop brings it back. The first lobe of the answer is mostly the pulse's own
# fast decay. The loop's ringing follows as lobes of alternating sign, half a
# ringing period apart, each exp(-s pi / w) times the one before, and the
# damping is read from ringing lobes 2 to n that stand above floor times the
# first:
#
#     d = ln(|a2| / |an|) / (n - 2),   zeta = d / sqrt(pi^2 + d^2),
#     f = (n - 2) / (2 (tn - t2))
#
# A lobe no smaller than the one before it means the loop does not settle,
# and is an error. With no second lobe above the floor the damping is at least
# that of d = ln(1 / floor), and with a second but no third at least that of
# d = ln(|a2| / (floor |a1|)). Either figure is flagged as a bound.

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
# The result is a dict of damping, ringing_hz (0 when fewer than two lobes of
# the ringing stand above the floor) and bound (1 when the damping is a bound
# and not a reading).

proc ring::damping {lobes floor} {
    if {![clocks::number $floor] || $floor <= 0 || $floor >= 1} {
        error "floor '$floor' must lie between 0 and 1"
    }
    if {[llength $lobes] < 1} {
        error "no lobe to read"
    }
    set previous {}
    foreach lobe $lobes {
        if {[llength $lobe] != 2 || ![clocks::number [lindex $lobe 0]] || ![clocks::number [lindex $lobe 1]]} {
            error "lobe '$lobe' is not {time value}"
        }
        if {$previous ne {}} {
            if {[lindex $lobe 0] <= [lindex $previous 0]} {
                error "lobes are not in time order"
            }
            if {[lindex $lobe 1] * [lindex $previous 1] >= 0} {
                error "lobes at [format %.4g [lindex $previous 0]] and [format %.4g [lindex $lobe 0]] s do not alternate in sign"
            }
        }
        set previous $lobe
    }
    lassign [lindex $lobes 0] t1 a1
    if {$a1 == 0} {
        error "the first lobe is zero"
    }
    set level [expr {$floor * abs($a1)}]

    # ringing above the floor
    set ringing {}
    set index 1
    while {$index < [llength $lobes] && abs([lindex $lobes $index 1]) >= $level} {
        lappend ringing [lindex $lobes $index]
        incr index
    }
    foreach lobe [lrange $lobes $index end] {
        if {abs([lindex $lobe 1]) >= $level} {
            error [format "the lobe at %.4g s (%.3g) stands above the floor (%.3g) again: the loop does not settle" \
                       {*}$lobe $level]
        }
    }

    # every lobe smaller than the one before
    set before $a1
    foreach lobe $ringing {
        lassign $lobe time value
        if {abs($value) >= abs($before)} {
            error [format "the lobe at %.4g s (%.3g) is no smaller than the one before (%.3g): the loop does not settle" \
                       $time $value $before]
        }
        set before $value
    }

    switch [llength $ringing] {
        0 {
            set decrement [expr {log(1.0 / $floor)}]
            set frequency 0.0
            set bound 1
        }
        1 {
            set decrement [expr {log(abs([lindex $ringing 0 1]) / $level)}]
            set frequency 0.0
            set bound 1
        }
        default {
            lassign [lindex $ringing 0] t2 a2
            lassign [lindex $ringing end] tn an
            set pairs [expr {[llength $ringing] - 1}]
            set decrement [expr {log(abs($a2) / abs($an)) / $pairs}]
            set frequency [expr {$pairs / (2.0 * ($tn - $t2))}]
            set bound 0
        }
    }
    set pi [expr {acos(-1.0)}]
    return [dict create damping [expr {$decrement / sqrt($pi * $pi + $decrement * $decrement)}] \
                ringing_hz $frequency bound $bound]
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
