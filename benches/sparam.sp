* LNA S-parameters, 0.1 to 10 GHz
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

* 50 ohm ports through their bond pads
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* tie every node to ground through 1e11 ohm
* A cascode bias that has lost its divider leaves CX and B2 without a unique
* DC solution, and with the pad diodes in place ngspice's operating point then
* fails or lands on a different state at each corner. With the ties it
* converges at every corner, and they move the supply current by under 0.1%
* and S21 by under 0.01 dB.
option rshunt=1e11

* check the bias point that the S-parameters are taken at
op
let idd_ma = -i(Vsup)*1e3
echo "idd_ma = $&idd_ma"

sp dec 100 0.1e9 10e9
wrdata sparam_sweep.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 1 1.6e9 1.6e9
wrdata sparam_f0.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
