* LNA gain steps, S-parameters at each code
.include $ROOT/netlist/lna.spice

.param level1=0 level2=0 level3=0 probe=0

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

* unit controls in three groups (U1, U2 and U3, U4 to U7), 1 kohm each
Vg1 group1 0 {level1*vdd_logic}
Vg2 group2 0 {level2*vdd_logic}
Vg3 group3 0 {level3*vdd_logic}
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

* 50 ohm ports through their bond pads
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* test current into DUMP for its transfer to C2, zero except in its own run
Iprobe 0 xdut.dump dc 0 ac {probe}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* step through the codes; code n sends all but 8 / 2^n units to DUMP
let code = 0
repeat 4
  if code = 1
    alterparam level3=1
  end
  if code = 2
    alterparam level2=1
  end
  if code = 3
    alterparam level1=1
  end
  reset
  set name = "$&code"
  sp dec 100 0.1e9 10e9
  wrdata steps_sweep_code{$name}.dat S_1_1 S_2_1 S_1_2 S_2_2
  sp lin 1 1.6e9 1.6e9
  wrdata steps_f0_code{$name}.dat S_1_1 S_2_1 S_1_2 S_2_2
  let code = code + 1
end

* DUMP's RF voltage and C2's at code 3, driven from the input port
ac lin 1 1.6e9 1.6e9
wrdata steps_signal.dat v(xdut.c2) v(xdut.dump)

* the same nodes driven by the test current alone
alterparam probe=1
reset
alter @V1[acmag]=0
ac lin 1 1.6e9 1.6e9
wrdata steps_probe.dat v(xdut.c2) v(xdut.dump)
.endc
.end
