# ------------------------------------------------------------------------------
# phase_generator.tcl    Magic layout of the quadrature divider
# ------------------------------------------------------------------------------
# Run as: magic -dnull -noconsole -rcfile <sky130A.magicrc> phase_generator.tcl
# with PHASE_GENERATOR_OUT set to the output folder.

set out [file normalize $env(PHASE_GENERATOR_OUT)]
file mkdir [file join $out cells]
cd [file join $out cells]
snap internal
drc off

# ==============================================================================
# Drawing primitives
# ==============================================================================
# Every length is in um. Magic's internal unit is 5 nm, so each coordinate is
# rounded to it before it is painted.

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc pad {layer x y width {height {}}} {
    if {$height eq {}} {set height $width}
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# cut and metal pads of one via, by the metal below it
proc via {lower x y} {
    switch $lower {
        m1 {pad via1 $x $y 0.26; pad m1 $x $y 0.32; pad m2 $x $y 0.32}
        m2 {pad via2 $x $y 0.28; pad m2 $x $y 0.37; pad m3 $x $y 0.37}
        m3 {pad via3 $x $y 0.32; pad m3 $x $y 0.38; pad m4 $x $y 0.38}
    }
}

proc stack {from to x y} {
    set layers {m1 m2 m3 m4}
    for {set level [lsearch $layers $from]} {$level < [lsearch $layers $to]} {incr level} {
        via [lindex $layers $level] $x $y
    }
}

proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc pin {text layer x y} {
    pad $layer $x $y 0.3
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $text FreeSans 0.3um 0 0 0 c $layer
    port make
}

# ==============================================================================
# Kit devices
# ==============================================================================
# Each device is drawn by the kit's own generator. Its shapes are read back
# from the saved cell, so that straps land on the contacts it drew.

proc generate {kind args} {
    global out
    set name [magic::gencell_makecell sky130::$kind {*}$args]
    set file [file join $out cells $name.mag]
    if {![file exists $file]} {
        writeall force $name
    }
    set shapes [dict create]
    set layer {}
    set channel [open $file r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}]
        }
    }
    close $channel

    # Magic stores each layer as tiles cut around contacts, so every metal is
    # also given as its joined pieces.
    foreach {metal layers} {m1 {metal1 viali} m3 {metal3 via3} m4 {metal4 via3 mimcapcontact}} {
        set boxes {}
        foreach layer $layers {
            if {[dict exists $shapes $layer]} {lappend boxes {*}[dict get $shapes $layer]}
        }
        dict set shapes $metal [pieces $boxes]
    }
    load $name
    set bounds [lmap value [property FIXED_BBOX] {expr {$value * 0.005}}]
    load $::cell
    return [dict create name $name shapes $shapes bounds $bounds]
}

proc pieces {boxes} {
    set count [llength $boxes]
    for {set index 0} {$index < $count} {incr index} {set owner($index) $index}
    for {set one 0} {$one < $count} {incr one} {
        lassign [lindex $boxes $one] a1 b1 a2 b2
        for {set other [expr {$one + 1}]} {$other < $count} {incr other} {
            lassign [lindex $boxes $other] c1 d1 c2 d2
            if {$a1 <= $c2 && $c1 <= $a2 && $b1 <= $d2 && $d1 <= $b2} {
                set root $one
                while {$owner($root) != $root} {set root $owner($root)}
                set second $other
                while {$owner($second) != $second} {set second $owner($second)}
                set owner($second) $root
            }
        }
    }
    set merged [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set root $index
        while {$owner($root) != $root} {set root $owner($root)}
        lassign [lindex $boxes $index] x1 y1 x2 y2
        if {[dict exists $merged $root]} {
            lassign [dict get $merged $root] u1 v1 u2 v2
            dict set merged $root [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] \
                                        [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
        } else {
            dict set merged $root [list $x1 $y1 $x2 $y2]
        }
    }
    return [dict values $merged]
}

# Places a generated cell with its origin at x y, turned by a quarter to the
# right when turn is 90, and returns its shapes moved to that place.
proc place {device x y {turn 0}} {
    lassign [dict get $device bounds] left bottom right top
    set moved [dict create]
    if {$turn == 90} {
        box values [grid [expr {$x + $bottom}]]um [grid [expr {$y - $right}]]um \
            [grid [expr {$x + $bottom}]]um [grid [expr {$y - $right}]]um
        getcell [dict get $device name] 90
        dict for {layer boxes} [dict get $device shapes] {
            dict set moved $layer [lmap one $boxes {
                lassign $one x1 y1 x2 y2
                list [expr {$x + $y1}] [expr {$y - $x2}] [expr {$x + $y2}] [expr {$y - $x1}]
            }]
        }
        set bounds [list [expr {$x + $bottom}] [expr {$y - $right}] [expr {$x + $top}] [expr {$y - $left}]]
    } else {
        box values [grid [expr {$x + $left}]]um [grid [expr {$y + $bottom}]]um \
            [grid [expr {$x + $left}]]um [grid [expr {$y + $bottom}]]um
        getcell [dict get $device name]
        dict for {layer boxes} [dict get $device shapes] {
            dict set moved $layer [lmap one $boxes {
                lassign $one x1 y1 x2 y2
                list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
            }]
        }
        set bounds [list [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]]
    }
    return [dict create shapes $moved bounds $bounds]
}

# ==============================================================================
# Lines and straps
# ==============================================================================
# Inside a tile each net runs on one vertical met3 line at its own x. Every
# device terminal ends in a horizontal met2 strap that reaches the lines of
# its nets, with a via where they cross. A line is drawn last, from the lowest
# to the highest point that it must reach.

proc lines {placement} {
    global line reach
    array unset line
    array unset reach
    foreach {net x width} $placement {
        set line($net) [list $x $width]
    }
}

proc line_x {net} {
    return [lindex $::line($net) 0]
}

proc reach {net y} {
    lappend ::reach($net) $y
}

proc draw_lines {} {
    global line reach
    foreach net [array names reach] {
        lassign $line($net) x width
        vwire m3 $x [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] $width
    }
}

# met2 strap at y from the device's own span out to the line of net
proc strap {net y left right} {
    set x [line_x $net]
    hwire m2 $y [expr {min($left, $x - 0.2)}] [expr {max($right, $x + 0.2)}] 0.32
    via m2 $x $y
    reach $net $y
}

# met1 bar (a guard ring's side) out to the line of net
proc tie {net y left right} {
    set x [line_x $net]
    hwire m1 $y [expr {min($left, $x)}] [expr {max($right, $x)}] 0.23
    stack m1 m3 $x $y
    reach $net $y
}

proc pick {shapes layer test} {
    set found {}
    foreach one [dict get $shapes $layer] {
        lassign $one x1 y1 x2 y2
        if $test {lappend found $one}
    }
    return $found
}

proc span {boxes index} {
    return [tcl::mathfunc::[expr {$index < 2 ? "min" : "max"}] {*}[lmap one $boxes {lindex $one $index}]]
}

# ==============================================================================
# Transistor
# ==============================================================================
# One row of fingers with its own guard ring. The generator puts gate contacts
# above and below the fingers (alternately on short ones). Each row of them is
# joined by a met1 bar, and both bars are strapped to the gate's line. Even
# stripes (from the left) are the drain, odd ones the source.

proc mos {kind w l nf x base nets} {
    set device [generate $kind w $w l $l nf $nf guard 1 viagb 100]
    lassign [dict get $device bounds] - bottom - top
    set shapes [dict get [place $device $x [expr {$base - $bottom}]] shapes]

    set least [expr {0.9 * $w}]
    set stripes [lsort -real -index 0 [pick $shapes m1 "abs((\$x2 - \$x1) - 0.23) < 0.011 && (\$y2 - \$y1) > $least"]]
    set high [span $stripes 3]
    set low [span $stripes 1]
    set upper [pick $shapes m1 "\$y1 > $high"]
    set below [lsort -real -index 1 [pick $shapes m1 "\$y2 < $low"]]
    set body [lindex $below 0]
    set lower [lrange $below 1 end]

    # gate bars, vias on their outer side
    set ends [dict create]
    foreach pads [list $upper $lower] side {1 -1} key {g gb} {
        rect m1 [span $pads 0] [span $pads 1] [span $pads 2] [span $pads 3]
        set edge [expr {$side > 0 ? [span $pads 1] : [span $pads 3]}]
        set gate_y [expr {$edge + $side * 0.16}]
        set count [expr {max(1, int(([span $pads 2] - [span $pads 0]) / 2.0))}]
        for {set index 0} {$index < $count} {incr index} {
            via m1 [expr {[span $pads 0] + ($index + 0.5) * ([span $pads 2] - [span $pads 0]) / $count}] $gate_y
        }
        dict set ends $key $gate_y
    }

    # drain and source vias
    dict set ends d [expr {$high - 0.3}]
    dict set ends s [expr {$low + 0.3}]
    set index 0
    foreach stripe $stripes {
        set centre [expr {([lindex $stripe 0] + [lindex $stripe 2]) / 2.0}]
        via m1 $centre [dict get $ends [expr {$index % 2 ? "s" : "d"}]]
        incr index
    }

    set left [expr {[span $stripes 0] - 0.05}]
    set right [expr {[span $stripes 2] + 0.05}]
    dict for {terminal net} $nets {
        if {$terminal eq "b"} {
            lassign $body x1 y1 x2 y2
            tie $net [expr {($y1 + $y2) / 2.0}] $x1 $x2
        } elseif {$terminal eq "g"} {
            strap $net [dict get $ends g] $left $right
            strap $net [dict get $ends gb] $left $right
        } else {
            strap $net [dict get $ends $terminal] $left $right
        }
    }
    return [expr {$base + $top - $bottom}]
}

# ==============================================================================
# Resistors and capacitors
# ==============================================================================
# A long res_high_po is drawn as equal segments in series, turned to lie
# across the tile, joined end to end by met1. Only the two free ends get
# straps, and each segment's guard ring is tied to vss.

proc resistor {kind length count x base pitch first last {guard vss}} {
    set device [generate $kind l $length guard 1 viagb 100]
    lassign [dict get $device bounds] left - right -
    set ends {}
    for {set index 0} {$index < $count} {incr index} {
        set y [expr {$base + $right + $index * $pitch}]
        set shapes [dict get [place $device $x $y 90] shapes]
        set pads [lsort -real -index 0 [pick $shapes m1 {($x2 - $x1) > 1.0 && ($y2 - $y1) < 0.5}]]
        set bar [lindex [pick $shapes m1 {($y2 - $y1) > 1.0}] 0]
        lappend ends $pads
        lassign $bar x1 y1 x2 y2
        tie $guard $y $x1 $x2
    }

    # series joins, right then left
    for {set index 0} {$index < $count - 1} {incr index} {
        set side [expr {$index % 2 ? 0 : 1}]
        lassign [lindex $ends $index $side] x1 y1 x2 y2
        set upper [lindex $ends [expr {$index + 1}] $side]
        set centre [expr {($x1 + $x2) / 2.0}]
        vwire m1 $centre $y1 [lindex $upper 3] 0.4
    }

    # free ends
    set free [expr {$count % 2 ? 1 : 0}]
    foreach net [list $first $last] pad [list [lindex $ends 0 0] [lindex $ends end $free]] {
        lassign $pad x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        via m1 $centre $y
        strap $net $y $centre $centre
    }
    return [expr {$base + ($count - 1) * $pitch + $right - $left}]
}

# MIM capacitor. The bottom plate is met3, which a line of its net meets from
# above. The top plate is met4, brought past the bottom plate's edge (up or
# down) to a via onto the line of its net.
proc capacitor {side x base top_net bottom_net {way up}} {
    set device [generate sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    lassign [dict get $device bounds] - bottom - top
    set shapes [dict get [place $device $x [expr {$base - $bottom}]] shapes]
    set plate [lindex [lsort -real -decreasing -index 2 [lmap one [dict get $shapes m3] {
        lassign $one x1 y1 x2 y2; list {*}$one [expr {($x2 - $x1) * ($y2 - $y1)}]}]] 0]
    set upper [lindex [lsort -real -decreasing -index 4 [lmap one [dict get $shapes m4] {
        lassign $one x1 y1 x2 y2; list {*}$one [expr {($x2 - $x1) * ($y2 - $y1)}]}]] 0]

    set mim [lindex [dict get $shapes mimcap] 0]
    foreach one [dict get $shapes mimcap] {
        lassign $one x1 y1 x2 y2
        set mim [list [expr {min($x1, [lindex $mim 0])}] [expr {min($y1, [lindex $mim 1])}] \
                      [expr {max($x2, [lindex $mim 2])}] [expr {max($y2, [lindex $mim 3])}]]
    }

    # other met3 keeps 1.34 um from the MiM layer (capm.11)
    set x_top [line_x $top_net]
    if {$way eq "up"} {
        set y [expr {[lindex $mim 3] + 1.53}]
        vwire m4 $x_top [lindex $upper 3] [expr {$y + 0.19}] 0.38
    } else {
        set y [expr {[lindex $mim 1] - 1.53}]
        vwire m4 $x_top [expr {$y - 0.19}] [lindex $upper 1] 0.38
    }
    via m3 $x_top $y
    reach $top_net $y
    reach $bottom_net [expr {[lindex $plate 3] - 0.3}]
    return [expr {$base + $top - $bottom}]
}

# ==============================================================================
# Cells of the block
# ==============================================================================

proc begin {name} {
    set ::cell $name
    cellname create $name
    load $name
}

# Lines of the nets in exits are taken to the tile's lower edge, where the
# top cell picks them up. The tile's outline is kept for its placement.
proc finish {exits half height} {
    foreach net $exits {reach $net 0}
    draw_lines
    property FIXED_BBOX [join [lmap value [list -$half 0 $half $height] {expr {round($value * 200)}}]]
    set ::outline($::cell) [list $half $height]
    set ::exits($::cell) [lmap net $exits {list $net [line_x $net]}]
    save $::cell
}

# ==============================================================================
# Phase buffer
# ==============================================================================
# One CML-to-CMOS buffer, drawn once and placed four times, two of them
# mirrored, so that the four phases see the same wires. The stages follow
# the signal up from the exits: input capacitor, first stage and its
# self-bias resistor, coupling capacitor, second stage and its resistor,
# output stage. Each inner net then runs only between two neighbouring
# bands. Drawn with the two capacitors at the bottom and the stages above,
# each inner net spanned the tile and carried 21 to 28 fF, and at ss, 1.71 V
# and -40 C the buffers lost their edges. clk and trim pass to the right of
# the capacitors, which keep other met3 1.34 um from their MiM layer.

proc phase_buffer {} {
    begin phase_buffer
    lines {vss -9.6 0.6  in -5.0 0.38  ft -5.0 0.38  bi -4.0 0.38  bj -4.0 0.38  bf -2.0 0.38
           bs 1.0 0.38  clk 5.9 0.38  trim 8.4 0.38  vdd 9.6 0.6}
    set nfet sky130_fd_pr__nfet_01v8
    set lvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set resistor sky130_fd_pr__res_high_po_0p35

    # input capacitor and first stage
    set y [capacitor 9.43 -2.2 2.4 in bi down]
    set base [expr {$y + 1.2}]
    set top [mos $lvt 6 0.25 2 -6.5 $base {g bi d bf s vss b vss}]
    set y [expr {max($top, [mos $pfet 6 0.18 6 -1.5 $base {g bi d bf s vdd b vdd}])}]
    set y [resistor $resistor 9.5 1 -2.2 [expr {$y + 1.0}] 2.6 bi bf]

    # coupling capacitor and second stage
    set y [capacitor 9.43 -2.2 [expr {$y + 2.2}] bf bj down]
    set base [expr {$y + 1.4}]
    set top [mos $lvt 5.3 0.2 3 -6.5 $base {g bj d bs s vss b vss}]
    set y [expr {max($top, [mos $pfet 5.3 0.18 6 -1.0 $base {g bj d bs s vdd b vdd}])}]
    set y [resistor $resistor 9.5 1 -2.2 [expr {$y + 1.0}] 2.6 bj bs]

    # footer, then the output stage
    set y [mos $nfet 4 0.15 6 -3.5 [expr {$y + 1.4}] {g trim d ft s vss b vss}]
    set base [expr {$y + 1.4}]
    set top [mos $nfet 4 0.15 5 -3.5 $base {g bs d clk s ft b vss}]
    set y [expr {max($top, [mos $pfet 4.7 0.15 4 4.5 $base {g bs d clk s vdd b vdd}])}]
    set y [expr {$y + 0.6}]

    finish {in clk trim vss vdd} 10.0 $y
}

# ==============================================================================
# Latch
# ==============================================================================
# One CML latch with its clock pair and half of each latch's tail. The master
# and the slave are this tile, the slave mirrored beside the master. Each
# tile holds half of its own tail in the band farthest from the exits and
# half of the other latch's in the band before it, so the two tails share a
# centroid. The clock pair is split in halves stacked ABBA, and the data and
# latch pairs are stacked ABBA too. The loads and the pairs lie nearest the
# exits, to keep the outputs' lines short.

proc resistor_strips {kind length count x base left_net right_net} {
    set device [generate $kind l $length nx $count guard 1 viagb 100]
    lassign [dict get $device bounds] left - right -
    set y [expr {$base + $right}]
    set shapes [dict get [place $device $x $y 90] shapes]
    set bar [lindex [pick $shapes m1 {($y2 - $y1) > 1.0 && ($x2 - $x1) < 0.5}] 0]
    set pads [pick $shapes m1 {($x2 - $x1) > 1.0}]
    foreach side {left right} net [list $left_net $right_net] {
        set end [lmap one $pads {
            if {($side eq "left") == ([lindex $one 0] < $x)} {set one} else continue
        }]
        rect m1 [span $end 0] [span $end 1] [span $end 2] [span $end 3]
        set centre [expr {([span $end 0] + [span $end 2]) / 2.0}]
        set strap_y [expr {$side eq "left" ? [span $end 3] - 0.4 : [span $end 1] + 0.4}]
        via m1 $centre $strap_y
        strap $net $strap_y $centre $centre
    }
    lassign $bar x1 y1 x2 y2
    tie vss $y $x1 $x2
    return [expr {$base + $right - $left}]
}

proc latch {name load_m load_p} {
    begin $name
    lines {vss -14.6 0.6  bias -13.6 0.38  tail_own -12.6 0.38  tail_other -11.6 0.38  tr -6.0 0.38
           out_m -3.0 0.38  in_m -1.5 0.38  in_p 1.5 0.38  out_p 3.0 0.38  lt 6.0 0.38  ck_a 9.0 0.38
           ck_b 10.2 0.38  vdd 14.6 0.6}
    set tail sky130_fd_pr__nfet_01v8
    set lvt sky130_fd_pr__nfet_01v8_lvt

    # latch and data pairs nearest the exits, ABBA
    set y -0.6
    foreach device {{d out_m g out_p s lt} {d out_m g in_m s tr} {d out_p g in_p s tr} {d out_p g out_m s lt}} {
        set y [mos $lvt 2.5 0.15 4 0 [expr {$y + 1.4}] [list {*}$device b vss]]
    }

    # loads
    set resistor sky130_fd_pr__res_high_po_1p41
    set y [resistor_strips $resistor $load_m 3 0 [expr {$y + 1.0}] vdd out_m]
    set y [resistor_strips $resistor $load_p 3 0 [expr {$y + 1.0}] vdd out_p]

    # clock pair, ABBA
    foreach device {{g ck_a d tr} {g ck_b d lt} {g ck_b d lt} {g ck_a d tr}} {
        set y [mos $lvt 4 0.15 8 0 [expr {$y + 1.4}] [list {*}$device s tail_own b vss]]
    }

    # tails
    set y [mos $tail 4 0.6 30 0 [expr {$y + 1.4}] {g bias d tail_own s vss b vss}]
    set y [mos $tail 4 0.6 30 0 [expr {$y + 1.4}] {g bias d tail_other s vss b vss}]
    finish {vss bias tail_own tail_other ck_a ck_b in_m in_p out_m out_p vdd} 15.0 [expr {$y + 0.6}]
}

# ==============================================================================
# Clock coupling and bias diode
# ==============================================================================
# The two coupling capacitors stand side by side, their top plates on the
# tank. Stacked, the upper one's lines passed beside the lower one, and ck_p
# carried 3.7 fF more than ck_n.

proc coupling {} {
    begin phase_coupling
    lines {vss -16.5 0.6  tank_n -11.0 0.38  ck_n -4.5 0.38  bias -1.0 0.38  v_clk 1.0 0.38  ck_p 4.5 0.38
           tank_p 11.0 0.38}
    set resistor sky130_fd_pr__res_high_po_0p35

    set y [mos sky130_fd_pr__nfet_01v8 4 0.6 1 -4 0.8 {g bias d bias s vss b vss}]
    set y [resistor $resistor 9.5 2 -1 [expr {$y + 1.2}] 2.6 v_clk ck_p]
    set y [resistor $resistor 9.5 2 -1 [expr {$y + 1.0}] 2.6 v_clk ck_n]

    # coupling capacitors side by side, each the other's mirror image
    set base [expr {$y + 2.2}]
    set top [capacitor 12.1 -7.04 $base tank_n ck_n down]
    set y [expr {max($top, [capacitor 12.1 8.5 $base tank_p ck_p down])}]
    finish {vss bias v_clk ck_p ck_n tank_p tank_n} 17.0 [expr {$y + 0.6}]
}

# ==============================================================================
# Duty loop and mid-rail divider
# ==============================================================================
# Each loop stands between the two buffers it trims and holds their summing
# resistors, whole and side by side, so that its sum node is a few um long.
# 20 fF more on sum made the loop ring past the bench's window. The two
# outputs reach it by mirrored wires. The trim capacitor is an nfet's gate
# at the top of the tile: a MiM capacitor there needs its bottom plate on the
# vss line at the tile's edge, which brings it within 1.2 um of the next
# buffer's vdd line. The divider and its capacitor are a tile of their own.

proc duty {name} {
    begin $name
    lines {vss -7.0 0.6  mid -5.5 0.38  bias -4.4 0.38  clk_x -3.3 0.38  ots -2.0 0.38  sum 0.0 0.38
           otd 2.0 0.38  clk_y 3.3 0.38  trim 4.4 0.38  vdd 6.6 0.6}
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8

    # summing resistors, side by side, clk ends at the exits
    set device [generate sky130_fd_pr__res_high_po_0p35 l 14.25 guard 1 viagb 100]
    lassign [dict get $device bounds] - bottom - top
    foreach x {-1.5 1.5} net {clk_x clk_y} {
        set shapes [dict get [place $device $x [expr {0.8 - $bottom}]] shapes]
        set pads [lsort -real -index 1 [pick $shapes m1 {($x2 - $x1) < 0.5 && ($y2 - $y1) > 1.0}]]
        set bar [lindex [pick $shapes m1 {($x2 - $x1) > 1.0 && ($y2 - $y1) < 0.5}] 0]
        foreach pad $pads end [list $net sum] {
            lassign $pad x1 y1 x2 y2
            set y [expr {$end eq "sum" ? $y1 + 0.4 : $y2 - 0.4}]
            via m1 $x $y
            strap $end $y $x $x
        }
        lassign $bar x1 y1 x2 y2
        tie vss [expr {($y1 + $y2) / 2.0}] $x1 $x2
    }
    set y [expr {0.8 + $top - $bottom}]

    # amplifier
    set y [mos $nfet 8 0.5 1 0 [expr {$y + 1.4}] {g sum d otd s ots b vss}]
    set y [mos $nfet 8 0.5 1 0 [expr {$y + 1.4}] {g mid d trim s ots b vss}]
    set y [mos $nfet 2 0.3 12 0 [expr {$y + 1.4}] {g bias d ots s vss b vss}]
    set y [mos $pfet 4 0.5 1 0 [expr {$y + 1.5}] {g otd d otd s vdd b vdd}]
    set y [mos $pfet 4 0.5 1 0 [expr {$y + 1.8}] {g otd d trim s vdd b vdd}]

    # trim capacitor, a long nfet's gate
    set y [mos $nfet 4 1.8 1 0 [expr {$y + 1.4}] {g trim d vss s vss b vss}]
    finish {vss bias clk_x clk_y trim mid vdd} 7.0 [expr {$y + 0.6}]
}

proc divider {} {
    begin phase_divider
    lines {vss -8.6 0.6  mid -3.0 0.38  vdd 8.6 0.6}
    set resistor sky130_fd_pr__res_high_po_0p35
    set y [resistor $resistor 10.0 2 0 0.8 2.6 vdd mid]
    set y [resistor $resistor 9.5 2 0 [expr {$y + 1.0}] 2.6 mid vss]
    set y [capacitor 14 -1.0 [expr {$y + 2.2}] mid vss down]
    finish {vss mid vdd} 9.0 [expr {$y + 0.6}]
}

# ==============================================================================
# Block
# ==============================================================================
# Two rows of tiles face a channel of met4 buses, one a net, and each tile's
# exits drop on met3 to their bus. The lower row, turned over, holds the two
# latches side by side, the slave mirrored, with the clock coupling and the
# mid-rail divider at the ends. The buffers stand over the latches, those of
# clk0 and clk180 over the master, each with its input at the side nearer
# the latch outputs, and their duty loops at the ends. The right half of the
# upper row mirrors the left. Each tile is listed with its centre, its turn
# (0, mirrored h, upside down v, or both 180) and its nets.

set above {
    phase_duty      21.4  0   {vss vss vdd vdd bias i_cml_q clk_x clk0 clk_y clk180 trim trim_a mid mid}
    phase_buffer    38.9  h   {vss vss vdd vdd in im clk clk0 trim trim_a}
    phase_buffer    59.3  0   {vss vss vdd vdd in ip clk clk180 trim trim_a}
    phase_buffer    80.7  h   {vss vss vdd vdd in qp clk clk270 trim trim_b}
    phase_buffer    101.1 0   {vss vss vdd vdd in qm clk clk90 trim trim_b}
    phase_duty      118.6 h   {vss vss vdd vdd bias i_cml_q clk_x clk90 clk_y clk270 trim trim_b mid mid}
}
set below {
    phase_coupling  21.5  v   {vss vss bias i_cml_q v_clk v_clk ck_p ck_p ck_n ck_n tank_p tank_p tank_n tank_n}
    phase_master    54.5  v   {vss vss vdd vdd bias i_cml_q tail_own tail_m tail_other tail_s ck_a ck_p
                               ck_b ck_n out_m im out_p ip in_m qm in_p qp}
    phase_slave     85.5  180 {vss vss vdd vdd bias i_cml_q tail_own tail_s tail_other tail_m ck_a ck_n
                               ck_b ck_p out_m qm out_p qp in_m ip in_p im}
    phase_divider   110.5 v   {vss vss vdd vdd mid mid}
}

# Buses from the upper row down, between the two rails. Nets in one braced
# group share a track. Ports run to the left edge. The four outputs reach
# their duty loops on the first track and trim keeps a wide gap from them.
# The four latch outputs lie nearest the latches, each between two vss
# shields, and span the same length, because a few fF more on one of them
# skews its phase by a degree or more. ck_p and ck_n, and tank_p and tank_n,
# span one length each as well. The two outputs of a duty loop span the same
# length too, the nearer one carried on past its loop's exit.
set buses {vdd {clk0 clk90} {clk180 clk270} vss tail_m tail_s trim_a trim_b mid i_cml_q
           v_clk tank_p ck_p ck_n tank_n shield qm shield im shield ip shield qp shield vss vdd}
set wide_gap {trim_a 1.2 trim_b 1.2 shield 0.6}
set alike {{im ip qm qp} {ck_p ck_n} {tank_p tank_n}}
set paired {clk0 clk180 clk90 clk270}
set rails {vdd vss}
set ports {i_cml_q v_clk tank_p tank_n vdd vss}
set outputs {clk0 clk90 clk180 clk270}

phase_buffer
latch phase_master 8.92 8.9
latch phase_slave 8.9 8.9
coupling
duty phase_duty
divider

begin phase_generator
set pitch 1.0
set rail_width 1.6
# Extra space between two neighbouring buses, the wider of their own.
proc bus_gap {group next} {
    global wide_gap
    return [expr {max([dict exists $wide_gap $group] ? [dict get $wide_gap $group] : 0,
                      [dict exists $wide_gap $next] ? [dict get $wide_gap $next] : 0)}]
}
set rail_count [llength [lmap group $buses {expr {$group in $rails ? 1 : [continue]}}]]
set depth [expr {([llength $buses] - $rail_count - 1) * $pitch + $rail_count * ($rail_width + 0.8) + 2.0}]
foreach group [lrange $buses 0 end-1] next [lrange $buses 1 end] {
    set depth [expr {$depth + [bus_gap $group $next]}]
}
set lowest 0
foreach {name centre turn nets} $below {
    set lowest [expr {max($lowest, [lindex $outline($name) 1])}]
}
set channel_bottom $lowest
set channel_top [expr {$lowest + $depth}]

# tiles
array set taps {}
set buffers_x {}
set left 1e9
set right -1e9
set placements [concat {*}[lmap {a b c d} $above {list $a $b $c $d 1}] \
                        {*}[lmap {a b c d} $below {list $a $b $c $d 0}]]
foreach {name centre turn nets upper} $placements {
    lassign $outline($name) half height
    set edge [expr {$upper ? $channel_top : $channel_bottom}]
    set base [expr {$upper ? $channel_top : $channel_bottom - $height}]
    box values [grid [expr {$centre - $half}]]um [grid $base]um [grid [expr {$centre - $half}]]um [grid $base]um
    getcell $name $turn
    set side [expr {$turn in {h 180} ? -1 : 1}]
    foreach exit $exits($name) {
        lassign $exit net x
        lappend taps([dict get $nets $net]) [list [expr {$centre + $side * $x}] $edge]
        if {$name eq "phase_buffer" && $net eq "clk"} {
            lappend buffers_x [expr {$centre + $side * $x}]
        }
    }
    set left [expr {min($left, $centre - $half)}]
    set right [expr {max($right, $centre + $half)}]
}

# buses and rails
# Each rail runs twice, at the top of the channel for the upper row and at
# the bottom for the lower, so that no supply exit crosses the channel. The
# two runs of a rail are joined past both ends of the rows, and the shields
# are tied to the lower vss run at their left end.
foreach group $alike {
    set group_span [lsort -real [concat {*}[lmap one $group {lmap tap $taps($one) {lindex $tap 0}}]]]
    foreach one $group {set span_of($one) $group_span}
}
set span $span_of(im)
set longest [tcl::mathfunc::max {*}[lmap one $paired {
    set xs [lmap tap $taps($one) {lindex $tap 0}]
    expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}}]]
set shield_x [expr {[lindex $span 0] - 1.3}]
set exits_x [lmap net [array names taps] {
    if {$net in $rails} continue
    lmap tap $taps($net) {lindex $tap 0}
}]
while {[llength [lmap x [concat {*}$exits_x] {expr {abs($x - $shield_x) < 0.9 ? 1 : [continue]}}]]} {
    set shield_x [expr {$shield_x - 0.1}]
}
set shields {}
array set runs {}
set y [expr {$channel_top - 1.0}]
foreach group $buses next [concat [lrange $buses 1 end] {{}}] {
    set rail [expr {$group in $rails}]
    if {$rail} {set y [expr {$y - $rail_width / 2.0 - 0.2}]}
    if {$group eq "shield"} {
        hwire m4 $y [expr {$shield_x - 0.3}] [expr {[lindex $span end] + 0.3}] 0.4
        via m3 $shield_x $y
        lappend shields $y
        set y [expr {$y - $pitch - [bus_gap $group $next]}]
        continue
    }
    foreach net $group {
        set row_taps $taps($net)
        if {$rail} {
            set edge [expr {[info exists runs($net)] ? $channel_bottom : $channel_top}]
            set row_taps [lmap tap $row_taps {expr {[lindex $tap 1] == $edge ? $tap : [continue]}}]
            lappend runs($net) $y
        }
        set xs [lsort -real [lmap tap $row_taps {lindex $tap 0}]]
        if {[info exists span_of($net)]} {
            set xs $span_of($net)
        }
        if {$net in $paired} {
            set first [lindex $xs 0]
            set last [lindex $xs end]
            if {$first in $buffers_x} {
                set xs [list [expr {$last - $longest}] $last]
            } else {
                set xs [list $first [expr {$first + $longest}]]
            }
        }
        if {$rail} {
            set xs [list [expr {$left - 2.7}] [expr {$right + 2.7}]]
        }
        set start [expr {$net in $ports ? $left : [lindex $xs 0] - 0.3}]
        if {$rail} {set start [lindex $xs 0]}
        hwire m4 $y $start [expr {[lindex $xs end] + 0.3}] [expr {$rail ? $rail_width : 0.4}]
        foreach tap $row_taps {
            lassign $tap x edge
            vwire m3 $x $y $edge 0.38
            via m3 $x $y
            if {$edge == $channel_top} {
                set upper_level($net) $y
            } else {
                set lower_level($net) $y
            }
        }
        if {$net in $ports && ![info exists pinned($net)]} {
            pin $net m4 [expr {$left + 0.3}] $y
            set pinned($net) 1
        }
        if {$net in $outputs} {
            set x [lindex [lsort -real -index 0 [lmap tap $taps($net) {
                if {[lindex $tap 0] in $buffers_x} {set tap} else continue}]] 0 0]
            set toward [expr {[lindex $xs 0] < $x ? -0.5 : 0.5}]
            pin $net m4 [expr {$x + $toward}] $y
        }
        set level($net) $y
        set start_of($net) $start
    }
    set y [expr {$y - ($rail ? $rail_width / 2.0 + 0.6 : $pitch + [bus_gap $group $next])}]
}

# rail joins and the shields' tie
foreach net $rails offset {1.0 2.2} {
    lassign $runs($net) top bottom
    foreach x [list [expr {$left - $offset}] [expr {$right + $offset}]] {
        vwire m3 $x $bottom $top [expr {$rail_width / 2.0}]
        via m3 $x $top
        via m3 $x $bottom
    }
}
vwire m3 $shield_x [lindex $runs(vss) end] [tcl::mathfunc::max {*}$shields] 0.38
via m3 $shield_x [lindex $runs(vss) end]

# An exit of the upper row that reaches below one of the lower row at the
# same place would short them. The tiles' centres are chosen so that none do.
set meetings {}
foreach net [array names taps] {
    foreach tap $taps($net) {
        lassign $tap x edge
        if {$edge != $channel_top} continue
        foreach other [array names taps] {
            foreach far $taps($other) {
                lassign $far x2 edge2
                if {$edge2 != $channel_bottom
                    || $upper_level($net) >= $lower_level($other) + 0.8} continue
                if {$other ne $net && abs($x2 - $x) < 0.8} {
                    lappend meetings "$net and $other at x = $x"
                }
                if {$other eq $net && abs($x2 - $x) > 0.01 && abs($x2 - $x) < 0.7} {
                    lappend meetings "$net twice at x = $x"
                }
            }
        }
    }
}
if {[llength $meetings]} {
    error "exits meet in the channel: [join $meetings {; }]"
}
set width [expr {$right - $left}]

# ==============================================================================
# Output
# ==============================================================================

save phase_generator
gds write [file join $out phase_generator.gds]

# Netlist for simulation: Magic's own extraction of the flattened block, its
# buses named, with the fingers of each transistor merged into one instance
# of m fingers. Finger by finger the netlist held six times the transistors,
# and a quadrature run took 2.8 minutes in place of 0.7. Each merged
# transistor gets mult equal to m, so that its mismatch is that of its whole
# area as in the schematic, and the mean junction areas of its own fingers.
# Magic's own merging kept one finger's areas, an end finger's in some tiles
# and an inner one's in their mirror images, and the mirrored buffers' phases
# lagged by 5 deg.
# Magic writes the coupling capacitors in an order, and with node pairs,
# that change from one run to the next, and the simulator's sums and the
# kit's mismatch draws follow the card order. Every card is therefore
# written sorted and numbered afresh, so that one drawing gives one netlist.
flatten phase_generator_flat
load phase_generator_flat
foreach net [concat {*}$buses] {
    if {$net ni $ports && $net ne "shield"} {
        box values [grid [expr {$start_of($net) + 0.1}]]um [grid $level($net)]um \
            [grid [expr {$start_of($net) + 0.1}]]um [grid $level($net)]um
        label $net FreeSans 0.3um 0 0 0 c m4
    }
}
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o phase_generator_flat.spice
set channel [open phase_generator_flat.spice r]
set text [read $channel]
close $channel

set netlist {}
set fingers [dict create]
set passives {}
set wiring {}
foreach card [split [string map {"\n+" ""} $text] "\n"] {
    regsub {^\.subckt phase_generator_flat } $card {.subckt phase_generator } card
    if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet\S*) (.*)$} $card -> one gate two body model sizes]} {
        set size [dict create {*}[string map {= " "} $sizes]]
        lassign [lsort [list $one $two]] first second
        set key [list $model $first $gate $second $body [dict get $size w] [dict get $size l]]
        if {![dict exists $fingers $key]} {
            dict set fingers $key {0 0 0 0 0}
        }
        lassign [dict get $fingers $key] count area_1 edge_1 area_2 edge_2
        if {$one ne $first} {
            lassign [list as ps ad pd] a1 p1 a2 p2
        } else {
            lassign [list ad pd as ps] a1 p1 a2 p2
        }
        dict set fingers $key [list [incr count] [expr {$area_1 + [dict get $size $a1]}] \
            [expr {$edge_1 + [dict get $size $p1]}] [expr {$area_2 + [dict get $size $a2]}] \
            [expr {$edge_2 + [dict get $size $p2]}]]
        continue
    }
    if {[regexp {^X\S+ (.*)$} $card -> body]} {
        lappend passives $body
        continue
    }
    if {[regexp {^C\S+ (\S+) (\S+) (\S+)$} $card -> one two value]} {
        lappend wiring [list {*}[lsort [list $one $two]] $value]
        continue
    }
    if {[regexp {^\.ends} $card]} {
        set index 0
        foreach body [lsort $passives] {
            lappend netlist "X[incr index] $body"
        }
        set index 0
        foreach capacitor [lsort $wiring] {
            lappend netlist "C[incr index] [join $capacitor]"
        }
        set index 0
        foreach key [lsort [dict keys $fingers]] {
            set sums [dict get $fingers $key]
            lassign $key model first gate second body w l
            lassign $sums count area_1 edge_1 area_2 edge_2
            lappend netlist [format "Xm%d %s %s %s %s %s ad=%.4g pd=%.4g as=%.4g ps=%.4g w=%s l=%s m=%d mult=%d" \
                [incr index] $first $gate $second $body $model [expr {$area_1 / $count}] \
                [expr {$edge_1 / $count}] [expr {$area_2 / $count}] [expr {$edge_2 / $count}] $w $l $count $count]
        }
        set card ".ends phase_generator"
    }
    lappend netlist $card
}
set channel [open [file join $out phase_generator.spice] w]
puts $channel [join $netlist "\n"]
close $channel

# The tiles' outline, and the drawn block's bounding box, which holds the
# rails' joins past both ends of the rows.
set height [expr {$channel_top + [lindex $outline(phase_buffer) 1]}]
puts "phase_generator: outline [format %.1f $width] um x [format %.1f $height] um"
load phase_generator
select top cell
lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
puts "phase_generator: bounding box [format %.1f [expr {$x2 - $x1}]] um x [format %.1f [expr {$y2 - $y1}]] um"
quit -noprompt
