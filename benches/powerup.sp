* LNA HBT headroom over a supply ramp with EN tied high
.include $ROOT/netlist/lna.spice

.param vstart=0

* supply ramps to vdd in 100 ns after a 10 ns hold, through the bond wire
* The hold at 0 V starts every HBT at zero current, which converged at every
* corner. Raise vstart if the self-heating node stalls there.
Vsup vsup 0 pwl(0 {vstart} 10n {vstart} 110n {vdd})
Lbond vsup vbond 1n
Rbond vbond vcc 0.1

* EN tied to the supply through 1 kohm
Ren vsup en 1k

* reference current ramps with the supply that feeds it
Iref 0 iref pwl(0 {100u*vstart/vdd} 10n {100u*vstart/vdd} 110n 100u)
Rref iref 0 1meg
Cref iref 0 0.5p

* quiet 50 ohm ports, the input through the bond pad
Rsrc rfin 0 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 lna
Rload rfout 0 50

.save v(xdut.xcore.cx) v(xdut.e1) v(xdut.c2) v(iref) v(xdut.xcore.bd)

.control
set num_threads=1
option method=gear

tran 0.5n 1.11u 0 1n
let vq1 = v(xdut.xcore.cx) - v(xdut.e1)
let vq2 = v(xdut.c2) - v(xdut.xcore.cx)
let vqref = v(iref)
let vqd = v(xdut.xcore.bd)

* largest VCE of each HBT over the ramp and the microsecond after it
meas tran q1_max max vq1 from=0 to=1.11u
meas tran q2_max max vq2 from=0 to=1.11u
meas tran qref_max max vqref from=0 to=1.11u
meas tran qd_max max vqd from=0 to=1.11u
echo "vce_powerup_q1_v = $&q1_max"
echo "vce_powerup_q2_v = $&q2_max"
echo "vce_powerup_ref_v = $&qref_max"
echo "vce_powerup_diode_v = $&qd_max"

* two readings near the end of the run
meas tran q1_late avg vq1 from=0.81u to=0.91u
meas tran q2_late avg vq2 from=0.81u to=0.91u
meas tran qref_late avg vqref from=0.81u to=0.91u
meas tran qd_late avg vqd from=0.81u to=0.91u
meas tran q1_end avg vq1 from=1.01u to=1.11u
meas tran q2_end avg vq2 from=1.01u to=1.11u
meas tran qref_end avg vqref from=1.01u to=1.11u
meas tran qd_end avg vqd from=1.01u to=1.11u

* A part that has not settled by the end of the run may still overstress a
* device later, so the figure is withheld unless every VCE has stopped moving.
let q1_settled = abs(q1_end - q1_late) le 5m
let q2_settled = abs(q2_end - q2_late) le 5m
let qref_settled = abs(qref_end - qref_late) le 5m
let qd_settled = abs(qd_end - qd_late) le 5m
compose peaks values $&q1_max $&q2_max $&qref_max $&qd_max
let vce_powerup_max_v = vecmax(peaks)
if q1_settled & q2_settled & qref_settled & qd_settled
  echo "vce_powerup_max_v = $&vce_powerup_max_v"
else
  echo "a VCE still moves at the end of the run"
end
.endc
.end
