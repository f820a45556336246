* LNA enable edge and gain on transistors
.include $ROOT/netlist/lna.spice

* supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1

* enable edge at 0.2 us, 1 ns rise, through the driver resistance
Ven en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
Ren en_drive en 1k

* logic supply through its series resistance
Vdd vdd_drive 0 {vdd_logic}
Rdd vdd_drive vdd 1

* unit controls held at code 0, a logic low through 1 kohm each
Vcode code_low 0 0
Ru1 code_low u1 1k
Ru2 code_low u2 1k
Ru3 code_low u3 1k
Ru4 code_low u4 1k
Ru5 code_low u5 1k
Ru6 code_low u6 1k
Ru7 code_low u7 1k

* reference current source with its output impedance
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 0.5p

* -40 dBm tone from 50 ohm, 5 us after the edge; 6.32 mV is its open-circuit peak
Vtone tone 0 dc 0 sin(0 6.3246m 1.6e9 5.2u)
Rsrc tone rfin 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Rload rfout 0 50

* step marker: a triangle whose corners every 20 ps force the time steps
* from just before the tone to the end, while the quiet part runs coarse
Vstep step 0 pwl(0 0 20p 1 40p 0 r=0 td=5.19u)
Rstep step 0 1meg

.save v(rfout) i(Vsup)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear

tran 10p 5.25u 0 1n
let i_vcc = -i(Vsup)
wrdata function.dat i_vcc v(rfout)
.endc
.end
