# ------------------------------------------------------------------------------
# loop_gain.tcl    loop bandwidth and phase margin from block figures
# ------------------------------------------------------------------------------
# The dual-path loop's open-loop gain is
#
#     G(s) = 1/(N s) * [ Icp Kz / (s Cz) + Ip Kp Rp / (1 + s Rp Cp) ] * exp(-s T/2)
#
# with Kz and Kp in Hz/V, so the factors of 2 pi of the detector and of the
# oscillator cancel. The PFD samples the phase once a reference period T and
# the pumps hold their charge until the next edge, which is taken as a delay
# of half a period.

source [file join [file dirname [file normalize [info script]]] tank.tcl]

namespace eval loop {
    namespace export gain crossover phase_margin figures rp_table
    variable ratio       32
    variable bands       16
    variable search_low  10e3
    variable search_high 100e6
    variable fref_step   0.1e6
    variable param_keys  {icp ip kz kp rp cz cp ratio period}
    variable fit_keys    {x0 xu z1 z2 z3 xp vcm}
    variable block_keys  {vz_th_low vz_th_high rp cz cp i_up i_dn ip_up ip_dn}
}

# ==============================================================================
# Open-loop gain
# ==============================================================================

proc loop::check_numbers {dictionary keys what} {
    foreach key $keys {
        if {![dict exists $dictionary $key]} {
            error "$what has no $key"
        }
        foreach value [dict get $dictionary $key] {
            if {![string is double -strict $value]} {
                error "$what $key holds '$value', not a number"
            }
        }
    }
}

proc loop::check_params {params} {
    variable param_keys
    check_numbers $params $param_keys "loop parameter set"
    foreach key {ratio cz rp} {
        if {[dict get $params $key] <= 0} {
            error "loop parameter $key must be positive"
        }
    }
    foreach key {icp ip kz kp cp period} {
        if {[dict get $params $key] < 0} {
            error "loop parameter $key is negative"
        }
    }
}

# The bracket of the two paths as {re im} at angular frequency omega.
proc loop::paths {params omega} {
    lassign [lmap key {icp ip kz kp rp cz cp} {dict get $params $key}] icp ip kz kp rp cz cp
    set tau [expr {$rp * $cp}]
    set proportional [expr {$ip * $kp * $rp / (1.0 + ($omega * $tau) ** 2)}]
    set re $proportional
    set im [expr {-$icp * $kz / ($omega * $cz) - $proportional * $omega * $tau}]
    return [list $re $im]
}

proc loop::gain {params f} {
    check_params $params
    if {$f <= 0} {
        error "loop gain needs a positive frequency"
    }
    set omega [expr {2 * acos(-1) * $f}]
    lassign [paths $params $omega] re im
    set scale [expr {$omega * [dict get $params ratio]}]
    set delay [expr {$omega * [dict get $params period] / 2.0}]

    # 1/(N s) turns {re im} into {im -re}/(omega N)
    set base_re [expr {$im / $scale}]
    set base_im [expr {-$re / $scale}]
    return [list [expr {$base_re * cos($delay) + $base_im * sin($delay)}] \
                 [expr {$base_im * cos($delay) - $base_re * sin($delay)}]]
}

proc loop::magnitude {params f} {
    lassign [gain $params $f] re im
    return [expr {hypot($re, $im)}]
}

# Phase in degrees, unwrapped: the delay can carry it below -180.
proc loop::phase {params f} {
    check_params $params
    if {$f <= 0} {
        error "loop phase needs a positive frequency"
    }
    set omega [expr {2 * acos(-1) * $f}]
    lassign [paths $params $omega] re im
    set degrees [expr {180.0 / acos(-1)}]
    return [expr {-90.0 + atan2($im, $re) * $degrees - $omega * [dict get $params period] / 2.0 * $degrees}]
}

# ==============================================================================
# Crossover and phase margin
# ==============================================================================
# |G| falls monotonically with frequency for any non-negative parameters, so
# a bisection on a log scale finds the one crossing.

proc loop::crossover {params} {
    variable search_low
    variable search_high
    set low $search_low
    set high $search_high
    if {[magnitude $params $low] <= 1.0} {
        error "loop gain is below unity at [format %.3g $low] Hz, no crossover in the search range"
    }
    if {[magnitude $params $high] >= 1.0} {
        error "loop gain is above unity at [format %.3g $high] Hz, no crossover in the search range"
    }
    for {set step 0} {$step < 100 && $high / $low > 1.0 + 1e-12} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude $params $middle] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc loop::phase_margin {params} {
    return [expr {180.0 + [phase $params [crossover $params]]}]
}

# ==============================================================================
# Worst case over the targets
# ==============================================================================

# Current of a flat {vz current ...} table at vz, linearly interpolated.
proc loop::current_at {table vz} {
    if {[llength $table] < 4 || [llength $table] % 2} {
        error "pump table '$table' is not a list of two or more vz and current pairs"
    }
    set points [dict keys $table]
    if {[llength $points] * 2 != [llength $table]} {
        error "pump table repeats a vz"
    }
    foreach {vz_left current_left} [lrange $table 0 end-2] {vz_right current_right} [lrange $table 2 end] {
        if {$vz_right <= $vz_left} {
            error "pump table vz values are not rising"
        }
        if {$vz >= $vz_left && $vz <= $vz_right} {
            return [expr {$current_left + ($vz - $vz_left) / ($vz_right - $vz_left) * ($current_right - $current_left)}]
        }
    }
    error "vz = [format %.3f $vz] V lies outside the pump table"
}

# Records are dicts {offset bw pm kp kz}. The lowest bandwidth and phase
# margin and the highest bandwidth over the records, with the gains of the
# target farthest from the band centre.
proc loop::worst {records} {
    if {[llength $records] == 0} {
        error "no targets to take a worst case from"
    }
    set first [lindex $records 0]
    set result [dict create bw_min [dict get $first bw] bw_max [dict get $first bw] pm_min [dict get $first pm]]
    set farthest $first
    foreach record [lrange $records 1 end] {
        dict set result bw_min [expr {min([dict get $result bw_min], [dict get $record bw])}]
        dict set result bw_max [expr {max([dict get $result bw_max], [dict get $record bw])}]
        dict set result pm_min [expr {min([dict get $result pm_min], [dict get $record pm])}]
        if {[dict get $record offset] > [dict get $farthest offset]} {
            set farthest $record
        }
    }
    dict set result kp [dict get $farthest kp]
    dict set result kz [dict get $farthest kz]
    return $result
}

# Reference frequencies: one value, or a {low high} range in even steps of at
# most fref_step.
proc loop::references {fref} {
    variable fref_step
    if {[llength $fref] == 1} {
        return $fref
    }
    lassign $fref low high
    if {[llength $fref] != 2 || $high <= $low} {
        error "reference '$fref' is neither a frequency nor a rising {low high} pair"
    }
    set count [expr {int(ceil(($high - $low) / $fref_step - 1e-9))}]
    set references {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend references [expr {$low + ($high - $low) * $index / $count}]
    }
    return $references
}

# ==============================================================================
# Loop figures over the bands in use
# ==============================================================================

proc loop::figures {fit blocks rp_table fref} {
    variable ratio
    variable bands
    variable fit_keys
    variable block_keys
    check_numbers $fit $fit_keys "tank fit"
    check_numbers $blocks $block_keys "block figures"
    check_numbers [dict create fref $fref] fref "reference"
    if {[llength $rp_table] != $bands} {
        error "Rp table holds [llength $rp_table] entries, expected $bands"
    }
    set icp_table_up [dict get $blocks i_up]
    set icp_table_dn [dict get $blocks i_dn]
    set ip [expr {([dict get $blocks ip_up] + [dict get $blocks ip_dn]) / 2.0}]
    set low [dict get $blocks vz_th_low]
    set high [dict get $blocks vz_th_high]

    set records [dict create]
    foreach reference [references $fref] {
        set target [expr {$ratio * $reference}]
        set band [tank::nearest_band $fit $target]
        set code [lindex $rp_table $band]
        if {![string is integer -strict $code] || $code < 0 || $code >= [llength [dict get $blocks rp]]} {
            error "band $band takes rp_sel '$code', which has no measured Rp"
        }
        set vz [tank::lock_vz $fit $band $target $low $high]
        set kz [tank::gain_z $fit $band $vz]
        set kp [tank::gain_p $fit $band $vz]
        set params [dict create ratio $ratio period [expr {1.0 / $reference}] \
                        icp [expr {([current_at $icp_table_up $vz] + [current_at $icp_table_dn $vz]) / 2.0}] \
                        ip $ip kz $kz kp $kp rp [lindex [dict get $blocks rp] $code] \
                        cz [dict get $blocks cz] cp [dict get $blocks cp]]
        set offset [expr {abs($target - [tank::frequency $fit $band [dict get $fit vcm]])}]
        dict lappend records $band [dict create offset $offset bw [crossover $params] \
                                        pm [phase_margin $params] kp $kp kz $kz]
    }

    set result {}
    foreach band [lsort -integer [dict keys $records]] {
        lappend result [dict merge [dict create band $band rp_sel [lindex $rp_table $band]] \
                                   [worst [dict get $records $band]]]
    }
    return $result
}

# ==============================================================================
# Rp table of the logic
# ==============================================================================
# The table is one case statement on the band code in a module of its own,
# each arm assigning one sized literal to the same output. An arm may list
# several codes, and a default arm fills the codes no other arm names. A code
# named twice, a code left out, or any other text inside the case fails.

proc loop::literal {text width} {
    if {![regexp {^(\d+)'([dDhHbB])([0-9a-fA-F_]+)$} $text match size base digits]} {
        error "'$text' is not a sized literal"
    }
    if {$size != $width} {
        error "'$text' is not $width bits wide"
    }
    set digits [string map {_ {}} $digits]
    switch -- [string tolower $base] {
        d {
            if {![string is digit -strict $digits]} {
                error "'$text' is not a decimal literal"
            }
            set value [scan $digits %d]
        }
        h {
            set value [scan $digits %x]
        }
        b {
            if {![regexp {^[01]+$} $digits]} {
                error "'$text' is not a binary literal"
            }
            set value 0
            foreach bit [split $digits {}] {
                set value [expr {2 * $value + $bit}]
            }
        }
    }
    if {$value >= (1 << $width)} {
        error "'$text' does not fit in $width bits"
    }
    return $value
}

proc loop::rp_table {path} {
    variable bands
    if {![file readable $path]} {
        error "Rp table $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # comments out, then the case body
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all -line {//.*$} $text {} text
    if {![regexp {\mmodule\s+\w+.*\mendmodule\M} $text]} {
        error "$path holds no module"
    }
    if {[regexp -all {\mcase\s*\(} $text] != 1} {
        error "$path must hold exactly one case statement"
    }
    if {![regexp {\mcase\s*\(\s*\w+\s*\)(.*?)\mendcase\M} $text match body]} {
        error "$path: case statement does not parse"
    }

    set table [dict create]
    set fallback {}
    set output {}
    foreach arm [split [string trim $body] ";"] {
        set arm [string trim $arm]
        if {$arm eq {}} {
            continue
        }
        if {![regexp {^(.+?)\s*:\s*(\w+)\s*=\s*(\S+)$} $arm match labels name value]} {
            error "$path: case arm '$arm' does not parse"
        }
        if {$output eq {}} {
            set output $name
        } elseif {$name ne $output} {
            error "$path: case arm '$arm' assigns $name, not $output"
        }
        set value [literal $value 3]
        if {[string trim $labels] eq "default"} {
            if {$fallback ne {}} {
                error "$path: two default arms"
            }
            set fallback $value
            continue
        }
        foreach label [split $labels ,] {
            set code [literal [string trim $label] 4]
            if {[dict exists $table $code]} {
                error "$path: band code $code is listed twice"
            }
            dict set table $code $value
        }
    }

    set result {}
    for {set code 0} {$code < $bands} {incr code} {
        if {[dict exists $table $code]} {
            lappend result [dict get $table $code]
        } elseif {$fallback ne {}} {
            lappend result $fallback
        } else {
            error "$path: band code $code has no Rp entry"
        }
    }
    return $result
}
