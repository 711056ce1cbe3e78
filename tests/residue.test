# ------------------------------------------------------------------------------
# residue.test    tests of the varactor charge residue reading
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib residue.tcl]

# Windows centred at 110 and 290 ns, 180 ns apart, on a 100 pF hold.
# Each case echoes vz's fall and the control's in uV and the gate's offset in
# mV.
proc echoed {args} {
    set lines {}
    foreach {index vz_drop control_drop gate} $args {
        lappend lines "residue_case $index $vz_drop $control_drop $gate"
    }
    return "Circuit: * varactor charge residue\n[join $lines \n]\nresidue_done\n"
}

proc nano {value} {
    return [format %.2f [expr {$value * 1e9}]]
}

# ==============================================================================
# Charge loss
# ==============================================================================

test loss-known {1 mV lost from 100 pF over 180 ns reads 555.56 nA} -body {
    set result [residue::cases [echoed 0 1000 0 2] 1]
    list [nano [dict get [lindex $result 0] loss]] [nano [dict get [lindex $result 0] control]]
} -result {555.56 0.00}

test loss-gain {a rising vz reads as a negative loss} -body {
    nano [dict get [lindex [residue::cases [echoed 0 -500 0 0] 1] 0] loss]
} -result -277.78

test loss-control {the control's own drift is read apart from vz} -body {
    set result [lindex [residue::cases [echoed 0 0 2000 0] 1] 0]
    list [nano [dict get $result loss]] [nano [dict get $result control]]
} -result {0.00 1111.11}

test loss-order {cases come back in their own order, whatever the echo order} -body {
    set result [residue::cases [echoed 1 2000 0 0 0 1000 0 0] 2]
    lmap case $result {nano [dict get $case loss]}
} -result {555.56 1111.11}

test gate-offset {the gate's mean above var_filt is kept} -body {
    format %.4f [dict get [lindex [residue::cases [echoed 0 0 0 2.3] 1] 0] gate_offset]
} -result 0.0023

test cases-missing {a case that was not echoed fails} -body {
    residue::cases [echoed 0 0 0 0] 2
} -returnCodes error -match glob -result {*1 of 2 cases*}

test cases-garbled {a garbled value fails} -body {
    residue::cases [echoed 0 nan? 0 0] 1
} -returnCodes error -match glob -result {*not a number*}

test cases-twice {a case echoed twice fails} -body {
    residue::cases [echoed 0 0 0 0 0 0 0 0] 2
} -returnCodes error -match glob -result {*not a new case number*}

test cases-empty {an output without cases fails} -body {
    residue::cases "residue_done\n" 1
} -returnCodes error -match glob -result {*0 of 1 cases*}

# ==============================================================================
# Static phase error
# ==============================================================================

test error-known {16 nA against 64 uA over 8 ns is 2 ps} -body {
    format %.3f [residue::error_ps 16e-9 64e-6 8e-9]
} -result 2.000

test error-sign {a gain of charge gives a negative error} -body {
    format %.3f [residue::error_ps -8e-9 64e-6 8e-9]
} -result -1.000

test error-no-pump {a pump current of zero fails} -body {
    residue::error_ps 16e-9 0 8e-9
} -returnCodes error -match glob -result {*not positive*}
