# Unit controls of the steering array

namespace eval control {
    # stack the metal3 tracks above the device row, bottom to top
    variable tracks {BD BL BOFF B2 SD SL X UB U GND VDD VCC}
    variable track_y0 4.6
    variable track_pitch 0.8
    variable track_height 0.4

    # width of a cell, from its left edge to the end of its tracks
    variable width 77.0

    # devices of one unit, left to right: instance, type, w, l, left strip,
    # gate, right strip and guard ring nets
    variable devices {
        mi1 sg13_lv_pmos 1.0 0.13 VDD U UB VDD
        mi2 sg13_lv_nmos 0.5 0.13 GND U UB GND
        mn1 sg13_hv_nmos 2.0 0.45 GND U SL GND
        mn2 sg13_hv_nmos 2.0 0.45 GND UB X GND
        mp1 sg13_hv_pmos 0.3 2.0 VCC X SL VCC
        mp2 sg13_hv_pmos 0.3 2.0 VCC SL X VCC
        mw sg13_hv_pmos 0.3 10.0 VCC GND SL VCC
        mpo sg13_hv_pmos 1.0 0.4 VCC SL SD VCC
        mno sg13_hv_nmos 1.0 0.45 GND SL SD GND
        mbl sg13_hv_pmos 1.0 0.4 B2 SD BL VCC
        mol sg13_hv_pmos 1.0 0.4 BL SL BOFF VCC
        mbd sg13_hv_pmos 1.0 0.4 B2 SL BD VCC
        mod sg13_hv_pmos 1.0 0.4 BD SD BOFF VCC
    }

    # unit 0 has the same base switches, one always on and one always off
    variable zero_devices {
        mbl sg13_hv_pmos 1.0 0.4 B2 GND BL VCC
        mol sg13_hv_pmos 1.0 0.4 BL VCC BOFF VCC
    }
}

# Paint one rectangle in um
proc control::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Return the bottom and top of a net's track
proc control::track {net} {
    variable tracks
    variable track_y0
    variable track_pitch
    variable track_height
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {
        error "control: no track for net $net"
    }
    set bottom [expr {$track_y0 + $index * $track_pitch}]
    return [list $bottom [expr {$bottom + $track_height}]]
}

# Run a metal2 strap from y up to a net's track and drop a via2 onto it
proc control::stub {net x1 x2 y} {
    lassign [control::track $net] bottom top
    control::rect metal2 $x1 $y $x2 $top
    control::rect via2 $x1 $bottom $x2 $top
}

# Generate a MOS with its guard ring's inner corner at x 0 and wire it to the tracks
# Returns the x where the next device may start.
proc control::mos {instance type w l x left gate right ring} {
    set height [expr {$w + 1.18}]
    if {$w < 0.4} {
        set strip_y 0.74
    } elseif {$w <= 0.5} {
        set strip_y [expr {$w + 0.375}]
    } else {
        set strip_y [expr {$w + 0.3}]
    }
    box values [format %.3fum $x] 0 [format %.3fum $x] 0
    magic::gencell sg13g2::$type $instance w $w l $l nf 1 \
        topc 1 botc 1 guard 1 viasrc 0 viadrn 0 viagate 0

    # source and drain strips up to their tracks
    foreach {net strip_x widen_left widen_right} [list $left 0.51 0.25 0.39 $right [expr {$l + 0.89}] 0.39 0.25] {
        set cx [expr {$x + $strip_x}]
        if {$w < 0.5} {
            control::rect metal1 [expr {$cx - $widen_left}] 0.63 [expr {$cx + $widen_right}] 0.85
        }
        control::rect via1 [expr {$cx - 0.1}] [expr {$strip_y - 0.1}] [expr {$cx + 0.1}] [expr {$strip_y + 0.1}]
        control::stub $net [expr {$cx - 0.15}] [expr {$cx + 0.15}] [expr {$strip_y - 0.15}]
    }

    # both gate contacts widened, the lower one taken under the device and up beside it
    # Both are drawn because pSD misses the bare gate end with one.
    set gx [expr {$x + 0.7 + $l / 2.0}]
    set route_x [expr {$x + $l + 2.1}]
    control::rect metal1 [expr {$gx - 0.25}] 0.26 [expr {$gx + 0.25}] 0.48
    control::rect metal1 [expr {$gx - 0.25}] [expr {$height - 0.48}] [expr {$gx + 0.25}] [expr {$height - 0.26}]
    control::rect via1 [expr {$gx - 0.1}] 0.27 [expr {$gx + 0.1}] 0.47
    control::rect metal2 [expr {$gx - 0.15}] -1.3 [expr {$gx + 0.15}] 0.48
    control::rect metal2 [expr {$gx - 0.15}] -1.3 [expr {$route_x + 0.3}] -1.0
    control::stub $gate $route_x [expr {$route_x + 0.3}] -1.3

    # guard ring tapped on its left side
    set middle [expr {$height / 2.0}]
    control::rect metal1 [expr {$x - 0.75}] [expr {$middle - 0.3}] [expr {$x + 0.08}] [expr {$middle + 0.3}]
    control::rect via1 [expr {$x - 0.55}] [expr {$middle - 0.1}] [expr {$x - 0.35}] [expr {$middle + 0.1}]
    control::rect metal2 [expr {$x - 0.75}] [expr {$middle - 0.3}] [expr {$x - 0.15}] [expr {$middle + 0.3}]
    control::stub $ring [expr {$x - 0.6}] [expr {$x - 0.3}] [expr {$middle - 0.3}]

    return [expr {$route_x + 2.3}]
}

# Draw one control cell from a device list, with every track across it
proc control::cell {name devices} {
    variable tracks
    variable width
    set previous [cellname list self]
    load $name
    snap internal
    set x 1.5
    foreach {instance type w l left gate right ring} $devices {
        set x [control::mos ${name}_$instance $type $w $l $x $left $gate $right $ring]
    }
    if {$x > $width} {
        error "control: cell $name is [format %.2f $x] um wide, more than $width"
    }
    foreach net $tracks {
        lassign [control::track $net] bottom top
        control::rect metal3 0 $bottom $width $top
    }
    if {$previous ni {"" "(UNNAMED)" $name}} {
        load $previous
    }
}

proc draw_control {} {
    set snap_previous [snap list]
    control::cell lna_control $control::devices
    control::cell lna_control_zero $control::zero_devices
    snap $snap_previous
}
