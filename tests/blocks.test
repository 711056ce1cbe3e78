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
# A pump's charge a cycle at offset phi: a gain alone gives gain * phi, a
# triple {I K tau} the fading excess I (phi + K tau (1 - exp(-|phi| / tau))),
# signed as phi.
proc pump_charge {spec phi} {
    if {[llength $spec] == 1} {
        return [expr {$spec * $phi}]
    }
    lassign $spec current excess tau
    set sign [expr {$phi < 0 ? -1.0 : 1.0}]
    return [expr {$current * ($phi + $sign * $excess * $tau * (1.0 - exp(-abs($phi) / $tau)))}]
}

# Cycles after the fifth run with vp free, where the proportional pump
# delivers free_fraction of its charge.
set free_fraction 1.0

proc write_gain_run {path skews gains} {
    global free_fraction
    set rows {}
    set cycles [llength $skews]
    set last [expr {int(($cycles + 1.5) * 800)}]
    for {set step 0} {$step <= $last} {incr step} {
        set time [expr {$step * 10e-12}]
        set cycle [expr {min(int(($time - 2e-9) / 8e-9), $cycles)}]
        set offset [expr {$cycle == 0 ? 0.0 : [lindex $skews $cycle-1]}]
        set in_cycle [expr {$time - $cycle * 8e-9}]
        set ref [expr {$in_cycle >= 4e-9 && $in_cycle < 8e-9 ? 1.8 : 0.0}]
        set fb [expr {$in_cycle >= 4e-9 + $offset && $in_cycle < 8e-9 + $offset ? 1.8 : 0.0}]
        set pulse [expr {$cycle > 0 && $in_cycle >= 4.5e-9 && $in_cycle <= 5.5e-9 ? 1.0 / 1.0e-9 : 0.0}]
        set integral [expr {$pulse * ([pump_charge [lindex $gains 0] $offset] + 0.4e-15)}]
        set share [expr {$cycle > 5 ? $free_fraction : 1.0}]
        set proportional [expr {$pulse * $share * ([pump_charge [lindex $gains 1] $offset] - 1.1e-15)}]
        lappend rows [list $time $ref $fb $integral $proportional]
    }
    write_table $path {time v(ref_buf) v(fb) i(vvz) i(vip)} $rows
}

set gain_specs [list [expr {1.4 * 51e-6}] [expr {2.0 * 408e-6 * (1 + 0.1 * (0.89 - 0.85))}]]

rename spice::run spice::real_run
proc spice::run {settings name text} {
    global resistances leave_out
    set folder [dict get $settings dir]
    if {[string match *_gain $name]} {
        global gain_specs
        write_gain_run [file join $folder $name.txt] {-50e-12 50e-12 150e-12 -150e-12 0 -50e-12 50e-12} $gain_specs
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
} -result {cp cz i_dn i_excess i_ratio i_scale i_tau i_up ip_delivered ip_dn ip_excess ip_ratio ip_scale ip_tau ip_up rp vcm vz_th_high vz_th_low}

test figures-free-share {the proportional gain is the held one, and the free share is printed apart} -body {
    set free_fraction 0.66
    set figures [blocks::loop_figures $settings]
    list [relative [dict get $figures ip_delivered] 0.66 0.01] [relative [dict get $figures ip_scale] 2.0 0.01] \
         [relative [dict get $figures i_scale] 1.4 0.01] [dict get $figures ip_ratio]
} -cleanup {
    set free_fraction 1.0
} -result {1 1 1 1.0}

test figures-no-excess {pumps whose slope holds out to the outer skews carry no excess} -body {
    set figures [blocks::loop_figures $settings]
    lmap key {i_excess i_ratio ip_excess ip_ratio} {dict get $figures $key}
} -result {0.0 1.0 0.0 1.0}

test figures-excess {a fading excess is found from the gain run} -body {
    # DC currents at vcm as the pump tables give them: 51 uA integral and
    # 408 uA times 1.004 proportional
    set proportional_dc [expr {408e-6 * (1 + 0.1 * (0.89 - 0.85))}]
    set gain_specs [list {51e-6 0.8 40e-12} [list $proportional_dc 1.5 70e-12]]
    set figures [blocks::loop_figures $settings]
    list [relative [dict get $figures i_excess] 0.8 0.02] [relative [dict get $figures i_tau] 40e-12 0.02] \
         [relative [dict get $figures ip_excess] 1.5 0.02] [relative [dict get $figures ip_tau] 70e-12 0.02] \
         [relative [expr {[dict get $figures ip_ratio] * [dict get $figures ip_scale]}] 1.0 1e-9]
} -cleanup {
    set gain_specs [list [expr {1.4 * 51e-6}] [expr {2.0 * 408e-6 * (1 + 0.1 * (0.89 - 0.85))}]]
} -result {1 1 1 1 1}

test excess-known {the closed form gives back K and tau} -body {
    # I = 50 uA, K = 1, tau = 60 ps, a = 50 ps
    set x [expr {exp(-50.0 / 60.0)}]
    set inner [expr {50e-6 * (1 + 60.0 * (1 - $x) / 50.0)}]
    set outer [expr {50e-6 * (1 + 60.0 * $x * (1 - $x * $x) / 100.0)}]
    lassign [blocks::excess 50e-6 $inner $outer 50e-12] excess tau
    list [format %.4f $excess] [format %.2f [expr {$tau * 1e12}]]
} -result {1.0000 60.00}

test excess-swapped {outer slopes above the inner one give no excess} -body {
    blocks::excess 50e-6 60.6e-6 83.9e-6 50e-12
} -result {0.0 0.0}

test excess-below-dc {an inner slope at or below the DC current gives no excess} -body {
    blocks::excess 50e-6 45e-6 40e-6 50e-12
} -result {0.0 0.0}

test excess-outer-below-dc {an outer slope below the DC current holds the ratio at 0.01} -body {
    lassign [blocks::excess 50e-6 80e-6 40e-6 50e-12] excess tau
    expr {$tau < 13e-12 && $tau > 12e-12 && $excess > 0}
} -result 1

test excess-garbled {text fails} -body {
    blocks::excess 50e-6 fast 40e-6 50e-12
} -returnCodes error -match glob -result {*not a number*}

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
    set leave_out blocks_impedance_cz.txt
    blocks::loop_figures $settings
} -cleanup {
    set leave_out {}
} -returnCodes error -match glob -result {*blocks_impedance_cz.txt is missing*}

test deck-gain-hold {the gain deck holds vp for five cycles, then frees it on the filter} -body {
    set deck [blocks::gain_deck $settings blocks_gain]
    list [regexp {(?n)^vip\s+vp_pump vp\s+0$} $deck] \
         [regexp {(?n)^vhold_on hold_on 0 pwl\(0 1 4\.1e-08 1 4\.11e-08 0\)$} $deck] \
         [regexp {(?n)^shold\s+vp\s+vp_hold hold_on 0 hold_switch$} $deck] \
         [regexp {(?n)^vhold\s+vp_hold vcm 0$} $deck] \
         [regexp {tran 10p 6\.8e-0?8 0 10p} $deck]
} -result {1 1 1 1 1}

test deck-gain-load {vp carries the vco cell at band 8 and tail 8 with its tank held, and the top wire} -body {
    set deck [blocks::gain_deck $settings blocks_gain]
    list [regexp {(?n)^xvco\s+vz vp ctl_lo ctl_lo ctl_lo ctl_hi ctl_lo ctl_lo ctl_lo ctl_hi 0 0 i_tail i_cmp_vco v_swing v_var$} $deck] \
         [regexp -all {(?n)^v(tank_p|tank_n|coil_ct)\s+\S+\s+0 0\.7$} $deck] \
         [regexp {(?n)^cw_vp\s+vp\s+0\s+20f$} $deck] \
         [regexp {(?n)^xld_i_(tail|cmp_vco)\s} $deck] [regexp {(?n)^xld_i_cml_q\s} $deck]
} -result {1 3 1 0 1}

test deck-pump {the pump runs at trim code 4 and the deck ends in its marker} -body {
    set deck [blocks::pump_deck $settings blocks_pump]
    list [regexp {(?n)^xpump\s+up upb dn dnb i_cp ctl_lo ctl_lo ctl_hi vz vp vcm vdd 0 charge_pump$} $deck] \
         [regexp {echo blocks_pump_done\n\.endc\n\.end$} $deck]
} -result {1 1}

test deck-filter {window sweep to vdd less 0.15 V and no small-signal run} -body {
    set deck [blocks::filter_deck $settings blocks_filter]
    list [regexp {(?n)^dc vvz 0.15 1.650 2e-3$} $deck] [regexp -all {(?n)^ac dec } $deck] \
         [regexp {(?n)^xpump\s} $deck] [regexp {(?n)^xvco\s} $deck]
} -result {1 0 0 0}

test deck-impedance {five Rp codes and one Cz run with the idle pumps and the vco cell on the filter} -body {
    set deck [blocks::impedance_deck $settings blocks_impedance]
    list [regexp -all {(?n)^ac dec } $deck] [regexp {(?n)^dc } $deck] \
         [regexp {(?n)^ip_inj\s+vcm\s+vp\s} $deck] [regexp {(?n)^iz_inj\s+0\s+vz\s} $deck] \
         [regexp {(?n)^xpump\s+ctl_lo ctl_hi ctl_lo ctl_hi i_cp ctl_lo ctl_lo ctl_hi vz vp vcm vdd 0 charge_pump$} $deck] \
         [regexp {(?n)^xvco\s+vz vp } $deck] [regexp {(?n)^cw_vp\s+vp\s+0\s+20f$} $deck] \
         [regexp {(?n)^xld_i_cp\s} $deck]
} -result {6 0 1 1 1 1 1 0}

rename spice::run {}
rename spice::real_run spice::run
file delete -force $folder
