# ------------------------------------------------------------------------------
# plots.tcl    datasheet plots from sign-off run folders
# ------------------------------------------------------------------------------
# Usage: tclsh doc/plots.tcl BUILD OUTPUT
# Reads the typical-corner runs of the vco, loop and model benches (its noise
# budget's plot table too) under
# BUILD/signoff/meiro_quad/spec and writes PNG files through gnuplot. The PNG
# files in doc/img are made by this script and committed with it.

lassign $argv build output
if {$output eq {}} {
    error "usage: tclsh doc/plots.tcl BUILD OUTPUT"
}
set runs [file join $build signoff meiro_quad spec]
file mkdir $output

proc require {path} {
    if {![file readable $path]} {
        error "$path is missing; run the bench at typical first (make vco, make loop, make model)"
    }
    return [file normalize $path]
}

proc gnuplot {script} {
    set channel [open |[list gnuplot] w]
    puts $channel $script
    close $channel
}

set style {set terminal pngcairo size 720,440 font "Sans,10"
set grid
set key outside right
set termoption noenhanced}

# ==============================================================================
# Tuning curves
# ==============================================================================
# tuning.txt: band vz_v freq_ghz, one band after another, blank lines between.

set tuning [require [file join $runs vco tt tuning.txt]]
gnuplot "$style
set output '[file join $output tuning_tt.png]'
set title 'Oscillator tuning at typical (schematic, vco bench)'
set xlabel 'vz (V)'
set ylabel 'frequency (GHz)'
set key off
set object 1 rect from graph 0, first 3.90 to graph 1, first 4.10 fc rgb '#e8f0ff' behind
plot '$tuning' using 2:3 every :::0 with linespoints pt 7 ps 0.5 lc rgb '#1f4e9c', \
     for \[band=1:15\] '$tuning' using 2:3 every :::band::band with linespoints pt 7 ps 0.5 lc rgb '#1f4e9c'"

# ==============================================================================
# Settling run and lock run
# ==============================================================================
# settle_trace.txt and lock_trace.txt: time_us error_ps vz_v vp_v at each
# reference edge; step_compare.txt: cycle transistor_ps model_ps.

set settle [require [file join $runs loop tt settle_trace.txt]]
gnuplot "$style
set output '[file join $output lock_tt.png]'
set multiplot layout 2,1 title 'Settling run at typical (transistor PFD, pumps, filter and bias; behavioural oscillator and dividers)'
set ylabel 'fb - ref_buf (ps)'
set xlabel ''
plot '$settle' using 1:2 skip 1 with linespoints pt 7 ps 0.4 lc rgb '#9c1f1f' title 'phase error'
set ylabel 'volts'
set xlabel 'time (us)'
plot '$settle' using 1:3 skip 1 with lines lw 2 lc rgb '#1f4e9c' title 'vz', \
     '$settle' using 1:4 skip 1 with lines lw 2 lc rgb '#2e8b57' title 'vp'
unset multiplot"

set compare [require [file join $runs loop tt step_compare.txt]]
gnuplot "$style
set output '[file join $output step_tt.png]'
set title 'Phase step of the reference at typical: every block on transistors against the model'
set xlabel 'reference cycle after the step'
set ylabel 'phase error less its value before the step (ps)'
plot '$compare' using 1:2 skip 1 with linespoints pt 7 ps 0.5 lc rgb '#9c1f1f' title 'transistors (lock run)', \
     '$compare' using 1:3 skip 1 with linespoints pt 5 ps 0.5 lc rgb '#1f4e9c' title 'model'"

# ==============================================================================
# Calibration from reset
# ==============================================================================
# model_trace_1250.txt: time phase_error vz vp band tail rp_sel cp_en
# cz_preset lock cal_done cal_fail at each reference edge, SI units.

set calibration [require [file join $runs model tt model_trace_1250.txt]]
gnuplot "$style
set output '[file join $output calibration_tt.png]'
set multiplot layout 2,1 title 'Reset to lock at 125 MHz, typical (model, with the logic through d_cosim)'
set ylabel 'code'
set xlabel ''
set yrange \[-1:16\]
plot '$calibration' using (\$1*1e6):5 skip 1 with steps lw 2 lc rgb '#1f4e9c' title 'band', \
     '$calibration' using (\$1*1e6):6 skip 1 with steps lw 2 lc rgb '#2e8b57' title 'tail', \
     '$calibration' using (\$1*1e6):(\$10*15) skip 1 with steps lw 1 lc rgb '#9c1f1f' title 'lock (high at 15)'
set autoscale y
set ylabel 'vz (V)'
set xlabel 'time from reset release (us)'
plot '$calibration' using (\$1*1e6):3 skip 1 with lines lw 2 lc rgb '#1f4e9c' title 'vz'
unset multiplot"
# ==============================================================================
# noise_budget_plot.txt: frequency, then L(f) at the 2 GHz output in dBc/Hz,
# total and by share, as model/noise_budget.py writes it in the model bench.

set noise [require [file join $runs model tt noise_budget_plot.txt]]
gnuplot "$style
set output '[file join $output phase_noise_tt.png]'
set title 'Phase noise at the 2 GHz output by source, typical (model bench, estimate)'
set logscale x
set xlabel 'offset (Hz)'
set ylabel 'L(f) (dBc/Hz)'
set key outside right
plot '$noise' using 1:2 with lines lw 3 lc rgb '#000000' title 'total', \
     '$noise' using 1:3 with lines lw 2 title 'pumps', \
     '$noise' using 1:4 with lines lw 2 title 'oscillator', \
     '$noise' using 1:5 with lines lw 2 title 'filter', \
     '$noise' using 1:6 with lines lw 2 title 'v_var and gates', \
     '$noise' using 1:7 with lines lw 2 title 'reference', \
     '$noise' using 1:8 with lines lw 2 title 'edges'"

puts "plots written to $output"
