# ------------------------------------------------------------------------------
# blocks.test    tests of the pump, filter and bias figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib edges.tcl]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib blocks.tcl]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

proc printed {values} {
    lmap value $values {format %.4g $value}
}

proc relative {actual expected tolerance} {
    expr {abs($actual / $expected - 1.0) <= $tolerance}
}

# Impedance {re im} of R in parallel with C at f.
proc parallel_rc {resistance capacitance f} {
    set b [expr {2 * acos(-1) * $f * $resistance * $capacitance}]
    list [expr {$resistance / (1 + $b * $b)}] [expr {-$resistance * $b / (1 + $b * $b)}]
}

# Decade sweep of ten points a decade, as the deck runs it.
proc decades {start stop} {
    set frequencies {}
    for {set index 0} {$start * 10 ** ($index / 10.0) <= $stop * 1.0001} {incr index} {
        lappend frequencies [expr {$start * 10 ** ($index / 10.0)}]
    }
    return $frequencies
}

# ==============================================================================
# Thresholds
# ==============================================================================
# A comparator output falling from 1.8 to 0 V between 0.40 and 0.41 V, and one
# rising between 1.30 and 1.31 V: both pass 0.9 V half way.

set steps {0.38 0.39 0.40 0.41 0.42}
set falling {1.8 1.8 1.8 0.0 0.0}

test crossing-falling {falling output} -body {
    near [blocks::crossing $steps $falling 0.9] 0.405 1e-9
} -result 1

test crossing-rising {rising output} -body {
    near [blocks::crossing {1.28 1.29 1.30 1.31 1.32} {0.0 0.0 0.0 1.8 1.8} 0.9] 1.305 1e-9
} -result 1

test crossing-interpolated {uneven swing interpolates} -body {
    near [blocks::crossing {0.0 1.0} {0.0 1.8} 0.45] 0.25 1e-9
} -result 1

test crossing-none {an output that never switches fails} -body {
    blocks::crossing $steps {1.8 1.8 1.8 1.8 1.8} 0.9
} -returnCodes error -match glob -result {*never passes*}

test crossing-twice {an output that switches twice fails} -body {
    blocks::crossing $steps {1.8 0.0 1.8 0.0 0.0} 0.9
} -returnCodes error -match glob -result {*3 times*}

test crossing-garbled {a value that is not a number fails} -body {
    blocks::crossing $steps {1.8 1.8 x 0.0 0.0} 0.9
} -returnCodes error -match glob -result {*not a number*}

test crossing-short {lists of unequal length fail} -body {
    blocks::crossing $steps {1.8 0.0} 0.9
} -returnCodes error -match glob -result {*5 points against 2 values*}

# ==============================================================================
# Interpolation
# ==============================================================================

test interpolate-inside {between two points} -body {
    near [blocks::interpolate {0.40 0.625 0.85} {10 20 40} 0.7375] 30 1e-9
} -result 1

test interpolate-ends {both end points} -body {
    list [blocks::interpolate {0.4 0.6} {1.0 3.0} 0.4] [blocks::interpolate {0.4 0.6} {1.0 3.0} 0.6]
} -result {1.0 3.0}

test interpolate-outside {a point outside the trace fails} -body {
    blocks::interpolate {0.4 0.6} {1.0 3.0} 0.7
} -returnCodes error -match glob -result {*outside the trace*}

test interpolate-order {falling points fail} -body {
    blocks::interpolate {0.6 0.4} {1.0 3.0} 0.5
} -returnCodes error -result {trace points are not in rising order}

# ==============================================================================
# Impedances
# ==============================================================================
# 30 kOhm in parallel with 0.5 pF: the pole is at 10.61 MHz.

test resistance-parallel {R of R || C at 1 kHz and at the pole} -body {
    list [relative [blocks::parallel_resistance [parallel_rc 30e3 0.5e-12 1e3]] 30e3 1e-9] \
         [relative [blocks::parallel_resistance [parallel_rc 30e3 0.5e-12 10.61e6]] 30e3 1e-9]
} -result {1 1}

test resistance-capacitive {a pure capacitance has no resistance} -body {
    blocks::parallel_resistance {0.0 -1e6}
} -returnCodes error -match glob -result {*no positive resistance*}

test capacitance-known {C of 20 pF with a 1 GOhm leak, at 1 MHz} -body {
    relative [blocks::capacitance 1e6 [parallel_rc 1e9 20e-12 1e6]] 20e-12 1e-9
} -result 1

test capacitance-inductive {an inductive impedance fails} -body {
    blocks::capacitance 1e6 {0.0 100.0}
} -returnCodes error -match glob -result {*not capacitive*}

test pole-known {pole of 30 kOhm and 0.5 pF from a decade sweep} -body {
    set frequencies [decades 1e3 1e9]
    set impedances [lmap f $frequencies {parallel_rc 30e3 0.5e-12 $f}]
    relative [blocks::pole_frequency $frequencies $impedances] [expr {1 / (2 * acos(-1) * 30e3 * 0.5e-12)}] 0.005
} -result 1

test pole-none {a sweep that stops short of the pole fails} -body {
    set frequencies [decades 1e3 1e6]
    blocks::pole_frequency $frequencies [lmap f $frequencies {parallel_rc 30e3 0.5e-12 $f}]
} -returnCodes error -match glob -result {*never falls through -45*}

# ==============================================================================
# Pump currents
# ==============================================================================

test pump-up {up current flows in} -body {
    printed [blocks::pump_currents {0.4 0.85} {5.0e-5 4.9e-5} up]
} -result {0.4 5e-05 0.85 4.9e-05}

test pump-down {down current flows out and reads positive} -body {
    printed [blocks::pump_currents {0.4 0.85} {-5.1e-5 -5.2e-5} down]
} -result {0.4 5.1e-05 0.85 5.2e-05}

test pump-swapped {an up current flowing out fails} -body {
    blocks::pump_currents {0.4 0.85} {-5.0e-5 -4.9e-5} up
} -returnCodes error -match glob -result {up current at vz = 0.4 V*wrong sign*}

test pump-short {a missing current fails} -body {
    blocks::pump_currents {0.4 0.85} {5.0e-5} up
} -returnCodes error -match glob -result {*2 pump points against 1 currents*}

test switch-levels {up drives up and clears upb; down drives dn and clears dnb} -body {
    list [blocks::switch_levels up 1.8] [blocks::switch_levels down 1.8] [blocks::switch_levels idle 1.8]
} -result {{1.8 0.0 0.0 1.8} {0.0 1.8 1.8 0.0} {0.0 1.8 0.0 1.8}}

# ==============================================================================
# Whole measurement on made-up results
# ==============================================================================
# spice::run is replaced by one that writes the files a run would, for a
# filter of known values: Rp of 23, 26, 30, 34, 38 kOhm with 0.5 pF, Cz of
# 20 pF, thresholds at 0.40 and 1.30 V, pumps of 50 uA (up) and 52 uA (down)
# and proportional pumps eight times as large. In the gain run the integral
# pump's charge a cycle grows by 71.4 uA and the proportional pump's by
# 816 uA times the offset, 1.4 and 2 times the DC currents at vcm.

set folder [file join [temporaryDirectory] blocks_cases]
file delete -force $folder
file mkdir $folder
set settings [dict create dir $folder vdd 1.8 header header.spice netlist netlist.spice]
set resistances {23e3 26e3 30e3 34e3 38e3}
set leave_out {}

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.10e $value}] {  }]"
    }
    close $channel
}

# Three 8 ns cycles with fb at 0, skew early and skew late, and in cycles 1
# and 2 a 1 ns pulse of each current whose charge is gain times the offset
# plus a common part that the slope must drop.
proc write_gain_run {path skews gains} {
    set rows {}
    for {set step 0} {$step <= 2800} {incr step} {
        set time [expr {$step * 10e-12}]
        set cycle [expr {min(int(($time - 2e-9) / 8e-9), 2)}]
        set offset [expr {$cycle == 0 ? 0.0 : [lindex $skews $cycle-1]}]
        set in_cycle [expr {$time - $cycle * 8e-9}]
        set ref [expr {$in_cycle >= 4e-9 && $in_cycle < 8e-9 ? 1.8 : 0.0}]
        set fb [expr {$in_cycle >= 4e-9 + $offset && $in_cycle < 8e-9 + $offset ? 1.8 : 0.0}]
        set pulse [expr {$cycle > 0 && $in_cycle >= 4.5e-9 && $in_cycle <= 5.5e-9 ? 1.0 / 1.0e-9 : 0.0}]
        set integral [expr {$pulse * ([lindex $gains 0] * $offset + 0.4e-15)}]
        set proportional [expr {$pulse * ([lindex $gains 1] * $offset - 1.1e-15)}]
        lappend rows [list $time $ref $fb $integral $proportional]
    }
    write_table $path {time v(ref_buf) v(fb) i(vvz) i(vip)} $rows
}

rename spice::run spice::real_run
proc spice::run {settings name text} {
    global resistances leave_out
    set folder [dict get $settings dir]
    if {[string match *_gain $name]} {
        write_gain_run [file join $folder $name.txt] {-50e-12 50e-12} \
            [list [expr {1.4 * 51e-6}] [expr {2.0 * 408e-6 * (1 + 0.1 * (0.89 - 0.85))}]]
    } elseif {[string match *_pump $name]} {
        foreach state {up down} sign {1 -1} current {50e-6 52e-6} {
            write_table [file join $folder ${name}_$state.txt] {v-sweep i(vvz) i(vip)} \
                [lmap vz {0.40 0.625 0.85 1.075 1.30} {
                    list $vz [expr {$sign * $current}] [expr {$sign * 8 * $current * (1 + 0.1 * ($vz - 0.85))}]
                }]
        }
    } else {
        set rows {}
        for {set step 0} {$step <= 750} {incr step} {
            set vz [expr {0.15 + 0.002 * $step}]
            lappend rows [list $vz [expr {$vz < 0.40 ? 1.8 : 0.0}] [expr {$vz > 1.30 ? 1.8 : 0.0}]]
        }
        write_table [file join $folder ${name}_window.txt] {v-sweep v(vz_low) v(vz_high)} $rows
        foreach code {0 1 2 3 4} resistance $resistances {
            write_table [file join $folder ${name}_rp$code.txt] {frequency z_re z_im} \
                [lmap f [decades 1e3 1e9] {list $f {*}[parallel_rc $resistance 0.5e-12 $f]}]
        }
        write_table [file join $folder ${name}_cz.txt] {frequency z_re z_im} \
            [lmap f [decades 1e3 1e9] {list $f {*}[parallel_rc 1e12 20e-12 $f]}]
    }
    foreach file $leave_out {
        file delete [file join $folder $file]
    }
    return "vcm_dc = 8.9e-01\n${name}_done"
}

test figures-keys {exactly the keys of the loop model} -body {
    lsort [dict keys [blocks::loop_figures $settings]]
} -result {cp cz i_dn i_scale i_up ip_dn ip_scale ip_up rp vcm vz_th_high vz_th_low}

test figures-values {known filter and pump values come back} -body {
    set figures [blocks::loop_figures $settings]
    list [dict get $figures vcm] \
         [near [dict get $figures vz_th_low] 0.40 0.002] [near [dict get $figures vz_th_high] 1.30 0.002] \
         [lmap r [dict get $figures rp] expected $resistances {relative $r $expected 1e-6}] \
         [relative [dict get $figures cz] 20e-12 1e-6] [relative [dict get $figures cp] 0.5e-12 0.005] \
         [relative [dict get $figures i_scale] 1.4 0.01] [relative [dict get $figures ip_scale] 2.0 0.01] \
         [printed [dict get $figures i_up]] [printed [dict get $figures i_dn]] \
         [relative [dict get $figures ip_up] [expr {2.0 * 400e-6 * (1 + 0.1 * (0.89 - 0.85))}] 0.01] \
         [relative [dict get $figures ip_dn] [expr {2.0 * 416e-6 * (1 + 0.1 * (0.89 - 0.85))}] 0.01]
} -result {8.9e-01 1 1 {1 1 1 1 1} 1 1 1 1 {0.4 7e-05 0.625 7e-05 0.85 7e-05 1.075 7e-05 1.3 7e-05} {0.4 7.28e-05 0.625 7.28e-05 0.85 7.28e-05 1.075 7.28e-05 1.3 7.28e-05} 1 1}

test figures-missing {a result file that was not written fails} -body {
    set leave_out blocks_filter_cz.txt
    blocks::loop_figures $settings
} -cleanup {
    set leave_out {}
} -returnCodes error -match glob -result {*blocks_filter_cz.txt is missing*}

test deck-pump {the pump runs at trim code 4 and the deck ends in its marker} -body {
    set deck [blocks::pump_deck $settings blocks_pump]
    list [regexp {(?n)^xpump\s+up upb dn dnb i_cp ctl_lo ctl_lo ctl_hi vz vp vcm vdd 0 charge_pump$} $deck] \
         [regexp {echo blocks_pump_done\n\.endc\n\.end$} $deck]
} -result {1 1}

test deck-filter {window sweep to vdd less 0.15 V, five Rp codes and one Cz run} -body {
    set deck [blocks::filter_deck $settings blocks_filter]
    list [regexp {(?n)^dc vvz 0.15 1.650 2e-3$} $deck] [regexp -all {(?n)^ac dec } $deck] \
         [regexp {(?n)^ip_inj\s+vcm\s+vp\s} $deck] [regexp {(?n)^iz_inj\s+0\s+vz\s} $deck]
} -result {1 6 1 1}

rename spice::run {}
rename spice::real_run spice::run
file delete -force $folder
