# ------------------------------------------------------------------------------
# noise.tcl    ISF kicks, .noise decks and the budget's input file
# ------------------------------------------------------------------------------

namespace eval noise {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # kick run
    variable kick_count      20
    variable kick_spacing    3
    variable kick_start      4e-9
    variable kick_edge       8e-12
    variable tank_charge     20e-15
    variable kick_step       5e-12
    variable guard           1.0
    variable drift_order     3

    # .noise sweeps and probes
    variable grid_start      1e4
    variable grid_stop       1e10
    variable grid_points     10
    variable flicker_low     1e5
    variable flicker_high    1e7
    variable probe_frequency 1e10
    variable clock_offset    25e-6
}

# ==============================================================================
# Checks
# ==============================================================================

proc noise::numbers {what values {count {}}} {
    if {$count ne {} && [llength $values] != $count} {
        error "$what holds [llength $values] values, expected $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what holds '$value', not a number"
        }
    }
    return $values
}

# ==============================================================================
# Zero crossings
# ==============================================================================
# Rising and falling crossings of a signal about zero, as {time direction}
# pairs in time order, by linear interpolation between points.

proc noise::crossings {times values} {
    numbers "crossing times" $times
    numbers "crossing values" $values [llength $times]
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time <= $previous_time} {
            error "crossing times must rise, $time follows $previous_time"
        }
        set rising [expr {$previous_value < 0.0 && $value >= 0.0}]
        set falling [expr {$previous_value >= 0.0 && $value < 0.0}]
        if {$rising || $falling} {
            set fraction [expr {-$previous_value / ($value - $previous_value)}]
            lappend result [list [expr {$previous_time + $fraction * ($time - $previous_time)}] \
                                 [expr {$rising ? 1 : -1}]]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# ==============================================================================
# Least squares
# ==============================================================================
# Normal equations on scaled columns, solved by elimination with partial
# pivoting. Each row holds one observation's regressors.

proc noise::least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {
        error "[llength $rows] observations cannot fix $size unknowns"
    }
    set scales [lrepeat $size 0.0]
    foreach row $rows {
        set index 0
        foreach value $row {
            lset scales $index [expr {max([lindex $scales $index], abs(double($value)))}]
            incr index
        }
    }
    if {0.0 in $scales} {
        error "an unknown has no observation"
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        lappend matrix [lrepeat $size 0.0]
    }
    set vector [lrepeat $size 0.0]
    foreach row $rows value $values {
        set scaled [lmap entry $row scale $scales {expr {double($entry) / $scale}}]
        for {set i 0} {$i < $size} {incr i} {
            set left [lindex $scaled $i]
            if {$left == 0.0} {
                continue
            }
            lset vector $i [expr {[lindex $vector $i] + $left * $value}]
            for {set j 0} {$j < $size} {incr j} {
                set right [lindex $scaled $j]
                if {$right != 0.0} {
                    lset matrix $i $j [expr {[lindex $matrix $i $j] + $left * $right}]
                }
            }
        }
    }

    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12} {
            error "the observations do not fix every unknown"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            if {$factor == 0.0} {
                continue
            }
            for {set j $k} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return [lmap value $result scale $scales {expr {$value / $scale}}]
}

# ==============================================================================
# Phase steps of the kicks
# ==============================================================================
# Each crossing is placed on a cycle count n (rising crossings on whole
# cycles, falling ones half a cycle later) and the run is fitted as
#
#     t = a_rise or a_fall + T n + c2 n^2 + c3 n^3 - sum of s_k over the kicks before t
#
# so that a slow drift of the frequency does not read as a step. Crossings
# within guard cycles after a kick's centre are left out, while the tank still
# rings from it. A positive step s_k is a phase advance of 2 pi s_k / T. The
# kick's phase is its centre's distance from the rising crossing before it,
# over the period, and fall is the phase of the falling crossing.

proc noise::cycle_counts {crossings} {
    set rising {}
    set falling {}
    foreach crossing $crossings {
        if {[llength $crossing] != 2} {
            error "crossing '$crossing' is not {time direction}"
        }
        lassign $crossing time direction
        numbers "crossing" $crossing
        if {$direction == 1} {
            lappend rising $time
        } elseif {$direction == -1} {
            lappend falling $time
        } else {
            error "crossing direction '$direction' is neither 1 nor -1"
        }
    }
    if {[llength $rising] < 4 || [llength $falling] < 4} {
        error "[llength $rising] rising and [llength $falling] falling crossings, too few cycles"
    }
    set spacings [lsort -real [lmap earlier [lrange $rising 0 end-1] later [lrange $rising 1 end] {
        expr {$later - $earlier}
    }]]
    set period [lindex $spacings [expr {[llength $spacings] / 2}]]
    foreach list [list $rising $falling] {
        foreach earlier [lrange $list 0 end-1] later [lrange $list 1 end] {
            set cycles [expr {($later - $earlier) / $period}]
            if {abs($cycles - 1.0) > 0.25} {
                error "crossings at [format %.4g $earlier] and [format %.4g $later] s are [format %.2f $cycles] periods apart, a cycle is missing"
            }
        }
    }

    # the falling crossing of cycle n lies between rising crossings n and n + 1
    set offset [expr {[lindex $falling 0] > [lindex $rising 0] ? 0.5 : -0.5}]
    set counts {}
    set index 0
    foreach time $rising {
        lappend counts [list $time 1 $index]
        incr index
    }
    set index 0
    foreach time $falling {
        lappend counts [list $time -1 [expr {$index + $offset}]]
        incr index
    }
    return [list $period [lsort -real -index 0 $counts]]
}

proc noise::phase_steps {crossings kicks width {guard {}}} {
    if {$guard eq {}} {
        set guard $noise::guard
    }
    numbers "kick times" $kicks
    if {[llength $kicks] == 0} {
        error "no kicks to measure"
    }
    foreach earlier [lrange $kicks 0 end-1] later [lrange $kicks 1 end] {
        if {$later <= $earlier} {
            error "kick times must rise, $later follows $earlier"
        }
    }
    lassign [cycle_counts $crossings] period counts
    set middle [expr {[lindex $counts end 2] / 2.0}]

    set rows {}
    set values {}
    set kept_after [lrepeat [llength $kicks] 0]
    foreach entry $counts {
        lassign $entry time direction count
        set row [list [expr {$direction == 1 ? 1.0 : 0.0}] [expr {$direction == 1 ? 0.0 : 1.0}]]
        for {set power 1} {$power <= $noise::drift_order} {incr power} {
            lappend row [expr {($count - $middle) ** $power}]
        }
        set skip 0
        set index 0
        foreach kick $kicks {
            if {$time > $kick - $width && $time < $kick + $guard * $period} {
                set skip 1
            }
            lappend row [expr {$time > $kick ? -1.0 : 0.0}]
            if {$time >= $kick + $guard * $period
                && ($index == [llength $kicks] - 1 || $time < [lindex $kicks [expr {$index + 1}]] - $width)} {
                lset kept_after $index [expr {[lindex $kept_after $index] + 1}]
            }
            incr index
        }
        if {!$skip} {
            lappend rows $row
            lappend values $time
        }
    }
    set index 0
    foreach kick $kicks kept $kept_after {
        if {$kept < 2} {
            error "kick [incr index] at [format %.4g $kick] s is followed by $kept usable crossings, too few"
        }
        incr index
    }
    set solution [least_squares $rows $values]
    set order $noise::drift_order
    lassign $solution a_rise a_fall fitted
    set drift [lrange $solution 2 [expr {$order + 1}]]
    set steps [lrange $solution [expr {$order + 2}] end]
    set residual 0.0
    foreach row $rows value $values {
        set model 0.0
        foreach entry $row coefficient $solution {
            set model [expr {$model + $entry * $coefficient}]
        }
        set residual [expr {$residual + ($value - $model) ** 2}]
    }
    set residual [expr {sqrt($residual / [llength $rows])}]

    # phase of each kick from the rising crossing before it
    set phases {}
    set shifts {}
    set index 0
    foreach kick $kicks step $steps {
        set before [expr {[tcl::mathop::+ 0.0 {*}[lrange $steps 0 [expr {$index - 1}]]]}]
        set count [expr {floor(($kick - $a_rise + $before) / $fitted + $middle)}]
        for {set pass 0} {$pass < 3} {incr pass} {
            set n [expr {$count - $middle}]
            set crossing [expr {$a_rise - $before + [polynomial $drift $n]}]
            set local [expr {[polynomial $drift [expr {$n + 1}]] - [polynomial $drift $n]}]
            if {$kick < $crossing} {
                set count [expr {$count - 1}]
            } elseif {$kick >= $crossing + $local} {
                set count [expr {$count + 1}]
            } else {
                break
            }
        }
        set phase [expr {2.0 * acos(-1) * ($kick - $crossing) / $local}]
        if {$phase < 0.0 || $phase >= 2.0 * acos(-1)} {
            error "kick at [format %.4g $kick] s could not be placed in its cycle"
        }
        lappend phases $phase
        lappend shifts [expr {2.0 * acos(-1) * $step / $local}]
        incr index
    }
    set fall [expr {fmod(($a_fall - $a_rise) / $fitted + 0.5, 1.0)}]
    if {$fall < 0} {
        set fall [expr {$fall + 1.0}]
    }
    return [dict create period $fitted phases $phases shifts $shifts steps $steps residual $residual \
                fall [expr {2.0 * acos(-1) * $fall}]]
}

# Sum of c_k n^k for k from 1, with coefficients c_1 c_2 ...
proc noise::polynomial {coefficients n} {
    set sum 0.0
    set power 1
    foreach coefficient $coefficients {
        set sum [expr {$sum + $coefficient * $n ** $power}]
        incr power
    }
    return $sum
}

# ==============================================================================
# ISF figures
# ==============================================================================
# The ISF is the phase shift per unit of injected charge, in rad/C, at each
# kick's phase. Its rms and mean over the cycle come from the trapezoidal rule
# on the phases sorted around the circle, so uneven spacing weighs right.

proc noise::sorted_samples {phases values} {
    numbers "ISF phases" $phases
    numbers "ISF values" $values [llength $phases]
    if {[llength $phases] < 3} {
        error "an ISF needs three phases or more, not [llength $phases]"
    }
    set pairs [lsort -real -index 0 [lmap phase $phases value $values {list $phase $value}]]
    foreach pair $pairs {
        if {[lindex $pair 0] < 0.0 || [lindex $pair 0] >= 2.0 * acos(-1)} {
            error "ISF phase [lindex $pair 0] lies outside 0 to 2 pi"
        }
    }
    foreach earlier [lrange $pairs 0 end-1] later [lrange $pairs 1 end] {
        if {[lindex $later 0] == [lindex $earlier 0]} {
            error "two ISF samples share the phase [lindex $later 0]"
        }
    }
    return $pairs
}

proc noise::cycle_mean {phases values} {
    set pairs [sorted_samples $phases $values]
    set area 0.0
    set count [llength $pairs]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $pairs $index] phase value
        lassign [lindex $pairs [expr {($index + 1) % $count}]] next_phase next_value
        if {$index == $count - 1} {
            set next_phase [expr {$next_phase + 2.0 * acos(-1)}]
        }
        set area [expr {$area + 0.5 * ($value + $next_value) * ($next_phase - $phase)}]
    }
    return [expr {$area / (2.0 * acos(-1))}]
}

proc noise::isf_figures {phases values} {
    numbers "ISF values" $values [llength $phases]
    set squares [lmap value $values {expr {$value * $value}}]
    return [dict create rms [expr {sqrt([cycle_mean $phases $squares])}] dc [cycle_mean $phases $values]]
}

# ==============================================================================
# Edge slopes
# ==============================================================================
# Slope magnitudes, in V/s, of the segments that cross level in either
# direction, in time order.
proc noise::crossing_slopes {times values level} {
    numbers "edge times" $times
    numbers "edge values" $values [llength $times]
    set slopes {}
    foreach time [lrange $times 0 end-1] value [lrange $values 0 end-1] \
            next_time [lrange $times 1 end] next_value [lrange $values 1 end] {
        if {($value - $level) * ($next_value - $level) < 0 && $next_time > $time} {
            lappend slopes [expr {abs($next_value - $value) / ($next_time - $time)}]
        }
    }
    return $slopes
}

# Median slope magnitude, in V/s, of the segments that cross level in either
# direction.

proc noise::edge_slope {times values level} {
    set slopes [crossing_slopes $times $values $level]
    if {[llength $slopes] < 2} {
        error "[llength $slopes] edges cross [format %.3g $level] V, at least 2 needed"
    }
    set slopes [lsort -real $slopes]
    return [lindex $slopes [expr {[llength $slopes] / 2}]]
}

# rms jitter of a chain of stages, each {noise slope} with noise in V rms
proc noise::chain_jitter {stages} {
    set sum 0.0
    foreach stage $stages {
        if {[llength $stage] != 2} {
            error "stage '$stage' is not {noise slope}"
        }
        lassign [numbers "stage" $stage] noise slope
        if {$noise < 0 || $slope <= 0} {
            error "stage '$stage' needs a noise of 0 or more and a positive slope"
        }
        set sum [expr {$sum + ($noise / $slope) ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# ==============================================================================
# Spectra
# ==============================================================================

# Density at f, linear in log f between the points of a rising grid.
proc noise::density_at {frequencies densities f} {
    numbers "frequencies" $frequencies
    numbers "densities" $densities [llength $frequencies]
    if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
        error "[format %.4g $f] Hz lies outside the sweep"
    }
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] \
            low_value [lrange $densities 0 end-1] high_value [lrange $densities 1 end] {
        if {$high <= $low} {
            error "sweep frequencies do not rise"
        }
        if {$f <= $high} {
            set fraction [expr {log($f / $low) / log($high / $low)}]
            return [expr {$low_value + $fraction * ($high_value - $low_value)}]
        }
    }
}

# A 1/f coefficient (A^2) from the excess of the density at low over that at
# high, where the flicker has died out. A density that does not rise towards
# low frequencies gives none.
proc noise::flicker_coefficient {frequencies densities low high} {
    set excess [expr {[density_at $frequencies $densities $low] - [density_at $frequencies $densities $high]}]
    return [expr {max($excess, 0.0) * $low}]
}

# An ngspice noise spectrum file (frequency, onoise_spectrum in V/sqrt(Hz))
# as {frequencies densities} with densities squared.
proc noise::read_spectrum {path} {
    set table [edges::read_table $path]
    foreach key {frequency onoise_spectrum} {
        if {![dict exists $table $key]} {
            error "[file tail $path] has no $key column"
        }
    }
    set densities [lmap value [dict get $table onoise_spectrum] {
        if {$value < 0} {
            error "[file tail $path] holds a negative noise density"
        }
        expr {$value * $value}
    }]
    return [list [dict get $table frequency] $densities]
}

# ==============================================================================
# Operating point
# ==============================================================================
# The band, tail code and rp_sel at the first locked row of a model trace
# (columns as model::write_trace writes them).

proc noise::lock_state {path} {
    if {![file readable $path]} {
        error "model trace $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set columns [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name {band tail rp_sel lock} {
        if {$name ni $columns} {
            error "model trace [file tail $path] has no $name column"
        }
    }
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "model trace [file tail $path] holds a row of [llength $values] fields"
        }
        set row [dict create]
        foreach name $columns value $values {
            dict set row $name $value
        }
        if {[dict get $row lock] eq "1"} {
            set state [dict create]
            foreach name {band tail rp_sel} {
                set value [dict get $row $name]
                if {![string is integer -strict $value] || $value < 0} {
                    error "model trace [file tail $path] locks with $name '$value'"
                }
                dict set state $name $value
            }
            return $state
        }
    }
    error "model trace [file tail $path] never locks"
}

# ==============================================================================
# Kick run
# ==============================================================================
# One transient of the clock core at the lock point with kick_count Gaussian
# charge kicks from a bench source across the tank. The kicks are
# kick_spacing cycles plus a golden-ratio fraction of a cycle apart. The
# period is only the fit's, about 1 % off the transistor core at its own tail
# code, and a step of 1/kick_count of a cycle would then cover as little as
# half the cycle, while the golden step still spreads the kicks over all of
# it. The kicks are smooth, with no corners, because a pulse's breakpoints
# reset the time step and the integration's own phase error then reads as a
# step of about a fifth of the kick's.

proc noise::kick_times {period} {
    variable kick_count
    variable kick_spacing
    variable kick_start
    set step [expr {$kick_spacing + (3.0 - sqrt(5.0)) / 2.0}]
    set times {}
    for {set index 0} {$index < $kick_count} {incr index} {
        lappend times [expr {$kick_start + $index * $step * $period}]
    }
    return $times
}

proc noise::kick_source {name plus minus times charge} {
    variable kick_edge
    set amplitude [expr {$charge / ($kick_edge * sqrt(acos(-1)))}]
    set terms [lmap time $times {format "exp(-((time-%.6e)/%.3e)^2)" $time $kick_edge}]
    return "$name $plus $minus i = [format %.6e $amplitude]*(\n+ [join $terms " +\n+ "])"
}

# Nodes of the feedback divider, CML latch output first, on the way to fb.
proc noise::divider_nodes {} {
    return {ip bf clk2g d1 d2 d3 d4 fb_a fb_b fb}
}

proc noise::isf_deck {settings name point times stop} {
    variable tank_charge
    variable kick_step
    dict with point {}
    set saved [list v(tank_p) v(tank_n) v(xcore.xfbdiv.im)]
    foreach node [divider_nodes] {
        lappend saved [expr {$node eq "fb" ? "v(fb)" : "v(xcore.xfbdiv.$node)"}]
    }
    return [join [list [spice::preamble $settings "clock core ISF kicks"] [oscillator::supplies] "
xbias  i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias
xcore  vz vp [oscillator::code_nets $band 4] [oscillator::code_nets $tail 4] ctl_lo ctl_lo
+      i_tail i_cmp_vco v_swing v_var i_cml_q i_cml_fb v_clk
+      tank_p tank_n swing_ok fb tap clk0 clk90 clk180 clk270 vdd 0 clock_core
vvz    vz  0  [format %.4f $vz]
vvp    vp  0  [format %.4f $vp]
xld_cp  i_cp     i_cp     0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_cmp i_cmp_lf i_cmp_lf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl_fb    fb       0 30f
cl_swing swing_ok 0 5f

* kicks across the tank
[kick_source bkick tank_n tank_p $times $tank_charge]

.ic v(tank_p)=[expr {$oscillator::tank_cm + 0.05}] v(tank_n)=[expr {$oscillator::tank_cm - 0.05}] [oscillator::initial_conditions xcore.xvco.]
.save [join $saved]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $kick_step [format %.6e $stop] 0 $kick_step
wrdata $name.txt [join $saved]
echo ${name}_done
.endc
.end"] "\n"]
}

# Returns the ISF at the kicks (phases and values in rad/C), the phase of the
# tank's falling crossing, the tank voltages one period before each kick, the
# tank's mean level, and the divider's edge slopes.
proc noise::isf_run {settings point} {
    variable kick_count
    variable kick_spacing
    variable kick_start
    variable kick_edge
    variable tank_charge
    set name noise_isf
    set period [expr {1.0 / [dict get $point frequency]}]
    set times [kick_times $period]
    set stop [expr {[lindex $times end] + $kick_spacing * $period}]
    spice::run $settings $name [isf_deck $settings $name $point $times $stop]
    set table [edges::read_table [file join [dict get $settings dir] $name.txt]]
    set clock [dict get $table time]
    set tank_p [dict get $table v(tank_p)]
    set tank_n [dict get $table v(tank_n)]
    set difference [lmap p $tank_p n $tank_n {expr {$p - $n}}]

    set from [expr {$kick_start - 1.5e-9}]
    set crossings [lmap crossing [crossings $clock $difference] {
        expr {[lindex $crossing 0] >= $from ? $crossing : [continue]}
    }]
    set steps [phase_steps $crossings $times [expr {2.0 * $kick_edge}]]
    set fitted [dict get $steps period]
    set values [lmap shift [dict get $steps shifts] {expr {$shift / $tank_charge}}]

    set points {}
    foreach time $times {
        set before [expr {$time - $fitted}]
        lappend points [list [sample $clock $tank_p $before] [sample $clock $tank_n $before]]
    }
    set level [edges::time_mean $clock [lmap p $tank_p n $tank_n {expr {($p + $n) / 2.0}}] \
                   [expr {$kick_start - 2.0e-9}] $kick_start]

    set vdd [dict get $settings vdd]
    set slopes [dict create]
    foreach node [divider_nodes] {
        if {$node eq "ip"} {
            set values_node [lmap p [dict get $table v(xcore.xfbdiv.ip)] n [dict get $table v(xcore.xfbdiv.im)] {
                expr {$p - $n}
            }]
            set threshold 0.0
        } elseif {$node eq "bf"} {
            set values_node [dict get $table v(xcore.xfbdiv.bf)]
            set threshold [edges::time_mean $clock $values_node $kick_start [lindex $clock end]]
        } else {
            set values_node [dict get $table [expr {$node eq "fb" ? "v(fb)" : "v(xcore.xfbdiv.$node)"}]]
            set threshold [expr {$vdd / 2.0}]
        }
        dict set slopes $node [edge_slope $clock $values_node $threshold]
    }
    return [dict create phases [dict get $steps phases] values $values fall [dict get $steps fall] \
                points $points level $level period $fitted residual [dict get $steps residual] slopes $slopes]
}

# Value of a sampled waveform at a time, linear between points.
proc noise::sample {times values time} {
    set index [lsearch -real -sorted -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "[format %.4g $time] s lies outside the waveform"
    }
    set left [lindex $times $index]
    set right [lindex $times [expr {$index + 1}]]
    set fraction [expr {($time - $left) / ($right - $left)}]
    return [expr {[lindex $values $index] + $fraction * ([lindex $values [expr {$index + 1}]] - [lindex $values $index])}]
}

# ==============================================================================
# Oscillator noise at the cycle's bias points
# ==============================================================================
# The clock core at the lock point with tank_p and tank_n held by sources at
# the voltages of a point of the cycle. The noise current that the circuit
# drives into the held nodes is read as (i_p - i_n)/2, the differential
# current that a kick across the tank stands for, and as i_p + i_n, the
# common part through which the tail's current reaches the pair. Nodes
# AC-coupled to the tank (varactor gates, bank plates, divider inputs) sit at
# their DC bias in these points, not at their swing. The coil carries a large
# DC current between the held ends, which changes nothing in its noise.
# The same deck gives the varactor gates' noise (v_var through the follower
# and filter, and the gate resistors) as the Kz and Kp weighted mean of the
# four gates, v_var itself, and the divider's node capacitances, all with the
# tank held at its mean level.

proc noise::oscillator_deck {settings name point bias_points level weights} {
    variable grid_start
    variable grid_stop
    variable grid_points
    variable probe_frequency
    variable clock_offset
    dict with point {}
    lassign $weights weight_z weight_p
    set lines [list [spice::preamble $settings "clock core noise at the cycle's bias points"] [oscillator::supplies] "
xbias  i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias
xcore  vz vp [oscillator::code_nets $band 4] [oscillator::code_nets $tail 4] ctl_lo ctl_lo
+      i_tail i_cmp_vco v_swing v_var i_cml_q i_cml_fb v_clk
+      tank_p tank_n swing_ok fb tap clk0 clk90 clk180 clk270 vdd 0 clock_core
vvz    vz  0  [format %.4f $vz]
vvp    vp  0  [format %.4f $vp]
xld_cp  i_cp     i_cp     0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_cmp i_cmp_lf i_cmp_lf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl_fb    fb       0 30f
cl_swing swing_ok 0 5f
cw_v_var v_var    0 35f

* held tank and its currents as voltages
vhold_p  tank_p  0  [format %.4f $level] ac 0
vhold_n  tank_n  0  [format %.4f $level]
hdiff_p  diff_mid  0         vhold_p  0.5
hdiff_n  diff      diff_mid  vhold_n  -0.5
hsum_p   sum_mid   0         vhold_p  1
hsum_n   sum       sum_mid   vhold_n  1

* varactor gates weighted by their branch gains
egate_zp gate_1  0       xcore.xvco.zg_p  0  [format %.6f $weight_z]
egate_zn gate_2  gate_1  xcore.xvco.zg_n  0  [format %.6f $weight_z]
egate_pp gate_3  gate_2  xcore.xvco.pg_p  0  [format %.6f $weight_p]
egate_pn gate    gate_3  xcore.xvco.pg_n  0  [format %.6f $weight_p]

* capacitance probes on the divider's nodes, and its clock inputs' offsets
[join [lmap node [capacitance_nodes] {format "iprobe_%-6s 0  %-18s dc 0 ac 0" $node [node_name $node]}] "\n"]
iclock_p 0  xcore.xfbdiv.ck_p  dc 0
iclock_n xcore.xfbdiv.ck_n  0  dc 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"]

    # each noise run leaves a spectrum plot and a totals plot
    set run 0
    set index 0
    foreach pair $bias_points {
        lassign $pair p n
        incr run
        lappend lines "alter vhold_p dc = [format %.4f $p]" "alter vhold_n dc = [format %.4f $n]" \
                      "noise v(diff) vhold_p dec 5 $grid_start $grid_stop" \
                      "setplot noise[expr {2 * $run - 1}]" "wrdata ${name}_bias$index.txt onoise_spectrum"
        incr index
    }
    lappend lines "alter vhold_p dc = [format %.4f $level]" "alter vhold_n dc = [format %.4f $level]"
    foreach output {sum gate v_var} {
        incr run
        lappend lines "noise v($output) vhold_p dec $grid_points $grid_start $grid_stop" \
                      "setplot noise[expr {2 * $run - 1}]" "wrdata ${name}_$output.txt onoise_spectrum"
    }
    lappend lines "alter iclock_p dc = $clock_offset" "alter iclock_n dc = $clock_offset"
    foreach group [capacitance_groups] {
        lappend lines {*}[lmap node $group {string cat "alter iprobe_$node acmag = 1"}] \
                      "ac lin 1 $probe_frequency $probe_frequency"
        foreach node $group {
            lappend lines {*}[capacitance_reading [node_name $node] $node]
        }
        lappend lines {*}[lmap node $group {string cat "alter iprobe_$node acmag = 0"}]
    }
    lappend lines "echo ${name}_done" ".endc" ".end"
    return [join $lines "\n"]
}

proc noise::oscillator_run {settings point isf} {
    variable flicker_high
    variable flicker_low
    set name noise_tank
    set folder [dict get $settings dir]

    # every other kick is a bias point
    set bias_points {}
    set bias_phases {}
    set bias_values {}
    foreach pair [dict get $isf points] phase [dict get $isf phases] value [dict get $isf values] \
            index [lsearch -all [dict get $isf phases] *] {
        if {$index % 2 == 0} {
            lappend bias_points $pair
            lappend bias_phases $phase
            lappend bias_values $value
        }
    }
    set kz [expr {abs([dict get $point kz])}]
    set kp [expr {abs([dict get $point kp])}]
    set weights [list [expr {$kz / (2.0 * ($kz + $kp))}] [expr {$kp / (2.0 * ($kz + $kp))}]]
    set log [spice::run $settings $name [oscillator_deck $settings $name $point $bias_points \
                                             [dict get $isf level] $weights]]

    set carrier [expr {1.0 / [dict get $isf period]}]
    set white {}
    set flicker {}
    for {set index 0} {$index < [llength $bias_points]} {incr index} {
        lassign [read_spectrum [file join $folder ${name}_bias$index.txt]] frequencies densities
        lappend white [density_at $frequencies $densities $carrier]
        lappend flicker [flicker_coefficient $frequencies $densities $flicker_low $flicker_high]
    }
    set result [dict create bias_phase $bias_phases bias_isf $bias_values bias_white $white bias_flicker $flicker]
    lassign [read_spectrum [file join $folder ${name}_sum.txt]] frequencies densities
    dict set result tail_white [density_at $frequencies $densities [expr {2.0 * $carrier}]]
    dict set result tail_spectrum [list $frequencies $densities]
    foreach output {gate v_var} {
        dict set result ${output}_spectrum [read_spectrum [file join $folder ${name}_$output.txt]]
    }
    dict set result divider_capacitance [capacitances $log]
    return $result
}

# ==============================================================================
# Pump and filter noise
# ==============================================================================
# The bias, the pump and the filter as in blocks::pump_deck, with vz held at
# the lock level and vp held at vcm by plain sources, so that the noise
# current into each held node is read through its source. With both switch
# pairs on (UP and DN together, as in the PFD's overlap) the pumps' own noise
# flows into vz and vp. With both idle, the current into vp is that of Rp and
# the string's switches, and vcm carries its divider's and the proportional
# pump's dumped noise. The PFD's receiver in ref_buffer rides along, loaded by
# the pfd and its wire and driven by a 100 ps edge through a kit driver, for
# the slope of ref_buf over a rising and a falling edge and its capacitance.
# The pfd then fires up on that edge and dn on a later fb edge, into a second
# pump as its load, which runs from a copy of the first pump's bias current
# and is held at the lock levels, so that its noise stays out of the spectra.
# Each node on the way from ref_buf to up and from fb to dn gives its kT/C
# and the slope of its first edge.

proc noise::pump_deck {settings name point} {
    variable grid_start
    variable grid_points
    variable probe_frequency
    set vdd [dict get $settings vdd]
    set lines [blocks::common $settings "pump and filter noise" {up upb dn dnb} \
                   {i_tail i_cml_q i_cml_fb i_cmp_vco}]
    set control [lsearch -exact $lines .control]
    set lines [linsert $lines $control "
vcp_sense i_cp i_cp_pump 0
xpump    up upb dn dnb i_cp_pump [blocks::code_nets 4 3] vz vp vcm vdd 0 charge_pump
xfilter  vz vp vcm [blocks::code_nets [dict get $point rp_sel] 3] ctl_lo i_cmp_lf vz_low vz_high vdd 0 loop_filter
cw_vcm   vcm  0  15f
vvz      vz   0    [format %.4f [dict get $point vz]] ac 0
vvp      vp   vcm  0
hz       z_current  0  vvz  1
hp       p_current  0  vvp  1
"]
    set lines [linsert $lines [lsearch -exact $lines .control] "
* reference receiver, edge from a kit driver
vedge    edge_src 0  pulse(0 {vdd} 0.2n 100p 100p 0.7n 2n)
xdrv_e   edge_src 0 0 vdrv vdrv ref_in sky130_fd_sc_hd__buf_2
xref     ref_in   ref_buf  ref_half  vdd 0 ref_buffer
vfb_edge fb_src   0  pulse(0 {vdd} 0.9n 100p 100p 0.5n 2n)
xdrv_f   fb_src   0 0 vdrv vdrv fb_in sky130_fd_sc_hd__buf_2
xpfd     ref_buf  fb_in    ctl_hi    pfd_up pfd_upb pfd_dn pfd_dnb late vdd 0 pfd
cw_ref   ref_buf  0  8f
cw_fb    fb_in    0  8f
iprobe   0  ref_buf  dc 0 ac 0

* the pfd's load, a pump on a copy of the bias current
fload_cp vdd      i_cp_load  vcp_sense  1
xload    pfd_up pfd_upb pfd_dn pfd_dnb i_cp_load [blocks::code_nets 4 3] vz_load vp_load vp_load vdd 0 charge_pump
vz_load  vz_load  0  [format %.4f [dict get $point vz]]
vp_load  vp_load  0  [format %.4f [expr {$vdd / 2.0}]]
[join [lmap node [pfd_nodes] {format "iprobe_%-9s 0  %-14s dc 0 ac 0" $node [pfd_node_name $node]}] "\n"]
"]
    set run 0
    foreach {state levels outputs} [list both [list $vdd 0 $vdd 0] {z_current p_current} \
                                         idle [list 0 $vdd 0 $vdd] {z_current p_current vcm}] {
        foreach source {vup vupb vdn vdnb} level $levels {
            lappend lines "alter $source dc = $level"
        }
        foreach output $outputs {
            incr run
            lappend lines "noise v($output) vvz dec $grid_points $grid_start 1e8" \
                          "setplot noise[expr {2 * $run - 1}]" "wrdata ${name}_${state}_$output.txt onoise_spectrum"
        }
    }
    lappend lines "alter iprobe acmag = 1" "ac lin 1 $probe_frequency $probe_frequency" \
                  {*}[capacitance_reading ref_buf ref_buf] "alter iprobe acmag = 0"

    # pfd nodes one at a time, since neighbouring stages couple through Cgd
    foreach node [pfd_nodes] {
        lappend lines "alter iprobe_$node acmag = 1" "ac lin 1 $probe_frequency $probe_frequency" \
                      {*}[capacitance_reading [pfd_node_name $node] $node] "alter iprobe_$node acmag = 0"
    }
    set saved [concat v(ref_buf) [lmap node [pfd_nodes] {string cat v( [pfd_node_name $node] )}]]
    lappend lines "tran 2p 1.8n" "wrdata ${name}_edge.txt [join $saved]"
    return [join [concat $lines [blocks::closing $name]] "\n"]
}

# The pfd's nodes from ref_buf to up, then from fb to dn, each chain in the
# order its edge passes.
proc noise::pfd_chains {} {
    return {reference {ref_n ref_clk up_hold up_pass up} feedback {fb_n fb_clk dn_hold dn_pass dn}}
}

proc noise::pfd_nodes {} {
    return [concat {*}[dict values [pfd_chains]]]
}

proc noise::pfd_node_name {node} {
    return [expr {$node in {up dn} ? "pfd_$node" : "xpfd.$node"}]
}

# Slope magnitude, in V/s, of the first segment that crosses level.
proc noise::first_slope {times values level} {
    set slopes [crossing_slopes $times $values $level]
    if {$slopes eq {}} {
        error "no edge crosses [format %.3g $level] V"
    }
    return [lindex $slopes 0]
}

# Stages {noise slope} of one pfd chain from the edge run's table and the
# probed capacitances.
proc noise::pfd_stages {settings chain table capacitances} {
    set level [expr {[dict get $settings vdd] / 2.0}]
    set stages {}
    foreach node [dict get [pfd_chains] $chain] {
        set column v([pfd_node_name $node])
        if {![dict exists $capacitances $node]} {
            error "no capacitance of pfd node $node"
        }
        if {![dict exists $table $column]} {
            error "the edge run holds no $column"
        }
        lappend stages [list [thermal_noise $settings [dict get $capacitances $node]] \
                            [first_slope [dict get $table time] [dict get $table $column] $level]]
    }
    return $stages
}

# Returns the spectra under the budget's names, and the receiver's edge
# jitter under edge_reference.
proc noise::pump_run {settings point} {
    set name noise_pump
    set log [spice::run $settings $name [pump_deck $settings $name $point]]
    set folder [dict get $settings dir]
    set result [dict create]
    foreach {state output key} {both z_current pump_integral_on idle z_current pump_integral_idle
                                both p_current pump_proportional_on idle p_current pump_proportional_idle
                                idle vcm vcm_voltage} {
        dict set result $key [read_spectrum [file join $folder ${name}_${state}_$output.txt]]
    }
    set table [edges::read_table [file join $folder ${name}_edge.txt]]
    set slope [edge_slope [dict get $table time] [dict get $table v(ref_buf)] [expr {[dict get $settings vdd] / 2.0}]]
    set capacitances [capacitances $log]
    if {![dict exists $capacitances ref_buf]} {
        error "the pump run gave no capacitance of ref_buf"
    }
    set noise [thermal_noise $settings [dict get $capacitances ref_buf]]
    dict set result edge_reference [chain_jitter [concat [list [list $noise $slope]] \
                                                      [pfd_stages $settings reference $table $capacitances]]]
    dict set result pfd_feedback [pfd_stages $settings feedback $table $capacitances]
    return $result
}

# ==============================================================================
# Node capacitances and their thermal noise
# ==============================================================================
# A switching node spends its time at a rail, where its noise is kT/C. The
# .noise of a node held at its threshold reads the stage's gain times that,
# so the divider and receiver nodes take kT/C with C from a 1 A AC probe at
# probe_frequency, high enough that the stages' gain has fallen away. The
# CML latches' clocks are AC-coupled, so at DC both latches sit balanced and
# the regenerating pair read as -40 fF on ip (ff). clock_offset is therefore
# driven into the clock inputs' bias resistors for the probes (0.85 V
# apart at ff), which leaves the master latch tracking and ip and im driven.

proc noise::capacitance_nodes {} {
    return [concat {*}[capacitance_groups]]
}

# Nodes probed together in one AC run, three stages apart or more, so that
# the Miller coupling of one stage to the next does not enter the figures.
# Probed one at a time they differed by 11 % at most (tt).
proc noise::capacitance_groups {} {
    return {{ip d1 d4 fb} {im clk2g d3 fb_b} {bf d2 fb_a}}
}

proc noise::node_name {node} {
    return [expr {$node eq "fb" ? "fb" : "xcore.xfbdiv.$node"}]
}

# Control lines that read a probed node's capacitance after an AC run at
# probe_frequency and echo it under label, as capacitances reads it.
proc noise::capacitance_reading {net label} {
    variable probe_frequency
    return [list "let node_capacitance = imag(1/v($net))/(2*pi*$probe_frequency)" \
                 "echo node_capacitance $label \$&node_capacitance"]
}

proc noise::capacitances {log} {
    set result [dict create]
    foreach {line node value} [regexp -all -inline -line {^node_capacitance\s+(\S+)\s+(\S+)\s*$} $log] {
        if {![string is double -strict $value] || $value <= 0} {
            error "node $node has a capacitance of '$value'"
        }
        dict set result $node $value
    }
    return $result
}

proc noise::thermal_noise {settings capacitance} {
    set kelvin [expr {[dict get $settings temp] + 273.15}]
    return [expr {sqrt(1.380649e-23 * $kelvin / $capacitance)}]
}

# Stages {noise slope} of the feedback divider on the way to fb. The CML
# latch's differential output takes the noise of both sides.
proc noise::divider_stages {settings capacitances slopes} {
    set stages {}
    foreach node [divider_nodes] {
        foreach needed [expr {$node eq "ip" ? {ip im} : [list $node]}] {
            if {![dict exists $capacitances $needed]} {
                error "no capacitance of divider node $needed"
            }
        }
        if {$node eq "ip"} {
            set noise [expr {hypot([thermal_noise $settings [dict get $capacitances ip]],
                                   [thermal_noise $settings [dict get $capacitances im]])}]
        } else {
            set noise [thermal_noise $settings [dict get $capacitances $node]]
        }
        lappend stages [list $noise [dict get $slopes $node]]
    }
    return $stages
}

# ==============================================================================
# Budget input
# ==============================================================================
# One 'name value ...' line a quantity, as model/noise_budget.py reads it.
# Spectra are resampled onto one grid of the offsets, in A^2/Hz or V^2/Hz.

proc noise::input_text {entries} {
    set lines [list "# meiro-quad noise budget input"]
    dict for {name values} $entries {
        if {$name eq "corner"} {
            lappend lines [format "%-24s %s" $name $values]
            continue
        }
        if {[llength $values] == 0} {
            error "budget input $name is empty"
        }
        numbers "budget input $name" $values
        lappend lines [format "%-24s %s" $name [join [lmap value $values {format %.6e $value}] " "]]
    }
    return "[join $lines "\n"]\n"
}

proc noise::offset_grid {} {
    variable grid_start
    variable grid_points
    set grid {}
    for {set index 0} {$index <= 4 * $grid_points} {incr index} {
        lappend grid [expr {$grid_start * 10 ** (double($index) / $grid_points)}]
    }
    return $grid
}

proc noise::resample {spectrum grid} {
    lassign $spectrum frequencies densities
    return [lmap f $grid {density_at $frequencies $densities [expr {min(max($f, [lindex $frequencies 0]), [lindex $frequencies end])}]}]
}

# Lock point and loop parameters at 125 MHz from the model's figures: band,
# tail code and rp_sel as the model locked, vz where the fit puts that band on
# 4.0 GHz, the pumps' currents there and the branch gains of the fit.
proc noise::lock_point {params fit lock fref} {
    set ratio [dict get $params ratio]
    set target [expr {$ratio * $fref}]
    set band [dict get $lock band]
    set vz [tank::lock_vz $fit $band $target [dict get $params vz_th_low] [dict get $params vz_th_high]]
    set vcm [dict get $fit vcm]
    set rp_sel [dict get $lock rp_sel]
    if {$rp_sel >= [llength [dict get $params rp]]} {
        error "rp_sel $rp_sel has no measured Rp"
    }
    return [dict create band $band tail [dict get $lock tail] rp_sel $rp_sel vz $vz vp $vcm \
                frequency [tank::frequency $fit $band $vz] \
                kz [tank::gain_z $fit $band $vz] kp [tank::gain_p $fit $band $vz] \
                icp [expr {([loop::current_at [dict get $params i_up] $vz]
                            + [loop::current_at [dict get $params i_dn] $vz]) / 2.0}] \
                ip [expr {([dict get $params ip_up] + [dict get $params ip_dn]) / 2.0}] \
                rp [lindex [dict get $params rp] $rp_sel] cz [dict get $params cz] cp [dict get $params cp] \
                ratio $ratio period [expr {1.0 / $fref}] overlap [dict get $params overlap]]
}

# ==============================================================================
# Budget
# ==============================================================================
# Runs the kick run and the noise decks at the lock point, writes the input
# file and runs model/noise_budget.py on it. Returns the lines to print: the
# script's figures, the v_var and gate noise at 1 MHz, and the lock point.

proc noise::budget {settings point {reference_floor -150}} {
    variable root
    spice::start $settings [list noise_pump [pump_deck $settings noise_pump $point]]
    set isf [isf_run $settings $point]
    set tank [oscillator_run $settings $point $isf]
    set pumps [pump_run $settings $point]
    set edge_reference [dict get $pumps edge_reference]
    set pfd_feedback [dict get $pumps pfd_feedback]
    dict unset pumps edge_reference
    dict unset pumps pfd_feedback
    set stages [divider_stages $settings [dict get $tank divider_capacitance] [dict get $isf slopes]]
    set edge_feedback [chain_jitter [concat $stages $pfd_feedback]]

    set grid [offset_grid]
    set entries [dict create corner [dict get $settings corner]]
    foreach key {icp ip kz kp rp cz cp ratio period overlap} {
        dict set entries $key [dict get $point $key]
    }
    dict set entries grid $grid
    dict for {key spectrum} $pumps {
        dict set entries $key [resample $spectrum $grid]
    }
    dict set entries gate_voltage [resample [dict get $tank gate_spectrum] $grid]
    dict set entries tail_current [resample [dict get $tank tail_spectrum] $grid]
    dict set entries tail_white [dict get $tank tail_white]
    dict set entries isf_phase [dict get $isf phases]
    dict set entries isf_value [dict get $isf values]
    dict set entries isf_fall [dict get $isf fall]
    foreach key {bias_phase bias_isf bias_white bias_flicker} {
        dict set entries $key [dict get $tank $key]
    }
    dict set entries reference_floor $reference_floor
    dict set entries edge_reference $edge_reference
    dict set entries edge_feedback $edge_feedback

    set path [file join [dict get $settings dir] noise_budget_input.txt]
    set channel [open $path w]
    puts -nonewline $channel [input_text $entries]
    close $channel
    set table [file join [dict get $settings dir] noise_budget_plot.txt]
    if {[catch {exec python3 [file join $root model noise_budget.py] $path --plot $table 2>@1} output]} {
        error "noise_budget.py failed: $output"
    }

    set figures [isf_figures [dict get $isf phases] [dict get $isf values]]
    set lines [list [format "Noise budget at band %d, tail code %d, rp_sel %d, vz %.3f V" \
                         [dict get $point band] [dict get $point tail] [dict get $point rp_sel] [dict get $point vz]]]
    lappend lines {*}[split [string trim $output] "\n"]
    lappend lines [format "isf_rms_per_fc = %.4g" [expr {[dict get $figures rms] * 1e-15}]] \
                  [format "isf_dc_per_fc = %.4g" [expr {[dict get $figures dc] * 1e-15}]] \
                  [format "isf_residual_fs = %.4g" [expr {[dict get $isf residual] * 1e15}]]
    foreach {key label} {v_var_spectrum v_var_noise_nv gate_spectrum gate_noise_nv} {
        lassign [dict get $tank $key] frequencies densities
        lappend lines [format "%s = %.4g" $label [expr {sqrt([density_at $frequencies $densities 1e6]) * 1e9}]]
    }
    lappend lines [format "edge_jitter_fs = %.4g" [expr {hypot($edge_reference, $edge_feedback) * 1e15}]]
    return $lines
}
