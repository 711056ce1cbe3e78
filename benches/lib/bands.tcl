# ------------------------------------------------------------------------------
# bands.tcl    band coverage, overlap and tuning-slope figures
# ------------------------------------------------------------------------------
# A band is a pair {f_low_vz f_high_vz}: its frequencies at the low and the
# high end of the vz window, in band-code order.

namespace eval bands {
    namespace export coverage overlap_min span_min steepest
}

proc bands::check {bands} {
    if {[llength $bands] < 2} {
        error "fewer than two bands"
    }
    foreach band $bands {
        if {[llength $band] != 2 || ![string is double -strict [lindex $band 0]]
                || ![string is double -strict [lindex $band 1]]} {
            error "band '$band' is not a pair of frequencies"
        }
    }
}

proc bands::range {band} {
    lassign $band first second
    return [list [expr {min($first, $second)}] [expr {max($first, $second)}]]
}

# ==============================================================================
# Continuous coverage
# ==============================================================================
# The bands' ranges merged into connected stretches; the stretch holding centre
# is returned as {low high}. Where no stretch holds it, the nearest one is.

proc bands::coverage {bands centre} {
    check $bands
    set ranges [lsort -real -index 0 [lmap band $bands {range $band}]]
    set stretches {}
    lassign [lindex $ranges 0] low high
    foreach next [lrange $ranges 1 end] {
        lassign $next next_low next_high
        if {$next_low <= $high} {
            set high [expr {max($high, $next_high)}]
        } else {
            lappend stretches [list $low $high]
            lassign $next low high
        }
    }
    lappend stretches [list $low $high]

    set best {}
    set best_distance Inf
    foreach stretch $stretches {
        lassign $stretch low high
        set distance [expr {$centre < $low ? $low - $centre : ($centre > $high ? $centre - $high : 0.0)}]
        if {$distance < $best_distance} {
            set best $stretch
            set best_distance $distance
        }
    }
    return $best
}

# ==============================================================================
# Least overlap of neighbours
# ==============================================================================
# Width of the common range of each pair of adjacent codes, negative for a gap.

proc bands::overlap_min {bands} {
    check $bands
    set least Inf
    foreach this [lrange $bands 0 end-1] next [lrange $bands 1 end] {
        lassign [range $this] low high
        lassign [range $next] next_low next_high
        set least [expr {min($least, min($high, $next_high) - max($low, $next_low))}]
    }
    return $least
}

# Least span over the window, signed: a band that falls with vz gives a
# negative span.
proc bands::span_min {bands} {
    check $bands
    set least Inf
    foreach band $bands {
        lassign $band first second
        set least [expr {min($least, $second - $first)}]
    }
    return $least
}

# ==============================================================================
# Tuning slope
# ==============================================================================

proc bands::check_curve {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 3} {
        error "a curve needs three or more points with one value each"
    }
    foreach x [lrange $xs 0 end-1] next [lrange $xs 1 end] {
        if {$next <= $x} {
            error "curve points are not in rising order"
        }
    }
}

# Control voltage of the steepest rising slope: the largest slope between
# neighbours, refined by a parabola through it and its neighbours' slopes.
proc bands::steepest {xs ys} {
    check_curve $xs $ys
    set middles {}
    set slopes {}
    foreach x [lrange $xs 0 end-1] y [lrange $ys 0 end-1] next_x [lrange $xs 1 end] next_y [lrange $ys 1 end] {
        lappend middles [expr {($x + $next_x) / 2.0}]
        lappend slopes [expr {($next_y - $y) / ($next_x - $x)}]
    }
    set best 0
    for {set index 1} {$index < [llength $slopes]} {incr index} {
        if {[lindex $slopes $index] > [lindex $slopes $best]} {
            set best $index
        }
    }
    set middle [lindex $middles $best]
    if {$best == 0 || $best == [llength $slopes] - 1} {
        return $middle
    }
    set left [lindex $slopes [expr {$best - 1}]]
    set peak [lindex $slopes $best]
    set right [lindex $slopes [expr {$best + 1}]]
    set curvature [expr {$left - 2.0 * $peak + $right}]
    if {$curvature >= 0} {
        return $middle
    }
    set spacing [expr {([lindex $middles [expr {$best + 1}]] - [lindex $middles [expr {$best - 1}]]) / 2.0}]
    return [expr {$middle + 0.5 * $spacing * ($left - $right) / $curvature}]
}
