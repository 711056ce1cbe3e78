# ------------------------------------------------------------------------------
# logic.test    tests of the logic bench's result reading
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic.tcl]

# ==============================================================================
# Testbench log
# ==============================================================================

set bench_good [join {
    {PASS lock_125M0: lock asserted}
    {PASS lock_125M0: lock 31.26 us after reset release (limit 40.0 us)}
    {FAIL dead_pump: retry 6.50 us after the loop closed}
    {PASS dead_pump: cal_fail latched for 40 us, loop open}
    {SUMMARY cases=2 checks=4 failures=1}
} "\n"]

test bench-good {cases and failures from a known log} -body {
    logic::bench_figures $bench_good
} -result {cases 2 failures 1}

test bench-clean {a log with no FAIL line gives no failure} -body {
    logic::bench_figures [join {
        {PASS lock_125M0: lock asserted}
        {PASS lock_128M1: lock asserted}
        {PASS lock_128M1: tail 10, first code with swing plus one}
        {SUMMARY cases=2 checks=3 failures=0}
    } "\n"]
} -result {cases 2 failures 0}

test bench-no-summary {a log cut short fails} -body {
    logic::bench_figures [join [lrange [split $bench_good "\n"] 0 end-1] "\n"]
} -returnCodes error -result {the testbench printed no summary}

test bench-garbled-summary {a summary with a word for a number fails} -body {
    logic::bench_figures [string map {cases=2 cases=two} $bench_good]
} -returnCodes error -result {the testbench printed no summary}

test bench-summary-fewer {a summary with fewer failures than FAIL lines fails} -body {
    logic::bench_figures [string map {failures=1 failures=0} $bench_good]
} -returnCodes error -match glob -result {*disagrees with 3 PASS and 1 FAIL lines}

test bench-summary-more {a summary with more failures than FAIL lines fails} -body {
    logic::bench_figures [string map {checks=4 checks=5 failures=1 failures=2} $bench_good]
} -returnCodes error -match glob -result {*disagrees with 3 PASS and 1 FAIL lines}

test bench-time-limit {the testbench's time-limit line is a FAIL line the summary lacks} -body {
    logic::bench_figures "FAIL bench: time limit reached in case dead_pump\n$bench_good"
} -returnCodes error -match glob -result {*disagrees with 3 PASS and 2 FAIL lines}

test bench-no-case {a summary of no case fails} -body {
    logic::bench_figures "SUMMARY cases=0 checks=0 failures=0"
} -returnCodes error -result {the testbench ran no case}

# ==============================================================================
# Reset test log
# ==============================================================================

set reset_good [join {
    {PASS reset: every output known 1 ns after rst_n falls, before any clock edge}
    {FAIL reset: no output bit unknown through reset and 2200 cycles after it}
    {RESET SUMMARY checks=2 failures=1 unknown_outputs=4}
} "\n"]

test reset-good {failures and unknown bits from a known log} -body {
    logic::reset_figures $reset_good
} -result {failures 1 unknown_outputs 4}

test reset-no-summary {a reset log cut short fails} -body {
    logic::reset_figures [join [lrange [split $reset_good "\n"] 0 end-1] "\n"]
} -returnCodes error -result {the reset test printed no summary}

test reset-garbled {an unknown count that is not a number fails} -body {
    logic::reset_figures [string map {unknown_outputs=4 unknown_outputs=x} $reset_good]
} -returnCodes error -result {the reset test printed no summary}

test reset-disagree {a summary that hides a FAIL line fails} -body {
    logic::reset_figures [string map {failures=1 failures=0} $reset_good]
} -returnCodes error -match glob -result {*disagrees with 1 PASS and 1 FAIL lines}

test reset-bench-lines {testbench lines are not reset checks} -body {
    logic::reset_figures "PASS lock_125M0: lock asserted\n$reset_good"
} -result {failures 1 unknown_outputs 4}

# ==============================================================================
# Tools
# ==============================================================================

test run-missing-tool {a tool that cannot start fails} -setup {
    set folder [makeDirectory logic_run]
} -body {
    logic::run $folder missing.log [list no_such_tool_here --version]
} -cleanup {
    removeDirectory logic_run
} -returnCodes error -match glob -result {no_such_tool_here failed, see missing.log*}

test run-non-zero {a tool that exits non-zero fails} -setup {
    set folder [makeDirectory logic_run]
} -body {
    logic::run $folder false.log [list [info nameofexecutable] << {puts partial; exit 3}]
} -cleanup {
    removeDirectory logic_run
} -returnCodes error -match glob -result {*failed, see false.log*partial*}
