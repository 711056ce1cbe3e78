# ------------------------------------------------------------------------------
# swaps.tcl    loop bring-up, one block swapped to transistors a step
# ------------------------------------------------------------------------------
# Usage: tclsh benches/swaps.tcl FOLDER ?FIRST? ?LAST?
# Step 0 closes the loop at typical with every block behavioural. Each later
# step puts one more group of blocks on transistors, so that a loop that stops
# locking names the block that broke it. Each step's figures go to
# FOLDER/summary.txt; a step that fails is recorded and the next one runs.

lassign $argv folder first last
if {$folder eq {}} {
    error "usage: tclsh benches/swaps.tcl FOLDER ?FIRST? ?LAST?"
}
set root [file dirname [file dirname [file normalize [info script]]]]

set groups {
    {}
    {bias}
    {feedback_divider}
    {phase_generator}
    {pfd ref_buffer}
    {charge_pump loop_filter}
    {vco coil}
}
set every {ref_buffer pfd charge_pump loop_filter vco coil phase_generator feedback_divider bias}
if {$first eq {}} { set first 0 }
if {$last eq {}} { set last [expr {[llength $groups] - 1}] }

file mkdir $folder
set summary [open [file join $folder summary.txt] a]
set swapped {}
set failures 0
for {set step 0} {$step <= $last} {incr step} {
    lappend swapped {*}[lindex $groups $step]
    if {$step < $first} {
        continue
    }
    set standins [lmap block $every {expr {$block in $swapped ? [continue] : $block}}]
    set run [file join $folder step$step]
    set status [catch {exec tclsh [file join $root benches bringup.tcl] $run $standins benches/loop.tcl 2>@1} output]
    set figures [regexp -all -inline -line {^\w+ = \S+$} $output]
    puts $summary "step $step  transistors: [expr {$swapped eq {} ? "none" : $swapped}]"
    if {$status} {
        incr failures
        puts $summary "  failed: [lindex [split $output \n] 0]"
    }
    foreach figure $figures {
        puts $summary "  $figure"
    }
    flush $summary
    puts "step $step [expr {$status ? "failed" : "done"}]"
}
close $summary
exit [expr {$failures > 0}]
