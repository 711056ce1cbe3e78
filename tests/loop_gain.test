# ------------------------------------------------------------------------------
# loop_gain.test    tests of the loop bandwidth and phase margin
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loop_gain.tcl]
set cases [file join $root tests cases]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

proc relative {actual expected tolerance} {
    expr {abs($actual / $expected - 1.0) <= $tolerance}
}

set pi [expr {acos(-1)}]

# ==============================================================================
# Closed forms
# ==============================================================================
# With no Cp and no delay the loop is a single path with a zero:
#
#     G(jw) = K/(jw) * (1 + wz/(jw)),   K = Ip Kp Rp / N,   wz = Icp Kz / (Cz Ip Kp Rp)
#
# so wc^2 = (K^2 + sqrt(K^4 + 4 K^2 wz^2)) / 2 and the margin is atan(wc/wz).
# The values are the typical design point: fc near 2 MHz, fz near 0.42 MHz.

set design [dict create icp 50e-6 ip 400e-6 kz 424e6 kp 32.4e6 rp 30.2e3 cz 20.6e-12 cp 0.0 \
                        ratio 32 period 0.0]
set K  [expr {400e-6 * 32.4e6 * 30.2e3 / 32}]
set wz [expr {50e-6 * 424e6 / (20.6e-12 * 400e-6 * 32.4e6 * 30.2e3)}]
set wc [expr {sqrt(($K ** 2 + sqrt($K ** 4 + 4 * $K ** 2 * $wz ** 2)) / 2)}]
set fc [expr {$wc / (2 * $pi)}]
set pm [expr {atan($wc / $wz) * 180 / $pi}]

test gain-value {G at 1 MHz against the closed form, signs included} -body {
    set w [expr {2 * $pi * 1e6}]
    lassign [loop::gain $design 1e6] re im
    list [relative $re [expr {-$K * $wz / $w ** 2}] 1e-9] [relative $im [expr {-$K / $w}] 1e-9]
} -result {1 1}

test gain-delay {half a reference period of delay turns G at 1 MHz by w T/2} -body {
    set w [expr {2 * $pi * 1e6}]
    lassign [loop::gain [dict replace $design period 8e-9] 1e6] re im
    list [relative [expr {hypot($re, $im)}] [expr {$K / $w * hypot(1, $wz / $w)}] 1e-9] \
         [near [expr {atan2($im, $re)}] [expr {-$pi / 2 - atan($wz / $w) - $w * 8e-9 / 2}] 1e-9]
} -result {1 1}

test crossover-closed {crossover of the single path with a zero} -body {
    list [relative [loop::crossover $design] $fc 1e-4] [expr {$fc > 1.5e6 && $fc < 2.5e6}]
} -result {1 1}

test margin-closed {phase margin of the single path with a zero} -body {
    near [loop::phase_margin $design] $pm 0.01
} -result 1

test margin-delay {half a reference period of delay takes wc T/4 off the margin} -body {
    set delayed [dict replace $design period 8e-9]
    list [relative [loop::crossover $delayed] $fc 1e-4] \
         [near [loop::phase_margin $delayed] [expr {$pm - $wc * 8e-9 / 2 * 180 / $pi}] 0.01]
} -result {1 1}

# Proportional path alone with Cp: G = K / (jw (1 + jw tau)), so
# wc^2 = (sqrt(1 + 4 K^2 tau^2) - 1) / (2 tau^2) and the margin is 90 - atan(wc tau).
test margin-pole {proportional path with the Cp pole} -body {
    set tau [expr {30.2e3 * 2e-12}]
    set pole [dict replace $design icp 0.0 cp 2e-12]
    set w [expr {sqrt((sqrt(1 + 4 * $K ** 2 * $tau ** 2) - 1) / (2 * $tau ** 2))}]
    list [relative [loop::crossover $pole] [expr {$w / (2 * $pi)}] 1e-4] \
         [near [loop::phase_margin $pole] [expr {90 - atan($w * $tau) * 180 / $pi}] 0.01]
} -result {1 1}

test margin-wraps {a delay past -180 degrees reads a negative margin} -body {
    expr {[loop::phase_margin [dict replace $design period 500e-9]] < 0}
} -result 1

test crossover-low {a loop below unity at 10 kHz fails} -body {
    loop::crossover [dict replace $design icp 0.0 ip 1e-9]
} -returnCodes error -match glob -result {*below unity*}

test crossover-high {a loop above unity at 100 MHz fails} -body {
    loop::crossover [dict replace $design ip 1.0]
} -returnCodes error -match glob -result {*above unity*}

test gain-missing {a missing parameter fails} -body {
    loop::gain [dict remove $design cz] 1e6
} -returnCodes error -result {loop parameter set has no cz}

test gain-garbled {a parameter that is not a number fails} -body {
    loop::gain [dict replace $design kp fast] 1e6
} -returnCodes error -match glob -result {*kp holds 'fast'*}

# ==============================================================================
# Worst case and pump tables
# ==============================================================================

set records [list \
    [dict create offset 5e6  bw 2.1e6 pm 60.0 kp 33e6 kz 420e6] \
    [dict create offset 20e6 bw 1.8e6 pm 64.0 kp 31e6 kz 380e6] \
    [dict create offset 12e6 bw 2.4e6 pm 57.0 kp 35e6 kz 450e6]]

test worst-forward {lowest and highest bandwidth, lowest margin, gains of the farthest target} -body {
    set worst [loop::worst $records]
    lmap key {bw_min bw_max pm_min kp kz} {dict get $worst $key}
} -result {1800000.0 2400000.0 57.0 31e6 380e6}

test worst-reverse {the same records in the other order} -body {
    set worst [loop::worst [lreverse $records]]
    lmap key {bw_min bw_max pm_min kp kz} {dict get $worst $key}
} -result {1800000.0 2400000.0 57.0 31e6 380e6}

test worst-empty {no records fail} -body {
    loop::worst {}
} -returnCodes error -match glob -result {*no targets*}

test current-between {pump current between two vz points} -body {
    near [loop::current_at {0.40 50e-6 0.625 52e-6 0.85 51e-6} 0.5125] 51e-6 1e-15
} -result 1

test current-outside {vz outside the table fails} -body {
    loop::current_at {0.40 50e-6 0.625 52e-6} 1.0
} -returnCodes error -match glob -result {*outside the pump table*}

test current-garbled {an odd table fails} -body {
    loop::current_at {0.40 50e-6 0.625} 0.5
} -returnCodes error -match glob -result {*not a list of two or more*}

test references-range {121.9 to 128.1 MHz in steps of at most 0.1 MHz} -body {
    set references [loop::references {121.9e6 128.1e6}]
    set widest 0
    foreach this [lrange $references 0 end-1] next [lrange $references 1 end] {
        set widest [expr {max($widest, $next - $this)}]
    }
    list [llength $references] [lindex $references 0] [lindex $references end] [expr {$widest <= 0.1e6 + 1}]
} -result {63 121900000.0 128100000.0 1}

# ==============================================================================
# Figures over the bands
# ==============================================================================
# A tank linear in vz, with Kz = 424 MHz/V and Kp = 32.4 MHz/V at 4.0 GHz and
# band 8 centred there, 51.8 MHz a band. With Cp at zero the figures of the
# band at 4.0 GHz have the closed form above, less the delay.

set x4 [expr {1.0 / (2 * $pi * 4e9) ** 2}]
set unit [expr {2 * $x4 * 51.8e6 / 4e9}]
set fit [dict create x0 [expr {$x4 - 8 * $unit}] xu $unit z1 [expr {-2 * $x4 * 424e6 / 4e9}] z2 0.0 z3 0.0 \
                     xp [expr {-2 * $x4 * 32.4e6 / 4e9}] vcm 0.9]
set blocks [dict create vcm 0.89 vz_th_low 0.40 vz_th_high 1.30 \
                        rp {23.1e3 26.6e3 30.2e3 33.7e3 38.5e3} cz 20.6e-12 cp 0.0 \
                        i_up {0.40 49e-6 0.85 49e-6 1.30 49e-6} i_dn {0.40 51e-6 0.85 51e-6 1.30 51e-6} \
                        ip_up 392e-6 ip_dn 408e-6]
set hand {0 0 0 1 1 1 2 2 2 2 3 3 3 4 4 4}

proc frequency_of {fit band vz} {
    set x [expr {[dict get $fit x0] + $band * [dict get $fit xu] + [dict get $fit z1] * ($vz - [dict get $fit vcm])}]
    expr {1.0 / (2 * acos(-1) * sqrt($x))}
}

test figures-centre {band 8 at 4.0 GHz: gains and the closed-form loop} -body {
    set result [loop::figures $fit $blocks $hand 125e6]
    set band [lindex $result 0]
    list [llength $result] [dict get $band band] [dict get $band rp_sel] \
         [relative [dict get $band kz] 424e6 1e-9] [relative [dict get $band kp] 32.4e6 1e-9] \
         [relative [dict get $band bw_min] $fc 1e-4] [relative [dict get $band bw_max] $fc 1e-4] \
         [near [dict get $band pm_min] [expr {$pm - $wc * 8e-9 / 2 * 180 / $pi}] 0.01]
} -result {1 8 2 1 1 1 1 1}

test figures-order {a higher code adds capacitance, so 30 MHz under band 8 is band 9} -body {
    dict get [lindex [loop::figures $fit $blocks $hand [expr {(4e9 - 30e6) / 32}]] 0] band
} -result 9

test lock-vz {vz that puts band 8 10 MHz above its centre} -body {
    set target [expr {4e9 + 10e6}]
    set x [expr {1.0 / (2 * $pi * $target) ** 2}]
    near [tank::lock_vz $fit 8 $target 0.40 1.30] [expr {0.9 + ($x - $x4) / [dict get $fit z1]}] 1e-9
} -result 1

test lock-outside {a target the window cannot reach fails} -body {
    tank::lock_vz $fit 8 4.5e9 0.40 1.30
} -returnCodes error -match glob -result {band 8 does not reach*}

test figures-range {the reference range uses the bands nearest its targets} -body {
    set bands {}
    for {set step 0} {$step <= 62} {incr step} {
        set target [expr {32 * (121.9e6 + 0.1e6 * $step)}]
        set best 0
        for {set band 1} {$band < 16} {incr band} {
            if {abs([frequency_of $fit $band 0.9] - $target) < abs([frequency_of $fit $best 0.9] - $target)} {
                set best $band
            }
        }
        lappend bands $best
    }
    set result [loop::figures $fit $blocks $hand {121.9e6 128.1e6}]
    list [expr {[lmap entry $result {dict get $entry band}] eq [lsort -integer -unique $bands]}] \
         [llength $result] \
         [lsort -unique [lmap entry $result {expr {[dict get $entry bw_min] <= [dict get $entry bw_max]}}]]
} -result {1 5 1}

test figures-missing {block figures without Cz fail} -body {
    loop::figures $fit [dict remove $blocks cz] $hand 125e6
} -returnCodes error -result {block figures has no cz}

test figures-fit {a tank fit without xp fails} -body {
    loop::figures [dict remove $fit xp] $blocks $hand 125e6
} -returnCodes error -result {tank fit has no xp}

test figures-table {an Rp table of 15 entries fails} -body {
    loop::figures $fit $blocks [lrange $hand 0 14] 125e6
} -returnCodes error -match glob -result {*15 entries*}

test figures-code {an rp_sel with no measured Rp fails} -body {
    loop::figures $fit $blocks [lreplace $hand 8 8 7] 125e6
} -returnCodes error -match glob -result {band 8 takes rp_sel '7'*}

# ==============================================================================
# Rp table
# ==============================================================================

test rp_table-good {one arm a code} -body {
    loop::rp_table [file join $cases rp_table_good.sv]
} -result {0 0 0 1 1 1 2 2 2 2 3 3 3 4 4 4}

test rp_table-grouped {grouped arms, comments and a default} -body {
    loop::rp_table [file join $cases rp_table_grouped.sv]
} -result {0 0 0 1 1 1 2 2 2 2 3 3 3 4 4 4}

test rp_table-missing {a code left out fails} -body {
    loop::rp_table [file join $cases rp_table_missing.sv]
} -returnCodes error -match glob -result {*band code 9 has no Rp entry}

test rp_table-duplicate {a code listed twice fails} -body {
    loop::rp_table [file join $cases rp_table_duplicate.sv]
} -returnCodes error -match glob -result {*band code 7 is listed twice}

test rp_table-garbled {an arm that is not a literal fails} -body {
    loop::rp_table [file join $cases rp_table_garbled.sv]
} -returnCodes error -match glob -result {*'3'dx' is not a sized literal}

test rp_table-absent {a missing file fails} -body {
    loop::rp_table [file join $cases no_such_table.sv]
} -returnCodes error -match glob -result {*is missing}
