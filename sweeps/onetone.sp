* LNA single-tone sweep at 1.6 GHz
.include $ROOT/netlist/lna.spice

* open-circuit peak of the tone for pin_dbm available from 50 ohm
.param tone_dbm={pin_dbm}
.param code=0
.param tone_peak={sqrt(0.4*pow(10, tone_dbm/10))}

* supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1

* enable held high through its driver resistance
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* logic supply through its series resistance
Vdd vdd_drive 0 {vdd_logic}
Rdd vdd_drive vdd 1

* unit controls of the gain code in three groups (U1, U2 and U3, U4 to U7), 1 kohm each
Vg1 group1 0 {code >= 3 ? vdd_logic : 0}
Vg2 group2 0 {code >= 2 ? vdd_logic : 0}
Vg3 group3 0 {code >= 1 ? vdd_logic : 0}
Ru1 group1 u1 1k
Ru2 group2 u2 1k
Ru3 group2 u3 1k
Ru4 group3 u4 1k
Ru5 group3 u5 1k
Ru6 group3 u6 1k
Ru7 group3 u7 1k

* reference current source with its output impedance
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 0.5p

* one tone from 50 ohm through the bond pad
Vtone tone 0 dc 0 sin(0 {tone_peak} 1.60e9)
Rsrc tone rfin 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50

* The unit bases carry the names that Magic's extraction gives them (xst_blk,
* xst_bdk), so the deck runs on the extracted core only.
.save v(tone) v(rfout) i(Vsup) v(xdut.xcore.cx) v(xdut.c2) v(xdut.e1) v(xdut.dump) v(xdut.xcore.xst_bl0) v(xdut.xcore.xst_bl1) v(xdut.xcore.xst_bl2) v(xdut.xcore.xst_bl3) v(xdut.xcore.xst_bl4) v(xdut.xcore.xst_bl5) v(xdut.xcore.xst_bl6) v(xdut.xcore.xst_bl7) v(xdut.xcore.xst_bd1) v(xdut.xcore.xst_bd2) v(xdut.xcore.xst_bd3) v(xdut.xcore.xst_bd4) v(xdut.xcore.xst_bd5) v(xdut.xcore.xst_bd6) v(xdut.xcore.xst_bd7)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear

* The rectified base current moves the bias of Q1 for about 300 ns at 0 dBm,
* so the run keeps the last four 25 ns windows of 500 ns.
tran 10p 500n 400n 10p
wrdata onetone.dat v(tone) v(rfout) i(Vsup) v(xdut.xcore.cx) v(xdut.c2) v(xdut.e1) v(xdut.dump) v(xdut.xcore.xst_bl0) v(xdut.xcore.xst_bl1) v(xdut.xcore.xst_bl2) v(xdut.xcore.xst_bl3) v(xdut.xcore.xst_bl4) v(xdut.xcore.xst_bl5) v(xdut.xcore.xst_bl6) v(xdut.xcore.xst_bl7) v(xdut.xcore.xst_bd1) v(xdut.xcore.xst_bd2) v(xdut.xcore.xst_bd3) v(xdut.xcore.xst_bd4) v(xdut.xcore.xst_bd5) v(xdut.xcore.xst_bd6) v(xdut.xcore.xst_bd7)
.endc
.end
