# ------------------------------------------------------------------------------
# plots.tcl    datasheet plots from sign-off run folders
# ------------------------------------------------------------------------------
# Usage: tclsh doc/plots.tcl BUILD OUTPUT
# Reads the typical-corner runs of the vco and loop benches under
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
        error "$path is missing; run the bench at typical first (make vco, make loop)"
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
# Lock transient
# ==============================================================================
# lock_trace.txt: time_us error_ps vz_v vp_v at each reference edge.

set trace [require [file join $runs loop tt lock_trace.txt]]
gnuplot "$style
set output '[file join $output lock_tt.png]'
set multiplot layout 2,1 title 'Transistor loop at typical from a phase step (schematic, loop bench)'
set ylabel 'fb - ref_buf (ps)'
set xlabel ''
plot '$trace' using 1:2 skip 1 with linespoints pt 7 ps 0.4 lc rgb '#9c1f1f' title 'phase error'
set ylabel 'volts'
set xlabel 'time (us)'
plot '$trace' using 1:3 skip 1 with lines lw 2 lc rgb '#1f4e9c' title 'vz', \
     '$trace' using 1:4 skip 1 with lines lw 2 lc rgb '#2e8b57' title 'vp'
unset multiplot"
puts "plots written to $output"
