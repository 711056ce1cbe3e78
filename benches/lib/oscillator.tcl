# ------------------------------------------------------------------------------
# oscillator.tcl    clock core frequency runs for the vco and loop benches
# ------------------------------------------------------------------------------
# The clock core (oscillator, coil, both dividers, tank wires and spines) runs
# with the bias block and with vz and vp held by the bench. Every point of a
# list is one transient of one ngspice run: the band bits and the control
# voltages are altered between points, so the models load once.

namespace eval oscillator {
    namespace export supplies code_nets
    variable start 3e-9
    variable stop 7.5e-9
    variable step 5e-12
    variable tank_cm 0.7
    variable tail_code 8
    variable gates {zg_p zg_n pg_p pg_n}
    variable gate_start {}
    variable gate_offset 0.0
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
# The varactor gates are AC-coupled to the tank and biased through their
# resistors and the v_var filter, whose time constants run to microseconds.
# When the oscillation starts, the tank's common mode steps and the coupling
# capacitors carry the step onto the gates, which then drift back to v_var
# and pull the frequency by about 2 % over several microseconds. A run that
# starts each gate at v_var less that step measures the settled oscillator
# from its first nanoseconds, with the filter node held at v_var while the
# operating point is found. The step is found by two runs at one point, the
# second started from the first's estimate. Every later run reports how far
# its gates sit from v_var (gate_offset).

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

proc oscillator::settle_gates {settings point {standins {}}} {
    variable gates
    variable gate_start
    variable start
    variable stop
    set gate_start {}
    if {[probes $standins] eq {}} {
        return {}
    }
    for {set pass 1} {$pass <= 2} {incr pass} {
        set name gate_step$pass
        spice::run $settings $name [deck $settings $name [list $point] $standins]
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

proc oscillator::deck {settings name points {standins {}}} {
    variable stop
    variable step
    variable tank_cm
    variable tail_code
    set vdd [dict get $settings vdd]
    set vcm [expr {$vdd / 2.0}]
    set probed [join [lmap node [probes $standins] {string cat "v(xcore.xvco." $node ")"}]]

    set lines [list [spice::preamble $settings "clock core frequency runs" $standins] [supplies]]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "vband$bit  band_src$bit 0 0" \
                      "xdrv_b$bit  band_src$bit 0 0 vdrv vdrv band$bit sky130_fd_sc_hd__buf_2"
    }
    lappend lines "
xbias  i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias
xcore  vz vp band0 band1 band2 band3 [code_nets $tail_code 4] ctl_lo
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
.save v(tank_p) v(tank_n) $probed
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"
    set index 0
    foreach point $points {
        lassign $point band vz vp
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter vband$bit dc = [expr {($band >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines "alter vvz dc = $vz" "alter vvp dc = $vp" \
                      "tran $step $stop 0 $step" \
                      "wrdata ${name}_$index.txt v(tank_p) v(tank_n) $probed" \
                      "destroy all"
        incr index
    }
    lappend lines "echo ${name}_done" ".endc" ".end"
    return [join $lines "\n"]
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
    set times [dict get $table time]
    set difference [lmap p [dict get $table v(tank_p)] n [dict get $table v(tank_n)] {expr {$p - $n}}]
    set crossings [lmap time [edges::rising $times $difference 0.0] {
        expr {$time >= $start ? $time : [continue]}
    }]
    if {[llength $crossings] < 10} {
        error "$path holds [llength $crossings] cycles after [expr {$start * 1e9}] ns"
    }
    return [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# Frequencies of a list of {band vz vp} points, in order.
proc oscillator::frequencies {settings name points {standins {}}} {
    spice::run $settings $name [deck $settings $name $points $standins]
    set folder [dict get $settings dir]
    set result {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lappend result [frequency [file join $folder ${name}_$index.txt]]
    }
    return $result
}
