# ------------------------------------------------------------------------------
# spice.tcl    deck writing and ngspice runs for command benches
# ------------------------------------------------------------------------------

namespace eval spice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable started [dict create]

    # Decks whose figures rest on charge held on vz or the varactor gates over
    # many cycles hold Newton's tolerance a thousand times tighter than
    # ngspice's default, because at reltol 1e-3 two Z varactors under the
    # tank's swing lose over 400 nA from a held vz (make residue). trtol and
    # abstol move with it, so that the time-step control and the steps stay
    # the default's. That control then keeps the default's truncation error
    # too, so every deck that holds this tolerance gives its tran an explicit
    # largest step.
    variable tight "reltol=1e-6 abstol=1e-15 trtol=7000"

    variable error_patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\M} {^\s*error:} {Timestep too small} {simulation\(s\) aborted}
        {interrupted due to error} {no such command} {is not available or has zero length}
        {can't find model} {Unable to open input file} {^\s*Undefined parameter}
        {^\s*Too (few|many) parameters for subcircuit} {Message: .*(failed to|cannot open|mismatched)}
    }
}

# ==============================================================================
# Sign-off environment
# ==============================================================================
# A command bench is started by sign-off with its corner in the environment.
# Every value is needed, so a missing one stops the bench.

proc spice::environment {} {
    set settings [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR
                        vdd SIGNOFF_VDD corner SIGNOFF_CORNER temp SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            error "$name is not set; run this bench through signoff"
        }
        dict set settings $key $::env($name)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $settings $key]]} {
            error "[dict get $settings $key] is missing"
        }
    }
    return $settings
}

# ==============================================================================
# Deck preamble
# ==============================================================================
# Models and corner first, then any stand-ins and other files of the project
# (ngspice keeps the first definition of a subcircuit, so a stand-in included
# here replaces the cell), then the cells and the top level.

proc spice::preamble {settings title {standins {}} {files {}}} {
    variable root
    set lines [list "* $title" ".include \"[dict get $settings header]\""]
    foreach block $standins {
        lappend lines ".include \"[file join $root behavioural $block.spice]\""
    }
    foreach file $files {
        lappend lines ".include \"[file join $root $file]\""
    }
    lappend lines ".include \"[dict get $settings netlist]\"" \
                  ".include \"[file join $root blocks pll.spice]\"" \
                  ".options method=trap"
    return [join $lines "\n"]
}

# The .options line of the tight tolerance, to follow a preamble.
proc spice::tight {} {
    variable tight
    return ".options $tight"
}

# ==============================================================================
# Run
# ==============================================================================
# Runs one deck in the bench's folder. The deck must echo its own name followed
# by _done as its last act, so that a run cut short is never read as a result.

proc spice::run {settings name text} {
    variable started
    set folder [file normalize [dict get $settings dir]]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]

    if {[dict exists $started $folder $name]} {
        lassign [dict get $started $folder $name] started_text channel
        dict unset started $folder $name
        set status [catch {close $channel} message]
        if {$started_text ne $text} {
            error "run $name was started with another deck than the one now asked for"
        }
    } else {
        write_deck $deck $text
        set here [pwd]
        cd $folder
        set status [catch {exec ngspice -b $deck -o $log 2>@1} message]
        cd $here
    }
    if {![file readable $log]} {
        error "ngspice wrote no log for $name: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel

    set errors [error_lines $output]
    if {$errors ne {}} {
        error "ngspice run $name failed: [lindex $errors 0]; see $log"
    }
    if {[string first "${name}_done" $output] < 0} {
        error "ngspice run $name did not finish (status $status); see $log"
    }
    return $output
}

# The lines of a log that void its run. A failed measure prints an Error line
# too. A vector that print, let or wrdata can't find is only a warning from
# checkvalid, and an unknown control command only a remark, yet either leaves
# a figure or a file missing, so both void the run.
proc spice::error_lines {output} {
    variable error_patterns
    set found {}
    foreach line [split $output "\n"] {
        foreach pattern $error_patterns {
            if {[regexp -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

proc spice::write_deck {deck text} {
    set channel [open $deck w]
    puts $channel $text
    close $channel
}

# Starts runs in the background, each a single-threaded ngspice of its own,
# so that independent measurements of one bench overlap. spice::run with the
# same name and deck later waits for the run and reads it as its own.
proc spice::start {settings jobs} {
    variable started
    set folder [file normalize [dict get $settings dir]]
    foreach {name text} $jobs {
        if {[dict exists $started $folder $name]} {
            error "run $name is started twice"
        }
        set deck [file join $folder $name.sp]
        write_deck $deck $text
        set here [pwd]
        cd $folder
        set channel [open [list | ngspice -b $deck -o [file join $folder $name.log] \
                               > [file join $folder $name.out] 2>@1] w]
        cd $here
        dict set started $folder $name [list $text $channel]
    }
}

proc spice::value {output name} {
    if {![regexp -- "(?m)^\\s*$name\\s*=\\s*(\\S+)" $output match value] || ![string is double -strict $value]} {
        error "no value of $name in the ngspice output"
    }
    return $value
}

# ==============================================================================
# CPU time
# ==============================================================================
# CPU minutes of this process and of every child it has waited for (the
# ngspice runs), from the kernel's own accounting.

proc spice::cpu_minutes {} {
    set path /proc/[pid]/stat
    if {![file readable $path]} {
        error "$path is missing, so the bench's CPU time can't be read"
    }
    set channel [open $path r]
    set line [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $line [string last ")" $line]+1 end]]
    lassign [lrange $fields 11 14] user system child_user child_system
    set ticks [exec getconf CLK_TCK]
    return [expr {($user + $system + $child_user + $child_system) / double($ticks) / 60.0}]
}
