# ------------------------------------------------------------------------------
# netlist.tcl    transistor count of a SPICE hierarchy
# ------------------------------------------------------------------------------

namespace eval netlist {
    namespace export subcircuits transistors
}

# ==============================================================================
# Subcircuit definitions
# ==============================================================================
# Returns a dict from lower-case subcircuit name to the list of subcircuit
# names its instances call, continuation lines joined and comments dropped.

proc netlist::subcircuits {text} {
    set joined {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation line with nothing to continue"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set definitions [dict create]
    set current {}
    foreach line $joined {
        set line [string tolower [regsub {\s;.*$|\$.*$} $line {}]]
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$current ne {}} {
                    error "subcircuit [lindex $words 1] opens inside $current"
                }
                set current [lindex $words 1]
                dict set definitions $current {}
            }
            .ends {
                if {$current eq {}} {
                    error ".ends with no open subcircuit"
                }
                set current {}
            }
            x* {
                if {$current eq {}} {
                    continue
                }
                set called {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] < 0} {
                        set called $word
                    }
                }
                dict lappend definitions $current $called
            }
        }
    }
    if {$current ne {}} {
        error "subcircuit $current is never closed"
    }
    return $definitions
}

# ==============================================================================
# Transistor count
# ==============================================================================
# Kit transistors below top, each instance counted once per call path. A
# called subcircuit that is neither defined nor a kit device is an error.

proc netlist::transistors {definitions top} {
    set top [string tolower $top]
    if {![dict exists $definitions $top]} {
        error "subcircuit $top is not defined"
    }
    set count 0
    foreach called [dict get $definitions $top] {
        if {[regexp {^sky130_fd_pr__(special_)?[np]fet} $called]} {
            incr count
        } elseif {[dict exists $definitions $called]} {
            incr count [transistors $definitions $called]
        } elseif {![string match sky130_fd_pr__* $called]} {
            error "subcircuit $called, called from $top, is not defined"
        }
    }
    return $count
}
