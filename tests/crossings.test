# ------------------------------------------------------------------------------
# crossings.test    tests of the crossings script's readers and table
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches crossings.tcl]

close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] crossings_test_[pid]]
file mkdir $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ==============================================================================
# Figures
# ==============================================================================

test crossings-figures-1 {figures keep print order and every repeat} -body {
    crossings::figures [write_file [file join $scratch bench.log] \
        "vz_v = 0.334\nphase_error_ps = 8.32\nnoise line\nvz_v = 0.855\nphase_error_ps = 26.55\n"]
} -result {vz_v 0.334 phase_error_ps 8.32 vz_v 0.855 phase_error_ps 26.55}

test crossings-figures-2 {ngspice prints and measures are read and rounded} -body {
    crossings::figures [write_file [file join $scratch run.log] \
        "Doing analysis at TEMP = 125.000000\nlate_level_locked   =  2.313200e-04\nlate_locked = 0.0000000000e+00\nlate_fb_leads = 1.0000000000e+00\n"]
} -result {late_level_locked 0.00023132 late_locked 0 late_fb_leads 1}

test crossings-figures-3 {a value that is no number fails} -body {
    crossings::figures [write_file [file join $scratch nan.log] "cover_high_ghz = 4.5\ncover_low_ghz = nan\n"]
} -returnCodes error -match glob -result {figure cover_low_ghz in *nan.log is not a number: nan}

test crossings-figures-6 {a garbled number fails} -body {
    crossings::figures [write_file [file join $scratch garbled_number.log] "kz_mhz_v = 4.0.3\n"]
} -returnCodes error -match glob -result {figure kz_mhz_v in * is not a number: 4.0.3}

test crossings-figures-4 {a missing output fails} -body {
    crossings::figures [file join $scratch absent.log]
} -returnCodes error -match glob -result {*absent.log is missing}

test crossings-figures-5 {an output with no figure fails} -body {
    crossings::figures [write_file [file join $scratch garbled.log] "ngspice run vco failed: Timestep too small\n"]
} -returnCodes error -match glob -result {no line 'name = number'*}

# ==============================================================================
# Run folders
# ==============================================================================

test crossings-output-1 {a command bench's log is found} -body {
    set folder [file join $scratch one]
    write_file [file join $folder spec vco ss_temp_-40.0 command.log] "x = 1\n"
    file tail [crossings::run_output $folder vco]
} -result command.log

test crossings-output-2 {a deck's log is found} -body {
    set folder [file join $scratch deck]
    write_file [file join $folder spec pfd_late ff_temp_125.0_vdd_1.71 run.log] "x = 1\n"
    file tail [crossings::run_output $folder pfd_late]
} -result run.log

test crossings-output-3 {two run folders of one bench fail} -body {
    set folder [file join $scratch two]
    write_file [file join $folder spec vco ss command.log] "x = 1\n"
    write_file [file join $folder spec vco ff command.log] "x = 2\n"
    crossings::run_output $folder vco
} -returnCodes error -match glob -result {2 run folders of vco*}

test crossings-output-4 {no run folder fails} -body {
    crossings::run_output [file join $scratch none] vco
} -returnCodes error -match glob -result {0 run folders of vco*}

test crossings-output-5 {a run folder with no log fails} -body {
    set folder [file join $scratch empty]
    file mkdir [file join $folder spec vco ss]
    crossings::run_output $folder vco
} -returnCodes error -match glob -result {no command.log or run.log*}

# ==============================================================================
# Sign-off's output
# ==============================================================================

set printed {pfd_late ff temp=125.0 vdd=1.71: late_locked=0, late_fb_leads=1, late_fb_lags=1
row late_quiet_in_lock, met on the schematic: 0 (at most 0) at ff temp=125.0 vdd=1.71
row late_flags_fb_leading, missed on the schematic: 0 (at least 1) at ff temp=125.0 vdd=1.71
Not a sign-off. Schematic of sky130_fd_sc_hd__buf_2, pfd; runs in build/crossings/spec}

test crossings-summary-1 {the bench's line is read after its label} -body {
    crossings::summary $printed pfd_late
} -result {late_locked=0, late_fb_leads=1, late_fb_lags=1}

test crossings-summary-2 {no line for the bench fails} -body {
    crossings::summary $printed vco
} -returnCodes error -result {sign-off printed no line for vco}

test crossings-ran-1 {figures mean the run ran} -body {
    crossings::ran {cover_low_ghz=3.306, cover_high_ghz=4.424}
} -result 1

test crossings-ran-2 {a fault means the run failed} -body {
    crossings::ran {the command exited with 1; see build/crossings/ss_cold/vco/spec/vco/ss/command.log}
} -result 0

test crossings-rows-1 {rows keep status, value and limit, without the place} -body {
    crossings::rows $printed
} -result {late_quiet_in_lock {met on the schematic: 0 (at most 0)} late_flags_fb_leading {missed on the schematic: 0 (at least 1)}}

test crossings-error-1 {a Tcl error's message is read from the bench log} -body {
    crossings::bench_error [write_file [file join $scratch trace.log] \
        "least_peak_v = 0.75\ncycle of 598.5 ps against a mean of 522.9 ps\n    while executing\n\"error ...\"\n"]
} -result {cycle of 598.5 ps against a mean of 522.9 ps}

test crossings-error-2 {a log with no trace gives no message} -body {
    list [crossings::bench_error [file join $scratch bench.log]] [crossings::bench_error [file join $scratch absent.log]]
} -result {{} {}}

# ==============================================================================
# Sources
# ==============================================================================

test crossings-changed-1 {edited, added and removed files are all listed} -body {
    crossings::changed {blocks/pfd.spice aa blocks/vco.spice bb benches/vco.tcl cc} \
                       {blocks/pfd.spice aa blocks/vco.spice b2 benches/quadrature.tcl dd}
} -result {benches/quadrature.tcl benches/vco.tcl blocks/vco.spice}

test crossings-changed-2 {unchanged sources list nothing} -body {
    crossings::changed {blocks/pfd.spice aa} {blocks/pfd.spice aa}
} -result {}

test crossings-digest-1 {the digest follows the content} -body {
    list [string length [crossings::digest {a 1}]] \
         [expr {[crossings::digest {a 1}] eq [crossings::digest {a 1}]}] \
         [expr {[crossings::digest {a 1}] eq [crossings::digest {a 2}]}]
} -result {8 1 0}

test crossings-sources-1 {the sources hold the blocks and benches but not this script} -body {
    set sources [crossings::sources]
    list [dict exists $sources blocks/pfd.spice] [dict exists $sources benches/vco.tcl] \
         [dict exists $sources benches/crossings.tcl] [string length [dict get $sources blocks/pfd.spice]]
} -result {1 1 0 32}

test crossings-commit-1 {the commit is a short hash, with a note of local changes} -body {
    regexp {^([0-9a-f]{7,12}( with local changes)?|no commit)$} [crossings::commit]
} -result 1

test crossings-state-1 {the sources name digest, commit and files changed during the run} -body {
    list [crossings::state {sources 1234abcd commit 2de0806 changed {}}] \
         [crossings::state {sources 1234abcd commit {} changed {blocks/vco.spice blocks/bias.spice}}] \
         [crossings::state {sources {} commit {} changed {}}]
} -result {{1234abcd (2de0806)} {1234abcd, changed during the run: blocks/vco.spice, blocks/bias.spice} {not recorded}}

# ==============================================================================
# Records and runs on disk
# ==============================================================================

test crossings-record-1 {a record is read back as written} -body {
    set path [file join $scratch record.run]
    crossings::write_record $path {crossing ss_cold bench vco started {2026-12-21 10:35} changed {blocks/vco.spice}}
    crossings::read_record $path
} -result {crossing ss_cold bench vco started {2026-12-21 10:35} changed blocks/vco.spice}

test crossings-record-2 {a garbled record fails} -body {
    crossings::read_record [write_file [file join $scratch garbled.run] "crossing ss_cold\nbench vco extra\n"]
} -returnCodes error -match glob -result {*garbled.run holds a line that is no name and value: bench vco extra}

test crossings-record-3 {a record without a start fails} -body {
    crossings::read_record [write_file [file join $scratch short.run] "crossing ss_cold\nbench vco\n"]
} -returnCodes error -match glob -result {*short.run gives no started}

test crossings-logged-1 {an old log names its bench in its command} -body {
    crossings::logged_bench {signoff sim signoff/meiro_quad.toml vco --corner ss --at temp=-40}
} -result vco

test crossings-logged-2 {a log that starts with no command fails} -body {
    crossings::logged_bench {vco ss: cover_low_ghz=3.3}
} -returnCodes error -match glob -result {the log's first line is no signoff sim command*}

# A run as the script leaves it: the log beside the folder, the record, and
# sign-off's run folder with the bench's own log.
proc make_run {out crossing name bench started said figures {finished {}} {status 0}} {
    set folder [file join $out $crossing $name]
    write_file [file join $folder spec $bench point command.log] $figures
    write_file $folder.log "signoff sim signoff/meiro_quad.toml $bench --corner ss\n$bench point: $said\n"
    set record [dict create crossing $crossing bench $bench started $started sources 1234abcd]
    if {$finished ne {}} {
        dict set record finished $finished
        dict set record minutes 2.0
        dict set record status $status
    }
    crossings::write_record $folder.run $record
    return $folder.log
}

test crossings-run-1 {a finished run keeps figures, rows and record} -body {
    set log [make_run [file join $scratch disk] ss_cold vco_1 vco {2026-12-21 10:35} \
                 "cover_low_ghz=3.3, cover_high_ghz=4.4" "cover_low_ghz = 3.3\ncover_high_ghz = 4.4\n" \
                 {2026-12-21 10:40}]
    set channel [open $log a]
    puts $channel "row coverage_low, met on the schematic: 3.3 GHz (at most 3.9) at ss"
    close $channel
    set run [crossings::read_run $log]
    list [dict get $run bench] [dict get $run crossing] [dict get $run outcome] [dict get $run figures] \
         [dict get $run rows] [dict get $run started] [dict get $run minutes]
} -result {vco ss_cold ran {cover_low_ghz 3.3 cover_high_ghz 4.4} {coverage_low {met on the schematic: 3.3 GHz (at most 3.9)}} {2026-12-21 10:35} 2.0}

test crossings-run-2 {a missed row is an outcome of its own} -body {
    set log [make_run [file join $scratch disk] ff_rc_high vco_2 vco {2026-12-21 10:35} \
                 "cover_low_ghz=3.95" "cover_low_ghz = 3.95\n" {2026-12-21 10:40} 1]
    set channel [open $log a]
    puts $channel "row coverage_low, missed on the schematic: 3.95 GHz (at most 3.9) at ff_rc_high"
    close $channel
    dict get [crossings::read_run $log] outcome
} -result {ran, 1 row missed}

test crossings-run-3 {a bench that failed gives its own message} -body {
    set log [make_run [file join $scratch disk] ss_cold quadrature_1 quadrature {2026-12-21 10:36} \
                 {the command of bench quadrature exited with 1} \
                 "0 rising edges, at least 5 needed\n    while executing\n\"error\"\n" {2026-12-21 10:37} 1]
    dict get [crossings::read_run $log] outcome
} -result {failed: 0 rising edges, at least 5 needed}

test crossings-run-4 {a figure that sign-off reports and the log lacks fails} -body {
    set log [make_run [file join $scratch disk] ss_cold pfd_cp_1 pfd_cp {2026-12-21 10:38} \
                 "spur_dbc=-80, phase_error_ps=17" "spur_dbc = -80\n" {2026-12-21 10:45}]
    dict get [crossings::read_run $log] outcome
} -result {failed: sign-off reports phase_error_ps, which the run's log does not print}

test crossings-run-5 {a clean exit with no figure in the run's log fails} -body {
    set log [make_run [file join $scratch disk] ss_cold pfd_cp_2 pfd_cp {2026-12-21 10:38} \
                 "spur_dbc=-80" "Timestep too small\n" {2026-12-21 10:45}]
    dict get [crossings::read_run $log] outcome
} -match glob -result {failed: no line 'name = number' in *command.log}

test crossings-run-6 {sign-off's non-zero exit with every row met fails} -body {
    set log [make_run [file join $scratch disk] ss_cold pfd_cp_3 pfd_cp {2026-12-21 10:38} \
                 "spur_dbc=-80" "spur_dbc = -80\n" {2026-12-21 10:45} 2]
    dict get [crossings::read_run $log] outcome
} -result {failed: sign-off exited with 2 and no row missed}

test crossings-run-7 {a run without a finish is not finished} -body {
    set log [make_run [file join $scratch disk] ss_rc_low vco_3 vco {2026-12-21 10:50} "" ""]
    dict get [crossings::read_run $log] outcome
} -result {not finished}

test crossings-run-8 {a run from before the records reads its bench from the log} -body {
    set folder [file join $scratch old ss_cold vco]
    write_file [file join $folder spec vco ss_temp_-40.0 command.log] "cover_low_ghz = 3.29\n"
    write_file $folder.log "signoff sim signoff/meiro_quad.toml vco --corner ss --at temp=-40\nvco ss temp=-40.0: cover_low_ghz=3.29\n"
    write_file [file join $scratch old ss_cold pfd_cp.log] ""
    lmap run [crossings::gather [file join $scratch old]] {
        list [dict get $run bench] [dict get $run started] [dict get $run outcome] [dict get $run figures]
    }
} -result {{pfd_cp {} {failed: the log is empty} {}} {vco {} ran {cover_low_ghz 3.29}}}

# The later start wins whatever the folder names' order, so both orders.
proc two_runs {out early_name late_name} {
    make_run $out ss_cold $early_name vco {2026-12-21 10:35} "x=1" "x = 1\n" {2026-12-21 10:36}
    make_run $out ss_cold $late_name vco {2026-12-21 11:35} "x=2" "x = 2\n" {2026-12-21 11:36}
    make_run $out ss_cold vco_c vco {2026-12-21 12:35} "" ""
    set shown [crossings::latest [crossings::gather $out]]
    list [file tail [dict get $shown ss_cold vco folder]] [dict get $shown ss_cold vco figures]
}

test crossings-latest-1 {the later run is shown, named after the earlier} -body {
    two_runs [file join $scratch order1] vco_a vco_b
} -result {vco_b {x 2}}

test crossings-latest-2 {the later run is shown, named before the earlier} -body {
    two_runs [file join $scratch order2] vco_b vco_a
} -result {vco_a {x 2}}

test crossings-latest-3 {an older run stays shown where no later one exists} -body {
    set out [file join $scratch keep]
    make_run $out ss_cold vco_1 vco {2026-12-21 10:35} "x=1" "x = 1\n" {2026-12-21 10:36}
    make_run $out ff_rc_high pfd_late_1 pfd_late {2026-12-21 11:35} "y=0" "y = 0\n" {2026-12-21 11:36}
    lsort [dict keys [crossings::latest [crossings::gather $out]]]
} -result {ff_rc_high ss_cold}

# ==============================================================================
# Commands and table
# ==============================================================================

test crossings-command-1 {each condition gets its own --at} -body {
    crossings::command ff_hot_low_supply pfd_late out/here
} -result {signoff sim signoff/meiro_quad.toml pfd_late --corner ff --at vdd=1.71 --at temp=125 --samples 0 -j 1 --out out/here}

test crossings-command-2 {a passives crossing takes its own configuration and corner} -body {
    crossings::command ss_rc_low vco out/here
} -result {signoff sim benches/crossings/crossings.toml vco --corner ss_rc_low --samples 0 -j 1 --out out/here}

set table_out [file join $scratch table]
make_run $table_out ss_cold pfd_cp_old pfd_cp {2026-12-21 09:00} "phase_error_ps=99" "phase_error_ps = 99\n" {2026-12-21 09:05}
set log [make_run $table_out ss_cold pfd_cp_new pfd_cp {2026-12-21 10:00} "phase_error_ps=26" \
             "phase_error_ps = 8.3\nphase_error_ps = 26\noverlap_ps = 120\n" {2026-12-21 10:06}]
set channel [open $log a]
puts $channel "row static_phase_error, met on the schematic: 26 (at most 60) at ss"
close $channel
make_run $table_out ss_rc_low pfd_cp_bad pfd_cp {2026-12-21 10:10} {ngspice run pfd_cp failed} "" {2026-12-21 10:11} 1
set written [crossings::table [crossings::gather $table_out] {ss_cold ss_rc_low} {pfd_cp vco}]

test crossings-table-1 {repeated figures are joined in order and a failed run is blank} -body {
    regexp -line -inline {^\| phase_error_ps .*$} $written
} -result {{| phase_error_ps | 8.3, 26 |  |}}

test crossings-table-2 {each column names the run's folder, start and outcome} -body {
    string map [list $table_out OUT] [regexp -all -inline -line {^\| (?:Folder|Started|Outcome) .*$} $written]
} -result {{| Folder | OUT/ss_cold/pfd_cp_new | OUT/ss_rc_low/pfd_cp_bad |} {| Started | 2026-12-21 10:00 | 2026-12-21 10:10 |} {| Outcome | ran | failed: ngspice run pfd_cp failed |}}

test crossings-table-3 {rows carry sign-off's verdict by crossing} -body {
    regexp -line -inline {^\| static_phase_error .*$} $written
} -result {{| static_phase_error | met on the schematic: 26 (at most 60) |  |}}

test crossings-table-4 {every run is listed oldest first, the earlier one not shown} -body {
    string map [list $table_out OUT] [regexp -all -inline -line {^\| pfd_cp \| .*$} $written]
} -result {{| pfd_cp | ss_cold | 2026-12-21 09:00 | 2.0 | ran | 1234abcd | OUT/ss_cold/pfd_cp_old | no |} {| pfd_cp | ss_cold | 2026-12-21 10:00 | 2.0 | ran | 1234abcd | OUT/ss_cold/pfd_cp_new | yes |} {| pfd_cp | ss_rc_low | 2026-12-21 10:10 | 2.0 | failed: ngspice run pfd_cp failed | 1234abcd | OUT/ss_rc_low/pfd_cp_bad | yes |}}

test crossings-table-5 {a bench with no run says so} -body {
    regexp -inline {### 2.2 vco\n\n[^\n]*} $written
} -result {{### 2.2 vco

No run of vco has finished.}}

# ==============================================================================
# Scheduler
# ==============================================================================
# Stand-in runs print one figure after a short wait, and a bench named in
# ::failing exits with 1 as a failed sign-off run does. Every run must start
# once, in queue order, and the cores in use never pass the limit, except for
# a run that needs more than the limit, which starts alone.

set stub [write_file [file join $scratch stub.tcl] {
    lassign $argv bench folder failing
    after 200
    set log [file join $folder spec $bench point command.log]
    file mkdir [file dirname $log]
    set channel [open $log w]
    if {$bench in $failing} {
        puts $channel "ngspice run failed"
        close $channel
        puts "$bench point: the command of bench $bench exited with 1"
        exit 1
    }
    puts $channel "figure = 1"
    close $channel
    puts "$bench point: figure=1"
}]

proc schedule {name cores failing} {
    global stub scratch
    set here [pwd]
    namespace eval crossings {
        set quiet 1
    }
    proc crossings::command {crossing bench folder} \
        "return \[list [list [info nameofexecutable] $stub] \$bench \$folder [list $failing]\]"
    proc crossings::sources {} {
        return {blocks/pfd.spice 0123}
    }
    set ::most 0
    set ::order {}
    rename crossings::start crossings::start_run
    proc crossings::start {crossing bench} {
        crossings::start_run $crossing $bench
        lappend ::order $bench/$crossing
        set ::most [expr {max($::most, [crossings::used])}]
    }
    set out [file join $scratch $name]
    set status [catch {crossings::main [list -out $out -cores $cores \
                                          -benches {pfd_late pfd_cp vco} -crossings {ss_cold ss_rc_low}]} failed]
    cd $here
    rename crossings::start {}
    rename crossings::start_run crossings::start
    set outcomes [lmap run [crossings::gather $out] {
        list [dict get $run crossing]/[dict get $run bench] [dict get $run outcome]
    }]
    return [list $status [llength $failed] $::most $::order [lsort $outcomes]]
}

test crossings-schedule-1 {two cores: every run once in order, at most two cores busy} -body {
    schedule runs2 2 {}
} -result {0 0 2 {pfd_late/ss_cold pfd_late/ss_rc_low pfd_cp/ss_cold pfd_cp/ss_rc_low vco/ss_cold vco/ss_rc_low} {{ss_cold/pfd_cp ran} {ss_cold/pfd_late ran} {ss_cold/vco ran} {ss_rc_low/pfd_cp ran} {ss_rc_low/pfd_late ran} {ss_rc_low/vco ran}}}

test crossings-schedule-2 {one core: a two-core run starts alone} -body {
    schedule runs1 1 {}
} -result {0 0 2 {pfd_late/ss_cold pfd_late/ss_rc_low pfd_cp/ss_cold pfd_cp/ss_rc_low vco/ss_cold vco/ss_rc_low} {{ss_cold/pfd_cp ran} {ss_cold/pfd_late ran} {ss_cold/vco ran} {ss_rc_low/pfd_cp ran} {ss_rc_low/pfd_late ran} {ss_rc_low/vco ran}}}

test crossings-schedule-3 {a failing bench is returned as failed and the rest still run} -body {
    schedule runs_failing 2 {pfd_cp}
} -result {0 2 2 {pfd_late/ss_cold pfd_late/ss_rc_low pfd_cp/ss_cold pfd_cp/ss_rc_low vco/ss_cold vco/ss_rc_low} {{ss_cold/pfd_cp {failed: the command of bench pfd_cp exited with 1}} {ss_cold/pfd_late ran} {ss_cold/vco ran} {ss_rc_low/pfd_cp {failed: the command of bench pfd_cp exited with 1}} {ss_rc_low/pfd_late ran} {ss_rc_low/vco ran}}}

test crossings-schedule-4 {a rerun of one bench keeps the earlier runs in the table} -body {
    schedule runs2 2 {}
    set channel [open [file join $scratch runs2 table.md] r]
    set text [read $channel]
    close $channel
    list [llength [regexp -all -inline -line {^\| vco \| ss_cold \| .*$} $text]] \
         [llength [regexp -all -inline -line {^\| pfd_late \| ss_cold \| .*\| yes \|$} $text]]
} -result {2 1}

source [file join $root benches crossings.tcl]

# ==============================================================================
# Whole script
# ==============================================================================
# A stand-in signoff on the path prints a line that is no summary, so the
# script must exit non-zero and name the run. Another exits 0 with a figure
# that is no number.

proc fake_signoff {name body} {
    global scratch
    set bin [file join $scratch $name]
    set path [write_file [file join $bin signoff] "#!/bin/sh\n$body\n"]
    file attributes $path -permissions 0755
    return $bin
}

proc run_script {bin out {path {}}} {
    global root
    set saved $::env(PATH)
    set ::env(PATH) [expr {$path eq {} ? "$bin:$saved" : $path}]
    set status [catch {exec [info nameofexecutable] [file join $root benches crossings.tcl] \
                           -out $out -benches pfd_late -crossings ss_cold} message options]
    set ::env(PATH) $saved
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code [string map [list $out OUT] $message]]
}

test crossings-script-1 {a garbled sign-off output exits non-zero and names the run} -body {
    run_script [fake_signoff garbled {echo "Traceback (most recent call last):"; exit 0}] [file join $scratch script1]
} -match glob -result {1 {*crossings: 1 of the runs failed
  OUT/ss_cold/pfd_late_*: failed: sign-off printed no line for pfd_late}}

test crossings-script-2 {a figure that is no number exits non-zero and says why} -body {
    set bin [fake_signoff nan {
while [ "$1" != "--out" ]; do shift; done
mkdir -p "$2/spec/pfd_late/ss"
echo "late_locked = nan" > "$2/spec/pfd_late/ss/run.log"
echo "pfd_late ss: late_locked=nan"}]
    run_script $bin [file join $scratch script2]
} -match glob -result {1 {*crossings: 1 of the runs failed
  OUT/ss_cold/pfd_late_*: failed: figure late_locked in OUT/ss_cold/pfd_late_*/spec/pfd_late/ss/run.log is not a number: nan}}

test crossings-script-4 {no signoff on the path exits non-zero and says why} -body {
    set empty [file join $scratch empty_bin]
    file mkdir $empty
    run_script $empty [file join $scratch script4] $empty
} -match glob -result {1 {*crossings: 1 of the runs failed
  OUT/ss_cold/pfd_late_*: failed: could not start: couldn't execute "signoff": no such file or directory}}

test crossings-script-3 {an unknown bench exits with 2} -body {
    list [catch {exec [info nameofexecutable] [file join $root benches crossings.tcl] -benches nonesuch} message options] \
         [lindex [dict get $options -errorcode] 2] $message
} -result {1 2 {crossings: no bench nonesuch; there are pfd_late vco pfd_cp quadrature}}

file delete -force $scratch
