# ------------------------------------------------------------------------------
# flow.test    tests of the flow script's report reading
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]

close [file tempfile probe]
file delete $probe
set scratch [file join [file dirname $probe] flow_test_[pid]]
file delete -force $scratch

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ==============================================================================
# Reports of a finished run
# ==============================================================================

set final_metrics [join {
    "\{"
    "    \"finish__design__instance__count\": 3374,"
    "    \"finish__design__instance__area\": 23402.4,"
    "    \"finish__design__instance__count\": 1301,"
    "    \"finish__design__instance__area\": 11269.6,"
    "    \"finish__timing__setup__ws\": 0.720318,"
    "    \"finish__timing__hold__ws\": 0.105323,"
    "    \"finish__timing__fmax__clock:tap\": 161821000.0,"
    "    \"finish__design__die__area\": 24960.8"
    "\}"
} "\n"]

set route_metrics [join {
    "\{"
    "    \"detailedroute__route__drc_errors__iter:0\": 471,"
    "    \"detailedroute__route__drc_errors__iter:4\": 2,"
    "    \"detailedroute__route__drc_errors\": 2,"
    "    \"detailedroute__route__wirelength\": 19776"
    "\}"
} "\n"]

set drc_report [join {
    "violation type: Short"
    "\tsrcs: net:_0412_ net:_0413_"
    "\tbbox = ( 41.75, 60.69 ) - ( 41.89, 60.83 ) on Layer met1"
    "violation type: Cut Spacing"
    "\tsrcs: net:clknet_0_tap"
    "\tbbox = ( 80.02, 12.10 ) - ( 80.36, 12.44 ) on Layer via"
} "\n"]

set corner_report [join {
    "slow setup 0.7203"
    "slow hold 0.3161"
    "fast setup 2.2764"
    "fast hold 0.1053"
} "\n"]

proc write_run {folder files} {
    set logs    [file join $folder logs sky130hd pll_control base]
    set reports [file join $folder reports sky130hd pll_control base]
    dict for {name text} $files {
        switch -glob -- $name {
            *.json  { write_file [file join $logs $name] $text }
            default { write_file [file join $reports $name] $text }
        }
    }
}

proc run_files {} {
    return [dict create \
        6_report.json   $::final_metrics \
        5_2_route.json  $::route_metrics \
        5_route_drc.rpt $::drc_report \
        6_corners.rpt   $::corner_report]
}

test flow-known {every figure of a known run} -setup {
    write_run [file join $scratch known] [run_files]
} -body {
    set figures [flow::figures [file join $scratch known]]
    list [dict get $figures route_violations] [dict get $figures setup_slack_ns] \
        [dict get $figures hold_slack_ns] [dict get $figures area_um2] \
        [dict get $figures cell_count] [dict get $figures setup_slack_fast_ns]
} -cleanup {
    file delete -force $scratch
} -result {2 0.7203 0.1053 11269.6 1301 2.2764}

test flow-missing-file {a run without its corner report fails} -setup {
    set files [run_files]
    dict unset files 6_corners.rpt
    write_run [file join $scratch missing] $files
} -body {
    flow::figures [file join $scratch missing]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result {6_corners.rpt is missing}

test flow-missing-drc {a run without the router's DRC report fails} -setup {
    set files [run_files]
    dict unset files 5_route_drc.rpt
    write_run [file join $scratch missing] $files
} -body {
    flow::figures [file join $scratch missing]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -result {5_route_drc.rpt is missing}

test flow-disagree {corner slacks that miss the flow's worst fail} -setup {
    set files [run_files]
    dict set files 6_corners.rpt [string map {0.1053 1.053} $corner_report]
    write_run [file join $scratch disagree] $files
} -body {
    flow::figures [file join $scratch disagree]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {the corners' worst hold slack 0.3161 ns disagrees*}

# ==============================================================================
# Worst corner
# ==============================================================================

test worst-slow {the slow corner's lower setup slack is taken} -body {
    flow::worst [flow::corner_slacks "slow setup 0.50\nslow hold 0.30\nfast setup 1.20\nfast hold 0.10\n"] setup
} -result 0.50

test worst-fast {the fast corner's lower setup slack is taken} -body {
    flow::worst [flow::corner_slacks "slow setup 1.20\nslow hold 0.30\nfast setup 0.50\nfast hold 0.10\n"] setup
} -result 0.50

test worst-hold-fast {the fast corner's lower hold slack is taken} -body {
    flow::worst [flow::corner_slacks "fast hold 0.10\nfast setup 1.20\nslow hold 0.30\nslow setup 0.50\n"] hold
} -result 0.10

test worst-hold-slow {the slow corner's lower hold slack is taken} -body {
    flow::worst [flow::corner_slacks "fast hold 0.30\nfast setup 1.20\nslow hold 0.10\nslow setup 0.50\n"] hold
} -result 0.10

test worst-negative {a negative slack wins over a larger positive one} -body {
    flow::worst [flow::corner_slacks "slow setup -0.25\nslow hold 0.30\nfast setup 0.40\nfast hold 0.10\n"] setup
} -result -0.25

test worst-negative-hold {a negative hold slack at the fast corner is taken} -body {
    flow::worst [flow::corner_slacks "slow setup 0.40\nslow hold 0.30\nfast setup 1.40\nfast hold -0.02\n"] hold
} -result -0.02

# ==============================================================================
# Corner report
# ==============================================================================

test corners-missing-figure {a corner without its hold slack fails} -body {
    flow::corner_slacks "slow setup 0.72\nslow hold 0.31\nfast setup 2.27\n"
} -returnCodes error -result {the corner report lacks fast hold}

test corners-missing-corner {a report of the slow corner alone fails} -body {
    flow::corner_slacks "slow setup 0.72\nslow hold 0.31\n"
} -returnCodes error -result {the corner report lacks fast setup}

test corners-garbled-number {a slack that is no number fails} -body {
    flow::corner_slacks "slow setup 0.7x\nslow hold 0.31\nfast setup 2.27\nfast hold 0.10\n"
} -returnCodes error -result {garbled line in the corner report: slow setup 0.7x}

test corners-nan {a slack of nan fails} -body {
    flow::corner_slacks "slow setup 0.72\nslow hold nan\nfast setup 2.27\nfast hold 0.10\n"
} -returnCodes error -result {garbled line in the corner report: slow hold nan}

test corners-garbled-line {a line of another form fails} -body {
    flow::corner_slacks "slow setup 0.72\nslow hold 0.31\nworst slack max 0.72\nfast setup 2.27\nfast hold 0.10\n"
} -returnCodes error -result {garbled line in the corner report: worst slack max 0.72}

test corners-twice {a figure given twice fails} -body {
    flow::corner_slacks "slow setup 0.72\nslow setup 0.52\nslow hold 0.31\nfast setup 2.27\nfast hold 0.10\n"
} -returnCodes error -result {the corner report gives slow setup twice}

test corners-untimed {a corner with no timed path fails} -body {
    flow::corner_slacks "slow setup 0.72\nslow hold 0.31\nfast setup 2.27\nfast hold 1000000000000000019884624838656.0000\n"
} -returnCodes error -result {no path timed for fast hold}

# ==============================================================================
# Metrics and route violations
# ==============================================================================

test metric-exact-key {a key is not matched by a longer one} -body {
    flow::metric $route_metrics detailedroute__route__drc_errors
} -result 2

test metric-last {a figure written twice gives its last value} -body {
    list [flow::metric $final_metrics finish__design__instance__count] \
        [flow::metric $final_metrics finish__design__instance__area]
} -result {1301 11269.6}

test metric-missing {a missing figure fails} -body {
    flow::metric [string map {instance__area area_total} $final_metrics] finish__design__instance__area
} -returnCodes error -result {the metrics hold no finish__design__instance__area}

test metric-garbled {a figure that is no number fails} -body {
    flow::metric [string map {11269.6 null} $final_metrics] finish__design__instance__area
} -returnCodes error -result {the metric finish__design__instance__area is not a number: null}

test route-clean {a clean route with an empty report gives none} -body {
    flow::route_violations [string map {{errors": 2} {errors": 0}} $route_metrics] {}
} -result 0

test route-count {the count agrees with the report's entries} -body {
    flow::route_violations $route_metrics $drc_report
} -result 2

test route-disagree {a report with fewer entries than the count fails} -body {
    flow::route_violations [string map {{errors": 2} {errors": 3}} $route_metrics] $drc_report
} -returnCodes error -result {the router counts 3 violations and its DRC report lists 2}

test route-missing {route metrics without the count fail} -body {
    flow::route_violations [string map {{errors":} {errs":}} $route_metrics] {}
} -returnCodes error -result {the metrics hold no detailedroute__route__drc_errors}

file delete -force $scratch
