* LNA headroom and settling through the gain changes 0 to 3 and 3 to 0
.include $ROOT/netlist/lna.spice

.param tone_peak=6.3246m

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

* unit controls rise to code 3 at 50 ns and fall to code 0 at 0.18 us, 1 ns edges, 1 kohm each
Vcode code 0 pwl(0 0 50n 0 51n {vdd_logic} 0.18u {vdd_logic} 0.181u 0)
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
Vtone tone 0 dc 0 sin(0 {tone_peak} 1.6e9)
Rsrc tone rfin 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50

.save v(rfout) v(code) v(xdut.xcore.cx) v(xdut.e1) v(xdut.c2) v(xdut.dump) v(iref) v(xdut.xcore.bd)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear

* The run starts from the enabled operating point. A failed operating point
* would silently become a transient one, so the figures are withheld unless
* the nodes stand still before the first change.
tran 25p 0.31u 0 25p
wrdata gain_change.dat v(rfout) v(code)
let vq1 = v(xdut.xcore.cx) - v(xdut.e1)
let vql = v(xdut.c2) - v(xdut.xcore.cx)
let vqdump = v(xdut.dump) - v(xdut.xcore.cx)
let vqref = v(iref)
let vqd = v(xdut.xcore.bd)

* check the operating point over whole tone periods
meas tran cx_first avg v(xdut.xcore.cx) from=0 to=25n
meas tran cx_second avg v(xdut.xcore.cx) from=25n to=50n
meas tran c2_first avg v(xdut.c2) from=0 to=25n
meas tran c2_second avg v(xdut.c2) from=25n to=50n
meas tran dump_first avg v(xdut.dump) from=0 to=25n
meas tran dump_second avg v(xdut.dump) from=25n to=50n
let steady = (abs(cx_second - cx_first) le 2m) & (abs(c2_second - c2_first) le 2m) & (abs(dump_second - dump_first) le 2m)

* largest VCE of each HBT through both changes
meas tran q1_max max vq1 from=50n to=0.31u
meas tran ql_max max vql from=50n to=0.31u
meas tran qdump_max max vqdump from=50n to=0.31u
meas tran qref_max max vqref from=50n to=0.31u
meas tran qd_max max vqd from=50n to=0.31u
meas tran q1_min min vq1 from=50n to=0.31u
compose peaks values $&q1_max $&ql_max $&qdump_max $&qref_max $&qd_max
let vce_gain_change_max_v = vecmax(peaks)
let vce_q1_min_v = q1_min
echo "vce_gain_change_q1_v = $&q1_max"
echo "vce_gain_change_ql_v = $&ql_max"
echo "vce_gain_change_qd_v = $&qdump_max"
echo "vce_gain_change_ref_v = $&qref_max"
echo "vce_gain_change_diode_v = $&qd_max"
if steady
  echo "vce_gain_change_max_v = $&vce_gain_change_max_v"
  echo "vce_q1_min_v = $&vce_q1_min_v"
else
  echo "the operating point moves before the first change"
end

* Q1's least VCE again at 1.9 V, with the tone off and coarse steps because
* only the DC headroom is read there
alterparam vdd=1.9
alterparam tone_peak=0
reset
tran 0.2n 0.31u 0 0.5n
let vq1_low = v(xdut.xcore.cx) - v(xdut.e1)
meas tran cx_low_first avg v(xdut.xcore.cx) from=0 to=25n
meas tran cx_low_second avg v(xdut.xcore.cx) from=25n to=50n
meas tran q1_low_min min vq1_low from=50n to=0.31u
let steady_low = abs(cx_low_second - cx_low_first) le 2m
let vce_q1_min_1v9_v = q1_low_min
if steady_low
  echo "vce_q1_min_1v9_v = $&vce_q1_min_1v9_v"
else
  echo "the operating point moves before the first change"
end
.endc
.end
