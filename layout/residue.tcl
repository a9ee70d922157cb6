# layout of the residue stage around two ringamp cells
# sourced with Magic's working folder at build/layout, it leaves the cell residue

source [file join [file dirname [file normalize [info script]]] ringamp.tcl]

namespace eval residue {
    # device sizes
    variable unit {w 3 l 3}
    variable switch_n {w 1 l 0.15}
    variable switch_p {w 2 l 0.35}
    variable share_device sky130_fd_pr__nfet_03v3_nvt
    variable share_n {w 1 l 0.5}

    # main array rows from south to north, four units a side each: C_F, C_RES2, C_RES1 sets a and b
    # every group's rows average to the middle row, and sets a and b mirror each other
    variable rows {A F B R B R R R A R A F B}

    # C_RES2 has 19 units a side, so one position of the middle row is a dummy on the far plate.
    # Next to the centre it moves the group's centroid by half a pitch over 19.
    variable spare {6 1}

    # unit grid of capm centres
    variable pitch_x 3.84
    variable pitch_y 6.1
    variable axis_half 2.5
    variable dummy_step 4.6

    # switch beside each row: kind, plate side (the row's top or bottom exit, or a bus), b, gates
    variable slots {
        0  tgate top    cross fb1a  fb1a_b
        1  tgate bottom out   amp   amp_b
        2  tgate top    cross fb1b  fb1b_b
        3  tgate feed   out   amp   amp_b
        4  tgate top    vcm   rst1b rst1b_b
        5  tgate top    own   amp   amp_b
        6  share top    top2  cs2   {}
        7  tgate top    vcm   rst2  rst2_b
        8  tgate top    vcm   rst1a rst1a_b
        9  share B      top2  cs1b  {}
        10 share top    top2  cs1a  {}
        11 tgate bottom vcm   amp_b amp
    }
    variable far_slots {
        -1 {12 res2far rst2 rst2_b 13 res1bfar rst1b rst1b_b}
        1  {12 res1afar rst1a rst1a_b}
    }

    # metal3 buses inside the switches and metal2 tracks outside, as offsets from the switch origin
    # C_RES2 runs next to the dummy ring, and vssa shields lie between it and set a, between
    # the two sets, and between set b and C_F. Its bus keeps 1.2 um from the ring and 1.4 um from
    # its shield, so the shields cost res2p less ground than the coupling they remove. Set b stands
    # 0.55 um from its shields and set a 0.4 um, because set b also sees the guard above C_F, and
    # with these gaps both sets carry the same wiring capacitance.
    variable buses {R -9.3 A -6.9 B -5.35 feed -3.8 top2 -2.8 cross -2.05 own -0.8}
    variable shields {-7.6 R A -6.2 A B -4.5 B feed}
    # Each phase line runs beside its own complement, a supply or a vssa screen only: at 0.5 um
    # pitch two lines of different phases couple 18 to 25 fF, and an edge on one dipped the
    # other's driver output through its 10 % mark. The north lines over the array keep the same
    # order, and each screen track ends on its own north screen, so the two form one staircase.
    variable column_tracks {vssa vdda vcm out amp amp_b screen fb1a fb1a_b screen fb1b fb1b_b screen
        rst1b rst1b_b screen cs2 screen rst2 rst2_b screen rst1a rst1a_b screen cs1a screen cs1b}
    variable controls {amp amp_b screen fb1a fb1a_b screen fb1b fb1b_b screen rst1b rst1b_b screen
        cs2 screen rst2 rst2_b screen rst1a rst1a_b screen cs1a screen cs1b}
    variable tracks
    variable origin
    variable track_u0 5.8
    variable track_pitch 0.5
    variable switch_gap 13.25

    variable spans

    # CMFB rows and switches in the channel between the amplifiers
    variable channel 37.08
    variable bundle {out vssa vdda vcm amp amp_b}
    variable cmfb_rows {sense_p sense_n sense_n sense_p}
    variable cmfb_slots {
        3.5  track:vcm out amp_b amp
        9.6  sense     out amp   amp_b
        15.7 sense     vcm amp_b amp
    }
    variable cmfb_y0 28.5

    # supplies and phase lines
    variable strip {vssa vdda vcm amp amp_b az az_b en en_b}
    variable band {out vdda vcm amp amp_b vssa}
    variable unused {cs2_b cs1a_b cs1b_b}
}

proc residue::um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc residue::rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc residue::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc residue::via {lower x y} {
    switch $lower {
        1 {square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26}
        2 {square metal2 $x $y 0.37; square metal3 $x $y 0.5; square via2 $x $y 0.28}
        3 {square metal3 $x $y 0.5; square metal4 $x $y 0.5; square via3 $x $y 0.32}
    }
}

proc residue::stack {low high x y} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x $y
    }
}

proc residue::place {def x y {orient 0}} {
    getcell $def $orient child 0 0 parent [um $x] [um $y]
}

# unit centred on its capm, end contact to the north
proc residue::unit {x y} {
    variable mim
    place $mim $x [expr {$y + 0.73}] 270
}

proc residue::row_y {row} {
    variable y0
    variable pitch_y
    return [expr {$y0 + $row * $pitch_y}]
}

# unit k from the axis, on side -1 (p, west) or 1 (n, east)
proc residue::unit_x {side k} {
    variable xa
    variable axis_half
    variable pitch_x
    return [expr {$xa + $side * ($axis_half + $k * $pitch_x)}]
}

proc residue::dummy_x {side} {
    variable dummy_step
    return [expr {[unit_x $side 3] + $side * $dummy_step}]
}

# main array
proc residue::main_array {} {
    variable rows
    variable spare
    variable xa

    set last [expr {[llength $rows] - 1}]
    for {set row 0} {$row <= $last} {incr row} {
        set y [row_y $row]
        set group [lindex $rows $row]
        foreach side {-1 1} {
            for {set k 0} {$k < 4} {incr k} {
                unit [unit_x $side $k] $y
            }
            set inner [unit_x $side 0]
            set outer [unit_x $side 3]

            # plates of the half row
            rect metal3 [expr {$inner - $side * 1.7}] [expr {$y - 1.7}] [expr {$outer + $side * 1.7}] [expr {$y + 3.16}]
            rect metal4 [expr {$inner - $side * 1.64}] [expr {$y + 2.66}] [expr {$outer + $side * 1.64}] [expr {$y + 3.14}]
            if {$row == [lindex $spare 0]} {
                spare_unit $side $y [lindex $spare 1]
            } else {
                rect metal4 $inner [expr {$y - 0.3}] $outer [expr {$y + 0.3}]
            }

            # C_F leaves its top over the patches and its bottom between rows, from a riser clear of the
            # top plates above. The others leave their top between rows, where the dummy column has no
            # metal3 under the track.
            if {$group eq "F"} {
                rect metal4 [expr {$outer + $side * 1.305}] [expr {$y - 0.3}] [expr {$outer + $side * 1.805}] [expr {$y + 2.2}]
                rect metal4 [expr {$outer + $side * 1.64}] [expr {$y + 2.66}] [expr {$outer + $side * 2.52}] [expr {$y + 3.14}]
                rect metal4 [expr {$outer + $side * 2.22}] [expr {$y + 2.66}] [expr {$outer + $side * 2.52}] [expr {$y + 4.2}]
                feed_guard $side $y $inner $outer
            } else {
                rect metal4 $outer [expr {$y - 0.3}] [expr {$outer + $side * 2.25}] [expr {$y + 0.3}]
                rect metal4 [expr {$outer + $side * 1.95}] [expr {$y - 0.3}] [expr {$outer + $side * 2.25}] [expr {$y + 4.1}]
            }
        }
        if {$group ne "F"} {
            # far plates join across the axis in a narrow bridge, so the lines pass under little of it
            rect metal3 [expr {$xa - 0.8}] [expr {$y - 0.25}] [expr {$xa + 0.8}] [expr {$y + 0.25}]
        }
    }
    dummy_ring -1 [expr {$last + 1}]
}

# The row above a C_F row (set b) has its top plates on its south side, facing the bottom-plate
# contacts of C_F, so a vssa line runs in metal4 through the gap between them. It turns up between
# the top plates and the bottom-plate riser, and then covers the exit out to the top plate of the
# next dummy unit. Metal3 can't take it to the ring, since the gap lies within 1.34 um of the capm.
proc residue::feed_guard {side y inner outer} {
    set column [dummy_x $side]
    rect metal4 [expr {$inner - $side * 1.64}] [expr {$y + 3.44}] [expr {$outer + $side * 1.92}] [expr {$y + 3.84}]
    rect metal4 [expr {$outer + $side * 1.62}] [expr {$y + 3.44}] [expr {$outer + $side * 1.92}] [expr {$y + 5.5}]
    rect metal4 [expr {$outer + $side * 1.62}] [expr {$y + 4.5}] $column [expr {$y + 5.5}]
}

# top plate tied down to the far plate strip, and the units on either side joined under it
proc residue::spare_unit {side y k} {
    set x [unit_x $side $k]
    set before [unit_x $side [expr {$k - 1}]]
    set after [unit_x $side [expr {$k + 1}]]
    rect metal4 [unit_x $side 0] [expr {$y - 0.3}] $before [expr {$y + 0.3}]
    rect metal4 $after [expr {$y - 0.3}] [unit_x $side 3] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.5}] [expr {$y + 1.2}] [expr {$x + 0.5}] [expr {$y + 2.7}]

    foreach end [list [expr {$before + $side * 1.0}] [expr {$after - $side * 1.0}]] {
        rect metal4 [expr {$end - 0.3}] [expr {$y - 2.3}] [expr {$end + 0.3}] [expr {$y - 1.2}]
    }
    rect metal4 [expr {$before + $side * 0.7}] [expr {$y - 2.3}] [expr {$after - $side * 0.7}] [expr {$y - 1.9}]
}

# dummy ring: full rows first and last, columns between
proc residue::dummy_ring {first last} {
    variable xa
    foreach side {-1 1} {
        set column [dummy_x $side]
        for {set row $first} {$row <= $last} {incr row} {
            set y [row_y $row]
            unit $column $y
            if {$row == $first || $row == $last} {
                for {set k 0} {$k < 4} {incr k} {
                    set x [unit_x $side $k]
                    unit $x $y
                    rect metal4 [expr {$x - 1.3}] [expr {$y + 1.0}] [expr {$x + 1.3}] [expr {$y + 2.8}]
                }
                rect metal4 [expr {$column - 1.3}] [expr {$y + 1.0}] [expr {$column + 1.3}] [expr {$y + 2.8}]
            } else {
                # top plate down to the ring outside the exit tracks
                rect metal4 $column [expr {$y - 1.0}] [expr {$column + $side * 2.3}] [expr {$y + 1.0}]
                square via3 [expr {$column + $side * 1.91}] $y 0.32
            }
        }
        # ring metal3
        rect metal3 [expr {$column + $side * 1.7}] [expr {[row_y $first] - 1.7}] \
            [expr {$column + $side * 2.6}] [expr {[row_y $last] + 3.16}]
        foreach row [list $first $last] {
            set y [row_y $row]
            rect metal3 $xa [expr {$y - 1.7}] [expr {$column + $side * 1.7}] [expr {$y + 3.16}]
            rect metal4 [expr {[unit_x $side 0] - $side * 1.64}] [expr {$y + 2.66}] [expr {$column + $side * 1.64}] [expr {$y + 3.14}]
        }
    }
}

# switch origin and tracks of the column in hand
proc residue::use_column {west east names} {
    variable origin
    variable tracks
    set origin [dict create -1 $west 1 $east]
    set tracks $names
}

proc residue::switch_x {side u} {
    variable origin
    return [expr {[dict get $origin $side] + $side * $u}]
}

proc residue::bus_x {side bus} {
    variable buses
    return [switch_x $side [dict get $buses $bus]]
}

proc residue::column_x {side} {
    variable switch_gap
    return [expr {[dummy_x $side] + $side * $switch_gap}]
}

proc residue::track_u {name} {
    variable tracks
    set index [lsearch -exact $tracks $name]
    if {$index < 0} {
        error "no track $name in this column"
    }
    return [track_u_at $index]
}

proc residue::track_u_at {index} {
    variable track_u0
    variable track_pitch
    return [expr {$track_u0 + $track_pitch * $index}]
}

# extent that a bus, line or track must reach
proc residue::reach {key y} {
    variable spans
    set key [lreplace $key 1 1 [format %.3f [lindex $key 1]]]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $key [list $y $y]
    }
}

proc residue::run {layer side u1 u2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [switch_x $side $u1] [expr {$y - $half}] [switch_x $side $u2] [expr {$y + $half}]
}

proc residue::to_track {side u y name} {
    set end [track_u $name]
    set x [switch_x $side $end]
    run metal1 $side $u $end $y 0.3
    via 1 $x $y
    reach [list track $x $name] $y
}

proc residue::to_bus {side u y bus} {
    variable buses
    set end [dict get $buses $bus]
    run metal2 $side $u $end $y 0.3
    via 2 [switch_x $side $end] $y
    reach [list bus [bus_x $side $bus] -] $y
}

# transmission gate: nmos inside, pmos outside, plate on the outer terminals, b between
proc residue::tgate {side y b en en_b {plate_track {}}} {
    variable switch_n
    variable switch_p
    variable nfet
    variable pfet
    set wn [dict get $switch_n w]
    set ln [dict get $switch_n l]
    set wp [dict get $switch_p w]
    set lp [dict get $switch_p l]
    set un 1.3
    set ring_n [expr {$ln / 2.0 + 0.8}]
    set well_p [expr {$lp / 2.0 + 0.98}]
    set up [expr {$un + $ring_n + 0.5 + $well_p}]
    place $nfet [switch_x $side $un] $y
    place $pfet [switch_x $side $up] $y

    # plate
    set inner [expr {$un - $ln / 2.0 - 0.145}]
    set outer [expr {$up + $lp / 2.0 + 0.145}]
    via 1 [switch_x $side $inner] $y
    via 1 [switch_x $side $outer] $y
    if {$plate_track eq ""} {
        run metal2 $side 0 $outer $y 0.32
    } else {
        run metal2 $side $inner 5.3 $y 0.32
        via 1 [switch_x $side 5.3] $y
        to_track $side 5.3 $y $plate_track
    }

    # b from the gap between the devices
    set gap [expr {($un + $ring_n + $up - $well_p) / 2.0}]
    run metal1 $side [expr {$un + $ln / 2.0 + 0.03}] [expr {$up - $lp / 2.0 - 0.03}] [expr {$y - 0.505}] 0.3
    rect metal1 [switch_x $side [expr {$gap - 0.16}]] [expr {$y - 0.655}] [switch_x $side [expr {$gap + 0.16}]] [expr {$y - 1.21}]
    via 1 [switch_x $side $gap] [expr {$y - 1.05}]
    if {$b in {own cross top2}} {
        to_bus $side $gap [expr {$y - 1.05}] $b
    } else {
        run metal2 $side $gap 5.3 [expr {$y - 1.05}] 0.3
        via 1 [switch_x $side 5.3] [expr {$y - 1.05}]
        to_track $side 5.3 [expr {$y - 1.05}] $b
    }

    # gates
    set top_n [expr {$y + $wn / 2.0 + 0.235}]
    set en_y [expr {$top_n + 0.165}]
    set half [expr {max(0.16, $ln / 2.0 - 0.02)}]
    rect metal1 [switch_x $side [expr {$un - $half}]] [expr {$y + $wn / 2.0}] [switch_x $side [expr {$un + $half}]] [expr {$en_y + 0.16}]
    via 1 [switch_x $side $un] $en_y
    run metal2 $side $un 5.3 $en_y 0.3
    via 1 [switch_x $side 5.3] $en_y
    to_track $side 5.3 $en_y $en
    set top_p [expr {$y + $wp / 2.0 + 0.255}]
    set en_b_y [expr {max($top_p + 0.195, $en_y + 0.55)}]
    set half [expr {max(0.16, $lp / 2.0 - 0.02)}]
    rect metal1 [switch_x $side [expr {$up - $half}]] [expr {$y + $wp / 2.0}] [switch_x $side [expr {$up + $half}]] [expr {$en_b_y + 0.16}]
    via 1 [switch_x $side $up] $en_b_y
    run metal2 $side $up 5.3 $en_b_y 0.3
    via 1 [switch_x $side 5.3] $en_b_y
    to_track $side 5.3 $en_b_y $en_b

    # guard rings
    set tap_p [expr {$up + $well_p - 0.265}]
    square mcon [switch_x $side $tap_p] [expr {$y - 0.5}] 0.17
    square metal1 [switch_x $side $tap_p] [expr {$y - 0.5}] 0.3
    to_track $side $tap_p [expr {$y - 0.5}] vdda
    well_tie $side $un [expr {$y - $wn / 2.0 - 0.63}] [expr {$y - 2.0}]
}

proc residue::well_tie {side u ring y} {
    square mcon [switch_x $side $u] $ring 0.17
    rect metal1 [switch_x $side [expr {$u - 0.15}]] [expr {$ring + 0.15}] [switch_x $side [expr {$u + 0.15}]] [expr {$y - 0.15}]
    to_track $side $u $y vssa
}

# sharing switch
proc residue::share {side y b en} {
    variable share_n
    variable share_device
    variable share
    set w [dict get $share_n w]
    set l [dict get $share_n l]
    set un 1.3
    place $share [switch_x $side $un] $y

    set inner [expr {$un - $l / 2.0 - 0.145}]
    via 1 [switch_x $side $inner] $y
    run metal2 $side 0 $inner $y 0.32

    set outer [expr {$un + $l / 2.0 + 0.145}]
    set foot [expr {$y - $w / 2.0 + 0.005}]
    via 1 [switch_x $side $outer] $foot
    to_bus $side $outer $foot $b

    set en_y [expr {$y + $w / 2.0 + 0.4}]
    set half [expr {max(0.16, $l / 2.0 - 0.02)}]
    rect metal1 [switch_x $side [expr {$un - $half}]] [expr {$y + $w / 2.0}] [switch_x $side [expr {$un + $half}]] [expr {$en_y + 0.16}]
    via 1 [switch_x $side $un] $en_y
    run metal2 $side $un 5.3 $en_y 0.3
    via 1 [switch_x $side 5.3] $en_y
    to_track $side 5.3 $en_y $en

    set ring [expr {$y - $w / 2.0 - ([string match *03v3* $share_device] ? 0.81 : 0.63)}]
    well_tie $side $un $ring [expr {$ring - 0.4}]
}

# plate from a metal4 exit down to the switch
proc residue::plate_drop {side y exit} {
    stack 2 4 [switch_x $side 0] $exit
    rect metal2 [switch_x $side -0.16] [expr {min($y, $exit) - 0.16}] [switch_x $side 0.16] [expr {max($y, $exit) + 0.16}]
}

proc residue::columns {} {
    variable rows
    variable slots
    variable buses
    variable column_tracks

    set by_row [dict create]
    foreach {row kind plate b en en_b} $slots {
        dict set by_row $row [list $kind $plate $b $en $en_b]
    }
    use_column [column_x -1] [column_x 1] $column_tracks
    foreach side {-1 1} {
        set riser [expr {[unit_x $side 3] + $side * 1.305}]
        for {set row 0} {$row < [llength $rows]} {incr row} {
            set y [row_y $row]
            set group [lindex $rows $row]
            set top [expr {$group eq "F" ? "own" : $group}]
            set top_exit [expr {$group eq "F" ? $y + 1.95 : $y + 3.95}]
            set bottom_exit [expr {$y + 3.95}]
            lassign {} kind plate b en en_b
            if {[dict exists $by_row $row]} {
                lassign [dict get $by_row $row] kind plate b en en_b
            }

            # exits to the buses and switch
            set end [expr {$plate eq "top" ? 0 : [dict get $buses $top] + 0.25}]
            rect metal4 [expr {$riser + $side * 0.3}] [expr {$top_exit - 0.15}] [switch_x $side $end] [expr {$top_exit + 0.15}]
            via 3 [bus_x $side $top] $top_exit
            reach [list bus [bus_x $side $top] -] $top_exit
            if {$group eq "F"} {
                set end [expr {$plate eq "bottom" ? 0 : [dict get $buses feed] + 0.25}]
                rect metal4 [expr {[unit_x $side 3] + $side * 2.22}] [expr {$bottom_exit - 0.2}] [switch_x $side $end] [expr {$bottom_exit + 0.2}]
                via 3 [bus_x $side feed] $bottom_exit
                reach [list bus [bus_x $side feed] -] $bottom_exit
            }
            switch $plate {
                top {plate_drop $side $y $top_exit}
                bottom {plate_drop $side $y $bottom_exit}
                {} {}
                default {
                    run metal4 $side [dict get $buses $plate] 0 $bottom_exit 0.4
                    via 3 [bus_x $side $plate] $bottom_exit
                    reach [list bus [bus_x $side $plate] -] $bottom_exit
                    plate_drop $side $y $bottom_exit
                }
            }
            switch $kind {
                tgate {tgate $side $y $b $en $en_b}
                share {share $side $y $b $en}
            }
        }
    }
}

# far plates along the axis and under the north dummy row to their reset switches
proc residue::far_plates {} {
    variable rows
    variable far_slots
    variable xa
    set lines {res2far -0.6 res1bfar 0 res1afar 0.6}
    set nets {R res2far A res1afar B res1bfar}
    set turn_y [expr {[row_y [llength $rows]] - 1.2}]
    set turns [dict create]

    foreach {side slots} $far_slots {
        foreach {row name en en_b} $slots {
            set y [row_y $row]
            set turn [expr {$row == [llength $rows] ? $y : $turn_y}]
            dict set turns $name $turn
            set x [expr {$xa + [dict get $lines $name]}]
            rect metal2 $x [expr {$turn - 0.07}] [switch_x $side 0] [expr {$turn + 0.07}]
            rect metal2 [switch_x $side -0.16] [expr {$y - 0.16}] [switch_x $side 0.16] [expr {$turn + 0.16}]
            tgate $side $y vcm $en $en_b
        }
    }
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set group [lindex $rows $row]
        if {$group eq "F"} {
            continue
        }
        set name [dict get $nets $group]
        set x [expr {$xa + [dict get $lines $name]}]
        via 2 $x [row_y $row]
        reach [list line $x $name] [row_y $row]
        reach [list line $x $name] [dict get $turns $name]
    }
}

# summing nodes cross under the south dummy row
proc residue::crossings {} {
    variable y0
    variable amp_width
    variable width
    foreach {own cross y riser} [list \
        -1 1 [expr {$y0 - 7.0}] [expr {$amp_width + 4.3}] \
        1 -1 [expr {$y0 - 4.0}] [expr {$width - $amp_width - 4.3}]] {
        # narrow, since each runs from one switch column to the other under a vssa row
        set left [bus_x $own own]
        set right [bus_x $cross cross]
        rect metal1 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
        foreach x [list $left $right] {
            stack 1 3 $x $y
        }
        reach [list bus $left -] $y
        reach [list bus $right -] $y

        # riser onto metal2 below the dummy row, over the other crossing
        set foot [expr {$y0 - 9.4}]
        via 2 $riser $foot
        rect metal2 [expr {$riser - 0.15}] $foot [expr {$riser + 0.15}] $y
        via 1 $riser $y
        reach [list bus $riser -] $foot
    }
}

# CMFB array and switches
proc residue::cmfb {} {
    variable cmfb_rows
    variable cmfb_slots
    variable cmfb_y0
    variable bundle
    variable amp_width
    variable width
    variable xa
    variable axis_half
    variable pitch_x
    variable pitch_y
    variable dummy_step

    set count [llength $cmfb_rows]
    set lines {sense_p -0.6 sense_n 0.6}
    for {set row -1} {$row <= $count} {incr row} {
        set y [expr {$cmfb_y0 + $row * $pitch_y}]
        foreach side {-1 1} {
            set column [expr {$xa + $side * ($axis_half + $pitch_x + $dummy_step)}]
            set riser [expr {$side < 0 ? $amp_width + 4.3 : $width - $amp_width - 4.3}]
            set units [list [expr {$xa + $side * $axis_half}] [expr {$xa + $side * ($axis_half + $pitch_x)}]]
            foreach x [concat $units [list $column]] {
                unit $x $y
            }
            if {$row < 0 || $row == $count} {
                foreach x [concat $units [list $column]] {
                    rect metal4 [expr {$x - 1.3}] [expr {$y + 1.0}] [expr {$x + 1.3}] [expr {$y + 2.8}]
                }
                rect metal4 [expr {$xa + $side * ($axis_half - 1.64)}] [expr {$y + 2.66}] [expr {$column + $side * 1.64}] [expr {$y + 3.14}]
                rect metal3 $xa [expr {$y - 1.7}] [expr {$column + $side * 1.7}] [expr {$y + 3.16}]
                continue
            }
            lassign $units inner outer
            rect metal3 $xa [expr {$y - 1.7}] [expr {$outer + $side * 1.7}] [expr {$y + 3.16}]
            rect metal4 [expr {$inner - $side * 1.64}] [expr {$y + 2.66}] [expr {$outer + $side * 1.64}] [expr {$y + 3.14}]
            rect metal4 $inner [expr {$y - 0.3}] $outer [expr {$y + 0.3}]
            rect metal4 [expr {$outer + $side * 1.305}] [expr {$y - 0.3}] [expr {$outer + $side * 1.805}] [expr {$y + 2.2}]
            rect metal4 [expr {$outer + $side * 1.305}] [expr {$y + 1.7}] [expr {$riser - $side * 0.25}] [expr {$y + 2.2}]
            via 3 $riser [expr {$y + 1.95}]
            reach [list bus $riser -] [expr {$y + 1.95}]

            rect metal4 $column [expr {$y - 1.0}] [expr {$column + $side * 2.3}] [expr {$y + 1.0}]
            square via3 [expr {$column + $side * 1.91}] $y 0.32
        }
        if {$row >= 0 && $row < $count} {
            set x [expr {$xa + [dict get $lines [lindex $cmfb_rows $row]]}]
            via 2 $x $y
            reach [list line $x [lindex $cmfb_rows $row]] $y
        }
    }
    # the ring stops about 1 um short of the summing-node riser beside it
    foreach side {-1 1} {
        set column [expr {$xa + $side * ($axis_half + $pitch_x + $dummy_step)}]
        rect metal3 [expr {$column - $side * 1.7}] [expr {$cmfb_y0 - $pitch_y - 1.7}] \
            [expr {$column + $side * 2.2}] [expr {$cmfb_y0 + $count * $pitch_y + 3.16}]
    }

    # switches
    use_column [expr {$amp_width + 8.75}] [expr {$width - $amp_width - 8.75}] $bundle
    foreach side {-1 1} {
        set sense [expr {$side < 0 ? "sense_p" : "sense_n"}]
        set x [expr {$xa + [dict get $lines $sense]}]
        foreach {y plate b en en_b} $cmfb_slots {
            if {$plate eq "sense"} {
                rect metal2 $x [expr {$y - 0.15}] [switch_x $side 0] [expr {$y + 0.15}]
                reach [list line $x $sense] $y
                tgate $side $y $b $en $en_b
            } else {
                tgate $side $y $b $en $en_b [lindex [split $plate :] 1]
            }
        }
    }
}

# labels go on last, because Magic attaches a label to whatever lies under it at the time
proc residue::label_at {name layer x y} {
    variable labels
    lappend labels [list $name $layer $x $y]
}

proc residue::ports {} {
    variable labels
    foreach entry $labels {
        lassign $entry name layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $name c $layer
    }
}

# amplifiers, the n copy mirrored about the axis
proc residue::amplifiers {} {
    variable width
    global ringamp_pins
    place ringamp 0 0
    place ringamp $width 0 h

    foreach {pin name} {az az az_b az_b en en en_b en_b amp amp amp_b amp_b vdd vdda vss vssa} {
        lassign [dict get $ringamp_pins $pin] layer llx lly urx ury
        set y [strip_y $name]
        foreach x [list [expr {($llx + $urx) / 2.0}] [expr {$width - ($llx + $urx) / 2.0}]] {
            set half [expr {($urx - $llx) / 2.0}]
            rect metal2 [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] $ury
            via 2 $x $y
        }
    }
}

proc residue::strip_y {name} {
    variable strip
    return [expr {-1.0 - 0.9 * [lsearch -exact $strip $name]}]
}

proc residue::band_y {name} {
    variable band
    variable amp_height
    return [expr {$amp_height + 1.5 + 0.8 * [lsearch -exact $band $name]}]
}

proc residue::north_y {index} {
    variable rows
    return [expr {[row_y [llength $rows]] + 4.66 + 0.8 * $index}]
}

# strip, channel lines, bands and port labels
proc residue::lines {} {
    variable cmfb_y0
    variable xa
    variable width
    variable amp_width
    variable strip
    variable band
    variable bundle
    variable controls
    variable unused
    variable rows
    global ringamp_pins

    foreach name $strip {
        set y [strip_y $name]
        rect metal3 0.3 [expr {$y - 0.25}] [expr {$width - 0.3}] [expr {$y + 0.25}]
        label_at $name metal3 0.6 $y
    }

    # channel lines and amplifier pins
    lassign [dict get $ringamp_pins out] layer llx lly urx ury
    set out_y [expr {($lly + $ury) / 2.0}]
    lassign [dict get $ringamp_pins in] layer llx lly urx ury
    set in_y [expr {($lly + $ury) / 2.0}]
    foreach side {-1 1} {
        set edge [expr {$side < 0 ? $amp_width : $width - $amp_width}]
        foreach name $bundle {
            set x [expr {$edge - $side * (2.95 - 0.5 * [lsearch -exact $bundle $name])}]
            if {$name eq "out"} {
                rect metal3 $edge [expr {$out_y - 0.3}] $x [expr {$out_y + 0.3}]
                via 2 $x $out_y
                reach [list track $x $name] $out_y
            } else {
                via 2 $x [strip_y $name]
                reach [list track $x $name] [strip_y $name]
            }
            via 2 $x [band_y $name]
            reach [list track $x $name] [band_y $name]
            set far [track_of $side $name]
            rect metal3 $x [expr {[band_y $name] - 0.15}] $far [expr {[band_y $name] + 0.15}]
            via 2 $far [band_y $name]
            reach [list track $far $name] [band_y $name]
        }
        # the vssa band runs on under the column to the foot of every screen
        set y [band_y vssa]
        set screens [screens_x $side]
        rect metal3 [track_of $side vssa] [expr {$y - 0.15}] [lindex $screens end] [expr {$y + 0.15}]
        foreach x $screens {
            via 2 $x $y
            reach [list track $x screen] $y
        }
        # dummy rings to vssa
        set x [expr {$edge - $side * 0.4}]
        rect metal3 [expr {$x - 0.25}] [band_y vssa] [expr {$x + 0.25}] [expr {[row_y -1] - 1.5}]
        set x [expr {$edge - $side * (2.95 - 0.5 * [lsearch -exact $bundle vssa])}]
        set y [expr {$cmfb_y0 - 6.0}]
        via 2 $x $y
        rect metal3 $x [expr {$y - 0.25}] [expr {$xa + $side * 12.0}] [expr {$y + 0.25}]

        set riser [expr {$edge - $side * 4.3}]
        rect metal3 $edge [expr {$in_y - 0.3}] $riser [expr {$in_y + 0.3}]
        reach [list bus $riser -] $in_y
        label_at [expr {$side < 0 ? "inp" : "inn"}] metal3 $riser [expr {$in_y + 3.0}]
        label_at [expr {$side < 0 ? "outp" : "outn"}] metal2 [expr {$edge - $side * 2.95}] [expr {$out_y + 4.0}]
    }

    # phase lines over the array
    set index 0
    set screen 0
    set screens [dict create -1 [screens_x -1] 1 [screens_x 1]]
    foreach name $controls {
        set y [north_y $index]
        set xs {}
        foreach side {-1 1} {
            if {$name eq "screen"} {
                lappend xs [lindex [dict get $screens $side] $screen]
            } else {
                lappend xs [track_of $side $name]
            }
        }
        rect metal3 0.3 [expr {$y - 0.15}] [expr {[lindex $xs 1] + 0.2}] [expr {$y + 0.15}]
        foreach x $xs {
            via 2 $x $y
            reach [list track $x $name] $y
        }
        if {$name eq "screen"} {
            incr screen
        } elseif {$name ni {amp amp_b}} {
            label_at $name metal3 0.6 $y
        }
        incr index
    }
    foreach name $unused {
        set y [north_y $index]
        rect metal3 0.3 [expr {$y - 0.15}] 2.3 [expr {$y + 0.15}]
        label_at $name metal3 0.6 $y
        incr index
    }

    # CDAC2 top plates
    set y [expr {[row_y [llength $rows]] + 1.95}]
    foreach side {-1 1} {
        set x [bus_x $side top2]
        via 3 $x $y
        reach [list bus $x -] $y
        set edge [expr {$side < 0 ? 0.3 : $width - 0.3}]
        rect metal4 $x [expr {$y - 0.25}] $edge [expr {$y + 0.25}]
        label_at [expr {$side < 0 ? "top2p" : "top2n"}] metal4 [expr {$edge - $side * 0.3}] $y
    }
}

proc residue::track_of {side name} {
    return [switch_x $side [track_u $name]]
}

# x of the screen tracks of the column in hand, from the inside out
proc residue::screens_x {side} {
    variable tracks
    set xs {}
    foreach index [lsearch -all -exact $tracks screen] {
        lappend xs [switch_x $side [track_u_at $index]]
    }
    return $xs
}

proc residue::draw {} {
    variable unit
    variable mim
    variable nfet
    variable pfet
    variable share
    variable switch_n
    variable switch_p
    variable share_n
    variable share_device
    variable spans
    variable labels
    variable column_tracks
    variable channel
    variable amp_width
    variable amp_height
    variable width
    variable xa
    variable y0
    variable pitch_y
    global ringamp_pins

    set amp_width [dict get $ringamp_pins width]
    set amp_height [dict get $ringamp_pins height]
    set xa [expr {$amp_width + $channel / 2.0}]
    set width [expr {2 * $amp_width + $channel}]
    set y0 [expr {$amp_height + 15.0}]

    if {[cellname list exists residue] ne "0"} {
        cellname delete residue
    }
    cellname create residue
    load residue
    snap internal
    set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$unit nx 1 ny 1]
    set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt {*}$switch_n nf 1 guard 1 topc 1 botc 0]
    set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt {*}$switch_p nf 1 guard 1 topc 1 botc 0]
    set share [magic::gencell_makecell sky130::$share_device {*}$share_n nf 1 guard 1 topc 1 botc 0]
    set spans [dict create]
    set labels {}

    main_array
    columns
    far_plates
    crossings
    use_column [column_x -1] [column_x 1] $column_tracks
    lines
    cmfb
    amplifiers
    shields
    wires
    ports
}

# shields where both neighbours run, joined past the end of every bus between, to the dummy ring
# or else to the nearest shield already joined
proc residue::shields {} {
    variable shields
    variable column_tracks
    use_column [column_x -1] [column_x 1] $column_tracks
    foreach side {-1 1} {
        set joined [dict create]
        foreach {u inner outer} $shields {
            lassign [bus_span $side $inner] low1 high1
            lassign [bus_span $side $outer] low2 high2
            set low [expr {max($low1, $low2) - 0.7}]
            set high [expr {min($high1, $high2) + 0.7}]
            set x [switch_x $side $u]

            set join {}
            foreach y [list [ring_solid [expr {$low + 0.15}] -1] [ring_solid [expr {$high - 0.15}] 1]] {
                if {[clear_of_buses $side -1e9 $u $y]} {
                    set join [list $y [expr {[dummy_x $side] + $side * 2.0}]]
                    break
                }
            }
            foreach v [lreverse [dict keys $joined]] {
                if {$join ne ""} {
                    break
                }
                lassign [dict get $joined $v] shield_low shield_high
                foreach y [list [expr {$low + 0.15}] [expr {$high - 0.15}]] {
                    if {$y - 0.15 > $shield_low - 0.001 && $y + 0.15 < $shield_high + 0.001
                            && [clear_of_buses $side $v $u $y]} {
                        set join [list $y [switch_x $side $v]]
                        break
                    }
                }
            }
            if {$join eq ""} {
                error "shield at $u has no clear way to vssa"
            }
            lassign $join y end
            set low [expr {min($low, $y - 0.15)}]
            set high [expr {max($high, $y + 0.15)}]
            rect metal3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
            rect metal3 $end [expr {$y - 0.15}] [expr {$x + $side * 0.15}] [expr {$y + 0.15}]
            dict set joined $u [list $low $high]
        }
    }
}

# no bus with an offset between from and to runs within 0.5 um of y
proc residue::clear_of_buses {side from to y} {
    variable buses
    foreach {bus offset} $buses {
        lassign [bus_span $side $bus] low high
        if {$offset > $from && $offset < $to && $low < $y + 0.5 && $high > $y - 0.5} {
            return 0
        }
    }
    return 1
}

# moves a jumper along the ring, in the direction given, until a dummy unit's plate lies beside it
proc residue::ring_solid {y direction} {
    variable rows
    for {set row -1} {$row <= [llength $rows]} {incr row} {
        set gap_low [expr {[row_y $row] + 3.16 - 0.55}]
        set gap_high [expr {[row_y [expr {$row + 1}]] - 1.7 + 0.55}]
        if {$y > $gap_low && $y < $gap_high} {
            return [expr {$direction < 0 ? $gap_low : $gap_high}]
        }
    }
    return $y
}

proc residue::bus_span {side bus} {
    variable spans
    set key [list bus [format %.3f [bus_x $side $bus]] -]
    lassign [dict get $spans $key] low high
    return [list [expr {$low - 0.25}] [expr {$high + 0.25}]]
}

proc residue::wires {} {
    variable spans
    dict for {key span} $spans {
        lassign $key kind x name
        lassign $span low high
        if {$kind eq "bus"} {
            rect metal3 [expr {$x - 0.15}] [expr {$low - 0.25}] [expr {$x + 0.15}] [expr {$high + 0.25}]
        } elseif {$kind eq "line"} {
            # minimum width, so the three far-plate lines between the C_F plates stand further apart
            rect metal2 [expr {$x - 0.07}] [expr {$low - 0.07}] [expr {$x + 0.07}] [expr {$high + 0.07}]
        } else {
            rect metal2 [expr {$x - 0.15}] [expr {$low - 0.16}] [expr {$x + 0.15}] [expr {$high + 0.16}]
        }
    }
}

residue::draw
