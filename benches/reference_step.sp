* LNA reference loop, step response of the IREF node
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

* reference current with a 5% step at 2 us, 1 ns edge, and its output impedance
Iref 0 iref pwl(0 100u 2u 100u 2.001u 105u)
Rref iref 0 1meg
Cref iref 0 0.5p

* quiet 50 ohm ports through their bond pads
Rsrc rfin 0 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50

.save v(iref) i(l.xdut.xle.l1)

.control
set num_threads=1
option method=gear

tran 0.2n 3u 0 0.5n
meas tran v_before avg v(iref) from=1.8u to=2u
meas tran v_after avg v(iref) from=2.8u to=3u
meas tran v_peak max v(iref) from=2u to=3u
meas tran i_before avg i(l.xdut.xle.l1) from=1.8u to=2u
meas tran i_after avg i(l.xdut.xle.l1) from=2.8u to=3u
meas tran i_peak max i(l.xdut.xle.l1) from=2u to=3u
let reference_overshoot_pct = 100*(v_peak - v_after)/(v_after - v_before)
let q1_overshoot_pct = 100*(i_peak - i_after)/(i_after - i_before)
let q1_step_pct = 100*(i_after - i_before)/i_before
echo "reference_overshoot_pct = $&reference_overshoot_pct"
echo "q1_overshoot_pct = $&q1_overshoot_pct"
echo "q1_step_pct = $&q1_step_pct"
.endc
.end
