# ------------------------------------------------------------------------------
# quadrature.tcl    quadrature error and duty cycle of the four phases
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib edges.tcl]
source [file join $here lib clocks.tcl]
source [file join $here lib drive.tcl]

set settings [spice::environment]
set vdd      [dict get $settings vdd]
set half     [expr {$vdd / 2.0}]
set folder   [dict get $settings dir]
set phases   {clk0 clk90 clk180 clk270}

# drive (drive.tcl) and measurement window
set drive_frequency $drive::frequency
set drive_stop      18e-9
set drive_step      $drive::step
set measure_from    $drive::measure_from
set record_from     $drive::record_from
set settled_duty    0.5
set settled_quad    1.0

# ==============================================================================
# Swings
# ==============================================================================
# The least swing that the tail trim can leave and the top swing of tail code
# 15 in band 0 (drive.tcl says how each is found).

drive::setup $settings
set swing_figures [drive::swings $settings quadrature]
set least_peak  [dict get $swing_figures least_peak]
set common_mode [dict get $swing_figures common_mode]
set low_swing   [dict get $swing_figures low]
set top_swing   [dict get $swing_figures top]

# ==============================================================================
# Divider runs
# ==============================================================================
# One run at each swing, in one deck (drive.tcl gives the deck's circuit).

set swings [dict create low $low_swing top $top_swing]
set lines [drive::divider_lines $settings "quadrature: phase generator at the least and top swings" \
               $common_mode $low_swing $drive_frequency {} {v(clk0) v(clk90) v(clk180) v(clk270) i(vquad)}]
dict for {name swing} $swings {
    foreach {side phase} {p 0 n 180} {
        lappend lines [format "alter @vtank_%s\[sin\] = \[ %.5f %.5f %g 0 0 %d \]" \
                           $side $common_mode $swing $drive_frequency $phase]
    }
    lappend lines "tran $drive_step $drive_stop $record_from $drive_step" \
                  "wrdata quadrature_$name.txt v(clk0) v(clk90) v(clk180) v(clk270) i(vquad)" \
                  "destroy all"
}
lappend lines "echo quadrature_done" ".endc" ".end"
spice::run $settings quadrature [join $lines "\n"]

# ==============================================================================
# Figures
# ==============================================================================
# Edges at mid-rail from measure_from on. The output period must be twice the
# drive's, or the divider is not dividing.

set expected_period [expr {2.0 / $drive_frequency}]
set results [dict create]
set duty_drift 0.0
set quad_drift 0.0
dict for {name swing} $swings {
    set table [edges::read_table [file join $folder quadrature_$name.txt]]
    foreach vector [concat time [lmap phase $phases {string cat v( $phase )}] i(vquad)] {
        if {![dict exists $table $vector]} {
            error "vector $vector is missing from quadrature_$name.txt"
        }
    }
    set times [dict get $table time]
    if {[lindex $times end] < $drive_stop * 0.999} {
        error "quadrature_$name.txt ends at [lindex $times end] s"
    }
    set rises {}
    set duties {}
    foreach phase $phases {
        lassign [clocks::window_edges $times [dict get $table v($phase)] $half $measure_from $drive_stop \
                     $expected_period "$phase at the $name swing"] rise fall
        lappend rises $rise
        set cycles [clocks::duty_cycles $rise $fall]
        lappend duties [clocks::farthest $cycles 50.0]
        set duty_drift [expr {max($duty_drift, [clocks::spread $cycles])}]
    }
    set period [clocks::period [lindex $rises 0]]
    set errors [clocks::quadrature_errors $rises $period]
    for {set index 0} {$index < 4} {incr index} {
        set lags [clocks::phase_lags [lindex $rises $index] [lindex $rises [expr {($index + 1) % 4}]] $period]
        set quad_drift [expr {max($quad_drift, [clocks::spread $lags])}]
    }
    set current [expr {-[edges::time_mean $times [dict get $table i(vquad)] $measure_from $drive_stop]}]
    dict set results $name [dict create duties $duties errors $errors current $current]
}

puts [format "least_peak_v = %.4f" $least_peak]
puts [format "tank_cm_v = %.4f" $common_mode]
puts [format "swing_low_v = %.4f" $low_swing]
puts [format "swing_top_v = %.4f" $top_swing]
dict for {name result} $results {
    set index 0
    foreach departure [dict get $result errors] {
        puts [format "quad_%s_pair%d_deg = %.3f" $name $index $departure]
        incr index
    }
    puts [format "quad_error_%s_deg = %.3f" $name [expr {abs([clocks::largest [dict get $result errors]])}]]
    set index 0
    foreach duty [dict get $result duties] {
        puts [format "duty_%s_pct%d = %.3f" $name $index $duty]
        incr index
    }
    puts [format "current_%s_ma = %.3f" $name [expr {[dict get $result current] * 1e3}]]
}

# A window in which the figures still move by this much has not settled, and
# its worst cycle would not be the divider's own.
puts [format "duty_drift_pct = %.3f" $duty_drift]
puts [format "quad_drift_deg = %.3f" $quad_drift]
if {$duty_drift > $settled_duty || $quad_drift > $settled_quad} {
    error [format "the outputs had not settled after %.0f ns (duty moved %.2f %%, phase %.2f deg)" \
               [expr {$measure_from * 1e9}] $duty_drift $quad_drift]
}

set all_errors [concat {*}[lmap name [dict keys $results] {dict get $results $name errors}]]
puts [format "quad_error_deg = %.3f" [expr {abs([clocks::largest $all_errors])}]]
for {set index 0} {$index < [llength $phases]} {incr index} {
    set values [lmap name [dict keys $results] {lindex [dict get $results $name duties] $index}]
    puts [format "duty_pct = %.3f" [clocks::farthest $values 50.0]]
}
puts [format "cpu_minutes = %.3f" [spice::cpu_minutes]]
