# L-band LNA for GPS on IHP SG13G2

This IP is the low-noise amplifier of a GPS receiver at 1.6 GHz. It is a cascode of npn13G2 HBTs with inductive emitter degeneration and a resonant load, and it reaches the noise match and the power match at the same source impedance. A cap_cmim from the input device's base to its emitter (Cbe) moves the input stage's optimum source resistance onto 50 ohm. The emitter coil Le then sets the real part of the input impedance to 50 ohm, and the base coil Lb tunes out the rest at 1.6 GHz. A current mirror with a resistive base feed biases the input device from a 100 uA reference, a resistor divider with a diode-connected HBT biases the cascode base, and an LC network matches the output to 50 ohm. The supply is 1.9 to 2.1 V and the temperature -40 to 85 C.

```
 VCC ──(bond wire)──┬──────────────────────────────────────┐
                    │ output_match               damped decoupling
                    LL (coil, Q 15) ║ RL          Rd + Cdec (cap_cmim)
                    │
                    C2 ──── Cout ──── RFOUT (50 ohm)
   ┌──────────────── lna_core (drawn unit) ────────────────────┐
   │ cascode       Q2 (7 x Nx=10) ── B2 ◄── cascode_bias        │ PMOS header, R1, R2, diode QD,
   │               CX ◄── keeper (off state)                    │ 12 pF bypass, CX keeper
   │               Q1 (14 x Nx=10) ║ Cbe                        │
   │  IN ── Cdc ── B1 ◄── Rfeed ◄── bias_mirror ◄── IREF        │ 4 reference units, Rmatch, CF,
   │                              EN ── inverter ── ENB         │ EN inverter, IREF pull-down
   └──────────────────────────── E1 ───────────────────────────┘
 RFIN ── pad ── Lb (coil) ── IN                 E1 ── Le (coil) ── GND
```

## Results

Every figure below comes from `signoff run signoff/lna.toml` and `signoff run signoff/lna_core.toml` on this tree, on the schematic netlists with estimated wire loads (the core is not drawn yet, so nothing is extracted). The benches are in `benches/`, and the corners are those of the specification: tt (2.0 V, 27 C), slow_cold (ss, 1.9 V, -40 C), slow_hot (ss, 1.9 V, 85 C) and fast_cold (ff, 2.1 V, -40 C). VCE is read at 2.1 V at each corner, with EN high and with EN low.

| row | limit | tt | slow_cold | slow_hot | fast_cold | source |
|---|---|---|---|---|---|---|
| S21 at 1.6 GHz (dB) | at least 12 | 17.24 | 18.11 | 15.75 | 18.39 | schematic, sparam |
| S11 at 1.6 GHz (dB) | at most -10 | -21.29 | -21.51 | -21.00 | -11.48 | schematic, sparam |
| lowest K, 0.1 to 10 GHz | above 1 | 25.9 | 22.6 | 29.9 | 22.6 | schematic, sparam |
| largest delta, 0.1 to 10 GHz | below 1 | 0.977 | 0.976 | 0.970 | 0.981 | schematic, sparam |
| noise figure at 1.6 GHz (dB) | at most 2.5 | 1.01 | 0.79 | 1.37 | 0.72 | schematic, noise |
| noise figure, stretch (dB) | at most 1.8 at tt | 1.01 | | | | schematic, noise |
| IIP3 (dBm) | at least -16 | -8.72 | -8.52 | -8.52 | -8.54 | schematic, iip3 |
| supply power (mW) | at most 10 at tt | 6.86 | | | | schematic, dc |
| largest HBT VCE at 2.1 V (V) | at most 1.3 | 1.051 | 1.088 | 1.076 | 1.069 | schematic, dc |
| largest HBT VCE with EN low at 2.1 V (V) | at most 1.3 | 1.050 | 1.050 | 1.050 | 1.050 | schematic, dc |
| largest HBT VCE of the core at 2.1 V (V) | at most 1.3 | 1.051 | 1.087 | 1.076 | 1.069 | schematic, core_dc |
| transient gain after the EN edge (dB) | at least 12 | 17.18 | 18.05 | 15.68 | 18.33 | schematic, function |
| turn-on, EN edge to 5% (us) | at most 5 | 0.159 | 0.195 | 0.161 | 0.155 | schematic, function |
| model S21 error (dB) | at most 0.5 | not built | | | | |

The mismatch rows ran 30 fixed-seed samples at tt. S21 stayed between 17.03 and 17.43 dB, the noise figure between 1.000 and 1.018 dB, and the supply power between 6.57 and 7.12 mW (limit 10 mW).

The benches print more figures than the rows judge. These figures are from the same run, on the schematic.

| figure | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|
| Ropt of the input stage (ohm) | 49.9 | 47.8 | 43.0 | 58.9 | noise |
| Xopt of the input stage (ohm) | 78.8 | 71.7 | 73.6 | 81.4 | noise |
| NFmin of the input stage (dB) | 0.49 | 0.37 | 0.74 | 0.31 | noise |
| supply current with EN low (uA) | 0.065 | 0.028 | 0.042 | 0.112 | function |
| overshoot of the supply current at turn-on (%) | 0.011 | 0.014 | 0.000 | 0.060 | function |
| S22 at 1.6 GHz (dB) | -19.9 | | | | sparam |

Ropt is held within 10% of 50 ohm at typical, where it is 49.9 ohm. The input stage is the core with Le and the output match, driven at IN, and its noise parameters come from a fit of six .noise runs at different source impedances. Q1's collector current over the 30 mismatch samples was 3.22 mA on average, with a sigma of 0.08 mA and a largest value of 3.37 mA. The IIP3 bench was run once at slow_cold on the first cut, because the cold corners were expected to be the most at risk for linearity, and it gave -8.52 dBm, 7.5 dB above the limit.

What is not met or not built yet is listed in `signoff/pending`, which CI prints.

## Bias, enable and standby

The reference is four npn13G2 units of one emitter, diode-connected through Rmatch = 35 Rfeed, against Q1's 14 units of ten emitters, so Q1 carries 35 times the reference. Rfeed (5 kohm) feeds B1 from the reference node, and the filter capacitor on that node is the reference loop's dominant pole. A 0.15 pF capacitor across Rmatch cancels the pole at the reference's base, which would otherwise make the loop ring. Because there is no beta helper, every HBT of the bias sits at one Vbe. The mirror's base-current error, (N + 1) / beta, keeps Q1 near 3.2 mA rather than 3.5 mA, which the gain and power budgets allow. The cascode base B2 comes from an rppd divider whose lower leg ends in a diode-connected npn13G2 at Q2's current density, so CX sits near VCC / 2. B2 is bypassed by 12 pF of cap_cmim in three pieces.

EN high turns the amplifier on. EN low drives ENB high through an HV CMOS inverter on VCC. An HV NMOS then shorts the IREF pin, which turns off the reference and, through Rfeed, Q1, while an HV PMOS header opens the cascode divider at its top. With both devices off, a keeper of two identical diode-connected long HV PMOS devices, each in its own well, holds CX at VCC / 2, so Q1 and Q2 share the supply and neither sees more than 1.05 V at 2.1 V. The standby current is leakage and the keeper's tens of nA, under 0.12 uA at every corner.

Every bench drives RFIN from 50 ohm through the bond pad (150 fF of the kit's cparasitic) and loads RFOUT with 50 ohm. VCC comes through a bond wire of 1 nH and 0.1 ohm, and IREF is a 100 uA source in parallel with 1 Mohm and 0.5 pF. EN is driven through 1 kohm, with a 1 ns edge from 0 to VCC in the dc and function benches and held at VCC in the small-signal and two-tone benches. The supply power counts the reference current at VCC.

## Ports

| pin | direction | description |
|---|---|---|
| RFIN | input | 50 ohm source through the bond pad, DC-blocked inside the core |
| RFOUT | output | into 50 ohm, DC-blocked by Cout |
| EN | input | 0 to VCC, active high; low turns every current off |
| IREF | input | 100 uA reference current sunk into the pin |
| VCC | supply | 1.9 to 2.1 V |
| GND | ground | substrate and the emitter return |

## Running it

The project needs the EDA tools of this machine image on PATH (ngspice 45, xschem, and `signoff`, the project's sign-off tool) and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`.

On a fresh machine, each of these commands sets up what it needs (the netlists and a Python environment in `build/`) and runs:

```
make bench-tt   # the amplifier's benches at typical, one run each
make test       # the measurement tests, then signoff run on every configuration
```

CI runs `bash .ci/run`, which installs the system packages, prints `signoff/pending` and calls `make test`.

## Layout of the tree

| path | contents |
|---|---|
| `xschem/` | the four leaf cells (cascode, bias_mirror, cascode_bias, output_match); `cascode_sch.py` writes `cascode.sch` |
| `netlist/` | the hand-written levels above: `lna_core.spice` and `lna.spice` |
| `models/coil.spice` | the lumped coil with Q = 15 at 1.6 GHz |
| `benches/` | the ngspice decks |
| `lna_meas/` | the benches' measurement scripts (S-parameter figures, noise-parameter fit, two-tone IIP3, enable transient) |
| `signoff/` | the configurations, the copies of the locked limits and the pending list |
| `doc/` | the design review table and the design failures |
