* LNA core
* The unit that is drawn: the input stage with its DC block and Cbe, the
* common-base steering array, the reference mirror with the enable logic,
* the cascode base bias and the seven level shifters of the gain step.

.subckt lna_core IN E1 C2 DUMP EN IREF VCC GND VDD U1 U2 U3 U4 U5 U6 U7

* input stage, Cbe and the input DC block
Xcas IN B1 E1 CX GND cascode

* common-base units, unit 0 always to C2, units 1 to 7 steered to C2 or DUMP;
* DUMP is a port because its DC feed is a coil outside the core
Xst C2 CX DUMP B2 BOFF VCC GND SL1 SD1 SL2 SD2 SL3 SD3 SL4 SD4 SL5 SD5 SL6 SD6 SL7 SD7 cb_steer

* reference mirror, N = 35, feeds B1 through Rfeed
Xmir IREF B1 EN ENB VCC GND bias_mirror

* divider with a tracking diode for B2 and the off level BOFF, the off-state
* keeper and the edge reservoir on CX; BD is a net of the core so that benches
* can probe the diode on the extracted netlist too
Xcb B2 CX EN ENB VCC GND BD BOFF cascode_bias

* unit controls from VDD to VCC; Uk high sends unit k to DUMP
Xlu1 U1 VDD VCC GND SL1 SD1 level_up
Xlu2 U2 VDD VCC GND SL2 SD2 level_up
Xlu3 U3 VDD VCC GND SL3 SD3 level_up
Xlu4 U4 VDD VCC GND SL4 SD4 level_up
Xlu5 U5 VDD VCC GND SL5 SD5 level_up
Xlu6 U6 VDD VCC GND SL6 SD6 level_up
Xlu7 U7 VDD VCC GND SL7 SD7 level_up

.ends lna_core
