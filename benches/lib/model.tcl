# ------------------------------------------------------------------------------
# model.tcl    behavioural loop decks, runs and their traces
# ------------------------------------------------------------------------------

namespace eval model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable rtl  [file join $root rtl]
    variable keys {vdd vcm ratio x0 xu z1 z2 z3 xp tail_min vz_th_low vz_th_high
                   i_up i_dn ip_up ip_dn cz cp rp overlap
                   i_excess i_tau i_ratio ip_excess ip_tau ip_ratio}
    variable tables {i_up i_dn rp}

    # reset run
    variable release           200e-9
    variable reset_limit       60e-6
    variable after_lock        2e-6

    # bridges, gates and edges
    variable edge              100e-12
    variable bridge_delay      1e-12
    variable logic_delay       20e-12
    variable flop_delay        5e-12
    variable late_delay        1e-9
    variable level_edge        20e-12
    variable code_edge         100e-12

    # filter
    variable preset_resistance 200
    variable vcm_resistance    1e3
    variable vcm_capacitance   10e-12
}

# ==============================================================================
# Parameters
# ==============================================================================
# Every key must be present and numeric. The pump tables are vz and current
# pairs with vz rising, and rp holds one resistance for each rp_sel code.

proc model::check_params {params} {
    variable keys
    variable tables
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "model parameter $key is missing"
        }
        set value [dict get $params $key]
        if {$key in $tables} {
            if {[llength $value] == 0} {
                error "model parameter $key is empty"
            }
            foreach number $value {
                if {![string is double -strict $number]} {
                    error "model parameter $key holds '$number', not a number"
                }
            }
        } elseif {![string is double -strict $value]} {
            error "model parameter $key is '$value', not a number"
        }
    }
    foreach key {i_up i_dn} {
        check_table [dict get $params $key]
    }
    foreach key {vdd ratio cz cp overlap i_ratio ip_ratio} {
        if {[dict get $params $key] <= 0} {
            error "model parameter $key must be positive"
        }
    }
    foreach path {i ip} {
        if {[dict get $params ${path}_excess] < 0} {
            error "model parameter ${path}_excess must not be negative"
        }
        if {[dict get $params ${path}_excess] > 0 && [dict get $params ${path}_tau] <= 0} {
            error "model parameter ${path}_tau must be positive where ${path}_excess is"
        }
    }
}

proc model::check_table {table} {
    if {[llength $table] < 2 || [llength $table] % 2} {
        error "a table needs pairs of x and y, got [llength $table] values"
    }
    set previous -Inf
    foreach {x y} $table {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "table entry '$x $y' is not a pair of numbers"
        }
        if {$x <= $previous} {
            error "table x values must rise, $x follows $previous"
        }
        set previous $x
    }
}

# ==============================================================================
# Tables
# ==============================================================================
# Linear between points and held at the end values outside them. The same
# function goes into the pump sources as a sum of clamped segments, so that the
# deck and this procedure agree at every vz.

proc model::interpolate {table x} {
    check_table $table
    if {![string is double -strict $x]} {
        error "interpolation point '$x' is not a number"
    }
    set xs [lmap {a b} $table {set a}]
    set ys [lmap {a b} $table {set b}]
    if {$x <= [lindex $xs 0]} {
        return [expr {double([lindex $ys 0])}]
    }
    if {$x >= [lindex $xs end]} {
        return [expr {double([lindex $ys end])}]
    }
    set index 1
    while {[lindex $xs $index] < $x} {
        incr index
    }
    set left [expr {$index - 1}]
    set fraction [expr {($x - [lindex $xs $left]) / double([lindex $xs $index] - [lindex $xs $left])}]
    return [expr {[lindex $ys $left] + $fraction * ([lindex $ys $index] - [lindex $ys $left])}]
}

proc model::table_expression {table variable} {
    check_table $table
    set terms [list [format %.10g [lindex $table 1]]]
    foreach {x y} [lrange $table 0 end-2] {next_x next_y} [lrange $table 2 end] {
        set slope [expr {($next_y - $y) / double($next_x - $x)}]
        lappend terms [format "%.10g*(min(max(%s, %.10g), %.10g) - %.10g)" $slope $variable $x $next_x $x]
    }
    return [join $terms " + "]
}

# Rp as a function of the rp_sel code, held at the last step above it.
proc model::rp_expression {resistances code} {
    if {[llength $resistances] == 0} {
        error "no Rp steps"
    }
    set expression [format %.6g [lindex $resistances end]]
    for {set index [expr {[llength $resistances] - 2}]} {$index >= 0} {incr index -1} {
        set expression [format "(%s < %.1f ? %.6g : %s)" $code [expr {$index + 0.5}] [lindex $resistances $index] $expression]
    }
    return $expression
}

# ==============================================================================
# Oscillator fit
# ==============================================================================

proc model::frequency {params band vz vp} {
    dict with params {
        set d [expr {$vz - $vcm}]
        set x [expr {$x0 + $band * $xu + $z1 * $d + $z2 * $d * $d + $z3 * $d * $d * $d + $xp * ($vp - $vcm)}]
    }
    if {$x <= 0} {
        error "the tank fit gives no frequency at band $band, vz $vz"
    }
    return [expr {1.0 / (2 * acos(-1) * sqrt($x))}]
}

# ==============================================================================
# Event traces
# ==============================================================================
# Reads the VCD that ngspice's eprvcd writes for digital nodes. Returns a dict
# from node name to a list of time and value pairs, times in seconds, one pair
# for each change. Multi-bit values are kept as their binary strings.

proc model::read_vcd {path} {
    if {![file readable $path]} {
        error "event file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set scale {}
    if {[regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text match count unit]} {
        set scale [expr {$count * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    }
    if {$scale eq {}} {
        error "event file $path has no timescale"
    }
    set codes [dict create]
    foreach {match code name} [regexp -all -inline {\$var\s+\S+\s+\d+\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end} $text] {
        dict set codes $code $name
    }
    if {[dict size $codes] == 0} {
        error "event file $path declares no nodes"
    }
    set changes [dict create]
    dict for {code name} $codes {
        dict set changes $name {}
    }

    # initial values under $dumpvars count from time zero
    set body [string range $text [string first "\$enddefinitions" $text] end]
    set time 0.0
    foreach line [lrange [split $body "\n"] 1 end] {
        set line [string trim $line]
        if {$line eq {} || [string match {$*} $line]} {
            continue
        }
        if {[regexp {^#(\d+)$} $line match stamp]} {
            set time [expr {$stamp * $scale}]
        } elseif {[regexp {^([01xXzZ])(\S+)$} $line match value code]
                  || [regexp {^[bB]([01xXzZ]+)\s+(\S+)$} $line match value code]
                  || [regexp {^[rR](\S+)\s+(\S+)$} $line match value code]} {
            if {![dict exists $codes $code]} {
                error "event file $path: change '$line' of an undeclared node"
            }
            dict lappend changes [dict get $codes $code] [list $time [string tolower $value]]
        } else {
            error "event file $path: line '$line' is not a VCD change"
        }
    }
    return $changes
}

# Times at which a one-bit trace goes from 0 to 1.
proc model::rising {changes} {
    set times {}
    set previous {}
    foreach change $changes {
        lassign $change time value
        if {$value eq "1" && $previous eq "0"} {
            lappend times $time
        }
        set previous $value
    }
    return $times
}

# Value of a trace at a time, the last change at or before it.
proc model::value_at {changes time} {
    set value {}
    foreach change $changes {
        if {[lindex $change 0] > $time} {
            break
        }
        set value [lindex $change 1]
    }
    return $value
}

# Code from bit traces, LSB first. An undefined bit gives an empty code.
proc model::code_at {traces time} {
    set code 0
    set weight 1
    foreach changes $traces {
        set bit [value_at $changes $time]
        if {$bit ni {0 1}} {
            return {}
        }
        incr code [expr {$bit * $weight}]
        set weight [expr {$weight * 2}]
    }
    return $code
}

# ==============================================================================
# Phase error per reference cycle
# ==============================================================================
# For each reference edge, the nearest feedback edge within half a period
# gives fb minus ref. A reference edge with none that near gives an empty
# error, so that a cycle slip or a missing edge is never read as a number.

proc model::phase_errors {reference feedback period} {
    if {![string is double -strict $period] || $period <= 0} {
        error "reference period '$period' is not a positive number"
    }
    foreach list [list $reference $feedback] {
        set previous -Inf
        foreach time $list {
            if {![string is double -strict $time]} {
                error "edge time '$time' is not a number"
            }
            if {$time < $previous} {
                error "edge times must rise, $time follows $previous"
            }
            set previous $time
        }
    }
    set errors {}
    set index 0
    set count [llength $feedback]
    foreach edge $reference {
        while {$index < $count - 1 && [lindex $feedback [expr {$index + 1}]] <= $edge} {
            incr index
        }
        set best {}
        foreach candidate [lrange $feedback $index [expr {$index + 1}]] {
            set error [expr {$candidate - $edge}]
            if {abs($error) < 0.5 * $period && ($best eq {} || abs($error) < abs($best))} {
                set best $error
            }
        }
        lappend errors $best
    }
    return $errors
}

# ==============================================================================
# Builds
# ==============================================================================
# The oscillator is compiled by OpenVAF and the logic by Verilator (through
# ngspice's vlnggen script), both into the run folder.

proc model::folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq {}} {
        error "SIGNOFF_DIR is not set; run the model through signoff"
    }
    file mkdir $::env(SIGNOFF_DIR)
    return [file normalize $::env(SIGNOFF_DIR)]
}

proc model::build_oscillator {folder} {
    variable root
    set source [file join $root model vco_phase.va]
    set target [file join $folder vco_phase.osdi]
    if {[file exists $target] && [file mtime $target] >= [file mtime $source]} {
        return $target
    }
    if {[catch {exec openvaf $source -o $target 2>@1} message]} {
        error "openvaf failed on vco_phase.va: $message"
    }
    if {![file exists $target]} {
        error "openvaf wrote no [file tail $target]"
    }
    return $target
}

proc model::build_control {folder} {
    variable rtl
    set wrapper [file join $rtl pll_control_cosim.sv]
    if {![file readable $wrapper]} {
        error "the logic's d_cosim wrapper [file tail $wrapper] is missing"
    }
    set sources [lsort [glob -directory $rtl *.sv]]
    set target [file join $folder pll_control.so]
    if {[file exists $target]} {
        set newest [tcl::mathfunc::max {*}[lmap source $sources {file mtime $source}]]
        if {[file mtime $target] >= $newest} {
            return $target
        }
    }

    # vlnggen names the library after the first .v file it is given, so with
    # SystemVerilog sources alone it writes ".so", which is renamed here.
    set build [file join $folder control_build]
    file delete -force $build
    file mkdir $build
    set script [file join [ngspice_share] scripts vlnggen]
    set here [pwd]
    cd $build
    set status [catch {exec ngspice $script -- -Wno-fatal --top-module pll_control_cosim {*}$sources \
                           > [file join $build build.log] 2>@1} message]
    cd $here
    set library [file join $build .so]
    if {$status || ![file exists $library]} {
        error "the logic did not build for d_cosim; see [file join $build build.log]"
    }
    file rename -force $library $target
    return $target
}

proc model::ngspice_share {} {
    set binary [auto_execok ngspice]
    if {$binary eq {}} {
        error "ngspice is not on PATH"
    }
    set share [file join [file dirname [file dirname [lindex $binary 0]]] share ngspice]
    if {![file readable [file join $share scripts vlnggen]]} {
        error "ngspice's vlnggen script is missing under $share"
    }
    return $share
}

# ==============================================================================
# Deck parts
# ==============================================================================

# Reference of period T as a repeating PWL with 100 ps edges. The ramps bend
# 1 mV past mid-rail exactly at the nominal crossing, so that a time point
# falls there and the edge bridge switches without a time step of jitter.
proc model::reference {name node period delay vdd} {
    variable edge
    set half [expr {$edge / 2.0}]
    set rise [expr {$period / 4.0}]
    set fall [expr {3.0 * $period / 4.0}]
    set points [list 0 0 \
        [expr {$rise - $half}] 0 $rise [expr {$vdd / 2 + 1e-3}] [expr {$rise + $half}] $vdd \
        [expr {$fall - $half}] $vdd $fall [expr {$vdd / 2 - 1e-3}] [expr {$fall + $half}] 0 \
        $period 0]
    set text [join [lmap value $points {format %.6g $value}] " "]
    return "$name $node 0 pwl($text) r=0 td=[format %.6g $delay]"
}

# First rising mid-rail crossing of that reference.
proc model::reference_start {period delay} {
    return [expr {$delay + $period / 4.0}]
}

proc model::models {params} {
    variable bridge_delay
    variable logic_delay
    variable flop_delay
    variable level_edge
    variable code_edge
    variable late_delay
    dict with params {}
    set reset_rise [expr {max($overlap - $flop_delay, 1e-12)}]
    return [subst {
.model edge_in     adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=$bridge_delay fall_delay=$bridge_delay)
.model window_low  adc_bridge(in_low=$vz_th_low in_high=$vz_th_low rise_delay=$bridge_delay fall_delay=$bridge_delay)
.model window_high adc_bridge(in_low=$vz_th_high in_high=$vz_th_high rise_delay=$bridge_delay fall_delay=$bridge_delay)
.model halve       d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=$logic_delay fall_delay=$logic_delay)
.model high        d_pullup(load=0)
.model low         d_pulldown(load=0)
.model flop        d_dff(clk_delay=$flop_delay set_delay=$flop_delay reset_delay=$flop_delay ic=0
+                        rise_delay=$flop_delay fall_delay=$flop_delay)
.model reset_gate  d_and(rise_delay=$reset_rise fall_delay=$flop_delay)
.model either_gate d_or(rise_delay=$flop_delay fall_delay=$flop_delay)
.model inverter    d_inverter(rise_delay=$bridge_delay fall_delay=$bridge_delay)
.model late_line   d_buffer(rise_delay=$late_delay fall_delay=$late_delay)
.model level       dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=$level_edge t_fall=$level_edge)
.model code_level  dac_bridge(out_low=0 out_high=$vdd out_undef=0 t_rise=$code_edge t_fall=$code_edge)}]
}

# PFD, lock detector, pumps, filter and window flags on the digital nets
# ref_d and fb_d and the analog nets vz, vp and vcm.
proc model::loop {params} {
    variable preset_resistance
    variable vcm_resistance
    variable vcm_capacitance
    dict with params {}
    set up_current [table_expression $i_up {v(vz)}]
    set down_current [table_expression $i_dn {v(vz)}]
    set code {(v(rp_sel0) + 2*v(rp_sel1) + 4*v(rp_sel2))}
    set resistance [rp_expression $rp $code]
    lassign [excess_lines $params] excess_nodes up_integral down_integral up_proportional down_proportional
    return [subst -nocommands {
* ------------------------------------------------------------------------------
* Phase-frequency detector
* ------------------------------------------------------------------------------
* The reset gate's rising delay plus the flop's reset delay is the measured
* overlap of UP and DN.

aone       one_d  high
aup        one_d  ref_d  NULL  reset_d  up_d  upb_d  flop
adn        one_d  fb_d   NULL  reset_d  dn_d  dnb_d  flop
areset     [up_d dn_d]  reset_d  reset_gate

* ------------------------------------------------------------------------------
* Phase lock detector
* ------------------------------------------------------------------------------
* Either pump still on about 1 ns after a reference or a feedback edge.

aeither    [up_d dn_d]  either_d  either_gate
aref_late  ref_d  ref_sample_d  late_line
afb_late   fb_d   fb_sample_d   late_line
aflag_ref  either_d  ref_sample_d  NULL  NULL  late_ref_d  NULL  flop
aflag_fb   either_d  fb_sample_d   NULL  NULL  late_fb_d   NULL  flop
alate      [late_ref_d late_fb_d]  late_d  either_gate

* ------------------------------------------------------------------------------
* Pumps
* ------------------------------------------------------------------------------

* Each source fades within about 50 mV of its rail, as the pump's output
* devices leave saturation, so that a large phase error can't drive a filter
* node past the supply. While one pump runs alone its current carries the
* excess that fades with the time it has run alone, so that the charge's
* slope is I (1 + K exp(-|phi| / tau)) in the phase error.

apump      [up_d dn_d cp_en_d cz_preset_d]  [up dn cp_en cz_preset]  level
$excess_nodes
bz         0  vz  i = v(cp_en)*(($up_current)*$i_ratio*($up_integral)*(1 - exp(($vdd - v(vz))/-0.05))
+                             - ($down_current)*$i_ratio*($down_integral)*(1 - exp(v(vz)/-0.05)))
bp         0  vp  i = v(cp_en)*($ip_up*$ip_ratio*($up_proportional)*(1 - exp(($vdd - v(vp))/-0.05))
+                             - $ip_dn*$ip_ratio*($down_proportional)*(1 - exp(v(vp)/-0.05)))

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------

cz         vz  0    $cz
bpreset    vz  vcm  i = v(vz, vcm)*v(cz_preset)/$preset_resistance
arp        [rp_sel0_d rp_sel1_d rp_sel2_d]  [rp_sel0 rp_sel1 rp_sel2]  level
brp        vp  vcm  i = v(vp, vcm)/($resistance)
cp         vp  vcm  $cp
vmid       mid 0    $vcm
rvcm       mid vcm  $vcm_resistance
cvcm       vcm 0    $vcm_capacitance

* ------------------------------------------------------------------------------
* vz window flags
* ------------------------------------------------------------------------------

avz_high   [vz]  [vz_high_d]  window_high
avz_above  [vz]  [vz_above_d] window_low
avz_low    vz_above_d  vz_low_d  inverter
}]
}

# Each pump's on level, with the excess that fades while it runs alone where
# the block figures give one: the time alone is the pump's level less the
# other's, and a high-pass of time constant tau on it gives exp(-t / tau)
# from the moment it started alone. Returns the nodes' lines and the up and
# down factors of the integral and the proportional pumps.
proc model::excess_lines {params} {
    set lines {}
    set factors {}
    set alone_nodes 0
    foreach path {i ip} name {integral proportional} {
        set excess [dict get $params ${path}_excess]
        if {$excess <= 0} {
            lappend factors {v(up)} {v(dn)}
            continue
        }
        if {!$alone_nodes} {
            lappend lines "bup_alone  up_alone 0  v = max(v(up) - v(dn), 0)" \
                          "bdn_alone  dn_alone 0  v = max(v(dn) - v(up), 0)"
            set alone_nodes 1
        }
        set resistance [format %.6g [expr {[dict get $params ${path}_tau] / 1e-12}]]
        set terms {}
        foreach side {up dn} {
            lappend lines "c${side}_$name  ${side}_alone ${side}_fade_$name 1p" \
                          "r${side}_$name  ${side}_fade_$name 0 $resistance"
            lappend terms [format "v(%s) + %.6g*v(%s_alone)*max(v(%s_fade_%s), 0)" \
                               $side $excess $side $side $name]
        }
        lappend factors {*}$terms
    }
    return [list [join $lines "\n"] {*}$factors]
}

# Behavioural clock core with the codes from the digital nets.
proc model::core {params extra} {
    dict with params {}
    set bits {}
    foreach name {band0 band1 band2 band3 tail0 tail1 tail2 tail3 det_reset} {
        lappend bits ${name}_d
    }
    set levels [lmap name $bits {string range $name 0 end-2}]
    set swing [expr {$vdd / 2}]
    set var [expr {$vdd / 2 + 0.2}]
    return [subst -nocommands {
* ------------------------------------------------------------------------------
* Oscillator and dividers
* ------------------------------------------------------------------------------

acodes     [$bits]  [$levels]  code_level
vsupply    vdd  0  $vdd
itail      i_tail    0  20u
icmp       vdd  i_cmp     5u
icml_q     vdd  i_cml_q   20u
icml_fb    vdd  i_cml_fb  20u
vswing     v_swing   0  $swing
vvar       v_var     0  $var
vclk       v_clk     0  1.05
xcore      vz vp band0 band1 band2 band3 tail0 tail1 tail2 tail3 det_reset 0
+          i_tail i_cmp v_swing v_var i_cml_q i_cml_fb v_clk
+          tank_p tank_n swing_ok fb tap clk0 clk90 clk180 clk270 vdd 0 clock_core
+          x0=$x0 xu=$xu z1=$z1 z2=$z2 z3=$z3 xp=$xp vcm=$vcm ratio=$ratio
+          tail_min=$tail_min $extra
cw_fb      fb  0  30f
afb        [fb]        [fb_d]     edge_in
atap       [tap]       [tap_d]    edge_in
aswing     [swing_ok]  [swing_d]  edge_in
}]
}

proc model::head {title osdi} {
    variable root
    return [join [list "* $title" ".control" "pre_osdi $osdi" ".endc" \
                      ".include \"[file join $root model clock_core.spice]\"" \
                      ".options method=trap"] "\n"]
}

# ==============================================================================
# From reset
# ==============================================================================
# Power-up at reference fref, reset released at 200 ns, the logic's
# calibrations, then the loop until lock or 60 us. The run stops 2 us after
# lock rises. Each analog trace is sampled once a reference period, a quarter
# period before the reference edge, by linearize after the run, which costs
# far less than interpolating every time point during it.

proc model::reset_deck {params fref osdi control name} {
    variable release
    variable reset_limit
    variable after_lock
    variable bridge_delay
    dict with params {}
    set period [expr {1.0 / $fref}]
    set carrier [expr {$fref / 2.0}]
    set ramp_end [expr {$release + 100e-12}]

    # d_cosim hands each vector's bits over MSB first, so both are listed from
    # the top bit.
    set inputs {vz_high_d vz_low_d late_d swing_d tap_d low_d low_d low_d rst_d half_d}
    set outputs {sdo_d cal_fail_d cal_done_d lock_d det_reset_d cz_preset_d cp_en_d
                 cp_trim2_d cp_trim1_d cp_trim0_d rp_sel2_d rp_sel1_d rp_sel0_d
                 tail3_d tail2_d tail1_d tail0_d band3_d band2_d band1_d band0_d}
    set probes {ref_d fb_d tap_d half_d rst_d late_d swing_d vz_low_d vz_high_d
                lock_d cal_done_d cal_fail_d cp_en_d cz_preset_d det_reset_d
                band0_d band1_d band2_d band3_d tail0_d tail1_d tail2_d tail3_d
                rp_sel0_d rp_sel1_d rp_sel2_d}
    set inputs [join $inputs " "]
    set outputs [join $outputs " "]
    set probes [join $probes " "]
    set stop [expr {$release + $reset_limit}]
    set source [reference vref ref $period 0 $vdd]

    set text [head "meiro-quad behavioural loop from reset at [format %.4g [expr {$fref / 1e6}]] MHz" $osdi]
    append text "\n" [models $params] "\n"
    append text [subst -nocommands {
* ------------------------------------------------------------------------------
* Reference, reset and logic
* ------------------------------------------------------------------------------

$source
aref       [ref]  [ref_d]  edge_in
ahalf      ref_d  half_d   halve
vreset     rst  0  pwl(0 0 $release 0 $ramp_end $vdd)
areset_n   [rst]  [rst_d]  edge_in
alow       low_d  low

acontrol   [$inputs]  [$outputs]  control
.model control d_cosim(simulation="$control" delay=$bridge_delay)
alock_hold lock_d  lock_hold_d  lock_line
.model lock_line d_buffer(rise_delay=$after_lock fall_delay=1e-12)
alock      [lock_hold_d]  [lock_hold]  level
}]
    append text [loop $params]
    append text [core $params "f_carrier=$carrier start=0"]
    append text [subst -nocommands {
.ic v(vz)=$vcm v(vp)=$vcm
.save v(vz) v(vp) v(lock_hold)
.tran $period $stop

.control
set num_threads=1
stop when v(lock_hold) > 0.5
run
eprvcd $probes > ${name}_events.vcd
linearize v(vz) v(vp)
set wr_singlescale
set wr_vecnames
wrdata ${name}_trace.txt v(vz) v(vp)
echo ${name}_done
.endc
.end
}]
    return $text
}

# One deck in the model's folder through spice::run, so that a failure reads
# as every other bench's.
proc model::run {name text} {
    set folder [folder]
    return [spice::run [dict create dir $folder] $name $text]
}

# Returns a dict with locked (0 when lock never rose), lock_time from reset
# release, band, tail and rp_sel at lock (or at the end), cal_done, cal_fail,
# and the per-cycle trace with its column names.
proc model::from_reset {params fref} {
    lassign [reset_job $params $fref] name text
    run $name $text
    set folder [folder]
    set events [read_vcd [file join $folder ${name}_events.vcd]]
    set table [edges::read_table [file join $folder ${name}_trace.txt]]
    return [reset_result $fref $events $table]
}

# A reset run's name and deck, which spice::start can run ahead of
# from_reset.
proc model::reset_job {params fref} {
    check_params $params
    if {![string is double -strict $fref] || $fref <= 0} {
        error "reference frequency '$fref' is not a positive number"
    }
    set folder [folder]
    set osdi [build_oscillator $folder]
    set control [build_control $folder]
    set name model_reset_[format %.0f [expr {$fref / 1e5}]]
    return [list $name [reset_deck $params $fref $osdi $control $name]]
}

# Lock time, codes and the per-cycle trace from a reset run's events and
# sampled nodes.
proc model::reset_result {fref events table} {
    variable release
    variable reset_limit
    variable bridge_delay
    set period [expr {1.0 / $fref}]
    foreach node {lock_d fb_d band0_d band1_d band2_d band3_d tail0_d tail1_d tail2_d tail3_d
                  rp_sel0_d rp_sel1_d rp_sel2_d cp_en_d cz_preset_d cal_done_d cal_fail_d} {
        if {![dict exists $events $node]} {
            error "the reset run recorded no events of $node"
        }
    }
    set locks [lmap time [rising [dict get $events lock_d]] {
        if {$time <= $release} continue
        set time
    }]
    set result [dict create fref $fref locked [expr {[llength $locks] > 0}]]
    if {[llength $locks]} {
        set lock [lindex $locks 0]
        dict set result lock_time [expr {$lock - $release}]
    } else {
        set lock [expr {$release + $reset_limit}]
        dict set result lock_time {}
    }
    set band_bits [lmap bit {0 1 2 3} {dict get $events band${bit}_d}]
    set tail_bits [lmap bit {0 1 2 3} {dict get $events tail${bit}_d}]
    set rp_bits [lmap bit {0 1 2} {dict get $events rp_sel${bit}_d}]
    dict set result band [code_at $band_bits $lock]
    dict set result tail [code_at $tail_bits $lock]
    dict set result rp_sel [code_at $rp_bits $lock]
    foreach flag {cal_done cal_fail} {
        dict set result $flag [value_at [dict get $events ${flag}_d] $lock]
    }

    # per-cycle trace, sampled a quarter period before each reference edge
    set feedback [lmap time [rising [dict get $events fb_d]] {expr {$time - $bridge_delay}}]
    set times [dict get $table time]
    set reference [lmap time $times {expr {$time + [reference_start $period 0]}}]
    set errors [phase_errors $reference $feedback $period]
    set trace {}
    set last [expr {[lindex $feedback end] + $period}]
    foreach edge $reference error $errors vz [dict get $table v(vz)] vp [dict get $table v(vp)] {
        # the table runs on past the stop at lock with empty rows
        if {$edge > $last} {
            break
        }
        set row [list $edge $error $vz $vp [code_at $band_bits $edge] [code_at $tail_bits $edge] \
                     [code_at $rp_bits $edge]]
        foreach flag {cp_en cz_preset lock cal_done cal_fail} {
            lappend row [value_at [dict get $events ${flag}_d] $edge]
        }
        lappend trace $row
    }
    dict set result trace_columns {time phase_error vz vp band tail rp_sel cp_en cz_preset lock cal_done cal_fail}
    dict set result trace $trace
    return $result
}

# The lines that the model bench prints for one reset run. A run that never
# raised lock is not an error of the bench but a loop that failed to lock: its
# lock time is printed as the run's length, a lower bound that fails the
# lock_time row, with a note that says so. Codes are printed only at lock.
proc model::lock_lines {result} {
    variable reset_limit
    foreach key {fref locked} {
        if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
            error "the reset result has no $key"
        }
    }
    set fref [dict get $result fref]
    if {![dict get $result locked]} {
        set note [format "note: no lock within %.0f us at %.1f MHz, so lock_time_us gives the run's length, a lower bound" \
                      [expr {$reset_limit * 1e6}] [expr {$fref / 1e6}]]
        return [list $note [format "lock_time_us = %.3f" [expr {$reset_limit * 1e6}]]]
    }
    foreach key {lock_time band rp_sel} {
        if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
            error "the reset result at [expr {$fref / 1e6}] MHz locked but has no $key"
        }
    }
    return [list [format "lock_time_us = %.3f" [expr {[dict get $result lock_time] * 1e6}]] \
                 "band_code = [dict get $result band]" "rp_sel = [dict get $result rp_sel]"]
}

# ==============================================================================
# Phase step
# ==============================================================================
# The loop without the logic, its codes held through the same nets, starts in
# lock from a state (band, rp_sel, vz, vp, and optionally phase, the fb minus
# ref error in seconds, and fref). The reference frequency is that of the
# oscillator at the state unless the state gives fref. After the lead-in
# cycles the reference advances by step seconds, so fb minus ref grows by step
# at that edge. Returns the errors at the given number of reference edges from
# the step on, and the mean error of the last lead-in cycles before it.
#
# A transistor lock run starts with its oscillator a little off the target
# (offset, in Hz at the oscillator). With an offset in the state, the
# reference period moves at the step so that the oscillator runs offset from
# N times the reference.

proc model::step_edges {params state step cycles lead_in} {
    set period [expr {1.0 / [step_reference $params $state]}]
    if {abs($step) >= $period / 2} {
        error "a phase step of $step s is half a reference period or more"
    }
    set offset [state_value $state offset]
    if {abs($offset) * $period / [dict get $params ratio] > 0.01} {
        error "an oscillator offset of $offset Hz is over 1 % of the reference"
    }
    set after [expr {1.0 / (1.0 / $period - $offset / [dict get $params ratio])}]
    set edges {}
    for {set cycle 0} {$cycle < $lead_in + $cycles} {incr cycle} {
        if {$cycle < $lead_in} {
            lappend edges [expr {$period * (0.75 + $cycle)}]
        } else {
            lappend edges [expr {$period * (0.75 + $lead_in) + $after * ($cycle - $lead_in) - $step}]
        }
    }
    return $edges
}

# An optional number of the state, the default when absent.
proc model::state_value {state key {default 0.0}} {
    if {![dict exists $state $key]} {
        return $default
    }
    set value [dict get $state $key]
    if {![string is double -strict $value]} {
        error "the step's start state has '$value' for $key, not a number"
    }
    return $value
}

# Reference with a rising edge at each of the given mid-rail crossings, shaped
# as in model::reference.
proc model::reference_edges {name node edges period vdd} {
    variable edge
    set half [expr {$edge / 2.0}]
    set points [list 0 0]
    foreach rise $edges {
        set fall [expr {$rise + $period / 2.0}]
        lappend points [expr {$rise - $half}] 0 $rise [expr {$vdd / 2 + 1e-3}] [expr {$rise + $half}] $vdd \
            [expr {$fall - $half}] $vdd $fall [expr {$vdd / 2 - 1e-3}] [expr {$fall + $half}] 0
    }
    set lines [list "$name $node 0 pwl("]
    foreach {time value} $points {
        lappend lines [format "+ %.6g %.6g" $time $value]
    }
    lappend lines "+ )"
    return [join $lines "\n"]
}

proc model::step_deck {params state step cycles lead_in osdi {run_name model_step}} {
    dict with params {}
    set fref [step_reference $params $state]
    set period [expr {1.0 / $fref}]
    set edges [step_edges $params $state $step $cycles $lead_in]
    set band [dict get $state band]
    set rp_code [dict get $state rp_sel]
    set tail [state_value $state tail 12]
    set phase [state_value $state phase]
    set vz_start [dict get $state vz]
    set vp_start [dict get $state vp]

    # oscillator phase that puts the first fb edge at the state's error
    set first_fb [expr {[lindex $edges 0] + $phase}]
    set omega_tap [expr {2 * acos(-1) * [frequency $params $band $vz_start $vp_start] / (2.0 * $ratio)}]
    set start [expr {fmod(-$omega_tap * $first_fb, 2 * acos(-1))}]
    set stop [expr {[lindex $edges end] + $period / 2}]

    set levels {}
    foreach {name code width} [list band $band 4 tail $tail 4 rp_sel $rp_code 3] {
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend levels $name$bit [expr {($code >> $bit) & 1}]
        }
    }
    lappend levels cp_en 1 cz_preset 0 det_reset 0
    set ties {}
    foreach {name value} $levels {
        append ties [format "a%-10s %-12s %s\n" $name ${name}_d [expr {$value ? "high" : "low"}]]
    }
    set source [reference_edges vref ref $edges $period $vdd]

    set text [head "meiro-quad behavioural loop, phase step of [format %.4g [expr {$step * 1e12}]] ps" $osdi]
    append text "\n" [models $params] "\n"
    append text [subst -nocommands {
* ------------------------------------------------------------------------------
* Reference and held codes
* ------------------------------------------------------------------------------

$source
aref       [ref]  [ref_d]  edge_in
$ties}]
    append text [loop $params]
    append text [core $params "f_carrier=[expr {$fref / 2.0}] start=$start step_edge=1p"]
    append text [subst -nocommands {
.ic v(vz)=$vz_start v(vp)=$vp_start
.save v(vz) v(vp)
.tran $period $stop

.control
set num_threads=1
run
eprvcd ref_d fb_d up_d dn_d > ${run_name}_events.vcd
echo ${run_name}_done
.endc
.end
}]
    return $text
}

proc model::step_reference {params state} {
    foreach key {band rp_sel vz vp} {
        if {![dict exists $state $key] || ![string is double -strict [dict get $state $key]]} {
            error "the step's start state has no number for $key"
        }
    }
    if {[dict exists $state fref]} {
        return [dict get $state fref]
    }
    return [expr {[frequency $params [dict get $state band] [dict get $state vz] [dict get $state vp]]
                  / [dict get $params ratio]}]
}

proc model::step {params state step cycles {lead_in 10} {name model_step}} {
    variable bridge_delay
    check_params $params
    if {![string is double -strict $step]} {
        error "phase step '$step' is not a number"
    }
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "cycle count '$cycles' is not a positive integer"
    }
    if {![regexp {^[a-z_]+$} $name]} {
        error "run name '$name' is not a plain word"
    }
    set folder [folder]
    set osdi [build_oscillator $folder]
    run $name [step_deck $params $state $step $cycles $lead_in $osdi $name]
    set events [read_vcd [file join $folder ${name}_events.vcd]]

    set period [expr {1.0 / [step_reference $params $state]}]
    set reference [step_edges $params $state $step $cycles $lead_in]
    set feedback [lmap time [rising [dict get $events fb_d]] {expr {$time - $bridge_delay}}]
    set errors [phase_errors $reference $feedback $period]
    if {"" in $errors} {
        error "the step run lost a feedback edge; see [file join $folder $name.log]"
    }
    set settled [lrange $errors [expr {$lead_in / 2}] [expr {$lead_in - 1}]]
    set before [expr {[tcl::mathop::+ {*}$settled] / double([llength $settled])}]
    return [list [lrange $errors $lead_in end] $before]
}

# ==============================================================================
# Oscillator frequency check
# ==============================================================================
# The behavioural clock core alone at fixed codes for 50 us, one instance at
# each given point (band, vz, vp). By default these are the highest and lowest
# bands at the ends of the vz window and the middle band at vcm. The carrier
# stays at its default of 62.5 MHz, so the bands at the ends run furthest from
# it. Returns, for each point, fb's frequency from its second and last rising
# edges relative to the fit's, less one.

proc model::frequency_deck {params points span osdi} {
    dict with params {}
    set lines [list [head "meiro-quad behavioural clock core, frequency check" $osdi] \
                   "vsupply vdd 0 $vdd" "vhigh high 0 $vdd" "vlow low 0 0"]
    foreach name {i_tail i_cmp v_swing v_var i_cml_q i_cml_fb v_clk} {
        lappend lines "r$name $name 0 1meg"
    }
    set measures {}
    set saves {}
    set index 0
    foreach point $points {
        lassign $point band vz vp
        set nets [lmap bit {0 1 2 3} {expr {($band >> $bit) & 1 ? "high" : "low"}}]
        set tap_rate [expr {[frequency $params $band $vz $vp] / (2.0 * $ratio)}]
        lappend lines "vz$index vz$index 0 $vz" "vp$index vp$index 0 $vp" \
            "xcore$index vz$index vp$index $nets high high high high low low" \
            "+ i_tail i_cmp v_swing v_var i_cml_q i_cml_fb v_clk" \
            "+ tank_p$index tank_n$index swing$index fb$index tap$index" \
            "+ clk0_$index clk90_$index clk180_$index clk270_$index vdd 0 clock_core" \
            "+ x0=$x0 xu=$xu z1=$z1 z2=$z2 z3=$z3 xp=$xp vcm=$vcm ratio=$ratio tail_min=$tail_min"
        set last [expr {int(2 * $tap_rate * $span) - 2}]
        lappend measures "meas tran first$index when v(fb$index)=[expr {$vdd / 2}] rise=2" \
                         "meas tran last$index when v(fb$index)=[expr {$vdd / 2}] rise=$last" \
                         "let rate$index = [expr {$last - 2}]/(last$index - first$index)" \
                         "print rate$index"
        lappend saves v(fb$index)
        incr index
    }
    lappend lines ".save [join $saves { }]" ".tran 1n $span" ".control" "set num_threads=1" \
        "set numdgt=12" "run" {*}$measures "echo model_frequency_done" ".endc" ".end"
    return [join $lines "\n"]
}

proc model::frequency_errors {params {points {}} {span 50e-6}} {
    check_params $params
    if {$points eq {}} {
        dict with params {
            set points [list [list 0 $vz_th_low $vcm] [list 8 $vcm $vcm] [list 15 $vz_th_high $vcm]]
        }
    }
    set folder [folder]
    set osdi [build_oscillator $folder]
    set output [run model_frequency [frequency_deck $params $points $span $osdi]]
    set errors {}
    set index 0
    foreach point $points {
        lassign $point band vz vp
        set rate [spice::value $output rate$index]
        lappend errors [expr {$rate / ([frequency $params $band $vz $vp] / [dict get $params ratio]) - 1}]
        incr index
    }
    return $errors
}

# ==============================================================================
# Parameters from the block figures
# ==============================================================================
# The tank fit and the swing threshold come from the clock core, the filter,
# pump and window figures from the blocks, all at one corner. The PFD's
# overlap of UP and DN is measured on the transistor PFD when the block
# figures do not carry it.

proc model::parameters {fit figures tail_min {vdd {}}} {
    if {$vdd eq {}} {
        if {![info exists ::env(SIGNOFF_VDD)]} {
            error "SIGNOFF_VDD is not set; run the model through signoff"
        }
        set vdd $::env(SIGNOFF_VDD)
    }
    if {![string is integer -strict $tail_min] || $tail_min > 15} {
        error "no tail code gives swing_ok at this corner (threshold '$tail_min')"
    }
    set params [dict create vdd $vdd ratio 32 tail_min $tail_min]
    foreach key {x0 xu z1 z2 z3 xp vcm} {
        if {![dict exists $fit $key]} {
            error "the tank fit has no $key"
        }
        dict set params $key [dict get $fit $key]
    }
    foreach key {vz_th_low vz_th_high i_up i_dn ip_up ip_dn cz cp rp
                 i_excess i_tau i_ratio ip_excess ip_tau ip_ratio} {
        if {![dict exists $figures $key]} {
            error "the block figures have no $key"
        }
        dict set params $key [dict get $figures $key]
    }
    if {[dict exists $figures overlap]} {
        dict set params overlap [dict get $figures overlap]
    } else {
        dict set params overlap [pfd_overlap [spice::environment]]
    }
    check_params $params
    return $params
}

proc model::bench_params {settings {tail_band 8}} {
    foreach command {::oscillator::tank_fit ::oscillator::tail_threshold ::blocks::loop_figures} {
        if {[info commands $command] eq {}} {
            error "$command is not defined, so the model has no parameters at this corner"
        }
    }
    spice::start $settings [block_jobs $settings $tail_band]
    set fit [oscillator::tank_fit $settings]
    set figures [blocks::loop_figures $settings]
    set tail_min [oscillator::tail_threshold $settings $tail_band]
    return [parameters $fit $figures $tail_min [dict get $settings vdd]]
}

# The decks of the model's block figures at tail code band, as name and text
# pairs for spice::start: tank fit and tail search, pumps, filter and gain,
# and the PFD overlap.
proc model::block_jobs {settings band} {
    return [concat [oscillator::jobs $settings $band] [blocks::jobs $settings] \
                   [list model_overlap [overlap_deck $settings]]]
}

# ==============================================================================
# PFD overlap
# ==============================================================================
# The transistor PFD with aligned edges from kit drivers, UP and DN loaded by
# the pumps' own switch drivers and the top level's wire, with the pumps'
# outputs held at mid-rail. The overlap is the time both are above mid-rail
# after the third reference edge.

proc model::overlap {up_rise up_fall dn_rise dn_fall} {
    foreach value [list $up_rise $up_fall $dn_rise $dn_fall] {
        if {![string is double -strict $value]} {
            error "edge time '$value' is not a number"
        }
    }
    if {$up_fall <= $up_rise || $dn_fall <= $dn_rise} {
        error "a pulse falls before it rises"
    }
    set width [expr {min($up_fall, $dn_fall) - max($up_rise, $dn_rise)}]
    if {$width <= 0} {
        error "UP and DN do not overlap"
    }
    return $width
}

proc model::pfd_overlap {settings} {
    set output [spice::run $settings model_overlap [overlap_deck $settings]]
    return [overlap {*}[lmap name {up_rise up_fall dn_rise dn_fall} {spice::value $output $name}]]
}

proc model::overlap_deck {settings} {
    set half [expr {[dict get $settings vdd] / 2.0}]
    return [join [list [spice::preamble $settings "PFD overlap with aligned edges"] {
vsup     vdd      0  {vdd}
vdrv     vdrv     0  {vdd}
vref     ref_src  0  pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
vfb      fb_src   0  pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
xdrv_ref ref_src  0 0 vdrv vdrv ref_buf sky130_fd_sc_hd__buf_2
xdrv_fb  fb_src   0 0 vdrv vdrv fb      sky130_fd_sc_hd__buf_2
xpfd     ref_buf fb vdd up upb dn dnb late vdd 0 pfd
cw_up    up   0  5f
cw_upb   upb  0  5f
cw_dn    dn   0  5f
cw_dnb   dnb  0  5f
xbias    i_cp i_tail i_cml_q i_cml_fb i_cmp_lf i_cmp_vco v_swing v_var v_clk vdd 0 bias
vtail    i_tail   vdd 0
vcml_q   i_cml_q  0   0
vcml_fb  i_cml_fb 0   0
vcmp_lf  i_cmp_lf 0   0
vcmp_vco i_cmp_vco 0  0
xcp      up upb dn dnb i_cp 0 0 vdd vz vp vcm vdd 0 charge_pump
vvz      vz   0  {vdd/2}
vvp      vp   0  {vdd/2}
vvcm     vcm  0  {vdd/2}
.tran 2p 30n
.control
set num_threads=1
run} \
        "meas tran up_rise when v(up)=$half rise=3" \
        "meas tran up_fall when v(up)=$half fall=3" \
        "meas tran dn_rise when v(dn)=$half rise=3" \
        "meas tran dn_fall when v(dn)=$half fall=3" \
        "echo model_overlap_done" ".endc" ".end"] "\n"]
}

# ==============================================================================
# Behavioural clock core for transistor decks
# ==============================================================================
# A copy of the clock core with the fit's numbers written in, and no
# parameters left, is placed in the run folder. ngspice keeps the first of two
# definitions of a subcircuit, but stops on a parameter mismatch when that
# first one has parameters, and blocks/pll.spice instantiates the core without
# any. The lines load the oscillator model and can go anywhere in the deck.

proc model::clock_core_text {text values} {
    set defaults [dict create]
    set lines {}
    set header 0
    foreach line [split $text "\n"] {
        if {[string match ".subckt clock_core *" $line]} {
            set header 1
        } elseif {$header && ![string match "+*" $line]} {
            set header 0
        }
        if {$header} {
            foreach {match name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
                dict set defaults $name $value
            }
            regsub -all {\s*\w+=\S+} $line {} line
            if {[string trim $line] eq "+"} {
                continue
            }
        }
        lappend lines $line
    }
    if {[dict size $defaults] == 0} {
        error "the clock core has no parameters to write in"
    }
    dict for {name value} $values {
        if {![dict exists $defaults $name]} {
            error "the clock core has no parameter $name"
        }
        dict set defaults $name [format %.10g $value]
    }
    set text [join $lines "\n"]
    dict for {name value} $defaults {
        set text [string map [list "\{$name\}" $value] $text]
    }
    if {[regexp {\{\w+\}} $text unknown]} {
        error "the clock core uses $unknown, which is no parameter"
    }
    return $text
}

proc model::clock_core_files {settings fit tail_min {extra {}}} {
    variable root
    set values [dict merge [dict create tail_min $tail_min] $extra]
    foreach key {x0 xu z1 z2 z3 xp vcm} {
        if {![dict exists $fit $key] || ![string is double -strict [dict get $fit $key]]} {
            error "the tank fit has no number for $key"
        }
        dict set values $key [dict get $fit $key]
    }
    set channel [open [file join $root model clock_core.spice] r]
    set text [read $channel]
    close $channel

    set path [file join [dict get $settings dir] clock_core_fit.spice]
    set channel [open $path w]
    puts -nonewline $channel [clock_core_text $text $values]
    close $channel
    return [list $path]
}

proc model::clock_core_lines {settings fit tail_min} {
    set osdi [build_oscillator [dict get $settings dir]]
    return [list ".control" "pre_osdi $osdi" ".endc"]
}

# The bandwidth of a band's pair farther, on a log scale, from the middle of
# the specification's window.
proc model::worst_bandwidth {low high {window {1.2e6 3.6e6}}} {
    foreach value [list $low $high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "bandwidth '$value' is not a positive number"
        }
    }
    set centre [expr {sqrt([lindex $window 0] * [lindex $window 1])}]
    if {abs(log($high / $centre)) > abs(log($low / $centre))} {
        return $high
    }
    return $low
}

proc model::write_trace {result path} {
    set channel [open $path w]
    puts $channel [join [dict get $result trace_columns] " "]
    foreach row [dict get $result trace] {
        set fields {}
        foreach value $row {
            if {[string is double -strict $value]} {
                lappend fields [format %.6g $value]
            } else {
                lappend fields nan
            }
        }
        puts $channel [join $fields " "]
    }
    close $channel
}
