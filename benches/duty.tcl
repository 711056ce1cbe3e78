# ------------------------------------------------------------------------------
# duty.tcl    duty loops' damping and the nominal quadrature at the least swing
# ------------------------------------------------------------------------------
# One run of the phase generator without mismatch at the least swing that the
# tail trim can leave. The four phases' quadrature and duty are read once the
# loops have settled, then a short charge pulse goes into each trim net and
# each loop's answer, less a held run's, gives its damping (ring.tcl). The
# held run also gives the time at which the outputs settle, which must come
# before the bench's wait.

set here [file dirname [file normalize [info script]]]
foreach library {spice edges clocks drive ring} {
    source [file join $here lib $library.tcl]
}

set settings [spice::environment]
set vdd      [dict get $settings vdd]
set half     [expr {$vdd / 2.0}]
set folder   [dict get $settings dir]
set phases   {clk0 clk90 clk180 clk270}

# drive (drive.tcl), nominal window and kick. The pulse is 8 uA for 0.5 ns
# (4 fC), short against a ringing period of 4 ns or more, and moves a trim
# net of about 250 fF by some 16 mV.
set drive_frequency $drive::frequency
set drive_step      $drive::step
set record_from     $drive::record_from
set measure_from    $drive::measure_from
set kick_at         18e-9
set kick_current    8e-6
set kick_width      0.5e-9
set drive_stop      32e-9
set output_period   [expr {2.0 / $drive_frequency}]
set mean_step       50e-12
set floor           0.01

# settling: tolerance of each cycle about the last 2 ns before the kick, and
# the most that the figures may move from measure_from to the kick (the
# quadrature bench's limits)
set settle_duty     0.25
set settle_phase    0.5
set settled_duty    0.5
set settled_quad    1.0

# ==============================================================================
# Run
# ==============================================================================

drive::setup $settings
set swings [drive::swings $settings duty]
set common_mode [dict get $swings common_mode]
set low_swing   [dict get $swings low]

# The kicked run and a held run of the same deck without the pulses start
# side by side. The loops still drift slowly at the kick (about 0.05 mV/ns on
# trim_a at tt on the extracted block), and the difference of the two runs
# leaves the kick's answer alone. The held run is written from the start, so
# that the outputs' settling can be read from it.
set pulse [format "pwl(0 0 %g 0 %g %g %g %g %g 0)" $kick_at [expr {$kick_at + 20e-12}] $kick_current \
               [expr {$kick_at + $kick_width}] $kick_current [expr {$kick_at + $kick_width + 20e-12}]]
set saved {v(clk0) v(clk90) v(clk180) v(clk270) v(xquad.trim_a) v(xquad.trim_b)}
proc duty_deck {name pulse from} {
    global settings common_mode low_swing drive_frequency drive_step drive_stop saved
    set extra [join [list "ikick_a  0  xquad.trim_a  $pulse" "ikick_b  0  xquad.trim_b  $pulse"] "\n"]
    set lines [drive::divider_lines $settings "duty: phase generator at the least swing, $name" \
                   $common_mode $low_swing $drive_frequency $extra $saved]
    lappend lines "tran $drive_step $drive_stop $from $drive_step" \
                  "wrdata $name.txt [join $saved]" "echo ${name}_done" ".endc" ".end"
    return [join $lines "\n"]
}
set held_deck [duty_deck duty_held "dc 0" 0]
spice::start $settings [list duty_held $held_deck]
spice::run $settings duty_kicked [duty_deck duty_kicked $pulse $record_from]
spice::run $settings duty_held $held_deck

proc duty_table {name} {
    global folder saved drive_stop
    set table [edges::read_table [file join $folder $name.txt]]
    foreach vector [concat time $saved] {
        if {![dict exists $table $vector]} {
            error "vector $vector is missing from $name.txt"
        }
    }
    if {[lindex [dict get $table time] end] < $drive_stop * 0.999} {
        error "$name.txt ends at [lindex [dict get $table time] end] s"
    }
    return $table
}
set table [duty_table duty_held]
set kicked [duty_table duty_kicked]
set times [dict get $table time]

# ==============================================================================
# Nominal quadrature and duty, before the kick
# ==============================================================================

set rises {}
set duties {}
set duty_drift 0.0
foreach phase $phases {
    lassign [clocks::window_edges $times [dict get $table v($phase)] $half $measure_from $kick_at \
                 $output_period $phase] rise fall
    lappend rises $rise
    set cycles [clocks::duty_cycles $rise $fall]
    lappend duties [clocks::farthest $cycles 50.0]
    set duty_drift [expr {max($duty_drift, [clocks::spread $cycles])}]
}
set period [clocks::period [lindex $rises 0]]
set errors [clocks::quadrature_errors $rises $period]
set quad_drift 0.0
for {set index 0} {$index < 4} {incr index} {
    set lags [clocks::phase_lags [lindex $rises $index] [lindex $rises [expr {($index + 1) % 4}]] $period]
    set quad_drift [expr {max($quad_drift, [clocks::spread $lags])}]
}

# ==============================================================================
# Settling
# ==============================================================================
# Each phase's duty and the lag from each phase to the next, cycle by cycle
# from the start of the held run to the kick. The edges are taken without
# window_edges' period check because the first cycles after start-up are
# uneven.

set settled_from [expr {$kick_at - 2e-9}]
set run_rises {}
set settle_times {}
foreach phase $phases {
    set values [dict get $table v($phase)]
    set rise [clocks::inside [clocks::crossings $times $values $half rise] 0 $kick_at]
    set fall [clocks::inside [clocks::crossings $times $values $half fall] 0 $kick_at]
    lappend run_rises $rise
    lappend settle_times [clocks::settle_time $rise [clocks::duty_cycles $rise $fall] $settled_from $settle_duty]
}
for {set index 0} {$index < 4} {incr index} {
    set reference [lindex $run_rises $index]
    set lags [clocks::phase_lags $reference [lindex $run_rises [expr {($index + 1) % 4}]] $period]
    set count [expr {min([llength $lags], [llength $reference] - 1)}]
    lappend settle_times [clocks::settle_time [lrange $reference 0 $count] [lrange $lags 0 $count-1] \
                              $settled_from $settle_phase]
}
set settle [tcl::mathfunc::max {*}$settle_times]

puts [format "swing_low_v = %.4f" $low_swing]
set index 0
foreach departure $errors {
    puts [format "quad_nominal_pair%d_deg = %.3f" $index $departure]
    incr index
}
puts [format "quad_nominal_deg = %.3f" [expr {abs([clocks::largest $errors])}]]
puts [format "duty_nominal_pct = %.3f" [clocks::farthest $duties 50.0]]
puts [format "settle_ns = %.2f" [expr {$settle * 1e9}]]
puts [format "duty_drift_pct = %.3f" $duty_drift]
puts [format "quad_drift_deg = %.3f" $quad_drift]

# ==============================================================================
# Kick
# ==============================================================================
# Each trim net's mean over an output period in the kicked run, less the
# same in the held run, from the kick on. A loop that does not settle is
# kept as a failure, so that the settling check below still reports.

set failures {}
set results {}
foreach net {trim_a trim_b} {
    set response {}
    set rest [edges::time_mean $times [dict get $table v(xquad.$net)] [expr {$kick_at - 2e-9}] $kick_at]
    set held [ring::period_means $times [dict get $table v(xquad.$net)] $kick_at $drive_stop \
                  $output_period $mean_step]
    set moved [ring::period_means [dict get $kicked time] [dict get $kicked v(xquad.$net)] $kick_at $drive_stop \
                   $output_period $mean_step]
    foreach one $held other $moved {
        lappend response [list [lindex $one 0] [expr {[lindex $other 1] - [lindex $one 1]}]]
    }
    puts [format "%s_rest_v = %.4f" $net $rest]
    if {[catch {ring::damping [ring::lobes $response] $floor} result]} {
        lappend failures "$net: $result"
        continue
    }
    puts [format "%s_damping = %.3f" $net [dict get $result damping]]
    puts [format "%s_ringing_mhz = %.1f" $net [expr {[dict get $result ringing_hz] / 1e6}]]
    puts [format "%s_damping_is_bound = %d" $net [dict get $result bound]]
    lappend results $result
}
if {[llength $results] == 2} {
    puts [format "damping = %.3f" [dict get [ring::least_damped {*}$results] damping]]
}
puts [format "cpu_minutes = %.3f" [spice::cpu_minutes]]

# ==============================================================================
# Settling check
# ==============================================================================
# Outputs that settle after the wait, or still move in the window from it to
# the kick, leave the nominal figures and the kick's reading in doubt. The
# settling failures go first because only the start of a long message
# reaches the run summary.

set wait_ns [expr {$measure_from * 1e9}]
set settling {}
if {$settle > $measure_from} {
    lappend settling [format "the outputs settle at %.2f ns, after the %.0f ns wait" [expr {$settle * 1e9}] $wait_ns]
}
if {$duty_drift > $settled_duty || $quad_drift > $settled_quad} {
    lappend settling [format "from %.0f ns to the kick the duty moves %.2f %% and the phase %.2f deg" \
                          $wait_ns $duty_drift $quad_drift]
}
set failures [concat $settling $failures]
if {$failures ne {}} {
    puts stderr "duty: [join $failures ", "]"
    exit 1
}
