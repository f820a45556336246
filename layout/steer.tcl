# Steering array of the LNA core

namespace eval steer {
    # two stacks of 15 rows, each row the four instances of half a unit
    variable pitch_x 7.1
    variable pitch_y 7.5
    variable rows 15
    variable columns 4
    variable right_x 57.5

    # units by row of the left stack, bottom to top, as base net and collector net
    # The right stack holds them in reverse order, so that every unit has its
    # centroid in the middle of the array in both directions.
    variable units {
        BD1 DUMP BL1 C2 BD2 DUMP BL2 C2 BD3 DUMP BL3 C2 BD4 DUMP BL0 C2
        BL4 C2 BD5 DUMP BL5 C2 BD6 DUMP BL6 C2 BD7 DUMP BL7 C2
    }

    # between the stacks: the C2 and DUMP buses, then one base track a unit
    variable c2_bus {28.5 30.5}
    variable dump_bus {31.5 33.5}
    variable track_x0 35.0
    variable track_pitch 1.0
    variable track_width 0.5

    # base tracks over the array's height
    variable track_bottom -5.5

    # base bypass capacitors over the array, four columns and four rows,
    # each with a line on metal4 at its own height to its track and its switches
    variable cap_x0 -6.0
    variable cap_pitch_x 23.5
    variable cap_y0 -3.0
    variable cap_pitch_y 21.0
    variable lines {BL0 BL1 BD1 BL2 BD2 BL3 BD3 BL4 BD4 BL5 BD5 BL6 BD6 BL7 BD7}

    # unit controls right of the array, unit 0's below unit 1's
    variable jog_x0 88.5
    variable control_x 104.0
    variable control_y0 -4.0
    variable control_pitch 15.5

    # shared nets of the controls, joined on metal4 at their right, left to right
    variable straps {VCC B2 BOFF GND VDD}

    # B2 bypass over the controls, two columns of three
    variable b2_x {104.5 143.6}
    variable b2_y {-4.0 35.5 75.0}
    variable b2_side 36.8
}

# Paint one rectangle in um
proc steer::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Return the base net and collector net of a row in one stack
proc steer::unit_of {row stack} {
    variable units
    variable rows
    set index [expr {$stack eq "left" ? $row : $rows - 1 - $row}]
    return [lrange $units [expr {2 * $index}] [expr {2 * $index + 1}]]
}

# Return the left edge of a base net's track
proc steer::track_x {net} {
    variable units
    variable track_x0
    variable track_pitch
    set index 0
    foreach {base collector} $units {
        if {$base eq $net} {
            return [expr {$track_x0 + $index * $track_pitch}]
        }
        incr index
    }
    error "lna_steer: no track for $net"
}

# Return the bottom and top of the substrate rings
proc steer::ring_y {} {
    variable rows
    variable pitch_y
    return [list -5.5 [expr {($rows - 1) * $pitch_y + 5.5}]]
}

# Return the span of the two CX buses, outside the rings
proc steer::cx_buses {} {
    variable right_x
    variable pitch_x
    variable columns
    set right_edge [expr {$right_x + ($columns - 1) * $pitch_x}]
    return [list -8.0 -6.0 [expr {$right_edge + 6.0}] [expr {$right_edge + 8.0}]]
}

# Paint a ptap ring with contacts, one um wide
proc steer::ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 1.0}] \
                           $x1 [expr {$y2 - 1.0}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 1.0}] $y2 \
                           [expr {$x2 - 1.0}] $y1 $x2 $y2] {
        steer::rect ptap $a $b $c $d
        steer::rect metal1 $a $b $c $d
    }
    steer::rect ptapc [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y1 + 0.65}]
    steer::rect ptapc [expr {$x1 + 0.35}] [expr {$y2 - 0.65}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
    steer::rect ptapc [expr {$x1 + 0.35}] [expr {$y1 + 1.3}] [expr {$x1 + 0.65}] [expr {$y2 - 1.3}]
    steer::rect ptapc [expr {$x2 - 0.65}] [expr {$y1 + 1.3}] [expr {$x2 - 0.35}] [expr {$y2 - 1.3}]
}

# Draw one row of four instances with its lines joined along the row
#   x0: centre of the first instance; side: where the base and collector leave
proc steer::row {x0 y side} {
    variable columns
    variable pitch_x
    for {set column 0} {$column < $columns} {incr column} {
        box values 0 0 0 0
        getcell npn1 child 0 0 parent [format %.3fum [expr {$x0 + $column * $pitch_x}]] [format %.3fum $y]
    }
    set last [expr {$x0 + ($columns - 1) * $pitch_x}]
    if {$side eq "right"} {
        set line_left [expr {$x0 - 0.975}]
        set line_right [expr {$last + 4.6}]
    } else {
        set line_left [expr {$x0 - 4.6}]
        set line_right [expr {$last + 0.975}]
    }
    steer::rect metal1 $line_left [expr {$y - 1.26}] $line_right [expr {$y - 1.02}]
    steer::rect metal1 $line_left [expr {$y + 1.01}] $line_right [expr {$y + 1.25}]
}

# Return the corner of a bypass slot and the height of its line
proc steer::slot {index} {
    variable cap_x0
    variable cap_pitch_x
    variable cap_y0
    variable cap_pitch_y
    set column [expr {$index % 4}]
    set row [expr {$index / 4}]
    set x [expr {$cap_x0 + $column * $cap_pitch_x}]
    set y [expr {$cap_y0 + $row * $cap_pitch_y}]
    return [list $x $y [expr {$y + 2.0 + 4.5 * $column}]]
}

# Return the height of a base net's track inside its control cell
proc steer::control_track {net} {
    variable control_y0
    variable control_pitch
    set unit [string index $net end]
    set y [expr {$control_y0 + $unit * $control_pitch}]
    lassign [control::track [string range $net 0 1]] bottom top
    return [list [expr {$y + $bottom}] [expr {$y + $top}]]
}

# Place the base bypasses with their lines, tracks and jogs to the controls
proc steer::bypass {} {
    variable lines
    variable track_width
    variable jog_x0
    variable control_x
    set index 0
    foreach net $lines {
        lassign [steer::slot $index] x y line_y
        box values 0 0 0 0
        getcell cmim18 child 0 0 parent [format %.3fum $x] [format %.3fum $y]

        # top plate out to the right and down to metal4
        steer::rect metal6 [expr {$x + 17.0}] [expr {$line_y - 1.35}] [expr {$x + 21.8}] [expr {$line_y + 1.35}]
        steer::rect metal5 [expr {$x + 19.4}] [expr {$line_y - 1.0}] [expr {$x + 21.4}] [expr {$line_y + 1.0}]
        steer::rect metal4 [expr {$x + 19.4}] [expr {$line_y - 1.0}] [expr {$x + 21.4}] [expr {$line_y + 1.0}]
        steer::rect via5 [expr {$x + 19.5}] [expr {$line_y - 0.9}] [expr {$x + 21.3}] [expr {$line_y + 0.9}]
        steer::rect via4 [expr {$x + 19.5}] [expr {$line_y - 0.9}] [expr {$x + 21.3}] [expr {$line_y + 0.9}]

        # line from the plate past the track to the jog, on metal4
        set track [steer::track_x $net]
        set jog [expr {$jog_x0 + $index * 1.0}]
        set left [expr {min($x + 19.4, $track)}]
        steer::rect metal4 $left [expr {$line_y - 0.25}] [expr {$jog + 0.25}] [expr {$line_y + 0.25}]
        steer::rect via3 $track [expr {$line_y - 0.25}] [expr {$track + $track_width}] [expr {$line_y + 0.25}]

        # jog on metal3 to the control cell's track, and across on metal2
        lassign [steer::control_track $net] bottom top
        steer::rect via3 [expr {$jog - 0.25}] [expr {$line_y - 0.25}] [expr {$jog + 0.25}] [expr {$line_y + 0.25}]
        steer::rect metal3 [expr {$jog - 0.2}] [expr {min($line_y, $bottom) - 0.25}] [expr {$jog + 0.2}] [expr {max($line_y, $top) + 0.25}]
        steer::rect via2 [expr {$jog - 0.2}] $bottom [expr {$jog + 0.2}] $top
        steer::rect metal2 [expr {$jog - 0.2}] $bottom [expr {$control_x + 0.5}] $top
        steer::rect via2 $control_x $bottom [expr {$control_x + 0.5}] $top
        incr index
    }
}

# Place the control cells and join their shared tracks on metal4 at the right
proc steer::controls {} {
    variable control_x
    variable control_y0
    variable control_pitch
    for {set unit 0} {$unit < 8} {incr unit} {
        set cell [expr {$unit == 0 ? "lna_control_zero" : "lna_control"}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [format %.3fum $control_x] [format %.3fum [expr {$control_y0 + $unit * $control_pitch}]]
    }
    set right [expr {$control_x + $control::width}]
    set bottom [expr {$control_y0 - 1.3}]
    set top [expr {$control_y0 + 7 * $control_pitch + 13.8}]
    set x [expr {$right + 1.0}]
    foreach net $steer::straps {
        steer::rect metal4 $x $bottom [expr {$x + 1.5}] $top
        for {set unit 0} {$unit < 8} {incr unit} {
            lassign [control::track $net] track_bottom track_top
            set y [expr {$control_y0 + $unit * $control_pitch}]
            steer::rect metal3 $right [expr {$y + $track_bottom}] [expr {$x + 1.5}] [expr {$y + $track_top}]
            steer::rect via3 $x [expr {$y + $track_bottom}] [expr {$x + 1.5}] [expr {$y + $track_top}]
        }
        set x [expr {$x + 2.5}]
    }
}

# Return the left edge of a shared strap
proc steer::strap_x {net} {
    variable control_x
    variable straps
    set index [lsearch -exact $straps $net]
    if {$index < 0} {
        error "lna_steer: no strap for $net"
    }
    return [expr {$control_x + $control::width + 1.0 + 2.5 * $index}]
}

# Join the bottom plates of the unit bypasses on metal5 along the bottom of the array
proc steer::bypass_ground {} {
    variable lines
    variable cap_pitch_y
    for {set index 0} {$index < [llength $lines]} {incr index} {
        lassign [steer::slot $index] x y line_y
        if {$index + 4 < [llength $lines]} {
            steer::rect metal5 $x [expr {$y + 18.0}] [expr {$x + 6.0}] [expr {$y + $cap_pitch_y}]
        }
        if {$index < 4} {
            steer::rect metal5 $x -5.5 [expr {$x + 6.0}] $y
        }
    }
    steer::rect metal5 -6.6 -5.5 84.0 -4.3
}

# Place the B2 bypass, top plates to the B2 strap and bottom plates to the VCC strap
proc steer::b2_bypass {} {
    variable b2_x
    variable b2_y
    variable b2_side
    lassign $b2_x left right
    set b2 [steer::strap_x B2]
    set vcc [steer::strap_x VCC]
    set previous ""
    foreach y $b2_y {
        foreach x $b2_x {
            box values 0 0 0 0
            getcell cmim37 child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        }

        # bridge the two columns, plates on metal5 and TopMetal1
        steer::rect metal5 [expr {$left + $b2_side}] [expr {$y + 24.0}] [expr {$right + 1.0}] [expr {$y + 34.0}]
        steer::rect metal6 [expr {$left + $b2_side - 1.0}] [expr {$y + 24.0}] [expr {$right + 1.0}] [expr {$y + 34.0}]

        # bridge each row to the one below
        if {$previous ne ""} {
            foreach x $b2_x {
                steer::rect metal5 [expr {$x + 2.0}] [expr {$previous + $b2_side}] [expr {$x + 12.0}] [expr {$y + 1.0}]
                steer::rect metal6 [expr {$x + 2.0}] [expr {$previous + $b2_side - 1.0}] [expr {$x + 12.0}] [expr {$y + 1.0}]
            }
        }
        set previous $y

        # top plate out to the B2 strap
        set tab_y [expr {$y + 18.5}]
        steer::rect metal6 [expr {$right + $b2_side - 1.0}] [expr {$tab_y - 1.35}] [expr {$b2 + 2.0}] [expr {$tab_y + 1.35}]
        steer::rect metal5 [expr {$b2 - 0.2}] [expr {$tab_y - 1.1}] [expr {$b2 + 1.7}] [expr {$tab_y + 1.1}]
        steer::rect via5 $b2 [expr {$tab_y - 0.9}] [expr {$b2 + 1.5}] [expr {$tab_y + 0.9}]
        steer::rect via4 $b2 [expr {$tab_y - 0.9}] [expr {$b2 + 1.5}] [expr {$tab_y + 0.9}]

        # bottom plate out to the VCC strap on metal5, clear of the B2 tab
        set vcc_y [expr {$y + 5.0}]
        steer::rect metal5 [expr {$right + $b2_side}] [expr {$vcc_y - 1.5}] [expr {$vcc + 1.5}] [expr {$vcc_y + 1.5}]
        steer::rect via4 $vcc [expr {$vcc_y - 1.4}] [expr {$vcc + 1.5}] [expr {$vcc_y + 1.4}]
    }
}

# Place the CX reservoir over the top of the array: RH from the CX join to HOLD,
# CHL from HOLD to GND beside the bypasses, and CHU from HOLD to VCC
proc steer::reservoir {} {
    lassign [steer::ring_y] ring_bottom ring_top

    box values 0 0 0 0
    getcell cmim_chl child 0 0 parent -5.4um 80.1um
    box values 0 0 0 0
    getcell cmim_chu child 0 0 parent 27.0um 80.1um

    # CHL's bottom plate onto the bypasses' ground, the top plates joined
    steer::rect metal5 -6.0 78.0 0.0 80.0
    steer::rect metal6 24.0 90.0 28.0 95.0

    # CHU's bottom plate to the VCC strap on metal4
    set vcc [steer::strap_x VCC]
    steer::rect via4 32.0 96.0 36.0 98.5
    steer::rect metal4 31.8 96.0 [expr {$vcc + 1.5}] 98.5

    # RH above the ring, its foot on the CX join and its head up on TopMetal1 to HOLD
    set rh_x 10.0
    set rh_y [expr {$ring_top + 5.5}]
    box values 0 0 0 0
    getcell rppd_rh child 0 0 parent [format %.3fum $rh_x] [format %.3fum $rh_y]
    steer::rect metal1 [expr {$rh_x - 0.3}] [expr {$ring_top + 1.5}] [expr {$rh_x + 0.8}] [expr {$rh_y - 0.13}]
    steer::rect via1 [expr {$rh_x - 0.2}] [expr {$ring_top + 1.6}] [expr {$rh_x + 0.7}] [expr {$ring_top + 2.9}]
    steer::rect via2 [expr {$rh_x - 0.2}] [expr {$ring_top + 1.6}] [expr {$rh_x + 0.7}] [expr {$ring_top + 2.9}]
    steer::rect via3 [expr {$rh_x - 0.2}] [expr {$ring_top + 1.6}] [expr {$rh_x + 0.7}] [expr {$ring_top + 2.9}]
    set head [expr {$rh_y + 4.8}]
    steer::rect metal1 [expr {$rh_x - 0.75}] [expr {$head + 0.13}] [expr {$rh_x + 1.25}] [expr {$head + 2.7}]
    foreach via {via1 via2 via3 via4 via5} {
        steer::rect $via [expr {$rh_x - 0.65}] [expr {$head + 0.6}] [expr {$rh_x + 1.15}] [expr {$head + 2.6}]
    }
    steer::rect metal4 [expr {$rh_x - 0.75}] [expr {$head + 0.5}] [expr {$rh_x + 1.25}] [expr {$head + 2.7}]
    steer::rect metal5 [expr {$rh_x - 0.75}] [expr {$head + 0.5}] [expr {$rh_x + 1.25}] [expr {$head + 2.7}]
    steer::rect metal6 [expr {$rh_x - 1.2}] 108.0 [expr {$rh_x + 1.7}] [expr {$head + 3.1}]
}

proc draw_steer {} {
    set previous [cellname list self]
    set snap_previous [snap list]
    load lna_steer
    snap internal

    lassign [steer::ring_y] ring_bottom ring_top
    lassign [steer::cx_buses] cx_left_1 cx_left_2 cx_right_1 cx_right_2
    set width [expr {($steer::columns - 1) * $steer::pitch_x}]
    set right_x $steer::right_x

    for {set row 0} {$row < $steer::rows} {incr row} {
        set y [expr {$row * $steer::pitch_y}]

        # left stack: base and collector out to the right on metal2, emitters left to CX
        lassign [steer::unit_of $row left] base collector
        steer::row 0.0 $y right
        steer::rect metal2 $cx_left_1 [expr {$y - 0.4}] [expr {$width + 0.925}] [expr {$y + 0.4}]

        steer::rect metal1 25.3 [expr {$y - 1.55}] 25.9 [expr {$y - 0.95}]
        steer::rect via1 25.4 [expr {$y - 1.45}] 25.8 [expr {$y - 1.05}]
        set track [steer::track_x $base]
        set track_right [expr {$track + $steer::track_width}]
        steer::rect metal2 25.3 [expr {$y - 1.55}] $track_right [expr {$y - 0.95}]
        steer::rect via2 $track [expr {$y - 1.55}] $track_right [expr {$y - 0.95}]

        steer::rect metal1 25.3 [expr {$y + 0.95}] 25.9 [expr {$y + 1.55}]
        steer::rect via1 25.4 [expr {$y + 1.05}] 25.8 [expr {$y + 1.45}]
        lassign [expr {$collector eq "C2" ? $steer::c2_bus : $steer::dump_bus}] bus_left bus_right
        steer::rect metal2 25.3 [expr {$y + 0.95}] $bus_right [expr {$y + 1.55}]
        steer::rect via2 [expr {$bus_left + 0.1}] [expr {$y + 0.95}] [expr {$bus_right - 0.1}] [expr {$y + 1.55}]

        # right stack: the same, mirrored, on bands of their own between the rows
        # The bands keep its metal2 lines clear of the left stack's on the same row.
        lassign [steer::unit_of $row right] base collector
        steer::row $right_x $y left
        steer::rect metal2 [expr {$right_x - 0.925}] [expr {$y - 0.4}] $cx_right_2 [expr {$y + 0.4}]
        set pad_left [expr {$right_x - 4.6}]
        set pad_right [expr {$right_x - 4.0}]

        steer::rect metal1 $pad_left [expr {$y - 3.2}] $pad_right [expr {$y - 1.02}]
        steer::rect via1 [expr {$pad_left + 0.1}] [expr {$y - 3.1}] [expr {$pad_right - 0.1}] [expr {$y - 2.7}]
        set track [steer::track_x $base]
        steer::rect metal2 $track [expr {$y - 3.2}] $pad_right [expr {$y - 2.6}]
        steer::rect via2 $track [expr {$y - 3.2}] [expr {$track + $steer::track_width}] [expr {$y - 2.6}]

        steer::rect metal1 $pad_left [expr {$y + 1.01}] $pad_right [expr {$y + 3.2}]
        steer::rect via1 [expr {$pad_left + 0.1}] [expr {$y + 2.7}] [expr {$pad_right - 0.1}] [expr {$y + 3.1}]
        lassign [expr {$collector eq "C2" ? $steer::c2_bus : $steer::dump_bus}] bus_left bus_right
        steer::rect metal2 $bus_left [expr {$y + 2.6}] $pad_right [expr {$y + 3.2}]
        steer::rect via2 [expr {$bus_left + 0.1}] [expr {$y + 2.6}] [expr {$bus_right - 0.1}] [expr {$y + 3.2}]
    }

    # C2 and DUMP buses, and the base tracks down to the switches
    foreach bus [list $steer::c2_bus $steer::dump_bus] {
        lassign $bus left right
        steer::rect metal3 $left $ring_bottom $right $ring_top
    }
    foreach {base collector} $steer::units {
        set track [steer::track_x $base]
        steer::rect metal3 $track $steer::track_bottom [expr {$track + $steer::track_width}] $ring_top
    }

    steer::bypass
    steer::controls
    steer::bypass_ground
    steer::b2_bypass
    steer::reservoir

    # C2 bus up past the ring for its port, DUMP bus down to its decoupling
    lassign $steer::c2_bus left right
    steer::rect metal3 $left $ring_top $right [expr {$ring_top + 7.5}]
    lassign $steer::dump_bus left right
    steer::rect metal3 $left -8.65 $right $ring_bottom

    # CX buses outside the rings, joined over the top on metal4
    foreach {left right} [list $cx_left_1 $cx_left_2 $cx_right_1 $cx_right_2] {
        steer::rect metal2 $left $ring_bottom $right [expr {$ring_top + 3.0}]
        steer::rect via2 $left [expr {$ring_top + 1.0}] $right [expr {$ring_top + 3.0}]
        steer::rect via3 $left [expr {$ring_top + 1.0}] $right [expr {$ring_top + 3.0}]
    }
    steer::rect metal4 $cx_left_1 [expr {$ring_top + 1.0}] $cx_right_2 [expr {$ring_top + 3.0}]

    # substrate rings, one round each stack
    steer::ring -5.5 $ring_bottom 27.5 $ring_top
    steer::ring [expr {$right_x - 7.0}] $ring_bottom [expr {$right_x + $width + 5.5}] $ring_top

    snap $snap_previous
    if {$previous ni {"" "(UNNAMED)" "lna_steer"}} {
        load $previous
    }
}
