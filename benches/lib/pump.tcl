# ------------------------------------------------------------------------------
# pump.tcl    charge, lock offset, overlap and levels of the pumps
# ------------------------------------------------------------------------------

namespace eval pump {
    namespace export charge edge_in zero_offset conduction_overlap peak ratio value_at settled_level
    namespace export gate_travel alternation excursion
}

source [file join [file dirname [file normalize [info script]]] edges.tcl]

proc pump::numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what holds '$value', which is not a number"
        }
    }
}

# ==============================================================================
# Charge over a window
# ==============================================================================

proc pump::charge {times currents start stop} {
    numbers times $times
    numbers currents $currents
    if {[llength $times] != [llength $currents]} {
        error "time and current lists differ in length"
    }
    return [expr {[edges::time_mean $times $currents $start $stop] * ($stop - $start)}]
}

# ==============================================================================
# Single edge in a window
# ==============================================================================
# A cycle must hold exactly one rising edge of each clock, or its offset is
# meaningless.

proc pump::edge_in {times values threshold start stop} {
    numbers times $times
    numbers values $values
    set found {}
    foreach edge [edges::rising $times $values $threshold] {
        if {$edge >= $start && $edge < $stop} {
            lappend found $edge
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] rising edges between $start and $stop, expected one"
    }
    return [lindex $found 0]
}

# ==============================================================================
# Offset of zero net charge
# ==============================================================================
# Net charge rises with fb lag, because the up pulse grows. The zero is
# interpolated between the two points that bracket it, or extrapolated from
# the two points nearest to it when none do. A slope that is not positive
# means a swapped pump or a failed point, so it is an error.

proc pump::zero_offset {offsets charges} {
    numbers offsets $offsets
    numbers charges $charges
    if {[llength $offsets] != [llength $charges]} {
        error "offset and charge lists differ in length"
    }
    if {[llength $offsets] < 2} {
        error "at least two offsets are needed"
    }
    set points [lsort -real -index 0 [lmap offset $offsets charge $charges {list $offset $charge}]]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] low_offset low_charge
        lassign [lindex $points $index] high_offset high_charge
        if {$high_offset == $low_offset} {
            error "offset $low_offset appears twice"
        }
        if {$high_charge <= $low_charge} {
            error "net charge does not rise with fb lag between $low_offset and $high_offset"
        }
    }

    set pair {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        set low [lindex $points [expr {$index - 1}]]
        set high [lindex $points $index]
        if {[lindex $low 1] <= 0 && [lindex $high 1] >= 0} {
            set pair [list $low $high]
            break
        }
    }
    if {$pair eq {}} {
        set pair [expr {[lindex $points 0 1] > 0 ? [lrange $points 0 1] : [lrange $points end-1 end]}]
    }
    lassign $pair low high
    lassign $low low_offset low_charge
    lassign $high high_offset high_charge
    return [expr {$low_offset - $low_charge * ($high_offset - $low_offset) / ($high_charge - $low_charge)}]
}

# ==============================================================================
# Intervals above a threshold
# ==============================================================================

proc pump::intervals {times values threshold start stop} {
    set intervals {}
    set opened {}
    set previous_time {}
    foreach time $times value $values {
        set on [expr {$value > $threshold}]
        if {$previous_time ne {}} {
            if {$on != $previous_on} {
                set crossing [expr {$previous_time + ($threshold - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                if {$on} {
                    set opened $crossing
                } else {
                    lappend intervals [list $opened $crossing]
                    set opened {}
                }
            }
        } elseif {$on} {
            set opened $time
        }
        set previous_time $time
        set previous_value $value
        set previous_on $on
    }
    if {$opened ne {}} {
        lappend intervals [list $opened $previous_time]
    }

    set clipped {}
    foreach interval $intervals {
        lassign $interval low high
        set low [expr {max($low, $start)}]
        set high [expr {min($high, $stop)}]
        if {$high > $low} {
            lappend clipped [list $low $high]
        }
    }
    return $clipped
}

# ==============================================================================
# Conduction overlap
# ==============================================================================
# Time within the window during which both switches carry more than the given
# fraction of their own full current. Each current is taken relative to its
# full value, so a PMOS drain current reported negative counts as conducting
# when its full value is negative too.

proc pump::conduction_overlap {times up_current dn_current up_full dn_full fraction start stop} {
    numbers times $times
    numbers {up current} $up_current
    numbers {down current} $dn_current
    numbers {full currents and fraction} [list $up_full $dn_full $fraction]
    if {[llength $times] != [llength $up_current] || [llength $times] != [llength $dn_current]} {
        error "time and current lists differ in length"
    }
    if {$stop <= $start || [lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "overlap window lies outside the waveform"
    }
    if {$up_full == 0 || $dn_full == 0} {
        error "a full switch current of zero"
    }
    if {$fraction <= 0 || $fraction >= 1} {
        error "fraction $fraction is not between 0 and 1"
    }

    set up_share [lmap value $up_current {expr {$value / $up_full}}]
    set dn_share [lmap value $dn_current {expr {$value / $dn_full}}]
    set up_intervals [intervals $times $up_share $fraction $start $stop]
    set dn_intervals [intervals $times $dn_share $fraction $start $stop]
    foreach name {up dn} {
        if {[llength [set ${name}_intervals]] == 0} {
            error "the $name switch never carries [format %g $fraction] of its full current in the window"
        }
    }
    set total 0.0
    foreach up $up_intervals {
        foreach dn $dn_intervals {
            set low [expr {max([lindex $up 0], [lindex $dn 0])}]
            set high [expr {min([lindex $up 1], [lindex $dn 1])}]
            if {$high > $low} {
                set total [expr {$total + $high - $low}]
            }
        }
    }
    return $total
}

# ==============================================================================
# Peak magnitude and ratio
# ==============================================================================

proc pump::peak {times values start stop} {
    numbers times $times
    numbers values $values
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    set peak {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop && ($peak eq {} || abs($value) > $peak)} {
            set peak [expr {abs($value)}]
        }
    }
    if {$peak eq {}} {
        error "no samples between $start and $stop"
    }
    return $peak
}

proc pump::ratio {numerator denominator} {
    numbers {ratio terms} [list $numerator $denominator]
    if {$denominator == 0} {
        error "ratio over zero"
    }
    return [expr {double($numerator) / $denominator}]
}

# ==============================================================================
# Settled level
# ==============================================================================
# Value of a waveform at one time, interpolated between its samples.

proc pump::value_at {times values time} {
    numbers times $times
    numbers values $values
    numbers time [list $time]
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "time and value lists differ in length or hold one sample"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    set index [expr {min($index, [llength $times] - 2)}]
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Final value of a node that approaches it geometrically, from its last three
# samples one period apart (Aitken's extrapolation). Steps below the tolerance
# count as settled. A step that changes sign, grows or shrinks by less than
# 2 % means the node does not settle as one pole within reach, so nothing is
# extrapolated and the call fails.

proc pump::settled_level {samples {tolerance 1e-4}} {
    numbers samples $samples
    if {[llength $samples] < 3} {
        error "[llength $samples] samples, at least three needed"
    }
    lassign [lrange $samples end-2 end] first second third
    set step [expr {$second - $first}]
    set next_step [expr {$third - $second}]
    if {abs($next_step) < $tolerance} {
        return $third
    }
    set factor [expr {$step == 0 ? 2.0 : $next_step / $step}]
    if {$factor <= 0 || $factor >= 0.98} {
        error "the level steps [format %.3g $step] then [format %.3g $next_step] and does not settle geometrically"
    }
    return [expr {$third + $next_step * $factor / (1.0 - $factor)}]
}

# ==============================================================================
# Gate travel
# ==============================================================================
# Percentage of the way from the off rail to the on level that a switch gate
# reaches within the window. 100 or more means the switch turned fully on.

proc pump::gate_travel {times values rest level start stop} {
    numbers levels [list $rest $level]
    if {$level == $rest} {
        error "on level equals the off rail"
    }
    lassign [excursion $times $values $rest $start $stop] rise fall
    set reach [expr {$level > $rest ? $rise : $fall}]
    return [expr {100.0 * $reach / abs($level - $rest)}]
}

# ==============================================================================
# Period alternation
# ==============================================================================
# Mean of the even periods less the mean of the odd ones, as a magnitude. A
# load that toggles at half the clock rate shows here and nowhere else.

proc pump::alternation {edges} {
    numbers edges $edges
    if {[llength $edges] < 5} {
        error "[llength $edges] edges, at least five needed"
    }
    set sums {0.0 0.0}
    set counts {0 0}
    for {set index 1} {$index < [llength $edges]} {incr index} {
        set period [expr {[lindex $edges $index] - [lindex $edges [expr {$index - 1}]]}]
        if {$period <= 0} {
            error "edges are not in rising order"
        }
        set parity [expr {$index % 2}]
        lset sums $parity [expr {[lindex $sums $parity] + $period}]
        lset counts $parity [expr {[lindex $counts $parity] + 1}]
    }
    return [expr {abs([lindex $sums 0] / [lindex $counts 0] - [lindex $sums 1] / [lindex $counts 1])}]
}

# ==============================================================================
# Excursion from a reference level
# ==============================================================================
# Largest rise above and largest fall below the reference within the window,
# both as positive numbers.

proc pump::excursion {times values reference start stop} {
    numbers times $times
    numbers values $values
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    set rise 0.0
    set fall 0.0
    set seen 0
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        incr seen
        set rise [expr {max($rise, $value - $reference)}]
        set fall [expr {max($fall, $reference - $value)}]
    }
    if {$seen == 0} {
        error "no samples between $start and $stop"
    }
    return [list $rise $fall]
}

# ==============================================================================
# Ripple and spur
# ==============================================================================
# Phasors {re im} of the given frequencies in a waveform between start and
# stop, as peak amplitudes against time zero. They are fitted by least squares
# together with a straight line, so that a slow drift of vz neither leaks into
# them nor takes part of them. The window must hold a whole number of cycles
# of each frequency.

proc pump::phasors {times values start stop frequencies} {
    numbers times $times
    numbers values $values
    numbers frequencies $frequencies
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "the window lies outside the waveform"
    }
    foreach frequency $frequencies {
        set cycles [expr {($stop - $start) * $frequency}]
        if {$cycles < 0.999 || abs($cycles - round($cycles)) > 1e-3} {
            error "the window holds [format %.4f $cycles] cycles of [format %.4g $frequency] Hz, not a whole number"
        }
    }

    # basis: 1, t', then cos and sin of each frequency in t' = t - middle
    set middle [expr {($start + $stop) / 2.0}]
    set omegas [lmap frequency $frequencies {expr {2.0 * acos(-1.0) * $frequency}}]
    set rows {}
    foreach time $times {
        set offset [expr {$time - $middle}]
        set row [list 1.0 $offset]
        foreach omega $omegas {
            lappend row [expr {cos($omega * $offset)}] [expr {sin($omega * $offset)}]
        }
        lappend rows $row
    }
    set size [llength [lindex $rows 0]]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set products [lmap row $rows value $values {expr {[lindex $row $i] * $value}}]
        lappend vector [edges::time_mean $times $products $start $stop]
        set matrix_row {}
        for {set j 0} {$j < $size} {incr j} {
            set products [lmap row $rows {expr {[lindex $row $i] * [lindex $row $j]}}]
            lappend matrix_row [edges::time_mean $times $products $start $stop]
        }
        lappend matrix $matrix_row
    }
    set coefficients [solve $matrix $vector]

    # a cos(w t') + b sin(w t') is Re{(a - j b) exp(j w t')}
    set result {}
    foreach omega $omegas {cosine_part sine_part} [lrange $coefficients 2 end] {
        set shift [expr {-$omega * $middle}]
        lappend result [list [expr {$cosine_part * cos($shift) + $sine_part * sin($shift)}] \
                             [expr {$cosine_part * sin($shift) - $sine_part * cos($shift)}]]
    }
    return $result
}

# Gaussian elimination with partial pivoting.
proc pump::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Narrowband FM spur in dBc: each path's phasor of ripple in volts times its
# gain in Hz/V gives a phasor of frequency deviation, the paths add, and the
# sideband is the deviation over twice the modulating frequency.
proc pump::spur_dbc {phasors gains frequency} {
    if {[llength $phasors] == 0 || [llength $phasors] != [llength $gains]} {
        error "[llength $phasors] ripple phasors against [llength $gains] gains"
    }
    numbers gains $gains
    numbers frequency [list $frequency]
    set re 0.0
    set im 0.0
    foreach phasor $phasors gain $gains {
        if {[llength $phasor] != 2} {
            error "ripple phasor '$phasor' is not {re im}"
        }
        numbers phasor $phasor
        lassign $phasor phasor_re phasor_im
        set re [expr {$re + $gain * $phasor_re}]
        set im [expr {$im + $gain * $phasor_im}]
    }
    set deviation [expr {hypot($re, $im)}]
    if {$deviation <= 0.0 || $frequency <= 0.0} {
        error "no frequency deviation at [format %.4g $frequency] Hz"
    }
    return [expr {20.0 * log10($deviation / (2.0 * $frequency))}]
}
