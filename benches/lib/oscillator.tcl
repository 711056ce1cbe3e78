# ------------------------------------------------------------------------------
# oscillator.tcl    clock core runs, tank fit and tail threshold
# ------------------------------------------------------------------------------
# The clock core (oscillator, coil, both dividers, tank wires and spines) runs
# with the bias block and with vz and vp held by the bench. Every point of a
# list is one transient of one ngspice run: the band bits and the control
# voltages are altered between points, so the models load once.

source [file join [file dirname [file normalize [info script]]] tank.tcl]

namespace eval oscillator {
    namespace export supplies code_nets
    variable start 2.5e-9
    variable stop 5.8e-9
    variable step 5e-12
    variable tank_cm 0.7
    variable tail_code 8
    variable gates {zg_p zg_n pg_p pg_n}
    variable gate_start {}
    variable gate_offset 0.0
    variable gate_passes 3
    variable gate_window {3e-9 9e-9}

    # fast-settle run
    variable settle_release 250e-9
    variable settle_stop 290e-9
    variable settle_step 10e-12
    variable settle_window 10e-9

    # tail threshold run
    variable reset_release 6e-9
    variable swing_read {16e-9 20e-9}
}

# ==============================================================================
# Supplies and static controls
# ==============================================================================
# Static controls share one kit driver for each level: a DC level through one
# driver or through nineteen is the same level, and nineteen would add a
# quarter to the loop deck's run time. The drivers have a supply of their own,
# so that the block supply's power is the IP's alone.

proc oscillator::supplies {} {
    return {
vsup     vdd     0  {vdd}
vdrv     vdrv    0  {vdd}
vhi      hi_src  0  {vdd}
vlo      lo_src  0  0
xdrv_hi  hi_src  0 0 vdrv vdrv ctl_hi sky130_fd_sc_hd__buf_2
xdrv_lo  lo_src  0 0 vdrv vdrv ctl_lo sky130_fd_sc_hd__buf_2}
}

# Nets of a static code, LSB first.
proc oscillator::code_nets {code width} {
    set nets {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend nets [expr {($code >> $bit) & 1 ? "ctl_hi" : "ctl_lo"}]
    }
    return [join $nets " "]
}

# ==============================================================================
# Varactor gate start
# ==============================================================================
# The varactor gates are AC-coupled to the tank. When the oscillation starts,
# the tank's common mode steps and the coupling capacitors carry the step onto
# the gates. With var_settle high the fast-settle switches bring them back to
# v_var in about 200 ns, still 25 times a frequency run, so each frequency run
# starts the gates at v_var less the step and keeps var_settle low, as in
# lock. The step is found by two runs at one point, the second
# started from the first's estimate, with the filter node held at v_var while
# the operating point is found. Every later run reports how far its gates sit
# from v_var (gate_offset).

# Probed gate nets, none where the oscillator is a behavioural stand-in.
proc oscillator::probes {standins} {
    variable gates
    if {"vco" in $standins} {
        return {}
    }
    return [concat var_filt $gates]
}

proc oscillator::initial_conditions {prefix} {
    variable gate_start
    set lines {}
    dict for {node value} $gate_start {
        lappend lines "v($prefix$node)=[format %.4f $value]"
    }
    return [join $lines " "]
}

# Node and value pairs of a gate start under prefix, for a deck's .ic line.
proc oscillator::lock_conditions {prefix gates} {
    set pairs {}
    dict for {node value} $gates {
        lappend pairs $prefix$node $value
    }
    return $pairs
}

proc oscillator::settle_gates {settings point {standins {}} {options {}}} {
    variable gates
    variable gate_start
    variable gate_passes
    variable gate_window
    set gate_start {}
    if {[probes $standins] eq {}} {
        return {}
    }
    lassign $gate_window start stop
    if {![dict exists $options stop]} {
        dict set options stop $stop
    }
    dict set options tight 1
    for {set pass 1} {$pass <= $gate_passes} {incr pass} {
        set name gate_step$pass
        spice::run $settings $name [deck $settings $name [list $point] $standins $options]
        set table [edges::read_table [file join [dict get $settings dir] ${name}_0.txt]]
        set times [dict get $table time]
        if {$pass == 1} {
            set bias [lindex [dict get $table v(xcore.xvco.var_filt)] 0]
            set result [dict create var_filt $bias]
            foreach node $gates {
                dict set result $node $bias
            }
        }
        foreach node $gates {
            set mean [edges::time_mean $times [dict get $table v(xcore.xvco.$node)] $start $stop]
            dict set result $node [expr {[dict get $result $node] - ($mean - $bias)}]
        }
        set gate_start $result
    }
    return $result
}

# ==============================================================================
# Deck
# ==============================================================================
# Each band bit has its own kit driver, fed from a source that the run alters.
# Options: settle and reset give var_settle and det_reset as a source value
# (low when absent), stop and step replace the run's own, save adds vectors,
# tail_sources puts the tail bits on altered sources too, control replaces
# the per-point runs with lines of its own, and tight sets the tight
# tolerance, for runs that read the gates' held charge.

proc oscillator::deck {settings name points {standins {}} {options {}}} {
    variable stop
    variable step
    variable tank_cm
    variable tail_code
    set vdd [dict get $settings vdd]
    set vcm [expr {$vdd / 2.0}]
    set probed [join [lmap node [probes $standins] {string cat "v(xcore.xvco." $node ")"}]]
    set saved [concat [list v(tank_p) v(tank_n)] $probed [dict_value $options save {}]]

    set lines [list [spice::preamble $settings "clock core frequency runs" $standins] [supplies]]
    if {[dict_value $options tight 0]} {
        lappend lines [spice::tight]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vband$bit  band_src$bit 0 0" \
                      "xdrv_b$bit  band_src$bit 0 0 vdrv vdrv band$bit sky130_fd_sc_hd__buf_2"
    }
    if {[dict_value $options tail_sources 0]} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "vtail$bit  tail_src$bit 0 0" \
                          "xdrv_t$bit  tail_src$bit 0 0 vdrv vdrv tail$bit sky130_fd_sc_hd__buf_2"
        }
        set tail_nets "tail0 tail1 tail2 tail3"
    } else {
        set tail_nets [code_nets $tail_code 4]
    }
    set controls {}
    foreach {option net} {settle var_settle reset det_reset} {
        if {[dict exists $options $option]} {
            lappend lines "v$net  ${net}_src 0 [dict get $options $option]" \
                          "xdrv_$net  ${net}_src 0 0 vdrv vdrv $net sky130_fd_sc_hd__buf_2"
            lappend controls $net
        } else {
            lappend controls ctl_lo
        }
    }
    lassign $controls settle_net reset_net

    lappend lines "
xbias  i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias
xcore  vz vp band0 band1 band2 band3 $tail_nets $reset_net $settle_net
+      i_tail i_cmp_vco v_swing v_var i_cml_q i_cml_fb v_clk
+      tank_p tank_n swing_ok fb tap clk0 clk90 clk180 clk270 vdd 0 clock_core
vvz    vz  0  $vcm
vvp    vp  0  $vcm

* the pump's and the window comparator's bias inputs
xld_cp  i_cp     i_cp     0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_cmp i_cmp_lf i_cmp_lf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl_fb    fb       0 30f
cl_swing swing_ok 0 5f

.ic v(tank_p)=[expr {$tank_cm + 0.05}] v(tank_n)=[expr {$tank_cm - 0.05}] [initial_conditions xcore.xvco.]
.save [join $saved]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"
    if {[dict exists $options control]} {
        lappend lines [dict get $options control]
    } else {
        set index 0
        foreach point $points {
            lassign $point band vz vp
            for {set bit 0} {$bit < 4} {incr bit} {
                lappend lines "alter vband$bit dc = [expr {($band >> $bit) & 1 ? $vdd : 0}]"
            }
            lappend lines "alter vvz dc = $vz" "alter vvp dc = $vp" \
                          "tran [dict_value $options step $step] [dict_value $options stop $stop] 0 [dict_value $options step $step]" \
                          "wrdata ${name}_$index.txt [join $saved]" \
                          "destroy all"
            incr index
        }
    }
    lappend lines "echo ${name}_done" ".endc" ".end"
    return [join $lines "\n"]
}

proc oscillator::dict_value {options key default} {
    return [expr {[dict exists $options $key] ? [dict get $options $key] : $default}]
}

# ==============================================================================
# Frequency of a run
# ==============================================================================
# From the tank's differential rising zero crossings after the amplitude has
# settled. Too few cycles is an error, never a frequency. The run's largest
# distance of a gate's mean from v_var is kept in gate_offset.

proc oscillator::frequency {path} {
    variable start
    variable stop
    variable gates
    variable gate_offset
    set table [edges::read_table $path]
    foreach node [expr {[dict exists $table v(xcore.xvco.var_filt)] ? $gates : {}}] {
        set bias [lindex [dict get $table v(xcore.xvco.var_filt)] 0]
        set mean [edges::time_mean [dict get $table time] [dict get $table v(xcore.xvco.$node)] $start $stop]
        set gate_offset [expr {max($gate_offset, abs($mean - $bias))}]
    }
    set crossings [lmap time [tank_crossings $table] {
        expr {$time >= $start ? $time : [continue]}
    }]
    if {[llength $crossings] < 10} {
        error "$path holds [llength $crossings] cycles after [expr {$start * 1e9}] ns"
    }
    return [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

proc oscillator::tank_crossings {table} {
    set difference [lmap p [dict get $table v(tank_p)] n [dict get $table v(tank_n)] {expr {$p - $n}}]
    return [edges::rising [dict get $table time] $difference 0.0]
}

# Frequencies of a list of {band vz vp} points, in order. With parts above
# one, the points are dealt into that many decks that run side by side.
proc oscillator::frequencies {settings name points {standins {}} {parts 1}} {
    set places [deal [llength $points] $parts]
    set parts [expr {min($parts, [llength $points])}]
    set jobs {}
    for {set part 0} {$part < $parts} {incr part} {
        set dealt {}
        foreach point $points place $places {
            if {[lindex $place 0] == $part} {
                lappend dealt $point
            }
        }
        set deck_name [part_name $name $part $parts]
        lappend jobs $deck_name [deck $settings $deck_name $dealt $standins]
    }
    spice::start $settings [lrange $jobs 0 end-2]
    foreach {deck_name text} $jobs {
        spice::run $settings $deck_name $text
    }
    set folder [dict get $settings dir]
    return [lmap place $places {
        lassign $place part index
        frequency [file join $folder [part_name $name $part $parts]_$index.txt]
    }]
}

# Deck and place in it of each of count points dealt into parts decks, as
# {part index} in the points' order.
proc oscillator::deal {count parts} {
    if {![string is integer -strict $count] || $count < 1} {
        error "point count '$count' is not a positive integer"
    }
    if {![string is integer -strict $parts] || $parts < 1} {
        error "parts '$parts' is not a positive integer"
    }
    set parts [expr {min($parts, $count)}]
    set places {}
    for {set index 0} {$index < $count} {incr index} {
        lappend places [list [expr {$index % $parts}] [expr {$index / $parts}]]
    }
    return $places
}

proc oscillator::part_name {name part parts} {
    return [expr {$parts == 1 ? $name : "${name}_part$part"}]
}

# ==============================================================================
# Fast settle
# ==============================================================================
# One run from the oscillator's start, with the gates at their operating
# point and var_settle high until settle_release, at 10 ps steps (25 a cycle).
# The trapezoidal rule slows the oscillator by about 0.5 % at this step, the
# same on both sides of the release, so this run gives steps and drifts and
# never a frequency.

proc oscillator::settle_run {settings name point} {
    variable settle_release
    variable settle_stop
    variable settle_step
    variable settle_window
    variable gates
    variable gate_start
    set release [expr {$settle_release + 1e-9}]
    set options [dict create stop $settle_stop step $settle_step \
                     settle "pwl(0 {vdd} $settle_release {vdd} [expr {$settle_release + 100e-12}] 0)"]
    set kept $gate_start
    set gate_start {}
    set text [deck $settings $name [list $point] {} $options]
    set gate_start $kept
    spice::run $settings $name $text
    set table [edges::read_table [file join [dict get $settings dir] ${name}_0.txt]]
    set times [dict get $table time]

    set windows [window_frequencies [tank_crossings $table] 2e-9 $settle_release $settle_window]
    set settled [lindex $windows end 1]
    set after [window_frequencies [tank_crossings $table] $release $settle_stop $settle_window]
    set offset 0.0
    set from [expr {$settle_stop - $settle_window}]
    set bias [edges::time_mean $times [dict get $table v(xcore.xvco.var_filt)] $from $settle_stop]
    foreach node $gates {
        set mean [edges::time_mean $times [dict get $table v(xcore.xvco.$node)] $from $settle_stop]
        set offset [expr {max($offset, abs($mean - $bias))}]
    }
    return [dict create settle_time [settling_time $windows $settled 1e6] \
                step [expr {[lindex $after 0 1] - $settled}] \
                drift [expr {[lindex $after end 1] - [lindex $after 0 1]}] \
                amplitude_on [peak_difference $table [expr {$settle_release - $settle_window}] $settle_release] \
                amplitude_off [peak_difference $table $from $settle_stop] \
                gate_offset $offset windows $windows]
}

# Frequency in each whole window from start to stop, as {window_start f}.
proc oscillator::window_frequencies {crossings start stop window} {
    if {$window <= 0 || $stop - $start < $window} {
        error "no whole window of [expr {$window * 1e9}] ns between [expr {$start * 1e9}] and [expr {$stop * 1e9}] ns"
    }
    set result {}
    for {set from $start} {$from + $window <= $stop * (1 + 1e-12)} {set from [expr {$from + $window}]} {
        set to [expr {$from + $window}]
        set inside [lmap time $crossings {expr {$time >= $from && $time < $to ? $time : [continue]}}]
        if {[llength $inside] < 3} {
            error "window at [format %.1f [expr {$from * 1e9}]] ns holds [llength $inside] crossings"
        }
        lappend result [list $from [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]]
    }
    return $result
}

# Start of the first window from which every window stays within tolerance of
# final. A last window outside the tolerance means the run never settled.
proc oscillator::settling_time {windows final tolerance} {
    if {$windows eq {}} {
        error "no windows to judge settling"
    }
    set settled {}
    foreach window $windows {
        lassign $window from frequency
        if {abs($frequency - $final) > $tolerance} {
            set settled {}
        } elseif {$settled eq {}} {
            set settled $from
        }
    }
    if {$settled eq {}} {
        error "the last window is [format %.2f [expr {($frequency - $final) / 1e6}]] MHz from the final frequency"
    }
    return $settled
}

# Largest |tank_p - tank_n| between two times.
proc oscillator::peak_difference {table from to} {
    set peak 0.0
    foreach time [dict get $table time] p [dict get $table v(tank_p)] n [dict get $table v(tank_n)] {
        if {$time >= $from && $time <= $to} {
            set peak [expr {max($peak, abs($p - $n))}]
        }
    }
    return $peak
}

# ==============================================================================
# Tank fit run
# ==============================================================================
# Nine points at tail code 8 in one deck: bands 0, 8 and 15 at vcm, band 8
# across the vz window, and band 8 with vp 50 mV either side of vcm.

proc oscillator::tank_fit {settings {standins {}}} {
    variable gate_start
    set vcm [expr {[dict get $settings vdd] / 2.0}]
    set points [tank_points $vcm]
    if {$gate_start eq {}} {
        settle_gates $settings [list 8 $vcm $vcm] $standins
    }
    set frequencies [frequencies $settings tank_fit $points $standins]
    return [fit_tank [lmap point $points frequency $frequencies {concat $point $frequency}] $vcm]
}

proc oscillator::tank_points {vcm} {
    set points {}
    foreach band {0 8 15} {
        lappend points [list $band $vcm $vcm]
    }
    foreach vz [list 0.40 [expr {$vcm - 0.2}] [expr {$vcm + 0.2}] 1.30] {
        lappend points [list 8 $vz $vcm]
    }
    foreach vp [list [expr {$vcm - 0.05}] [expr {$vcm + 0.05}]] {
        lappend points [list 8 $vcm $vp]
    }
    return $points
}

# The decks of the tank fit and the tail search in band, as name and text
# pairs for spice::start, with the gates settled first, so that a bench can
# run both beside its other measurements.
proc oscillator::jobs {settings band {standins {}}} {
    variable gate_start
    set vcm [expr {[dict get $settings vdd] / 2.0}]
    if {$gate_start eq {}} {
        settle_gates $settings [list $band $vcm $vcm] $standins
    }
    return [list tank_fit [deck $settings tank_fit [tank_points $vcm] $standins] \
                 tail_threshold [tail_deck $settings $band $standins]]
}
# ==============================================================================
# Tank fit
# ==============================================================================
# The loop model takes the tank as X = 1/(2 pi f)^2 = L C, with
#
#     X = x0 + n xu + z1 d + z2 d^2 + z3 d^3 + xp (vp - vcm),   d = vz - vcm
#
# for band code n. x0 and xu come from the points at vz = vp = vcm, the cubic
# from the points of one band that move vz alone, referred to that band's own
# point at vcm, and xp from the points that move vp alone.

proc oscillator::fit_tank {points vcm} {
    if {![string is double -strict $vcm]} {
        error "vcm '$vcm' is not a number"
    }
    set two_pi [expr {2.0 * acos(-1.0)}]
    set base [dict create]
    set z_points {}
    set p_points {}
    foreach point $points {
        if {[llength $point] != 4} {
            error "tank point '$point' is not {band vz vp f}"
        }
        lassign $point band vz vp frequency
        foreach value $point {
            if {![string is double -strict $value]} {
                error "tank point '$point' holds '$value', not a number"
            }
        }
        if {![string is integer -strict $band] || $frequency <= 0} {
            error "tank point '$point' needs an integer band and a positive frequency"
        }
        set x [expr {1.0 / ($two_pi * $frequency) ** 2}]
        set at_z [expr {abs($vz - $vcm) < 1e-6}]
        set at_p [expr {abs($vp - $vcm) < 1e-6}]
        if {$at_z && $at_p} {
            if {[dict exists $base $band]} {
                error "band $band has two points at vcm"
            }
            dict set base $band $x
        } elseif {$at_p} {
            lappend z_points [list $band [expr {$vz - $vcm}] $x]
        } elseif {$at_z} {
            lappend p_points [list $band [expr {$vp - $vcm}] $x]
        } else {
            error "tank point '$point' moves vz and vp together"
        }
    }

    # bank
    if {[dict size $base] < 2} {
        error "the tank fit needs points at vcm in two bands or more, not [dict size $base]"
    }
    set columns {}
    dict for {band x} $base {
        lappend columns [list 1.0 $band]
    }
    lassign [least_squares $columns [dict values $base]] x0 xu

    # Z branch
    set reference [branch_reference $z_points $base vz]
    if {[llength $z_points] < 3} {
        error "the tank fit needs three vz points or more, not [llength $z_points]"
    }
    set columns [lmap point $z_points {
        set d [lindex $point 1]
        list $d [expr {$d * $d}] [expr {$d * $d * $d}]
    }]
    set values [lmap point $z_points {expr {[lindex $point 2] - $reference}}]
    lassign [least_squares $columns $values] z1 z2 z3

    # P branch
    set reference [branch_reference $p_points $base vp]
    if {[llength $p_points] < 2} {
        error "the tank fit needs two vp points or more, not [llength $p_points]"
    }
    set columns [lmap point $p_points {list 1.0 [lindex $point 1]}]
    set values [lmap point $p_points {expr {[lindex $point 2] - $reference}}]
    lassign [least_squares $columns $values] offset xp

    set fit [dict create x0 $x0 xu $xu z1 $z1 z2 $z2 z3 $z3 xp $xp vcm $vcm]
    set residuals {}
    set largest 0.0
    foreach point $points {
        lassign $point band vz vp frequency
        set residual [expr {($frequency - [tank::frequency $fit $band $vz $vp]) / 1e6}]
        lappend residuals $residual
        set largest [expr {max($largest, abs($residual))}]
    }
    dict set fit points $points
    dict set fit residuals_mhz $residuals
    dict set fit fit_error_mhz $largest
    return $fit
}

# X at vcm of the one band that a branch's points share.
proc oscillator::branch_reference {points base control} {
    set bands [lsort -unique [lmap point $points {lindex $point 0}]]
    if {[llength $bands] > 1} {
        error "the $control points span bands $bands, not one band"
    }
    if {$bands eq {}} {
        return 0.0
    }
    if {![dict exists $base $bands]} {
        error "band $bands has $control points but no point at vcm"
    }
    return [dict get $base $bands]
}

# Least squares by the normal equations, scaled per column. Each row of
# columns holds one point's regressors.
proc oscillator::least_squares {columns values} {
    set size [llength [lindex $columns 0]]
    if {[llength $columns] < $size} {
        error "[llength $columns] points cannot fix $size coefficients"
    }
    set scales {}
    for {set j 0} {$j < $size} {incr j} {
        set scale 0.0
        foreach column $columns {
            set scale [expr {max($scale, abs(double([lindex $column $j])))}]
        }
        if {$scale == 0} {
            error "the points do not fix every coefficient"
        }
        lappend scales $scale
    }
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach column $columns {
                set sum [expr {$sum + [lindex $column $i] / [lindex $scales $i]
                                    * [lindex $column $j] / [lindex $scales $j]}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach column $columns value $values {
            set sum [expr {$sum + [lindex $column $i] / [lindex $scales $i] * $value}]
        }
        lappend vector $sum
    }
    return [lmap value [solve $matrix $vector] scale $scales {expr {$value / $scale}}]
}

# Gaussian elimination with partial pivoting.
proc oscillator::solve {matrix vector} {
    set size [llength $vector]
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-9} {
            error "the points do not fix every coefficient"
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
    return $result
}

# ==============================================================================
# Tail threshold
# ==============================================================================
# The least tail code with swing_ok high, by a binary search that runs inside
# one ngspice deck. Step k tries the code found so far with bit k clear and
# every lower bit set, and keeps bit k when the swing falls short there. Each
# try starts the oscillator afresh with var_settle high and det_reset held
# until reset_release, as in the calibration. The gates start at their
# oscillating level, because the swing falls by about 1 % while they settle
# and the calibration reads swing_ok long after.
# A try passes when the peak detector's hold level stands above v_swing over
# swing_read, 10 ns after the release. hold settles within 6 ns of the
# release (tt, band 8, codes 5 to 7). The comparator is not waited for: with
# 2 mV of overdrive it took 46 ns to flip (tt, code 5), well inside the
# calibration's 256 ns dwell, so the level comparison is the decision that
# the dwell gives, less the comparator's offset, and costs a third of a
# try that waits for swing_ok.

proc oscillator::tail_threshold {settings band {standins {}}} {
    variable gate_start
    set vcm [expr {[dict get $settings vdd] / 2.0}]
    if {$gate_start eq {}} {
        settle_gates $settings [list $band $vcm $vcm] $standins
    }
    set output [spice::run $settings tail_threshold [tail_deck $settings $band $standins]]
    return [threshold_from_probes [tail_probes $output]]
}

proc oscillator::tail_deck {settings band {standins {}}} {
    variable reset_release
    variable swing_read
    variable settle_step
    set vdd [dict get $settings vdd]
    set vcm [expr {$vdd / 2.0}]
    lassign $swing_read from to
    set name tail_threshold

    set control {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend control "alter vband$bit dc = [expr {($band >> $bit) & 1 ? $vdd : 0}]"
    }
    lappend control "alter vvz dc = $vcm" "alter vvp dc = $vcm"
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend control "set found$bit = 0"
    }
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set code [expr {(1 << $bit) - 1}]
        for {set upper 3} {$upper > $bit} {incr upper -1} {
            lappend control "if \$found$upper = 1" "alter vtail$upper dc = $vdd" \
                            "else" "alter vtail$upper dc = 0" "end"
            append code " + [expr {1 << $upper}]*\$found$upper"
        }
        lappend control "alter vtail$bit dc = 0"
        for {set lower [expr {$bit - 1}]} {$lower >= 0} {incr lower -1} {
            lappend control "alter vtail$lower dc = $vdd"
        }
        lappend control {*}[tail_probe $code $settle_step $to $from] \
                        "if swing_margin < 0" "set found$bit = 1" "end" "destroy all"
    }

    # code 15 is tried only when every lower code failed
    set last {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend last "alter vtail$bit dc = $vdd"
    }
    lappend last {*}[tail_probe 15 $settle_step $to $from] "destroy all"
    foreach bit {0 1 2 3} {
        set last [concat [list "if \$found$bit = 1"] $last [list "end"]]
    }
    lappend control {*}$last

    set options [dict create tail_sources 1 settle "dc {vdd}" save {v(xcore.xvco.hold) v(v_swing)} \
                     control [join $control "\n"] \
                     reset "pwl(0 {vdd} $reset_release {vdd} [expr {$reset_release + 100e-12}] 0)"]
    return [deck $settings $name {} $standins $options]
}

proc oscillator::tail_probe {code step stop from} {
    return [list "tran $step $stop 0 $step" \
                 "meas tran hold_level avg v(xcore.xvco.hold) from=$from to=$stop" \
                 "meas tran swing_reference avg v(v_swing) from=$from to=$stop" \
                 "let swing_margin = hold_level - swing_reference" \
                 "let code = $code" \
                 "echo tail_probe \$&code \$&swing_margin"]
}

# Tries echoed by the deck, as {code margin}, the margin being hold less
# v_swing.
proc oscillator::tail_probes {output} {
    set probes {}
    foreach {line code level} [regexp -all -inline -line {^tail_probe\s+(\S+)\s+(\S+)\s*$} $output] {
        lappend probes [list $code $level]
    }
    return $probes
}

# Least code whose try passed (a positive margin), 16 when none did. The
# tries must hold the code below the answer as a failure and agree with a
# swing that grows with the code, or the search cannot be trusted.
proc oscillator::threshold_from_probes {probes} {
    if {$probes eq {}} {
        error "the tail search reported no tries"
    }
    set passed {}
    set failed {}
    foreach probe $probes {
        if {[llength $probe] != 2} {
            error "tail try '$probe' is not {code margin}"
        }
        lassign $probe code level
        if {![string is double -strict $code] || $code != round($code) || $code < 0 || $code > 15
            || ![string is double -strict $level]} {
            error "tail try '$probe' is not a code 0 to 15 with a margin"
        }
        set code [expr {int(round($code))}]
        if {$level > 0.0} {
            lappend passed $code
        } else {
            lappend failed $code
        }
    }
    set answer [expr {$passed eq {} ? 16 : min(16, [tcl::mathfunc::min {*}$passed])}]
    if {$failed ne {} && [tcl::mathfunc::max {*}$failed] > $answer} {
        error "tail code [tcl::mathfunc::max {*}$failed] failed above passing code $answer"
    }
    if {$answer > 0 && ([expr {$answer - 1}] ni $failed)} {
        error "tail code [expr {$answer - 1}] was never tried below the answer $answer"
    }
    return $answer
}
