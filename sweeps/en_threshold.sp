* LNA supply current against the EN level
.include $ROOT/netlist/lna.spice

.param en_check=1.2 inverter=0
.csparam en_top={vdd}
.csparam inverter={inverter}

* supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1

* EN through its driver resistance; the DC sweep sets the level, and the
* check transient steps it to en_check
Ven en_drive 0 dc 0 pwl(0 0 10n 0 11n {en_check})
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
set wr_vecnames
set wr_singlescale
option method=gear

* sweep EN from 0 to the supply in 5 mV steps
dc Ven 0 $&en_top 5m
wrdata en_sweep.dat v(en) i(Vsup) v(xdut.xcore.enb)

* The DC sweep could have started from a failed operating point, so the
* same level is held for 3 us in a transient and read at its end.
tran 2n 3u
wrdata en_check.dat v(en) i(Vsup)

* The inverter's own current needs its device by name, which only the
* schematic keeps, so that run adds it from the transient's last point.
if inverter > 0
  let inverter_a = @n.xdut.xcore.xmir.xmn.nsg13_hv_nmos[ids]
  echo "inverter_a $&inverter_a" > en_inverter.txt
end
.endc
.end
