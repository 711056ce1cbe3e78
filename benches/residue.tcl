# ------------------------------------------------------------------------------
# residue.tcl    varactor charge residue at several tolerances
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice residue} {
    source [file join $here lib $library.tcl]
}

set settings [spice::environment]
set corner   [dict get $settings corner]

# vz is held mid-window at tt, where the varactors' C-V is steepest, and at
# the low end of the window at ss, where the design review (case T4) found
# the largest loss at 1 ps steps.
set vz [dict get {tt 0.85 ss 0.45 ff 0.85} $corner]

# The integral pump's incremental gain near lock (1.26 times its 51 uA DC
# current at tt, model bench) turns a current out of vz into static error.
set icp    64e-6
set period 8e-9

# ngspice's default, reltol 1e-5 alone (which also tightens the time-step
# control), and the tight tolerance of the loop's decks
set steps      {10e-12 5e-12}
set tolerances [list {} reltol=1e-5 $spice::tight]
set cases {}
foreach step $steps {
    foreach options $tolerances {
        lappend cases [list $step $options]
    }
}

set output [spice::run $settings residue [residue::deck $settings residue $vz $cases]]
set results [residue::cases $output [llength $cases]]
# ngspice's analysis time adds up over the runs of one session.
set previous 0.0
set times [lmap {match seconds} [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)} $output] {
    set spent [format %.1f [expr {$seconds - $previous}]]
    set previous $seconds
    set spent
}]

set table [open [file join [dict get $settings dir] residue_table.txt] w]
puts $table [format "%-5s %-6s %-9s %-36s %11s %11s %9s %9s %8s" corner vz step options \
                 loss_na control_na error_ps gate_mv analysis_s]
foreach case $cases result $results seconds $times {
    lassign $case step options
    set line [format "%-5s %-6.2f %-9s %-36s %11.2f %11.2f %9.2f %9.3f %8s" $corner $vz \
                  [format %gps [expr {$step * 1e12}]] [expr {$options eq {} ? "default" : $options}] \
                  [expr {[dict get $result loss] * 1e9}] [expr {[dict get $result control] * 1e9}] \
                  [residue::error_ps [dict get $result loss] $icp $period] \
                  [expr {[dict get $result gate_offset] * 1e3}] $seconds]
    puts $line
    puts $table $line
}
close $table
