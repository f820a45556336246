* LNA top level
* Lb, Le and Ld are lumped coils of Q 15 outside the drawn core. Le sets Re(Zin)
* to 50 ohm, and Lb tunes out the rest of the input reactance at 1.6 GHz.
* ngspice treats a node named GND as its global ground, even as a subcircuit
* port, so every bench must tie GND to node 0 and no other ground can be used.

.param lna_lb=10n
.param lna_le=0.7n
.param lna_ld=10n

.subckt lna RFIN RFOUT EN IREF VCC GND VDD U1 U2 U3 U4 U5 U6 U7

* base coil
Xlb RFIN IN coil l={lna_lb}

* drawn core
Xcore IN E1 C2 DUMP EN IREF VCC GND VDD U1 U2 U3 U4 U5 U6 U7 lna_core

* emitter degeneration
Xle E1 GND coil l={lna_le}

* DUMP's DC feed
* Q1's mean current rises to about 15 mA under a strong input, and the core's
* 47 ohm feed alone would drop it and saturate the dumping units. The coil
* carries the DC, and the core's feed in parallel damps it against DUMP's
* decoupling (a 210 MHz resonance).
Xld VCC DUMP coil l={lna_ld}

* load, output match and supply decoupling
Xom C2 RFOUT VCC GND output_match

.ends lna
