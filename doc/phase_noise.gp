# ------------------------------------------------------------------------------
# phase_noise.gp    phase noise by source at the 2 GHz output
# ------------------------------------------------------------------------------
# Usage: gnuplot -e "data='RUN/noise_budget_plot.txt'; output='doc/img/phase_noise_tt.png'" doc/phase_noise.gp
# The table is the one that model/noise_budget.py writes with --plot in the
# model bench's run folder: frequency, total and one column a share, in dBc/Hz.

if (!exists("data") || !exists("output")) {
    print "usage: gnuplot -e \"data='TABLE'; output='PNG'\" doc/phase_noise.gp"
    exit status 1
}

set terminal pngcairo size 720,440 font "Sans,10"
set output output
set termoption noenhanced
set grid
set key outside right
set logscale x
set format x "%.0s%c"
set xlabel "offset from the 2 GHz carrier (Hz)"
set ylabel "L(f) (dBc/Hz)"
set yrange [-170:-80]
set title "Phase noise at typical by source (model estimate from ISF kicks and .noise)"

# integration band of the jitter figure
set object 1 rect from 100e3, graph 0 to 62.5e6, graph 1 fc rgb "#eef3fb" fs solid 1.0 noborder behind

plot data using 1:2 with lines lw 2.5 lc rgb "#000000" title "total", \
     data using 1:3 with lines lw 1.5 lc rgb "#1f4e9c" title "pumps", \
     data using 1:4 with lines lw 1.5 lc rgb "#c0392b" title "oscillator", \
     data using 1:5 with lines lw 1.5 lc rgb "#27ae60" title "Rp and vcm", \
     data using 1:6 with lines lw 1.5 lc rgb "#8e44ad" title "v_var and gates", \
     data using 1:7 with lines lw 1.5 lc rgb "#d68910" title "reference", \
     data using 1:8 with lines lw 1.5 lc rgb "#7f8c8d" title "dividers and buffers"
