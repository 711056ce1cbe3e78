# ------------------------------------------------------------------------------
# clocks.tcl    crossings, duty cycle and quadrature of clock phases
# ------------------------------------------------------------------------------

namespace eval clocks {
    namespace export crossings period duty_cycles phase_lags quadrature_errors
    namespace export farthest largest spread settle_time
    variable least_cycles 4
}

# ==============================================================================
# Checks
# ==============================================================================
# A number must be finite. Tcl takes nan and inf as doubles, and a simulator
# can write either.

proc clocks::number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {abs($value) < 1e300}} finite] && $finite}]
}

proc clocks::check_wave {times values} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "a waveform needs two points or more"
    }
    set previous {}
    foreach time $times value $values {
        if {![number $time] || ![number $value]} {
            error "waveform point '$time $value' is not a pair of numbers"
        }
        if {$previous ne {} && $time <= $previous} {
            error "waveform times do not rise at $time"
        }
        set previous $time
    }
}

proc clocks::check_edges {edges what} {
    foreach edge $edges {
        if {![number $edge]} {
            error "$what edge '$edge' is not a number"
        }
    }
}

# ==============================================================================
# Crossings
# ==============================================================================
# Times at which the waveform passes threshold in the given direction (rise or
# fall), by linear interpolation between points.

proc clocks::crossings {times values threshold direction} {
    check_wave $times $values
    set sign [dict get {rise 1.0 fall -1.0} $direction]
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [expr {$sign * ([lindex $values 0] - $threshold)}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$sign * ($value - $threshold)}]
        if {$previous_value < 0 && $value >= 0} {
            set fraction [expr {-$previous_value / ($value - $previous_value)}]
            lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Edges inside a window.
proc clocks::inside {edges start stop} {
    return [lmap edge $edges {expr {$edge >= $start && $edge <= $stop ? $edge : [continue]}}]
}

# Rising and falling edges of one output inside a window, as {rises falls}.
# Their period must lie within 1 % of the expected one, or the divider is not
# dividing; what names the output in that error.
proc clocks::window_edges {times values threshold start stop expected what} {
    set rises [inside [crossings $times $values $threshold rise] $start $stop]
    set falls [inside [crossings $times $values $threshold fall] $start $stop]
    set period [period $rises]
    if {abs($period / $expected - 1.0) > 0.01} {
        error [format "%s has a period of %.1f ps, not %.1f ps" $what [expr {$period * 1e12}] \
                   [expr {$expected * 1e12}]]
    }
    return [list $rises $falls]
}

# ==============================================================================
# Period
# ==============================================================================
# Mean period over the rising edges, which must be evenly spaced within
# tolerance (a fraction of the period), so that a divider that skips or
# doubles an edge gives no period.

proc clocks::period {rises {tolerance 0.05}} {
    variable least_cycles
    check_edges $rises rising
    if {[llength $rises] < $least_cycles + 1} {
        error "[llength $rises] rising edges, at least [expr {$least_cycles + 1}] needed"
    }
    set mean [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    if {$mean <= 0} {
        error "rising edges are not in time order"
    }
    foreach first [lrange $rises 0 end-1] second [lrange $rises 1 end] {
        if {abs($second - $first - $mean) > $tolerance * $mean} {
            error "cycle of [format %.4g [expr {($second - $first) * 1e12}]] ps against a mean of [format %.4g [expr {$mean * 1e12}]] ps"
        }
    }
    return $mean
}

# ==============================================================================
# Duty cycle
# ==============================================================================
# Percent high time of each whole cycle, from a rising edge to the next, with
# the falling edge between them.

proc clocks::duty_cycles {rises falls} {
    variable least_cycles
    check_edges $rises rising
    check_edges $falls falling
    set duties {}
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set between [lmap edge $falls {expr {$edge > $start && $edge < $stop ? $edge : [continue]}}]
        if {[llength $between] != 1} {
            error "[llength $between] falling edges in the cycle from [format %.4g [expr {$start * 1e9}]] ns"
        }
        lappend duties [expr {100.0 * ([lindex $between 0] - $start) / ($stop - $start)}]
    }
    if {[llength $duties] < $least_cycles} {
        error "[llength $duties] whole cycles, at least $least_cycles needed"
    }
    return $duties
}

# ==============================================================================
# Phase
# ==============================================================================
# Lag in degrees, 0 to 360, from each reference rising edge to the first
# rising edge of the other phase at or after it, modulo the period. Reference
# edges after the other phase's last edge are skipped.

proc clocks::phase_lags {reference other period} {
    variable least_cycles
    check_edges $reference reference
    check_edges $other other
    if {![number $period] || $period <= 0} {
        error "period '$period' is not positive"
    }
    set lags {}
    set index 0
    foreach edge $reference {
        while {$index < [llength $other] && [lindex $other $index] < $edge} {
            incr index
        }
        if {$index == [llength $other]} {
            break
        }
        set lag [expr {fmod([lindex $other $index] - $edge, $period)}]
        lappend lags [expr {360.0 * $lag / $period}]
    }
    if {[llength $lags] < $least_cycles} {
        error "[llength $lags] phase lags, at least $least_cycles needed"
    }
    return $lags
}

# Signed departures from 90 degrees of each adjacent pair, in the order of
# phases (the last pair wraps to the first), the largest of each pair's
# cycles. phases is a list of four rising-edge lists.

proc clocks::quadrature_errors {phases period} {
    if {[llength $phases] != 4} {
        error "[llength $phases] phases, four needed"
    }
    set errors {}
    for {set index 0} {$index < 4} {incr index} {
        set lags [phase_lags [lindex $phases $index] [lindex $phases [expr {($index + 1) % 4}]] $period]
        lappend errors [largest [lmap lag $lags {expr {$lag - 90.0}}]]
    }
    return $errors
}

# ==============================================================================
# Worst values
# ==============================================================================

proc clocks::check_numbers {values} {
    if {$values eq {}} {
        error "no values to judge"
    }
    foreach value $values {
        if {![number $value]} {
            error "value '$value' is not a number"
        }
    }
}

# The value farthest from centre, with its sign.
proc clocks::farthest {values centre} {
    check_numbers $values
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value - $centre) > abs($worst - $centre)} {
            set worst $value
        }
    }
    return $worst
}

# The value of largest magnitude, with its sign.
proc clocks::largest {values} {
    return [farthest $values 0.0]
}

# Largest less smallest, which shows how far a figure still moves from cycle
# to cycle.
proc clocks::spread {values} {
    check_numbers $values
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# ==============================================================================
# Settling
# ==============================================================================
# Each value belongs to a whole cycle, from one edge to the next, so edges
# holds one more entry than values. The settled value is the mean over the
# cycles that start at or after settled_from. The settling time is the end of
# the last cycle that lies more than tolerance from it, or the start of the
# first cycle when none does. A figure that still moves in that last stretch
# gives the end of the last cycle, which the caller must read as not settled.

proc clocks::settle_time {edges values settled_from tolerance} {
    check_edges $edges cycle
    check_numbers $values
    if {[llength $edges] != [llength $values] + 1} {
        error "[llength $edges] edges for [llength $values] cycles, one more edge than cycles needed"
    }
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        if {$second <= $first} {
            error "cycle edges are not in time order at $second"
        }
    }
    if {![number $settled_from]} {
        error "settled_from '$settled_from' is not a number"
    }
    if {![number $tolerance] || $tolerance <= 0} {
        error "tolerance '$tolerance' is not positive"
    }

    # settled value
    set settled {}
    foreach start [lrange $edges 0 end-1] value $values {
        if {$start >= $settled_from} {
            lappend settled $value
        }
    }
    if {$settled eq {}} {
        error "no whole cycle starts at or after [format %.4g $settled_from] s"
    }
    set mean [expr {double([tcl::mathop::+ {*}$settled]) / [llength $settled]}]

    # last cycle away from it
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $mean) > $tolerance} {
            return [lindex $edges $index+1]
        }
    }
    return [lindex $edges 0]
}
