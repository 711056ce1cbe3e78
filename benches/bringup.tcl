# ------------------------------------------------------------------------------
# bringup.tcl    runs a bench outside sign-off with behavioural stand-ins
# ------------------------------------------------------------------------------
# Usage: tclsh benches/bringup.tcl FOLDER "STANDINS" BENCH.tcl [CYCLES] [CORNER]
# The folder gets the corner's header (tt when none is given, or ss or ff as
# the locked limits define them), the cells not stood in for, and the bench's
# decks. Sign-off runs the same benches on transistors alone.

lassign $argv folder standins bench cycles_given corner
if {$bench eq {}} {
    error "usage: tclsh benches/bringup.tcl FOLDER STANDINS BENCH.tcl ?CYCLES? ?CORNER?"
}
if {$corner eq {}} {
    set corner tt
}
set corners {
    tt {process tt rescap res_typical__cap_typical res nom cap nom vdd 1.80 temp 27  coil_q 11}
    ss {process ss rescap res_high__cap_high       res high cap high vdd 1.71 temp 125 coil_q 10}
    ff {process ff rescap res_low__cap_low         res low cap low vdd 1.89 temp -40 coil_q 12}
}
if {![dict exists $corners $corner]} {
    error "corner $corner is none of [dict keys $corners]"
}
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $folder
set folder [file normalize $folder]

set kit $::env(PDK_ROOT)/sky130A
set combined $kit/libs.tech/combined
dict with corners $corner {}
set lines {}
foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
    lappend lines ".param $name=0"
}
foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
                  continuous/parameters_cap_$cap.spice continuous/models_global.spice \
                  continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
                  continuous/models_resistors.spice continuous/models_capacitors.spice \
                  corners/$process.spice corners/$process/specialized_cells.spice \
                  rescap/$rescap.spice rescap/${rescap}__lin.spice] {
    lappend lines ".include \"$combined/$file\""
}
set header [open [file join $folder header.spice] w]
puts $header [join [list ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1" {*}$lines \
    ".option seed=1" ".temp $temp" ".param vdd=$vdd" ".param coil_q=$coil_q" \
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
    SIGNOFF_DIR $folder SIGNOFF_VDD $vdd SIGNOFF_CORNER $corner SIGNOFF_TEMP $temp SIGNOFF_COIL_Q $coil_q \
    SPICE_USERINIT_DIR $folder]
if {$cycles_given ne {}} {
    set cycles $cycles_given
}
cd $root
source [file join $root $bench]
