# LNA core layout

# name the generated MOS cells the same way on every run
random seed 1

# read the device cells as they are
# Magic runs in build/layout, where layout/devices.py has written cells/.
gds readonly true
gds rescale false
foreach path [lsort [glob cells/*.gds]] {
    gds read $path
}
source [file join [file dirname [info script]] bias.tcl]
source [file join [file dirname [info script]] control.tcl]
source [file join [file dirname [info script]] steer.tcl]

# paint one rectangle in um
proc core_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a cell with its GDS origin at x y
proc core_place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# paint a stack of vias on one rectangle, in the order given
proc core_vias {vias x1 y1 x2 y2} {
    foreach via $vias {
        core_rect $via $x1 $y1 $x2 $y2
    }
}

# paint and label a port in this cell
proc core_port {net layer x1 y1 x2 y2} {
    core_rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.5 0 0 0 c $layer
}

draw_bias
draw_control
draw_steer
load lna_core
snap internal

# Q1 and the reference, one column of units in one orientation
# The four reference units sit in rows 5, 8, 9 and 12, symmetric about the
# middle of the column, so that a linear gradient or the column's own heating
# moves the reference as much as Q1.
set pitch 7.5
set rows 18
set reference_rows {5 8 9 12}
set top [expr {($rows - 1) * $pitch}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch}]
    if {$row in $reference_rows} {
        core_place npn1 0 $y

        # collector to the IREF bus, base to the BREF bus, under the B1 bus
        core_rect metal1 -8.8 [expr {$y + 1.01}] -0.925 [expr {$y + 1.25}]
        core_rect metal1 -8.8 [expr {$y + 0.88}] -7.5 [expr {$y + 1.38}]
        core_rect via1 -8.7 [expr {$y + 0.93}] -7.6 [expr {$y + 1.33}]
        core_rect metal2 -10.5 [expr {$y + 0.88}] -7.5 [expr {$y + 1.38}]
        core_rect via2 -10.5 [expr {$y + 0.88}] -9.0 [expr {$y + 1.38}]
        core_rect metal1 -11.9 [expr {$y - 1.26}] -0.975 [expr {$y - 1.02}]
        core_rect metal1 -11.9 [expr {$y - 1.39}] -10.6 [expr {$y - 0.89}]
        core_rect via1 -11.8 [expr {$y - 1.34}] -10.7 [expr {$y - 0.94}]
        core_rect metal2 -13.5 [expr {$y - 1.39}] -10.6 [expr {$y - 0.89}]
        core_rect via2 -13.5 [expr {$y - 1.39}] -12.0 [expr {$y - 0.89}]

        # emitter down to a tie in the empty part of the row, and on to the ring
        core_rect metal2 -0.925 [expr {$y - 0.785}] 6.5 [expr {$y + 0.77}]
        core_rect via1 5.0 [expr {$y - 0.6}] 6.4 [expr {$y + 0.6}]
        core_rect metal1 4.9 [expr {$y - 0.7}] 25.0 [expr {$y + 0.7}]
        core_rect ptap 8.0 [expr {$y - 1.2}] 16.0 [expr {$y + 1.2}]
        core_rect ptapc 8.2 [expr {$y - 0.5}] 15.8 [expr {$y + 0.5}]
    } else {
        core_place npn10 0 $y

        # base to the B1 bus on the left
        core_rect metal1 -6.1 [expr {$y - 1.26}] -0.975 [expr {$y - 1.02}]
        core_rect metal1 -6.1 [expr {$y - 1.39}] -4.4 [expr {$y - 0.89}]
        core_rect via1 -6.0 [expr {$y - 1.34}] -4.5 [expr {$y - 0.94}]

        # collector to the CX bus on the right
        core_rect metal1 17.575 [expr {$y + 1.02}] 23.5 [expr {$y + 1.46}]
        core_rect via1 21.6 [expr {$y + 1.05}] 23.4 [expr {$y + 1.43}]

        # emitter up to the E1 strap
        core_rect via2 0.5 [expr {$y - 0.6}] 16.0 [expr {$y + 0.6}]
    }
}

# buses of the column
core_rect metal2 -6.0 -4.0 -4.5 [expr {$top + 4.0}]
core_rect metal3 -10.5 -4.0 -9.0 [expr {$top + 4.0}]
core_rect metal3 -13.5 -4.0 -12.0 [expr {$top + 4.0}]
core_rect metal2 21.5 -4.0 23.5 [expr {$top + 4.0}]

# E1 strap over the column, metal3 and metal4 in parallel
core_rect metal3 0.3 -3.0 16.2 [expr {$top + 3.0}]
core_rect via3 0.5 -2.8 16.0 [expr {$top + 2.8}]
core_rect metal4 0.3 -3.0 16.2 [expr {$top + 3.0}]

set middle [expr {$top / 2.0}]

# steering array beside the column, its CX bus on Q1's and its middle level with Q1's
set steer_x 31.5
set steer_y [expr {$middle - ($steer::rows - 1) * $steer::pitch_y / 2.0}]
core_place lna_steer $steer_x $steer_y

# substrate ring around Q1 and the reference
set ring_bottom -8.0
set ring_top [expr {$top + 8.0}]
proc core_ring {x1 y1 x2 y2} {
    core_rect ptap [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    core_rect ptapc $x1 $y1 $x2 $y2
    core_rect metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}
core_ring -16.0 $ring_bottom 25.6 [expr {$ring_bottom + 1.0}]
core_ring -16.0 [expr {$ring_top - 1.0}] 25.6 $ring_top
core_ring -16.0 [expr {$ring_bottom + 2.2}] -15.0 [expr {$ring_top - 2.2}]
core_ring 24.6 [expr {$ring_bottom + 2.2}] 25.6 [expr {$ring_top - 2.2}]

# E1 out to the left at the middle of the column, on metal5
core_rect via4 0.5 [expr {$middle - 5.8}] 16.0 [expr {$middle + 5.8}]
core_rect metal5 -46.0 [expr {$middle - 6.0}] 16.2 [expr {$middle + 6.0}]

# Cbe straight across B1 and E1 beside Q1, its bottom plate on the E1 strap
load cmim_cbe
select top cell
set cbe_side [expr {[lindex [box values] 2] - 0.6}]
load lna_core
snap internal
core_place cmim_cbe -38.0 [expr {$middle - $cbe_side / 2.0}]

# Cdc above Cbe, its bottom plate the input
core_place cmim57 -100.0 [expr {$middle + 12.0}]

# B1 on topmetal1 from both top plates to the B1 bus
core_rect metal6 -50.0 [expr {$middle + $cbe_side / 2.0 - 1.0}] -3.8 [expr {$middle + 13.0}]
core_vias {via5 via4 via3 via2} -6.0 [expr {$middle + 8.0}] -4.5 [expr {$middle + 11.0}]


# CF2 at the left edge under Cdc, its top plate on the IREF bus and its bottom plate on the ring
core_place cmim_cf2 -99.4 40.9
core_rect metal6 -67.0 44.0 -8.0 48.0
core_rect metal5 -10.6 44.4 -8.9 47.6
core_rect metal4 -10.6 44.4 -8.9 47.6
core_vias {via5 via4 via3} -10.5 44.5 -9.0 47.5
core_rect metal5 -66.0 50.0 -14.9 53.0
core_vias {via4 via3 via2 via1} -16.0 50.1 -15.0 52.9

# bias section below the array, its pins facing a channel under the ring
set bias_x -100.0
set bias_top -36.5
select clear
load lna_bias
select top cell
set bias_box [box values]
load lna_core
snap internal
set bias_y [expr {$bias_top - [lindex $bias_box 3]}]
core_place lna_bias $bias_x $bias_y

# return a pin of the bias section in this cell's coordinates
proc core_pin {net} {
    global bias_x bias_y
    foreach entry [bias_pins] {
        lassign $entry name layer x1 y1 x2 y2
        if {$name eq $net} {
            return [list [expr {$bias_x + $x1}] [expr {$bias_y + $y1}] \
                        [expr {$bias_x + $x2}] [expr {$bias_y + $y2}]]
        }
    }
    error "lna_core: the bias section has no pin $net"
}

# channel straps: up from a bias pin on metal2, across on metal4, and down
# the array's bus on its own layer
proc core_strap {net track bus_layer bus_x1 bus_x2} {
    lassign [core_pin $net] x1 y1 x2 y2
    set bottom [expr {$track - 0.75}]
    set top [expr {$track + 0.75}]
    core_rect metal2 $x1 $y2 $x2 $top
    core_vias {via2 via3} $x1 $bottom $x2 $top
    core_rect metal4 $x1 $bottom $bus_x2 $top
    core_rect $bus_layer $bus_x1 $bottom $bus_x2 -4.0
    if {$bus_layer eq "metal2"} {
        core_rect via2 $bus_x1 $bottom $bus_x2 $top
    }
    core_rect via3 $bus_x1 $bottom $bus_x2 $top
}
core_strap BREF -12.0 metal3 -13.5 -12.0
core_strap IREF -15.0 metal3 -10.5 -9.0
core_strap B1 -18.0 metal2 -6.0 -4.5
core_strap CX -21.0 metal2 21.5 23.5

# channel straps on to the steering section's straps, each farther right than the one above
proc core_steer_strap {net track} {
    global steer_x steer_y
    lassign [core_pin $net] x1 y1 x2 y2
    set bottom [expr {$track - 0.75}]
    set top [expr {$track + 0.75}]
    set strap [expr {$steer_x + [steer::strap_x $net]}]
    core_rect metal2 $x1 $y2 $x2 $top
    core_vias {via2 via3} $x1 $bottom $x2 $top
    core_rect metal4 $x1 $bottom [expr {$strap + 1.5}] $top
    core_rect metal4 $strap $bottom [expr {$strap + 1.5}] [expr {$steer_y + $steer::control_y0 - 1.0}]
}
core_steer_strap VCC -24.0
core_steer_strap B2 -27.0
core_steer_strap BOFF -30.0
core_steer_strap GND -33.0

# bias ground to the ring's lower left corner
lassign [core_pin GND] x1 y1 x2 y2
core_rect metal2 $x1 $y2 $x2 -7.0
core_vias {via2 via3} $x1 -8.0 $x2 -7.0
core_rect metal4 $x1 -8.0 -14.0 -7.0
core_vias {via3 via2 via1} -16.0 -8.0 -14.0 -7.0

# DUMP decoupling under the steering section, six pieces in two rows of three
# Their bottom plates lie over the channel, where they drop onto the GND strap.
set dump_x {16.4 93.5 170.6}
set dump_y {-73.6 -150.7}
set dump_side 75.0
foreach y $dump_y {
    foreach x $dump_x {
        core_place cmim75 $x $y
    }
    foreach x [lrange $dump_x 0 1] {
        core_rect metal5 [expr {$x + $dump_side}] [expr {$y + 30.0}] [expr {$x + 77.6}] [expr {$y + 45.0}]
        core_rect metal6 [expr {$x + $dump_side - 1.0}] [expr {$y + 30.0}] [expr {$x + 78.6}] [expr {$y + 45.0}]
    }
}
foreach x $dump_x {
    core_rect metal5 [expr {$x + 30.0}] [expr {[lindex $dump_y 1] + $dump_side}] [expr {$x + 45.0}] [expr {[lindex $dump_y 0] + 1.0}]
    core_rect metal6 [expr {$x + 30.0}] [expr {[lindex $dump_y 1] + $dump_side - 1.0}] [expr {$x + 45.0}] [expr {[lindex $dump_y 0] + 1.0}]
}
core_rect via4 25.0 -33.75 30.0 -32.25

# unit bypasses' ground down onto the first piece's bottom plate
core_rect metal5 26.0 1.0 30.0 6.5

# seventh piece at the left edge over the channel, its top plate bridged to the first
core_place cmim75 -99.4 -35.9
core_rect metal6 -25.0 -31.0 17.3 -27.0
core_rect via4 -60.0 -33.75 -55.0 -32.25

# DUMP's top plates up to the DUMP bus
lassign $steer::dump_bus bus_left bus_right
set dump_left [expr {$steer_x + $bus_left}]
set dump_right [expr {$steer_x + $bus_right}]
core_rect metal6 [expr {$dump_left - 1.0}] 0.5 [expr {$dump_right + 1.0}] 5.4
core_rect metal5 [expr {$dump_left - 0.4}] 2.7 [expr {$dump_right + 0.4}] 5.1
core_rect metal4 [expr {$dump_left - 0.2}] 2.8 [expr {$dump_right + 0.2}] 5.0
core_vias {via5 via4 via3} $dump_left 2.9 $dump_right 4.9

# DUMP's feed, four rppd in parallel from the VCC strap to the DUMP bus
set feed_y -9.0
set feed_x {70.0 82.0 94.0 106.0}
core_rect metal3 $dump_left -1.6 $dump_right 2.9
core_rect via2 $dump_left -1.6 $dump_right -0.6
core_rect metal2 $dump_left -1.6 [expr {[lindex $feed_x end] + 10.0}] -0.6
foreach x $feed_x {
    core_place rppd_rd $x $feed_y
    core_rect metal1 [expr {$x + 0.02}] [expr {$feed_y + 7.13}] [expr {$x + 9.98}] [expr {$feed_y + 8.0}]
    core_rect via1 [expr {$x + 0.5}] [expr {$feed_y + 7.3}] [expr {$x + 9.5}] [expr {$feed_y + 7.9}]
    core_rect metal2 [expr {$x + 0.02}] [expr {$feed_y + 7.2}] [expr {$x + 9.98}] -0.6
    core_rect metal1 [expr {$x + 0.02}] [expr {$feed_y - 1.0}] [expr {$x + 9.98}] [expr {$feed_y - 0.13}]
    core_rect via1 [expr {$x + 0.5}] [expr {$feed_y - 0.9}] [expr {$x + 9.5}] [expr {$feed_y - 0.3}]
    core_rect metal2 [expr {$x + 3.0}] -24.75 [expr {$x + 7.0}] [expr {$feed_y - 0.2}]
    core_rect metal2 [expr {$x + 0.02}] [expr {$feed_y - 1.0}] [expr {$x + 9.98}] [expr {$feed_y - 0.2}]
    core_vias {via2 via3} [expr {$x + 3.0}] -24.75 [expr {$x + 7.0}] -23.25
}

# ports, labelled on metal in this cell
core_port IN metal5 -100.6 100.0 -98.6 110.0
core_port E1 metal5 -46.0 [expr {$middle - 6.0}] -44.0 [expr {$middle + 6.0}]
lassign $steer::c2_bus bus_left bus_right
lassign [steer::ring_y] steer_bottom steer_top
core_port C2 metal3 [expr {$steer_x + $bus_left}] [expr {$steer_y + $steer_top + 3.0}] \
    [expr {$steer_x + $bus_right}] [expr {$steer_y + $steer_top + 7.5}]
set vdd [expr {$steer_x + [steer::strap_x VDD]}]
core_port VDD metal4 $vdd [expr {$middle - 2.0}] [expr {$vdd + 1.5}] [expr {$middle + 2.0}]
lassign [control::track U] u_bottom u_top
set u_right [expr {$steer_x + $steer::control_x + $control::width}]
for {set unit 1} {$unit < 8} {incr unit} {
    set y [expr {$steer_y + $steer::control_y0 + $unit * $steer::control_pitch}]
    core_port U$unit metal3 [expr {$u_right - 2.0}] [expr {$y + $u_bottom}] $u_right [expr {$y + $u_top}]
}
core_port DUMP metal6 [expr {$dump_left - 1.0}] 0.5 [expr {$dump_right + 1.0}] 5.4
core_port GND metal1 20.0 [expr {$ring_bottom - 0.1}] 40.0 [expr {$ring_bottom + 1.1}]
foreach net {EN IREF VCC} {
    lassign [core_pin $net] x1 y1 x2 y2
    core_port $net metal2 $x1 [expr {$y2 - 1.0}] $x2 $y2
}

select top cell
puts "lna_core: [box values]"
gds write lna_core.gds
quit -noprompt
