* Control logic through d_cosim into seven resistors
.param vdd_logic=1.2

* write port, written beside this deck by the test
.include write_port.inc

* logic levels to digital and back
* The input bridge has one threshold, because a level between two thresholds
* is x to Icarus, and 0 to x to 1 would clock a flop twice.
.model port_in adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic}
.model unit_out dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+ t_rise=1n t_fall=1n
.model control d_cosim simulation="ivlng" sim_args=["lna_ctrl.vvp"]

Aport [sclk sdata sen rstn] [dsclk dsdata dsen drstn] port_in
Acontrol [dsclk dsdata dsen drstn] [du7 du6 du5 du4 du3 du2 du1] control
Aunits [du7 du6 du5 du4 du3 du2 du1] [b7 b6 b5 b4 b3 b2 b1] unit_out

* series resistors into loads
R1 b1 u1 1k
R2 b2 u2 1k
R3 b3 u3 1k
R4 b4 u4 1k
R5 b5 u5 1k
R6 b6 u6 1k
R7 b7 u7 1k
Rload1 u1 0 100k
Rload2 u2 0 100k
Rload3 u3 0 100k
Rload4 u4 0 100k
Rload5 u5 0 100k
Rload6 u6 0 100k
Rload7 u7 0 100k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n 2.4u
wrdata logic_cosim.dat v(sen) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7)
.endc
.end
