# ------------------------------------------------------------------------------
# model.test    tests of the behavioural loop model's procedures
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]
source [file join $root benches lib edges.tcl]
source [file join $root benches lib model.tcl]
set cases [file join $root tests cases]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# Evaluates a B-source expression of one node in Tcl.
proc evaluate {expression node value} {
    expr [string map [list $node $value] $expression]
}

set pump {0.40 50e-6 0.85 50e-6 1.30 48e-6}
set params {vdd 1.8 vcm 0.9 ratio 32 x0 1.308e-21 xu 4.91e-23 z1 -3.46e-22 z2 0 z3 0
            xp -2.64e-23 tail_min 5 vz_th_low 0.42 vz_th_high 1.37
            i_up {0.40 50e-6 0.85 50e-6 1.30 48e-6} i_dn {0.40 48e-6 0.85 50e-6 1.30 51e-6}
            ip_up 400e-6 ip_dn 400e-6 cz 20.6e-12 cp 0.55e-12
            rp {23.1e3 26.6e3 30.2e3 33.7e3 38.5e3} overlap 250e-12
            i_excess 0.0 i_tau 0.0 i_ratio 1.0 ip_excess 0.0 ip_tau 0.0 ip_ratio 1.0}

# ==============================================================================
# Tables
# ==============================================================================

test interpolate-inside {between points} -body {
    list [near [model::interpolate $pump 1.075] 49e-6 1e-12] \
         [near [model::interpolate {0 0 1 10} 0.25] 2.5 1e-12]
} -result {1 1}

test interpolate-ends {held at the end values} -body {
    list [near [model::interpolate $pump 0.1] 50e-6 1e-15] [near [model::interpolate $pump 1.8] 48e-6 1e-15]
} -result {1 1}

test interpolate-falling {x values that fall fail} -body {
    model::interpolate {1.30 48e-6 0.40 50e-6} 0.9
} -returnCodes error -match glob -result {*must rise*}

test interpolate-odd {a lone value fails} -body {
    model::interpolate {0.40 50e-6 0.85} 0.5
} -returnCodes error -match glob -result {*pairs*}

test interpolate-garbled {text in the table fails} -body {
    model::interpolate {0.40 50u 0.85 50e-6} 0.5
} -returnCodes error -match glob -result {*not a pair of numbers*}

test table_expression-agrees {deck expression equals the procedure} -body {
    set expression [model::table_expression {0.40 48e-6 0.85 50e-6 1.30 51e-6} {v(vz)}]
    set worst 0.0
    foreach vz {0.0 0.40 0.55 0.85 1.0 1.30 1.8} {
        set difference [expr {[evaluate $expression v(vz) $vz]
                              - [model::interpolate {0.40 48e-6 0.85 50e-6 1.30 51e-6} $vz]}]
        set worst [expr {max($worst, abs($difference))}]
    }
    expr {$worst < 1e-12}
} -result 1

test rp_expression-codes {one step for each code, the last above} -body {
    set expression [model::rp_expression {23.1e3 26.6e3 30.2e3 33.7e3 38.5e3} CODE]
    lmap code {0 1 2 3 4 5 7} {evaluate $expression CODE $code}
} -result {23100 26600 30200 33700 38500 38500 38500}

# ==============================================================================
# Parameters and fit
# ==============================================================================

test check_params-good {complete parameters pass} -body {
    model::check_params $params
} -result {}

test check_params-missing {a missing key fails} -body {
    model::check_params [dict remove $params overlap]
} -returnCodes error -match glob -result {*overlap is missing*}

test check_params-garbled {a non-numeric value fails} -body {
    model::check_params [dict replace $params cz 20p]
} -returnCodes error -match glob -result {*not a number*}

test frequency-known {L C tank gives its resonance} -body {
    # 1 nH and 1.5 pF: 4.1093 GHz
    set tank [dict replace $params x0 1.5e-21 xu 0 z1 0 xp 0]
    list [near [model::frequency $tank 0 0.9 0.9] 4.10935e9 1e5] \
         [expr {[model::frequency $params 15 0.9 0.9] < [model::frequency $params 0 0.9 0.9]}] \
         [expr {[model::frequency $params 8 1.0 0.9] > [model::frequency $params 8 0.8 0.9]}]
} -result {1 1 1}

# ==============================================================================
# Events
# ==============================================================================

test read_vcd-good {changes by node, times in seconds} -body {
    set events [model::read_vcd [file join $cases model_events.vcd]]
    list [model::rising [dict get $events ref_d]] [model::rising [dict get $events fb_d]] \
         [dict get $events band1_d]
} -result {{1e-9 1e-8} {1.25e-9 1.004e-8} {{0.0 0} {1e-8 1}}}

test read_vcd-missing {a missing file fails} -body {
    model::read_vcd [file join $cases no_such_file.vcd]
} -returnCodes error -match glob -result {*missing*}

test read_vcd-garbled {a line that is no change fails} -body {
    model::read_vcd [file join $cases model_events_garbled.vcd]
} -returnCodes error -match glob -result {*not a VCD change*}

test read_vcd-undeclared {a change of an undeclared code fails} -body {
    model::read_vcd [file join $cases model_events_undeclared.vcd]
} -returnCodes error -match glob -result {*undeclared*}

test code_at-bits {codes from bit traces, LSB first} -body {
    set events [model::read_vcd [file join $cases model_events.vcd]]
    set bits [list [dict get $events band0_d] [dict get $events band1_d]]
    list [model::code_at $bits 5e-9] [model::code_at $bits 2e-8]
} -result {1 2}

# ==============================================================================
# Phase error per reference cycle
# ==============================================================================

test phase_errors-known {fb minus ref, both signs} -body {
    lmap error [model::phase_errors {10.0 20.0 30.0} {12.0 19.0 31.5} 10.0] {format %.2f $error}
} -result {2.00 -1.00 1.50}

test phase_errors-sign {a late fb reads positive, an early one negative} -body {
    list [model::phase_errors {100e-9} {100.2e-9} 8e-9] [model::phase_errors {100e-9} {99.8e-9} 8e-9]
} -match glob -result {2.0000000000*e-10 -2.000000000*e-10}

test phase_errors-slip {a missing fb edge gives an empty error} -body {
    model::phase_errors {10.0 20.0 30.0} {10.5 30.5} 10.0
} -result {0.5 {} 0.5}

test phase_errors-garbled {a non-numeric edge fails} -body {
    model::phase_errors {10.0 x 30.0} {10.5 30.5} 10.0
} -returnCodes error -match glob -result {*not a number*}

test phase_errors-order {edges out of order fail} -body {
    model::phase_errors {10.0 20.0} {20.5 10.5} 10.0
} -returnCodes error -match glob -result {*must rise*}

# ==============================================================================
# Bandwidth pick
# ==============================================================================

test worst_bandwidth-orders {the farther of the pair, in either order} -body {
    list [model::worst_bandwidth 1.0e6 3.0e6] [model::worst_bandwidth 3.0e6 1.0e6] \
         [model::worst_bandwidth 1.9e6 4.0e6] [model::worst_bandwidth 4.0e6 1.9e6]
} -result {1.0e6 1.0e6 4.0e6 4.0e6}

test worst_bandwidth-garbled {a missing bandwidth fails} -body {
    model::worst_bandwidth {} 3.0e6
} -returnCodes error -match glob -result {*not a positive number*}

# ==============================================================================
# Reference source
# ==============================================================================

test reference-crossing {mid-rail crossing at the breakpoint} -body {
    set line [model::reference vref ref 8e-9 1e-9 1.8]
    regexp {pwl\(([^)]*)\)} $line match points
    set times [lmap {time value} $points {set time}]
    set values [lmap {time value} $points {set value}]
    set index [lsearch -exact $values 0.901]
    list [near [expr {[lindex $times $index] + 1e-9}] 3e-9 1e-15] \
         [near [model::reference_start 8e-9 1e-9] 3e-9 1e-15] [regexp {r=0 td=1e-09$} $line]
} -result {1 1 1}

# ==============================================================================
# PFD overlap
# ==============================================================================

test overlap-known {time both pulses are high} -body {
    list [near [model::overlap 1.0e-9 1.30e-9 1.05e-9 1.32e-9] 250e-12 1e-18] \
         [near [model::overlap 1.05e-9 1.32e-9 1.0e-9 1.30e-9] 250e-12 1e-18]
} -result {1 1}

test overlap-none {pulses apart fail} -body {
    model::overlap 1.0e-9 1.2e-9 1.5e-9 1.7e-9
} -returnCodes error -match glob -result {*do not overlap*}

test overlap-garbled {a failed measure fails} -body {
    model::overlap 1.0e-9 failed 1.0e-9 1.3e-9
} -returnCodes error -match glob -result {*not a number*}

# ==============================================================================
# Clock core with the fit written in
# ==============================================================================

set core_text {.subckt clock_core vz vp vdd vss
+ x0=1e-21 xu=5e-23 vcm=0.9
+ tail_min=5
nosc vz vp vdd vss phase_model
.model phase_model vco_phase x0={x0} xu={xu} vcm={vcm} tail_min={tail_min}
.ends clock_core}

test clock_core_text-values {fit numbers written in, no parameters left} -body {
    model::clock_core_text $core_text {x0 1.2e-21 tail_min 7}
} -result {.subckt clock_core vz vp vdd vss
nosc vz vp vdd vss phase_model
.model phase_model vco_phase x0=1.2e-21 xu=5e-23 vcm=0.9 tail_min=7
.ends clock_core}

test clock_core_text-unknown {a value for no parameter fails} -body {
    model::clock_core_text $core_text {x9 1.2e-21}
} -returnCodes error -match glob -result {*no parameter x9*}

test clock_core_text-undefined {a reference to no parameter fails} -body {
    model::clock_core_text [string map {{{vcm}} {{vcn}}} $core_text] {}
} -returnCodes error -match glob -result {*{vcn}*}


# ==============================================================================
# Phase step edges
# ==============================================================================

set step_state {band 8 rp_sel 2 vz 0.9 vp 0.9 fref 125e6}

proc edges_ns {edges} {
    lmap edge $edges {format %.6f [expr {$edge * 1e9}]}
}

test step_edges-plain {lead-in at the reference, then the step} -body {
    edges_ns [model::step_edges $params $step_state 80e-12 3 2]
} -result {6.000000 14.000000 21.920000 29.920000 37.920000}

test step_edges-offset {a fast oscillator lengthens the reference period from the step} -body {
    edges_ns [model::step_edges $params [dict merge $step_state {offset 4e6}] 80e-12 3 2]
} -result {6.000000 14.000000 21.920000 29.928008 37.936016}

test step_edges-offset-sign {a slow oscillator shortens it} -body {
    edges_ns [model::step_edges $params [dict merge $step_state {offset -4e6}] 80e-12 2 2]
} -result {6.000000 14.000000 21.920000 29.912008}

test step_edges-offset-large {an offset over 1 % of the reference fails} -body {
    model::step_edges $params [dict merge $step_state {offset 50e6}] 80e-12 3 2
} -returnCodes error -match glob -result {*over 1 %*}

test step_edges-offset-garbled {a garbled offset fails} -body {
    model::step_edges $params [dict merge $step_state {offset fast}] 80e-12 3 2
} -returnCodes error -match glob -result {*offset, not a number*}

test step_deck-no-leak {the step deck has no current source on vz} -body {
    set text [model::step_deck $params $step_state 80e-12 3 2 vco_phase.osdi]
    lsearch -inline -all -regexp [split $text "\n"] {^i\S*\s+(\S+\s+vz|vz\s+\S+)\s}
} -result {}

test step_deck-named {a held run writes its events and its end under its own name} -body {
    set text [model::step_deck $params $step_state 0.0 3 2 vco_phase.osdi model_held]
    list [regexp {> model_held_events\.vcd} $text] [regexp {echo model_held_done} $text] [regexp {model_step} $text]
} -result {1 1 0}

# ==============================================================================
# Pumps' fading excess
# ==============================================================================

test loop-excess {a fading excess adds the alone and fade nodes and the factor} -body {
    set text [model::loop [dict replace $params i_excess 0.8 i_tau 40e-12 i_ratio 0.7]]
    list [regexp {(?n)^rup_integral\s+up_fade_integral 0 40$} $text] \
         [regexp {(?n)^cdn_integral\s+dn_alone dn_fade_integral 1p$} $text] \
         [regexp {\*0\.7\*\(v\(up\) \+ 0\.8\*v\(up_alone\)\*max\(v\(up_fade_integral\), 0\)\)} $text] \
         [regexp {\$ip_up\*1\.0\*\(v\(up\)\)|\*1\.0\*\(v\(up\)\)} $text] [regexp {proportional} $text]
} -result {1 1 1 1 0}

test loop-no-excess {without an excess the pumps are their levels alone} -body {
    set text [model::loop $params]
    list [regexp {_alone} $text] [regexp {\*1\.0\*\(v\(dn\)\)} $text]
} -result {0 1}

test check_params-negative-excess {a negative excess fails} -body {
    model::check_params [dict replace $params ip_excess -0.1]
} -returnCodes error -match glob -result {*ip_excess must not be negative*}

test check_params-excess-without-tau {an excess without its time constant fails} -body {
    model::check_params [dict replace $params i_excess 0.5 i_tau 0]
} -returnCodes error -match glob -result {*i_tau must be positive*}

# ==============================================================================
# Printed lock lines
# ==============================================================================

test lock_lines-locked {lock time in us and the codes at lock} -body {
    model::lock_lines {fref 125e6 locked 1 lock_time 31.246e-6 band 5 rp_sel 2}
} -result {{lock_time_us = 31.246} {band_code = 5} {rp_sel = 2}}

test lock_lines-unlocked {a run that never locked gives its length and a note} -body {
    set lines [model::lock_lines {fref 121.9e6 locked 0 lock_time {} band 7 rp_sel 1}]
    list [llength $lines] [string match "note: no lock within 60 us at 121.9 MHz*" [lindex $lines 0]] \
         [lindex $lines 1] [string first = [lindex $lines 0]]
} -result {2 1 {lock_time_us = 60.000} -1}

test lock_lines-locked-without-time {a locked result without its time fails} -body {
    model::lock_lines {fref 125e6 locked 1 lock_time {} band 5 rp_sel 2}
} -returnCodes error -match glob -result {*locked but has no lock_time*}

test lock_lines-garbled {a result without its lock flag fails} -body {
    model::lock_lines {fref 125e6 lock_time 31e-6 band 5 rp_sel 2}
} -returnCodes error -match glob -result {*has no locked*}
