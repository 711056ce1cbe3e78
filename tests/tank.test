# ------------------------------------------------------------------------------
# tank.test    tests of the tank-fit frequency and gains
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib tank.tcl]

proc near {actual expected tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# band 0 at 4.4 GHz and band 15 at 3.52 GHz at vz = vp = vcm
set pi 3.14159265358979
set x_top [expr {1.0 / pow(2 * $pi * 4.4e9, 2)}]
set x_bottom [expr {1.0 / pow(2 * $pi * 3.52e9, 2)}]
set fit [dict create x0 $x_top xu [expr {($x_bottom - $x_top) / 15.0}] z1 -3.46e-22 z2 0.0 z3 0.0 \
             xp -2.64e-23 vcm 0.9]

test frequency-top {band 0 at vcm is 4.4 GHz} -body {
    near [tank::frequency $fit 0 0.9] 4.4e9 1e3
} -result 1

test frequency-bottom {band 15 at vcm is 3.52 GHz} -body {
    near [tank::frequency $fit 15 0.9] 3.52e9 1e3
} -result 1

test frequency-vz {a higher vz raises the frequency} -body {
    expr {[tank::frequency $fit 8 1.0] > [tank::frequency $fit 8 0.8]}
} -result 1

test gain-z {Kz against a finite difference} -body {
    set numeric [expr {([tank::frequency $fit 8 0.901] - [tank::frequency $fit 8 0.899]) / 0.002}]
    list [near [tank::gain_z $fit 8 0.9] $numeric 1e5] [expr {$numeric > 0}]
} -result {1 1}

test gain-p {Kp against a finite difference} -body {
    set numeric [expr {([tank::frequency $fit 8 0.9 0.901] - [tank::frequency $fit 8 0.9 0.899]) / 0.002}]
    near [tank::gain_p $fit 8 0.9] $numeric 1e4
} -result 1

test gain-z-cubic {the cubic terms enter Kz} -body {
    set curved [dict replace $fit z2 1e-22 z3 -2e-22]
    set numeric [expr {([tank::frequency $curved 8 1.201] - [tank::frequency $curved 8 1.199]) / 0.002}]
    near [tank::gain_z $curved 8 1.2] $numeric 1e5
} -result 1

test nearest-low {a target just below band 7 picks band 7} -body {
    tank::nearest_band $fit [expr {[tank::frequency $fit 7 0.9] - 1e6}]
} -result 7

test nearest-high {a target just above band 8 picks band 8} -body {
    tank::nearest_band $fit [expr {[tank::frequency $fit 8 0.9] + 1e6}]
} -result 8

test lock-vz {vz_lock puts the band on the target} -body {
    set target [expr {[tank::frequency $fit 8 0.9] + 20e6}]
    near [tank::frequency $fit 8 [tank::lock_vz $fit 8 $target 0.4 1.3]] $target 1e3
} -result 1

test lock-vz-out-of-reach {a target out of the band's reach fails} -body {
    tank::lock_vz $fit 0 3.0e9 0.4 1.3
} -returnCodes error -match glob -result {*does not reach*}

test missing-key {a fit without xp fails} -body {
    tank::frequency [dict remove $fit xp] 8 0.9
} -returnCodes error -match glob -result {*no number for xp*}

test garbled-key {a fit with text for z1 fails} -body {
    tank::frequency [dict replace $fit z1 abc] 8 0.9
} -returnCodes error -match glob -result {*no number for z1*}
