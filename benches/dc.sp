* LNA supply power and HBT headroom, enabled and disabled
.include $ROOT/netlist/lna.spice

.param en_level=1

* supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1

* enable edge at 10 ns through the driver resistance
Ven en_drive 0 pwl(0 0 10n 0 11n {vdd*en_level})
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

* quiet 50 ohm ports through their bond pads
Rsrc rfin 0 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50

.control
set num_threads=1
option method=gear

* enabled, read over the last 200 ns
tran 2n 3u
meas tran idd_on avg i(Vsup) from=2.8u to=3u
meas tran ile_on avg i(l.xdut.xle.l1) from=2.8u to=3u
meas tran vcx_on avg v(xdut.xcore.cx) from=2.8u to=3u
meas tran ve1_on avg v(xdut.e1) from=2.8u to=3u
meas tran vc2_on avg v(xdut.c2) from=2.8u to=3u
meas tran vqref_on avg v(iref) from=2.8u to=3u
meas tran vqd_on avg v(xdut.xcore.bd) from=2.8u to=3u
meas tran vdump_on avg v(xdut.dump) from=2.8u to=3u
let vq1_on = vcx_on - ve1_on
let vql_on = vc2_on - vcx_on
let vqdump_on = vdump_on - vcx_on
meas tran vsup_on avg v(vsup) from=2.8u to=3u
meas tran ilogic_on avg i(Vdd) from=2.8u to=3u
meas tran vlogic_on avg v(vdd_drive) from=2.8u to=3u
let power_mw = (vsup_on*(-idd_on + 100u) - vlogic_on*ilogic_on)*1e3
let ic_core_ma = ile_on*1e3
let vdd_current_ua = -ilogic_on*1e6
echo "power_mw = $&power_mw"
echo "vdd_current_ua = $&vdd_current_ua"
echo "ic_core_ma = $&ic_core_ma"
echo "vce_q1_v = $&vq1_on"
echo "vce_ql_v = $&vql_on"
echo "vce_qd_v = $&vqdump_on"
echo "vce_ref_v = $&vqref_on"
echo "vce_diode_v = $&vqd_on"

* keep the enabled readings, which the next run's plot hides
set vces_on = ( $&vq1_on $&vql_on $&vqdump_on $&vqref_on $&vqd_on )

* disabled, the same read
alterparam en_level=0
reset
tran 2n 3u
meas tran idd_off avg i(Vsup) from=2.8u to=3u
meas tran vcx_off avg v(xdut.xcore.cx) from=2.8u to=3u
meas tran ve1_off avg v(xdut.e1) from=2.8u to=3u
meas tran vc2_off avg v(xdut.c2) from=2.8u to=3u
meas tran vqref_off avg v(iref) from=2.8u to=3u
meas tran vqd_off avg v(xdut.xcore.bd) from=2.8u to=3u
meas tran vdump_off avg v(xdut.dump) from=2.8u to=3u
let vq1_off = vcx_off - ve1_off
let vql_off = vc2_off - vcx_off
let vqdump_off = vdump_off - vcx_off
let off_ua = -idd_off*1e6
echo "off_current_ua = $&off_ua"
echo "vce_q1_off_v = $&vq1_off"
echo "vce_ql_off_v = $&vql_off"
echo "vce_qd_off_v = $&vqdump_off"

* largest VCE of any HBT with EN low
compose vces_off values $&vq1_off $&vql_off $&vqdump_off $&vqref_off $&vqd_off
let vce_max_off_v = vecmax(vces_off)
echo "vce_max_off_v = $&vce_max_off_v"

* largest VCE of any HBT over both states
compose vces values $vces_on $&vce_max_off_v
let vce_max_v = vecmax(vces)
echo "vce_max_v = $&vce_max_v"
.endc
.end
