# ------------------------------------------------------------------------------
# lockrun.tcl    figures of the lock run and the model comparison
# ------------------------------------------------------------------------------

namespace eval lockrun {
    namespace export count_error correction_sign step_error difference alternation
}

proc lockrun::check_numbers {name values {least 1}} {
    if {[llength $values] < $least} {
        error "$name holds [llength $values] values, at least $least needed"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$name holds '$value', which is not a number"
        }
    }
}

# ==============================================================================
# Cycle count
# ==============================================================================
# Tank cycles (rising differential crossings) between each pair of neighbouring
# fb edges; the figure is the largest difference from the ratio.

proc lockrun::count_error {tank_edges fb_edges ratio} {
    check_numbers "fb edge list" $fb_edges 2
    check_numbers "tank edge list" $tank_edges
    set worst 0
    set index 0
    set total [llength $tank_edges]
    foreach start [lrange $fb_edges 0 end-1] stop [lrange $fb_edges 1 end] {
        if {$stop <= $start} {
            error "fb edges are not in rising order"
        }
        set count 0
        while {$index < $total && [lindex $tank_edges $index] < $start} {
            incr index
        }
        while {$index < $total && [lindex $tank_edges $index] < $stop} {
            incr count
            incr index
        }
        set worst [expr {max($worst, abs($count - $ratio))}]
    }
    return $worst
}

# ==============================================================================
# Direction of the correction
# ==============================================================================
# errors are fb minus ref at each reference edge from the first edge after the
# step, settled is the error before the step, vp holds vp at the same edges and
# vp_settled its value before the step. A late fb (positive offset) must raise
# vp, which speeds the oscillator, and the offset must then shrink. The result
# is 1 when both hold and -1 otherwise.

proc lockrun::correction_sign {errors settled vp vp_settled {early 3}} {
    check_numbers "phase error list" $errors [expr {$early + 1}]
    check_numbers "vp list" $vp [expr {$early + 1}]
    set offset [expr {[lindex $errors 0] - $settled}]
    if {$offset == 0} {
        error "the lock run starts with no phase offset to correct"
    }
    set moved 0.0
    foreach value [lrange $vp 1 $early] {
        set moved [expr {$moved + ($value - $vp_settled) / $early}]
    }
    set smallest [expr {abs($offset)}]
    foreach error [lrange $errors 1 end] {
        set smallest [expr {min($smallest, abs($error - $settled))}]
    }
    set direction [expr {$moved * $offset > 0}]
    set shrinks [expr {$smallest < 0.5 * abs($offset)}]
    return [expr {$direction && $shrinks ? 1 : -1}]
}

# ==============================================================================
# Model against transistors
# ==============================================================================
# Each response is the phase error at the reference edges of a run with the
# step less that of the same run without it (the held run), cycle by cycle
# over the cycles that both runs hold, so that a drift of the start state,
# present in both, leaves the response. The figure is the largest difference
# of the two responses over the cycles that both hold, as a percent of the
# step.

proc lockrun::difference {stepped held} {
    check_numbers "stepped run's phase errors" $stepped 2
    check_numbers "held run's phase errors" $held 2
    set cycles [expr {min([llength $stepped], [llength $held])}]
    return [lmap error [lrange $stepped 0 $cycles-1] base [lrange $held 0 $cycles-1] {expr {$error - $base}}]
}

proc lockrun::step_error {transistor model step} {
    check_numbers "transistor response" $transistor 2
    check_numbers "model response" $model 2
    if {$step == 0} {
        error "a step of zero has no response to compare"
    }
    set cycles [expr {min([llength $transistor], [llength $model])}]
    set worst 0.0
    foreach measured [lrange $transistor 0 $cycles-1] modelled [lrange $model 0 $cycles-1] {
        set worst [expr {max($worst, abs($measured - $modelled))}]
    }
    return [expr {100.0 * $worst / abs($step)}]
}

# ==============================================================================
# Alternation
# ==============================================================================
# Peak-to-peak size of a pattern that repeats every second reference cycle.
# Each error is taken against the mean of its neighbours, which removes a
# ramp, and the signs are folded by the cycle's parity.

proc lockrun::alternation {errors} {
    check_numbers "phase error list" $errors 4
    set sum 0.0
    set count 0
    for {set index 1} {$index < [llength $errors] - 1} {incr index} {
        set middle [expr {[lindex $errors $index] - ([lindex $errors $index-1] + [lindex $errors $index+1]) / 2.0}]
        set sum [expr {$sum + ($index % 2 ? -$middle : $middle)}]
        incr count
    }
    return [expr {abs($sum / $count)}]
}
