L-band low-noise amplifier on IHP SG13G2
========================================

The amplifier is the first stage of a GPS receiver at 1.6 GHz. It is a
cascode of npn13G2 HBTs with inductive emitter degeneration and a resonant
load. Its input stage's optimum source resistance and its input resistance
both fall on 50 ohm. A cap_cmim from the input device's base to its emitter
(Cbe) moves that optimum onto 50 ohm, the emitter coil Le sets the real part
of the input impedance, and the base coil Lb tunes out the rest. At RFIN,
Lb's loss moves the whole amplifier's noise optimum above 50 ohm, so the
noise figure from a 50 ohm source lies a little above the amplifier's
minimum. The common-base stage is an array of eight equal units that steers
part of the signal current away from the load, which gives four gain states
6 dB apart. At typical and at full gain the amplifier gives 17.7 dB with a
noise figure of 1.11 dB from 6.9 mW at 2.0 V. Both RF pads carry the kit's
2 kV ESD diodes. EN low turns off the part's own currents, and its VCC pin
then draws under 0.12 uA. IREF is then shorted to GND, so the reference
current flows on until you switch its source off.

Every figure here comes from ngspice on lna_core and the output match
extracted by Magic from their layouts (capacitance only) and on rf_esd's
netlist taken from its drawing, unless it is marked as the model's. The figures of the electrical characteristics, the
gain states, the stability and the model come from `signoff run
signoff/lna.toml` on this tree. The EN-threshold, noise-contributor,
model-sweep, large-signal and jammer figures come from the generators of
`make sweeps` on the same tree, and their tables are in sweeps/. Part of
the large-signal and jammer grid did not run, as the section on them says. The corners
are those of the specification: tt (2.0 V, 27 C), slow_cold (ss, 1.9 V,
-40 C), slow_hot (ss, 1.9 V, 85 C) and fast_cold (ff, 2.1 V, -40 C), with VDD
at 1.2, 1.08, 1.08 and 1.32 V. Typical is tt, and min and max are the
extremes of the four corners. The output is loaded with 50 ohm.

Block diagram
-------------

The drawn blocks are lna_core, output_match and rf_esd, one rf_esd at each
RF pad. The four coils (Lb, Le,
the load coil LL and DUMP's feed coil Ld) are lumped models with a Q of 15
at 1.6 GHz, outside the drawn blocks. The control logic (lna_ctrl) is
outside them too.

::

    VCC ──(bond wire)──┬────────────┬─────────────┐
                       LL (Q 15)    RL            Rd + Cdec to GND   output_match: RL, Cout,
                       │            │                                Rd and Cdec (drawn)
                       C2 ──────────┴── Cout ── RFOUT ──┬── pad (150 fF)
                                                      rf_esd: diodes to VCC and GND
    ┌──────────────── lna_core ─────────────────────────────────┐
    │  cb_steer: unit 0 and units 1 to 7, each 8 x npn13G2       │
    │    unit 0 and QLk: collector C2    QDk: collector DUMP     │
    │    DUMP ◄── RD (47 ohm) ◄── VCC, CD (59 pF) to GND         │
    │    bases ◄── switches ◄── B2, BOFF ◄── cascode bias        │
    │    switches ◄── level_up x 7 ◄── U1 to U7 (VDD domain)     │
    │  Q1 (14 x Nx=10), collector on CX, Cbe from B1 to E1       │
    │  IN ── Cdc ── B1 ◄── Rfeed ◄── bias mirror (N = 35) ◄── IREF
    │                     EN ── inverter ── ENB                  │
    └──────────────────────────── E1 ───────────────────────────┘
    RFIN ──┬── pad ── Lb ── IN       E1 ── Le ── GND
           rf_esd: diodes to VCC and GND
    VCC ── Ld ── DUMP                SCLK, SDATA, SEN, RSTN ── lna_ctrl ── U1 to U7

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - Pin
     - Direction
     - Function
   * - RFIN
     - input
     - RF input from a 50 ohm source, through the bond pad (150 fF) and Lb;
       DC-blocked inside the core; ESD diodes to VCC and GND (rf_esd)
   * - RFOUT
     - output
     - RF output into 50 ohm, through the bond pad (150 fF); DC-blocked by
       Cout; ESD diodes to VCC and GND (rf_esd)
   * - EN
     - input
     - enable, active high, 0 to VCC; low turns off the part's own currents
       and shorts IREF to GND
   * - IREF
     - input
     - 100 uA reference current into the pin
   * - VCC
     - supply
     - 1.9 to 2.1 V
   * - VDD
     - supply
     - logic supply, 1.08 to 1.32 V; with VDD absent the gain returns to
       code 0
   * - SCLK, SDATA, SEN, RSTN
     - input
     - three-wire write port and reset of the control logic, 0 to VDD (see
       the control logic's guide, doc/control_logic.rst)
   * - GND
     - ground
     - substrate and the return of Le

The analog top level (netlist/lna.spice, symbol xschem/lna.sym) takes the
unit controls U1 to U7 in place of the write port, so that you can drive
them from your own logic. Uk high sends unit k to DUMP.

Operating conditions and ratings
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Parameter
     - Min
     - Max
     - Unit
     - Note
   * - Supply VCC
     - 1.9
     - 2.1
     - V
     - nothing was run above 2.1 V
   * - Logic supply VDD
     - 1.08
     - 1.32
     - V
     -
   * - Temperature
     - -40
     - 85
     - C
     -
   * - Reference current IREF
     - 100
     - 100
     - uA
     - nominal, from a source of 1 Mohm and 0.5 pF; there is no trim
   * - EN
     - 0
     - VCC
     - V
     - driven through 1 kohm in every run
   * - ESD at RFIN and RFOUT, human-body model
     -
     - 2
     - kV
     - the rating of the kit's diodevdd_2kv and diodevss_2kv cells, which no
       bench here simulates; the rail clamp from VCC to GND must come from
       the chip's pad ring
   * - RF input power per tone, two tones, codes 0 to 2
     -
     - -26.7
     - dBm
     - the largest input at which no HBT's peak VCE passes 1.6 V, at 2.1 V
       (fast_cold); above it the part is not rated
   * - RF input power, one tone, codes 0 to 2
     -
     - -20.5
     - dBm
     - the same for one tone at 1.6 GHz (tt and fast_cold; the one-tone
       sweep at slow_hot did not run)
   * - RF input power per tone, two tones, code 3
     -
     - -10.0
     - dBm
     - the same at code 3
   * - RF input power, one tone, code 3
     -
     - -3.9
     - dBm
     - the same at code 3

At DC the collector-emitter voltage of every HBT stays at or below 1.11 V at
2.1 V at every corner, 1.05 V with EN low, 1.16 V over the EN edges, 1.15 V
over a 100 ns supply ramp, 1.21 V through the gain changes 0 to 3 and 3 to
0, and 1.20 V over a dip of VCC from 2.1 V to 1.2 V for 1 us with 100 ns
edges, EN and VDD held, at codes 0 and 3 (dc, edges, powerup, gain_change
and brownout benches). The npn13G2's breakdown
warning level is 1.6 V.

Electrical characteristics
--------------------------

The figures are at code 0, the specified state. The bench of each figure is
named beside it.

.. list-table::
   :header-rows: 1
   :widths: 32 9 9 9 7 34

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source, bench, worst corner
   * - S21 at 1.6 GHz
     - 16.11
     - 17.74
     - 19.01
     - dB
     - extracted, sparam, slow_hot
   * - S11 at 1.6 GHz
     - -23.07
     - -23.07
     - -14.03
     - dB
     - extracted, sparam, slow_hot
   * - S22 at 1.6 GHz
     - -24.27
     - -20.73
     - -13.87
     - dB
     - extracted, sparam, fast_cold
   * - S12 at 1.6 GHz
     - -42.67
     - -41.95
     - -41.50
     - dB
     - extracted, sparam, slow_cold
   * - Noise figure at 1.6 GHz, 290 K
     - 0.79
     - 1.11
     - 1.52
     - dB
     - extracted, noise, slow_hot
   * - NFmin of the input stage
     - 0.31
     - 0.50
     - 0.77
     - dB
     - extracted, noise, slow_hot
   * - Ropt of the input stage
     - 43.6
     - 49.5
     - 56.8
     - ohm
     - extracted, noise
   * - Xopt of the input stage
     - 70.7
     - 77.3
     - 79.7
     - ohm
     - extracted, noise
   * - Input IP3, tones at 1.60 and 1.64 GHz
     - -7.97
     - -7.85
     - -7.62
     - dBm
     - extracted, iip3 at -30 dBm per tone, fast_cold
   * - Input IP3, model estimate
     - -10.70
     - -10.01
     - -9.16
     - dBm
     - model, model
   * - Supply current, no signal
     - 3.18
     - 3.34
     - 3.36
     - mA
     - extracted, function
   * - Supply power with IREF and VDD, no signal
     -
     - 6.87
     - 7.27
     - mW
     - extracted, dc (max at 2.1 V, fast_cold)
   * - Lowest Rollett K, 0.1 to 10 GHz
     - 5.02
     - 5.95
     -
     -
     - extracted, sparam, fast_cold
   * - Largest delta, 0.1 to 10 GHz
     -
     - 0.977
     - 0.981
     -
     - extracted, sparam, fast_cold
   * - Turn-on, EN edge to 5% of the supply current
     - 0.17
     - 0.18
     - 0.23
     - us
     - extracted, function, slow_cold
   * - VCC pin current with EN low (reference current not counted)
     - 0.029
     - 0.066
     - 0.113
     - uA
     - extracted, function, fast_cold
   * - VDD current, static, code 0
     -
     - 0.0002
     - 0.0003
     - uA
     - extracted, dc

Over 30 fixed-seed mismatch samples at tt, S21 lies between 17.50 and
18.00 dB, the noise figure between 1.10 and 1.13 dB and the supply power
between 6.54 and 7.21 mW. The input stage is the core with Le and the
output match, driven at IN, and its noise parameters come from a fit of six
.noise runs at different source impedances. The noise figure refers to the
whole amplifier from RFIN, with a noiseless 50 ohm source and 4 k 290 K R
of that source added.

.. image:: sparam.png
   :alt: S11, S21 and S22 against frequency at every corner, extracted core

S21 peaks at 1.515 GHz at tt (1.44 to 1.60 GHz over the corners), 0.11 dB
above its value at 1.6 GHz. It is 11.2 dB at 0.9 GHz and 11.9 dB at 2.4 GHz
at tt (10.5 to 13.5 dB and 9.3 to 14.5 dB over the corners), so the
amplifier gives little selectivity of its own and the receiver's filtering
must come from elsewhere. S22 is worst at fast_cold, where the load's
resonance moves up to 1.60 GHz. RFOUT's bond pad (150 fF) and its rf_esd are part of the
output match: LL (7.3 nH) and Cout (about 1.2 pF) were re-centred for them.

Stability
---------

K stays above 5.0 and delta below 1 from 0.1 to 10 GHz at every corner and
code, from the ngspice S-parameters (sparam and steps benches). The lowest
K falls near 0.6 GHz (4.4 GHz at slow_cold) and the largest delta at
0.1 GHz at every corner:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - Lowest K
     - Largest delta
   * - tt
     - 5.95
     - 0.977
   * - slow_cold
     - 5.45
     - 0.975
   * - slow_hot
     - 7.19
     - 0.969
   * - fast_cold
     - 5.02
     - 0.981

delta approaches 1 only at 0.1 GHz, where both ports reflect through their
DC blocks and the loss alone keeps it below 1. In the band it is small: the
model gives 0.025 to 0.044 at 1.6 GHz.

Pad protection
--------------

Each RF pad carries one rf_esd cell: the kit's diodevdd_2kv from the pad
to VCC and its diodevss_2kv from GND to the pad. At RFIN the cell sits on
the pad side of Lb, and at RFOUT after Cout, so that both pads stay at the
0 V that the 50 ohm ports give them and both diodes are reverse-biased.
The 2 kV cells are the smallest of the kit's rated cells. The 4 kV cells
would double both junctions, and with them the capacitance at each pad.
An ESD strike on a pad is carried to a rail by a diode, and from VCC on to
GND by the chip's rail clamp, which is part of the pad ring and not of
this IP.

The cell is drawn (layout/rf_esd.tcl) and simulated from a netlist taken
from its drawing: the diodes from the kit's KLayout LVS deck and the wiring
capacitance from Magic. The capacitance that one cell adds at its pad, at
1.6 GHz with the pad at 0 V and VCC at the corner's supply, is the row
pad_capacitance of `signoff run signoff/rf_esd.toml` (extracted):

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 8

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Unit
   * - Capacitance added at the pad, junctions and wiring (limit 80)
     - 76.9
     - 74.3
     - 79.5
     - 73.9
     - fF
   * - The same, junctions alone (schematic)
     - 52.3
     - 49.6
     - 54.8
     - 49.2
     - fF
   * - Conductance at the pad at 1.6 GHz
     - 0.94
     - 0.84
     - 1.04
     - 0.83
     - uS

The wiring adds 24.7 fF at the pad, most of it inside the kit cells' own
interleaved combs. At slow_hot the cell lies 0.5 fF inside its 80 fF limit,
so a pad metal or strap of the integrator's adds to the input's
capacitance beyond this figure.

Lb, Le and LL were re-centred with the cells in place: Lb is 10.2 nH, Le
0.75 nH and LL 7.3 nH. The cost of the protection is measured against the
same parts without rf_esd in the same run (esd_cost and esd_iip3 benches of
`signoff run signoff/lna.toml`, extracted):

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 8

   * - Cost against the same circuit without the diodes
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Unit
   * - S11 at 1.6 GHz, worst code (limit 0.5)
     - -0.95
     - -0.34
     - -0.43
     - 0.46
     - dB
   * - Noise figure at code 0 (limit 0.05 at tt)
     - -0.003
     - -0.003
     - -0.008
     - -0.000
     - dB
   * - IIP3 drop, two tones of -30 dBm (limit 0.3 at tt)
     - -0.06
     -
     -
     -
     - dB

A negative cost means that the circuit with the diodes does better, since
the amplifier is centred with them. The S11 cost is largest at fast_cold in
code 3, whose match the pad capacitance detunes most. The VCC pin current
with EN low is 0.113 uA at fast_cold (function bench), of which the
diodes' reverse leakage at 2.1 V is a few pA.

Gain states
-----------

The common-base stage steers part of Q1's current to DUMP, so S21 steps by
about 6 dB a code while the input match stays as it is. Code 0 is the
specified state and is set by reset and whenever VDD is absent. The
three-wire port, its register map and its timing are in the control logic's
guide (doc/control_logic.rst).

.. list-table::
   :header-rows: 1
   :widths: 8 16 16 16 16 28

   * - Code
     - S21 tt (dB)
     - S21 over corners (dB)
     - NF tt (dB)
     - NF over corners (dB)
     - Source
   * - 0
     - 17.73
     - 16.11 to 19.00
     - 1.11
     - 0.79 to 1.52
     - extracted, steps and noise_steps
   * - 1
     - 11.38
     - 9.90 to 12.45
     - 2.21
     - 1.66 to 2.93
     - extracted, steps and noise_steps
   * - 2
     - 5.53
     - 4.03 to 6.61
     - 4.01
     - 3.15 to 5.08
     - extracted, steps and noise_steps
   * - 3
     - -0.38
     - -1.88 to 0.72
     - 6.69
     - 5.48 to 8.10
     - extracted, steps and noise_steps

The largest step error, the magnitude of S21(code) - S21(code 0) + 6.02 dB x
code, is 0.53 dB (fast_cold), and 0.50 dB in 30 mismatch samples at tt. S11
stays at or below -13.68 dB and S22 at or below -12.19 dB in every code and
corner, K above 5.02 and delta below 0.981 from 0.1 to 10 GHz. DUMP's share
of C2's voltage lies 30.9 to 34.5 dB below code 3's own signal. A change of code settles to within 0.5 dB
in 43 ns at most, and writing a code then removing VDD returns S21 to code
0's within 0.003 dB (function, gain_change and vdd_loss benches).

The noise figure rises in the low codes, because splitting Q1's current
adds a partition noise current 2qI s(1 - s) at C2 (I is Q1's collector
current and s the share to C2), which Le does not degenerate. The
specification's noise figure binds code 0 alone.

.. image:: s21_codes.png
   :alt: S21 of every gain code against frequency, extracted core

Large-signal behaviour
----------------------

The generator sweeps/large_signal.py of `make sweeps` drives the amplifier
with two tones at 1.60 and 1.64 GHz and with one tone at 1.6 GHz, at codes 0
and 3, at tt, slow_hot and fast_cold. Each ngspice run steps the input power
up in place (sweeps/steps.sp), at -40 and -32 dBm and then in 4 dB steps to
+10 dBm, each step starting with a 3 ns ramp from the power before and read
over its last two 25 ns windows, with Gear integration at reltol=1e-4 and a
time step of at most 10 ps. The tables are
sweeps/large_signal_CORNER_codeN.txt (EN high) and
sweeps/large_signal_off_CORNER_codeN.txt (EN low), and every figure below is
interpolated between their rows. Of the 39 runs that the generator plans
with the jammer sweeps below, 23 ran on this tree. The one-tone sweeps at
slow_hot, the two-tone sweep at slow_hot code 3, the EN-low sweeps at code 3
and the EN-low two-tone sweep at fast_cold did not run, and their rows read
"not run". The steps of +4 dBm and above last 160 ns, which is short of the
bias feed's settling there, so most of those steps drift by more than the
0.5% bound (1.4% at tt, 7.5% at fast_cold code 0), and their tables mark
them unsettled. The two-tone step of +10 dBm per tone stops in ngspice in a
Q1 unit at every corner and code that reached it (+8 dBm at tt code 0),
after three attempts at code 3 and tt, so those tables hold failed rows.

.. list-table::
   :header-rows: 1
   :widths: 40 11 11 11 11 11 6

   * - Figure
     - code 0, tt
     - code 0, fast_cold
     - code 0, slow_hot
     - code 3, tt
     - code 3, fast_cold
     - Unit
   * - Input 1 dB compression point, one tone
     - -11.8
     - -11.5
     - not run
     - 0.9
     - 5.0
     - dBm
   * - Output 1 dB compression point, one tone
     - 4.9
     - 6.5
     - not run
     - -0.5
     - 4.7
     - dBm
   * - Largest input with no HBT peak VCE above 1.6 V, two tones
     - -23.2
     - -26.7
     - -19.8
     - -8.9
     - -10.0
     - dBm
   * - The same, one tone
     - -16.8
     - -20.5
     - not run
     - -2.5
     - -3.9
     - dBm
   * - Input at which QD's least VCB first falls below 0 V, two tones
     - none
     - none
     - none
     - 2.8
     - -8.9
     - dBm
   * - The same, one tone
     - none
     - none
     - not run
     - none
     - -1.9
     - dBm
   * - RFIN's diode to GND at 1 uA and 1 mA, two tones
     - 1.1, above
     - 4.1, 7.2
     - -0.3, 3.8
     - -1.8, 3.4
     - 1.3, 3.6
     - dBm
   * - RFOUT's diode to GND at 1 uA and 1 mA, two tones
     - -17.4, -12.8
     - -16.5, -12.7
     - -17.9, -12.5
     - above
     - 6.8, none
     - dBm
   * - RFIN's diode to GND at 1 uA, one tone
     - 8.2
     - 9.1
     - not run
     - 5.3
     - 8.3
     - dBm
   * - RFOUT's diode to GND at 1 uA and 1 mA, one tone
     - -10.6, -5.6
     - -10.0, -6.0
     - not run
     - none
     - none
     - dBm
   * - Highest two-tone step that converged, and its supply current
     - 4, 12.3
     - 8, 33.7
     - 8, 9.7
     - 8, 27.2
     - 10, 108.8
     - dBm, mA
   * - Q1's least base-emitter voltage over the steps that converged
     - -4.5
     - -6.3
     - -7.0
     - -6.1
     - -2.1
     - V

"none" means that the figure's threshold is not crossed within the steps
that converged, and "above" that it lies above a step that stopped. Neither
diode to VCC conducts at any corner or code: with the pads at 0 V DC they
would need the pad to swing above VCC. RFOUT's diode to GND is the first to
conduct at code 0, from about -17 dBm per tone, because the output swings
about 18 dB above the input, and it conducts from about -10 dBm at code 0
with one tone, beyond the 1.6 V rating. RFIN's diode to GND starts near
0 dBm per tone with two tones and from +5 to +9 dBm with one tone at
1.6 GHz, well above the part's ratings.

The 1.6 V ratings moved by at most 0.2 dB from the sweep before the pad
diodes (tt, code 3, two tones: -8.7 to -8.9 dBm). Q1's emitter-base
junction is driven in reverse by 4.5 to 7 V above about 0 dBm, with EN high
and with EN low alike. The kit's model has no emitter-base breakdown, so
no run here shows what the junction survives, and inputs above the ratings
are not rated.

With EN low (code 0, from -20 dBm), the input does not swing the pad twice
as far, because Q1's base-emitter junction clamps it through Cdc. RFIN's
diode to GND passes 1 uA and 1 mA at 2.8 and 5.8 dBm per tone with two
tones at tt (0.9 and 4.6 dBm at slow_hot), at 9.0 dBm with one tone at
1.6 GHz at tt (7.6 dBm at slow_hot, none at fast_cold), and at 0.8 and
3.7 dBm with one tone at 0.85 GHz at tt (-0.8 and 3.2 dBm at slow_hot,
2.3 and 4.3 dBm at fast_cold). The peak VCE of an HBT passes 1.6 V from
-10.0 dBm per tone at tt (-9.6 dBm at slow_hot), and a strong input still
draws up to about 14 mA from the supply with EN low.

Jammers
~~~~~~~

The jammer sweep of the same generator (sweeps/jammer_CORNER_codeN.txt)
holds a -30 dBm tone at 1.6 GHz and steps a jammer at 0.85 or 1.85 GHz from
-30 to +10 dBm in 5 dB steps, each step lasting 115 ns (200 ns at +10 dBm),
with the tone's gain read with steps of at most 10 ps over the last two
windows. The 1 dB figure is the jammer power at which the tone's gain
first moves by 1 dB either way from its value at -30 dBm. The rectified
bias raises the gain before it falls.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner and code
     - 0.85 GHz, 1 dB point
     - 0.85 GHz, supply at 0 and +10 dBm
     - 1.85 GHz, 1 dB point
     - 1.85 GHz, supply at 0 and +10 dBm
   * - tt, code 0
     - -9.2 dBm, falling
     - 28.5, 20.0 mA
     - -12.9 dBm, falling
     - 17.5, 16.3 mA
   * - tt, code 3
     - -6.1 dBm, rising
     - 31.0, 33.6 mA
     - -11.3 dBm, rising
     - 26.9, 37.7 mA
   * - slow_hot, code 0
     - -9.6 dBm, falling
     - 16.0, 12.7 mA
     - -9.2 dBm, falling
     - 12.4, 11.7 mA

Before it falls, the tone's gain rises by up to 0.6 dB (tt, code 0), 0.9 dB
(slow_hot, code 0) and 1.9 dB (tt, code 3). The in-band input P1dB is
-11.8 dBm at tt, so an out-of-band jammer desenses the part from about 2 to
6 dB below its own compression point. The 0.85 GHz jammer at fast_cold and
at slow_hot code 3 did not run. Every jammer run but 1.85 GHz at tt code 3
misses the 0.5% settling bound on the supply current at its top step, by
0.55 to 1.7%. RFIN's diode to GND passes 1 uA and 1 mA under the 0.85 GHz
jammer at 2.1 and 4.7 dBm at tt code 0 (2.2 and 4.9 dBm at code 3, 0.1 and
4.3 dBm at slow_hot).

.. image:: compression.png
   :alt: output power against input power for codes 0 and 3

.. image:: large_signal.png
   :alt: output power and IM3 per tone against input power per tone, code 0

.. image:: supply_current.png
   :alt: supply current against input power, code 0

The supply current rises with the input power because Q1's base-emitter
junction rectifies the signal into the resistive base feed, which raises
its mean current. A supply or a jammer budget must allow for 13 mA at tt
and 25 mA at fast_cold with two tones of 0 dBm at code 0, and for 64 mA at
code 3, fast_cold. DUMP's feed coil carries that current at code 3 without
a drop, so the QD units stay out of saturation up to code 3's rated input
at both corners. With the resistive feed of 47 ohm alone they had
saturated from -24.7 dBm per tone at fast_cold (see the design failures,
doc/failures.rst).

The resonant load swings C2 above VCC, so the instantaneous VCE of the
common-base units is far above its DC value of about 1.0 V. At code 0 it
passes 1.6 V, the npn13G2's breakdown warning level, from two tones of
-23.2 dBm per tone at tt, -26.7 dBm at fast_cold and -19.8 dBm at slow_hot,
below the compression point. The part is rated to those inputs and not above them, because no
run here shows what the HBTs survive beyond 1.6 V. The rating is
conservative for the common-base units, whose bases are held at AC ground
by their bypasses, while 1.6 V is the model's warning level near the
open-base breakdown. No peak VCB comes near the kit's vbc_max of 5.1 V, so
the peak VCE sets the rating.

At code 3 C2's swing is 18 dB smaller, and the rating rises by 14.3 dB at
tt and 16.7 dB at fast_cold. It rises by less than the step because Q1's
own swing does not step with the code. At code 3 Q1's peak VCE passes
1.6 V first at tt, and at about the same input as the common-base units'
at fast_cold. Codes 1 and 2 were not swept, so they are rated at
code 0's input. IM3 follows its 3:1 slope only up to about -26 dBm per
tone, because the bias moves with the input.

Noise contributors
------------------

At tt, the output noise power of the whole amplifier divides as below
(sweeps/noise_contributors_tt.txt, from the noise bench at codes 0 and 3,
whose totals give the bench's noise figures of 1.113 and 6.685 dB). At
code 0 the loss of the base coil dominates, so a coil of higher Q than 15
lowers the noise figure first. At code 3 the common-base units on C2
dominate, because they carry the partition noise of the split.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 38

   * - Device
     - Code 0 (%)
     - Code 3 (%)
     - Note
   * - Lb, series loss
     - 49.0
     - 3.9
     - the base coil at Q 15
   * - Q1
     - 23.0
     - 1.8
     - shot noise of Ic and Ib and thermal noise of rb and re, 14 units
   * - Rfeed
     - 13.1
     - 1.0
     - the 5 kohm base feed from the reference node
   * - Unit 0 and the QL units
     - 6.3
     - 55.4
     - the common-base units to C2, with the partition noise
   * - RL
     - 3.1
     - 15.9
     - the load resistor across LL
   * - Le, series loss
     - 1.9
     - 0.1
     -
   * - Rd and Cdec
     - 1.0
     - 5.8
     - the damped supply decoupling
   * - LL, series loss
     - 1.0
     - 5.4
     -
   * - QD units
     - 0.0
     - 5.6
     - the common-base units to DUMP
   * - Unit bases
     - 0.4
     - 3.9
     - the base switches and their bypasses
   * - DUMP's feed
     - 0.2
     - 0.9
     - RD, CD and Ld
   * - every other device
     - 1.0
     - 0.2
     - Cdc, the EN driver, the CX keeper, Cbe, the cascode and mirror bias,
       the level shifters, the bond wire, Cout and the pad diodes (0.017%
       at RFIN); none is negative

Enable and logic supply
-----------------------

EN high turns the amplifier on. Within 0.23 us of the EN edge the supply
current is within 5% of its final value, at every corner, and it overshoots
by 4.5% at most (fast_cold). EN low shorts the reference node through an HV
NMOS, which turns off the mirror and Q1, opens the cascode divider at its
top, and leaves a keeper that holds CX at VCC / 2. The VCC pin then draws
0.029 to 0.113 uA. The reference current flows on through the HV NMOS to
GND until its source is switched off, and it is not counted in that
figure.

EN is a CMOS input on the VCC domain. From a DC sweep through 1 kohm at
every corner (sweeps/en_threshold.txt), VIL is 0.885 to 0.937 V and VIH
0.899 to 0.965 V, so a 1.2 V logic driver turns the part fully on. With EN
held at 1.2 V the EN inverter draws 0.18 to 11.98 uA (4.56 uA at tt) on top
of the amplifier's current.

VDD's static current at code 0 is under 1 nA at every corner (dc). The
control logic occupies 1502 um2 of the kit's standard cells. Routed by the
kit's stock OpenROAD flow, it has 9.74 ns of setup slack and 0.14 ns of hold
slack over the kit's slow and fast corners with a 5% derate (flow bench),
and the self-checking testbench finds no failure on the routed netlist. The
port's setup and hold times are in the control logic's guide.

Behavioural model
-----------------

The model (lna_model) is fitted at each corner to block simulations of the
extracted core, its operating point and its three-port, and composed with
the coils, the pads, the pad protection and the output match by
scikit-rf. Each rf_esd enters as a series R and C to ground at its pad,
taken from a block simulation of the cell at the corner (76.9 fF and 1.57 ohm
at tt). The model bench of
`signoff run signoff/lna.toml` prints it beside the transistors:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14

   * - Figure at 1.6 GHz
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - S21, model (dB)
     - 17.94
     - 18.77
     - 16.21
     - 19.21
   * - S21, extracted (dB)
     - 17.73
     - 18.53
     - 16.11
     - 19.00
   * - Largest S21 error over codes 0 to 3 (dB)
     - 0.21
     - 0.24
     - 0.12
     - 0.24
   * - S11, model (dB)
     - -25.50
     - -18.57
     - -15.07
     - -14.44
   * - Noise figure, model (dB)
     - 1.10
     - 0.87
     - 1.49
     - 0.78
   * - Noise figure at code 3, model and extracted (dB)
     - 6.73, 6.69
     - 6.08, 6.19
     - 7.31, 8.10
     - 5.62, 5.48
   * - Ropt of the input stage, model (ohm)
     - 51.2
     - 48.9
     - 44.6
     - 59.1
   * - Noise figure with a 10 dB, 10 dB next stage, model (dB)
     - 1.56
     - 1.27
     - 2.10
     - 1.15

The model's S21 lies within 0.25 dB of the extracted transistors at every
corner and code, which the rows model_s21 and model_s21_steps hold to
0.5 dB. Its noise figure at the low codes reads up to 0.8 dB low at
slow_hot, where Q1's beta falls to about 300. The plots below come from
`make sweeps`, which evaluates the model at every corner over coil Q and
frequency (sweeps/model_CORNER.txt). Every coil of the model takes the Q of
the sweep. At 1.6 GHz and tt the model's noise figure falls from 1.38 dB
with coils of Q 10 to 0.80 dB with coils of Q 30.

.. image:: model_nf_frequency.png
   :alt: model noise figure against frequency at coil Q 15

.. image:: model_coil_q.png
   :alt: model noise figure and S21 against coil Q at 1.6 GHz

Layout
------

.. image:: layout.png
   :alt: lna_core on the left, output_match on the right and rf_esd at the bottom right

lna_core (left) is 101,415 um2 and passes the kit's DRC with zero errors
and LVS against its schematic. Q1's 14 units and the mirror's four reference units
share one column, with the reference units in rows 5, 8, 9 and 12. The
steering array stands beside it in two stacks whose units have a common
centroid. DUMP's 59 pF lies under the array. The pins IN, E1, C2, DUMP, EN,
IREF, VCC, GND, VDD and U1 to U7 are labelled on metal in the top cell.

output_match (right) is 29,664 um2 and is DRC and LVS clean too. The four
Cdec pieces of 75 um, the largest that MIM.g allows, fill the lower part,
with their bottom plates joined on Metal5 as GND and their top plates on
TopMetal1 as DEC. Rd lies across their upper edge and RL beside it, with
Cout to the right. Cout's bottom plate is C2 and its top plate RFOUT, so
that its substrate capacitance loads the tank and not the 50 ohm port. The
C2 and RFOUT straps are a few um long, and the cell adds 11.4 fF to C2 and
4.4 fF to RFOUT in Magic's extraction. The pins C2, RFOUT, VCC and GND are
labelled on metal. `signoff run signoff/output_match.toml` judges the cell
alone: the largest impedance that VCC sees through the 1 nH bond wire and
the damped decoupling, 0.1 to 10 GHz, is 7.2 to 8.4 ohm over the corners
(limit 10 ohm, supply_impedance bench), peaking near 1.0 to 1.1 GHz.

rf_esd (bottom right) is 22.5 um by 40.1 um (902 um2), from the kit's
diodevdd_2kv and diodevss_2kv cells. The pad diode is mirrored and placed
0.6 um from the other cell, so that the two PAD bars lie one on the other
and no PAD strap is drawn. VCC and GND are joined on Metal3 through via
arrays along the cells' supply bars and rings. It is DRC and LVS clean.
Magic extracts no ESD diode, so `make` writes the cell's netlist from its
drawing (layout/rf_esd_netlist.py): the diodes and their nets from the
kit's KLayout LVS deck, and Magic's 53.6 fF of wiring capacitance, of which
24.7 fF is at the pad.

Making the views
----------------

Every view is built from the sources of this tree:

.. list-table::
   :header-rows: 1
   :widths: 26 60

   * - Command
     - Writes
   * - `make`
     - the netlists in build/netlist, build/layout/lna_core.gds,
       build/layout/output_match.gds, build/layout/rf_esd.gds with
       build/layout/rf_esd_extracted.spice, and the logic's simulation in
       build/logic
   * - `make test`
     - the tests, then `signoff run` on each configuration in signoff/
       (build/signoff/NAME/spec/values.csv and table.md hold the figures)
   * - `make touchstone`
     - build/touchstone/lna_CORNER.s2p and lna_CORNER_codeN.s2p, the
       S-parameters of the amplifier at every corner and code, 0.1 to 10 GHz
   * - `make sweeps`
     - the tables in sweeps/: the model against coil Q and frequency, the
       large-signal sweeps of codes 0 and 3 at tt, slow_hot and fast_cold
       with EN high and low, the jammer sweeps, the EN thresholds and the
       noise of every code
   * - `make flow`
     - the control logic through the kit's stock OpenROAD flow, in build/flow
   * - `make plots`
     - the plots of this datasheet, from the Touchstone files and the
       sweeps' tables (doc/plots.py)
   * - `make layout-plot`
     - doc/layout.png from the built GDS
