* LNA enable edge, gain step and gain on transistors
.include $ROOT/netlist/lna.spice

* supply through the bond wire
Vsup vsup 0 {vdd}
Lbond vsup vbond 1n
Rbond vbond vcc 0.1

* logic supply
Vlogic vdd_supply 0 {vdd_logic}
Rlogic vdd_supply vdd 1

* enable edge at 0.2 us, 1 ns rise, through the driver resistance
Ven en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
Ren en_drive en 1k

* reference current source with its output impedance
Iref 0 iref 100u
Rref iref 0 1meg
Cref iref 0 0.5p

* write port at 25 MHz: code 3 on the rising edge of SEN at 5.3 us, code 0 at 5.68 us
* Code 3 is held while the second frame is sent, and code 0 for 0.13 us to the
* end, three times the slowest settling of the gain-change bench (43 ns) before
* the 20 ns that read its gain. A code that settles later fails its reading.
.include $ROOT/benches/write_port.inc

* control logic in Icarus between bridges
* The input bridge has one threshold, because a level between two thresholds
* is x to Icarus, and 0 to x to 1 would clock a flop twice.
.model port_in adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic}
.model unit_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={0.5*vdd_logic}
+ t_rise=1n t_fall=1n
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lna_ctrl.vvp"]
Aport [sclk sdata sen rstn] [dsclk dsdata dsen drstn] port_in
Acontrol [dsclk dsdata dsen drstn] [du7 du6 du5 du4 du3 du2 du1] control
Aunits [du7 du6 du5 du4 du3 du2 du1] [b7 b6 b5 b4 b3 b2 b1] unit_out

* unit controls through the driver resistance
Ru1 b1 u1 1k
Ru2 b2 u2 1k
Ru3 b3 u3 1k
Ru4 b4 u4 1k
Ru5 b5 u5 1k
Ru6 b6 u6 1k
Ru7 b7 u7 1k

* -40 dBm tone from 50 ohm, 50 ns before the first write; 6.32 mV is its open-circuit peak
Vtone tone 0 dc 0 sin(0 6.3246m 1.6e9 5.25u)
Rsrc tone rfin 50
Xpad rfin 0 cparasitic c=150f
Xdut rfin rfout en iref vcc 0 vdd u1 u2 u3 u4 u5 u6 u7 lna
Xpadout rfout 0 cparasitic c=150f
Rload rfout 0 50

* step marker: a triangle whose corners every 40 ps force the time steps
* from just before the tone to the end, while the quiet part runs coarse.
* ngspice restarts at a tenth of the spacing after each corner, so the steps
* under the tone are about 7 ps, some 90 a period of 1.6 GHz.
Vstep step 0 pwl(0 0 40p 1 80p 0 r=0 td=5.24u)
Rstep step 0 1meg

.save v(rfout) i(Vsup) v(sen)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* trapezoidal: Gear's damping at these steps read the gain 0.05 dB low
option method=trap

tran 10p 5.81u 0 1n
let i_vcc = -i(Vsup)
wrdata function.dat i_vcc v(rfout) v(sen)
.endc
.end
