* The cells of bench sparam
* lna_core
.subckt lna_core IN E1 C2 EN IREF VCC GND
R1 IN C2 50
.ends lna_core
