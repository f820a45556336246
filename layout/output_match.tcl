# Output match layout

# read the device cells as they are
# Magic runs in build/layout/output_match, beside the cells/ that
# layout/devices.py has written.
gds readonly true
gds rescale false
foreach path [lsort [glob ../cells/*.gds]] {
    gds read $path
}

# paint one rectangle in um
proc om_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a cell with its GDS origin at x y
proc om_place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# paint a stack of vias on one rectangle
proc om_vias {vias x1 y1 x2 y2} {
    foreach via $vias {
        om_rect $via $x1 $y1 $x2 $y2
    }
}

# paint and label a port in this cell
proc om_port {net layer x1 y1 x2 y2} {
    om_rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.5 0 0 0 c $layer
}

load output_match
snap internal

# Cdec, four pieces of 75 um (MIM.g) in two rows of two
# Their bottom plates are GND and their top plates DEC, each joined across
# the gaps on its own metal.
set pitch 77.1
set side 75.0
foreach y [list 0.0 $pitch] {
    foreach x [list 0.0 $pitch] {
        om_place cmim75 $x $y
    }
    om_rect metal5 $side [expr {$y + 30.0}] [expr {$pitch + 0.5}] [expr {$y + 45.0}]
    om_rect metal6 [expr {$side - 1.0}] [expr {$y + 30.0}] [expr {$pitch + 1.5}] [expr {$y + 45.0}]
}
foreach x [list 0.0 $pitch] {
    om_rect metal5 [expr {$x + 30.0}] $side [expr {$x + 45.0}] [expr {$pitch + 0.5}]
    om_rect metal6 [expr {$x + 30.0}] [expr {$side - 1.0}] [expr {$x + 45.0}] [expr {$pitch + 1.5}]
}
set block_top [expr {$pitch + $side}]

# Rd above the block, its lower end on DEC and its upper end on VCC
set rd_x 0.0
set rd_y [expr {$block_top + 7.0}]
om_place rppd_rdec $rd_x $rd_y
om_rect metal1 [expr {$rd_x + 0.02}] [expr {$rd_y - 3.6}] [expr {$rd_x + 39.98}] [expr {$rd_y - 0.13}]
om_vias {via1 via2 via3 via4 via5} [expr {$rd_x + 1.0}] [expr {$rd_y - 3.4}] [expr {$rd_x + 39.0}] [expr {$rd_y - 0.8}]
om_rect metal6 [expr {$rd_x + 0.5}] [expr {$block_top - 4.0}] [expr {$rd_x + 39.5}] [expr {$rd_y - 0.3}]

# VCC strap over Rd's upper end and on to RL
set vcc_y [expr {$rd_y + 2.2}]
om_rect metal1 [expr {$rd_x + 0.02}] [expr {$rd_y + 0.73}] [expr {$rd_x + 39.98}] [expr {$vcc_y + 1.6}]
om_rect via1 [expr {$rd_x + 1.0}] [expr {$vcc_y}] [expr {$rd_x + 39.0}] [expr {$vcc_y + 1.4}]

# RL beside Rd, upright, VCC below and C2 above
set rl_x 50.0
set rl_y [expr {$vcc_y + 3.0}]
om_place rppd_rl $rl_x $rl_y
om_rect metal1 [expr {$rl_x + 0.02}] [expr {$vcc_y - 0.2}] [expr {$rl_x + 3.98}] [expr {$rl_y - 0.13}]
om_rect via1 [expr {$rl_x + 0.4}] [expr {$vcc_y}] [expr {$rl_x + 3.6}] [expr {$vcc_y + 1.4}]
om_rect metal2 [expr {$rd_x + 0.5}] [expr {$vcc_y - 0.1}] [expr {$rl_x + 3.9}] [expr {$vcc_y + 1.5}]

# Cout right of RL, its bottom plate on C2 and its top plate on RFOUT
set cout_side 28.0
set cout_x [expr {$rl_x + 14.0}]
set cout_y $rl_y
om_place cmim_cout $cout_x $cout_y
set c2_y [expr {$rl_y + 5.63}]
om_rect metal1 [expr {$rl_x + 0.02}] $c2_y [expr {$rl_x + 3.98}] [expr {$c2_y + 3.0}]
om_vias {via1 via2 via3 via4} [expr {$rl_x + 0.4}] [expr {$c2_y + 0.9}] [expr {$rl_x + 3.6}] [expr {$c2_y + 2.8}]
om_rect metal5 [expr {$rl_x + 0.2}] [expr {$c2_y + 0.7}] [expr {$cout_x + 1.0}] [expr {$c2_y + 3.0}]

# substrate tie for the resistor bodies, dropped onto the Cdec bottom plates
set tie_x 44.0
om_rect ptap $tie_x [expr {$block_top + 1.6}] [expr {$tie_x + 12.0}] [expr {$block_top + 3.8}]
om_rect ptapc [expr {$tie_x + 0.3}] [expr {$block_top + 2.1}] [expr {$tie_x + 11.7}] [expr {$block_top + 3.3}]
om_rect metal1 [expr {$tie_x + 0.2}] [expr {$block_top + 1.8}] [expr {$tie_x + 11.8}] [expr {$block_top + 3.6}]
om_vias {via1 via2 via3 via4} [expr {$tie_x + 0.5}] [expr {$block_top + 2.0}] [expr {$tie_x + 11.5}] [expr {$block_top + 3.4}]
om_rect metal5 [expr {$tie_x + 0.3}] [expr {$block_top - 1.0}] [expr {$tie_x + 11.7}] [expr {$block_top + 3.5}]

# ports, labelled on metal in this cell
set cout_right [expr {$cout_x + $cout_side}]
om_port RFOUT metal6 [expr {$cout_right - 1.0}] [expr {$cout_y + 10.0}] [expr {$cout_right + 6.0}] [expr {$cout_y + 17.0}]
om_port C2 metal5 [expr {$rl_x + 6.0}] [expr {$c2_y + 0.7}] [expr {$rl_x + 9.0}] [expr {$c2_y + 3.0}]
om_port VCC metal2 [expr {$rd_x + 0.5}] [expr {$vcc_y - 0.1}] [expr {$rd_x + 4.0}] [expr {$vcc_y + 1.5}]
om_port GND metal5 [expr {$side + 0.2}] 30.0 [expr {$pitch - 0.2}] 45.0

select top cell
puts "output_match: [box values]"
gds write ../output_match.gds
quit -noprompt
