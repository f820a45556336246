# L-band LNA for GPS on IHP SG13G2

This IP is the low-noise amplifier of a GPS receiver at 1.6 GHz. It is a cascode of npn13G2 HBTs with inductive emitter degeneration and a resonant load, and it reaches the noise match and the power match at the same source impedance. A cap_cmim from the input device's base to its emitter (Cbe) moves the input stage's optimum source resistance onto 50 ohm. The emitter coil Le then sets the real part of the input impedance to 50 ohm, and the base coil Lb tunes out the rest at 1.6 GHz. A current mirror with a resistive base feed biases the input device from a 100 uA reference, a resistor divider with a diode-connected HBT biases the cascode base, and an LC network matches the output to 50 ohm. The supply is 1.9 to 2.1 V and the temperature -40 to 85 C.

The core (lna_core) is drawn in Magic from a Tcl script. The common-base stage is now the gain-step array (cb_steer) with its level shifters, which is simulated on the schematic and not yet drawn, so the layout and the extracted figures of the Results section describe the core before it. The coils and the output match stay outside the drawn core.

```
 VCC ──(bond wire)──┬──────────────────────────────────────┐
                    │ output_match               damped decoupling
                    LL (coil, Q 15) ║ RL          Rd + Cdec (cap_cmim)
                    │
                    C2 ──── Cout ──── RFOUT (50 ohm)
   ┌──────────────── lna_core (drawn unit) ────────────────────┐
   │ cb_steer      8 units ── B2, BOFF ◄── cascode_bias         │ PMOS header, R1, R2A + R2B,
   │  DUMP ◄── RD + CD    ▲ SL, SD ◄── level_up ◄── U1..U7, VDD │ diode QD, 12 pF bypass
   │               CX ◄── keeper and RH + CH (edge reservoir)   │
   │ cascode       Q1 (14 x Nx=10) ║ Cbe                        │
   │  IN ── Cdc ── B1 ◄── Rfeed ◄── bias_mirror ◄── IREF        │ 4 reference units, Rmatch, CL,
   │                              EN ── inverter ── ENB         │ CF + CF2, EN inverter, IREF pull-down
   └──────────────────────────── E1 ───────────────────────────┘
 RFIN ── pad ── Lb (coil) ── IN                 E1 ── Le (coil) ── GND
```

## Results

Every figure in this section comes from `signoff run signoff/lna.toml` and `signoff run signoff/lna_core.toml` on this tree, with lna_core extracted by Magic from build/layout/lna_core.gds (capacitance only, as the kit's extraction gives it) and output_match simulated from its schematic. signoff's tables call these rows "met on the schematic" because output_match is not drawn, while the run folders' cells.spice shows the core "extracted by Magic". The benches are in `benches/`, and the corners are those of the specification: tt (2.0 V, 27 C), slow_cold (ss, 1.9 V, -40 C), slow_hot (ss, 1.9 V, 85 C) and fast_cold (ff, 2.1 V, -40 C). VCE is read at 2.1 V at each corner, with EN high and with EN low.

| row | limit | tt | slow_cold | slow_hot | fast_cold | source |
|---|---|---|---|---|---|---|
| S21 at 1.6 GHz (dB) | at least 12 | 17.37 | 18.24 | 15.75 | 18.65 | extracted, sparam |
| S11 at 1.6 GHz (dB) | at most -10 | -32.85 | -21.28 | -15.20 | -15.00 | extracted, sparam |
| lowest K, 0.1 to 10 GHz | above 1 | 19.7 | 16.6 | 19.1 | 19.6 | extracted, sparam |
| largest delta, 0.1 to 10 GHz | below 1 | 0.977 | 0.975 | 0.969 | 0.981 | extracted, sparam |
| noise figure at 1.6 GHz (dB) | at most 2.5 | 1.09 | 0.86 | 1.48 | 0.77 | extracted, noise |
| noise figure, stretch (dB) | at most 1.8 at tt | 1.09 | | | | extracted, noise |
| IIP3 (dBm) | at least -16 | -9.08 | -8.98 | -8.77 | -9.10 | extracted, iip3 |
| supply power (mW) | at most 10 at tt | 6.89 | | | | extracted, dc |
| largest HBT VCE at 2.1 V (V) | at most 1.3 | 1.051 | 1.088 | 1.076 | 1.069 | extracted, dc |
| largest HBT VCE with EN low at 2.1 V (V) | at most 1.3 | 1.050 | 1.050 | 1.050 | 1.050 | extracted, dc |
| largest HBT VCE over the EN edges at 2.1 V (V) | at most 1.3 | 1.168 | 1.171 | 1.167 | 1.165 | extracted, edges |
| largest HBT VCE of the core at 2.1 V (V) | at most 1.3 | 1.051 | 1.088 | 1.076 | 1.069 | extracted, core_dc |
| transient gain after the EN edge (dB) | at least 12 | 17.30 | 18.18 | 15.67 | 18.59 | extracted, function |
| turn-on, EN edge to 5% (us) | at most 5 | 0.147 | 0.186 | 0.151 | 0.136 | extracted, function |
| reference loop step overshoot (%) | at most 25 | 0 | 0 | 0 | 20.2 | extracted, reference_step |
| farthest N+ point from a substrate tie (um) | at most 20 | 2.10 | | | | layout, layout_rules |
| spaces below the wide-metal rules | 0 | 0 | | | | layout, layout_rules |
| model S21 error (dB) | at most 0.5 | 0.004 | 0.057 | 0.052 | 0.029 | model against extracted, model |
| model S11 at 1.6 GHz (dB) | at most -10 | -26.84 | -18.68 | -15.43 | -13.74 | model, model |

The rows of the reference loop, the EN edges, the disabled state, the model's S11 and the two layout rules are the project's own. The mismatch rows ran 30 fixed-seed samples at tt on the extracted core. S21 stayed between 17.10 and 17.82 dB, the noise figure between 1.067 and 1.101 dB, and the supply power between 6.47 and 7.19 mW (limit 10 mW). Q1's collector current over the same samples was 3.21 mA on average, with a sigma of 0.10 mA and a largest value of 3.40 mA.

The benches print more figures than the rows judge. These come from the same run, on the extracted core.

| figure | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|
| Ropt of the input stage (ohm) | 49.0 | 47.7 | 43.0 | 56.7 | noise |
| Xopt of the input stage (ohm) | 78.4 | 71.7 | 73.6 | 80.9 | noise |
| NFmin of the input stage (dB) | 0.49 | 0.37 | 0.74 | 0.31 | noise |
| S22 at 1.6 GHz (dB) | -19.5 | -16.7 | -16.5 | -15.5 | sparam |
| frequency of the lowest K (GHz) | 10 | 10 | 10 | 0.62 | sparam |
| frequency of the largest delta (GHz) | 0.1 | 0.1 | 0.1 | 0.1 | sparam |
| supply current with EN low (uA) | 0.065 | 0.028 | 0.042 | 0.112 | function |
| overshoot of the supply current at turn-on (%) | 0.09 | 0.01 | 0.00 | 0.55 | function |

Ropt is held within 10% of 50 ohm at typical, where it is 49.0 ohm. The input stage is the core with Le and the output match, driven at IN, and its noise parameters come from a fit of six .noise runs at different source impedances. delta peaks at 0.1 GHz, where both ports reflect through their DC blocks.

The crossings of the specification's ranges (slow and cold at the high supply, fast and hot at the low supply, and the passives against the transistors) are run outside CI by `make crossings` on the extracted core. Every binding row is met there, and doc/crossings.rst, which that target writes, holds the figures.

`signoff/pending`, which CI prints, is empty: every row is met, and `signoff run` and `signoff run --release` end in SIGNOFF PASS on both configurations. Three faults are planted by signoff in copies of the project, in four entries. The divider header driven from EN instead of ENB, in schematic and layout alike, is caught by S21 (-54.5 to -58.6 dB). Cbe left out of the cascode, in schematic and layout alike, is caught by S11 on the transistors (-8.43 dB at fast_cold) and by the model's S11 (-8.29 dB at fast_cold). A reference unit drawn with its emitter open is caught by LVS.

## Behavioural model

The package `lna_model/` is the amplifier's behavioural model, on numpy, scipy and scikit-rf. Q1 and Q2 (the steering array at code 0) are hybrid-pi devices (gm, r_pi, C_pi, C_mu, rb and re) with the shot noise of Ic and Ib and the thermal noise of rb and re. gm and r_pi come from the core's operating point, and the capacitances and resistances are fitted to the core's simulated three-port (IN, C2 and E1, 0.4 to 4.2 GHz) at the same corner. The core's kit passives on B1 and B2 and every element of the output match are read from the cells' netlist and valued by a one-device simulation at the corner. Each coil is its inductance with a series loss for a given Q at 1.6 GHz, and the pad is its capacitance. scikit-rf cascades the pad with Lb, the core with Le, and the output match into the two-port, and gives its S-parameters, K, delta and noise parameters. The cascaded noise figure follows Friis, with a next stage of 10 dB noise figure and 10 dB gain unless the bench is given others.

The model bench (`bin/venv-python -m lna_model.bench`, the command bench `model` of signoff/lna.toml) runs the block simulations and the whole amplifier's S-parameters in one ngspice deck on the netlist that signoff gives it, which holds the extracted core, fits the model and prints its figures beside the transistors' S21. The model's S21 lies within 0.06 dB of the transistors' at every corner, and its fit error is 0.6 to 0.9% rms. It also estimates IIP3 from the cubic term of Q1's exponential, -10.6 dBm at tt against -9.08 dBm from the two-tone transient, because it leaves out the second-order products that mix back through the bias feed. `make sweeps` runs the model against coil Q (10 to 30) and frequency (1.1 to 2.1 GHz) at every corner and writes `sweeps/model_CORNER.txt`.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the part's characteristics over the corners, its large-signal behaviour and its noise contributors, with the source and run of each figure.

## Layout

![lna_core layout](doc/lna_core_layout.png)

layout/lna_core.tcl draws the core in Magic. Every device cell comes from the kit's KLayout PCells (layout/devices.py, one PCell at a time) and is read into Magic with `gds readonly true`, except the HV MOS devices, which come from Magic's own generator. layout/bias.tcl draws the bias section as a cell of its own, and every strap is painted at explicit coordinates. The core passes the kit's DRC with zero errors and matches its schematic in LVS. Its area is 68,936 um2 and its extracted wiring is 750 fF.

Q1's 14 units and the four reference units stand in one column of 18 rows in one orientation. The reference units sit in rows 5, 8, 9 and 12, symmetric about the middle of the column, so a linear gradient or the column's own heating moves the reference as much as Q1. No dummies are drawn. The reference units are interior rows, and Q1's two end rows hold 2 of its 14 units, so an edge effect on them moves the mirror ratio by a seventh of that effect. The bases are joined on a metal2 bus on the left, the collectors on the CX bus on the right, and the emitters on a metal3 and metal4 strap over the column, which leaves the column at its middle on metal5 to the E1 pin, so the path to Le is short, wide and symmetric. Cbe sits beside Q1 with its bottom plate on that strap and its top plate on B1. Q2's seven units stand beside the CX bus, centred on the column, with RH and CH on CX to their right. A substrate ring surrounds the HBTs, with a strip between Q1 and Q2 and a tie in each reference row.

layout/rules.py measures two of the kit's rules again on the built GDS, with KLayout's Python module. The farthest N+ point outside a well lies 2.10 um from a substrate tie (LU.b allows 20 um), and no space beside a wide line is below the wide-metal rules. The smallest spaces beside wide lines are 0.80 um on Metal1, 0.60 um on Metal2, 0.80 um on Metal3 and 1.80 um on Metal5 beside lines wider than 10 um. There is no TopMetal2 in the core.

## Bias, enable and standby

The reference is four npn13G2 units of one emitter, diode-connected through Rmatch = 35 Rfeed, against Q1's 14 units of ten emitters, so Q1 carries 35 times the reference. Rfeed (5 kohm) feeds B1 from the reference node, and the filter capacitors on that node (CF of 9.6 pF and CF2 of 1.6 pF) are the reference loop's dominant pole. They also hold Q1 off on a fast supply ramp until the bases of the common-base units are up. A 0.1 pF capacitor across Rmatch (CL) cancels most of the pole at the reference's base. On the extracted core a 5% step of the reference current overshoots the reference node by 20% at fast_cold and not at all at the other corners. Because there is no beta helper, every HBT of the bias sits at one Vbe. The mirror's base-current error, (N + 1) / beta, keeps Q1 near 3.25 mA rather than 3.5 mA, which the gain and power budgets allow. The cascode base B2 comes from an rppd divider whose lower leg ends in a diode-connected npn13G2 at Q2's current density, so CX sits near VCC / 2. B2 is bypassed by 12 pF of cap_cmim in three pieces.

EN high turns the amplifier on. EN low drives ENB high through an HV CMOS inverter on VCC. An HV NMOS then shorts the IREF pin, which turns off the reference and, through Rfeed, Q1, while an HV PMOS header opens the cascode divider at its top. With both devices off, a keeper of two identical diode-connected long HV PMOS devices, each in its own well, holds CX at VCC / 2, so Q1 and Q2 share the supply and neither sees more than 1.05 V at 2.1 V. The standby current is leakage and the keeper's tens of nA, under 0.12 uA at every corner.

B2 rises within about 30 ns of the EN edge, while Q1 needs about 100 ns to turn on. Q2's base-emitter capacitance would carry CX up with B2 and overstress Q1. A reservoir of about 2.5 kohm (RH) in series with 3.0 pF takes that charge, and it carries no DC current. The 3.0 pF is split into 1.35 pF to GND (CHL) and 1.65 pF to VCC (CHU). On an EN edge VCC stands still and both halves hold CX. On a supply ramp they divide VCC, so CX follows about VCC / 2 while B2 and Q1 are still off and Q2 does not take the whole supply. CHU is the larger half by about the rest of CX's capacitance to ground. The largest VCE of any HBT over a rising and a falling EN edge is 1.17 V at 2.1 V.

Every bench drives RFIN from 50 ohm through the bond pad (150 fF of the kit's cparasitic) and loads RFOUT with 50 ohm. VCC comes through a bond wire of 1 nH and 0.1 ohm, and IREF is a 100 uA source in parallel with 1 Mohm and 0.5 pF. EN is driven through 1 kohm, with a 1 ns edge from 0 to VCC in the dc, function and edges benches and held at VCC in the small-signal, two-tone and reference-step benches. VDD comes from its source through 1 ohm, and U1 to U7 are held low through 1 kohm each (a logic output's resistance) except in the gain-step benches. The supply power counts the reference current at VCC and the current of VDD.

## Gain step

The common-base stage is an array of eight equal units (cb_steer), each of eight npn13G2 instances of one emitter at about 51 uA each. Unit 0 always conducts to C2. Each of units 1 to 7 is a pair, QLk with its collector on C2 and QDk with its collector on DUMP, and all emitters share CX. Q1, its bias, Cbe and the input match do not change, so only the share of Q1's signal current that reaches the load changes with the code. DUMP is fed from VCC through 47 ohm of rppd and decoupled to GND by 59 pF of cap_cmim in seven pieces, so the dumped RF current does not return through the decoupling that LL shares.

Every base of the array has its own 0.49 pF bypass and two HV PMOS switches, one to B2 and one to BOFF. BOFF is a tap on the divider 0.3 V below B2, which leaves an off unit's current far below 0.1% of an on unit's without reverse-biasing its base. Unit 0 has the same network with its switch to B2 held on. Each control Uk passes through its own level shifter (level_up), whose two outputs SLk and SDk drive the four switches of pair k, so QLk and QDk are never on together. A level shifter draws no static current except its weak pull (about 1 uA while Uk is high), which returns it to code 0 whenever VDD is absent.

| code | U1 | U2, U3 | U4 to U7 | units to C2 | step (dB) |
|---|---|---|---|---|---|
| 0 | low | low | low | 8 | 0 |
| 1 | low | low | high | 4 | -6.02 |
| 2 | low | high | high | 2 | -12.04 |
| 3 | high | high | high | 1 | -18.06 |

The figures below come from the steps and noise_steps benches on the schematic (`--schematic`), without the layout, whose redrawing is pending. The step error is the largest |S21(code) - S21(code 0) + 6.02 dB x code| over codes 1 to 3, S11 is the worst over the codes at 1.6 GHz, and K and delta are the worst over the codes from 0.1 to 10 GHz. The isolation is how far DUMP's share of C2's voltage at code 3 lies below C2's own signal, from the transfer of a test current into DUMP.

| figure | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| S21 at code 0 (dB) | | 17.29 | 18.05 | 15.76 | 18.45 |
| S21 at code 1 (dB) | | 10.96 | 11.69 | 9.57 | 11.89 |
| S21 at code 2 (dB) | | 5.12 | 5.90 | 3.72 | 6.08 |
| S21 at code 3 (dB) | | -0.76 | 0.06 | -2.18 | 0.24 |
| largest step error (dB) | at most 1 | 0.32 | 0.34 | 0.17 | 0.54 |
| worst S11 over the codes (dB) | at most -10 | -18.39 | -16.80 | -19.57 | -10.23 |
| lowest K over the codes | above 1 | 9.31 | 8.72 | 10.72 | 8.26 |
| largest delta over the codes | below 1 | 0.976 | 0.975 | 0.969 | 0.981 |
| DUMP isolation at code 3 (dB) | at least 30 | 33.5 | 34.8 | 35.5 | 31.2 |
| noise figure at code 0 (dB) | | 1.07 | 0.85 | 1.44 | 0.77 |
| noise figure at code 1 (dB) | | 2.10 | 1.86 | 2.74 | 1.62 |
| noise figure at code 2 (dB) | | 3.84 | 3.51 | 4.82 | 3.10 |
| noise figure at code 3 (dB) | | 6.52 | 5.97 | 7.84 | 5.45 |

Thirty fixed-seed mismatch samples at tt keep the largest step error between 0.14 and 0.56 dB, with a sigma of 0.31 dB on S21 at code 3. The noise figure rises in the low codes because splitting Q1's current adds partition noise at C2, which Le does not degenerate. The rows of the specification hold at code 0, and the noise figures of the other codes are printed without a row. On the schematic at fast_cold, S11 at code 0 is -11.7 dB and the worst over the codes is -10.2 dB, because the schematic lacks the wiring between B1 and E1 that the extracted core adds to Cbe.

## Ports

| pin | direction | description |
|---|---|---|
| RFIN | input | 50 ohm source through the bond pad, DC-blocked inside the core |
| RFOUT | output | into 50 ohm, DC-blocked by Cout |
| EN | input | 0 to VCC, active high; low turns every current off |
| IREF | input | 100 uA reference current sunk into the pin |
| VCC | supply | 1.9 to 2.1 V |
| VDD | supply | logic supply, 1.08 to 1.32 V |
| U1 to U7 | input | unit controls from VDD's domain; Uk high sends unit k to DUMP |
| GND | ground | substrate and the emitter return |

lna_core's pins (IN, E1, C2, EN, IREF, VCC and GND) are labelled on metal in its top cell.

## Gain-step control

The control logic (rtl/lna_ctrl.sv) takes 8-bit frames on a three-wire write port (SCLK, SDATA, SEN) and drives the unit controls U1 to U7 of the gain step. Reset gives code 0, the specified state. [doc/control_logic.rst](doc/control_logic.rst) gives the frame, the codes and the port's timing. The bench `logic` runs its Icarus testbench and reset test, and the function bench runs it inside ngspice through d_cosim, writing code 3 and then code 0 under the tone.

## Running it

The project needs the EDA tools of this machine image on PATH (ngspice 45, Icarus Verilog 13, xschem, Magic, KLayout with its Python module at `$PYTHON_EXE`, and `signoff`, the project's sign-off tool) and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

On a fresh machine, each of these commands sets up what it needs (the netlists, the layout and a Python environment in `build/`) and runs:

```
make            # the netlists, build/layout/lna_core.gds, build/logic/lna_ctrl.vvp and the Python environment
make bench-tt   # the amplifier's benches at typical, one run each
make test       # the measurement and layout-rule tests, then signoff run on every configuration
make crossings  # the crossing runs outside CI, which rewrite doc/crossings.rst
make sweeps     # the records too long for CI, which rewrite the tables in sweeps/
make touchstone # build/touchstone/lna_CORNER.s2p from the extracted core at every corner
make plots      # the datasheet's plots in doc/, from the Touchstone files and the sweeps' tables
make layout-plot  # the layout picture above, from the built GDS
```

After `make`, `signoff run signoff/lna.toml` and `signoff sim` work from any shell in the project root. The benches' scripts and the model bench run through `bin/venv-python`, which starts the Python of `build/venv` and stops with a message that names `make` when that environment has not been built.

CI runs `bash .ci/run`, which installs the system packages, prints `signoff/pending` and calls `make test`. The GDS is built, never committed.

## Layout of the tree

| path | contents |
|---|---|
| `xschem/` | the six leaf cells (cascode, cb_steer, bias_mirror, cascode_bias, level_up, output_match) |
| `netlist/` | the hand-written levels above: `lna_core.spice` and `lna.spice` |
| `models/coil.spice` | the lumped coil with Q = 15 at 1.6 GHz |
| `layout/` | the device cells (`devices.py`), the Magic scripts of the core (`lna_core.tcl`) and its bias section (`bias.tcl`), the rule script (`rules.py`) and the layout picture (`plot.py`) |
| `benches/` | the ngspice decks, and the generator of the function bench's write-port sources (`write_port.py`) |
| `rtl/` | the gain-step control logic (`lna_ctrl.sv`) |
| `tb/` | its Icarus testbenches, the model of the steering array and the runner of the bench `logic` (`run_logic.sh`) |
| `lna_meas/` | the benches' measurement scripts (S-parameter figures, noise-parameter fit, two-tone IIP3, enable transient, large-signal sweeps, Touchstone files) |
| `lna_model/` | the behavioural model and its command bench |
| `sweeps/` | the configuration, decks and generators of the records too long for CI, with the tables that they write |
| `signoff/` | the configurations, the copies of the locked limits and the pending list |
| `crossings/` | the crossings configuration, run outside CI, and the script that writes doc/crossings.rst |
| `bin/venv-python` | the project's Python, which the configurations' scripts run on |
| `tests/` | the tests of the measurement code and the rule script, their cases, and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet with its plots and their generator (`plots.py`), the control logic's guide, the design review table, the design failures, the crossings and the layout picture |
