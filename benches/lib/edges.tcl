# ------------------------------------------------------------------------------
# edges.tcl    edge times, phase error and power from waveforms
# ------------------------------------------------------------------------------

namespace eval edges {
    namespace export read_table rising phase_errors lock_figures time_mean mean_power rise_time
}

# ==============================================================================
# Waveform table
# ==============================================================================
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames: one
# header line of vector names, then rows of numbers. Returns a dict from
# vector name to its list of values. Any row that is short or not numeric is an
# error, so that a cut or garbled file never yields a figure.

proc edges::read_table {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "waveform file $path holds fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "waveform file $path has no vector names"
    }
    foreach name $names {
        set columns($name) {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "waveform file $path, line $row: [llength $values] fields, expected $width"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "waveform file $path, line $row: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $columns($name)
    }
    return $table
}

# ==============================================================================
# Rising crossings
# ==============================================================================
# Times at which values cross threshold going up, by linear interpolation.

proc edges::rising {times values threshold} {
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    set crossings {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_value < $threshold && $value >= $threshold} {
            set fraction [expr {($threshold - $previous_value) / ($value - $previous_value)}]
            lappend crossings [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}

# Frequency of a signal about zero from its rising crossings after from, over
# whole cycles. Ten crossings at least, or the figure is too coarse to use.

proc edges::frequency {times values from} {
    set crossings [lmap time [rising $times $values 0.0] {
        expr {$time >= $from ? $time : [continue]}
    }]
    if {[llength $crossings] < 10} {
        error "[llength $crossings] rising crossings after [expr {$from * 1e9}] ns, fewer than 10"
    }
    return [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# ==============================================================================
# Phase error per reference cycle
# ==============================================================================
# For each reference edge, the feedback edge nearest to it gives the error
# (feedback minus reference), so a late feedback edge reads positive.
# Reference edges before the first feedback edge or after the last one are
# skipped, since they have no neighbour on one side.

proc edges::phase_errors {reference feedback} {
    if {[llength $feedback] < 2} {
        error "fewer than two feedback edges"
    }
    set errors {}
    set index 0
    set last [expr {[llength $feedback] - 1}]
    foreach edge $reference {
        if {$edge < [lindex $feedback 0] || $edge > [lindex $feedback end]} {
            continue
        }
        while {$index < $last && [lindex $feedback [expr {$index + 1}]] <= $edge} {
            incr index
        }
        set before [expr {[lindex $feedback $index] - $edge}]
        set after [expr {[lindex $feedback [expr {min($index + 1, $last)}]] - $edge}]
        lappend errors [expr {abs($after) < abs($before) ? $after : $before}]
    }
    return $errors
}

# ==============================================================================
# Lock figures
# ==============================================================================
# Magnitude of the mean error over the last 20 cycles, and magnitude of the
# difference between the mean of the last 10 and of the 10 before.

proc edges::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc edges::lock_figures {errors} {
    if {[llength $errors] < 20} {
        error "[llength $errors] cycles of phase error, at least 20 needed"
    }
    set last20 [lrange $errors end-19 end]
    set error [expr {abs([mean $last20])}]
    set drift [expr {abs([mean [lrange $last20 10 end]] - [mean [lrange $last20 0 9]])}]
    return [list $error $drift]
}

# ==============================================================================
# Time averages
# ==============================================================================
# Trapezoidal time average of a waveform between start and stop, so that the
# uneven steps of a transient weigh by their length.

proc edges::time_mean {times values start stop} {
    if {$stop <= $start} {
        error "empty averaging window"
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "averaging window lies outside the waveform"
    }
    set area 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set low [expr {max($previous_time, $start)}]
            set high [expr {min($time, $stop)}]
            if {$high > $low} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set at_low [expr {$previous_value + $slope * ($low - $previous_time)}]
                set at_high [expr {$previous_value + $slope * ($high - $previous_time)}]
                set area [expr {$area + 0.5 * ($at_low + $at_high) * ($high - $low)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($stop - $start)}]
}

# Mean of supply * current, where current is the current drawn from the
# supply (positive into the circuit).
proc edges::mean_power {times currents supply start stop} {
    return [expr {$supply * [time_mean $times $currents $start $stop]}]
}

# ==============================================================================
# Rise time
# ==============================================================================
# Median time from the low to the high threshold over the rising edges that
# cross both, so that a cut first or last edge does not count.

proc edges::rise_time {times values low high} {
    if {$high <= $low} {
        error "the high threshold must lie above the low one"
    }
    set lows [rising $times $values $low]
    set spans {}
    foreach crossing [rising $times $values $high] {
        set start {}
        foreach candidate $lows {
            if {$candidate > $crossing} {
                break
            }
            set start $candidate
        }
        if {$start ne {}} {
            lappend spans [expr {$crossing - $start}]
        }
    }
    if {[llength $spans] == 0} {
        error "no rising edge crosses both thresholds"
    }
    set spans [lsort -real $spans]
    return [lindex $spans [expr {[llength $spans] / 2}]]
}
