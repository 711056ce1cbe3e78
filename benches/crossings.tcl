# ------------------------------------------------------------------------------
# crossings.tcl    block benches at the crossings of the specification's ranges
# ------------------------------------------------------------------------------

package require md5

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # bench and the ngspice runs it keeps going at once
    variable benches {
        pfd_late    1
        vco         1
        pfd_cp      2
        quadrature  1
    }

    # crossing, configuration, corner and conditions
    variable crossings {
        ss_cold            {signoff/meiro_quad.toml           ss          {temp=-40}}
        ff_hot_low_supply  {signoff/meiro_quad.toml           ff          {vdd=1.71 temp=125}}
        ss_rc_low          {benches/crossings/crossings.toml  ss_rc_low   {}}
        ff_rc_high         {benches/crossings/crossings.toml  ff_rc_high  {}}
    }

    variable out     {}
    variable cores   2
    variable queue   {}
    variable running [dict create]
    variable started {}
    variable done    0
    variable quiet   0
}

# ==============================================================================
# Reading a run
# ==============================================================================

# Figures printed by one bench run as "name = number", in print order. A name
# printed more than once keeps every value.
proc crossings::figures {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach {line name value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $text] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "figure $name in $path is not a number: $value"
        }
        lappend result $name [format %.5g $value]
    }
    if {$result eq {}} {
        error "no line 'name = number' in $path"
    }
    return $result
}

# The output of the one run that sign-off made of a bench: command.log for a
# command bench, run.log for a deck.
proc crossings::run_output {folder bench} {
    set runs [glob -nocomplain -types d -directory [file join $folder spec $bench] *]
    if {[llength $runs] != 1} {
        error "[llength $runs] run folders of $bench under $folder, not one"
    }
    foreach name {command.log run.log} {
        set path [file join [lindex $runs 0] $name]
        if {[file exists $path]} {
            return $path
        }
    }
    error "no command.log or run.log in [lindex $runs 0]"
}

# What sign-off said of the bench's run, after its label "BENCH WHERE:".
proc crossings::summary {text bench} {
    foreach line [split $text "\n"] {
        if {[string match "$bench *: *" $line]} {
            return [string range $line [expr {[string first ": " $line] + 2}] end]
        }
    }
    error "sign-off printed no line for $bench"
}

# A summary of figures starts with name=value. Anything else is sign-off's
# account of a run that failed.
proc crossings::ran {summary} {
    return [regexp {^[A-Za-z_]\w*=\S} $summary]
}

proc crossings::summary_names {summary} {
    return [lmap {pair name} [regexp -all -inline {(?:^|, )([A-Za-z_]\w*)=} $summary] {set name}]
}

# Sign-off's verdict on each row, as "status: value (limit)", in order.
proc crossings::rows {text} {
    set result {}
    foreach {line name status detail} [regexp -all -inline -line {^row (\S+), ([^:]+): (.*)$} $text] {
        regsub { at [^()]*$} $detail {} detail
        lappend result $name "$status: $detail"
    }
    return $result
}

# The message of a Tcl error in a command bench's log, the line before the
# first "while executing" of the trace.
proc crossings::bench_error {path} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set index [lsearch -regexp $lines {^\s+while executing}]
    if {$index < 1} {
        return {}
    }
    return [string trim [lindex $lines $index-1]]
}

# A run's record holds one Tcl list of name and value a line.
proc crossings::read_record {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set record [dict create]
    foreach line $lines {
        if {[catch {llength $line} count] || $count != 2} {
            error "$path holds a line that is no name and value: $line"
        }
        dict set record {*}$line
    }
    foreach name {crossing bench started} {
        if {![dict exists $record $name]} {
            error "$path gives no $name"
        }
    }
    return $record
}

# The bench of a log written before runs had records, from its first line.
proc crossings::logged_bench {line} {
    if {[catch {lrange $line 0 3} words] || [lrange $words 0 1] ne {signoff sim}} {
        error "the log's first line is no signoff sim command: $line"
    }
    return [lindex $words 3]
}

# One run as found on disk: its log beside the run folder, and its record
# where the run kept one.
proc crossings::read_run {log} {
    set folder [file rootname $log]
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set result [dict create folder $folder crossing [file tail [file dirname $log]] \
                    started {} finished {} minutes {} sources {} commit {} changed {} status {} \
                    figures {} rows [rows $text]]
    if {[file exists $folder.run]} {
        set record [read_record $folder.run]
        set result [dict merge $result [dict filter $record key crossing bench started finished \
                                            minutes sources commit changed status]]
        if {[dict get $result finished] eq {}} {
            dict set result outcome "not finished"
            return $result
        }
    } elseif {[string trim $text] eq {}} {
        dict set result bench [file tail $folder]
        dict set result outcome "failed: the log is empty"
        return $result
    } else {
        dict set result bench [logged_bench [lindex [split $text "\n"] 0]]
    }

    set bench [dict get $result bench]
    set status [dict get $result status]
    if {$status ne {} && ![string is integer -strict $status]} {
        dict set result outcome "failed: $status"
        return $result
    }
    if {[catch {summary $text $bench} said]} {
        dict set result outcome "failed: $said"
        return $result
    }
    if {![ran $said]} {
        set message {}
        if {![catch {run_output $folder $bench} path]} {
            set message [bench_error $path]
        }
        dict set result outcome "failed: [expr {$message eq {} ? $said : $message}]"
        return $result
    }
    if {[catch {figures [run_output $folder $bench]} found]} {
        dict set result outcome "failed: $found"
        return $result
    }
    set printed [lmap {name value} $found {set name}]
    foreach name [summary_names $said] {
        if {$name ni $printed} {
            dict set result outcome "failed: sign-off reports $name, which the run's log does not print"
            return $result
        }
    }
    dict set result figures $found

    set missed [llength [lsearch -all -glob [dict values [dict get $result rows]] missed*]]
    if {$missed > 0} {
        dict set result outcome "ran, $missed [expr {$missed == 1 ? "row" : "rows"}] missed"
    } elseif {$status ne {} && $status != 0} {
        dict set result outcome "failed: sign-off exited with $status and no row missed"
    } else {
        dict set result outcome ran
    }
    return $result
}

# Every run under the output folder, oldest first. Runs without a record
# come first, in folder order.
proc crossings::gather {out} {
    set runs {}
    foreach log [lsort [glob -nocomplain -types f -directory $out */*.log]] {
        lappend runs [read_run $log]
    }
    return [lsort -command [list apply {{a b} {
        string compare [dict get $a started] [dict get $b started]
    }}] $runs]
}

# The latest finished run of each bench at each crossing.
proc crossings::latest {runs} {
    set result [dict create]
    foreach run $runs {
        if {[dict get $run outcome] ne "not finished"} {
            dict set result [dict get $run crossing] [dict get $run bench] $run
        }
    }
    return $result
}

# ==============================================================================
# Sources
# ==============================================================================

# The blocks and benches that a run reads, each with its MD5 sum, so that
# runs made while the sources were being changed can be told apart. Each file
# is read whole and hashed as a string, because md5 -file waits in vwait and
# would let the scheduler run again in the middle of a launch.
proc crossings::sources {} {
    variable root
    set result [dict create]
    foreach pattern {blocks/*.spice behavioural/*.spice benches/*.tcl benches/*.sp benches/lib/*.tcl} {
        foreach path [lsort [glob -nocomplain -directory $root $pattern]] {
            if {[file tail $path] eq "crossings.tcl"} {
                continue
            }
            set channel [open $path rb]
            set content [read $channel]
            close $channel
            dict set result [string range $path [string length $root/] end] [md5::md5 -hex $content]
        }
    }
    return $result
}

# The commit the tree stands on, and whether its blocks or benches differ
# from it. This script and its configuration are left out.
proc crossings::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        return "no commit"
    }
    set changes [exec git -C $root status --porcelain -- blocks behavioural benches]
    set changes [lsearch -all -inline -not -regexp [split $changes "\n"] {crossings|^\s*$}]
    return [expr {$changes eq {} ? $head : "$head with local changes"}]
}

proc crossings::digest {sources} {
    return [string range [string tolower [md5::md5 -hex [join $sources " "]]] 0 7]
}

proc crossings::changed {before after} {
    set result {}
    foreach path [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $path] || ![dict exists $after $path]
            || [dict get $before $path] ne [dict get $after $path]} {
            lappend result $path
        }
    }
    return $result
}

# ==============================================================================
# Runs
# ==============================================================================

proc crossings::stamp {seconds} {
    return [clock format $seconds -format "%Y-%m-%d %H:%M" -timezone :UTC]
}

proc crossings::write_record {path record} {
    set channel [open $path w]
    dict for {name value} $record {
        puts $channel [list $name $value]
    }
    close $channel
}

proc crossings::say {text} {
    variable quiet
    if {!$quiet} {
        puts "[clock format [clock seconds] -format %H:%M] $text"
    }
}

proc crossings::command {crossing bench folder} {
    variable crossings
    lassign [dict get $crossings $crossing] config corner conditions
    set command [list signoff sim $config $bench --corner $corner]
    foreach condition $conditions {
        lappend command --at $condition
    }
    lappend command --samples 0 -j 1 --out $folder
    return $command
}

proc crossings::used {} {
    variable running
    set total 0
    dict for {key job} $running {
        incr total [dict get $job cores]
    }
    return $total
}

# Starts queued runs in queue order while they fit in the free cores. A run
# that needs more cores than the limit starts alone.
proc crossings::launch {} {
    variable queue
    variable running
    variable cores
    variable benches
    variable done

    while {$queue ne {}} {
        lassign [lindex $queue 0] crossing bench
        set used [used]
        if {$used + [dict get $benches $bench] > $cores && $used > 0} {
            break
        }
        set queue [lrange $queue 1 end]
        start $crossing $bench
    }
    if {$queue eq {} && [dict size $running] == 0} {
        set done 1
    }
}

# Each run gets a folder of its own, named by bench and start time, so that
# a rerun leaves the earlier runs in place.
proc crossings::start {crossing bench} {
    variable out
    variable running
    variable benches
    variable started
    set key $crossing/$bench
    if {[dict exists $running $key]} {
        error "$key is started while it runs"
    }
    set now [clock seconds]
    set folder [file join $out $crossing ${bench}_[clock format $now -format %Y%m%d_%H%M%S -timezone :UTC]]
    if {[file exists $folder.log]} {
        error "$folder.log exists already"
    }
    file mkdir [file join $out $crossing]
    set command [command $crossing $bench $folder]
    set sources [sources]
    set commit [commit]
    write_record $folder.run [dict create crossing $crossing bench $bench command $command \
                                  started [stamp $now] sources [digest $sources] commit $commit]
    set log_channel [open $folder.log w]
    puts $log_channel [join $command " "]
    lappend started $folder
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        puts $log_channel $channel
        close $log_channel
        write_record $folder.run [dict create crossing $crossing bench $bench command $command \
                                      started [stamp $now] finished [stamp $now] minutes 0.0 \
                                      status "could not start: $channel" sources [digest $sources] \
                                      commit $commit]
        say "$key could not start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    dict set running $key [dict create channel $channel log_channel $log_channel folder $folder \
                               cores [dict get $benches $bench] started $now sources $sources \
                               command $command commit $commit crossing $crossing bench $bench]
    fileevent $channel readable [list crossings::collect $key]
    say "start $key"
}

proc crossings::collect {key} {
    variable running
    set job [dict get $running $key]
    set channel [dict get $job channel]
    puts -nonewline [dict get $job log_channel] [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    close [dict get $job log_channel]
    dict unset running $key
    finish $job $status
    launch
}

proc crossings::finish {job status} {
    set now [clock seconds]
    set before [dict get $job sources]
    write_record [dict get $job folder].run [dict create \
        crossing [dict get $job crossing] bench [dict get $job bench] command [dict get $job command] \
        started [stamp [dict get $job started]] finished [stamp $now] \
        minutes [format %.1f [expr {($now - [dict get $job started]) / 60.0}]] \
        status $status sources [digest $before] commit [dict get $job commit] \
        changed [changed $before [sources]]]
    set run [read_run [dict get $job folder].log]
    say "finish [dict get $job crossing]/[dict get $job bench] in [dict get $run minutes] min: [dict get $run outcome]"
}

# ==============================================================================
# Table
# ==============================================================================

proc crossings::cells {values} {
    return [join [lmap value $values {string map {| \\| "\n" " "} $value}] " | "]
}

proc crossings::when {run} {
    return [expr {[dict get $run started] eq {} ? "not recorded" : [dict get $run started]}]
}

proc crossings::state {run} {
    if {[dict get $run sources] eq {}} {
        return "not recorded"
    }
    set text [dict get $run sources]
    if {[dict get $run commit] ne {}} {
        append text " ([dict get $run commit])"
    }
    if {[dict get $run changed] ne {}} {
        append text ", changed during the run: [join [dict get $run changed] {, }]"
    }
    return $text
}

proc crossings::table {runs crossing_names bench_names} {
    variable crossings
    set shown [latest $runs]
    set lines [list "# Block benches at the crossings" ""]
    lappend lines \
        "Each block bench is run once at each crossing of the specification's ranges with\
         \`signoff sim\` and no mismatch samples. Every figure comes from the latest finished\
         run of its bench at its crossing. That run's folder, start time (UTC) and sources\
         head its column, so that runs made on different states of the blocks can be told\
         apart. The sources are given as a digest of the blocks and benches that the run\
         read, with the commit that the tree stood on." ""

    lappend lines "## 1 Crossings" "" "The crossings are given in the following table." "" \
                  "| Crossing | Configuration | Corner | Conditions |" "|---|---|---|---|"
    foreach crossing $crossing_names {
        lassign [dict get $crossings $crossing] config corner conditions
        lappend lines "| [cells [list $crossing $config $corner \
                                    [expr {$conditions eq {} ? "the corner's own" : [join $conditions ", "]}]]] |"
    }

    lappend lines "" "## 2 Figures"
    set header "| [cells [concat Figure $crossing_names]] |"
    set rule "|[string repeat ---| [expr {[llength $crossing_names] + 1}]]"
    set section 0
    foreach bench $bench_names {
        incr section
        lappend lines "" "### 2.$section $bench" ""
        set names {}
        set present 0
        foreach crossing $crossing_names {
            if {[dict exists $shown $crossing $bench]} {
                set present 1
                foreach {name value} [dict get $shown $crossing $bench figures] {
                    if {$name ni $names} {
                        lappend names $name
                    }
                }
            }
        }
        if {!$present} {
            lappend lines "No run of $bench has finished."
            continue
        }
        lappend lines "The figures of $bench are given in the following table, every value in print order." \
                      "" $header $rule
        set heads [dict create Folder {} Started {} Sources {} Outcome {}]
        foreach crossing $crossing_names {
            if {[dict exists $shown $crossing $bench]} {
                set run [dict get $shown $crossing $bench]
                dict lappend heads Folder [dict get $run folder]
                dict lappend heads Started [when $run]
                dict lappend heads Sources [state $run]
                dict lappend heads Outcome [dict get $run outcome]
            } else {
                foreach label [dict keys $heads] {
                    dict lappend heads $label "not run"
                }
            }
        }
        dict for {label values} $heads {
            lappend lines "| [cells [linsert $values 0 $label]] |"
        }
        foreach name $names {
            set row [list $name]
            foreach crossing $crossing_names {
                set values {}
                if {[dict exists $shown $crossing $bench]} {
                    foreach {found value} [dict get $shown $crossing $bench figures] {
                        if {$found eq $name} {
                            lappend values $value
                        }
                    }
                }
                lappend row [join $values ", "]
            }
            lappend lines "| [cells $row] |"
        }
    }

    set names {}
    dict for {crossing by_bench} $shown {
        dict for {bench run} $by_bench {
            if {$crossing in $crossing_names && $bench in $bench_names} {
                foreach {name verdict} [dict get $run rows] {
                    if {$name ni $names} {
                        lappend names $name
                    }
                }
            }
        }
    }
    lappend lines "" "## 3 Rows" ""
    if {$names eq {}} {
        lappend lines "Sign-off judged no row in these runs."
    } else {
        lappend lines "Sign-off's verdict on each row that the runs reach is given in the following table." \
                      "" "| [cells [concat Row $crossing_names]] |" $rule
        foreach name $names {
            set row [list $name]
            foreach crossing $crossing_names {
                set verdict {}
                foreach bench $bench_names {
                    if {[dict exists $shown $crossing $bench]
                        && [dict exists [dict get $shown $crossing $bench rows] $name]} {
                        set verdict [dict get [dict get $shown $crossing $bench rows] $name]
                    }
                }
                lappend row $verdict
            }
            lappend lines "| [cells $row] |"
        }
    }

    lappend lines "" "## 4 Runs" "" \
        "Every run found in the output folder is given in the following table, oldest first.\
         A run without a recorded time was made before the runs kept records." "" \
        "| Bench | Crossing | Started | Minutes | Outcome | Sources | Folder | Shown |" \
        "|---|---|---|---|---|---|---|---|"
    foreach bench $bench_names {
        foreach crossing $crossing_names {
            foreach run $runs {
                if {[dict get $run bench] ne $bench || [dict get $run crossing] ne $crossing} {
                    continue
                }
                set latest [expr {[dict exists $shown $crossing $bench]
                                  && [dict get $shown $crossing $bench folder] eq [dict get $run folder]}]
                lappend lines "| [cells [list $bench $crossing [when $run] [dict get $run minutes] \
                                            [dict get $run outcome] [state $run] [dict get $run folder] \
                                            [expr {$latest ? "yes" : "no"}]]] |"
            }
        }
    }
    return "[join $lines "\n"]\n"
}

# ==============================================================================
# Main
# ==============================================================================

proc crossings::main {arguments} {
    variable root
    variable out
    variable cores
    variable queue
    variable started
    variable done
    variable benches
    variable crossings

    set options [dict create -out build/crossings -cores 2 \
                     -benches [dict keys $benches] -crossings [dict keys $crossings]]
    if {[llength $arguments] % 2} {
        error "usage: crossings.tcl ?-out FOLDER? ?-cores N? ?-benches LIST|none? ?-crossings LIST?"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name"
        }
        dict set options $name $value
    }
    set cores [dict get $options -cores]
    if {![string is integer -strict $cores] || $cores < 1} {
        error "-cores takes a positive integer, not '$cores'"
    }
    set bench_names [dict get $options -benches]
    if {$bench_names eq "none"} {
        set bench_names {}
    }
    set crossing_names [dict get $options -crossings]
    foreach bench $bench_names {
        if {![dict exists $benches $bench]} {
            error "no bench $bench; there are [dict keys $benches]"
        }
    }
    foreach crossing $crossing_names {
        if {![dict exists $crossings $crossing]} {
            error "no crossing $crossing; there are [dict keys $crossings]"
        }
    }

    cd $root
    set out [dict get $options -out]
    file mkdir $out
    set queue {}
    set started {}
    foreach bench $bench_names {
        foreach crossing $crossing_names {
            lappend queue [list $crossing $bench]
        }
    }
    set done 0
    launch
    if {!$done} {
        vwait crossings::done
    }

    # the table holds every bench and crossing, run now or earlier
    set runs [gather $out]
    set path [file join $out table.md]
    set channel [open $path w]
    puts -nonewline $channel [table $runs [dict keys $crossings] [dict keys $benches]]
    close $channel
    say "table in $path"

    set failed {}
    foreach run $runs {
        if {[dict get $run folder] in $started && ![string match ran* [dict get $run outcome]]} {
            lappend failed "[dict get $run folder]: [dict get $run outcome]"
        }
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $::argv} failed]} {
        puts stderr "crossings: $failed"
        exit 2
    }
    if {$failed ne {}} {
        puts stderr "crossings: [llength $failed] of the runs failed"
        foreach line $failed {
            puts stderr "  $line"
        }
        exit 1
    }
}
