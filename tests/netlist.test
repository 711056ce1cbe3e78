# ------------------------------------------------------------------------------
# netlist.test    tests of the transistor count
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib netlist.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test count-hierarchy {instances counted once per call path} -body {
    netlist::transistors [netlist::subcircuits [read_case count_seven.spice]] top
} -result 7

test count-leaf {a single leaf} -body {
    netlist::transistors [netlist::subcircuits [read_case count_seven.spice]] pair
} -result 2

test count-undefined {an unknown subcircuit fails} -body {
    netlist::transistors [netlist::subcircuits [read_case count_undefined.spice]] top
} -returnCodes error -match glob -result {*missing_cell*not defined*}

test count-unclosed {an unclosed subcircuit fails} -body {
    netlist::subcircuits ".subckt a x y\nxm1 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
} -returnCodes error -result {subcircuit a is never closed}

test count-no-top {a missing top fails} -body {
    netlist::transistors [netlist::subcircuits [read_case count_seven.spice]] nothing
} -returnCodes error -result {subcircuit nothing is not defined}
