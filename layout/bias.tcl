# Bias section of the LNA core

namespace eval bias {
    # place the device row and routing channel
    variable device_y 73.0
    variable channel_y 98.0
    variable right_x 111.1

    # stack the metal3 tracks, bottom to top, as net and height
    variable tracks {
        BD 0.8 TOP 0.8 ENB 0.8 EN 0.8 B1 0.8 BREF 0.8
        IREF 0.8 CX 0.8 BOFF 0.8 B2 0.8 VCC 2.0 GND 2.0
    }
    variable track_gap 0.8

    # run the metal2 ports from their track to the top edge, as net, left x and width
    variable pins {
        GND 3.0 4.5  VCC 8.5 4.5  IREF 14.0 1.6  BREF 16.6 1.6
        B1 19.2 1.6  EN 21.8 1.6  B2 24.4 1.6  CX 27.0 1.6  BOFF 29.6 1.6
    }
}

# Paint one rectangle in um
proc bias::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Return the bottom and top of a net's track
proc bias::track {net} {
    variable tracks
    variable track_gap
    variable channel_y
    set y $channel_y
    foreach {name height} $tracks {
        if {$name eq $net} {
            return [list $y [expr {$y + $height}]]
        }
        set y [expr {$y + $height + $track_gap}]
    }
    error "lna_bias: no track for net $net"
}

# Return the top edge of the cell
proc bias::top_y {} {
    variable tracks
    lassign [bias::track [lindex $tracks end-1]] bottom top
    return [expr {$top + 1.0}]
}

# Run a metal2 strap from y up to a net's track and drop a via2 onto it
proc bias::stub {net x1 x2 y} {
    lassign [bias::track $net] bottom top
    set middle [expr {($x1 + $x2) / 2.0}]
    bias::rect metal2 $x1 $y $x2 $top
    bias::rect metal2 [expr {$middle - 0.3}] $bottom [expr {$middle + 0.3}] $top
    bias::rect via2 [expr {$middle - 0.15}] [expr {($bottom + $top) / 2.0 - 0.15}] \
        [expr {$middle + 0.15}] [expr {($bottom + $top) / 2.0 + 0.15}]
}

# Drop a via1 with its metal pads at a point
proc bias::via1_at {x y} {
    bias::rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    bias::rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    bias::rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Place an rppd cell and wire its ends to two tracks
proc bias::resistor {cell x y length bottom_net top_net} {
    bias::getcell_at $cell $x $y

    # jog the bottom end right on metal2 before it climbs
    bias::rect metal1 [expr {$x - 0.1}] [expr {$y - 1.0}] [expr {$x + 0.6}] [expr {$y - 0.13}]
    bias::via1_at [expr {$x + 0.25}] [expr {$y - 0.7}]
    bias::rect metal2 [expr {$x - 0.05}] [expr {$y - 1.0}] [expr {$x + 1.4}] [expr {$y - 0.4}]
    bias::stub $bottom_net [expr {$x + 1.0}] [expr {$x + 1.4}] [expr {$y - 1.0}]

    # take the top end straight up
    bias::rect metal1 [expr {$x - 0.1}] [expr {$y + $length + 0.13}] [expr {$x + 0.6}] [expr {$y + $length + 0.9}]
    bias::via1_at [expr {$x + 0.25}] [expr {$y + $length + 0.6}]
    bias::stub $top_net [expr {$x + 0.1}] [expr {$x + 0.4}] [expr {$y + $length + 0.6}]
}

# Place a device cell with its GDS origin at x y
proc bias::getcell_at {cell x y} {
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "lna_bias: device cell $cell has not been read"
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# Generate an HV MOS with its boundary's lower left at x y and wire it
#   terminals: net and via point on each source or drain strip, relative
#   gates: centres of the lower gate contacts, joined and taken up at route_x
#   the guard ring is tapped on its left side at half its height
proc bias::mos {instance type parameters x y height terminals gates gate_net route_x ring_net} {
    # Both gate contacts are drawn because pSD misses the bare gate end with one.
    # The generator's vias are left out so that the gate can leave on metal2 below.
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$type $instance {*}$parameters \
        topc 1 botc 1 guard 1 viasrc 0 viadrn 0 viagate 0

    foreach {net via_x via_y} $terminals {
        set cx [expr {$x + $via_x}]
        set cy [expr {$y + $via_y}]
        bias::rect via1 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
        bias::stub $net [expr {$cx - 0.15}] [expr {$cx + 0.15}] [expr {$cy - 0.2}]
    }

    # widen both gate contacts to the Metal1 area rule, join the lower ones below the guard ring
    set left 1e9
    foreach gate $gates {
        set cx [expr {$x + $gate}]
        bias::rect metal1 [expr {$cx - 0.25}] [expr {$y + 0.26}] [expr {$cx + 0.25}] [expr {$y + 0.48}]
        bias::rect metal1 [expr {$cx - 0.25}] [expr {$y + $height - 0.48}] [expr {$cx + 0.25}] [expr {$y + $height - 0.26}]
        bias::rect via1 [expr {$cx - 0.1}] [expr {$y + 0.27}] [expr {$cx + 0.1}] [expr {$y + 0.47}]
        bias::rect metal2 [expr {$cx - 0.15}] [expr {$y - 0.8}] [expr {$cx + 0.15}] [expr {$y + 0.52}]
        set left [expr {min($left, $cx - 0.15)}]
    }
    bias::rect metal2 $left [expr {$y - 0.8}] [expr {$x + $route_x + 0.3}] [expr {$y - 0.5}]
    bias::stub $gate_net [expr {$x + $route_x}] [expr {$x + $route_x + 0.3}] [expr {$y - 0.8}]

    # tap the guard ring on its left side
    set middle [expr {$y + $height / 2.0}]
    bias::rect metal1 [expr {$x - 0.75}] [expr {$middle - 0.3}] [expr {$x + 0.08}] [expr {$middle + 0.3}]
    bias::via1_at [expr {$x - 0.45}] $middle
    bias::stub $ring_net [expr {$x - 0.6}] [expr {$x - 0.3}] $middle
}

# Paint a ptap ring, contacts on each side without overlap at the corners
proc bias::ptap_ring {x1 y1 x2 y2 width} {
    set inset [expr {($width - 0.3) / 2.0}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                           $x1 [expr {$y2 - $width}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $width}] $y2 \
                           [expr {$x2 - $width}] $y1 $x2 $y2] {
        bias::rect ptap $a $b $c $d
        bias::rect metal1 $a $b $c $d
    }
    set inner_bottom [expr {$y1 + $width + 0.3}]
    set inner_top [expr {$y2 - $width - 0.3}]
    bias::rect ptapc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $inset + 0.3}]
    bias::rect ptapc [expr {$x1 + $inset}] [expr {$y2 - $inset - 0.3}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    bias::rect ptapc [expr {$x1 + $inset}] $inner_bottom [expr {$x1 + $inset + 0.3}] $inner_top
    bias::rect ptapc [expr {$x2 - $inset - 0.3}] $inner_bottom [expr {$x2 - $inset}] $inner_top
}

# Stack vias from a metal5 strap down to a net's track
proc bias::drop_metal5 {net x1 x2} {
    lassign [bias::track $net] bottom top
    bias::rect metal4 $x1 [expr {$bottom - 4.0}] $x2 $top
    bias::rect via3 [expr {$x1 + 0.5}] [expr {$bottom + 0.15}] [expr {$x2 - 0.5}] [expr {$top - 0.15}]
    bias::rect metal5 $x1 [expr {$bottom - 4.0}] $x2 [expr {$bottom - 1.0}]
    bias::rect via4 [expr {$x1 + 0.5}] [expr {$bottom - 3.5}] [expr {$x2 - 0.5}] [expr {$bottom - 1.5}]
}

# Stack vias from a TopMetal1 strap down to a net's track
proc bias::drop_topmetal1 {net x1 x2} {
    lassign [bias::track $net] bottom top
    bias::drop_metal5 $net $x1 $x2
    bias::rect metal5 $x1 [expr {$bottom - 7.5}] $x2 [expr {$bottom - 1.0}]
    bias::rect via5 [expr {$x1 + 0.6}] [expr {$bottom - 7.0}] [expr {$x2 - 0.6}] [expr {$bottom - 5.0}]
}

proc draw_bias {} {
    set previous [cellname list self]
    set snap_previous [snap list]
    load lna_bias
    snap internal
    set y $bias::device_y

    # place CF and CFB below the device row, CL above CF
    bias::getcell_at cmim_cf 0.6 0.6
    bias::getcell_at cmim_cf 58.97 0.6
    bias::getcell_at cmim_cl 20.6 60.0

    # join the IREF top plates and take them up to the track
    bias::rect metal6 56.0 20.0 60.0 30.0
    bias::rect metal6 21.0 56.0 28.0 61.0
    bias::rect metal6 54.5 6.0 57.5 [expr {[lindex [bias::track IREF] 0] - 4.5}]
    bias::drop_topmetal1 IREF 54.5 57.5

    # join the GND bottom plates and take them to the track
    bias::rect metal5 57.5 10.0 58.6 20.0
    bias::rect metal5 8.0 56.0 12.0 [expr {[lindex [bias::track GND] 0] - 1.0}]
    bias::drop_metal5 GND 8.0 12.0

    # take CL's BREF bottom plate to its track
    bias::rect metal5 24.0 65.0 27.0 [expr {[lindex [bias::track BREF] 0] - 1.0}]
    bias::drop_metal5 BREF 24.0 27.0

    # draw RM as 15 series segments of 22.95 um, joined at the top and bottom in turn
    # LVS merges them into 344.25 um against the schematic's 344.3 um.
    set length 22.95
    for {set index 0} {$index < 15} {incr index} {
        set x [expr {2.0 + 2.0 * $index}]
        bias::getcell_at rppd_rm $x $y
        if {$index == 14} {
            continue
        }
        if {$index % 2 == 0} {
            bias::rect metal1 [expr {$x + 0.02}] [expr {$y + $length + 0.13}] [expr {$x + 2.48}] [expr {$y + $length + 0.43}]
        } else {
            bias::rect metal1 [expr {$x + 0.02}] [expr {$y - 0.43}] [expr {$x + 2.48}] [expr {$y - 0.13}]
        }
    }

    # take IREF from the first segment's foot and BREF from the last one's head
    bias::rect metal1 1.9 [expr {$y - 1.0}] 2.6 [expr {$y - 0.13}]
    bias::via1_at 2.25 [expr {$y - 0.7}]
    bias::rect metal2 0.8 [expr {$y - 1.0}] 2.55 [expr {$y - 0.4}]
    bias::stub IREF 0.8 1.4 [expr {$y - 1.0}]
    bias::rect metal1 29.9 [expr {$y + $length + 0.13}] 30.6 [expr {$y + $length + 0.9}]
    bias::via1_at 30.25 [expr {$y + $length + 0.6}]
    bias::stub BREF 30.1 30.4 [expr {$y + $length + 0.6}]

    # place RF, R2 and R1
    bias::resistor rppd_rf 36.0 $y 9.57 IREF B1
    bias::resistor rppd_r2b 53.0 $y 13.52 BD BOFF
    bias::resistor rppd_r1 56.0 $y 4.1 TOP B2
    bias::resistor rppd_r2a 58.5 $y 5.67 BOFF B2

    # place QD, diode-connected, inside its own substrate ring
    set qx 44.0
    set qy [expr {$y + 4.5}]
    bias::getcell_at npn2 $qx $qy
    bias::rect metal1 [expr {$qx + 2.7}] [expr {$qy + 1.02}] [expr {$qx + 4.0}] [expr {$qy + 1.46}]
    bias::rect metal1 [expr {$qx + 2.7}] [expr {$qy - 1.26}] [expr {$qx + 4.0}] [expr {$qy - 1.02}]
    bias::rect metal1 [expr {$qx + 3.0}] [expr {$qy - 1.26}] [expr {$qx + 4.0}] [expr {$qy + 1.46}]
    bias::via1_at [expr {$qx + 3.5}] $qy
    bias::stub BD [expr {$qx + 3.35}] [expr {$qx + 3.65}] $qy
    bias::stub GND $qx [expr {$qx + 0.6}] $qy
    bias::ptap_ring [expr {$qx - 4.45}] [expr {$qy - 4.43}] [expr {$qx + 6.3}] [expr {$qy + 4.88}] 0.6
    bias::rect metal1 [expr {$qx - 5.4}] [expr {$qy - 0.3}] [expr {$qx - 4.45}] [expr {$qy + 0.3}]
    bias::via1_at [expr {$qx - 5.1}] $qy
    bias::stub GND [expr {$qx - 5.25}] [expr {$qx - 4.95}] $qy

    # place the MH header
    bias::mos bias_mh sg13_hv_pmos {w 10 l 0.4 nf 2} 62.5 $y 11.18 \
        {TOP 0.51 10.3 VCC 1.29 10.3 TOP 2.07 10.3} {0.9 1.68} ENB 3.03 VCC

    # place the EN inverter and the IREF pull-down
    bias::mos bias_mp sg13_hv_pmos {w 2 l 0.4 nf 1} 68.5 $y 3.18 \
        {ENB 0.51 2.3 VCC 1.29 2.3} {0.9} EN 2.25 VCC
    bias::mos bias_mn sg13_hv_nmos {w 1 l 0.45 nf 1} 73.5 $y 2.18 \
        {ENB 0.51 1.3 GND 1.34 1.3} {0.925} EN 2.3 GND
    bias::mos bias_md sg13_hv_nmos {w 4 l 0.45 nf 1} 77.5 $y 5.18 \
        {IREF 0.51 4.3 GND 1.34 4.3} {0.925} ENB 2.3 GND

    # place the CX keeper, each half in its own well
    bias::mos bias_mku sg13_hv_pmos {w 0.3 l 10 nf 1} 82.5 $y 1.48 \
        {CX 0.51 0.74 VCC 10.89 0.74} {5.7} CX 11.85 VCC
    bias::mos bias_mkl sg13_hv_pmos {w 0.3 l 10 nf 1} 97.5 $y 1.48 \
        {GND 0.51 0.74 CX 10.89 0.74} {5.7} GND 11.85 CX

    # widen the keepers' short drain and source strips to the Metal1 area rule
    foreach x {82.5 97.5} {
        bias::rect metal1 [expr {$x + 0.26}] [expr {$y + 0.63}] [expr {$x + 0.9}] [expr {$y + 0.85}]
        bias::rect metal1 [expr {$x + 10.5}] [expr {$y + 0.63}] [expr {$x + 11.14}] [expr {$y + 0.85}]
    }

    # paint the channel tracks
    set x_right $bias::right_x
    foreach {net height} $bias::tracks {
        lassign [bias::track $net] bottom top
        bias::rect metal3 0.5 $bottom $x_right $top
    }

    # run the ports up to the top edge
    foreach pin [bias_pins] {
        lassign $pin net layer x1 y1 x2 y2
        bias::rect $layer $x1 $y1 $x2 $y2
        lassign [bias::track $net] bottom top
        bias::rect via2 [expr {$x1 + 0.2}] [expr {$bottom + 0.2}] [expr {$x2 - 0.2}] [expr {$top - 0.2}]
    }

    # restore the caller's cell and snap
    snap $snap_previous
    if {$previous ni {"" "(UNNAMED)" "lna_bias"}} {
        load $previous
    }
}

proc bias_pins {} {
    set top [bias::top_y]
    set result {}
    foreach {net x width} $bias::pins {
        lassign [bias::track $net] bottom
        lappend result [list $net metal2 [format %.3f $x] [format %.3f $bottom] \
                            [format %.3f [expr {$x + $width}]] [format %.3f $top]]
    }
    return $result
}
