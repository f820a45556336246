# RF pad protection layout

# read the kit's ESD diode cells as they are
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# paint one rectangle in um
proc esd_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a cell with its GDS origin at x y, in Magic's orientation if one is given
proc esd_place {cell x y args} {
    box 0 0 0 0
    getcell $cell {*}$args child 0 0 parent ${x}um ${y}um
}

# paint and label a port in this cell
proc esd_port {net layer x1 y1 x2 y2} {
    esd_rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.5 0 0 0 c $layer
}

load rf_esd
snap internal

# Both cells are 9.72 um by 37.05 um. Each PAD comb ends in a Metal2 bar
# 3.6 um wide that reaches 2.1 um past the cell's left edge, and the supply
# comb ends in a bar past the right edge. With the pad diode mirrored and a
# 0.6 um gap, the two PAD bars lie one on the other, so that no PAD strap
# adds to the 80 fF budget, of which the cells' own combs take about 25 fF.
set width 9.72
set height 37.05
set gap 0.6
set dn_x [expr {$width + $gap}]

# place the pad diode mirrored, its VCC bar at the left and its substrate ring (GND) on Metal1
esd_place diodevdd_2kv $width 0.0 h

# place the supply diode, its GND bar at the right and its n-well ring (VCC) on Metal1
esd_place diodevss_2kv $dn_x 0.0

# take PAD on the two middle bars
set pad_x1 [expr {$width - 1.48}]
set pad_x2 [expr {$dn_x + 1.52}]

# join the left bar and the n-well ring's top side on Metal3 as VCC
set vcc_x1 [expr {$width - 10.94}]
set vcc_x2 [expr {$width - 7.34}]
set top [expr {$height + 1.5}]
esd_rect via2 [expr {$vcc_x1 + 0.2}] 3.94 [expr {$vcc_x2 - 0.2}] 33.13
esd_rect metal3 $vcc_x1 3.74 $vcc_x2 $top
esd_rect via1 [expr {$dn_x + 0.2}] 35.86 [expr {$dn_x + $width - 0.2}] 36.89
esd_rect via2 [expr {$dn_x + 0.2}] 35.86 [expr {$dn_x + $width - 0.2}] 36.89
esd_rect metal3 $vcc_x1 35.66 [expr {$dn_x + $width}] $top

# join the right bar and the substrate ring's bottom side on Metal3 as GND
set gnd_x1 [expr {$dn_x + 7.38}]
set gnd_x2 [expr {$dn_x + 10.98}]
set bottom -1.5
esd_rect via2 [expr {$gnd_x1 + 0.2}] 3.93 [expr {$gnd_x2 - 0.2}] 33.12
esd_rect metal3 $gnd_x1 $bottom $gnd_x2 33.32
esd_rect via1 0.2 0.16 [expr {$width - 0.2}] 1.19
esd_rect via2 0.2 0.16 [expr {$width - 0.2}] 1.19
esd_rect metal3 0.0 $bottom $gnd_x2 1.39

# label the ports in this cell, PAD on the bars' own Metal2 and VCC and GND on Metal3
esd_port PAD metal2 $pad_x1 7.76 $pad_x2 29.30
esd_port VCC metal3 $vcc_x1 3.74 $vcc_x2 33.13
esd_port GND metal3 $gnd_x1 3.93 $gnd_x2 33.32

select top cell
puts "rf_esd: [box values]"
gds write ../rf_esd.gds
quit -noprompt
