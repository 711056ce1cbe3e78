# ------------------------------------------------------------------------------
# trim_cold.tcl    tail trimmed hot, oscillator and dividers run cold
# ------------------------------------------------------------------------------

namespace eval trim_cold {
    variable coarse_amplitudes {0.02 0.04 0.06 0.08 0.10 0.12 0.15 0.20 0.30 0.40 0.50}
    variable fine_step 0.005
    variable decision_overdrives {-0.002 0.002 0.005 0.010}
    variable decision_stop 262e-9
}

# ==============================================================================
# Figures
# ==============================================================================

# Swing at which the detector margin (hold less v_swing) crosses zero, by
# linear interpolation between the last failing and the first passing code.
# Tries are {code swing margin}; the margin must change sign once.
proc trim_cold::crossing_swing {tries} {
    set sorted [lsort -integer -index 0 $tries]
    if {[llength $sorted] < 2} {
        error "two tries or more are needed to bracket the threshold"
    }
    foreach try $sorted {
        if {[llength $try] != 3 || ![string is integer -strict [lindex $try 0]]
                || ![string is double -strict [lindex $try 1]] || ![string is double -strict [lindex $try 2]]} {
            error "swing try '$try' is not {code swing margin}"
        }
    }
    foreach lower [lrange $sorted 0 end-1] upper [lrange $sorted 1 end] {
        lassign $lower lower_code lower_swing lower_margin
        lassign $upper upper_code upper_swing upper_margin
        if {$lower_margin <= 0 && $upper_margin > 0} {
            if {$upper_swing <= $lower_swing} {
                error "the swing does not grow from code $lower_code to $upper_code"
            }
            set fraction [expr {-$lower_margin / ($upper_margin - $lower_margin)}]
            return [expr {$lower_swing + $fraction * ($upper_swing - $lower_swing)}]
        }
    }
    error "the detector margin does not change sign over codes [lmap try $sorted {lindex $try 0}]"
}

# Tries echoed by a deck as "label value value ...", each value a number.
proc trim_cold::echoed {output label count} {
    set found {}
    foreach line [split $output "\n"] {
        if {[lindex $line 0] ne $label} {
            continue
        }
        set values [lrange $line 1 end]
        if {[llength $values] != $count} {
            error "'$line' holds [llength $values] values, not $count"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "'$line' holds '$value', not a number"
            }
        }
        lappend found $values
    }
    if {$found eq {}} {
        error "the run echoed no $label line"
    }
    return $found
}

# Time from det_reset's release to swing_ok's last crossing of mid-rail, and
# the level swing_ok ends at, as {settled_time high}. A swing_ok that never
# crosses after the release settles at the release.
proc trim_cold::decision {times values release threshold} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "swing_ok waveform is empty or ragged"
    }
    set last $release
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time > $release && ($previous - $threshold) * ($value - $threshold) < 0} {
            set last $time
        }
        set previous $value
    }
    return [list [expr {$last - $release}] [expr {[lindex $values end] > $threshold}]]
}

# Guarded so that the tests can load the procedures alone.
if {[info exists trim_cold::procedures_only]} {
    return
}

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib cold.tcl]

# ==============================================================================
# Corners
# ==============================================================================
# The trim runs at the corner's own temperature. The cold runs take the same
# header with its temperature line replaced, in a folder of their own.

set hot [spice::environment]
set vdd [dict get $hot vdd]
set vcm [expr {$vdd / 2.0}]
set window [list [expr {0.40 * $vdd / 1.8}] $vcm [expr {1.30 * $vdd / 1.8}]]

set cold [cold::settings $hot $cold::temperature]

# ==============================================================================
# Tail trim at the corner's temperature
# ==============================================================================

set threshold [oscillator::tail_threshold $hot $cold::band]
set kept [cold::kept_code $threshold [dict get $hot temp]]

# ==============================================================================
# Swing at the codes about the threshold
# ==============================================================================
# Each try starts as the tail search's does (var_settle high, det_reset until
# its release) and reads over the same window.

proc trim_cold::swing_tries {settings band codes} {
    set vdd [dict get $settings vdd]
    set vcm [expr {$vdd / 2.0}]
    lassign $oscillator::swing_read from to
    set control {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend control "alter vband$bit dc = [expr {($band >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend control "alter vvz dc = $vcm" "alter vvp dc = $vcm"
    foreach code $codes {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend control "alter vtail$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend control "tran $oscillator::settle_step $to 0 $oscillator::settle_step" \
            "let difference = v(tank_p) - v(tank_n)" \
            "let common = (v(tank_p) + v(tank_n)) / 2" \
            "meas tran hold_level avg v(xcore.xvco.hold) from=$from to=$to" \
            "meas tran swing_reference avg v(v_swing) from=$from to=$to" \
            "meas tran difference_high max difference from=$from to=$to" \
            "meas tran difference_low min difference from=$from to=$to" \
            "meas tran common_mode avg common from=$from to=$to" \
            "let code = $code" \
            "echo swing_try \$&code \$&hold_level \$&swing_reference \$&difference_high \$&difference_low \$&common_mode" \
            "destroy all"
    }
    set options [dict create tail_sources 1 settle "dc {vdd}" save {v(xcore.xvco.hold) v(v_swing)} \
                     control [join $control "\n"] \
                     reset "pwl(0 {vdd} $oscillator::reset_release {vdd} [expr {$oscillator::reset_release + 100e-12}] 0)"]
    set output [spice::run $settings swing_tries [oscillator::deck $settings swing_tries {} {} $options]]
    set tries {}
    foreach values [echoed $output swing_try 6] {
        lassign $values code hold reference high low common
        lappend tries [dict create code [expr {int(round($code))}] swing [expr {($high - $low) / 2.0}] \
                           margin [expr {$hold - $reference}] common $common reference $reference]
    }
    return $tries
}

if {$threshold == 0} {
    error "code 0 already passes, so the threshold lies below the trim's range"
}
set codes [lsort -integer -unique [list [expr {$threshold - 1}] $threshold $kept]]
set tries [trim_cold::swing_tries $hot $cold::band $codes]
set least_swing [trim_cold::crossing_swing [lmap try $tries {
    list [dict get $try code] [dict get $try swing] [dict get $try margin]
}]]
foreach try $tries {
    if {[dict get $try code] == $kept} {
        set hot_common [dict get $try common]
    }
}

# ==============================================================================
# Divider sensitivity
# ==============================================================================
# Both dividers run on ideal tank sources (cold::divider_deck). The sweep is
# coarse first, then fine below the least coarse amplitude. The coarse sweep
# reaches 1.0 V of peak, above the tank's own swing at the kept code, because
# the feedback divider needs more than 0.6 V at 4.1 GHz and -40 C.

# Least dividing differential peak of each divider, the worse of the drive
# frequencies, as {quadrature feedback}; a divider that fails at the largest
# amplitude has none ({}). The fine runs fill the coarse step below each
# divider's least coarse amplitude.
proc trim_cold::sensitivity {settings tag common} {
    variable coarse_amplitudes
    variable fine_step
    set worst {0.0 0.0}
    set count 0
    foreach frequency $cold::drive_frequencies {
        set name ${tag}_div$count
        set runs [cold::divider_runs $settings ${name}c $common $frequency $coarse_amplitudes]
        set fine {}
        foreach column {1 2} {
            set column_runs [lmap run $runs {list [lindex $run 0] [lindex $run $column]}]
            if {![lindex [lsort -real -index 0 $column_runs] end 1]} {
                continue
            }
            set least [cold::least_dividing $column_runs]
            set below 0.0
            foreach amplitude $coarse_amplitudes {
                if {$amplitude < $least} {
                    set below [expr {max($below, $amplitude)}]
                }
            }
            for {set amplitude [expr {$least - $fine_step}]} {$amplitude > $below + $fine_step / 2.0} \
                    {set amplitude [expr {$amplitude - $fine_step}]} {
                lappend fine [format %.4f $amplitude]
            }
        }
        set fine [lsort -real -unique $fine]
        if {$fine ne {}} {
            set runs [concat $runs [cold::divider_runs $settings ${name}f $common $frequency $fine]]
        }
        set result {}
        foreach column {1 2} previous $worst {
            set column_runs [lmap run $runs {list [lindex $run 0] [lindex $run $column]}]
            if {$previous eq {} || ![lindex [lsort -real -index 0 $column_runs] end 1]} {
                lappend result {}
            } else {
                lappend result [expr {max($previous, 2.0 * [cold::least_dividing $column_runs])}]
            }
        }
        set worst $result
        incr count
    }
    return $worst
}

lassign [trim_cold::sensitivity $hot hot $hot_common] hot_quadrature hot_feedback

# ==============================================================================
# Comparator decision
# ==============================================================================
# The oscillator block alone, with its tank and centre tap held by sources at
# the kept code's common mode. tank_p is swept at DC to find where swing_ok
# trips, which gives the comparator's offset. Each run then holds det_reset
# and tank_p at the common mode until the release, steps tank_p to the trip
# level plus an overdrive, and watches swing_ok over the calibration's dwell.

proc trim_cold::decision_deck {settings common} {
    variable decision_overdrives
    variable decision_stop
    set vdd [dict get $settings vdd]
    set release $oscillator::reset_release
    set edge 100e-12
    set lines [list [spice::preamble $settings "peak detector and comparator decision"] "
vsup      vdd       0  {vdd}
xbias     i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias
xld_cp    i_cp      i_cp      0   0   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_q     i_cml_q   i_cml_q   0   0   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_fb    i_cml_fb  i_cml_fb  0   0   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_lf    i_cmp_lf  i_cmp_lf  0   0   sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_swing  v_swing   0  35f
cw_var    v_var     0  35f
cw_cmp    i_cmp_vco 0  35f
vdrv      vdrv      0  {vdd}
vreset    reset_src 0  pwl(0 0 $edge {vdd} $release {vdd} [expr {$release + $edge}] 0)
xdrv_rst  reset_src 0 0 vdrv vdrv det_reset sky130_fd_sc_hd__buf_2
xvco      mid mid 0 0 0 0 0 0 0 0 det_reset 0 i_tail i_cmp_vco v_swing v_var
+         tank_p tank_n coil_ct swing_ok vdd 0 vco
vmid      mid       0  [format %.4f [expr {$vdd / 2.0}]]
vcommon   common    0  $common
vlevel    level     0  $common
vstep     step      0  pwl(0 1 $edge 0 $release 0 [expr {$release + $edge}] 1)
btank_p   tank_p    0  v = v(common) + v(step) * (v(level) - v(common))
vtank_n   tank_n    0  $common
vct       coil_ct   0  $common
cl_swing  swing_ok  0  5f
.save v(swing_ok) v(xvco.hold) v(v_swing)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vlevel [format %.4f [expr {$common + 0.05}]] [format %.4f [expr {$vdd - 0.1}]] 0.0005
let margin = v(xvco.hold) - v(v_swing)
meas dc trip when v(swing_ok)=[expr {$vdd / 2.0}] rise=1
meas dc offset find margin when v(swing_ok)=[expr {$vdd / 2.0}] rise=1
echo decision_trip \$&trip \$&offset"]
    set index 0
    foreach overdrive $decision_overdrives {
        lappend lines [format "let drive$index = trip %s %.4f" [expr {$overdrive < 0 ? "-" : "+"}] [expr {abs($overdrive)}]] \
                      "set drive$index = \"\$&drive$index\""
        incr index
    }
    lappend lines "destroy all"
    set index 0
    foreach overdrive $decision_overdrives {
        lappend lines "alter vlevel dc = \$drive$index" \
                      "tran 100p $decision_stop 0 100p" \
                      "let margin = v(xvco.hold) - v(v_swing)" \
                      "wrdata decision_$index.txt v(swing_ok) margin" \
                      "destroy all"
        incr index
    }
    lappend lines "echo decision_done" ".endc" ".end"
    return [join $lines "\n"]
}

set output [spice::run $hot decision [trim_cold::decision_deck $hot $hot_common]]
lassign [lindex [trim_cold::echoed $output decision_trip 2] 0] trip_level comparator_offset
set decisions {}
set index 0
foreach overdrive $trim_cold::decision_overdrives {
    set table [edges::read_table [file join [dict get $hot dir] decision_$index.txt]]
    lassign [trim_cold::decision [dict get $table time] [dict get $table v(swing_ok)] \
                 $oscillator::reset_release [expr {$vdd / 2.0}]] settled high
    if {$high != ($overdrive > 0)} {
        error [format "swing_ok ends %s with %+.0f mV of overdrive" [expr {$high ? "high" : "low"}] [expr {$overdrive * 1e3}]]
    }
    lappend decisions [list $overdrive $settled]
    incr index
}

# ==============================================================================
# Cold run at the trimmed codes
# ==============================================================================
# The clock core at the cold temperature with var_settle low, as in lock, at
# both ends and the middle of the vz window, for the threshold code and the
# kept one, judged as the divider runs are (cold::core_runs).

set oscillator::tail_code $kept
oscillator::settle_gates $cold [list $cold::band $vcm $vcm]
set points [lmap vz $window {list $cold::band $vz $vcm}]
set cold_runs [dict create]
foreach code [lsort -integer -unique [list $threshold $kept]] {
    dict set cold_runs $code [cold::core_runs $cold cold_code$code $code $points]
}
set cold_common [dict get [lindex [dict get $cold_runs $kept] 1] common]
if {[dict get $cold temp] == [dict get $hot temp]} {
    lassign [list $hot_quadrature $hot_feedback] cold_quadrature cold_feedback
} else {
    lassign [trim_cold::sensitivity $cold cold $cold_common] cold_quadrature cold_feedback
}

# ==============================================================================
# Figures
# ==============================================================================
# Swings are differential peaks, (max - min) / 2 of tank_p - tank_n. A divider
# that fails at the largest drive has no sensitivity; the run then prints what
# it found and fails.

set failures {}
proc trim_cold::print_sensitivity {name value} {
    upvar failures failures
    if {$value eq {}} {
        puts "${name}_divides = 0"
        lappend failures "$name: no drive up to the largest divides"
    } else {
        puts "${name}_divides = 1"
        puts [format "%s_v = %.4f" $name $value]
    }
}

puts [format "trim_temp_c = %.0f" [dict get $hot temp]]
puts [format "trim_threshold_code = %d" $threshold]
puts [format "trim_kept_code = %d" $kept]
foreach try $tries {
    puts [format "hot_code%d_swing_v = %.4f" [dict get $try code] [dict get $try swing]]
    puts [format "hot_code%d_margin_mv = %.2f" [dict get $try code] [expr {[dict get $try margin] * 1e3}]]
    puts [format "hot_code%d_common_v = %.4f" [dict get $try code] [dict get $try common]]
    puts [format "hot_code%d_v_swing_v = %.4f" [dict get $try code] [dict get $try reference]]
}
puts [format "least_pass_swing_v = %.4f" $least_swing]
trim_cold::print_sensitivity hot_sensitivity_quadrature $hot_quadrature
trim_cold::print_sensitivity hot_sensitivity_feedback $hot_feedback
puts [format "comparator_offset_mv = %.2f" [expr {$comparator_offset * 1e3}]]
foreach decision $decisions {
    lassign $decision overdrive settled
    set side [expr {$overdrive > 0 ? "above" : "below"}]
    puts [format "decision_%s%.0fmv_ns = %.1f" $side [expr {abs($overdrive) * 1e3}] [expr {$settled * 1e9}]]
}
puts [format "cold_temp_c = %.0f" [dict get $cold temp]]
dict for {code runs} $cold_runs {
    set least Inf
    foreach run $runs {
        lassign [dict get $run point] band vz vp
        set millivolts [expr {round($vz * 1e3)}]
        puts [format "cold_code%d_vz%d_swing_v = %.4f" $code $millivolts [dict get $run swing]]
        puts [format "cold_code%d_vz%d_freq_ghz = %.4f" $code $millivolts [expr {[dict get $run frequency] / 1e9}]]
        foreach divider {quadrature feedback} {
            puts [format "cold_code%d_vz%d_%s_divides = %d" $code $millivolts $divider [dict get $run $divider]]
            if {![dict get $run $divider]} {
                lappend failures "the $divider divider fails at code $code, vz = $vz V, cold"
            }
        }
        set least [expr {min($least, [dict get $run swing])}]
    }
    puts [format "cold_code%d_least_swing_v = %.4f" $code $least]
    if {$cold_quadrature ne {} && $cold_feedback ne {}} {
        puts [format "cold_code%d_margin_v = %.4f" $code [expr {$least - max($cold_quadrature, $cold_feedback)}]]
    }
}
puts [format "cold_common_v = %.4f" $cold_common]
trim_cold::print_sensitivity cold_sensitivity_quadrature $cold_quadrature
trim_cold::print_sensitivity cold_sensitivity_feedback $cold_feedback
puts [format "cpu_minutes = %.1f" [spice::cpu_minutes]]
if {$failures ne {}} {
    error "trim hot, run cold: [join $failures {; }]"
}
