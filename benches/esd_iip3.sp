* LNA pad protection cost, input IP3 with and without rf_esd
.include $ROOT/netlist/lna.spice

* two -30 dBm tones, 20 mV open-circuit peak each, one 50 ohm source a circuit
Vtone1 tone1 0 dc 0 sin(0 20m 1.60e9)
Vtone2 tone tone1 dc 0 sin(0 20m 1.64e9)

* unit controls held at code 0, shared by both circuits
Vcode code_low 0 0

* whole amplifier, with rf_esd at both pads
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 0.5p
Vdd vdd_drive 0 {vdd_logic}
Rdd vdd_drive vdd 1
Ru1 code_low u1 1k
Ru2 code_low u2 1k
Ru3 code_low u3 1k
Ru4 code_low u4 1k
Ru5 code_low u5 1k
Ru6 code_low u6 1k
Ru7 code_low u7 1k
Rsrc tone rfin 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50

* the same parts and values as the lna cell, without rf_esd
Vsupb vsupb 0 {vdd}
Lbondb vsupb vbondb 1n
Rbondb vbondb vccb 0.1
Venb en_driveb 0 {vdd}
Renb en_driveb enb 1k
Irefb 0 irefb 100u
Rrefb irefb 0 1meg
Crefb irefb 0 0.5p
Vddb vdd_driveb 0 {vdd_logic}
Rddb vdd_driveb vddb 1
Ru1b code_low u1b 1k
Ru2b code_low u2b 1k
Ru3b code_low u3b 1k
Ru4b code_low u4b 1k
Ru5b code_low u5b 1k
Ru6b code_low u6b 1k
Ru7b code_low u7b 1k
Rsrcb tone rfinb 50
Xpadb rfinb 0 cparasitic c=150f
Xlbb rfinb inb coil l={lna_lb}
Xcoreb inb e1b c2b dumpb enb irefb vccb 0 vddb u1b u2b u3b u4b u5b u6b u7b lna_core
Xleb e1b 0 coil l={lna_le}
Xldb vccb dumpb coil l={lna_ld}
Xloadb c2b rfoutb vccb 0 load
Xpadoutb rfoutb 0 cparasitic c=150f
Rloadb rfoutb 0 50

.save v(rfout) v(rfoutb)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear

* settle for four 25 ns windows, then two windows for the DFT, as in the iip3 bench
tran 10p 150n 0 10p
wrdata iip3.dat v(rfout) v(rfoutb)
.endc
.end
