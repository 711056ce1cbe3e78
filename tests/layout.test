# ------------------------------------------------------------------------------
# layout.test    the drawn block's netlist, drawn twice
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Magic draws the block into a folder of its own, as make layout does.
proc draw {folder} {
    global root env
    file delete -force $folder
    file mkdir $folder
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env(PHASE_GENERATOR_OUT) $folder
    exec magic -dnull -noconsole -rcfile $rcfile [file join $root layout phase_generator.tcl] \
        < /dev/null > [file join $folder magic.log] 2>@1
    set channel [open [file join $folder phase_generator.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

set scratch [file join [tcltest::temporaryDirectory] layout_[pid]]

test netlist-repeatable {two drawings of the block give the same netlist, card for card} -body {
    set first [draw [file join $scratch first]]
    set second [draw [file join $scratch second]]
    list [expr {[regexp -all -line {^C\d+ } $first] > 100}] [expr {$first eq $second}]
} -cleanup {
    file delete -force $scratch
} -result {1 1}
