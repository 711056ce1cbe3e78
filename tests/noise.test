# ------------------------------------------------------------------------------
# noise.test    tests of the ISF kicks and noise budget inputs
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib edges.tcl]
source [file join $root benches lib noise.tcl]
set cases [file join $root tests cases]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

proc relative {actual expected tolerance} {
    expr {abs($actual / $expected - 1.0) <= $tolerance}
}

set pi [expr {acos(-1)}]

# ==============================================================================
# Zero crossings
# ==============================================================================
# sin(2 pi 4 GHz t + 0.3) sampled every 1 ps: rising crossings where the
# phase is a whole number of turns, falling half a turn later.

proc sine {} {
    global pi
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set time [expr {$index * 1e-12}]
        lappend times $time
        lappend values [expr {sin(2 * $pi * 4e9 * $time + 0.3)}]
    }
    return [list $times $values]
}

test crossings-sine {rising and falling crossings of a sine, in order} -body {
    lassign [sine] times values
    set found [noise::crossings $times $values]
    set rise [expr {(1.0 - 0.3 / (2 * $pi)) / 4e9}]
    set fall [expr {(0.5 - 0.3 / (2 * $pi)) / 4e9}]
    list [llength $found] [lindex $found 0 1] [near [lindex $found 0 0] $fall 1e-16] \
         [lindex $found 1 1] [near [lindex $found 1 0] $rise 1e-16]
} -result {8 -1 1 1 1}

test crossings-garbled {a value that is no number fails} -body {
    noise::crossings {0 1e-12 2e-12} {-1 x 1}
} -returnCodes error -match glob -result {*'x', not a number*}

test crossings-order {times that do not rise fail} -body {
    noise::crossings {0 2e-12 1e-12} {-1 1 -1}
} -returnCodes error -match glob -result {*must rise*}

# ==============================================================================
# Least squares
# ==============================================================================

test least-squares-line {y = 2 + 3 x through five points} -body {
    set rows [lmap x {0 1 2 3 4} {list 1.0 $x}]
    set values [lmap x {0 1 2 3 4} {expr {2 + 3 * $x}}]
    lmap value [noise::least_squares $rows $values] expected {2 3} {near $value $expected 1e-12}
} -result {1 1}

test least-squares-short {fewer observations than unknowns fail} -body {
    noise::least_squares {{1 0 0} {0 1 0}} {1 2}
} -returnCodes error -match glob -result {*cannot fix*}

# ==============================================================================
# Phase steps of kicks
# ==============================================================================
# An oscillator of period T with a quadratic drift, whose falling crossings
# come 20 ps after mid-cycle, takes kicks 3 1/8 cycles apart. Kick k advances
# the phase by s_k = 1 ps * cos(its phase) + 0.2 ps, so each crossing after it
# comes s_k earlier.

set period 250e-12
set drift 2e-17

proc kicked {steps_of count} {
    global period drift pi
    set kicks {}
    for {set index 0} {$index < $count} {incr index} {
        lappend kicks [expr {2e-9 + $index * 3.125 * $period + 30e-12}]
    }
    set crossings {}
    set phases {}
    set steps {}
    set advance 0.0
    set next 0
    for {set cycle 0} {$cycle < 2 + int(3.125 * $count) + 12} {incr cycle} {
        foreach offset {0.0 0.5} direction {1 -1} {
            set position [expr {$cycle + $offset}]
            set time [expr {$position * $period + ($offset > 0 ? 20e-12 : 0.0)
                            + $drift * $position * $position - $advance}]
            while {$next < $count && [lindex $kicks $next] < $time} {
                # phase from the rising crossing before the kick
                set kick [lindex $kicks $next]
                set n [expr {int(floor(($kick + $advance) / $period))}]
                while {$n * $period + $drift * $n * $n - $advance > $kick} {
                    incr n -1
                }
                while {($n + 1) * $period + $drift * ($n + 1) * ($n + 1) - $advance <= $kick} {
                    incr n
                }
                set rise [expr {$n * $period + $drift * $n * $n - $advance}]
                set local [expr {$period + $drift * (2 * $n + 1)}]
                set phase [expr {2 * $pi * ($kick - $rise) / $local}]
                set step [{*}$steps_of $phase]
                lappend phases $phase
                lappend steps [expr {2 * $pi * $step / $local}]
                set advance [expr {$advance + $step}]
                set time [expr {$time - $step}]
                incr next
            }
            lappend crossings [list $time $direction]
        }
    }
    return [list $crossings $kicks $phases $steps]
}

proc cosine_step {phase} {
    expr {1e-12 * cos($phase) + 0.2e-12}
}

test phase-steps-known {kick phases and phase steps of a known oscillator} -body {
    lassign [kicked cosine_step 8] crossings kicks phases shifts
    set result [noise::phase_steps $crossings $kicks 16e-12]
    set good {}
    foreach phase [dict get $result phases] expected $phases {
        lappend good [near $phase $expected 1e-6]
    }
    foreach shift [dict get $result shifts] expected $shifts {
        lappend good [relative $shift $expected 1e-6]
    }
    list [lsort -unique $good] [relative [dict get $result period] $period 1e-3] \
         [expr {[dict get $result residual] < 1e-18}] \
         [near [dict get $result fall] [expr {2 * $pi * (0.5 + 20e-12 / $period)}] 1e-3]
} -result {1 1 1 1}

test phase-steps-sign {a kick that retards the phase gives a negative shift} -body {
    lassign [kicked {apply {{phase} {expr {-0.5e-12}}}} 4] crossings kicks phases shifts
    set result [noise::phase_steps $crossings $kicks 16e-12]
    lmap shift [dict get $result shifts] {relative $shift [expr {-2 * $pi * 0.5e-12 / $period}] 1e-3}
} -result {1 1 1 1}

test phase-steps-missing-cycle {a crossing left out of the run fails} -body {
    lassign [kicked cosine_step 4] crossings kicks
    noise::phase_steps [lreplace $crossings 20 21] $kicks 16e-12
} -returnCodes error -match glob -result {*a cycle is missing*}

test phase-steps-crowded {kicks too close to read each one fails} -body {
    lassign [kicked cosine_step 4] crossings kicks
    noise::phase_steps $crossings [list [lindex $kicks 0] [expr {[lindex $kicks 0] + 1.5 * $period}]] 16e-12
} -returnCodes error -match glob -result {*too few*}

test phase-steps-garbled {a crossing that is not {time direction} fails} -body {
    lassign [kicked cosine_step 4] crossings kicks
    noise::phase_steps [lreplace $crossings 5 5 {1e-9 up}] $kicks 16e-12
} -returnCodes error -match glob -result {*not a number*}

# ==============================================================================
# ISF figures
# ==============================================================================
# 0.3 + 2 cos x on twelve even phases has a mean of 0.3 and an rms of
# sqrt(0.09 + 2), in any order.

set phases [lmap index {5 0 11 3 8 1 10 2 7 4 9 6} {expr {$index * 2 * $pi / 12}}]
set values [lmap phase $phases {expr {0.3 + 2.0 * cos($phase)}}]

test isf-figures-known {rms and mean of a known ISF} -body {
    set figures [noise::isf_figures $phases $values]
    list [near [dict get $figures dc] 0.3 1e-12] [near [dict get $figures rms] [expr {sqrt(2.09)}] 1e-12]
} -result {1 1}

test isf-figures-order {the same samples reversed give the same figures} -body {
    expr {[noise::isf_figures $phases $values] eq [noise::isf_figures [lreverse $phases] [lreverse $values]]}
} -result 1

test isf-figures-repeat {two samples at one phase fail} -body {
    noise::isf_figures {0.1 0.1 2.0} {1 2 3}
} -returnCodes error -match glob -result {*share the phase*}

test isf-figures-range {a phase of 2 pi or more fails} -body {
    noise::isf_figures [list 0.1 2.0 [expr {2 * $pi}]] {1 2 3}
} -returnCodes error -match glob -result {*outside 0 to 2 pi*}

test isf-figures-garbled {a value that is no number fails} -body {
    noise::isf_figures {0.1 1.0 2.0} {1 two 3}
} -returnCodes error -match glob -result {*not a number*}

# ==============================================================================
# Edge slopes and chain jitter
# ==============================================================================
# Three edges through 0.9 V with slopes of 1e10, 2e10 and 3e10 V/s; the
# median is 2e10 in either order.

set edge_times {0 1e-10 2e-10 3e-10 4e-10 5e-10}
set edge_values {0 1.0 1.0 0.0 0.0 3.0}

test edge-slope-median {median slope of three unequal edges} -body {
    relative [noise::edge_slope $edge_times $edge_values 0.9] 1e10 1e-9
} -result 1

test edge-slope-order {the edges in the other order give the same median} -body {
    set reversed [lmap time [lreverse $edge_times] {expr {5e-10 - $time}}]
    relative [noise::edge_slope $reversed [lreverse $edge_values] 0.9] 1e10 1e-9
} -result 1

test edge-slope-few {a single edge fails} -body {
    noise::edge_slope {0 1e-10 2e-10} {0 1 1} 0.5
} -returnCodes error -match glob -result {*at least 2*}

test chain-jitter-known {stages add in root sum square} -body {
    relative [noise::chain_jitter {{1e-3 1e10} {2e-3 1e10}}] [expr {sqrt(5) * 1e-13}] 1e-12
} -result 1

test chain-jitter-slope {a stage without a positive slope fails} -body {
    noise::chain_jitter {{1e-3 0}}
} -returnCodes error -match glob -result {*positive slope*}

test first-slope-first {the first of two unequal edges, in either order} -body {
    set times {0 1e-10 2e-10 3e-10 4e-10}
    list [relative [noise::first_slope $times {0 1.0 1.0 -2.0 -2.0} 0.5] 1e10 1e-9] \
         [relative [noise::first_slope $times {1.0 1.0 -2.0 -2.0 1.0} 0.5] 3e10 1e-9]
} -result {1 1}

test first-slope-falling {a falling edge gives a positive slope} -body {
    relative [noise::first_slope {0 2e-10} {1.8 0.0} 0.9] 9e9 1e-9
} -result 1

test first-slope-none {a node that never crosses fails} -body {
    noise::first_slope {0 1e-10 2e-10} {0 0.2 0.3} 0.9
} -returnCodes error -match glob -result {*no edge crosses*}

test first-slope-garbled {a value that is no number fails} -body {
    noise::first_slope {0 1e-10} {0 high} 0.5
} -returnCodes error -match glob -result {*number*}

# A pfd chain whose nodes all swing 0 to 1.8 V in 100 ps, of 1, 2, 3, 4 and
# 5 fF in order.
proc pfd_table {chain} {
    set table [dict create time {0 1e-10 2e-10}]
    foreach node [dict get [noise::pfd_chains] $chain] {
        dict set table v([noise::pfd_node_name $node]) {0 1.8 1.8}
    }
    return $table
}

test pfd-stages-known {kT/C of each node over its slope, in chain order} -body {
    set capacitances [dict create]
    set index 0
    foreach node [dict get [noise::pfd_chains] reference] {
        dict set capacitances $node [expr {[incr index] * 1e-15}]
    }
    set stages [noise::pfd_stages {vdd 1.8 temp 27} reference [pfd_table reference] $capacitances]
    list [llength $stages] [relative [lindex $stages 0 0] 2.0357e-3 1e-4] \
         [relative [lindex $stages 4 0] [expr {2.0357e-3 / sqrt(5)}] 1e-4] \
         [relative [lindex $stages 2 1] 1.8e10 1e-9]
} -result {5 1 1 1}

test pfd-stages-missing-capacitance {a node without its capacitance fails} -body {
    noise::pfd_stages {vdd 1.8 temp 27} feedback [pfd_table feedback] {fb_n 1e-15}
} -returnCodes error -match glob -result {*no capacitance of pfd node fb_clk*}

test pfd-stages-missing-trace {a node the edge run did not save fails} -body {
    set capacitances [dict create]
    foreach node [dict get [noise::pfd_chains] feedback] {
        dict set capacitances $node 1e-15
    }
    set table [pfd_table feedback]
    dict unset table v(pfd_dn)
    noise::pfd_stages {vdd 1.8 temp 27} feedback $table $capacitances
} -returnCodes error -match glob -result {*holds no v(pfd_dn)*}

test pfd-names {ports keep their top-level names, inner nodes their path} -body {
    list [noise::pfd_node_name up] [noise::pfd_node_name dn_hold]
} -result {pfd_up xpfd.dn_hold}

test thermal-noise-known {kT/C of 1 fF at 27 C} -body {
    relative [noise::thermal_noise {temp 27} 1e-15] 2.0357e-3 1e-4
} -result 1

test divider-stages-latch {the latch stage takes the noise of both sides} -body {
    set capacitances [dict create ip 10e-15 im 40e-15 bf 5e-15 clk2g 5e-15 d1 5e-15 d2 5e-15 \
                          d3 5e-15 d4 5e-15 fb_a 5e-15 fb_b 5e-15 fb 5e-15]
    set slopes [dict create]
    foreach node [noise::divider_nodes] {
        dict set slopes $node 1e10
    }
    set stages [noise::divider_stages {temp 27} $capacitances $slopes]
    set expected [expr {hypot([noise::thermal_noise {temp 27} 10e-15], [noise::thermal_noise {temp 27} 40e-15])}]
    list [llength $stages] [relative [lindex $stages 0 0] $expected 1e-12]
} -result {10 1}

test divider-stages-missing {a node without its capacitance fails} -body {
    noise::divider_stages {temp 27} {ip 1e-15} {ip 1e10}
} -returnCodes error -match glob -result {*no capacitance of divider node im*}

# ==============================================================================
# Spectra
# ==============================================================================

test density-at-log {linear in log f between points} -body {
    near [noise::density_at {1e3 1e4 1e5} {3 2 1} [expr {sqrt(1e7)}]] 2.5 1e-12
} -result 1

test density-at-outside {a frequency outside the sweep fails} -body {
    noise::density_at {1e3 1e4} {1 2} 2e4
} -returnCodes error -match glob -result {*outside the sweep*}

proc flicker_grid {} {
    set frequencies {}
    for {set index 0} {$index <= 40} {incr index} {
        lappend frequencies [expr {1e4 * 10 ** ($index / 10.0)}]
    }
    return $frequencies
}

test flicker-known {1/f coefficient over a white floor} -body {
    set frequencies [flicker_grid]
    set densities [lmap f $frequencies {expr {1e-20 + 1e-15 / $f}}]
    relative [noise::flicker_coefficient $frequencies $densities 1e5 1e7] 0.99e-15 1e-9
} -result 1

test flicker-white {a white spectrum has no flicker} -body {
    set frequencies [flicker_grid]
    noise::flicker_coefficient $frequencies [lmap f $frequencies {expr {1e-20}}] 1e5 1e7
} -result 0.0

set spectrum_folder [file join [temporaryDirectory] noise_cases]
file delete -force $spectrum_folder
file mkdir $spectrum_folder

proc spectrum_file {name text} {
    global spectrum_folder
    return [makeFile $text $name $spectrum_folder]
}

test read-spectrum-squares {densities are squared} -body {
    set path [spectrum_file spectrum_good.txt " frequency onoise_spectrum\n 1e3 2e-9\n 1e4 1e-9\n"]
    lassign [noise::read_spectrum $path] frequencies densities
    list $frequencies [relative [lindex $densities 0] 4e-18 1e-12] [relative [lindex $densities 1] 1e-18 1e-12]
} -result {{1e3 1e4} 1 1}

test read-spectrum-column {a file without the spectrum column fails} -body {
    noise::read_spectrum [spectrum_file spectrum_other.txt " frequency inoise_spectrum\n 1e3 2e-9\n 1e4 1e-9\n"]
} -returnCodes error -match glob -result {*no onoise_spectrum column*}

test read-spectrum-garbled {a garbled row fails} -body {
    noise::read_spectrum [spectrum_file spectrum_garbled.txt " frequency onoise_spectrum\n 1e3 2e-9\n 1e4 nan?\n"]
} -returnCodes error -match glob -result {*not a number*}

file delete -force $spectrum_folder

# ==============================================================================
# Lock state of a model trace
# ==============================================================================

test lock-state-first {codes of the first locked row} -body {
    noise::lock_state [file join $cases noise_trace_lock.txt]
} -result {band 5 tail 6 rp_sel 1}

test lock-state-unlocked {a trace that never locks fails} -body {
    noise::lock_state [file join $cases noise_trace_unlocked.txt]
} -returnCodes error -match glob -result {*never locks*}

test lock-state-garbled {a short row fails} -body {
    noise::lock_state [file join $cases noise_trace_garbled.txt]
} -returnCodes error -match glob -result {*row of 10 fields*}

test lock-state-missing {a missing trace fails} -body {
    noise::lock_state [file join $cases noise_trace_absent.txt]
} -returnCodes error -match glob -result {*is missing*}

# ==============================================================================
# Kicks and budget input
# ==============================================================================

# The kicks' phases, also at a period 1 % off the one assumed, leave no gap
# of more than three times the even spacing.
proc widest_gap {period assumed} {
    set phases [lsort -real [lmap time [noise::kick_times $assumed] {
        expr {fmod($time - $noise::kick_start, $period) / $period}
    }]]
    set gaps [lmap earlier $phases later [concat [lrange $phases 1 end] [expr {[lindex $phases 0] + 1}]] {
        expr {$later - $earlier}
    }]
    return [tcl::mathfunc::max {*}$gaps]
}

test kick-times-spread {kicks spread over the cycle at the assumed period and 1 % off it} -body {
    set even [expr {1.0 / $noise::kick_count}]
    list [llength [noise::kick_times 250e-12]] \
         [expr {[widest_gap 250e-12 250e-12] < 3 * $even}] \
         [expr {[widest_gap 250e-12 247.5e-12] < 3 * $even}] \
         [expr {[widest_gap 250e-12 252.5e-12] < 3 * $even}]
} -result [list $noise::kick_count 1 1 1]

test kick-times-spacing {kicks come kick_spacing cycles and a golden fraction apart} -body {
    set times [noise::kick_times 250e-12]
    relative [expr {[lindex $times 1] - [lindex $times 0]}] [expr {($noise::kick_spacing + 0.381966) * 250e-12}] 1e-6
} -result 1

test kick-source-charge {each Gaussian kick carries the given charge} -body {
    set text [noise::kick_source bkick a b {1e-9 2e-9} 20e-15]
    regexp {i = (\S+)\*\(} $text match amplitude
    relative [expr {$amplitude * $noise::kick_edge * sqrt($pi)}] 20e-15 1e-5
} -result 1

test input-text-lines {one line a quantity} -body {
    split [string trim [noise::input_text [dict create corner tt icp 5e-05 grid {1e4 1e5}]]] "\n"
} -result [list "# meiro-quad noise budget input" [format "%-24s %s" corner tt] \
               [format "%-24s %s" icp 5.000000e-05] [format "%-24s %s" grid "1.000000e+04 1.000000e+05"]]

test input-text-garbled {a quantity that is no number fails} -body {
    noise::input_text [dict create icp 5e-O5]
} -returnCodes error -match glob -result {*not a number*}

test input-text-empty {an empty quantity fails} -body {
    noise::input_text [dict create grid {}]
} -returnCodes error -match glob -result {*is empty*}

