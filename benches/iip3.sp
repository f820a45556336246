* LNA input IP3, two tones at 1.60 and 1.64 GHz
.include $ROOT/netlist/lna.spice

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

* two -30 dBm tones from 50 ohm; 20 mV is the open-circuit peak of each
Vtone1 tone1 0 dc 0 sin(0 20m 1.60e9)
Vtone2 tone tone1 dc 0 sin(0 20m 1.64e9)
Rsrc tone rfin 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50

.save v(rfout) i(Vsup)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear

* settle for four 25 ns windows, then two windows for the DFT
tran 10p 150n 0 10p
meas tran idd_avg avg i(Vsup) from=100n to=150n
let idd_ma = -idd_avg*1e3
echo "idd_ma = $&idd_ma"
wrdata iip3.dat v(rfout)
.endc
.end
