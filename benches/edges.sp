* LNA HBT headroom over the enable edges
.include $ROOT/netlist/lna.spice

* supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1

* EN rises at 0.1 us and falls at 1.1 us, 1 ns edges, through the driver resistance
Ven en_drive 0 pwl(0 0 0.1u 0 0.101u {vdd} 1.1u {vdd} 1.101u 0)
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

.save v(xdut.xcore.cx) v(xdut.e1) v(xdut.c2) v(xdut.dump) v(iref) v(xdut.xcore.bd)

.control
set num_threads=1
option method=gear

tran 1n 4.1u 0 2n
let vq1 = v(xdut.xcore.cx) - v(xdut.e1)
let vql = v(xdut.c2) - v(xdut.xcore.cx)
let vqdump = v(xdut.dump) - v(xdut.xcore.cx)
let vqref = v(iref)
let vqd = v(xdut.xcore.bd)

* largest VCE of each HBT, from standby through the rising edge, and after the falling edge
meas tran q1_rise max vq1 from=0 to=1.1u
meas tran ql_rise max vql from=0 to=1.1u
meas tran qdump_rise max vqdump from=0 to=1.1u
meas tran qref_rise max vqref from=0 to=1.1u
meas tran qd_rise max vqd from=0 to=1.1u
meas tran q1_fall max vq1 from=1.1u to=4.1u
meas tran ql_fall max vql from=1.1u to=4.1u
meas tran qdump_fall max vqdump from=1.1u to=4.1u
meas tran qref_fall max vqref from=1.1u to=4.1u
meas tran qd_fall max vqd from=1.1u to=4.1u

* standby readings before the rising edge, and the last two readings of the run
meas tran q1_standby avg vq1 from=0 to=0.1u
meas tran ql_standby avg vql from=0 to=0.1u
meas tran qdump_standby avg vqdump from=0 to=0.1u
meas tran qref_standby avg vqref from=0 to=0.1u
meas tran qd_standby avg vqd from=0 to=0.1u
meas tran q1_late avg vq1 from=3.6u to=3.85u
meas tran ql_late avg vql from=3.6u to=3.85u
meas tran qdump_late avg vqdump from=3.6u to=3.85u
meas tran qref_late avg vqref from=3.6u to=3.85u
meas tran qd_late avg vqd from=3.6u to=3.85u
meas tran q1_end avg vq1 from=3.85u to=4.1u
meas tran ql_end avg vql from=3.85u to=4.1u
meas tran qdump_end avg vqdump from=3.85u to=4.1u
meas tran qref_end avg vqref from=3.85u to=4.1u
meas tran qd_end avg vqd from=3.85u to=4.1u

compose rise values $&q1_rise $&ql_rise $&qdump_rise $&qref_rise $&qd_rise
compose fall values $&q1_fall $&ql_fall $&qdump_fall $&qref_fall $&qd_fall
compose q1 values $&q1_rise $&q1_fall
compose ql values $&ql_rise $&ql_fall
compose qdump values $&qdump_rise $&qdump_fall
compose qref values $&qref_rise $&qref_fall
compose qd values $&qd_rise $&qd_fall
let vce_rise_max_v = vecmax(rise)
let vce_fall_max_v = vecmax(fall)
let vce_edge_q1_v = vecmax(q1)
let vce_edge_ql_v = vecmax(ql)
let vce_edge_qd_v = vecmax(qdump)
let vce_edge_ref_v = vecmax(qref)
let vce_edge_diode_v = vecmax(qd)
compose both values $&vce_rise_max_v $&vce_fall_max_v
let vce_edge_max_v = vecmax(both)
echo "vce_edge_q1_v = $&vce_edge_q1_v"
echo "vce_edge_ql_v = $&vce_edge_ql_v"
echo "vce_edge_qd_v = $&vce_edge_qd_v"
echo "vce_edge_ref_v = $&vce_edge_ref_v"
echo "vce_edge_diode_v = $&vce_edge_diode_v"
echo "vce_rise_max_v = $&vce_rise_max_v"
echo "vce_fall_max_v = $&vce_fall_max_v"

* CX recovers from the falling edge only through the keeper. A VCE that still
* rises at the end of the run must already be back under its standby value,
* or else its largest value lies beyond the run and the figure is withheld.
let q1_seen = (q1_end le q1_late) | (q1_end le q1_standby + 0.01)
let ql_seen = (ql_end le ql_late) | (ql_end le ql_standby + 0.01)
let qdump_seen = (qdump_end le qdump_late) | (qdump_end le qdump_standby + 0.01)
let qref_seen = (qref_end le qref_late) | (qref_end le qref_standby + 0.01)
let qd_seen = (qd_end le qd_late) | (qd_end le qd_standby + 0.01)
if q1_seen & ql_seen & qdump_seen & qref_seen & qd_seen
  echo "vce_edge_max_v = $&vce_edge_max_v"
else
  echo "a VCE still rises above its standby value at the end of the run"
end
.endc
.end
