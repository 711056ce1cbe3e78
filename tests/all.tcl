# ------------------------------------------------------------------------------
# all.tcl    runs the measurement scripts' tests
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1

set passed 0
set failed 0
foreach file [lsort [glob -directory [configure -testdir] *.test]] {
    source $file

    # a file that calls cleanupTests itself leaves no counts behind
    if {$::tcltest::numTests(Total) == 0} {
        puts "tcltest: [file tail $file] left no counted tests"
        incr failed
    }
    incr passed $::tcltest::numTests(Passed)
    incr failed $::tcltest::numTests(Failed)
    foreach kind {Total Passed Failed Skipped} {
        set ::tcltest::numTests($kind) 0
    }
}

puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
