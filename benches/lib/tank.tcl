# ------------------------------------------------------------------------------
# tank.tcl    oscillator frequency and gains from the tank fit
# ------------------------------------------------------------------------------
# The fit describes the tank by X = 1/(2 pi f)^2 = L C, with
#
#     X = x0 + n xu + z1 d + z2 d^2 + z3 d^3 + xp (vp - vcm),   d = vz - vcm
#
# for band code n. Kz and Kp follow from df/dX = -f / (2 X).

namespace eval tank {
    namespace export frequency gain_z gain_p nearest_band lock_vz
    variable pi 3.14159265358979
}

proc tank::check {fit} {
    foreach key {x0 xu z1 z2 z3 xp vcm} {
        if {![dict exists $fit $key] || ![string is double -strict [dict get $fit $key]]} {
            error "the tank fit has no number for $key"
        }
    }
}

proc tank::capacitance {fit band vz vp} {
    check $fit
    dict with fit {
        set d [expr {$vz - $vcm}]
        set x [expr {$x0 + $band * $xu + $z1 * $d + $z2 * $d * $d + $z3 * $d * $d * $d + $xp * ($vp - $vcm)}]
    }
    if {$x <= 0} {
        error "the tank fit gives no frequency at band $band, vz $vz, vp $vp"
    }
    return $x
}

proc tank::frequency {fit band vz {vp {}}} {
    variable pi
    if {$vp eq {}} {
        set vp [dict get $fit vcm]
    }
    return [expr {1.0 / (2.0 * $pi * sqrt([capacitance $fit $band $vz $vp]))}]
}

# ==============================================================================
# Gains
# ==============================================================================

proc tank::gain_z {fit band vz} {
    set vcm [dict get $fit vcm]
    set x [capacitance $fit $band $vz $vcm]
    set d [expr {$vz - $vcm}]
    set slope [expr {[dict get $fit z1] + 2.0 * [dict get $fit z2] * $d + 3.0 * [dict get $fit z3] * $d * $d}]
    return [expr {-[frequency $fit $band $vz] / (2.0 * $x) * $slope}]
}

proc tank::gain_p {fit band vz} {
    set x [capacitance $fit $band $vz [dict get $fit vcm]]
    return [expr {-[frequency $fit $band $vz] / (2.0 * $x) * [dict get $fit xp]}]
}

# ==============================================================================
# Calibration result
# ==============================================================================
# The search and its check window leave the band whose frequency at vz = vcm
# lies nearest the target. lock_vz then puts that band on the target, with the
# root nearest vcm inside the vz window from low to high.

proc tank::nearest_band {fit target} {
    set best 0
    set distance Inf
    set vcm [dict get $fit vcm]
    for {set band 0} {$band < 16} {incr band} {
        set away [expr {abs([frequency $fit $band $vcm] - $target)}]
        if {$away < $distance} {
            set best $band
            set distance $away
        }
    }
    return $best
}

proc tank::lock_vz {fit band target low high} {
    set vz_step 1e-3
    set vcm [dict get $fit vcm]
    set offset_at [list apply {{fit band target vz} {
        expr {[tank::frequency $fit $band $vz] - $target}
    }} $fit $band $target]
    if {[{*}$offset_at $vcm] == 0} {
        return $vcm
    }
    set reach [expr {max($vcm - $low, $high - $vcm)}]
    set bracket {}
    for {set step 1} {$bracket eq {} && ($step - 1) * $vz_step < $reach} {incr step} {
        foreach side {-1 1} {
            set inner [expr {$vcm + $side * ($step - 1) * $vz_step}]
            set outer [expr {$vcm + $side * $step * $vz_step}]
            set outer [expr {min(max($outer, $low), $high)}]
            if {$inner < $low || $inner > $high || $outer == $inner} {
                continue
            }
            if {[{*}$offset_at $inner] * [{*}$offset_at $outer] <= 0} {
                set bracket [list $inner $outer]
                break
            }
        }
    }
    if {$bracket eq {}} {
        error "band $band does not reach [format %.4f [expr {$target / 1e9}]] GHz with vz inside $low to $high V"
    }
    lassign $bracket inner outer
    set at_inner [{*}$offset_at $inner]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($inner + $outer) / 2.0}]
        set at_middle [{*}$offset_at $middle]
        if {$at_middle * $at_inner > 0} {
            set inner $middle
            set at_inner $at_middle
        } else {
            set outer $middle
        }
    }
    return [expr {($inner + $outer) / 2.0}]
}
