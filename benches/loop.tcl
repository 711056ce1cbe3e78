# ------------------------------------------------------------------------------
# loop.tcl    closed loop at one corner, settling run and lock run
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {edges netlist spice oscillator tank lockrun blocks loop_gain model} {
    source [file join $here lib $library.tcl]
}

# ==============================================================================
# Settings
# ==============================================================================

set settings [spice::environment]
set vdd      [dict get $settings vdd]
set folder   [dict get $settings dir]
set fref     125e6
set period   [expr {1.0 / $fref}]
set ratio    32
set target   [expr {$ratio * $fref}]
set trim_code 4
set threshold [expr {$vdd / 2.0}]

# The settling run starts at least 200 ps off lock and runs until settled. The
# lock run then steps the reference by lock_step and runs long enough to hold
# the trough of the step response (near cycle 20 at about 2 MHz of bandwidth).
set start_error   250e-12
set settle_cycles 160
set lock_step     80e-12
set lock_cycles   20
set lock_time_step 10e-12

# Open-loop runs of the transistor loop take the oscillator's frequency from
# the tank's crossings after open_from, and need one fb edge after 10 ns. The
# oscillator still rose by 1.6 MHz from 6 to 20 ns at ff, by 0.2 MHz in the
# last 2 ns of that, so the window starts late.
set open_from 12e-9
set open_stop 24e-9

# ==============================================================================
# Block figures at this corner
# ==============================================================================

spice::start $settings [model::block_jobs $settings 8]
set fit       [oscillator::tank_fit $settings]
set figures   [blocks::loop_figures $settings]
set tail_min  [oscillator::tail_threshold $settings 8]
set rp_table  [loop::rp_table [file join $spice::root rtl pll_rp_table.sv]]
set vcm       [dict get $figures vcm]

if {$tail_min > 15} {
    error "no tail code gives swing_ok at this corner"
}
set tail_code [expr {min($tail_min + 1, 15)}]

# band and vz as the calibration leaves them at this reference
set band [tank::nearest_band $fit $target]
set vz_preset [tank::lock_vz $fit $band $target [dict get $figures vz_th_low] [dict get $figures vz_th_high]]
set rp_code [lindex $rp_table $band]
if {$vz_preset < [dict get $figures vz_th_low] || $vz_preset > [dict get $figures vz_th_high]} {
    error "band $band needs vz = [format %.3f $vz_preset] V, outside the vz window"
}

namespace import oscillator::supplies oscillator::code_nets

# ==============================================================================
# Whole-loop deck
# ==============================================================================
# One deck serves both runs. The settling run includes the behavioural clock
# core ahead of the cells, so that its oscillator and dividers replace the
# transistor ones and the rest of the loop stays on transistors. Only the
# decks with the transistor oscillator hold the tight tolerance.

proc loop_deck {name files ic delay enable stop step lines {max_step {}}} {
    global settings period band tail_code rp_code trim_code
    set enable_source [expr {$enable eq {} ? "dc 0" :
                             "pwl(0 0 $enable 0 [expr {$enable + 100e-12}] {vdd})"}]
    set ic_line [join [lmap {node value} $ic {string cat "v($node)=" [format %.5f $value]}] " "]
    set head [list [spice::preamble $settings "whole loop" {} $files]]
    if {$files eq {}} {
        lappend head [spice::tight]
    }
    return [join [list {*}$head [supplies] "
vref     ref_src 0  pulse(0 {vdd} $delay 100p 100p [expr {$period / 2 - 100e-12}] $period)
xdrv_ref ref_src 0 0 vdrv vdrv ref_in sky130_fd_sc_hd__buf_2
vcpen    en_src  0  $enable_source
xdrv_en  en_src  0 0 vdrv vdrv cp_en sky130_fd_sc_hd__buf_2

xpll ref_in ref_half tap late swing_ok vz_low vz_high clk0 clk90 clk180 clk270
+    [code_nets $band 4] [code_nets $tail_code 4] [code_nets $rp_code 3] [code_nets $trim_code 3]
+    cp_en ctl_lo ctl_lo vdd 0 pll

* logic inputs
cl_ref_half ref_half 0 5f
cl_tap      tap      0 5f
cl_late     late     0 5f
cl_swing_ok swing_ok 0 5f
cl_vz_low   vz_low   0 5f
cl_vz_high  vz_high  0 5f

.ic $ic_line
" {*}$lines \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran $step $stop 0 [expr {$max_step eq {} ? $step : $max_step}]" \
        "let supply = -i(vsup)" \
        "wrdata $name.txt v(xpll.ref_buf) v(xpll.fb) v(xpll.vz) v(xpll.vp) supply [expr {$files eq {} ? {v(xpll.tank_p) v(xpll.tank_n)} : {}}]" \
        "rusage accept" "echo ${name}_done" ".endc" ".end"] "\n"]
}

proc loop_table {name} {
    global folder
    return [edges::read_table [file join $folder $name.txt]]
}

# Feedback edges of an open-loop run (pumps off, vz held on Cz) after 10 ns,
# the oscillator's frequency, and the reference buffer's delay from its
# source. A transistor run gives the frequency from the tank's crossings after
# open_from, a run with the behavioural core from its fb period.
proc open_loop {name files ic delay stop step lines {max_step {}}} {
    global settings threshold ratio open_from
    spice::run $settings $name [loop_deck $name $files $ic $delay {} $stop $step $lines $max_step]
    set table [loop_table $name]
    set times [dict get $table time]
    set fb_edges [lmap time [edges::rising $times [dict get $table v(xpll.fb)] $threshold] {
        expr {$time >= 10e-9 ? $time : [continue]}
    }]
    set wanted [expr {$files eq {} ? 1 : 2}]
    if {[llength $fb_edges] < $wanted} {
        error "$name: the feedback divider gave [llength $fb_edges] edges after 10 ns with the loop open"
    }
    if {$files eq {}} {
        set tank [lmap p [dict get $table v(xpll.tank_p)] n [dict get $table v(xpll.tank_n)] {expr {$p - $n}}]
        set frequency [expr {[edges::frequency $times $tank $open_from] / $ratio}]
    } else {
        set frequency [feedback_frequency $fb_edges]
    }
    set ref_edges [edges::rising $times [dict get $table v(xpll.ref_buf)] $threshold]
    set path_delay [expr {[lindex $ref_edges 0] - ($delay + 50e-12)}]
    set first_fb [lindex [edges::rising $times [dict get $table v(xpll.fb)] $threshold] 0]
    set vdd [expr {2.0 * $threshold}]
    set fb_rise [edges::rise_time $times [dict get $table v(xpll.fb)] [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]
    return [list $fb_edges $path_delay $first_fb $fb_rise [expr {$frequency * $ratio}]]
}

proc feedback_frequency {fb_edges} {
    global ratio
    set fb_period [expr {([lindex $fb_edges end] - [lindex $fb_edges 0]) / ([llength $fb_edges] - 1)}]
    return [expr {1.0 / $fb_period}]
}

# Reference source delay that puts each reference edge offset after an fb
# edge, with the first reference edge after the first fb edge so that the PFD
# pairs the intended edges.
proc reference_delay {fb_edge offset path_delay first_fb} {
    global period
    set wanted [expr {$fb_edge - $offset}]
    set delay [expr {fmod($wanted - $path_delay - 50e-12, $period)}]
    if {$delay < 0} {
        set delay [expr {$delay + $period}]
    }
    while {$delay + 50e-12 + $path_delay < $first_fb + abs($offset) / 2} {
        set delay [expr {$delay + $period}]
    }
    return [list $delay $wanted]
}

# Phase errors (fb minus ref_buf) and vz, vp at each reference edge from start.
proc cycle_errors {table start} {
    global threshold
    set times [dict get $table time]
    set ref_edges [lmap edge [edges::rising $times [dict get $table v(xpll.ref_buf)] $threshold] {
        expr {$edge >= $start ? $edge : [continue]}
    }]
    set fb_edges [edges::rising $times [dict get $table v(xpll.fb)] $threshold]
    set errors [edges::phase_errors $ref_edges $fb_edges]
    set vz {}
    set vp {}
    set index 0
    foreach edge [lrange $ref_edges 0 [llength $errors]-1] {
        while {[lindex $times $index+1] < $edge} {
            incr index
        }
        lappend vz [lindex [dict get $table v(xpll.vz)] $index]
        lappend vp [lindex [dict get $table v(xpll.vp)] $index]
    }
    return [list $errors $vz $vp [lrange $ref_edges 0 [llength $errors]-1]]
}

# ==============================================================================
# Transistor probe at the preset point
# ==============================================================================
# One open-loop run of the whole transistor loop at the preset band and vz
# gives the feedback edge and the oscillator's frequency at the lock run's own
# time step and tail code. The behavioural oscillator takes that edge, and its
# x0 is moved so that it meets the transistor oscillator at this band, so the
# settling run leaves vz where the lock run needs it. The varactor gates start
# at the level that the same step and tail code leave them at once the
# oscillation runs, or they drift for microseconds.

set oscillator::tail_code $tail_code
set gates [oscillator::settle_gates $settings [list $band $vz_preset $vcm] {} \
               [dict create step $lock_time_step]]

# The gate start holds only for the tank start that the gate runs had, since
# the coupling capacitors carry the tank's voltage at the start onto the
# gates.
proc transistor_start {vz vp} {
    global gates
    set tank [list xpll.tank_p [expr {$oscillator::tank_cm + 0.05}] xpll.tank_n [expr {$oscillator::tank_cm - 0.05}]]
    return [concat [list xpll.vz $vz xpll.vp $vp] $tank [oscillator::lock_conditions xpll.xcore.xvco. $gates]]
}
set ic [transistor_start $vz_preset $vcm]
lassign [open_loop probe {} $ic 2e-9 $open_stop $lock_time_step {}] fb_edges path_delay first_fb fb_rise measured
set fit_offset [expr {[tank::frequency $fit $band $vz_preset $vcm] - $measured}]
dict set fit x0 [expr {[dict get $fit x0] + pow(2.0 * $tank::pi * $measured, -2)
                       - [tank::capacitance $fit $band $vz_preset $vcm]}]
set vz_preset [tank::lock_vz $fit $band $target [dict get $figures vz_th_low] [dict get $figures vz_th_high]]

# ==============================================================================
# Settling run
# ==============================================================================
# Transistor reference buffer, PFD, pumps, filter and bias; the oscillator and
# both dividers behavioural and fitted to this corner's clock-core runs.

set core_files [model::clock_core_files $settings $fit $tail_min [dict create t_edge $fb_rise]]
set core_lines [model::clock_core_lines $settings $fit $tail_min]
# The behavioural oscillator bounds the step at its own edges, so the settling
# run needs no fixed fine step.
set settle_step 20e-12
set settle_max_step 100e-12

set ic [list xpll.vz $vz_preset xpll.vp $vcm]
lassign [open_loop settle_open $core_files $ic 2e-9 30e-9 $settle_step $core_lines $settle_max_step] fb_edges path_delay first_fb
lassign [reference_delay [lindex $fb_edges end] [expr {-$start_error}] $path_delay $first_fb] delay wanted
set enable [expr {$wanted - $period / 2}]
set stop [expr {$wanted + $settle_cycles * $period + $period / 2}]
spice::run $settings settle [loop_deck settle $core_files $ic $delay $enable $stop $settle_step $core_lines $settle_max_step]

lassign [cycle_errors [loop_table settle] [expr {$wanted - $period / 4}]] settle_errors settle_vz settle_vp settle_edges
set start [edges::mean [lrange $settle_errors 0 2]]
if {abs($start) < 200e-12} {
    error "the settling run started from [format %.0f [expr {$start * 1e12}]] ps of phase error, not the 200 ps or more it must"
}
lassign [edges::lock_figures $settle_errors] lock_error lock_drift
set settled_error [edges::mean [lrange $settle_errors end-19 end]]
set settled_vz [lindex $settle_vz end]
set settled_vp [lindex $settle_vp end]

set trace [open [file join $folder settle_trace.txt] w]
puts $trace "time_us error_ps vz_v vp_v"
foreach edge $settle_edges error $settle_errors vz $settle_vz vp $settle_vp {
    puts $trace [format "%.5f %.2f %.4f %.4f" [expr {$edge * 1e6}] [expr {$error * 1e12}] $vz $vp]
}
close $trace

# ==============================================================================
# Lock run
# ==============================================================================
# Every block on transistors, started from the settled vz and vp. Open-loop
# runs of the same deck trim vz until the transistor oscillator sits on the
# target, because the fit leaves a few MHz. The reference is then placed so
# that its first edge meets fb at the settled error plus the step.

set vz_lock $settled_vz
set kz [tank::gain_z $fit $band $vz_lock]
for {set attempt 1} {1} {incr attempt} {
    set ic [transistor_start $vz_lock $settled_vp]
    lassign [open_loop lock_open$attempt {} $ic 2e-9 $open_stop $lock_time_step {}] fb_edges path_delay first_fb fb_rise frequency
    set offset [expr {$frequency - $target}]
    if {abs($offset) < 2e-4 * $target} {
        break
    }
    if {$attempt == 3} {
        error "the transistor oscillator stays [format %.1f [expr {$offset / 1e6}]] MHz off target after three vz trims"
    }
    set vz_lock [expr {$vz_lock - $offset / $kz}]
}

# The model takes the offset that the last trim leaves, and no current on
# vz: with the pumps off, vz averaged over whole fb periods moved by about
# 2 nA on Cz at tt and ss, while a slope fitted to its samples, as read
# before, gave 50 to 100 nA from the ripple on vz.
set lock_offset $offset

# The held run is the same deck with the reference lock_step later, so that
# its first edge meets fb at the settled error alone. The transistor loop
# drifts from the settling run's state toward its own static error (at ss
# from about 45 toward 20 ps), and that drift is in both runs; their
# difference is the step's own response. Both run side by side.
lassign [reference_delay [lindex $fb_edges end] [expr {$settled_error + $lock_step}] $path_delay $first_fb] delay wanted
set enable [expr {$wanted - $period / 2}]
set stop [expr {$wanted + $lock_cycles * $period + $period / 2}]
spice::start $settings [list lock_held [loop_deck lock_held {} $ic [expr {$delay + $lock_step}] $enable $stop $lock_time_step {}]]
spice::run $settings lock [loop_deck lock {} $ic $delay $enable $stop $lock_time_step {}]
spice::run $settings lock_held [loop_deck lock_held {} $ic [expr {$delay + $lock_step}] $enable $stop $lock_time_step {}]
set held_errors [lindex [cycle_errors [loop_table lock_held] [expr {$wanted + $lock_step - $period / 4}]] 0]

set table [loop_table lock]
set times [dict get $table time]
lassign [cycle_errors $table [expr {$wanted - $period / 4}]] lock_errors lock_vz_trace lock_vp_trace lock_edges
set tank_edges [edges::rising $times [lmap p [dict get $table v(xpll.tank_p)] n [dict get $table v(xpll.tank_n)] {expr {$p - $n}}] 0.0]
set fb_edges [lmap edge [edges::rising $times [dict get $table v(xpll.fb)] $threshold] {
    expr {$edge >= $wanted - $period / 4 ? $edge : [continue]}
}]
set count_error [lockrun::count_error $tank_edges $fb_edges $ratio]
set correction [lockrun::correction_sign $lock_errors $settled_error $lock_vp_trace $settled_vp]
set power [edges::mean_power $times [dict get $table supply] $vdd \
               [expr {[lindex $times end] - 10 * $period}] [lindex $times end]]
set alternation [lockrun::alternation [lrange $lock_errors end-19 end]]

set trace [open [file join $folder lock_trace.txt] w]
puts $trace "time_us error_ps vz_v vp_v"
foreach edge $lock_edges error $lock_errors vz $lock_vz_trace vp $lock_vp_trace {
    puts $trace [format "%.5f %.2f %.4f %.4f" [expr {$edge * 1e6}] [expr {$error * 1e12}] $vz $vp]
}
close $trace

# ==============================================================================
# Model against transistors
# ==============================================================================
# The model starts from the lock run's state, with the oscillator's offset of
# the last trim, and runs the same step and the same held run. Each response
# is its step run less its held run, cycle by cycle.

set params [model::parameters $fit $figures $tail_min]
set state [dict create band $band rp_sel $rp_code vz $vz_lock vp $settled_vp offset $lock_offset]
set model_errors [lindex [model::step $params $state $lock_step $lock_cycles] 0]
set model_held [lindex [model::step $params $state 0.0 $lock_cycles 10 model_held] 0]
set transistor_response [lockrun::difference $lock_errors $held_errors]
set model_response [lockrun::difference $model_errors $model_held]
set step_error [lockrun::step_error $transistor_response $model_response $lock_step]

set trace [open [file join $folder step_compare.txt] w]
puts $trace "cycle transistor_ps model_ps"
set cycle 0
foreach measured $transistor_response modelled $model_response {
    if {$measured eq {} || $modelled eq {}} {
        break
    }
    puts $trace [format "%d %.2f %.2f" $cycle [expr {$measured * 1e12}] [expr {$modelled * 1e12}]]
    incr cycle
}
close $trace

# ==============================================================================
# Counts
# ==============================================================================

set output [read [set channel [open [file join $folder lock.log] r]]]
close $channel
set steps [spice::value $output {Accepted timepoints}]

set text {}
foreach file [list [dict get $settings netlist] [file join $spice::root blocks pll.spice]] {
    append text [read [set channel [open $file r]]] "\n"
    close $channel
}
regexp {\.include "([^"]*sky130_fd_sc_hd\.spice)"} [read [set channel [open [dict get $settings header] r]]] match cells
close $channel
append text [read [set channel [open $cells r]]]
close $channel
set definitions [netlist::subcircuits $text]
set pll_transistors [netlist::transistors $definitions pll]
set deck_transistors [expr {$pll_transistors + 4 * [netlist::transistors $definitions sky130_fd_sc_hd__buf_2]}]

# ==============================================================================
# Figures
# ==============================================================================

puts [format "band_code = %d" $band]
puts [format "tail_code = %d" $tail_code]
puts [format "rp_sel = %d" $rp_code]
puts [format "vz_preset_v = %.4f" $vz_preset]
puts [format "fit_offset_mhz = %.2f" [expr {$fit_offset / 1e6}]]
puts [format "fb_rise_ps = %.1f" [expr {$fb_rise * 1e12}]]
puts [format "start_error_ps = %.1f" [expr {$start * 1e12}]]
puts [format "lock_error_ps = %.2f" [expr {$lock_error * 1e12}]]
puts [format "lock_drift_ps = %.2f" [expr {$lock_drift * 1e12}]]
puts [format "settled_error_ps = %.2f" [expr {$settled_error * 1e12}]]
puts [format "lock_vz_v = %.4f" $vz_lock]
puts [format "lock_offset_mhz = %.3f" [expr {$lock_offset / 1e6}]]
puts [format "count_error = %d" $count_error]
puts [format "correction_sign = %d" $correction]
puts [format "alternation_ps = %.2f" [expr {$alternation * 1e12}]]
puts [format "step_error_pct = %.1f" $step_error]
foreach path {i ip} {
    puts [format "%s_excess = %.3f" $path [dict get $figures ${path}_excess]]
    puts [format "%s_tau_ps = %.1f" $path [expr {[dict get $figures ${path}_tau] * 1e12}]]
}
puts [format "ip_delivered = %.3f" [dict get $figures ip_delivered]]
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "transistors = %d" $deck_transistors]
puts [format "pll_transistors = %d" $pll_transistors]
puts [format "time_steps = %d" [expr {int($steps)}]]
puts [format "lock_cycles = %d" [llength $lock_errors]]
puts [format "cpu_minutes = %.1f" [spice::cpu_minutes]]
