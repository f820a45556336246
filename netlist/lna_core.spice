* LNA core
* The unit that is drawn: the cascode with its input DC block and Cbe, the
* reference mirror with the enable logic, and the cascode base bias.

.subckt lna_core IN E1 C2 EN IREF VCC GND

* cascode pair, Cbe and the input DC block
Xcas IN B1 E1 CX B2 C2 GND cascode

* reference mirror, N = 35, feeds B1 through Rfeed
Xmir IREF B1 EN ENB VCC GND bias_mirror

* divider with a tracking diode for B2, the off-state keeper and the
* edge reservoir on CX; BD is a net of the core so that benches can probe
* the diode on the extracted netlist too
Xcb B2 CX EN ENB VCC GND BD cascode_bias

.ends lna_core
