# L-band LNA for GPS on IHP SG13G2

This IP is the low-noise amplifier of a GPS receiver at 1.6 GHz, with a programmable gain step. It is a cascode of npn13G2 HBTs with inductive emitter degeneration and a resonant load. Its input stage's optimum source resistance and its input resistance both fall on 50 ohm. A cap_cmim from the input device's base to its emitter (Cbe) moves that optimum onto 50 ohm. The emitter coil Le then sets the real part of the input impedance to 50 ohm, and the base coil Lb tunes out the rest at 1.6 GHz. At RFIN, Lb's loss moves the whole amplifier's noise optimum above 50 ohm, so the noise figure from a 50 ohm source lies a little above the amplifier's minimum. A current mirror with a resistive base feed biases the input device from a 100 uA reference, a resistor divider with a diode-connected HBT biases the cascode base, and an LC network matches the output to 50 ohm. The supply is 1.9 to 2.1 V and the temperature -40 to 85 C.

The common-base stage is an array of eight equal units that steers part of Q1's signal current away from the load, so S21 steps by 6 dB a code while the input match and the input stage's noise stay as they are. A control logic with a three-wire write port sets the code, and reset or a missing logic supply gives code 0, the specified state. The core (lna_core), the output match (output_match) and the pad protection (rf_esd, one at each RF pad) are drawn in Magic, each from a Tcl script, and every figure below comes from their extracted netlists. The four coils (Lb, Le, the load coil LL and DUMP's feed coil Ld) are lumped models outside the drawn blocks, and the control logic is outside them too. RFIN and RFOUT each reach the outside through a bond pad, and each pad carries the kit's 2 kV ESD diodes to VCC and to GND.

```
 VCC ──(bond wire)──┬───────────────────────────────────────────┐
                    │         output_match (drawn)    damped decoupling
                    LL (coil, Q 15) ║ RL               Rd + Cdec (cap_cmim)
                    │                                   load = LL + output_match
                    C2 ──── Cout ──── RFOUT ──┬── pad (150 fF) ── 50 ohm
                                               rf_esd (drawn): diodevdd_2kv to VCC, diodevss_2kv to GND
   ┌──────────────── lna_core (drawn unit) ─────────────────────────┐
   │ cb_steer   unit 0 + units 1..7 (QLk to C2, QDk to DUMP) on CX   │
   │            DUMP ◄── RD (47 ohm) + CD (59 pF) ◄── VCC            │
   │            bases ◄── switches ◄── B2, BOFF ◄── cascode_bias     │ header, R1, R2A + R2B, diode,
   │                         ▲ SLk, SDk                              │ 12 pF bypass to VCC, keeper, RH + CHL/CHU
   │            level_up x 7 ◄── U1..U7, VDD                         │
   │ cascode    Q1 (14 x Nx=10) ║ Cbe                                │
   │  IN ── Cdc ── B1 ◄── Rfeed ◄── bias_mirror ◄── IREF             │ 4 reference units, Rmatch, CL,
   │                              EN ── inverter ── ENB              │ CF + CFB + CF2, EN inverter
   └──────────────────────────── E1 ────────────────────────────────┘
 RFIN ──┬── pad ── Lb (coil) ── IN           E1 ── Le (coil) ── GND
        rf_esd (drawn): diodevdd_2kv to VCC, diodevss_2kv to GND
 VCC ── Ld (coil) ── DUMP
 SCLK, SDATA, SEN, RSTN ── lna_ctrl (logic on VDD) ── U1..U7
```

## Gain states

Every figure in this table is from the extracted blocks at typical (tt, 2.0 V, 27 C). S21 comes from the steps bench of `signoff run signoff/lna.toml` on this tree, and the noise figures from the noise_steps bench of the same run. S21 is at 1.6 GHz, and the noise figure is referred to 290 K. Code 0 is the state that the specification's rows bind.

| code | units to C2 | S21 (dB) | noise figure (dB) | source |
|---|---|---|---|---|
| 0 | 8 | 17.73 | 1.11 | extracted, steps and noise_steps |
| 1 | 4 | 11.38 | 2.21 | extracted, steps and noise_steps |
| 2 | 2 | 5.53 | 4.01 | extracted, steps and noise_steps |
| 3 | 1 | -0.38 | 6.69 | extracted, steps and noise_steps |

S11 at 1.6 GHz is -23.07 dB at code 0 and no worse at any other code at tt (extracted, steps). Over the corners the worst S11 of any code is -14.02 dB at slow_hot (code 0) and -13.68 dB at fast_cold, where it rises from -16.89 dB at code 0 to -13.68 dB at code 3. S22 is at most -18.1 dB in every code at tt and at most -12.19 dB over every code and corner (fast_cold, code 1).

Only the share of Q1's collector current that reaches C2 changes with the code. The noise figure rises in the low codes, because splitting Q1's current adds partition noise at C2, which Le does not degenerate. The project's stretch row nf_code3 prints code 3 against the specification's 2.5 dB, which binds code 0 alone. It is unmet (5.48 to 8.10 dB over the corners) and gates nothing.

## Results

Every figure in this section comes from `signoff run signoff/lna.toml` in CI's run (`bash .ci/run`) on a clean clone of this tree, unless its row names `signoff run signoff/lna_core.toml`, `signoff run signoff/output_match.toml` or `signoff run signoff/rf_esd.toml`, which ran in the same CI run. An earlier run of the same configuration, before the sparam bench's nodes were tied to ground through 1e11 ohm (see doc/failures.rst), gave the same figures within 0.01 dB. lna_core and output_match are both extracted by Magic from build/layout/lna_core.gds and build/layout/output_match.gds (capacitance only, as the kit's extraction gives it), and the run folders' cells.spice shows each block "extracted by Magic". rf_esd is simulated from build/layout/rf_esd_extracted.spice, the netlist that layout/rf_esd_netlist.py takes from its drawing, which cells.spice shows as "extracted by the project". signoff's tables call the rows' netlist "configured". The benches are in `benches/`, and the corners are those of the specification: tt (2.0 V, 27 C), slow_cold (ss, 1.9 V, -40 C), slow_hot (ss, 1.9 V, 85 C) and fast_cold (ff, 2.1 V, -40 C), with VDD at 1.2, 1.08, 1.08 and 1.32 V. VCE is read at 2.1 V at each corner. Every row but the step rows and the supply dip is taken at code 0.

| row | limit | tt | slow_cold | slow_hot | fast_cold | source |
|---|---|---|---|---|---|---|
| S21 at 1.6 GHz (dB) | at least 12 | 17.74 | 18.54 | 16.11 | 19.01 | extracted, sparam |
| S11 at 1.6 GHz (dB) | at most -10 | -23.07 | -17.72 | -14.03 | -16.86 | extracted, sparam |
| lowest K, 0.1 to 10 GHz | above 1 | 5.95 | 5.45 | 7.19 | 5.02 | extracted, sparam |
| largest delta, 0.1 to 10 GHz | below 1 | 0.977 | 0.975 | 0.969 | 0.981 | extracted, sparam |
| noise figure at 1.6 GHz (dB) | at most 2.5 | 1.11 | 0.89 | 1.52 | 0.79 | extracted, noise |
| noise figure, stretch (dB) | at most 1.8 at tt | 1.11 | | | | extracted, noise |
| IIP3 (dBm) | at least -16 | -7.85 | -7.63 | -7.62 | -7.97 | extracted, iip3 |
| supply power with VDD (mW) | at most 10 at tt | 6.87 | | | | extracted, dc |
| largest HBT VCE at 2.1 V (V) | at most 1.3 | 1.053 | 1.112 | 1.060 | 1.090 | extracted, dc |
| largest HBT VCE with EN low at 2.1 V (V) | at most 1.3 | 1.050 | 1.050 | 1.051 | 1.050 | extracted, dc |
| largest HBT VCE over the EN edges at 2.1 V (V) | at most 1.3 | 1.150 | 1.151 | 1.131 | 1.158 | extracted, edges |
| largest HBT VCE over a 100 ns supply ramp to 2.1 V (V) | at most 1.3 | 1.132 | 1.137 | 1.151 | 1.101 | extracted, powerup |
| largest HBT VCE over a dip of VCC from 2.1 to 1.2 V, codes 0 and 3 (V) | at most 1.3 | 1.134 | 1.202 | 1.145 | 1.151 | extracted, brownout |
| largest HBT VCE of the core at 2.1 V (V) | at most 1.3 | 1.053 | 1.112 | 1.060 | 1.090 | extracted, core_dc of lna_core.toml |
| transient gain after the EN edge and two writes (dB) | at least 12 | 17.68 | 18.48 | 16.05 | 18.95 | extracted, function |
| turn-on, EN edge to 5% (us) | at most 5 | 0.18 | 0.23 | 0.20 | 0.17 | extracted, function |
| reference loop step overshoot (%) | at most 25 | 0 | 0 | 0 | 18.8 | extracted, reference_step |
| largest step error (dB) | at most 1 | 0.33 | 0.37 | 0.20 | 0.53 | extracted, steps |
| worst S11 over the codes (dB) | at most -10 | -23.07 | -17.72 | -14.02 | -13.68 | extracted, steps |
| worst S22 over the codes (dB) | at most -10 | -18.10 | -20.30 | -19.18 | -12.19 | extracted, steps |
| lowest K over the codes | above 1 | 5.95 | 5.46 | 7.19 | 5.02 | extracted, steps |
| largest delta over the codes | below 1 | 0.977 | 0.975 | 0.969 | 0.981 | extracted, steps |
| largest HBT VCE through codes 0 to 3 to 0 at 2.1 V (V) | at most 1.3 | 1.149 | 1.206 | 1.132 | 1.191 | extracted, gain_change |
| S21 after VDD is removed, from code 0 (dB) | at most 1 | 0.0011 | 0.0011 | 0.0028 | 0.0012 | extracted, vdd_loss |
| logic testbench failures | 0 | 0 | | | | RTL, logic |
| logic outputs unknown after reset | 0 | 0 | | | | RTL, logic |
| routed logic, worst setup and hold slack (ns) | at least 0 | 9.74, 0.14 | | | | routed, flow |
| routed logic, violations after detailed routing | 0 | 0 | | | | routed, flow |
| logic testbench failures on the routed netlist | 0 | 0 | | | | gates, flow |
| Ropt of the input stage (ohm) | 45 to 55 at tt | 49.46 | | | | extracted, noise |
| frequency of S21's peak (GHz) | 1.5 to 1.7 at tt | 1.515 | | | | extracted, sparam |
| largest \|Z\| that VCC sees, 0.1 to 10 GHz (ohm) | at most 10 | 7.67 | 7.17 | 7.18 | 8.37 | extracted output match, supply_impedance of output_match.toml |
| farthest N+ point from a substrate tie (um) | at most 20 | 2.10 | | | | layout, layout_rules of lna_core.toml |
| spaces below the wide-metal rules | 0 | 0 | | | | layout, layout_rules of lna_core.toml |
| model S21 error (dB) | at most 0.5 | 0.21 | 0.24 | 0.10 | 0.21 | model against extracted, model |
| model S11 at 1.6 GHz (dB) | at most -10 | -25.50 | -18.57 | -15.07 | -14.44 | model, model |
| model S21 error over the codes (dB) | at most 0.5 | 0.21 | 0.24 | 0.12 | 0.24 | model against extracted, model |
| S11 cost of the pad diodes, worst code (dB) | at most 0.5 | -0.95 | -0.34 | -0.43 | 0.46 | extracted, esd_cost |
| noise figure cost of the pad diodes (dB) | at most 0.05 at tt | -0.003 | | | | extracted, esd_cost |
| IIP3 cost of the pad diodes (dB) | at most 0.3 at tt | -0.06 | | | | extracted, esd_iip3 |
| capacitance that one rf_esd adds at its pad (fF) | at most 80 | 76.9 | 74.3 | 79.5 | 73.9 | extracted rf_esd, esd_capacitance of rf_esd.toml |

The rows of the reference loop, the EN edges, the supply ramp, the supply dip, the disabled state, the gain step, S22, the VDD loss, the supply impedance, the model's S11, the pad diodes' costs and capacitance and the two layout rules are the project's own. Each cost row compares the amplifier with the same parts without rf_esd, placed beside it in the same deck, and a negative cost means that the circuit with the diodes does better, since it is centred with them. The mismatch rows ran 30 fixed-seed samples at tt on the extracted blocks. S21 stayed between 17.50 and 18.01 dB, the noise figure between 1.102 and 1.126 dB, the supply power between 6.54 and 7.21 mW (limit 10 mW), and the largest step error between 0.16 and 0.50 dB (limit 1 dB).

The benches print more figures than the rows judge. These come from the same run of signoff/lna.toml, on the extracted blocks.

| figure | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|
| Ropt of the input stage (ohm) | 49.5 | 48.2 | 43.6 | 56.8 | noise |
| Xopt of the input stage (ohm) | 77.3 | 70.7 | 72.6 | 79.7 | noise |
| NFmin of the input stage (dB) | 0.50 | 0.38 | 0.77 | 0.31 | noise |
| S22 at 1.6 GHz, code 0 (dB) | -20.7 | -24.3 | -22.4 | -13.9 | sparam |
| frequency of S21's peak (GHz) | 1.51 | 1.45 | 1.44 | 1.60 | sparam |
| S21 at 0.9 and 2.4 GHz (dB) | 11.2, 11.9 | 13.5, 12.6 | 10.5, 9.3 | 11.9, 14.5 | sparam |
| frequency of the lowest K (GHz) | 0.62 | 4.4 | 0.65 | 0.60 | sparam |
| S21 at codes 1, 2 and 3 (dB) | 11.38, 5.53, -0.38 | 12.14, 6.34, 0.48 | 9.90, 4.03, -1.88 | 12.45, 6.61, 0.72 | steps |
| DUMP's share of C2 below code 3's signal (dB) | 32.9 | 34.2 | 34.5 | 30.9 | steps |
| largest HBT VCE over the supply dip at code 0 and at code 3 (V) | 1.134, 1.133 | 1.202, 1.201 | 1.145, 1.145 | 1.151, 1.149 | brownout |
| Q1's least VCE through the code changes at 1.9 V (V) | 0.81 | 0.76 | 0.82 | 0.78 | gain_change |
| settling after a code change, to 0.5 dB (ns) | 28 | 32 | 35 | 23 | gain_change |
| gain at code 3 in the whole circuit (dB) | -0.45 | 0.41 | -1.96 | 0.67 | function |
| settling after SEN, code 3 and code 0 (ns) | 31, 30 | 36, 33 | 39, 43 | 25, 21 | function |
| VDD's static current at code 0 (uA) | 0.0002 | 0.0000 | 0.0001 | 0.0003 | dc |
| VCC pin current with EN low, reference current not counted (uA) | 0.066 | 0.029 | 0.043 | 0.113 | function |
| overshoot of the supply current at turn-on (%) | 1.6 | 0.9 | 0.2 | 4.5 | function |

Ropt is held within 10% of 50 ohm at typical, where it is 49.5 ohm. delta peaks at 0.1 GHz, where both ports reflect through their DC blocks. The gain change is read at 2.1 V, and the level shifters flip at slow_cold there with VDD at 1.08 V. The noise match is held by the row ropt (Ropt within 10% of 50 ohm at tt).

The output match was re-centred three times. On the band (finding J of "Review of the drawn core"), LL went to 7.3 nH, RL to 374 ohm and Cout to 1.10 pF. Then RFOUT became a bond pad of 150 fF and the output match was drawn (finding S3 of "Review of the pad plan"): with the pad and the extracted output match in place of its wire estimates, LL went to 7.1 nH and Cout to 28 um square (about 1.2 pF), while RL stays 374 ohm. With rf_esd at both pads, LL is 7.3 nH again, Le 0.75 nH and Lb 10.2 nH (finding S2). S21 peaks at 1.515 GHz at tt, held between 1.5 and 1.7 GHz by the project's row band_centre. S22 over the four codes is at most -12.19 dB, at code 1 at fast_cold (code 0 gives -13.87 dB there), which meets the row s22 (-10 dB) and its aim of -12 dB. A grid of LL showed that the fast corner's S22 and the band's centre still pull apart, because the fast corner's lighter tank resonates higher: 7.1, 7.3, 7.4 and 7.5 nH give -11.26, -12.18, -12.66 and -13.14 dB at fast_cold with the peak at 1.536, 1.520, 1.512 and 1.505 GHz at tt (with Lb at 9.95 nH and Le at 0.7 nH), so 7.3 nH keeps 15 MHz of the band's margin and 0.19 dB of the aim's.

The crossings of the specification's ranges (slow and cold at the high supply, fast and hot at the low supply, and the passives against the transistors) are run outside CI by `make crossings` on the extracted blocks, with VDD at 1.08 V, where the level shifters are weakest. Every row of the crossings, the gain-step, supply-dip and supply-impedance rows included, is met there on this tree with rf_esd at both pads, and doc/crossings.rst, which that target writes, holds the figures. The target ran on a clean clone of this tree in 9 min 32 s of wall time and 23 min of CPU, three runs at a time.

`signoff run signoff/lna_core.toml`, `signoff run signoff/output_match.toml` and `signoff run signoff/rf_esd.toml` end in SIGNOFF PASS, and so do their `--release` runs on this tree. Every row of `signoff run signoff/lna.toml` is met, the logic's flow rows and the pad diodes' cost rows included, but it ends in SIGNOFF OPEN on one item alone, the fault entry cbe_missing_s11, which is a listed miss in `signoff/pending`, printed by CI with the parts not built yet. Cbe left out of the cascode, in schematic and layout alike, is still not caught by S11 after the re-centring for the pad diodes: it gives -10.11 dB at fast_cold, inside the -10 dB row. It is caught by the project's row ropt (Ropt 72.9 ohm at tt) and by the model's S11 (-8.87 dB at fast_cold), and the row s11_steps would see it too (-7.91 dB at fast_cold in code 3), but no fault entry is aimed at that row. `signoff run --release signoff/lna.toml` was run on this tree: it met 42 of 42 rows and caught 5 of 6 faults, and ended in SIGNOFF FAIL on the faults check alone, because the release bars allow no open item and the listed miss cbe_missing_s11 is one. The divider header driven from EN instead of ENB, in schematic and layout alike, is caught by S21, which collapses to -48 to -55 dB. Unit 4's level shifter with its outputs swapped, in schematic and layout alike, is caught by the step error. The decoder giving code 2 the units of code 1 is caught by the logic testbench. A reference unit drawn with its emitter open is caught by LVS of lna_core, Cout's top plate left off RFOUT by LVS of output_match, and rf_esd's pad diode drawn with its pad and supply terminals swapped by LVS of rf_esd.

## Gain step

The common-base stage (cb_steer) is eight equal units, each of eight npn13G2 instances of one emitter at about 51 uA each. Unit 0 always conducts to C2. Each of units 1 to 7 is a pair, QLk with its collector on C2 and QDk with its collector on DUMP, and every emitter sits on CX. Q1, its bias, Cbe and the input match do not change with the code. DUMP is decoupled to GND by 59 pF of cap_cmim in seven pieces, so the dumped RF current does not return through the decoupling that LL shares. Its DC comes from VCC through a 10 nH coil outside the core (Ld, Q 15), because Q1's mean current rises to about 15 mA under a strong input and a resistive feed would drop it and saturate the QD units. 47 ohm of rppd in the core lie in parallel with Ld. They set DUMP's RF isolation and damp Ld against the decoupling near 210 MHz. In the large-signal sweep of `make sweeps` (sweeps/large_signal_CORNER_code3.txt) the QD units' collector-base junction stays reverse-biased up to +2.8 dBm per tone at tt and -8.9 dBm at fast_cold, above code 3's rated input of -8.9 and -10.0 dBm, where the 47 ohm feed alone let it go forward from -24.7 dBm at fast_cold.

Every base of the array has its own 0.49 pF bypass and two HV PMOS switches, one to B2 and one to BOFF. BOFF sits 0.3 V below B2, which leaves an off unit's current far below 0.1% of an on unit's without reverse-biasing its base. Unit 0 has the same network with its switch to B2 held on. Each control Uk passes through its own level shifter (level_up), whose two outputs SLk and SDk drive the four switches of pair k, so QLk and QDk are never on together. A level shifter draws no static current except its weak pull (about 1 uA while Uk is high), which returns it to code 0 whenever VDD is absent.

| code | U1 | U2, U3 | U4 to U7 | units to C2 | step (dB) |
|---|---|---|---|---|---|
| 0 | low | low | low | 8 | 0 |
| 1 | low | low | high | 4 | -6.02 |
| 2 | low | high | high | 2 | -12.04 |
| 3 | high | high | high | 1 | -18.06 |

The step error is the largest |S21(code) - S21(code 0) + 6.02 dB x code| over codes 1 to 3. Thirty fixed-seed mismatch samples hold it within 0.49 dB, because every unit is eight instances and the kit gives every instance a 10% area sigma whatever its size.

## Control port

The control logic (rtl/lna_ctrl.sv) takes 8-bit frames on a three-wire write port and drives U1 to U7. SDATA is sampled on SCLK's rising edge while SEN is low, at up to 26 MHz, MSB first. The register takes a frame on SEN's rising edge only when exactly 8 bits came and the address is the gain register's. Any other frame leaves it as it was. RSTN low gives code 0.

| bits | field | value |
|---|---|---|
| 7:4 | address | 0x1, the gain register |
| 3:2 | reserved | ignored, write 0 |
| 1:0 | code | gain code, 0 to 3 |

A write of code 3 is the byte 0x13, and a write of code 0 is 0x10. [doc/control_logic.rst](doc/control_logic.rst) gives the port's timing. The bench `logic` runs its Icarus testbench around a model of the steering array and its reset test, and the function bench runs it inside ngspice through d_cosim, writing code 3 and then code 0 under the tone.

## Behavioural model

The package `lna_model/` is the amplifier's behavioural model, on numpy, scipy and scikit-rf. Q1 and Q2 (the whole steering array) are hybrid-pi devices (gm, r_pi, C_pi, C_mu, rb and re) with the shot noise of Ic and Ib and the thermal noise of rb and re. gm and r_pi come from the core's operating point, and the capacitances and resistances are fitted to the core's simulated three-port (IN, C2 and E1, 0.4 to 4.2 GHz) at the same corner. The core's kit passives on B1 and B2 and every element of the output match are read from the cells' netlist and valued by a one-device simulation at the corner. Each coil is its inductance with a series loss for a given Q at 1.6 GHz, and each pad is its capacitance. Each rf_esd is a series R and C to ground at its pad, taken from a block simulation of the cell at the corner's bias (76.9 fF and 1.57 ohm at tt). scikit-rf cascades the pad and its rf_esd with Lb, the core with Le, and the output match into the two-port, and gives its S-parameters, K, delta and noise parameters. The cascaded noise figure follows Friis, with a next stage of 10 dB noise figure and 10 dB gain unless the bench is given others.

The model takes the gain code. Code n sends a share s = 2^-n of the common-base stage's signal current to C2 and the rest to DUMP, which the model holds at AC ground. Because each unit's shot noise is its own while Q1 holds their sum, the split adds a partition noise current of 2qI s(1 - s) between C2 and DUMP, with I the collector current of Q1, and Le does not degenerate it ("Review of the gain-step plan", finding P5). The units' own base resistances add s(1 - s) times the collector noise that Q2's rb and re give with its emitter held. C2's voltage reaches the bases of the units on C2 but not those on DUMP, so it steers a current s(1 - s) gm2 k v(C2) from C2 to DUMP. The base coupling k is fitted to the core's three-port at code 1 with every other element held. Each of these terms is zero at s = 1, so code 0 gives exactly the model of a single common-base device. DUMP's residual coupling to C2 is left out. The steps bench puts it 30.5 to 34.1 dB below code 3's signal, and the model's S21 at code 3 lies within 0.26 dB of the transistors' without it.

The model bench (`bin/venv-python -m lna_model.bench`, the command bench `model` of signoff/lna.toml) works on the netlist that signoff gives it, which holds the extracted core. It runs three ngspice decks. The block deck holds the core's operating point and three-port at code 0 and the whole amplifier's S-parameters. The steered deck holds the core's three-port at code 1. The code deck runs the whole amplifier from a noiseless 50 ohm source into a noiseless 50 ohm load at every code, with S21 and S11 from one AC point and the noise figure from .noise, as noise_steps does. That deck runs on the Sparse solver, because KLU breaks .noise, and the bench fails if its log names another solver. The bench fits the model and prints its figures beside the transistors'. A run at tt took 24 to 27 s on one thread (two runs), against 16 s when the model covered code 0 alone.

These figures come from the model bench of `signoff run signoff/lna.toml` on this tree, the model against the transistors of the extracted blocks. S21 is at 1.6 GHz, and the noise figure is referred to 290 K.

| figure | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| largest S21 error over codes 0 to 3 (dB), row model_s21_steps, at most 0.5 | 0.21 | 0.24 | 0.12 | 0.24 |
| S21 at code 1, model and transistors (dB) | 11.47, 11.38 | 12.22, 12.14 | 9.89, 9.90 | 12.52, 12.45 |
| S21 at code 2, model and transistors (dB) | 5.63, 5.53 | 6.43, 6.34 | 4.07, 4.03 | 6.73, 6.61 |
| S21 at code 3, model and transistors (dB) | -0.20, -0.38 | 0.65, 0.48 | -1.77, -1.88 | 0.96, 0.72 |
| noise figure at code 0, model and transistors (dB) | 1.10, 1.11 | 0.87, 0.89 | 1.49, 1.52 | 0.78, 0.79 |
| noise figure at code 1, model and transistors (dB) | 2.26, 2.21 | 1.95, 1.97 | 2.59, 2.93 | 1.74, 1.66 |
| noise figure at code 2, model and transistors (dB) | 4.09, 4.01 | 3.64, 3.69 | 4.46, 5.08 | 3.30, 3.15 |
| noise figure at code 3, model and transistors (dB) | 6.73, 6.69 | 6.08, 6.19 | 7.31, 8.10 | 5.62, 5.48 |
| base coupling k | 0.0198 | 0.0193 | 0.0211 | 0.0198 |
| fit error at code 0 and at code 1 (% rms) | 0.59, 0.67 | 0.57, 0.65 | 0.71, 0.72 | 0.56, 0.71 |

The largest S21 error is code 0's at tt and slow_cold, and code 3's at slow_hot and fast_cold. Without the pad protection the same fitted model gives S11 of -23.62, -17.86, -14.20 and -14.90 dB at the four corners. Without the base coupling the model's S21 at code 1 was 0.56 dB above the transistors' at tt, and without the base resistances' noise its noise figure at code 3 was 0.77 dB below. The model's noise figure still reads 0.3 to 0.8 dB low at codes 1 to 3 at slow_hot, where Q1's beta falls to about 300. With Cbe left out (the fault cbe_missing, run in a scratch copy of the tree), the model's S11 at fast_cold is -8.87 dB, so the row model_s11 still catches it.

The model also estimates IIP3 from the cubic term of Q1's exponential, -10.0 dBm at tt against -7.8 dBm from the two-tone transient, because it leaves out the second-order products that mix back through the bias feed. `make sweeps` runs the model against coil Q (10 to 30) and frequency (1.1 to 2.1 GHz) at every corner and writes `sweeps/model_CORNER.txt`, which were written on this tree.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the part's characteristics over the corners and its gain states, its large-signal behaviour at codes 0 and 3 and its noise contributors, with the source and run of each figure.

## Layout

![lna_core, output_match and rf_esd layout](doc/layout.png)

layout/lna_core.tcl draws the core in Magic. Every device cell comes from the kit's KLayout PCells (layout/devices.py, one PCell at a time) and is read into Magic with `gds readonly true`, except the MOS devices, which come from Magic's own generator. layout/bias.tcl draws the bias section, layout/steer.tcl the steering array and layout/control.tcl the unit controls, each as a cell of its own, and every strap is painted at explicit coordinates. The core passes the kit's DRC with zero errors and matches its schematic in LVS. Its area is 101,415 um2, against 68,936 um2 before the gain step, and its extracted wiring is 3,584 fF.

Q1's 14 units and the four reference units stand in one column of 18 rows in one orientation, with the reference units in rows 5, 8, 9 and 12, symmetric about the middle of the column. The emitters leave the column at its middle on metal5 to the E1 pin. The steering array stands beside the column on the CX bus in two stacks of 15 rows, each row the four instances of half a unit, all in one orientation. The right stack holds the units of the left stack in reverse order, so every unit has its centroid in the middle of the array in both directions and a linear gradient moves every unit alike. The C2 and DUMP buses and one base track a unit run between the stacks. The unit controls stand to the right of the array, one cell a unit.

Most of the area is capacitance, and the core was compacted by placing it over the devices. The 15 base bypasses and the CX reservoir lie over the steering array, and the B2 bypass over the unit controls. DUMP's 59 pF (39,375 um2 of cap_cmim) lies under the array and over the straps that join the bias section to it, and the reference filter and the input DC block stand at the left edge.

layout/output_match.tcl draws the output match beside the core (on the right of the picture), from the same PCells: RL and Rd as rppd, Cout as one cap_cmim 28 um square with its bottom plate on C2 and its top plate on RFOUT, and the supply decoupling as four Cdec pieces of 75 um, the largest that MIM.g allows, with their bottom plates joined on Metal5 to GND. The C2 and RFOUT straps are a few um long, and the cell adds 11.4 fF to C2 and 4.4 fF to RFOUT in Magic's extraction. Its pins C2, RFOUT, VCC and GND are labelled on metal. It is 29,664 um2, passes DRC with zero errors and matches its schematic in LVS (`signoff run signoff/output_match.toml`), and LL stays a lumped coil outside it, in the top level's subcircuit `load`.

layout/rf_esd.tcl draws the pad protection (bottom right of the picture) from the kit's own diodevdd_2kv and diodevss_2kv cells, read from sg13g2_pr.gds. The pad diode is mirrored and placed 0.6 um from the other cell, so that the two cells' PAD bars lie one on the other and no PAD strap adds capacitance. VCC and GND join each cell's supply bar and the other cell's ring on Metal3, through via arrays along the whole bars. The cell is 22.5 um by 40.1 um (902 um2), passes DRC with zero errors and matches its schematic in LVS. Magic extracts no ESD diode (the kit's Magic notes), so layout/rf_esd_netlist.py writes the cell's netlist from its drawing: the diodes and their nets from the kit's KLayout LVS deck run on the GDS, and every wiring capacitor of Magic's extraction of the same cell (53.6 fF, of which 24.7 fF is at the pad and the rest between VCC and GND). signoff simulates that netlist wherever rf_esd is placed, and matches it against the schematic. The pad's own metal and its connection to the bond pad are the integrator's, and no row counts them.

layout/rules.py measures two of the kit's rules again on the built GDS, with KLayout's Python module. The farthest N+ point outside a well lies 2.10 um from a substrate tie (LU.b allows 20 um), and no space beside a wide line is below the wide-metal rules. There is no TopMetal2 in the core.

## Pad protection

Each RF pad carries one rf_esd cell, the kit's diodevdd_2kv from the pad to VCC and its diodevss_2kv from GND to the pad. At RFIN it sits on the pad side of Lb and at RFOUT after Cout, so both pads stay at the 0 V of the 50 ohm ports and both junctions are reverse-biased. The rating is the kit cells' 2 kV HBM, which no bench here simulates, and the rail clamp that carries a strike from VCC to GND must come from the chip's pad ring. One cell adds 73.9 to 79.5 fF at its pad over the corners (row pad_capacitance of `signoff run signoff/rf_esd.toml`, limit 80 fF), of which the junctions are 49.2 to 54.8 fF and the wiring inside the kit cells' combs the rest. Lb (10.2 nH), Le (0.75 nH) and LL (7.3 nH) are centred with the cells in place. Against the same parts without rf_esd in the same deck, the diodes cost at most 0.46 dB of S11 (fast_cold, code 3), -0.003 dB of noise figure and -0.06 dB of IIP3 at tt, and the VCC pin current with EN low stays at 0.113 uA at fast_cold. Neither diode to VCC conducts in any sweep. RFOUT's diode to GND is the first to conduct, from about -17 dBm per tone with two tones at code 0, which lies above the part's rated -23.2 dBm at tt, and RFIN's from about 0 dBm per tone. The datasheet gives the onsets, and the gain of a -30 dBm tone under jammers at 0.85 and 1.85 GHz, whose 1 dB points lie at -9.2 and -12.9 dBm at tt and code 0.

## Bias, enable and standby

The reference is four npn13G2 units of one emitter, diode-connected through Rmatch = 35 Rfeed, against Q1's 14 units of ten emitters, so Q1 carries 35 times the reference. Rfeed (5 kohm) feeds B1 from the reference node, and the filter capacitors on that node (CF of 9.6 pF and CF2 of 1.6 pF) are the reference loop's dominant pole. They also hold Q1 off on a fast supply ramp until the bases of the common-base units are up. A 0.1 pF capacitor across Rmatch (CL) cancels most of the pole at the reference's base. On the extracted core a 5% step of the reference current overshoots the reference node by 19% at fast_cold and not at all at the other corners. Because there is no beta helper, every HBT of the bias sits at one Vbe. The mirror's base-current error, (N + 1) / beta, keeps Q1 near 3.25 mA rather than 3.5 mA, which the gain and power budgets allow. The cascode base B2 comes from an rppd divider whose lower leg ends in a diode-connected npn13G2 at the common-base units' current density, so CX sits near VCC / 2. B2 is bypassed by 12 pF of cap_cmim in six pieces, with their bottom plates on VCC rather than GND. B2's DC level follows VCC with a slope of about 0.8, so a bypass to VCC carries B2 with a fast step of VCC and the divider makes up only the rest. With the bypass on GND, a dip of VCC from 2.1 to 1.2 V and back left B2 behind while C2 rose with VCC, and the common-base units reached 1.46 V on the recovery at slow_cold ("Review of the gain-step mode", finding Q). With the bypass on VCC the largest VCE over that dip is 1.20 V, at slow_cold (brownout bench, the project's row vce_brownout). BOFF, a tap on the lower leg of the divider 0.3 V below B2, is the off level of the steering array's bases.

EN high turns the amplifier on. EN low drives ENB high through an HV CMOS inverter on VCC. An HV NMOS then shorts the IREF pin to GND, which turns off the reference units and, through Rfeed, Q1, while an HV PMOS header opens the cascode divider at its top. With both devices off, a keeper of two identical diode-connected long HV PMOS devices, each in its own well, holds CX at VCC / 2, so Q1 and the common-base units share the supply and none sees more than 1.05 V at 2.1 V. The part's own currents are then off: the VCC pin draws leakage and the keeper's tens of nA, under 0.12 uA at every corner. The reference current is not among them: it flows on into IREF and through the HV NMOS to GND until its source is switched off.

B2 rises within about 30 ns of the EN edge, while Q1 needs about 100 ns to turn on. The base-emitter capacitance of the common-base units would carry CX up with B2 and overstress Q1. A reservoir of about 2.5 kohm (RH) in series with 3.0 pF takes that charge, and it carries no DC current. The 3.0 pF is split into 1.35 pF to GND (CHL) and 1.65 pF to VCC (CHU). On an EN edge VCC stands still and both halves hold CX. On a supply ramp they divide VCC, so CX follows about VCC / 2 while B2 and Q1 are still off and the common-base units do not take the whole supply. CHU is the larger half by about the rest of CX's capacitance to ground. The largest VCE of any HBT over a rising and a falling EN edge is 1.16 V at 2.1 V, and over a 100 ns supply ramp to 2.1 V with EN tied to the supply it is 1.15 V.

Every bench drives RFIN from 50 ohm through the bond pad (150 fF of the kit's cparasitic) and loads RFOUT with 50 ohm behind a bond pad of the same 150 fF. VCC comes through a bond wire of 1 nH and 0.1 ohm, and IREF is a 100 uA source in parallel with 1 Mohm and 0.5 pF. EN is driven through 1 kohm, with a 1 ns edge from 0 to VCC in the dc, function and edges benches and held at VCC in the small-signal, two-tone and reference-step benches. VDD comes from its source through 1 ohm, and U1 to U7 are held low through 1 kohm each (a logic output's resistance) except in the gain-step benches. The supply power counts the reference current at VCC and the current of VDD.

## Ports

| pin | direction | description |
|---|---|---|
| RFIN | input | 50 ohm source through the bond pad, DC-blocked inside the core; ESD diodes to VCC and GND |
| RFOUT | output | into 50 ohm through the bond pad, DC-blocked by Cout; ESD diodes to VCC and GND |
| EN | input | 0 to VCC, active high; low turns off the part's own currents and shorts IREF to GND |
| IREF | input | 100 uA reference current sunk into the pin |
| VCC | supply | 1.9 to 2.1 V |
| VDD | supply | logic supply, 1.08 to 1.32 V; when it is absent the gain step returns to code 0 |
| SCLK | input | write clock of the control port, at most 26 MHz, 0 to VDD |
| SDATA | input | frame data, MSB first, 0 to VDD |
| SEN | input | frame enable, active low; the frame is taken on its rising edge |
| RSTN | input | asynchronous reset of the control logic, active low; gives code 0 |
| GND | ground | substrate and the emitter return |

The analog top level (netlist/lna.spice) has the pins RFIN, RFOUT, EN, IREF, VCC, GND, VDD and U1 to U7, and the control logic drives U1 to U7 from VDD's domain (Uk high sends unit k to DUMP). lna_core's pins (IN, E1, C2, DUMP, EN, IREF, VCC, GND, VDD and U1 to U7) are labelled on metal in its top cell.

## Running it

The project needs the EDA tools of this machine image on PATH (ngspice 45, Icarus Verilog 13, xschem, Magic, KLayout with its Python module at `$PYTHON_EXE`, and `signoff`, the project's sign-off tool) and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

On a fresh machine, each of these commands sets up what it needs (the netlists, the layout and a Python environment in `build/`) and runs:

```
make            # the netlists, build/layout/lna_core.gds, output_match.gds, rf_esd.gds and rf_esd's netlist from its drawing, build/logic/lna_ctrl.vvp and the Python environment
make bench-tt   # the amplifier's benches at typical, one run each
make test       # the measurement and layout-rule tests, then signoff run on every configuration
make crossings  # the crossing runs outside CI, which rewrite doc/crossings.rst
make sweeps     # the records too long for CI, which rewrite the tables in sweeps/
make touchstone # build/touchstone/lna_CORNER.s2p from the extracted core at every corner
make plots      # the datasheet's plots in doc/, from the Touchstone files and the sweeps' tables
make layout-plot  # the layout picture above, from the built GDS
```

`make sweeps` runs its generators one after another, PARALLEL runs at a time (2 unless you set it). The tables now in sweeps/ were written on this tree, by each generator called on its own. The large-signal generator steps the input power up within one ngspice run a signal, and plans 39 runs over the large-signal, EN-low and jammer tables. At three runs at a time on 8 cores, beside CI and other runs, 23 of them finished in 2 h 54 min of wall time and about 8.1 h of CPU, one was stopped unfinished and 15 were not started, and their rows read "not run" (the open item sweeps_not_run). A run takes 0.3 to 0.8 h of CPU, because strong drive pulls ngspice's step down to 2 to 3 ps. The two-tone step of +10 dBm per tone stops in ngspice at every corner and code that reached it, so the target exits with an error and its tables record the failed rows (the open item large_signal_twotone_10dbm).

After `make`, `signoff run signoff/lna.toml` and `signoff sim` work from any shell in the project root. The benches' scripts and the model bench run through `bin/venv-python`, which starts the Python of `build/venv` and stops with a message that names `make` when that environment has not been built.

CI runs `bash .ci/run`, which installs the system packages, prints `signoff/pending` and calls `make test`. On a clean clone of this tree but its last commit, which changed this paragraph and signoff/pending alone, with 8 cores and an empty HOME, it took 20 min 1 s of wall time and 108 min of CPU (106.2 min user and 2.1 min system). A clean clone of the commit before, which differs from it in the README alone, took 17 min 41 s and 97 min of CPU (95.0 min user and 1.9 min system). Two earlier clean-clone runs of the same circuits, benches and configurations, whose code differs only in the sweep generators that CI reaches through pytest alone, took 16 min 40 s and 83 min of CPU, and 22 min 24 s and 85 min with the sweeps of `make sweeps` running three simulations at a time beside them. The last two runs lie above the aim of at most 90 min of CPU (open item ci_cpu_time); why the same work took 83 to 108 min was not traced. Of the configuration signoff/lna.toml, the function bench takes about 21 min of CPU over its four corners, the noise bench about 13 min with its 30 mismatch samples, the iip3 and dc benches about 6 min each and the pad diodes' cost benches under 3 min (times read from the run folders of an earlier sign-off run). doc/failures.rst records the three trials on the function bench. The OpenROAD flow bench runs once, at tt, because its rows name that corner alone: the flow times its own slow and fast corners, and no analog corner changes it. `signoff sim -j 1 signoff/lna.toml flow` took 48 s of wall time. The GDS is built, never committed.

## Layout of the tree

| path | contents |
|---|---|
| `xschem/` | the seven leaf cells (cascode, cb_steer, bias_mirror, cascode_bias, level_up, output_match, rf_esd) |
| `netlist/` | the hand-written levels above: `lna_core.spice` and `lna.spice` (with `load`, the load coil and the output match) |
| `models/coil.spice` | the lumped coil with Q = 15 at 1.6 GHz |
| `layout/` | the device cells (`devices.py`), the Magic scripts of the core (`lna_core.tcl`), its bias section (`bias.tcl`), its steering array (`steer.tcl`) and its unit controls (`control.tcl`), the Magic scripts of the output match (`output_match.tcl`) and the pad protection (`rf_esd.tcl`), the generator of the pad protection's netlist from its drawing (`rf_esd_netlist.py`), the rule script (`rules.py`) and the layout picture (`plot.py`) |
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
