# ------------------------------------------------------------------------------
# logic.tcl    RTL testbench and reset test of pll_control
# ------------------------------------------------------------------------------

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ==============================================================================
# Run folder
# ==============================================================================
# Sign-off gives the bench its folder. Run by hand, the bench makes one of its
# own in the system's temporary folder.

proc logic::folder {} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} {
        file mkdir $::env(SIGNOFF_DIR)
        return [file normalize $::env(SIGNOFF_DIR)]
    }
    close [file tempfile probe]
    file delete $probe
    set folder [file join [file dirname $probe] logic_bench_[pid]]
    file mkdir $folder
    return $folder
}

# ==============================================================================
# Tools
# ==============================================================================
# Each tool writes its own log in the run folder. A tool that cannot start or
# exits non-zero stops the bench, and so does a Verilator warning, because
# Verilator treats warnings as errors here.

proc logic::run {folder log command} {
    set path [file join $folder $log]
    if {[catch {exec {*}$command >& $path} message]} {
        set tail {}
        if {[file readable $path]} {
            set tail [join [lrange [split [string trim [read_text $path]] "\n"] end-5 end] "\n"]
        }
        error "[file tail [lindex $command 0]] failed, see $log: $message\n$tail"
    }
    return [read_text $path]
}

proc logic::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ==============================================================================
# Results
# ==============================================================================
# Every check prints one PASS or FAIL line and each run ends in a summary. The
# summary must agree with the lines, so a run cut short is never read as a
# result.

proc logic::bench_figures {text} {
    set passed [regexp -all -line {^PASS \S+: } $text]
    set failed [regexp -all -line {^FAIL \S+: } $text]
    if {![regexp -line {^SUMMARY cases=(\d+) checks=(\d+) failures=(\d+)$} $text -> cases checks failures]} {
        error "the testbench printed no summary"
    }
    if {$checks != $passed + $failed || $failures != $failed} {
        error "the summary (checks $checks, failures $failures) disagrees with $passed PASS and $failed FAIL lines"
    }
    if {$cases == 0 || $checks == 0} {
        error "the testbench ran no case"
    }
    return [dict create cases $cases failures $failures]
}

proc logic::reset_figures {text} {
    set passed [regexp -all -line {^PASS reset: } $text]
    set failed [regexp -all -line {^FAIL reset: } $text]
    if {![regexp -line {^RESET SUMMARY checks=(\d+) failures=(\d+) unknown_outputs=(\d+)$} $text -> \
              checks failures unknown]} {
        error "the reset test printed no summary"
    }
    if {$checks != $passed + $failed || $failures != $failed} {
        error "the reset summary (checks $checks, failures $failures) disagrees with $passed PASS and $failed FAIL lines"
    }
    if {$checks == 0} {
        error "the reset test ran no check"
    }
    return [dict create failures $failures unknown_outputs $unknown]
}

# ==============================================================================
# Bench
# ==============================================================================
# The C++ is built at -O0: the build, not the run, takes most of the time.

proc logic::main {} {
    variable root
    set folder  [folder]
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    set tests   [file join $root tests logic]

    # lint of the RTL alone
    run $folder lint.log [list verilator --lint-only -Wall --top-module pll_control {*}$sources]

    # Verilator testbench
    set objects [file join $folder testbench]
    run $folder testbench_build.log [list verilator --binary --timing --no-sched-zero-delay \
        --timescale 1ps/1ps -j 2 -MAKEFLAGS OPT_FAST=-O0 -MAKEFLAGS OPT_SLOW=-O0 \
        -MAKEFLAGS OPT_GLOBAL=-O0 --top-module pll_control_tb -Mdir $objects -o pll_control_tb \
        {*}$sources [file join $tests pll_control_tb.sv]]
    set bench [bench_figures [run $folder testbench.log [list [file join $objects pll_control_tb]]]]

    # Icarus reset test
    set image [file join $folder reset_test.vvp]
    run $folder reset_build.log [list iverilog -g2012 -s pll_control_reset_test -o $image \
        {*}$sources [file join $tests pll_control_reset_test.sv]]
    set reset [reset_figures [run $folder reset_test.log [list vvp -n $image]]]

    puts "failures = [expr {[dict get $bench failures] + [dict get $reset failures]}]"
    puts "cases = [dict get $bench cases]"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
