# ------------------------------------------------------------------------------
# bringup.tcl    runs a bench outside sign-off with behavioural stand-ins
# ------------------------------------------------------------------------------
# Usage: tclsh benches/bringup.tcl FOLDER "STANDINS" BENCH.tcl [CYCLES]
# The folder gets the typical corner's header, the cells not stood in for,
# and the bench's decks. Sign-off runs the same benches on transistors alone.

lassign $argv folder standins bench cycles_given
if {$bench eq {}} {
    error "usage: tclsh benches/bringup.tcl FOLDER STANDINS BENCH.tcl ?CYCLES?"
}
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $folder
set folder [file normalize $folder]

set kit $::env(PDK_ROOT)/sky130A
set header [open [file join $folder header.spice] w]
puts $header [join [list \
    ".lib \"$kit/libs.tech/combined/sky130.lib.spice\" tt" \
    ".option seed=1" ".temp 27" ".param vdd=1.8" ".param coil_q=11" \
    ".include \"$kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""] "\n"]
close $header

set cells {ref_buffer pfd charge_pump loop_filter vco coil phase_generator feedback_divider bias}
set netlist [open [file join $folder cells.spice] w]
puts $netlist "* cells on transistors"
foreach cell $cells {
    if {$cell ni $standins} {
        set channel [open [file join $root blocks $cell.spice] r]
        puts $netlist [read $channel]
        close $channel
    }
}
close $netlist

set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $init

array set ::env [list SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice] \
    SIGNOFF_DIR $folder SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt SIGNOFF_TEMP 27 SIGNOFF_COIL_Q 11 SPICE_USERINIT_DIR $folder]
if {$cycles_given ne {}} {
    set cycles $cycles_given
}
cd $root
source [file join $root $bench]
