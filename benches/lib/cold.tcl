# ------------------------------------------------------------------------------
# cold.tcl    tail trimmed hot, tank and dividers run cold
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] edges.tcl]
source [file join [file dirname [file normalize [info script]]] oscillator.tcl]

# Runs are judged from 12 ns, because the phase generator's duty loop settles
# within 12 ns of the DC point.
namespace eval cold {
    variable band              8
    variable temperature       -40.0
    variable drive_frequencies {3.9e9 4.1e9}
    variable drive_stop        20e-9
    variable drive_step        4e-12
    variable judge_from        12e-9
    variable core_stop         20e-9
}

# ==============================================================================
# Division
# ==============================================================================

# True when the rising edges after from come exactly once every period, each
# interval within tolerance (a fraction of the period). A divider that stalls,
# skips or runs free at its own rate fails.
proc cold::divides {times values threshold from period {tolerance 0.02}} {
    if {$period <= 0} {
        error "the expected period must be positive"
    }
    set rises [lmap time [edges::rising $times $values $threshold] {
        expr {$time >= $from ? $time : [continue]}
    }]
    if {[llength $rises] < 4} {
        return 0
    }
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        if {abs(($later - $earlier) / $period - 1.0) > $tolerance} {
            return 0
        }
    }
    return 1
}

# 1 or 0 for each divider named, from one run's waveforms, for a tank at
# frequency. The phase generator divides when clk0 and clk90 cross mid-rail
# once every two tank periods, and the feedback divider when its first TSPC
# stage (d1) does once every four. prefix leads the divider's instance path.
proc cold::judge {table threshold frequency dividers {prefix {}}} {
    variable judge_from
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "tank frequency '$frequency' is not a positive number"
    }
    set times [vector $table time]
    set period [expr {2.0 / $frequency}]
    set flags {}
    foreach divider $dividers {
        switch -- $divider {
            quadrature {
                lappend flags [expr {[divides $times [vector $table v(clk0)] $threshold $judge_from $period]
                                     && [divides $times [vector $table v(clk90)] $threshold $judge_from $period]}]
            }
            feedback {
                lappend flags [divides $times [vector $table v(${prefix}xfbdiv.d1)] $threshold $judge_from \
                                   [expr {2.0 * $period}]]
            }
            default {
                error "no divider is named '$divider'"
            }
        }
    }
    return $flags
}

# A vector of a run's table. Tcl reads nan and inf as numbers, and either would
# judge a broken run as a divider that fails, so both are errors.
proc cold::vector {table name} {
    if {![dict exists $table $name]} {
        error "the run wrote no $name"
    }
    set values [dict get $table $name]
    foreach value $values {
        if {[regexp -nocase {nan|inf} $value]} {
            error "the run's $name holds '$value'"
        }
    }
    return $values
}

# Least amplitude from which every larger one divides, from {amplitude passed}
# pairs in any order. An empty sweep, or one whose largest amplitude fails,
# has no answer.
proc cold::least_dividing {results} {
    if {$results eq {}} {
        error "no divider runs to judge"
    }
    check_results $results
    set least {}
    foreach result [lsort -real -decreasing -index 0 $results] {
        lassign $result amplitude passed
        if {!$passed} {
            break
        }
        set least $amplitude
    }
    if {$least eq {}} {
        error "the divider fails at the largest amplitude tried"
    }
    return $least
}

proc cold::check_results {results} {
    foreach result $results {
        if {[llength $result] != 2 || ![string is double -strict [lindex $result 0]]
                || [lindex $result 1] ni {0 1}} {
            error "divider run '$result' is not {amplitude 0|1}"
        }
    }
}

# ==============================================================================
# Least dividing search
# ==============================================================================
# A bisection between the least dividing amplitude and the largest failing one
# below it. It ends when the two lie within resolution, when the largest
# amplitude fails (no answer) or when the least amplitude tried divides.

proc cold::next_amplitude {results resolution} {
    if {$results eq {}} {
        error "no divider runs to search from"
    }
    check_results $results
    set sorted [lsort -real -index 0 $results]
    if {![lindex $sorted end 1]} {
        return {}
    }
    set least [least_dividing $results]
    set below {}
    foreach result $sorted {
        if {[lindex $result 0] < $least} {
            set below [lindex $result 0]
        }
    }
    if {$below eq {} || $least - $below <= $resolution * (1.0 + 1e-9)} {
        return {}
    }
    return [format %.4f [expr {($least + $below) / 2.0}]]
}

# Least dividing differential peak of a search, twice the amplitude a side,
# as {peak bound}. When the largest amplitude fails, the peak is twice that
# amplitude and bound is 1: the least dividing peak lies above it.
proc cold::least_peak {results} {
    if {$results eq {}} {
        error "no divider runs to judge"
    }
    check_results $results
    set top [lindex [lsort -real -index 0 $results] end]
    if {![lindex $top 1]} {
        return [list [expr {2.0 * [lindex $top 0]}] 1]
    }
    return [list [expr {2.0 * [least_dividing $results]}] 0]
}

# ==============================================================================
# Margin
# ==============================================================================
# Share of the cold swing left above the worse drive frequency's least
# dividing peak, in percent, as {margin bound}. peaks holds one {peak bound}
# for each frequency. A bound peak makes the margin a bound too, above the
# true one.

proc cold::margin {swing peaks} {
    if {![string is double -strict $swing] || $swing <= 0} {
        error "cold swing '$swing' is not a positive number"
    }
    if {$peaks eq {}} {
        error "no least dividing peaks to judge the margin on"
    }
    set worst {}
    foreach peak $peaks {
        if {[llength $peak] != 2 || ![string is double -strict [lindex $peak 0]] || [lindex $peak 0] <= 0
                || [lindex $peak 1] ni {0 1}} {
            error "least dividing peak '$peak' is not {volts 0|1}"
        }
        if {$worst eq {} || [lindex $peak 0] > [lindex $worst 0]
                || ([lindex $peak 0] == [lindex $worst 0] && [lindex $peak 1])} {
            set worst $peak
        }
    }
    lassign $worst least bound
    return [list [expr {100.0 * ($swing - $least) / $swing}] $bound]
}

# ==============================================================================
# Tank swing
# ==============================================================================

# Differential peak of the tank from from onwards, (max - min) / 2 of
# tank_p - tank_n.
proc cold::swing {table from} {
    set high -Inf
    set low Inf
    foreach time [vector $table time] p [vector $table v(tank_p)] n [vector $table v(tank_n)] {
        if {$time >= $from} {
            set high [expr {max($high, $p - $n)}]
            set low [expr {min($low, $p - $n)}]
        }
    }
    if {$high < $low} {
        error "no tank samples from [expr {$from * 1e9}] ns"
    }
    return [expr {($high - $low) / 2.0}]
}

# ==============================================================================
# Tail code
# ==============================================================================
# The calibration keeps the first code with swing_ok plus one.

proc cold::kept_code {threshold temperature} {
    if {![string is integer -strict $threshold] || $threshold < 0} {
        error "tail threshold '$threshold' is not a code"
    }
    if {$threshold > 15} {
        error "no tail code lifts swing_ok at $temperature C; the calibration fails"
    }
    return [expr {min($threshold + 1, 15)}]
}

# ==============================================================================
# Cold header
# ==============================================================================
# The cold runs take the corner's header with its temperature line replaced,
# in a folder of their own.

proc cold::settings {settings temperature} {
    set folder [file join [dict get $settings dir] cold]
    file mkdir $folder
    set channel [open [dict get $settings header] r]
    set text [read $channel]
    close $channel
    if {[regsub -all -line {^\.temp\s.*$} $text ".temp $temperature" text] != 1} {
        error "the header holds no single .temp line"
    }
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel $text
    close $channel
    return [dict merge $settings [dict create header $header dir $folder temp $temperature]]
}

# ==============================================================================
# Divider drive deck
# ==============================================================================
# The dividers hang on ideal tank sources through the clock core's tank wires,
# at the tank's common mode, with the bias block. With the phase generator the
# spines load its outputs. Without it a diode takes its bias current in its
# place. Each amplitude is one transient of the deck, altered between runs,
# and the amplitude is each side's.

proc cold::divider_deck {settings name common frequency amplitudes {dividers {quadrature feedback}}} {
    variable drive_stop
    variable drive_step
    set quadrature [expr {"quadrature" in $dividers}]
    set saved [expr {$quadrature ? {v(clk0) v(clk90) v(xfbdiv.d1)} : {v(xfbdiv.d1)}}]
    set lines [list [spice::preamble $settings "dividers driven from the tank"] "
vsup      vdd       0  {vdd}
xbias     i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias
xld_cp    i_cp      i_cp      0   0   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    if {!$quadrature} {
        lappend lines "xld_q     i_cml_q   i_cml_q   0   0   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    }
    lappend lines "xld_lf    i_cmp_lf  i_cmp_lf  0   0   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld_vco   i_cmp_vco i_cmp_vco 0   0   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_tail  i_tail    i_tail    vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
rld_swing v_swing   0  100k
cw_q      i_cml_q   0  35f
cw_fb     i_cml_fb  0  35f
cw_clk    v_clk     0  35f

vtank_p   tank_p    0  sin($common [lindex $amplitudes 0] $frequency 0 0 0)
vtank_n   tank_n    0  sin($common [lindex $amplitudes 0] $frequency 0 0 180)"
    if {$quadrature} {
        lappend lines "rw_tank_qp  tank_p    tank_q_p  1.5
rw_tank_qn  tank_n    tank_q_n  1.5
cw_tank_qp  tank_q_p  0         9f
cw_tank_qn  tank_q_n  0         9f"
    }
    lappend lines "rw_tank_fp  tank_p    tank_f_p  2.5
rw_tank_fn  tank_n    tank_f_n  2.5
cw_tank_fp  tank_f_p  0         15f
cw_tank_fn  tank_f_n  0         15f
"
    if {$quadrature} {
        lappend lines "xquad     tank_q_p tank_q_n i_cml_q v_clk clk0 clk90 clk180 clk270 vdd 0 phase_generator"
    }
    lappend lines "xfbdiv    tank_f_p tank_f_n i_cml_fb v_clk fb tap vdd 0 feedback_divider"
    if {$quadrature} {
        lappend lines "xspine0   clk0    0 lane_spine
xspine90  clk90   0 lane_spine
xspine180 clk180  0 lane_spine
xspine270 clk270  0 lane_spine"
    }
    lappend lines "cl_fb     fb      0  30f
cl_tap    tap     0  20f

.save [join $saved]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"
    set index 0
    foreach amplitude $amplitudes {
        foreach {side phase} {p 0 n 180} {
            lappend lines [format "alter @vtank_%s\[sin\] = \[ %.5f %.5f %g 0 0 %d \]" \
                               $side $common $amplitude $frequency $phase]
        }
        lappend lines "tran $drive_step $drive_stop 0 $drive_step" \
                      "wrdata ${name}_$index.txt [join $saved]" \
                      "destroy all"
        incr index
    }
    lappend lines "echo ${name}_done" ".endc" ".end"
    return [join $lines "\n"]
}

# {amplitude flag ...} for each amplitude, a flag for each divider named, 1
# where it divides.
proc cold::divider_runs {settings name common frequency amplitudes {dividers {quadrature feedback}}} {
    spice::run $settings $name [divider_deck $settings $name $common $frequency $amplitudes $dividers]
    set half [expr {[dict get $settings vdd] / 2.0}]
    set results {}
    set index 0
    foreach amplitude $amplitudes {
        set table [edges::read_table [file join [dict get $settings dir] ${name}_$index.txt]]
        lappend results [list $amplitude {*}[judge $table $half $frequency $dividers]]
        incr index
    }
    return $results
}

# ==============================================================================
# Clock core runs
# ==============================================================================
# The clock core with var_settle low, as in lock, at each {band vz vp} point
# on the tail code given. The gates must be settled first.

proc cold::core_runs {settings name code points} {
    variable core_stop
    variable judge_from
    set oscillator::tail_code $code
    set saved {v(clk0) v(clk90) v(xcore.xfbdiv.d1)}
    set options [dict create stop $core_stop save $saved]
    spice::run $settings $name [oscillator::deck $settings $name $points {} $options]
    set half [expr {[dict get $settings vdd] / 2.0}]
    set results {}
    set index 0
    foreach point $points {
        set path [file join [dict get $settings dir] ${name}_$index.txt]
        set frequency [oscillator::frequency $path]
        set table [edges::read_table $path]
        set times [dict get $table time]
        lassign [judge $table $half $frequency {quadrature feedback} xcore.] quadrature feedback
        set common [expr {([edges::time_mean $times [dict get $table v(tank_p)] $judge_from $core_stop]
                           + [edges::time_mean $times [dict get $table v(tank_n)] $judge_from $core_stop]) / 2.0}]
        lappend results [dict create point $point frequency $frequency swing [swing $table $judge_from] \
                             common $common quadrature $quadrature feedback $feedback]
        incr index
    }
    return $results
}
