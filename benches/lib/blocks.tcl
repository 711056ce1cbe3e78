# ------------------------------------------------------------------------------
# blocks.tcl    pump, filter and bias figures for the loop model
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] pump.tcl]

namespace eval blocks {
    namespace export loop_figures crossing interpolate parallel_resistance capacitance
    namespace export pole_frequency pump_currents
    variable pump_points  {0.40 0.625 0.85 1.075 1.30}
    variable trim_code    4
    variable rp_codes     {0 1 2 3 4}
    variable sweep_margin 0.15
    variable sweep_step   2e-3
    variable ac_start     1e3
    variable ac_stop      1e9
    variable cz_frequency 1e6
    variable feed         1e6
    variable gain_period  8e-9
    variable gain_skew    50e-12
    # The outer skews sit at three times the inner ones, for the closed form
    # of blocks::excess.
    variable outer_skew   150e-12
    # gain deck cycles with vp held; the rest run with vp free
    variable held_cycles  5
    # The varactor load on vp is the vco cell at band 8 and tail code 8 with
    # its tank held. The MIM capacitors block the tank's DC level from vp, so
    # the held level need only be near the clock core's.
    variable load_band    8
    variable load_tail    8
    variable tank_cm      0.7
}

# ==============================================================================
# Traces
# ==============================================================================

proc blocks::check_trace {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "trace has [llength $xs] points against [llength $ys] values"
    }
    if {[llength $xs] < 2} {
        error "trace has fewer than two points"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "trace value '$value' is not a number"
        }
    }
}

# The one x at which ys passes level, by linear interpolation. A trace that
# never passes, or passes more than once, has no threshold.
proc blocks::crossing {xs ys level} {
    check_trace $xs $ys
    set found {}
    foreach x [lrange $xs 0 end-1] y [lrange $ys 0 end-1] next_x [lrange $xs 1 end] next_y [lrange $ys 1 end] {
        if {($y - $level) * ($next_y - $level) < 0 || ($next_y == $level && $y != $level)} {
            lappend found [expr {$x + ($level - $y) * ($next_x - $x) / ($next_y - $y)}]
        }
    }
    if {[llength $found] == 0} {
        error "trace never passes [format %.4g $level]"
    }
    if {[llength $found] > 1} {
        error "trace passes [format %.4g $level] [llength $found] times"
    }
    return [lindex $found 0]
}

# Linear interpolation inside the trace, whose xs rise. Outside it is an error.
proc blocks::interpolate {xs ys x} {
    check_trace $xs $ys
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right <= $left} {
            error "trace points are not in rising order"
        }
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "[format %.4g $x] lies outside the trace ([lindex $xs 0] to [lindex $xs end])"
    }
    for {set index 1} {$index < [llength $xs] - 1 && [lindex $xs $index] < $x} {incr index} {}
    set left_x [lindex $xs [expr {$index - 1}]]
    set left_y [lindex $ys [expr {$index - 1}]]
    set fraction [expr {($x - $left_x) / ([lindex $xs $index] - $left_x)}]
    return [expr {$left_y + $fraction * ([lindex $ys $index] - $left_y)}]
}

# ==============================================================================
# Impedances
# ==============================================================================
# An impedance is a pair {re im} in ohms. The resistance is that of the
# parallel form, so a shunt capacitance does not bias it.

proc blocks::admittance {impedance} {
    lassign $impedance re im
    set square [expr {$re * $re + $im * $im}]
    if {$square == 0} {
        error "impedance is zero"
    }
    return [list [expr {$re / $square}] [expr {-$im / $square}]]
}

proc blocks::parallel_resistance {impedance} {
    set conductance [lindex [admittance $impedance] 0]
    if {$conductance <= 0} {
        error "impedance {$impedance} has no positive resistance"
    }
    return [expr {1.0 / $conductance}]
}

proc blocks::capacitance {frequency impedance} {
    set susceptance [lindex [admittance $impedance] 1]
    if {$susceptance <= 0} {
        error "impedance {$impedance} is not capacitive at [format %.4g $frequency] Hz"
    }
    return [expr {$susceptance / (2 * acos(-1) * $frequency)}]
}

# Frequency at which the phase of an RC impedance first falls through -45
# degrees, interpolated on a log scale.
proc blocks::pole_frequency {frequencies impedances} {
    if {[llength $frequencies] != [llength $impedances]} {
        error "[llength $frequencies] frequencies against [llength $impedances] impedances"
    }
    set logs [lmap frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "frequency '$frequency' is not positive"
        }
        expr {log10($frequency)}
    }]
    set phases [lmap impedance $impedances {
        lassign $impedance re im
        expr {atan2($im, $re) * 180 / acos(-1)}
    }]
    foreach log $logs next_log [lrange $logs 1 end] phase $phases next_phase [lrange $phases 1 end] {
        if {$next_log eq {}} {
            break
        }
        if {$phase > -45 && $next_phase <= -45} {
            return [expr {10 ** ($log + (-45 - $phase) * ($next_log - $log) / ($next_phase - $phase))}]
        }
    }
    error "phase never falls through -45 degrees between [lindex $frequencies 0] and [lindex $frequencies end] Hz"
}

# ==============================================================================
# Pump currents
# ==============================================================================
# A holding source reads positive while the pump drives current into its
# node. An up current must flow in and a down current out, so a swapped switch
# fails here instead of giving a figure. Returns the flat list
# {vz current ...} with the currents positive.

proc blocks::pump_currents {points currents direction} {
    if {[llength $points] != [llength $currents]} {
        error "[llength $points] pump points against [llength $currents] currents"
    }
    set sign [dict get {up 1.0 down -1.0} $direction]
    set pairs {}
    foreach vz $points current $currents {
        set current [expr {$sign * $current}]
        if {$current <= 0} {
            error "$direction current at vz = $vz V is [format %.3g $current] A, wrong sign or zero"
        }
        lappend pairs $vz $current
    }
    return $pairs
}

# ==============================================================================
# Decks
# ==============================================================================
# The pump deck holds the bias, the pump and the filter as they sit in the
# loop, with vz held by a source and vp tied to vcm through a sense source.
# The filter deck holds the bias and a filter of its own for the window sweep
# and the small-signal runs. The window sweep is kept out of the pump deck
# because each of its 750 points would re-solve the pump as well, which made
# one shared deck nine times slower at tt. Each holding source reaches its
# node through a large inductor, which is a short at DC and leaves the node
# free in the AC runs.

proc blocks::code_nets {code width} {
    set nets {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend nets [expr {($code >> $bit) & 1 ? "ctl_hi" : "ctl_lo"}]
    }
    return [join $nets " "]
}

# Source levels of the four switch nets: idle, up or down.
proc blocks::switch_levels {state vdd} {
    set levels [dict get {idle {0 1 0 1} up {1 0 0 1} down {0 1 1 0}} $state]
    return [lmap level $levels {expr {$level * $vdd}}]
}

# Supplies, static levels, kit drivers for the given nets, and the bias with
# a load on each output that feeds a block outside the deck.
proc blocks::common {settings title driven loaded} {
    set lines [list [spice::preamble $settings $title] "
vsup     vdd     0  {vdd}
vdrv     vdrv    0  {vdd}
vhi      hi_src  0  {vdd}
vlo      lo_src  0  0
xdrv_hi  hi_src  0 0 vdrv vdrv ctl_hi sky130_fd_sc_hd__buf_2
xdrv_lo  lo_src  0 0 vdrv vdrv ctl_lo sky130_fd_sc_hd__buf_2"]
    foreach net $driven {
        lappend lines [format "%-9s %-9s 0  0" v$net ${net}_src] \
                      [format "%-9s %-9s 0 0 vdrv vdrv %-6s sky130_fd_sc_hd__buf_2" xdrv_$net ${net}_src $net]
    }
    lappend lines "xbias    i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias"

    # the tail output sinks, the others source
    foreach net $loaded {
        set device [expr {$net eq "i_tail" ? "vdd vdd sky130_fd_pr__pfet_01v8" : "0   0   sky130_fd_pr__nfet_01v8"}]
        lappend lines [format "%-14s%-10s%-10s%s w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" xld_$net $net $net $device]
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    return $lines
}

proc blocks::closing {name} {
    return [list "echo ${name}_done" ".endc" ".end"]
}

proc blocks::alter_switches {state vdd} {
    lassign [switch_levels $state $vdd] up upb dn dnb
    return [list "alter vup dc = $up" "alter vupb dc = $upb" "alter vdn dc = $dn" "alter vdnb dc = $dnb"]
}

proc blocks::pump_deck {settings name} {
    variable pump_points
    variable trim_code
    variable feed
    set vdd [dict get $settings vdd]
    set lines [common $settings "pump currents and mid-rail" {up upb dn dnb} {i_tail i_cml_q i_cml_fb i_cmp_vco}]
    set control [lsearch -exact $lines .control]
    set lines [linsert $lines $control "
xpump    up upb dn dnb i_cp [code_nets $trim_code 3] vz vp vcm vdd 0 charge_pump
xfilter  vz vp vcm [code_nets 2 3] ctl_lo i_cmp_lf vz_low vz_high vdd 0 loop_filter
lvz      vz      vz_feed  $feed
vvz      vz_feed 0        [expr {$vdd / 2.0}]
lvp      vp      vp_feed  $feed
vip      vp_feed vcm      0
"]

    # mid-rail with the pumps idle
    lappend lines {*}[alter_switches idle $vdd] "op" "let vcm_dc = v(vcm)" "print vcm_dc" "destroy all"

    # one switch pair on at a time over the vz window
    set first [lindex $pump_points 0]
    set last [lindex $pump_points end]
    set spacing [expr {($last - $first) / ([llength $pump_points] - 1)}]
    foreach state {up down} {
        lappend lines {*}[alter_switches $state $vdd] "dc vvz $first $last $spacing" \
                      "wrdata ${name}_$state.txt i(vvz) i(vip)" "destroy all"
    }
    return [join [concat $lines [closing $name]] "\n"]
}

proc blocks::filter_deck {settings name} {
    variable sweep_margin
    variable sweep_step
    variable feed
    set vdd [dict get $settings vdd]
    set lines [common $settings "filter window" {} \
                   {i_cp i_tail i_cml_q i_cml_fb i_cmp_vco}]
    set control [lsearch -exact $lines .control]
    set lines [linsert $lines $control "
xfilter  vz vp vcm ctl_lo ctl_lo ctl_lo ctl_lo i_cmp_lf vz_low vz_high vdd 0 loop_filter
lvz      vz      vz_feed  $feed
vvz      vz_feed 0        [expr {$vdd / 2.0}]
"]
    lappend lines "dc vvz $sweep_margin [format %.3f [expr {$vdd - $sweep_margin}]] $sweep_step" \
                  "wrdata ${name}_window.txt v(vz_low) v(vz_high)" "destroy all"
    return [join [concat $lines [closing $name]] "\n"]
}

# The impedance deck holds the filter with what the loop hangs on its nodes:
# the pumps with every switch dumping, whose output devices load vz and vp,
# and the vco cell's varactor branches with the top level's wire. Cp and Cz
# are then the capacitances that the pumps' charge meets in the loop.

proc blocks::impedance_deck {settings name} {
    variable rp_codes
    variable trim_code
    variable ac_start
    variable ac_stop
    variable feed
    set vdd [dict get $settings vdd]
    set lines [common $settings "filter impedances with the loop's load" {rps0 rps1 rps2} \
                   {i_cml_q i_cml_fb}]
    set control [lsearch -exact $lines .control]
    set lines [linsert $lines $control "
xpump    ctl_lo ctl_hi ctl_lo ctl_hi i_cp [code_nets $trim_code 3] vz vp vcm vdd 0 charge_pump
xfilter  vz vp vcm rps0 rps1 rps2 ctl_lo i_cmp_lf vz_low vz_high vdd 0 loop_filter
lvz      vz      vz_feed  $feed
vvz      vz_feed 0        [expr {$vdd / 2.0}]
ip_inj   vcm     vp       dc 0 ac 0
iz_inj   0       vz       dc 0 ac 0
[loop_load]
"]

    # impedance of vp to vcm at each Rp code, then of vz
    lappend lines "alter ip_inj acmag = 1"
    foreach code $rp_codes {
        for {set bit 0} {$bit < 3} {incr bit} {
            lappend lines "alter vrps$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines "ac dec 10 $ac_start $ac_stop" \
                      "let z_re = real(v(vp) - v(vcm))" "let z_im = imag(v(vp) - v(vcm))" \
                      "wrdata ${name}_rp$code.txt z_re z_im" "destroy all"
    }
    lappend lines "alter ip_inj acmag = 0" "alter iz_inj acmag = 1" \
                  "ac dec 10 $ac_start $ac_stop" \
                  "let z_re = real(v(vz))" "let z_im = imag(v(vz))" \
                  "wrdata ${name}_cz.txt z_re z_im" "destroy all"
    return [join [concat $lines [closing $name]] "\n"]
}

# The gain deck runs the transistor reference buffer, PFD, pumps and filter
# with vz held at vcm. A sense source in series with the proportional pump's
# output reads its charge. For the first five cycles a switch ties vp to vcm:
# one aligned cycle, then one cycle with fb skew early and one skew late,
# then one outer skew late and one early. The switch then opens, and vp runs
# free on Rp and Cp as in the loop for an aligned cycle and the two inner
# skews again. vp carries the load it has in the loop, the oscillator's P
# varactors and the top level's wire, because the share of the pump's charge
# that the filter takes depends on it. The reference and fb reach the cells
# through kit drivers, fb with the feedback divider's output stage, as in the
# loop.

proc blocks::gain_offsets {} {
    variable gain_skew
    variable outer_skew
    return [list 0 [expr {-$gain_skew}] $gain_skew $outer_skew [expr {-$outer_skew}] \
                 0 [expr {-$gain_skew}] $gain_skew]
}

proc blocks::gain_deck {settings name} {
    variable trim_code
    variable gain_period
    variable held_cycles
    set vdd [dict get $settings vdd]
    set release [expr {$held_cycles * $gain_period + 1e-9}]
    set points {0 0}
    set cycle 0
    foreach offset [gain_offsets] {
        set rise [expr {$cycle * $gain_period + 4e-9 + $offset}]
        lappend points $rise 0 [expr {$rise + 100e-12}] $vdd \
                       [expr {$rise + 4.0e-9}] $vdd [expr {$rise + 4.1e-9}] 0
        incr cycle
    }
    set stop [expr {([llength [gain_offsets]] + 0.5) * $gain_period}]
    set lines [common $settings "pump gains near lock" {} {i_cml_q i_cml_fb}]
    set control [lsearch -exact $lines .control]
    set lines [linsert $lines $control "
vref     ref_src  0  pulse(0 {vdd} 4n 100p 100p 3.9n $gain_period)
vfb      fb_src   0  pwl([join [lmap value $points {format %.6g $value}] { }])
xdrv_ref ref_src  0 0 vdrv vdrv ref_in   sky130_fd_sc_hd__buf_2
xdrv_fb  fb_src   0 0 vdrv vdrv fb_early sky130_fd_sc_hd__buf_2
xfb_out  fb_early 0 0 vdrv vdrv fb       sky130_fd_sc_hd__buf_4
xref     ref_in   ref_buf  ref_half vdd 0 ref_buffer
cw_half  ref_half 0  10f
cw_ref   ref_buf  0  8f
cw_fb    fb       0  30f
xpfd     ref_buf fb ctl_hi up upb dn dnb late vdd 0 pfd
xpump    up upb dn dnb i_cp [code_nets $trim_code 3] vz vp_pump vcm vdd 0 charge_pump
xfilter  vz vp vcm [code_nets 2 3] ctl_lo i_cmp_lf vz_low vz_high vdd 0 loop_filter
vvz      vz  0    [expr {$vdd / 2.0}]
vip      vp_pump vp  0
vhold_on hold_on 0 pwl(0 1 [format %.6g $release] 1 [format %.6g [expr {$release + 100e-12}]] 0)
shold    vp  vp_hold hold_on 0 hold_switch
vhold    vp_hold vcm 0
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
[loop_load]
"]
    lappend lines "tran 10p $stop 0 10p" "wrdata ${name}.txt v(ref_buf) v(fb) i(vvz) i(vip)" "destroy all"
    return [join [concat $lines [closing $name]] "\n"]
}

# The loop's load on the filter nodes: the vco cell with its tank held and
# the top level's wire.
proc blocks::loop_load {} {
    variable load_band
    variable load_tail
    variable tank_cm
    return "cw_vz    vz  0    20f
cw_vp    vp  0    20f
xvco     vz vp [code_nets $load_band 4] [code_nets $load_tail 4] 0 0 i_tail i_cmp_vco v_swing v_var
+        tank_p tank_n coil_ct swing_ok vdd 0 vco
vtank_p  tank_p  0 $tank_cm
vtank_n  tank_n  0 $tank_cm
vcoil_ct coil_ct 0 $tank_cm
cw_swing swing_ok 0 5f"
}

# Charge a cycle against the offset of fb from ref_buf, as a slope through
# two cycles. Net charge must rise with fb lag, or a pump or an edge is
# swapped.
proc blocks::charge_slope {offsets charges} {
    if {[llength $offsets] != 2 || [llength $charges] != 2} {
        error "a charge slope needs two offsets and two charges"
    }
    foreach value [concat $offsets $charges] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    lassign $offsets early late
    lassign $charges early_charge late_charge
    if {$late - $early < 1e-12} {
        error "the skews are not apart: [format %.3g $early] and [format %.3g $late] s"
    }
    set slope [expr {($late_charge - $early_charge) / ($late - $early)}]
    if {$slope <= 0} {
        error "net charge falls as fb lags ([format %.3g $slope] A)"
    }
    return $slope
}

# Gains of the integral and proportional pumps, in amperes of mean current a
# cycle per unit of time offset: near lock (between the inner skews), and
# further out (between each inner skew and the outer one on its side, the two
# sides averaged). Returns integral and proportional near lock, then
# integral and proportional further out, all with vp held, then the
# proportional pump's near lock with vp free on the filter.
proc blocks::pump_gains {settings name} {
    variable gain_period
    spice::run $settings $name [gain_deck $settings $name]
    set table [edges::read_table [file join [dict get $settings dir] $name.txt]]
    set times [dict get $table time]
    set half [expr {[dict get $settings vdd] / 2.0}]
    foreach cycle {1 2 3 4 6 7} {
        set start [expr {$cycle * $gain_period + 2e-9}]
        set stop [expr {$start + $gain_period}]
        set reference [pump::edge_in $times [dict get $table v(ref_buf)] $half $start $stop]
        set feedback [pump::edge_in $times [dict get $table v(fb)] $half $start $stop]
        set offset($cycle) [expr {$feedback - $reference}]
        set integral($cycle) [pump::charge $times [dict get $table i(vvz)] $start $stop]
        set proportional($cycle) [pump::charge $times [dict get $table i(vip)] $start $stop]
    }
    set gains {}
    foreach pairs {{{1 2}} {{2 3} {4 1}}} {
        foreach path {integral proportional} {
            set slopes [lmap pair $pairs {
                lassign $pair early late
                charge_slope [list $offset($early) $offset($late)] [list [set ${path}($early)] [set ${path}($late)]]
            }]
            lappend gains [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
        }
    }
    lappend gains [charge_slope [list $offset(6) $offset(7)] [list $proportional(6) $proportional(7)]]
    return $gains
}

# A pump's charge a cycle grows with the phase error faster near lock than
# its DC current gives, and the excess fades as the error grows (pfd_cp and
# gain runs: at ss the proportional pump's slope falls from about 1040 uA at
# alignment to 575 uA at 130 ps). The model takes the slope as
#
#     dQ/dphi = I (1 + K exp(-|phi| / tau))
#
# for a DC current I, so that the mean slope over the inner skews +-a and
# over a to 3a on either side are
#
#     inner = I (1 + K tau (1 - x) / a)
#     outer = I (1 + K tau x (1 - x^2) / (2 a)),    x = exp(-a / tau),
#
# and their excesses over I stand in the ratio r = x (1 + x) / 2. Returns K
# and tau; K is 0 where the pump shows no excess that fades (inner at or
# below I, or outer at or above inner), and r is held at 0.01 or more.

proc blocks::excess {current inner outer skew} {
    foreach value [list $current $inner $outer $skew] {
        if {![string is double -strict $value]} {
            error "pump excess: '$value' is not a number"
        }
    }
    if {$current <= 0 || $skew <= 0} {
        error "pump excess: the DC current and the skew must be positive"
    }
    if {$inner <= $current || $outer >= $inner} {
        return {0.0 0.0}
    }
    set ratio [expr {max(($outer - $current) / ($inner - $current), 0.01)}]
    set x [expr {(-1.0 + sqrt(1.0 + 8.0 * $ratio)) / 2.0}]
    set tau [expr {-$skew / log($x)}]
    set excess [expr {($inner / $current - 1.0) * $skew / ($tau * (1.0 - $x))}]
    return [list $excess $tau]
}

# ==============================================================================
# Figures
# ==============================================================================

proc blocks::impedance_trace {path} {
    set table [edges::read_table $path]
    set impedances [lmap re [dict get $table z_re] im [dict get $table z_im] {list $re $im}]
    return [list [dict get $table frequency] $impedances]
}

# The frequency point nearest the given one, with its impedance.
proc blocks::nearest_point {frequencies impedances target} {
    set best 0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        if {abs(log([lindex $frequencies $index] / $target))
                < abs(log([lindex $frequencies $best] / $target))} {
            set best $index
        }
    }
    return [list [lindex $frequencies $best] [lindex $impedances $best]]
}

# The three decks of loop_figures, as name and text pairs for spice::start.
proc blocks::jobs {settings {name blocks}} {
    return [list ${name}_pump [pump_deck $settings ${name}_pump] \
                 ${name}_filter [filter_deck $settings ${name}_filter] \
                 ${name}_impedance [impedance_deck $settings ${name}_impedance] \
                 ${name}_gain [gain_deck $settings ${name}_gain]]
}

proc blocks::loop_figures {settings {name blocks}} {
    variable pump_points
    variable rp_codes
    variable cz_frequency
    set pump ${name}_pump
    set filter ${name}_filter
    set output [spice::run $settings $pump [pump_deck $settings $pump]]
    set impedance ${name}_impedance
    spice::run $settings $filter [filter_deck $settings $filter]
    spice::run $settings $impedance [impedance_deck $settings $impedance]
    set folder [dict get $settings dir]
    set vdd [dict get $settings vdd]
    set figures [dict create vcm [spice::value $output vcm_dc]]

    # window thresholds
    set table [edges::read_table [file join $folder ${filter}_window.txt]]
    set vz [dict get $table v-sweep]
    dict set figures vz_th_low [crossing $vz [dict get $table v(vz_low)] [expr {$vdd / 2.0}]]
    dict set figures vz_th_high [crossing $vz [dict get $table v(vz_high)] [expr {$vdd / 2.0}]]

    # Rp and Cp at every code, Cz
    # The string's parasitics move the pole a few percent from code to code,
    # so the largest Cp, which gives the least phase margin, is kept.
    set resistances {}
    set capacitances {}
    foreach code $rp_codes {
        lassign [impedance_trace [file join $folder ${impedance}_rp$code.txt]] frequencies impedances
        set resistance [parallel_resistance [lindex $impedances 0]]
        lappend resistances $resistance
        set pole [pole_frequency $frequencies $impedances]
        lappend capacitances [expr {1.0 / (2 * acos(-1) * $resistance * $pole)}]
    }
    dict set figures rp $resistances
    lassign [impedance_trace [file join $folder ${impedance}_cz.txt]] frequencies impedances
    dict set figures cz [capacitance {*}[nearest_point $frequencies $impedances $cz_frequency]]
    dict set figures cp [tcl::mathfunc::max {*}$capacitances]

    # pump currents
    set middle [dict get $figures vcm]
    foreach state {up down} key {i_up i_dn} proportional {ip_up ip_dn} {
        set table [edges::read_table [file join $folder ${pump}_$state.txt]]
        set swept [dict get $table v-sweep]
        if {[llength $swept] != [llength $pump_points]} {
            error "pump sweep holds [llength $swept] points, expected [llength $pump_points]"
        }
        foreach point $pump_points value $swept {
            if {abs($point - $value) > 1e-6} {
                error "pump sweep point $value V, expected $point V"
            }
        }
        dict set figures $key [pump_currents $pump_points [dict get $table i(vvz)] $state]
        set currents [dict values [pump_currents $pump_points [dict get $table i(vip)] $state]]
        dict set figures $proportional [interpolate $pump_points $currents $middle]
    }

    # Near lock a cycle's charge grows faster with the phase error than the
    # DC currents give, because each pulse is short and never reaches its DC
    # level. The loop sees that incremental gain, so the DC tables are scaled
    # to it, by the ratio at vcm.
    lassign [pump_gains $settings ${name}_gain] integral_gain proportional_gain integral_outer proportional_outer \
        proportional_free
    set integral_dc [expr {([interpolate {*}[table_columns [dict get $figures i_up]] $middle]
                           + [interpolate {*}[table_columns [dict get $figures i_dn]] $middle]) / 2.0}]
    set proportional_dc [expr {([dict get $figures ip_up] + [dict get $figures ip_dn]) / 2.0}]
    dict set figures i_scale [expr {$integral_gain / $integral_dc}]
    # Both pumps are taken at their own gain, into a held node. With vp free
    # part of each pulse charges the pump's own output capacitance, which the
    # impedance deck counts in Cp, so the share that passes the sense source
    # (ip_delivered) is printed and not applied.
    dict set figures ip_scale [expr {$proportional_gain / $proportional_dc}]
    dict set figures ip_delivered [expr {$proportional_free / $proportional_gain}]

    # The time-domain model takes each pump at its DC current with the
    # excess that fades, fitted with vp held (i_ratio and ip_ratio take the
    # scaled tables there), or at the scaled current where the pump shows no
    # such excess.
    variable gain_skew
    foreach path {i ip} dc [list $integral_dc $proportional_dc] \
            inner [list $integral_gain $proportional_gain] outer [list $integral_outer $proportional_outer] {
        lassign [excess $dc $inner $outer $gain_skew] excess tau
        dict set figures ${path}_excess $excess
        dict set figures ${path}_tau $tau
        dict set figures ${path}_ratio [expr {$excess > 0 ? $dc / $inner : 1.0}]
    }
    foreach key {i_up i_dn} {
        dict set figures $key [dict map {vz current} [dict get $figures $key] {
            expr {$current * [dict get $figures i_scale]}
        }]
    }
    foreach key {ip_up ip_dn} {
        dict set figures $key [expr {[dict get $figures $key] * [dict get $figures ip_scale]}]
    }
    return $figures
}

proc blocks::table_columns {table} {
    return [list [dict keys $table] [dict values $table]]
}
