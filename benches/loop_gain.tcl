# ------------------------------------------------------------------------------
# loop_gain.tcl    loop bandwidth and phase margin from the block decks alone
# ------------------------------------------------------------------------------
# The model bench's loop figures without its reset runs and noise budget: the
# tank fit, the pumps, the filter with its impedance and the proportional gain
# with the loop's load on vp, put into the open-loop gain of the model in each
# band in use at the lowest and highest reference. It is the short way to see
# what a change of the pumps or the filter does to the loop, and the planted
# Cp fault is judged on it.

set here [file dirname [file normalize [info script]]]
foreach library {spice edges oscillator blocks loop_gain model} {
    source [file join $here lib $library.tcl]
}

set settings [spice::environment]
set references {121.9e6 128.1e6}
set tail_band 8

set vcm [expr {[dict get $settings vdd] / 2.0}]
oscillator::settle_gates $settings [list $tail_band $vcm $vcm]
spice::start $settings [concat [list tank_fit [oscillator::deck $settings tank_fit [oscillator::tank_points $vcm]]] \
                               [blocks::jobs $settings]]
set fit [oscillator::tank_fit $settings]
set blocks [blocks::loop_figures $settings]
set rp_table [loop::rp_table [file join $model::rtl pll_rp_table.sv]]

foreach figures [loop::figures $fit $blocks $rp_table $references] {
    set bandwidth [model::worst_bandwidth [dict get $figures bw_min] [dict get $figures bw_max]]
    puts [format "band %d, rp_sel %d" [dict get $figures band] [dict get $figures rp_sel]]
    puts [format "loop_bw_mhz = %.3f" [expr {$bandwidth / 1e6}]]
    puts [format "phase_margin_deg = %.2f" [dict get $figures pm_min]]
}
puts [format "cpu_minutes = %.2f" [spice::cpu_minutes]]
