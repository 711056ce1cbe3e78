# ------------------------------------------------------------------------------
# loop_full.tcl    whole transistor loop settled from a phase error
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib edges.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib spice.tcl]
source [file join $here lib oscillator.tcl]

# ==============================================================================
# Settings
# ==============================================================================
# The bring-up script sets standins to close the loop with behavioural blocks
# in place of some cells. Sign-off never does.

if {![info exists standins]} {
    set standins {}
}
set settings [spice::environment]
set vdd      [dict get $settings vdd]
set vcm      [expr {$vdd / 2.0}]
set fref     125e6
set period   [expr {1.0 / $fref}]
set ratio    32
set target   [expr {$ratio * $fref}]

set tail_code     $oscillator::tail_code
set rp_code       2
set trim_code     4
set start_error   250e-12
set settle_cycles [expr {[info exists cycles] ? $cycles : 140}]
set step          10e-12
set tank_cm       $oscillator::tank_cm

# ==============================================================================
# Deck pieces
# ==============================================================================

namespace import oscillator::supplies oscillator::code_nets

# The whole loop runs at 10 ps steps, 25 a cycle of the oscillator, against
# 5 ps for the frequency runs. The trapezoidal rule then slows the oscillator
# by about 0.5 %, which the open-loop runs of this same deck measure and trim
# out through vz, and the loop holds whatever is left. At 5 ps the deck ran
# over 100 minutes at typical, too long for CI.
proc control_block {name stop lines} {
    global step
    return [join [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
                      "tran $step $stop 0 $step" {*}$lines "rusage accept" "echo ${name}_done" ".endc" ".end"] "\n"]
}

# ==============================================================================
# Preset band and vz
# ==============================================================================
# A binary search at vz = vcm keeps a bit while the oscillator is above the
# target, then the nearer neighbour is taken, as the calibration does. vz comes
# from two points on the chosen band's curve, with the dividers on the tank.

oscillator::settle_gates $settings [list 8 $vcm $vcm] $standins

proc frequency_at {band vz} {
    global settings standins vcm
    set name osc_b${band}_[string map {. p} [format %.3f $vz]]
    return [lindex [oscillator::frequencies $settings $name [list [list $band $vz $vcm]] $standins] 0]
}

set band 0
for {set bit 3} {$bit >= 0} {incr bit -1} {
    set trial [expr {$band | (1 << $bit)}]
    set frequency($trial) [frequency_at $trial $vcm]
    if {$frequency($trial) > $target} {
        set band $trial
    }
}
if {![info exists frequency($band)]} {
    set frequency($band) [frequency_at $band $vcm]
}
if {$band < 15} {
    set next [expr {$band + 1}]
    if {![info exists frequency($next)]} {
        set frequency($next) [frequency_at $next $vcm]
    }
    if {abs($frequency($next) - $target) < abs($frequency($band) - $target)} {
        set band $next
    }
}

set vz_low  [expr {$vcm - 0.15}]
set vz_high [expr {$vcm + 0.15}]
lassign [oscillator::frequencies $settings vz_points \
             [list [list $band $vz_low $vcm] [list $band $vz_high $vcm]] $standins] f_low f_high
set kz      [expr {($f_high - $f_low) / ($vz_high - $vz_low)}]
if {$kz <= 0} {
    error "oscillator gain from vz is not positive at band $band ([format %.3g $kz] Hz/V)"
}
set vz_preset [expr {$vz_low + ($target - $f_low) / $kz}]
if {$vz_preset < 0.40 || $vz_preset > 1.30} {
    error "band $band needs vz = [format %.3f $vz_preset] V, outside the 0.40 to 1.30 V window"
}

# gate start at the loop's own band and vz
oscillator::settle_gates $settings [list $band $vz_preset $vcm] $standins

# ==============================================================================
# Whole loop
# ==============================================================================

proc loop_deck {name vz delay enable stop} {
    global settings vcm period tail_code rp_code trim_code band tank_cm standins
    set enable_source [expr {$enable eq {} ? "dc 0" :
                             "pwl(0 0 $enable 0 [expr {$enable + 100e-12}] {vdd})"}]
    return [join [list [spice::preamble $settings "whole loop" $standins] [spice::tight] [supplies] "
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

.ic v(xpll.vz)=$vz v(xpll.vp)=$vcm v(xpll.tank_p)=[expr {$tank_cm + 0.05}] v(xpll.tank_n)=[expr {$tank_cm - 0.05}]
+   [oscillator::initial_conditions xpll.xcore.xvco.]
.save v(xpll.ref_buf) v(xpll.fb) v(xpll.vz) v(xpll.vp) i(vsup)" \
        [control_block $name $stop [list "let supply = -i(vsup)" \
            "wrdata $name.txt v(xpll.ref_buf) v(xpll.fb) v(xpll.vz) v(xpll.vp) supply"]]] "\n"]
}

proc loop_table {name} {
    global settings
    return [edges::read_table [file join [dict get $settings dir] $name.txt]]
}

# Open loop first (pumps off, vz held on Cz) to read the free-running phase
# of fb, trimming vz where the held oscillator is off its target.
set reference_delay 2e-9
set open_stop 30e-9
for {set attempt 1} {1} {incr attempt} {
    set name open$attempt
    spice::run $settings $name [loop_deck $name $vz_preset $reference_delay {} $open_stop]
    set table [loop_table $name]
    set threshold [expr {$vdd / 2.0}]
    set fb_edges [lmap time [edges::rising [dict get $table time] [dict get $table v(xpll.fb)] $threshold] {
        expr {$time >= 10e-9 ? $time : [continue]}
    }]
    if {[llength $fb_edges] < 2} {
        error "feedback divider gave [llength $fb_edges] edges after 10 ns with the loop open"
    }
    set fb_period [expr {([lindex $fb_edges end] - [lindex $fb_edges 0]) / ([llength $fb_edges] - 1)}]
    set offset [expr {$ratio / $fb_period - $target}]
    if {abs($offset) < 5e-4 * $target} {
        break
    }
    if {$attempt == 3} {
        error "open loop stays [format %.1f [expr {$offset / 1e6}]] MHz off target after three vz trims"
    }
    set vz_preset [expr {$vz_preset - $offset / $kz}]
}

set ref_edges [edges::rising [dict get $table time] [dict get $table v(xpll.ref_buf)] $threshold]
set path_delay [expr {[lindex $ref_edges 0] - ($reference_delay + 50e-12)}]

# The reference is moved so that each of its edges follows an fb edge by
# start_error. The PFD pairs edges in the order they come, so the reference's
# first edge must follow fb's first edge, or every later cycle is read as an
# error of a whole period less. The pumps are enabled half a period before a
# reference edge, while the PFD is idle.
set fb_edge [lindex $fb_edges end]
set wanted [expr {$fb_edge + $start_error}]
set delay [expr {fmod($wanted - $path_delay - 50e-12, $period)}]
if {$delay < 0} {
    set delay [expr {$delay + $period}]
}
set first_fb [lindex [edges::rising [dict get $table time] [dict get $table v(xpll.fb)] $threshold] 0]
while {$delay + 50e-12 + $path_delay < $first_fb + $start_error / 2} {
    set delay [expr {$delay + $period}]
}
set enable [expr {$wanted - $period / 2}]
set stop [expr {$wanted + $settle_cycles * $period + $period / 2}]

spice::run $settings loop [loop_deck loop $vz_preset $delay $enable $stop]

# ==============================================================================
# Figures
# ==============================================================================

set table [loop_table loop]
set times [dict get $table time]
set ref_edges [edges::rising $times [dict get $table v(xpll.ref_buf)] $threshold]
set fb_edges [edges::rising $times [dict get $table v(xpll.fb)] $threshold]
set ref_edges [lmap edge $ref_edges {expr {$edge >= $wanted - $period / 4 ? $edge : [continue]}}]
set errors [edges::phase_errors $ref_edges $fb_edges]
lassign [edges::lock_figures $errors] lock_error lock_drift
set start [edges::mean [lrange $errors 0 2]]
if {abs($start) < 200e-12} {
    error "the loop started from [format %.0f [expr {$start * 1e12}]] ps of phase error, not the 200 ps or more it must"
}
set power [edges::mean_power $times [dict get $table supply] $vdd \
               [expr {[lindex $times end] - 20 * $period}] [lindex $times end]]

set output [read [set channel [open [file join [dict get $settings dir] loop.log] r]]]
close $channel
set steps [spice::value $output {Accepted timepoints}]

set text {}
set counted [list [dict get $settings netlist] [file join $spice::root blocks pll.spice]]
foreach block $standins {
    lappend counted [file join $spice::root behavioural $block.spice]
}
foreach file $counted {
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

# per-cycle trace for the lock transient plot
set trace [open [file join [dict get $settings dir] lock_trace.txt] w]
puts $trace "time_us error_ps vz_v vp_v"
set vz_values [dict get $table v(xpll.vz)]
set vp_values [dict get $table v(xpll.vp)]
set index 0
foreach edge [lrange $ref_edges 0 [expr {[llength $errors] - 1}]] error $errors {
    while {[lindex $times $index] < $edge} {
        incr index
    }
    puts $trace [format "%.5f %.2f %.4f %.4f" [expr {$edge * 1e6}] [expr {$error * 1e12}] \
                     [lindex $vz_values $index] [lindex $vp_values $index]]
}
close $trace

puts [format "band_code = %d" $band]
puts [format "vz_preset_v = %.4f" $vz_preset]
puts [format "kz_mhz_v = %.1f" [expr {$kz / 1e6}]]
puts [format "start_error_ps = %.1f" [expr {$start * 1e12}]]
puts [format "lock_error_ps = %.2f" [expr {$lock_error * 1e12}]]
puts [format "lock_drift_ps = %.2f" [expr {$lock_drift * 1e12}]]
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
puts [format "transistors = %d" $deck_transistors]
puts [format "pll_transistors = %d" $pll_transistors]
puts [format "time_steps = %d" [expr {int($steps)}]]
puts [format "cycles = %d" [llength $errors]]
