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

* logic supply ramps with VCC, scaled to its own level, through its series resistance
* The two rails come up together, so the latches of the level shifters start
* with no input drive and only their weak pulls set code 0 early in the ramp.
Vdd vdd_drive 0 pwl(0 {vdd_logic*vstart/vdd} 10n {vdd_logic*vstart/vdd} 110n {vdd_logic})
Rdd vdd_drive vdd 1

* unit controls at code 0, a logic low through 1 kohm each
Vcode code_low 0 0
Ru1 code_low u1 1k
Ru2 code_low u2 1k
Ru3 code_low u3 1k
Ru4 code_low u4 1k
Ru5 code_low u5 1k
Ru6 code_low u6 1k
Ru7 code_low u7 1k

* reference current ramps with the supply that feeds it
Iref 0 iref pwl(0 {100u*vstart/vdd} 10n {100u*vstart/vdd} 110n 100u)
Rref iref 0 1meg
Cref iref 0 0.5p

* quiet 50 ohm ports through their bond pads
Rsrc rfin 0 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50

.save v(xdut.xcore.cx) v(xdut.e1) v(xdut.c2) v(xdut.dump) v(iref) v(xdut.xcore.bd)

.control
set num_threads=1
option method=gear

tran 0.5n 1.11u 0 1n
let vq1 = v(xdut.xcore.cx) - v(xdut.e1)
let vql = v(xdut.c2) - v(xdut.xcore.cx)
let vqdump = v(xdut.dump) - v(xdut.xcore.cx)
let vqref = v(iref)
let vqd = v(xdut.xcore.bd)

* largest VCE of each HBT over the ramp and the microsecond after it
meas tran q1_max max vq1 from=0 to=1.11u
meas tran ql_max max vql from=0 to=1.11u
meas tran qdump_max max vqdump from=0 to=1.11u
meas tran qref_max max vqref from=0 to=1.11u
meas tran qd_max max vqd from=0 to=1.11u
echo "vce_powerup_q1_v = $&q1_max"
echo "vce_powerup_ql_v = $&ql_max"
echo "vce_powerup_qdump_v = $&qdump_max"
echo "vce_powerup_ref_v = $&qref_max"
echo "vce_powerup_diode_v = $&qd_max"

* two readings near the end of the run
meas tran q1_late avg vq1 from=0.81u to=0.91u
meas tran ql_late avg vql from=0.81u to=0.91u
meas tran qdump_late avg vqdump from=0.81u to=0.91u
meas tran qref_late avg vqref from=0.81u to=0.91u
meas tran qd_late avg vqd from=0.81u to=0.91u
meas tran q1_end avg vq1 from=1.01u to=1.11u
meas tran ql_end avg vql from=1.01u to=1.11u
meas tran qdump_end avg vqdump from=1.01u to=1.11u
meas tran qref_end avg vqref from=1.01u to=1.11u
meas tran qd_end avg vqd from=1.01u to=1.11u

* A part that has not settled by the end of the run may still overstress a
* device later, so the figure is withheld unless every VCE has stopped moving.
let q1_settled = abs(q1_end - q1_late) le 5m
let ql_settled = abs(ql_end - ql_late) le 5m
let qdump_settled = abs(qdump_end - qdump_late) le 5m
let qref_settled = abs(qref_end - qref_late) le 5m
let qd_settled = abs(qd_end - qd_late) le 5m
compose peaks values $&q1_max $&ql_max $&qdump_max $&qref_max $&qd_max
let vce_powerup_max_v = vecmax(peaks)
if q1_settled & ql_settled & qdump_settled & qref_settled & qd_settled
  echo "vce_powerup_max_v = $&vce_powerup_max_v"
else
  echo "a VCE still moves at the end of the run"
end
.endc
.end
