# ------------------------------------------------------------------------------
# model.tcl    behavioural loop from reset, lock times and loop figures
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach library {spice edges oscillator blocks loop_gain model} {
    source [file join $here lib $library.tcl]
}

set settings [spice::environment]
set references {121.9e6 125.0e6 128.1e6}
set frequency_limit 10e-6

# ==============================================================================
# Block figures at this corner
# ==============================================================================

set params [model::bench_params $settings]
foreach path {i ip} {
    puts [format "%s_excess = %.3f" $path [dict get $params ${path}_excess]]
    puts [format "%s_tau_ps = %.1f" $path [expr {[dict get $params ${path}_tau] * 1e12}]]
}
set fit [dict filter $params key x0 xu z1 z2 z3 xp vcm]
set rp_table [loop::rp_table [file join $model::rtl pll_rp_table.sv]]

# ==============================================================================
# Oscillator model
# ==============================================================================
# The phase-domain oscillator must hold its frequency over a whole reset run,
# also in the bands furthest from its carrier.

# The reset runs start first and run beside the frequency check.
spice::start $settings [concat {*}[lmap fref $references {model::reset_job $params $fref}]]

set failures {}
set worst 0.0
foreach error [model::frequency_errors $params] {
    set worst [expr {max($worst, abs($error))}]
}
puts [format "oscillator_error_ppm = %.3f" [expr {$worst * 1e6}]]
if {$worst > $frequency_limit} {
    lappend failures "the oscillator model is off its fit by [format %.2g $worst]"
}

# ==============================================================================
# Reset to lock at each reference
# ==============================================================================

foreach fref $references {
    set result [model::from_reset $params $fref]
    set tag [format %.0f [expr {$fref / 1e5}]]
    model::write_trace $result [file join [dict get $settings dir] model_trace_$tag.txt]
    foreach line [model::lock_lines $result] {
        puts $line
    }
}

# ==============================================================================
# Loop figures of the bands in use
# ==============================================================================

foreach figures [loop::figures $fit $params $rp_table [list [lindex $references 0] [lindex $references end]]] {
    set bandwidth [model::worst_bandwidth [dict get $figures bw_min] [dict get $figures bw_max]]
    puts [format "loop_bw_mhz = %.3f" [expr {$bandwidth / 1e6}]]
    puts [format "phase_margin_deg = %.2f" [dict get $figures pm_min]]
}

# ==============================================================================
# Noise budget
# ==============================================================================
# At the band, tail code and rp_sel that the model locked with at 125 MHz.
# Every figure is an estimate from this corner's ISF kicks and .noise runs.

source [file join $here lib noise.tcl]
if {[catch {
    set noise_reference 125.0e6
    set noise_trace [format model_trace_%.0f.txt [expr {$noise_reference / 1e5}]]
    set noise_lock [noise::lock_state [file join [dict get $settings dir] $noise_trace]]
    set noise_point [noise::lock_point $params $fit $noise_lock $noise_reference]
    foreach line [noise::budget $settings $noise_point] {
        puts $line
    }
} message]} {
    lappend failures "noise budget: $message"
}

puts [format "cpu_minutes = %.2f" [spice::cpu_minutes]]
foreach failure $failures {
    puts stderr "model: $failure"
}
exit [expr {[llength $failures] > 0}]
