# ------------------------------------------------------------------------------
# cold.test    tests of the cold swing, divider and margin figures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib cold.tcl]

# ==============================================================================
# Divider and tank traces
# ==============================================================================
# Written into a scratch folder as ngspice's wrdata writes them, 25 ps a row
# over 20 ns: d1 of a divider on a 4 GHz tank rising once a nanosecond, the
# same with the cycle at 16 ns lost, one running free at 1.1 ns, the good one
# with a garbled value or a nan at 14.95 ns, and a tank of 4 GHz whose
# differential peak falls from 1.2 to 0.8 V at 12 ns.

set cases [file join [temporaryDirectory] cold_cases]
file delete -force $cases
file mkdir $cases

proc divider_rows {period {lost {}} {replaced {}}} {
    set pi [expr {acos(-1.0)}]
    set rows {}
    for {set index 0} {$index <= 800} {incr index} {
        set time [expr {$index * 25e-12}]
        set value [expr {0.855 + 0.8 * sin(2.0 * $pi * $time / $period)}]
        if {$lost ne {} && $time > [lindex $lost 0] - 1e-15 && $time < [lindex $lost 1] + 1e-15} {
            set value 0.05
        }
        set value [format %.10e $value]
        if {$index == 598 && $replaced ne {}} {
            set value $replaced
        }
        lappend rows [list [format %.10e $time] $value]
    }
    return $rows
}

proc write_rows {name names rows} {
    global cases
    set channel [open [file join $cases $name] w]
    puts $channel " [format %-17s time] [join $names {  }]"
    foreach row $rows {
        puts $channel " [join $row {  }] "
    }
    close $channel
}

write_rows divider_divides.txt {v(xfbdiv.d1)} [divider_rows 1e-9]
write_rows divider_skips.txt {v(xfbdiv.d1)} [divider_rows 1e-9 {15.525e-9 16.475e-9}]
write_rows divider_free.txt {v(xfbdiv.d1)} [divider_rows 1.1e-9]
write_rows divider_garbled.txt {v(xfbdiv.d1)} [divider_rows 1e-9 {} 6.1e-0.1]
write_rows divider_nan.txt {v(xfbdiv.d1)} [divider_rows 1e-9 {} -nan]

set tank_rows {}
for {set index 0} {$index <= 800} {incr index} {
    set time [expr {$index * 25e-12}]
    set amplitude [expr {$time < 12e-9 - 1e-15 ? 0.6 : 0.4}]
    set phase [expr {cos(2.0 * acos(-1.0) * 4e9 * $time)}]
    lappend tank_rows [lmap value [list $time [expr {0.9 + $amplitude * $phase}] [expr {0.9 - $amplitude * $phase}]] {
        format %.10e $value
    }]
}
write_rows core_tank.txt {v(tank_p) v(tank_n)} $tank_rows

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# Square wave of the given period from 0 to stop, sampled every step.
proc square {period stop {step 1e-12} {high 1.8}} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {fmod($time, $period) < $period / 2.0 ? $high : 0.0}]
    }
    return [list $times $values]
}

# ==============================================================================
# Division
# ==============================================================================

test divides-right {a 2 GHz output of a 4 GHz drive divides} -body {
    lassign [square 500e-12 6e-9] times values
    cold::divides $times $values 0.9 1e-9 500e-12
} -result 1

test divides-undivided {the drive's own rate is not a division} -body {
    lassign [square 250e-12 6e-9] times values
    cold::divides $times $values 0.9 1e-9 500e-12
} -result 0

test divides-free-running {a divider running 5 % slow fails} -body {
    lassign [square 525e-12 6e-9] times values
    cold::divides $times $values 0.9 1e-9 500e-12
} -result 0

test divides-skipped {one missing edge fails} -body {
    lassign [square 500e-12 6e-9] times values
    set values [lmap time $times value $values {expr {$time > 3e-9 && $time < 3.5e-9 ? 0.0 : $value}}]
    cold::divides $times $values 0.9 1e-9 500e-12
} -result 0

test divides-stalled {a flat output fails} -body {
    lassign [square 500e-12 6e-9 1e-12 0.0] times values
    cold::divides $times $values 0.9 1e-9 500e-12
} -result 0

test divides-bad-period {a period of zero is an error} -body {
    lassign [square 500e-12 2e-9] times values
    cold::divides $times $values 0.9 0 0
} -returnCodes error -match glob -result {*positive*}

# ==============================================================================
# Feedback divider runs
# ==============================================================================
# d1 of a divider on a 4 GHz tank must rise once a nanosecond from 12 ns. The
# skipping trace loses the rise at 16 ns, and the free-running one rises every
# 1.1 ns.

proc judged {file {frequency 4e9}} {
    global cases
    cold::judge [edges::read_table [file join $cases $file]] 0.855 $frequency feedback
}

test judge-divides {d1 rising once every four tank periods} -body {
    judged divider_divides.txt
} -result 1

test judge-skips {d1 missing one cycle} -body {
    judged divider_skips.txt
} -result 0

test judge-free {d1 running at its own rate} -body {
    judged divider_free.txt
} -result 0

test judge-other-frequency {the same trace against a 4.4 GHz tank} -body {
    judged divider_divides.txt 4.4e9
} -result 0

test judge-garbled {a value that is not a number is an error} -body {
    judged divider_garbled.txt
} -returnCodes error -match glob -result {*not a number*}

test judge-nan {a value that is not a number in ngspice's own spelling} -body {
    judged divider_nan.txt
} -returnCodes error -match glob -result {*holds '-nan'*}

test judge-missing {a missing run file is an error} -body {
    judged divider_none.txt
} -returnCodes error -match glob -result {*missing*}

test judge-no-vector {a run without d1 is an error} -body {
    judged core_tank.txt
} -returnCodes error -match glob -result {*wrote no v(xfbdiv.d1)*}

test judge-unknown {an unknown divider is an error} -body {
    cold::judge [edges::read_table [file join $cases divider_divides.txt]] 0.855 4e9 reference
} -returnCodes error -match glob -result {*no divider*}

# ==============================================================================
# Least dividing amplitude
# ==============================================================================

test least-dividing {the least amplitude above which every run divides} -body {
    cold::least_dividing {{0.02 0} {0.04 1} {0.06 0} {0.08 1} {0.10 1}}
} -result 0.08

test least-dividing-order {the same runs in the other order} -body {
    cold::least_dividing {{0.10 1} {0.08 1} {0.06 0} {0.04 1} {0.02 0}}
} -result 0.08

test least-dividing-all {every run divides} -body {
    cold::least_dividing {{0.04 1} {0.02 1}}
} -result 0.02

test least-dividing-top-fails {the largest amplitude failing is an error} -body {
    cold::least_dividing {{0.04 1} {0.08 0}}
} -returnCodes error -match glob -result {*largest*}

test least-dividing-empty {no runs is an error} -body {
    cold::least_dividing {}
} -returnCodes error -match glob -result {*no divider runs*}

test least-dividing-garbled {a run that is not a pair is an error} -body {
    cold::least_dividing {{0.04 1} {0.08 yes}}
} -returnCodes error -match glob -result {*is not \{amplitude*}

# ==============================================================================
# Least dividing search
# ==============================================================================

test next-amplitude {halfway between the last failure and the least pass} -body {
    cold::next_amplitude {{0.20 0} {0.36 1} {0.52 1} {1.00 1}} 0.005
} -result 0.2800

test next-amplitude-order {the same runs in the other order} -body {
    cold::next_amplitude {{1.00 1} {0.52 1} {0.36 1} {0.20 0}} 0.005
} -result 0.2800

test next-amplitude-relapse {a failure above a pass moves the bracket up} -body {
    cold::next_amplitude {{0.20 1} {0.36 0} {0.52 1} {1.00 1}} 0.005
} -result 0.4400

test next-amplitude-relapse-order {the same runs in the other order} -body {
    cold::next_amplitude {{1.00 1} {0.52 1} {0.36 0} {0.20 1}} 0.005
} -result 0.4400

test next-amplitude-done {a bracket within the resolution ends} -body {
    cold::next_amplitude {{0.300 0} {0.305 1} {1.0 1}} 0.005
} -result {}

test next-amplitude-top-fails {no division at the largest amplitude ends} -body {
    cold::next_amplitude {{0.20 0} {0.52 1} {1.00 0}} 0.005
} -result {}

test next-amplitude-all-pass {a pass at the least amplitude ends} -body {
    cold::next_amplitude {{0.20 1} {1.00 1}} 0.005
} -result {}

test next-amplitude-garbled {a run that is not a pair is an error} -body {
    cold::next_amplitude {{0.20 0} {0.36}} 0.005
} -returnCodes error -match glob -result {*is not \{amplitude*}

test next-amplitude-empty {no runs is an error} -body {
    cold::next_amplitude {} 0.005
} -returnCodes error -match glob -result {*no divider runs*}

# A divider that divides from 0.3333 V a side. The search ends within 5 mV
# above it, after five bisection steps from the 0.16 V bracket.
test search-known {bisection to a known least amplitude} -body {
    set results {}
    set steps 0
    set next {}
    foreach amplitude [concat {0.20 0.36 0.52 0.68 0.84 1.00}] {
        lappend results [list $amplitude [expr {$amplitude >= 0.3333}]]
    }
    while {[set next [cold::next_amplitude $results 0.005]] ne {}} {
        lappend results [list $next [expr {$next >= 0.3333}]]
        incr steps
    }
    lassign [cold::least_peak $results] peak bound
    list $steps [near $peak [expr {2 * 0.3333}] 0.010] [expr {$peak >= 2 * 0.3333}] $bound
} -result {5 1 1 0}

test least-peak {twice the least dividing amplitude} -body {
    cold::least_peak {{1.00 1} {0.36 1} {0.20 0}}
} -result {0.72 0}

test least-peak-bound {no division gives twice the largest amplitude as a bound} -body {
    cold::least_peak {{0.20 0} {0.52 1} {1.00 0}}
} -result {2.0 1}

# ==============================================================================
# Margin
# ==============================================================================
# 0.8485 V of swing against 0.74 V at the worse frequency leaves 12.787 %.

test margin {margin on the worse frequency} -body {
    lassign [cold::margin 0.8485 {{0.70 0} {0.74 0}}] margin bound
    list [near $margin 12.7873 1e-3] $bound
} -result {1 0}

test margin-order {the same peaks in the other order} -body {
    lassign [cold::margin 0.8485 {{0.74 0} {0.70 0}}] margin bound
    list [near $margin 12.7873 1e-3] $bound
} -result {1 0}

test margin-negative {a swing below the least dividing peak} -body {
    lassign [cold::margin 0.70 {{0.74 0} {0.60 0}}] margin bound
    list [near $margin -5.7143 1e-3] $bound
} -result {1 0}

test margin-bound {no division at one frequency gives a bound} -body {
    lassign [cold::margin 0.8485 {{0.74 0} {2.0 1}}] margin bound
    list [near $margin -135.7101 1e-3] $bound
} -result {1 1}

test margin-bound-order {the same peaks in the other order} -body {
    lassign [cold::margin 0.8485 {{2.0 1} {0.74 0}}] margin bound
    list [near $margin -135.7101 1e-3] $bound
} -result {1 1}

test margin-bound-tie {a bound equal to a least peak stays a bound} -body {
    lassign [cold::margin 0.8485 {{2.0 0} {2.0 1}}] margin bound
    set bound
} -result 1

test margin-garbled-swing {a swing that is not a number is an error} -body {
    cold::margin 0.8485V {{0.74 0}}
} -returnCodes error -match glob -result {*not a positive number*}

test margin-zero-swing {no swing is an error} -body {
    cold::margin 0.0 {{0.74 0}}
} -returnCodes error -match glob -result {*not a positive number*}

test margin-garbled-peak {a peak without its flag is an error} -body {
    cold::margin 0.8485 {{0.74 0} {0.70}}
} -returnCodes error -match glob -result {*is not \{volts*}

test margin-empty {no peaks is an error} -body {
    cold::margin 0.8485 {}
} -returnCodes error -match glob -result {*no least dividing*}

# ==============================================================================
# Tank swing
# ==============================================================================
# 0.6 V a side before 12 ns and 0.4 V after: 0.8 V of differential peak.

test swing {differential peak after the start} -body {
    near [cold::swing [edges::read_table [file join $cases core_tank.txt]] 12e-9] 0.8 1e-9
} -result 1

test swing-start {the start-up is counted from 0} -body {
    near [cold::swing [edges::read_table [file join $cases core_tank.txt]] 0] 1.2 1e-9
} -result 1

test swing-no-tank {a run without the tank is an error} -body {
    cold::swing [edges::read_table [file join $cases divider_divides.txt]] 12e-9
} -returnCodes error -match glob -result {*wrote no v(tank_p)*}

test swing-late {no samples after from is an error} -body {
    cold::swing [edges::read_table [file join $cases core_tank.txt]] 30e-9
} -returnCodes error -match glob -result {*no tank samples*}

# ==============================================================================
# Tail code and cold header
# ==============================================================================

test kept-code {one above the threshold} -body {
    cold::kept_code 11 125
} -result 12

test kept-code-top {never above 15} -body {
    cold::kept_code 15 125
} -result 15

test kept-code-none {no passing code is an error} -body {
    cold::kept_code 16 125
} -returnCodes error -match glob -result {*no tail code lifts swing_ok at 125 C*}

test kept-code-garbled {a threshold that is not a code is an error} -body {
    cold::kept_code 11.5 125
} -returnCodes error -match glob -result {*not a code*}

test cold-header {only the temperature line changes} -setup {
    set folder [makeDirectory cold_header]
    set header [makeFile ".param vdd=1.71\n.temp 125\n.include \"cells.spice\"" header.spice $folder]
} -body {
    set cold [cold::settings [dict create header $header dir $folder temp 125] -40.0]
    set channel [open [dict get $cold header] r]
    set text [string trim [read $channel]]
    close $channel
    list [dict get $cold temp] [file tail [dict get $cold dir]] $text
} -cleanup {
    removeDirectory cold_header
} -result [list -40.0 cold ".param vdd=1.71\n.temp -40.0\n.include \"cells.spice\""]

test cold-header-no-temp {a header without a .temp line is an error} -setup {
    set folder [makeDirectory cold_header]
    set header [makeFile ".param vdd=1.71" header.spice $folder]
} -body {
    cold::settings [dict create header $header dir $folder temp 125] -40.0
} -cleanup {
    removeDirectory cold_header
} -returnCodes error -match glob -result {*no single .temp line*}
file delete -force $cases
