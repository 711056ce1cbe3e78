# ------------------------------------------------------------------------------
# spice.test    tests of the ngspice runs started in the background
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spice.tcl]

set folder [file join [temporaryDirectory] spice_cases]
file delete -force $folder
file mkdir $folder
set settings [dict create dir $folder]

proc divider {name volts} {
    return [join [list "* divider" "v1 a 0 $volts" "r1 a b 1k" "r2 b 0 3k" ".control" "op" \
                      "print v(b)" "echo ${name}_done" ".endc" ".end"] "\n"]
}

proc level {output} {
    regexp {v\(b\) = (\S+)} $output match value
    return [format %.3f $value]
}

# ==============================================================================
# Background runs
# ==============================================================================

test started-out-of-order {two started runs read back in the other order} -body {
    spice::start $settings [list first [divider first 1.0] second [divider second 2.0]]
    list [level [spice::run $settings second [divider second 2.0]]] \
         [level [spice::run $settings first [divider first 1.0]]]
} -result {1.500 0.750}

test not-started {a run not started runs in the foreground} -body {
    level [spice::run $settings third [divider third 4.0]]
} -result 3.000

test started-other-deck {a started run asked for with another deck fails} -body {
    spice::start $settings [list fourth [divider fourth 1.0]]
    spice::run $settings fourth [divider fourth 2.0]
} -returnCodes error -match glob -result {*started with another deck*}

test started-twice {a run started twice fails} -body {
    spice::start $settings [list fifth [divider fifth 1.0]]
    spice::start $settings [list fifth [divider fifth 1.0]]
} -cleanup {
    spice::run $settings fifth [divider fifth 1.0]
} -returnCodes error -match glob -result {*started twice*}

test started-broken {a started run whose deck is broken fails} -body {
    set deck "* broken\nq1 a b\n.control\necho broken_done\n.endc\n.end"
    spice::start $settings [list broken $deck]
    spice::run $settings broken $deck
} -returnCodes error -match glob -result {*ngspice run broken failed*}

# ==============================================================================
# Error lines
# ==============================================================================

test unknown-command {a control command that ngspice does not know voids the run} -body {
    set deck "* unknown command\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nfrobnicate 3\nprint v(a)\necho unknown_done\n.endc\n.end"
    spice::run $settings unknown $deck
} -returnCodes error -match glob -result {*ngspice run unknown failed: frobnicate: no such command available*}

test missing-vector {a printed vector that does not exist voids the run} -body {
    set deck "* missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\necho missing_done\n.endc\n.end"
    spice::run $settings missing $deck
} -returnCodes error -match glob -result {*ngspice run missing failed*}

test error_lines-each {each kind of error line is found, in log order} -body {
    set log [join {
        "frobnicate: no such command available in ngspice"
        "Warning from checkvalid: vector nothere is not available or has zero length."
        "Error: measure  xx  when(WHEN) : out of interval"
        "    Simulation interrupted due to error!"
        "warning, can't find model 'nch' from line"
        "Too few parameters for subcircuit type \"pump\" (instance: xcp)"
        "Instance: acontrol   Message: failed to load library"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
        "error: no such vector"
        "Undefined parameter \[wn\]"
    } "\n"]
    llength [spice::error_lines $log]
} -result 10

test error_lines-clean {remarks, warnings and figures of a good run are no errors} -body {
    set log [join {
        "Note: No compatibility mode selected!"
        "Instance: acontrol   Message: XSPICE time is behind vtime:"
        "Warning: singular matrix:  check node a"
        "phase_error_ps = 12.5"
        "error_ps = 0.4"
        "No. of Data Rows : 59"
        "unknown_done"
    } "\n"]
    spice::error_lines $log
} -result {}

file delete -force $folder
