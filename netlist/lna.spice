* LNA top level
* Lb, Le, Ld and LL are lumped coils of Q 15 outside the drawn cells. Le sets
* Re(Zin) to 50 ohm, and Lb tunes out the rest of the input reactance at 1.6 GHz.
* The coil model comes from each configuration's spice include, because a drawn
* cell is simulated from Magic's netlist, which holds that cell alone.
* ngspice treats a node named GND as its global ground, even as a subcircuit
* port, so every bench must tie GND to node 0 and no other ground can be used.

* Lb and Le are centred with rf_esd at RFIN. Le is 0.75 nH, not 0.7 nH, because
* the diodes' cost in S11 against the same circuit without them is largest at
* fast_cold in code 3 (0.54 dB at 0.7 nH against a 0.5 dB budget, 0.46 dB here).
* Lb then sets the worst S11 of slow_hot and of fast_cold about equal.
.param lna_lb=10.2n
.param lna_le=0.75n
.param lna_ld=10n
.param lna_ll=7.3n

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
* With Cout of 28 um and RFOUT on its pad and rf_esd, 7.3 nH gives a worst S22
* of -12.19 dB over the codes and corners (fast_cold, code 1) in the steps
* bench, and S21 peaks at 1.515 GHz at tt. A larger coil lowers the fast
* corner's S22 and the peak together. With Lb at 9.95 nH and Le at 0.7 nH,
* 7.4 nH gave -12.66 dB and 1.512 GHz, and 7.1 nH -11.26 dB and 1.536 GHz.
* The load's resonance sits above the band, against the input stage's falling
* gm. Its 4.9 ohm loss drops about 16 mV.
Xll VCC C2 coil l={lna_ll}

* drawn output match and decoupling
Xom C2 RFOUT VCC GND output_match

.ends load
