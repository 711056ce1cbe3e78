# ------------------------------------------------------------------------------
# flow.tcl    pll_control through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# The flow's `make lvs` fails as installed, so it is not run.

namespace eval flow {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
    variable results sky130hd/pll_control/base
}

# ==============================================================================
# Work folder
# ==============================================================================
# Sign-off gives the flow its folder. Run by hand, the flow works in the folder
# named on the command line, or in build/flow.

proc flow::folder {arguments} {
    variable root
    if {[llength $arguments] > 1} {
        error "usage: tclsh flow/flow.tcl ?work folder?"
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} {
        set folder [file join $::env(SIGNOFF_DIR) flow]
    } else {
        set folder [file join $root build flow]
    }
    file mkdir $folder
    return [file normalize $folder]
}

# ==============================================================================
# Flow
# ==============================================================================
# Results of an earlier run are removed first, because make would otherwise
# take them as up to date and report their figures again. make runs in the
# work folder, so files that the tools leave in their working folder (the
# extractor's total capacitance) stay out of the stock flow's tree.

proc flow::run {folder} {
    variable root
    if {![info exists ::env(FLOW_HOME)] || ![file readable [file join $::env(FLOW_HOME) Makefile]]} {
        error "no stock flow under \$FLOW_HOME"
    }
    foreach part {logs objects reports results} {
        file delete -force [file join $folder $part]
    }

    set log [file join $folder flow.log]
    set command [list make -C $folder -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$folder FLOW_VARIANT=base NUM_CORES=2 finish]
    if {[catch {exec {*}$command >& $log} message]} {
        set text [read_text $log]
        set tail [join [lrange [split [string trim $text] "\n"] end-8 end] "\n"]
        error "the flow failed, see $log: $message\n$tail"
    }
}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "[file tail $path] is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ==============================================================================
# Reports
# ==============================================================================

# a plain decimal number, so that nan, inf and words fail
proc flow::is_number {text} {
    return [regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text]
}

# One number of the flow's metrics (JSON) by its exact key. The final step
# writes the design's area and count twice, first with the fill cells, so the
# last value is taken, as a JSON reader does.
proc flow::metric {text key} {
    if {![regexp {^[A-Za-z0-9_:]+$} $key]} {
        error "bad metric key $key"
    }
    set found [regexp -all -inline [format {"%s"\s*:\s*([^,\s\}]+)} $key] $text]
    if {[llength $found] == 0} {
        error "the metrics hold no $key"
    }
    set value [lindex $found end]
    if {![is_number $value]} {
        error "the metric $key is not a number: $value"
    }
    return $value
}

# The detailed router's count must agree with the entries of its DRC report.
proc flow::route_violations {metrics drc} {
    set count [metric $metrics detailedroute__route__drc_errors]
    if {![string is integer -strict $count] || $count < 0} {
        error "the route violation count is not a count: $count"
    }
    set entries [regexp -all -line {^\s*violation type:} $drc]
    if {$entries != $count} {
        error "the router counts $count violations and its DRC report lists $entries"
    }
    return $count
}

# Lines of the form "CORNER setup|hold SLACK" in ns, one of each for every
# corner. A corner with no timed path has an enormous slack, read as missing.
proc flow::corner_slacks {text} {
    variable corners
    set slacks [dict create]
    foreach line [split $text "\n"] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^(\S+) (setup|hold) (\S+)$} [string trim $line] -> corner check slack]
            || ![is_number $slack]} {
            error "garbled line in the corner report: $line"
        }
        if {[dict exists $slacks $corner $check]} {
            error "the corner report gives $corner $check twice"
        }
        if {abs($slack) > 1e6} {
            error "no path timed for $corner $check"
        }
        dict set slacks $corner $check $slack
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "the corner report lacks $corner $check"
            }
        }
    }
    return $slacks
}

proc flow::worst {slacks check} {
    variable corners
    set worst {}
    foreach corner $corners {
        set slack [dict get $slacks $corner $check]
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# The worst of the corners must match the flow's own worst slack, which
# checks the corner report's units and corners.
proc flow::agree {name corners_value metric_value} {
    if {abs($corners_value - $metric_value) > 0.001} {
        error "the corners' worst $name slack $corners_value ns disagrees with the flow's $metric_value ns"
    }
}

proc flow::figures {folder} {
    variable results
    set logs    [file join $folder logs $results]
    set reports [file join $folder reports $results]

    set metrics [read_text [file join $logs 6_report.json]]
    set route   [read_text [file join $logs 5_2_route.json]]
    set drc     [read_text [file join $reports 5_route_drc.rpt]]
    set slacks  [corner_slacks [read_text [file join $reports 6_corners.rpt]]]

    set setup [worst $slacks setup]
    set hold  [worst $slacks hold]
    agree setup $setup [metric $metrics finish__timing__setup__ws]
    agree hold  $hold  [metric $metrics finish__timing__hold__ws]

    set figures [dict create \
        route_violations [route_violations $route $drc] \
        setup_slack_ns   $setup \
        hold_slack_ns    $hold \
        area_um2         [metric $metrics finish__design__instance__area] \
        cell_count       [metric $metrics finish__design__instance__count] \
        die_area_um2     [metric $metrics finish__design__die__area]]
    dict for {corner values} $slacks {
        dict for {check slack} $values {
            dict set figures ${check}_slack_${corner}_ns $slack
        }
    }
    return $figures
}

# ==============================================================================
# Main
# ==============================================================================

proc flow::main {arguments} {
    set folder [folder $arguments]
    run $folder
    dict for {name value} [figures $folder] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $::argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
