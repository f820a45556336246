* LNA gain after VDD is removed with code 3 written
.include $ROOT/netlist/lna.spice

* supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1

* enable held high through its driver resistance
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* logic supply falls to 0 V in 0.1 us from 0.15 us, through its series resistance
Vdd vdd_drive 0 pwl(0 {vdd_logic} 0.15u {vdd_logic} 0.25u 0)
Rdd vdd_drive vdd 1

* unit controls write code 3 at 50 ns with 1 ns edges, then fall with the
* logic supply that powers their drivers
Vcode code 0 pwl(0 0 50n 0 51n {vdd_logic} 0.15u {vdd_logic} 0.25u 0)
Ru1 code u1 1k
Ru2 code u2 1k
Ru3 code u3 1k
Ru4 code u4 1k
Ru5 code u5 1k
Ru6 code u6 1k
Ru7 code u7 1k

* reference current source with its output impedance
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 0.5p

* -40 dBm tone from 50 ohm through the bond pad; 6.32 mV is its open-circuit peak
Vtone tone 0 dc 0 sin(0 6.3246m 1.6e9)
Rsrc tone rfin 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50

.save v(rfout) v(code) v(vdd)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear

tran 25p 0.45u 0 25p
wrdata vdd_loss.dat v(rfout) v(code) v(vdd)
.endc
.end
