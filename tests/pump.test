# ------------------------------------------------------------------------------
# pump.test    tests of pump charge, lock offset and overlap figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib pump.tcl]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# ==============================================================================
# Charge
# ==============================================================================
# A 50 uA pulse of 200 ps with 20 ps ramps holds 50 uA * 220 ps = 11 fC.

set pulse_times   {0 1e-9 1.01e-9 1.03e-9 1.21e-9 1.23e-9 3e-9}
set pulse_current {0 0    0       50e-6   50e-6   0       0}

test charge-pulse {known pulse charge} -body {
    near [pump::charge $pulse_times $pulse_current 0 3e-9] 10e-15 1e-20
} -result 1

test charge-window {only the part inside the window counts} -body {
    near [pump::charge $pulse_times $pulse_current 1.13e-9 3e-9] 4.5e-15 1e-20
} -result 1

test charge-sign {a sink current gives a negative charge} -body {
    near [pump::charge $pulse_times [lmap value $pulse_current {expr {-$value}}] 0 3e-9] -10e-15 1e-20
} -result 1

test charge-outside {a window past the waveform fails} -body {
    pump::charge $pulse_times $pulse_current 0 4e-9
} -returnCodes error -result {averaging window lies outside the waveform}

test charge-garbled {a non-numeric current fails} -body {
    pump::charge {0 1e-9 2e-9} {0 nan? 0} 0 2e-9
} -returnCodes error -match glob -result {*not a number*}

test charge-length {unequal lists fail} -body {
    pump::charge {0 1e-9 2e-9} {0 1} 0 2e-9
} -returnCodes error -result {time and current lists differ in length}

# ==============================================================================
# Single edge
# ==============================================================================

test edge-one {the edge inside the window} -body {
    near [pump::edge_in {0 1 2 3 4 5} {0 0 1 1 0 0} 0.25 0.5 2.5] 1.25 1e-12
} -result 1

test edge-none {a window without an edge fails} -body {
    pump::edge_in {0 1 2 3} {0 0 0 0} 0.5 0 3
} -returnCodes error -match glob -result {0 rising edges*}

test edge-two {a window with two edges fails} -body {
    pump::edge_in {0 1 2 3 4} {0 1 0 1 0} 0.5 0 4
} -returnCodes error -match glob -result {2 rising edges*}

# ==============================================================================
# Offset of zero net charge
# ==============================================================================
# Charge rises 60 fC a ns: -2 fC at -50 ps, 1 fC at 0 and 4 fC at 50 ps cross
# zero at -16.67 ps.

test zero-bracketed {interpolated between the bracketing points} -body {
    near [pump::zero_offset {-50e-12 0 50e-12} {-2e-15 1e-15 4e-15}] -16.667e-12 1e-15
} -result 1

test zero-order {points in any order give the same zero} -body {
    set forward [pump::zero_offset {-50e-12 0 50e-12} {-2e-15 1e-15 4e-15}]
    set backward [pump::zero_offset {50e-12 -50e-12 0} {4e-15 -2e-15 1e-15}]
    near $forward $backward 1e-18
} -result 1

test zero-late {a zero past the last point is extrapolated} -body {
    near [pump::zero_offset {-50e-12 0 50e-12} {-9e-15 -6e-15 -3e-15}] 100e-12 1e-15
} -result 1

test zero-early {a zero before the first point is extrapolated} -body {
    near [pump::zero_offset {0 -50e-12 50e-12} {5e-15 2e-15 8e-15}] -83.333e-12 1e-15
} -result 1

test zero-bend {a kink uses the pair that brackets zero} -body {
    near [pump::zero_offset {-50e-12 0 50e-12} {-1e-15 1e-15 7e-15}] -25e-12 1e-15
} -result 1

test zero-swapped {charge falling with fb lag fails} -body {
    pump::zero_offset {-50e-12 0 50e-12} {4e-15 1e-15 -2e-15}
} -returnCodes error -match glob -result {*does not rise*}

test zero-duplicate {a repeated offset fails} -body {
    pump::zero_offset {0 0 50e-12} {1e-15 2e-15 4e-15}
} -returnCodes error -match glob -result {*appears twice*}

test zero-single {one point fails} -body {
    pump::zero_offset {0} {1e-15}
} -returnCodes error -result {at least two offsets are needed}

test zero-garbled {a garbled charge fails} -body {
    pump::zero_offset {0 50e-12} {1e-15 4fC}
} -returnCodes error -match glob -result {*not a number*}

# ==============================================================================
# Conduction overlap
# ==============================================================================

proc resample {times values grid} {
    set result {}
    foreach time $grid {
        set index [lsearch -sorted -real -bisect $times $time]
        if {$index >= [llength $times] - 1} {
            lappend result [lindex $values end]
            continue
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $result
}
set grid {}
for {set step 0} {$step <= 500} {incr step} {
    lappend grid [expr {$step * 1e-11}]
}
# Two trapezoids sampled every 10 ps. The up current (negative, as a PMOS
# drain current is reported) ramps from 1 ns to 1.2 ns to -50 uA and back from
# 3 ns to 3.2 ns, so it passes half of its -50 uA full value at 1.1 ns and
# 3.1 ns. The down current passes half of 50 uA at 2.05 ns and 4.05 ns.

set current_up [resample {0 1e-9 1.2e-9 3e-9 3.2e-9 5e-9} {0 0 -50e-6 -50e-6 0 0} $grid]
set current_dn [resample {0 2e-9 2.1e-9 4e-9 4.1e-9 5e-9} {0 0 50e-6 50e-6 0 0} $grid]

test conduction-known {both switches above half from 2.05 ns to 3.1 ns} -body {
    near [pump::conduction_overlap $grid $current_up $current_dn -50e-6 50e-6 0.5 0 5e-9] 1.05e-9 1e-13
} -result 1

test conduction-fraction {a quarter of full current widens the overlap} -body {
    near [pump::conduction_overlap $grid $current_up $current_dn -50e-6 50e-6 0.25 0 5e-9] 1.125e-9 1e-13
} -result 1

test conduction-signs-flipped {both signs flipped give the same overlap} -body {
    set up_positive [lmap value $current_up {expr {-$value}}]
    set dn_negative [lmap value $current_dn {expr {-$value}}]
    near [pump::conduction_overlap $grid $up_positive $dn_negative 50e-6 -50e-6 0.5 0 5e-9] 1.05e-9 1e-13
} -result 1

test conduction-swapped-sign {a current against its full value's sign fails} -body {
    pump::conduction_overlap $grid $current_up $current_dn 50e-6 50e-6 0.5 0 5e-9
} -returnCodes error -match glob -result {the up switch never carries*}

test conduction-order {the down pulse leading gives its own answer} -body {
    set dn_early [resample {0 0.5e-9 0.6e-9 2.5e-9 2.6e-9 5e-9} {0 0 50e-6 50e-6 0 0} $grid]
    near [pump::conduction_overlap $grid $current_up $dn_early -50e-6 50e-6 0.5 0 5e-9] 1.45e-9 1e-13
} -result 1

test conduction-disjoint {pulses apart give no overlap} -body {
    set dn_late [resample {0 3.5e-9 3.6e-9 4.5e-9 4.6e-9 5e-9} {0 0 50e-6 50e-6 0 0} $grid]
    near [pump::conduction_overlap $grid $current_up $dn_late -50e-6 50e-6 0.5 0 5e-9] 0 1e-15
} -result 1

test conduction-window {a window cuts the overlap} -body {
    near [pump::conduction_overlap $grid $current_up $current_dn -50e-6 50e-6 0.5 0 3e-9] 0.95e-9 1e-13
} -result 1

test conduction-outside {a window past the waveform fails} -body {
    pump::conduction_overlap $grid $current_up $current_dn -50e-6 50e-6 0.5 0 6e-9
} -returnCodes error -result {overlap window lies outside the waveform}

test conduction-garbled {a garbled current sample fails} -body {
    pump::conduction_overlap {0 1 2} {0 x 0} {0 1 0} -1 1 0.5 0 2
} -returnCodes error -match glob -result {*not a number*}

test conduction-zero-full {a full current of zero fails} -body {
    pump::conduction_overlap $grid $current_up $current_dn 0 50e-6 0.5 0 5e-9
} -returnCodes error -result {a full switch current of zero}

test conduction-short {a current list shorter than the times fails} -body {
    pump::conduction_overlap $grid [lrange $current_up 1 end] $current_dn -50e-6 50e-6 0.5 0 5e-9
} -returnCodes error -result {time and current lists differ in length}

# ==============================================================================
# Peak and ratio
# ==============================================================================
# A -180 uA spike at 1.1 ns over a -50 uA pulse, and a 30 uA one of the other
# sign at 3.1 ns.

set peak_wave [resample {0 1e-9 1.1e-9 1.2e-9 3e-9 3.1e-9 3.2e-9 5e-9} \
                        {0 0 -180e-6 -50e-6 -50e-6 30e-6 0 0} $grid]

test peak-known {the largest magnitude in the window} -body {
    near [pump::peak $grid $peak_wave 0 5e-9] 180e-6 1e-12
} -result 1

test peak-order {the larger of two spikes wins in either order} -body {
    set reversed [resample {0 1e-9 1.1e-9 1.2e-9 3e-9 3.1e-9 3.2e-9 5e-9} \
                           {0 0 30e-6 -50e-6 -50e-6 -180e-6 0 0} $grid]
    list [near [pump::peak $grid $reversed 0 5e-9] 180e-6 1e-12] \
         [near [pump::peak $grid [lmap value $peak_wave {expr {-$value}}] 0 5e-9] 180e-6 1e-12]
} -result {1 1}

test peak-window {a window past the spike reads the later one} -body {
    near [pump::peak $grid $peak_wave 2e-9 5e-9] 50e-6 1e-12
} -result 1

test peak-empty {a window without samples fails} -body {
    pump::peak $grid $peak_wave 6e-9 7e-9
} -returnCodes error -match glob -result {no samples*}

test peak-missing {a missing current fails} -body {
    pump::peak $grid {} 0 5e-9
} -returnCodes error -result {time and value lists differ in length}

test ratio-known {down over up} -body {
    list [format %.4f [pump::ratio 15.0e-15 12.0e-15]] [format %.4f [pump::ratio 12.0e-15 15.0e-15]]
} -result {1.2500 0.8000}

test ratio-zero {a ratio over zero fails} -body {
    pump::ratio 15e-15 0.0
} -returnCodes error -result {ratio over zero}

test ratio-garbled {a garbled charge fails} -body {
    pump::ratio 15e-15 {}
} -returnCodes error -match glob -result {*not a number*}

# ==============================================================================
# Settled level
# ==============================================================================
# A level rising from 0.507 V toward 0.597 V by 0.7 of its distance a period,
# and one falling from 1.120 V toward 1.025 V by 0.8.

proc approach {first final factor count} {
    lmap index [lrange {0 1 2 3 4 5 6 7} 0 [expr {$count - 1}]] {
        expr {$final + ($first - $final) * pow($factor, $index)}
    }
}

test value-at-known {interpolated between samples} -body {
    near [pump::value_at {0 1e-9 2e-9} {0.5 0.7 0.6} 1.25e-9] 0.675 1e-12
} -result 1

test value-at-ends {both ends of the waveform are inside it} -body {
    list [pump::value_at {0 1e-9 2e-9} {0.5 0.7 0.6} 0] [pump::value_at {0 1e-9 2e-9} {0.5 0.7 0.6} 2e-9]
} -result {0.5 0.6}

test value-at-outside {a time past the waveform fails} -body {
    pump::value_at {0 1e-9 2e-9} {0.5 0.7 0.6} 3e-9
} -returnCodes error -match glob -result {*outside the waveform}

test settled-rising {a rising level is extrapolated to its final value} -body {
    near [pump::settled_level [approach 0.507 0.597 0.7 4]] 0.597 1e-9
} -result 1

test settled-falling {a falling level is extrapolated to its final value} -body {
    near [pump::settled_level [approach 1.120 1.025 0.8 4]] 1.025 1e-9
} -result 1

test settled-last-three {only the last three samples count} -body {
    near [pump::settled_level [linsert [approach 0.507 0.597 0.7 3] 0 0.0]] 0.597 1e-9
} -result 1

test settled-flat {a level within the tolerance is its last sample} -body {
    pump::settled_level {0.6 0.60002 0.60003}
} -result 0.60003

test settled-diverging {growing steps fail} -body {
    pump::settled_level {0.50 0.51 0.53}
} -returnCodes error -match glob -result {*does not settle geometrically}

test settled-slow {steps that barely shrink fail} -body {
    pump::settled_level {0.50 0.51 0.5199}
} -returnCodes error -match glob -result {*does not settle geometrically}

test settled-ringing {steps of changing sign fail} -body {
    pump::settled_level {0.50 0.56 0.53}
} -returnCodes error -match glob -result {*does not settle geometrically}

test settled-short {two samples fail} -body {
    pump::settled_level {0.50 0.56}
} -returnCodes error -result {2 samples, at least three needed}

test settled-garbled {a garbled sample fails} -body {
    pump::settled_level {0.50 0.56 0.5x}
} -returnCodes error -match glob -result {*not a number*}

# ==============================================================================
# Gate travel
# ==============================================================================

test travel-up {up gate from 1.8 V to 0.8 V of a 0.6 V level} -body {
    near [pump::gate_travel $grid [resample {0 1e-9 2e-9 5e-9} {1.8 1.8 0.8 1.8} $grid] 1.8 0.6 0 5e-9] 83.333 1e-3
} -result 1

test travel-dn {down gate to 1.1 V of a 1.0 V level} -body {
    near [pump::gate_travel $grid [resample {0 1e-9 2e-9 5e-9} {0 0 1.1 0} $grid] 0.0 1.0 0 5e-9] 110.0 1e-3
} -result 1

test travel-flat {an on level equal to the rail fails} -body {
    pump::gate_travel {0 1} {0 0} 0.0 0.0 0 1
} -returnCodes error -result {on level equals the off rail}

# ==============================================================================
# Period alternation
# ==============================================================================

proc alternating {first second count} {
    set edges {0.0}
    for {set index 1} {$index < $count} {incr index} {
        set period [expr {$index % 2 ? $first : $second}]
        lappend edges [expr {[lindex $edges end] + $period}]
    }
    return $edges
}

test alternation-known {8.003 and 7.997 ns alternate by 6 ps} -body {
    near [pump::alternation [alternating 8.003e-9 7.997e-9 9]] 6e-12 1e-18
} -result 1

test alternation-order {the short period first gives the same magnitude} -body {
    near [pump::alternation [alternating 7.997e-9 8.003e-9 9]] 6e-12 1e-18
} -result 1

test alternation-none {an even train gives zero} -body {
    near [pump::alternation [alternating 8e-9 8e-9 9]] 0 1e-18
} -result 1

test alternation-short {fewer than five edges fail} -body {
    pump::alternation {0 8e-9 16e-9 24e-9}
} -returnCodes error -match glob -result {4 edges*}

test alternation-order-edges {edges out of order fail} -body {
    pump::alternation {0 8e-9 24e-9 16e-9 32e-9}
} -returnCodes error -result {edges are not in rising order}

# ==============================================================================
# Excursion
# ==============================================================================

test excursion-both {rise and fall about a level} -body {
    lassign [pump::excursion {0 1 2 3 4} {0.85 0.90 0.85 0.80 0.85} 0.85 0 4] rise fall
    list [near $rise 0.05 1e-12] [near $fall 0.05 1e-12]
} -result {1 1}

test excursion-unequal {unequal rise and fall keep their order} -body {
    lassign [pump::excursion {0 1 2 3 4} {0.85 1.00 0.85 0.82 0.85} 0.85 0 4] rise fall
    list [near $rise 0.15 1e-12] [near $fall 0.03 1e-12]
} -result {1 1}

test excursion-empty {a window without samples fails} -body {
    pump::excursion {0 1 2} {0 1 0} 0 5 6
} -returnCodes error -match glob -result {no samples*}


# ==============================================================================
# Ripple phasors and spur
# ==============================================================================
# 1 mV at 125 MHz and 0.3 mV at 62.5 MHz on a ramp, sampled every 20 ps.

proc ripple {first second} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set time [expr {$k * 20e-12}]
        lappend times $time
        lappend values [expr {0.9 + 2e5 * $time + $first * cos(2 * acos(-1) * 125e6 * $time + 0.7)
                              + $second * cos(2 * acos(-1) * 62.5e6 * $time - 1.0)}]
    }
    return [list $times $values]
}

proc polar {phasors} {
    lmap phasor $phasors {
        lassign $phasor re im
        list [format %.4f [expr {hypot($re, $im) * 1e3}]] [format %.3f [expr {atan2($im, $re)}]]
    }
}

test phasors-known {both components come back with their phases, drift removed} -body {
    lassign [ripple 1e-3 0.3e-3] times values
    polar [pump::phasors $times $values 4e-9 36e-9 {125e6 62.5e6}]
} -result {{1.0000 0.700} {0.3000 -1.000}}

test phasors-order {frequencies in the other order give the same phasors} -body {
    lassign [ripple 1e-3 0.3e-3] times values
    polar [pump::phasors $times $values 4e-9 36e-9 {62.5e6 125e6}]
} -result {{0.3000 -1.000} {1.0000 0.700}}

test phasors-part-cycle {a window of part of a cycle fails} -body {
    lassign [ripple 1e-3 0.3e-3] times values
    pump::phasors $times $values 4e-9 34e-9 {125e6 62.5e6}
} -returnCodes error -match glob -result {*not a whole number*}

test phasors-outside {a window past the waveform fails} -body {
    lassign [ripple 1e-3 0.3e-3] times values
    pump::phasors $times $values 12e-9 44e-9 {125e6}
} -returnCodes error -match glob -result {*outside the waveform*}

test spur-one-path {1 MHz of deviation at 125 MHz is -47.96 dBc} -body {
    format %.2f [pump::spur_dbc {{1e-3 0}} {1e9} 125e6]
} -result -47.96

test spur-paths-add {two paths in phase add, in antiphase cancel} -body {
    list [format %.2f [pump::spur_dbc {{1e-3 0} {0 1e-3}} {1e9 1e9} 125e6]] \
         [format %.2f [pump::spur_dbc {{1e-3 0} {0.5e-3 0}} {1e9 -1e9} 125e6]]
} -result {-44.95 -53.98}

test spur-garbled {a gain that is not a number fails} -body {
    pump::spur_dbc {{1e-3 0}} {fast} 125e6
} -returnCodes error -match glob -result {*not a number*}

test spur-short {one phasor for two gains fails} -body {
    pump::spur_dbc {{1e-3 0}} {1e9 2e9} 125e6
} -returnCodes error -match glob -result {*against 2 gains*}
