* LNA top level
* Lb, Le, Ld and LL are lumped coils of Q 15 outside the drawn cells. Le sets
* Re(Zin) to 50 ohm, and Lb tunes out the rest of the input reactance at 1.6 GHz.
* The coil model comes from each configuration's spice include, because a drawn
* cell is simulated from Magic's netlist, which holds that cell alone.
* ngspice treats a node named GND as its global ground, even as a subcircuit
* port, so every bench must tie GND to node 0 and no other ground can be used.

.param lna_lb=10n
.param lna_le=0.7n
.param lna_ld=10n
.param lna_ll=7.1n

.subckt lna RFIN RFOUT EN IREF VCC GND VDD U1 U2 U3 U4 U5 U6 U7

* input pad protection, on the pad side of Lb
Xesdin RFIN VCC GND rf_esd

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

* load coil, output match and supply decoupling
Xload C2 RFOUT VCC GND load

* output pad protection, after Cout
Xesdout RFOUT VCC GND rf_esd

.ends lna

.subckt load C2 RFOUT VCC GND

* load coil
* 7.1 nH with Cout of 28 um holds S22 under -12 dB at every corner and code
* with RFOUT on its pad, the fast corner being the worst. The load's resonance
* then sits above the band, against the input stage's falling gm, and S21
* peaks at 1.51 GHz at tt. Its 4.8 ohm loss drops about 16 mV.
Xll VCC C2 coil l={lna_ll}

* drawn output match and decoupling
Xom C2 RFOUT VCC GND output_match

.ends load
