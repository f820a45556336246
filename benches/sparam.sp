* LNA S-parameters, 0.1 to 10 GHz
.include $ROOT/netlist/lna.spice

* supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1

* enable held high through its driver resistance
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* reference current source with its output impedance
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 0.5p

* 50 ohm ports, the input through the bond pad
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 lna
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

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
