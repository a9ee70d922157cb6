# ring amplifier of the residue stage, drawn with the kit's device generators
# source with Magic's working folder at build/layout; leaves the cell ringamp and the dict ringamp_pins

namespace eval ringamp {
    variable width 43.6
    variable height 55.8

    # nmos channel tops, pmos channel bottoms and the routing levels between them
    variable nmos_top 3.84
    variable pmos_bottom 13.9
    variable level_base 4.9
    variable level_pitch 0.8
    variable vss_rail {0.4 1.2}
    variable vdd_rail {18.3 19.1}

    # the control levels keep to the rows they drive, so their risers pass the storage nodes only
    # briefly, and gate2 has quiet neighbours
    variable level [dict create \
        az 1 en 2 foot1 3 foot2 3 out 3 head1 4 head2 4 \
        gate2 5 gate 6 first 7 drive_n 7 drive_p 8 middle 9 en_b 10 az_b 11]

    # name kind w l x {left gate right}: rail pads go to their rail, bridge pads to their west neighbour
    variable devices {
        MZN  nfet 0.42 0.15  1.4 {gate az first}
        MN1  nfet 0.42 0.18  3.3 {bridge gate foot1}
        MF1A nfet 2    0.15  5.2 {rail az foot1}
        MF1B nfet 2    0.15  7.1 {bridge en rail}
        MZ2N nfet 0.42 0.15  9.0 {gate2 az middle}
        MN2  nfet 0.84 0.18 11.2 {drive_n gate2 foot2}
        MF2A nfet 2    0.15 13.1 {rail az foot2}
        MF2B nfet 2    0.15 15.0 {bridge en rail}
        MN3  nfet 2.5  0.5  17.1 {out drive_n bridge}
        MF3  nfet 1    0.15 19.0 {bridge amp rail}
        MZP  pfet 0.42 0.15  1.4 {gate az_b first}
        MP1  pfet 0.7  0.15  3.3 {bridge gate head1}
        MH1A pfet 4    0.15  5.2 {rail az_b head1}
        MH1B pfet 4    0.15  7.1 {bridge en_b rail}
        MZ2P pfet 0.42 0.15  9.0 {gate2 az_b middle}
        MP2  pfet 1.2  0.15 11.2 {drive_p gate2 head2}
        MH2A pfet 4    0.15 13.1 {rail az_b head2}
        MH2B pfet 4    0.15 15.0 {bridge en_b rail}
        MP3  pfet 4    0.25 17.1 {out drive_p bridge}
        MH3  pfet 2    0.15 19.0 {bridge amp_b rail}
    }

    # source and drain risers stand 0.6 um off the gate, further where a gate line must stay clear
    variable drain_offset [dict create MN2 0.9 MP2 0.9 MN3 1.0 MP3 1.0]

    # pmos well and both rails
    variable well_east 19.6
    variable rail_east 43.2

    # Each resistor is two series segments folded at the east, so all four ends lie at the west,
    # next to both stages they join. The drive ends take the middle rows, just above the clamp.
    # head_x is the centre of the west contact heads, 1 um west of the body.
    variable resistor_length 2.7625
    variable head_x 22.4
    # Segments come in series pairs, each pair joined at its east end.
    variable segments {R1B 16.8 middle 0 R1A 15.6 drive_p -0.6 R2A 14.4 drive_n 0.6 R2B 13.2 middle 0}

    # dead-zone clamp below the string, drain and source pads on the drive risers
    variable clamp_top 11.2

    # capacitor grid: column -1 holds CST, columns 0 to 5 and rows 0 to 7 hold C_AZ in its dummy ring
    variable unit_x0 2.93
    variable unit_y0 21.4
    variable pitch_x 6.06
    variable pitch_y 4.6

    # vertical lines on metal4: gate from the straps, first and gate2 from CST
    variable gate_x 6.38
    variable first_x 2.35
    variable gate2_x 5.1
    variable in_x 42.5

    # south edge: net x width, each riser ends on its level unless named here
    variable risers {
        az 4.6 0.3 az_b 12.5 0.3 en 15.6 0.3 en_b 18.1 0.3
        amp 19.0 0.3 amp_b 20.2 0.3 vdd 26.0 0.8 vss 35.0 0.6
    }

    variable pins [dict create \
        in    {metal3 42.2 37.2 43.6 37.8} \
        out   {metal3 43.0 6.2 43.6 6.8} \
        az    {metal2 4.3 0.0 4.9 0.8} \
        az_b  {metal2 12.2 0.0 12.8 0.8} \
        en    {metal2 15.3 0.0 15.9 0.8} \
        en_b  {metal2 17.85 0.0 18.35 0.8} \
        amp   {metal2 18.75 0.0 19.25 0.8} \
        amp_b {metal2 19.95 0.0 20.45 0.8} \
        vdd   {metal2 25.6 0.0 26.4 0.8} \
        vss   {metal2 34.5 0.0 35.5 0.8}]

    variable pads
    variable spans
    variable gates
}

proc ringamp::um {value} {
    return [format %.3fum $value]
}

proc ringamp::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc ringamp::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ringamp::via {lower x y} {
    switch $lower {
        1 {square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26}
        2 {square metal2 $x $y 0.37; square metal3 $x $y 0.37; square via2 $x $y 0.28}
        3 {square metal3 $x $y 0.38; square metal4 $x $y 0.38; square via3 $x $y 0.32}
    }
}

proc ringamp::level_y {net} {
    variable level
    variable level_base
    variable level_pitch
    return [expr {$level_base + $level_pitch * ([dict get $level $net] - 1)}]
}

proc ringamp::place {def name x y {orient 0}} {
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc ringamp::terminal {net x} {
    variable spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        set x [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set x [list $x $x]
    }
    dict set spans $net $x
}

proc ringamp::transistors {} {
    variable devices
    variable drain_offset
    variable nmos_top
    variable pmos_bottom
    variable vss_rail
    variable vdd_rail
    variable pads
    variable gates

    foreach {name kind w l x nets} $devices {
        set def [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
            w $w l $l nf 1 guard 0 \
            topc [expr {$kind eq "nfet"}] botc [expr {$kind eq "pfet"}]]
        if {$kind eq "nfet"} {
            set pad_low [expr {$nmos_top - $w}]
            set pad_high $nmos_top
            set via_y [expr {$nmos_top - 0.21}]
            set gate_low [expr {$nmos_top + 0.16}]
            set gate_high [expr {$nmos_top + 0.48}]
            set bridge_low [expr {$nmos_top - 0.6}]
            set rail_y [lindex $vss_rail 1]
            place $def $name $x [expr {$nmos_top - $w / 2.0 + 0.155}]
        } else {
            set pad_low $pmos_bottom
            set pad_high [expr {$pmos_bottom + $w}]
            set via_y [expr {$pmos_bottom + 0.21}]
            set gate_low [expr {$pmos_bottom - 0.525}]
            set gate_high [expr {$pmos_bottom - 0.205}]
            set bridge_low [expr {$pmos_bottom + 0.1}]
            set rail_y [lindex $vdd_rail 0]
            place $def $name $x [expr {$pmos_bottom + $w / 2.0 - 0.18}]
        }

        set half [expr {$l > 0.3 ? 0.23 : 0.16}]
        rect metal1 [expr {$x - $half}] $gate_low [expr {$x + $half}] $gate_high
        set gate_y [expr {($gate_low + $gate_high) / 2.0}]
        via 1 $x $gate_y
        dict lappend pads [list [lindex $nets 1] $x] $gate_y
        dict set gates $name [list $x $gate_y]

        foreach side {-1 1} net [list [lindex $nets 0] [lindex $nets 2]] {
            set offset 0.6
            if {$side < 0 && [dict exists $drain_offset $name]} {
                set offset [dict get $drain_offset $name]
            }
            set inner [expr {$x + $side * ($l / 2.0 + 0.03)}]
            set outer [expr {$x + $side * ($l / 2.0 + 0.26)}]
            switch $net {
                rail {
                    rect metal1 $inner $pad_low $outer $rail_y
                }
                bridge {
                    if {$side < 0} {
                        lassign $west($kind) west_x west_l
                        set left [expr {$west_x + $west_l / 2.0 + 0.03}]
                        rect metal1 $left $bridge_low $inner [expr {$bridge_low + 0.5}]
                    }
                }
                default {
                    set via_x [format %.3f [expr {$x + $side * $offset}]]
                    rect metal1 $inner [expr {$via_y - 0.16}] \
                        [expr {$via_x + $side * 0.16}] [expr {$via_y + 0.16}]
                    via 1 $via_x $via_y
                    dict lappend pads [list $net $via_x] $via_y
                }
            }
        }
        set west($kind) [list $x $l]
    }
}

proc ringamp::resistors {} {
    variable resistor_length
    variable head_x
    variable segments
    variable pads

    set def [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l $resistor_length guard 0]
    set resistor_x [expr {$head_x + 1.0 + $resistor_length / 2.0}]
    foreach {name y net offset} $segments {
        place $def $name $resistor_x $y 90
        set x [format %.3f [expr {$head_x + $offset}]]
        via 1 $x $y
        dict lappend pads [list $net $x] $y
    }

    # east ends joined in pairs
    set east [expr {$resistor_x + $resistor_length / 2.0 + 1.9}]
    foreach {- y1 - - - y2 - -} $segments {
        rect metal1 [expr {$east - 0.15}] [expr {min($y1, $y2) - 0.125}] \
            [expr {$east + 0.15}] [expr {max($y1, $y2) + 0.125}]
    }
}

# lvt diode from drive_p to drive_n, gate strapped to the drain in metal1
proc ringamp::clamp {} {
    variable head_x
    variable clamp_top
    variable pads

    set w 2
    set l 0.15
    set def [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w $w l $l nf 1 guard 0 topc 1 botc 0]
    place $def MDZ $head_x [expr {$clamp_top - $w / 2.0 + 0.155}]

    set via_y [expr {$clamp_top - 0.21}]
    foreach side {-1 1} net {drive_p drive_n} {
        set inner [expr {$head_x + $side * ($l / 2.0 + 0.03)}]
        set via_x [format %.3f [expr {$head_x + $side * 0.6}]]
        rect metal1 $inner [expr {$via_y - 0.16}] [expr {$via_x + $side * 0.16}] [expr {$via_y + 0.16}]
        via 1 $via_x $via_y
        dict lappend pads [list $net $via_x] $via_y
    }
    set gate_low [expr {$clamp_top + 0.16}]
    set gate_high [expr {$clamp_top + 0.48}]
    rect metal1 [expr {$head_x - 0.76}] $gate_low [expr {$head_x + 0.16}] $gate_high
    rect metal1 [expr {$head_x - 0.76}] [expr {$via_y - 0.16}] [expr {$head_x - 0.105}] $gate_high
}

# every pad drops on metal2 to its level; a net with pads in both rows crosses the channel
proc ringamp::channel {} {
    variable level
    variable pads
    variable spans

    dict for {key heights} $pads {
        lassign $key net x
        if {![dict exists $level $net]} {
            continue
        }
        set y [level_y $net]
        set low [tcl::mathfunc::min $y {*}$heights]
        set high [tcl::mathfunc::max $y {*}$heights]
        rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        via 2 $x $y
        terminal $net $x
    }
}

proc ringamp::tracks {} {
    variable spans
    dict for {net span} $spans {
        lassign $span low high
        set y [level_y $net]
        rect metal3 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
    }
}

proc ringamp::unit_x {column} {
    variable unit_x0
    variable pitch_x
    return [expr {$unit_x0 + $pitch_x * ($column + 1)}]
}

proc ringamp::unit_y {row} {
    variable unit_y0
    variable pitch_y
    return [expr {$unit_y0 + $pitch_y * $row}]
}

# centre of the gap above a row
proc ringamp::gap_y {row} {
    variable pitch_y
    return [expr {[unit_y $row] + $pitch_y / 2.0}]
}

proc ringamp::capacitors {} {
    variable gate_x
    variable first_x
    variable gate2_x
    variable in_x
    variable spans

    set def [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w 3 l 3 nx 1 ny 1]
    set active 0
    set dummy 0
    set dummies {}
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 6} {incr column} {
            set x [unit_x $column]
            set y [unit_y $row]
            if {$column in {0 5} || $row in {0 7}} {
                place $def D[incr dummy] $x $y
                lappend dummies $x $y
                continue
            }
            place $def CAZ[incr active] $x $y

            # top plates to the in straps above odd rows
            if {$row % 2} {
                rect metal4 [expr {$x - 1.03}] [expr {$y + 1.305}] [expr {$x - 0.43}] [gap_y $row]
            } else {
                rect metal4 [expr {$x - 1.03}] [expr {$y - 1.305}] [expr {$x - 0.43}] [gap_y [expr {$row - 1}]]
            }
            switch $row {
                2 {rect metal4 [expr {$x + 1.93}] [expr {$y + 1.64}] [expr {$x + 2.41}] [gap_y 2]}
                3 {rect metal4 [expr {$x + 1.93}] [expr {$y - 1.64}] [expr {$x + 2.41}] [gap_y 2]}
            }
        }
    }

    # one bottom plate under all of C_AZ keeps the perimeter of gate small, one strap takes it out
    rect metal3 [expr {[unit_x 1] - 2.43}] [expr {[unit_y 1] - 1.7}] \
        [expr {[unit_x 4] + 2.43}] [expr {[unit_y 6] + 1.7}]
    set y [gap_y 2]
    rect metal4 [expr {$gate_x - 0.25}] [expr {$y - 0.25}] [expr {[unit_x 4] + 2.41}] [expr {$y + 0.25}]
    foreach row {1 3 5} {
        set y [gap_y $row]
        rect metal4 [expr {[unit_x 1] - 2.035}] [expr {$y - 0.25}] [expr {$in_x + 0.3}] [expr {$y + 0.25}]
    }
    rect metal4 [expr {$in_x - 0.3}] [expr {[gap_y 1] - 0.25}] [expr {$in_x + 0.3}] [expr {[gap_y 5] + 0.25}]
    via 3 $in_x [gap_y 3]
    rect metal4 [expr {$gate_x - 0.25}] [level_y gate] [expr {$gate_x + 0.25}] [expr {[gap_y 2] + 0.25}]
    via 3 $gate_x [level_y gate]
    terminal gate $gate_x

    # CST beside the ring, one dummy above it
    set x [unit_x -1]
    place $def CST1 $x [unit_y 0]
    place $def CST2 $x [unit_y 1]
    place $def D[incr dummy] $x [unit_y 2]
    lappend dummies $x [unit_y 2]
    rect metal4 [expr {$x - 1.03}] [expr {[unit_y 0] + 1.305}] [expr {$x - 0.43}] [expr {[unit_y 1] - 1.305}]
    rect metal4 [expr {$x + 1.93}] [expr {[unit_y 0] + 1.64}] [expr {$x + 2.41}] [expr {[unit_y 1] - 1.64}]
    rect metal4 [expr {$first_x - 0.2}] [level_y first] [expr {$first_x + 0.2}] [expr {[unit_y 0] - 1.305}]
    via 3 $first_x [level_y first]
    terminal first $first_x
    rect metal4 [expr {$x + 1.93}] [level_y gate2] [expr {$x + 2.41}] [expr {[unit_y 0] - 1.64}]
    via 3 $gate2_x [level_y gate2]
    terminal gate2 $gate2_x

    # dummies: both plates joined, bottom plates merged into one ring on vss
    foreach {x y} $dummies {
        rect metal4 [expr {$x + 0.5}] [expr {$y - 0.5}] [expr {$x + 2.0}] [expr {$y + 0.5}]
    }
    for {set column 0} {$column < 5} {incr column} {
        foreach row {0 7} {
            set y [unit_y $row]
            rect metal3 [expr {[unit_x $column] + 2.4}] [expr {$y - 1.7}] \
                [expr {[unit_x [expr {$column + 1}]] - 2.4}] [expr {$y + 1.7}]
        }
    }
    for {set row 0} {$row < 7} {incr row} {
        foreach column {0 5} {
            set x [unit_x $column]
            rect metal3 [expr {$x - 2.43}] [expr {[unit_y $row] + 1.6}] \
                [expr {$x + 2.43}] [expr {[unit_y [expr {$row + 1}]] - 1.6}]
        }
    }
    rect metal3 [expr {[unit_x -1] + 2.4}] [expr {[unit_y 2] - 1.7}] \
        [expr {[unit_x 0] - 2.4}] [expr {[unit_y 2] + 1.7}]
}

proc ringamp::wells {} {
    variable vss_rail
    variable vdd_rail
    variable pmos_bottom
    variable well_east
    variable rail_east

    # nmos row: substrate taps under the vss rail
    lassign $vss_rail low high
    rect psd 0.3 [expr {$low + 0.15}] $rail_east [expr {$high - 0.15}]
    rect psc 0.5 [expr {$low + 0.315}] [expr {$rail_east - 0.2}] [expr {$high - 0.315}]
    rect locali 0.42 [expr {$low + 0.235}] [expr {$rail_east - 0.12}] [expr {$high - 0.235}]
    rect mcon 0.6 [expr {$low + 0.315}] [expr {$rail_east - 0.3}] [expr {$high - 0.315}]
    rect metal1 0.3 $low $rail_east $high

    # pmos row, with the resistors east of its well on the substrate
    lassign $vdd_rail low high
    rect nwell 0.3 [expr {$pmos_bottom - 0.5}] $well_east [expr {$high + 0.1}]
    rect nsd 0.55 [expr {$low + 0.1}] [expr {$well_east - 0.25}] [expr {$high - 0.2}]
    rect nsc 0.75 [expr {$low + 0.265}] [expr {$well_east - 0.45}] [expr {$high - 0.365}]
    rect locali 0.67 [expr {$low + 0.185}] [expr {$well_east - 0.37}] [expr {$high - 0.285}]
    rect mcon 0.8 [expr {$low + 0.265}] [expr {$well_east - 0.6}] [expr {$high - 0.365}]
    rect metal1 0.3 $low $rail_east $high
}

proc ringamp::risers {} {
    variable risers
    variable level
    variable gates
    variable vss_rail
    variable vdd_rail
    variable unit_y0

    foreach {net x size} $risers {
        set half [expr {$size / 2.0}]
        switch $net {
            amp {
                set top [lindex [dict get $gates MF3] 1]
            }
            amp_b {
                lassign [dict get $gates MH3] gate_x top
                rect metal2 $gate_x [expr {$top - 0.15}] $x [expr {$top + 0.15}]
            }
            vdd {
                set y [expr {[lindex $vdd_rail 0] + 0.4}]
                via 1 [expr {$x - 0.2}] $y
                via 1 [expr {$x + 0.2}] $y
                set top [expr {$y + 0.16}]
            }
            vss {
                set top $unit_y0
                via 2 $x $top
                via 1 $x [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
            }
            default {
                set top [level_y $net]
                via 2 $x $top
                terminal $net $x
            }
        }
        rect metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $top
    }
}

proc ringamp::ports {} {
    variable pins
    set index 1
    dict for {name pin} $pins {
        lassign $pin layer llx lly urx ury
        rect $layer $llx $lly $urx $ury
        label $name c $layer
        port make $index
        switch $name {
            vdd {port use power; port class bidirectional}
            vss {port use ground; port class bidirectional}
            out {port use signal; port class output}
            default {port use signal; port class input}
        }
        incr index
    }
}

proc ringamp::draw {} {
    variable width
    variable height
    variable pads
    variable spans
    variable gates
    set pads [dict create]
    set spans [dict create]
    set gates [dict create]
    set previous [lindex [cellname list window] 0]
    set grid [list [units] [snap]]

    if {[cellname list exists ringamp] ne "0"} {
        cellname delete ringamp
    }
    cellname create ringamp
    load ringamp
    units internal
    snap internal

    transistors
    resistors
    clamp
    channel
    capacitors
    risers
    terminal out [expr {$width - 0.2}]
    tracks
    wells
    ports

    property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
    writeall force ringamp {*}[cellname list children ringamp]

    if {$previous ne "" && $previous ne "ringamp" && $previous ne "(UNNAMED)"} {
        load $previous
    }
    snap [lindex $grid 1]
    units {*}[lindex $grid 0]
}

ringamp::draw
set ringamp_pins [dict merge $ringamp::pins \
    [dict create width $ringamp::width height $ringamp::height]]
