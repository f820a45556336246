* LNA input power steps
.include $ROOT/netlist/lna.spice

* The stepped source holds one tone at f1 (tones=1), two of equal power at f1
* and f2 (tones=2), or one at f1 beside a fixed tone of probe_dbm at f2
* (tones=3, the jammer sweep). grid=0 steps the large-signal powers, grid=1
* the jammer's and grid=2 those with EN low.
.param code=0
.param enable=1
.param tones=1
.param grid=0
.param f1=1.60e9
.param f2=1.64e9
.param probe_dbm=-30

* schedule: the first step lasts first_time and the next ones step_time,
* those from step long_from on long_time and those from step top_from on
* top_time, where the rectified bias moves most; each step starts with a ramp
* in dB from the power before
.param first_time=80n
.param step_time=80n
.param long_time=80n
.param long_from=13
.param top_time=80n
.param top_from=13
.param ramp_time=3n
.param steps=13

* common period of the tones read, and the reading windows at each step's end
.param window=25n

* supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1

* enable high or low through its driver resistance
Ven en_drive 0 {enable > 0.5 ? vdd : 0}
Ren en_drive en 1k

* logic supply through its series resistance
Vdd vdd_drive 0 {vdd_logic}
Rdd vdd_drive vdd 1

* unit controls of the gain code in three groups (U1, U2 and U3, U4 to U7), 1 kohm each
Vg1 group1 0 {code >= 3 ? vdd_logic : 0}
Vg2 group2 0 {code >= 2 ? vdd_logic : 0}
Vg3 group3 0 {code >= 1 ? vdd_logic : 0}
Ru1 group1 u1 1k
Ru2 group2 u2 1k
Ru3 group2 u3 1k
Ru4 group3 u4 1k
Ru5 group3 u5 1k
Ru6 group3 u6 1k
Ru7 group3 u7 1k

* reference current source with its output impedance
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 0.5p

* schedule as constant columns of the record, for the measurement
Vfirst first_time 0 {first_time}
Vstep step_time 0 {step_time}
Vlong long_time 0 {long_time}
Vlong_from long_from 0 {long_from}
Vtop top_time 0 {top_time}
Vtop_from top_from 0 {top_from}
Vramp ramp_time 0 {ramp_time}
Vwindow window 0 {window}
Vtones tones 0 {tones}
Vf1 f1 0 {f1}
Vf2 f2 0 {f2}

* step coordinate: k during step k, ramping from k - 1 over ramp_time
.param short_end={first_time + (long_from - 1) * step_time}
.param long_end={short_end + (top_from - long_from) * long_time}
Bplace place 0 V = time < {short_end}
+ ? floor(max(time - {first_time}, 0) / {step_time})
+ + min((max(time - {first_time}, 0) - floor(max(time - {first_time}, 0) / {step_time}) * {step_time}) / {ramp_time}, 1)
+ : time < {long_end}
+ ? {long_from - 1} + floor((time - {short_end}) / {long_time})
+ + min((time - {short_end} - floor((time - {short_end}) / {long_time}) * {long_time}) / {ramp_time}, 1)
+ : {top_from - 1} + floor((time - {long_end}) / {top_time})
+ + min((time - {long_end} - floor((time - {long_end}) / {top_time}) * {top_time}) / {ramp_time}, 1)
Rplace place 0 1meg

* power set per stepped tone in dBm, available from 50 ohm
Bset pset 0 V = {grid} > 1.5
+ ? pwl(v(place), 0, -20, 1, -16, 2, -12, 3, -8, 4, -6, 5, -4, 6, -2, 7, 0, 8, 2, 9, 4,
+ 10, 6, 11, 8, 12, 10)
+ : {grid} > 0.5
+ ? pwl(v(place), 0, -30, 1, -25, 2, -20, 3, -15, 4, -10, 5, -5, 6, 0, 7, 5, 8, 10)
+ : pwl(v(place), 0, -40, 1, -32, 2, -28, 3, -24, 4, -20, 5, -16, 6, -12, 7, -8,
+ 8, -4, 9, 0, 10, 4, 11, 8, 12, 10)
Rset pset 0 1meg

* open-circuit source from 50 ohm through the bond pad
* Every tone is brought in over ramp_time, because a full-power start at
* +10 dBm stopped the two-tone run on "time step too small".
Btone tone 0 V = min(time / {ramp_time}, 1) * (
+ sqrt(0.4 * pow(10, v(pset) / 10)) * sin(6.283185307179586 * {f1} * time)
+ + ({tones} > 1.5 ? sqrt(0.4 * pow(10, ({tones} > 2.5 ? {probe_dbm} : v(pset)) / 10)) : 0)
+ * sin(6.283185307179586 * {f2} * time))
Rsrc tone rfin 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50

* Gear at reltol=1e-4, which carried the kit's devices through steep edges
* where the default tolerance stopped on "time step too small". The step is
* held to 10 ps, about 60 a period at 1.6 GHz, because at low power the
* truncation error alone lets it grow to where Gear damps the tones; under a
* strong input it falls to 2 to 5 ps by itself.
.tran 10p {long_end + (steps - top_from) * top_time} 0 10p
.options method=gear reltol=1e-4

* The unit bases carry the names that Magic's extraction gives them (xst_blk,
* xst_bdk), so the deck runs on the extracted core only. The diode currents
* carry the instance names of rf_esd's extracted netlist (XD1 and XD2), so it
* runs on that netlist only. A diode's id holds its junction capacitance's
* current too, so capcur is saved beside it.
.save v(first_time) v(step_time) v(long_time) v(long_from) v(top_time) v(top_from) v(ramp_time) v(window) v(tones) v(f1) v(f2) v(pset) v(tone) v(rfin) v(rfout) i(Vsup)
+ v(xdut.xcore.b1) v(xdut.e1) v(xdut.xcore.cx) v(xdut.c2) v(xdut.dump)
+ v(xdut.xcore.xst_bl0) v(xdut.xcore.xst_bl1) v(xdut.xcore.xst_bl2) v(xdut.xcore.xst_bl3)
+ v(xdut.xcore.xst_bl4) v(xdut.xcore.xst_bl5) v(xdut.xcore.xst_bl6) v(xdut.xcore.xst_bl7)
+ v(xdut.xcore.xst_bd1) v(xdut.xcore.xst_bd2) v(xdut.xcore.xst_bd3) v(xdut.xcore.xst_bd4)
+ v(xdut.xcore.xst_bd5) v(xdut.xcore.xst_bd6) v(xdut.xcore.xst_bd7)
+ @d.xdut.xesdin.xd1.diodevdd_2kv[id] @d.xdut.xesdin.xd1.diodevdd_2kv[capcur]
+ @d.xdut.xesdin.xd2.diodevss_2kv[id] @d.xdut.xesdin.xd2.diodevss_2kv[capcur]
+ @d.xdut.xesdout.xd1.diodevdd_2kv[id] @d.xdut.xesdout.xd1.diodevdd_2kv[capcur]
+ @d.xdut.xesdout.xd2.diodevss_2kv[id] @d.xdut.xesdout.xd2.diodevss_2kv[capcur]

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata steps.dat v(first_time) v(step_time) v(long_time) v(long_from) v(top_time) v(top_from) v(ramp_time) v(window) v(tones) v(f1) v(f2) v(pset) v(tone) v(rfin) v(rfout) i(Vsup) v(xdut.xcore.b1) v(xdut.e1) v(xdut.xcore.cx) v(xdut.c2) v(xdut.dump) v(xdut.xcore.xst_bl0) v(xdut.xcore.xst_bl1) v(xdut.xcore.xst_bl2) v(xdut.xcore.xst_bl3) v(xdut.xcore.xst_bl4) v(xdut.xcore.xst_bl5) v(xdut.xcore.xst_bl6) v(xdut.xcore.xst_bl7) v(xdut.xcore.xst_bd1) v(xdut.xcore.xst_bd2) v(xdut.xcore.xst_bd3) v(xdut.xcore.xst_bd4) v(xdut.xcore.xst_bd5) v(xdut.xcore.xst_bd6) v(xdut.xcore.xst_bd7) @d.xdut.xesdin.xd1.diodevdd_2kv[id] @d.xdut.xesdin.xd1.diodevdd_2kv[capcur] @d.xdut.xesdin.xd2.diodevss_2kv[id] @d.xdut.xesdin.xd2.diodevss_2kv[capcur] @d.xdut.xesdout.xd1.diodevdd_2kv[id] @d.xdut.xesdout.xd1.diodevdd_2kv[capcur] @d.xdut.xesdout.xd2.diodevss_2kv[id] @d.xdut.xesdout.xd2.diodevss_2kv[capcur]
.endc
.end
