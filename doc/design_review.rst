Design review
=============

The plan of the amplifier was reviewed before design by reviewers who had
only the specification and the plan. They worked concrete cases through it by
hand from the kit's model cards, and no circuit was simulated at that stage.
A second review of the plan added two cases (R1 and R2 below), and a review
of the first circuit, which ran CI and benches of its own on the schematic
netlists, added cases A to H. Every case is kept here with the fix that the
design carries and the run that covers it. A run named here is a signoff
bench of signoff/lna.toml or signoff/lna_core.toml on the core extracted from
its layout, unless it says otherwise. The results are in the README's table
of results.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - 1
     - high
     - A beta helper in the mirror puts the reference at two Vbe, so its VCE
       is 1.4 to 1.7 V over the corners, above the 1.3 V row.
     - No beta helper. The reference is diode-connected through
       Rmatch = N Rfeed and sits at one Vbe. Its base-current error,
       (N + 1) / beta, is a few percent and is budgeted.
     - dc at 2.1 V at every corner (vce_ref_v, vce_max_v), core_dc
   * - 2
     - high
     - With EN low and the pull-down on a helper's emitter, IREF drives the
       helper's base, which sources beta IREF from VCC, so the off state draws
       the full current.
     - EN low shorts the reference node (the IREF pin) to ground through an
       HV NMOS, which turns off the reference and, through Rfeed, Q1.
     - function before the EN edge (off_current_ua, a goal of at most 1 uA);
       dc with EN low
   * - 3
     - medium
     - Cbe sits across the outer base and emitter, outside rb and re, so it
       shifts only Bopt. The first-order sizing overestimated it, and Xopt
       near 100 ohm whatever the device size puts vbe / vs near 1, so IIP3 at
       the cold corners is the row most at risk.
     - Cbe, Le and Lb were chosen from simulation (the noise bench's
       ropt_ohm, xopt_ohm and nfmin_db), and the iip3 bench was run at
       slow_cold on the first cut.
     - noise at tt; iip3 at slow_cold
   * - 4
     - medium
     - One reference instance against four Q1 instances spreads the mirror
       ratio by about 12%, because every npn13G2 instance has a 10% area
       sigma whatever its emitter count, so the power row fails in mismatch.
     - Four reference units of Nx=1 against 14 units of Nx=10 for Q1, about
       6% sigma on the ratio. The power budget holds at +3 sigma.
     - dc with 30 samples (power_mw, ic_core_ma)
   * - 5
     - medium
     - Turn-on read from the supply current with the tone on never settles,
       because the tone's current through LL and the bond wire is wider
       than the 5% band.
     - Turn-on is read with no RF. The tone starts 5 us after the edge.
     - function at tt (turn_on_us)
   * - 6
     - medium
     - The helper loop had a phase margin of 2 to 15 degrees, and K and delta
       cannot see a bias loop.
     - The helper is gone. The diode-connected reference is a local loop with
       its dominant pole on the reference node's filter capacitors (CF and
       CF2). Its settling is shown by a 5% step of the reference current and
       at turn-on, on the extracted core.
     - reference_step at every corner (reference_overshoot_pct, the project's
       row reference_loop, at most 25%); function at every corner
       (turn_on_us, overshoot_pct)
   * - 7
     - medium
     - The planned circuit fault (Cbe left out) moves Zin far off 50 ohm but
       leaves NF almost unchanged, so a fault aimed at nf catches nothing.
     - The fault is aimed at the s11 row and at the model's own row
       model_s11, in two entries. Without Cbe, S11 at fast_cold moves from
       -15.0 to -8.4 dB on the transistors and from -13.7 to -8.3 dB in the
       model, and at tt from -32.9 to -13.0 dB and from -26.8 to -12.9 dB.
       The model's Ropt at tt moves from 51.4 to 75.7 ohm and its S21 rises
       by 1.3 dB, while its noise figure moves by 0.02 dB (1.07 to 1.06 dB).
     - the faults cbe_missing_s11 (spec:s11) and cbe_missing_model_s11
       (spec:model_s11) of signoff/lna.toml
   * - 8
     - low
     - A bypass of 10 pF needs more cap_cmim than one capacitor may have
       (5,625 um2, rule MIM.g).
     - Every large capacitor is split into pieces of at most 5,625 um2.
     - DRC of the drawn core, zero errors (drc of signoff/lna_core.toml)
   * - R1
     - high
     - At 2.1 V with EN low, an NMOS that opens the cascode divider at its
       ground end lets R1 pull B2 to VCC. Q2 then carries only leakage, its
       emitter rises to 1.6 to 1.8 V, and all of it is across Q1. The plan
       read VCE only with EN high, so the rows passed while the part sat in
       standby above the limit.
     - The divider is opened at its top by an HV PMOS header, and a keeper of
       two identical diode-connected long HV PMOS devices, each in its own
       well, holds CX at VCC / 2 when EN is low. It draws 28 to 112 nA. Every
       HBT's VCE with EN low is 1.05 V at 2.1 V at every corner.
     - dc and core_dc read every HBT's VCE with EN high and with EN low, and
       vce_max_v is the larger of the two states; the project's own row
       vce_disabled holds the EN-low state at 2.1 V and every corner
   * - R2
     - medium
     - The RF rows hold for extracted transistors, but the whole-amplifier
       configuration simulates the core's schematic netlist, and nothing in
       the build supplies the extracted core. Once the core is drawn and its
       leaves lose their wire loads, a layout with large wiring capacitance
       at Q1 could pass while the RF rows run on a core with no wiring.
     - lna_core has its layout key in signoff/lna.toml, signoff/lna_core.toml
       and the crossings configuration, so every row runs on the Magic
       extraction of build/layout/lna_core.gds, which signoff makes from the
       GDS on each run. A missing GDS fails every row. make rebuilds the GDS
       from layout/lna_core.tcl and layout/bias.tcl before any sign-off, so it
       is never older than its scripts. The leaves of the core dropped their
       estimated wire loads. Only output_match keeps its own, because it is
       not drawn.
     - every bench of signoff/lna.toml, whose runs include the extracted core
       (cells.spice in each run folder names it "extracted by Magic")
   * - A
     - high
     - At 2.1 V the enable edges overstressed the cascode. After EN rose, Q1's
       VCE peaked at 1.56 to 1.65 V for 50 to 80 ns, and after EN fell Q2's
       VCE stayed above 1.3 V for up to 0.68 us at slow_cold. The DC rows
       could not see it. Q2 carries no current during the rise: B2's edge
       reaches CX through Q2's base-emitter capacitance (about 0.22 pF), so
       a current path for Q2 would not help.
     - A reservoir on CX, an rppd of 10 kohm (RH) in series with a cap_cmim
       of 3.0 pF (CH) to GND, takes most of that charge. Neither carries DC
       current, so the bias and the standby current are unchanged. The
       largest VCE over both edges is 1.17 V at 2.1 V at every corner.
     - edges at 2.1 V at every corner (vce_edge_max_v, the project's row
       vce_edges), and at the four crossings
   * - B
     - medium
     - S11 at fast_cold was -11.5 dB on the schematic, and the real wiring at
       B1 and E1 moves Zin once the core is drawn. On the first extraction
       Ropt fell to 44.4 ohm at tt.
     - The match was re-centred on the extracted core. Cbe went from 0.44 to
       0.35 pF (15 um), which takes in the 30 fF of B1 to E1 wiring, and Lb
       from 9 to 10 nH. Ropt is 49.0 ohm at tt, and S11 is -15.0 dB or better
       at every corner.
     - sparam and noise at every corner; sparam at the four crossings
   * - C
     - medium
     - The planned fault that cut the B2 bypass to 1 pF, aimed at rollett_k,
       was not caught, because K stayed above 2.7 with 1 pF. A fault that
       nothing catches tests nothing.
     - That result is kept as a robustness finding: the common-base stage
       stays stable with a tenth of its bypass. The planted circuit fault is
       the divider header MH driven from EN instead of ENB, in the schematic
       and the layout alike, so LVS still matches. S21 then falls to -54.5
       to -58.6 dB.
     - the fault header_from_en of signoff/lna.toml (spec:s21)
   * - D
     - medium
     - The supply current rises with input power, from 3.3 mA with no signal
       to 4.9 mA with two -20 dBm tones at tt, because Q1's base-emitter
       junction rectifies into the resistive feed. No row sees it.
     - The datasheet gives supply current, gain and IM3 against input power
       from -40 to 0 dBm per tone, and the input 1 dB compression point
       (-10.7 dBm at tt, -8.9 dBm at fast_cold). The supply current reaches
       4.9 mA with two -20 dBm tones and 7.0 mA with two 0 dBm tones at tt,
       and 13.7 mA at fast_cold.
     - make sweeps (sweeps/large_signal_tt.txt and
       sweeps/large_signal_fast_cold.txt), recorded in the datasheet
   * - E
     - medium
     - The resonant load swings C2 above VCC, so under a strong input Q2's
       instantaneous VCE is far above the DC headroom row, and no figure
       says what input the part survives.
     - A sweep records the peak VCE of Q1 and Q2 up to 0 dBm. Q2's peak
       passes 1.6 V at two tones of -20.8 dBm per tone at tt and -24.6 dBm
       at fast_cold (one tone, -14.2 and -18.5 dBm), and reaches 2.97 and
       3.94 V at 0 dBm, while Q1 stays below 1.6 V. The datasheet rates the
       input power to -24.6 dBm per tone. The circuit is unchanged, so the
       rating is below the compression point.
     - make sweeps, recorded in the datasheet
   * - F
     - low
     - Rfeed is the second noise source at tt (about 12% of the output noise
       power) after the loss of Lb (about 48%), and nothing says so.
     - The datasheet lists the noise contributors at tt, grouped by device.
       On the extracted core the loss of Lb gives 49% of the output noise
       power, Q1 23%, Rfeed 13%, Q2 5% and RL 5%, and no device gives a
       negative share.
     - make sweeps (sweeps/noise_contributors_tt.txt, from the noise bench
       at tt), recorded in the datasheet
   * - G
     - low
     - delta peaks at 0.1 GHz (0.97 to 0.98), where both ports reflect
       through their DC blocks, which reads like a thin stability margin.
     - The sparam bench prints the frequency of the lowest K and of the
       largest delta (k_min_ghz, delta_max_ghz), and the datasheet gives them
       beside the figures.
     - sparam at every corner, recorded in the datasheet
   * - H
     - low
     - The cascode schematic's note gave Q1 3.5 mA while it ran at 3.2 mA.
     - The notes beside the devices give the simulated operating point. Q1
       runs at 3.25 mA with a VCE of 0.97 V at tt on the extracted core.
     - reading the schematics against dc at tt

Drawn core
----------

The drawn core, the model and the datasheet were reviewed after they landed,
with CI run on a clean clone and cases of the review's own on the extracted
core. Its cases are below.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - I
     - medium
     - A supply that ramps from 0 to 2.1 V in 100 ns with EN tied to it
       overstresses the cascode device: C2 follows VCC through LL while the
       edge reservoir holds CX low.
     - The reservoir is split, 1.35 pF to GND and 1.65 pF to VCC behind
       2.5 kohm, so CX follows about half of VCC on a ramp. With the
       steering array the reference filter was raised to 9.6 pF, which holds
       Q1 off until the units' bases are up. The largest VCE over the ramp
       is 1.17 to 1.23 V at the four corners.
     - powerup at every corner (vce_powerup_max_v, the project's row
       vce_powerup)
   * - J
     - low
     - S21 peaks below the band, and the part rejects little of its own.
     - The load coil LL went from 8.9 to 7.3 nH, RL from 223 to 374 ohm and
       Cout from 1.21 to 1.10 pF. The load now resonates above the band
       against the input stage's falling gm, and its higher Q steepens both
       skirts. S21 peaks at 1.51 GHz at tt (1.44 to 1.59 GHz over the
       corners) and lies 7.1 dB below its peak at 0.9 GHz and 6.2 dB below
       it at 2.4 GHz. S22 at 1.6 GHz is -22.4 dB at tt and -13.9 dB at
       fast_cold. A peak nearer 1.6 GHz at tt needs a smaller Cout or LL,
       which moves S22's match up too. In scans of LL, Cout and RL on the
       extracted core (one-off ngspice runs, not kept), a peak 25 MHz higher
       cost about 2 dB of S22 at fast_cold, so the peak was left 89 MHz
       below the band's centre.
     - sparam at every corner (s21_peak_ghz, s21_at_0p9ghz_db,
       s21_at_2p4ghz_db; the project's row band_centre at tt)
   * - K
     - low
     - `signoff run signoff/lna.toml` typed in a fresh shell after `make`
       failed, because the model bench's python3 found no scikit-rf.
     - Every script of the configurations runs through bin/venv-python,
       which starts the Python of build/venv and stops with a message that
       names `make` when it is missing. `make` builds the environment.
     - tests/test_venv_python.py; the model bench from a shell with no
       project PATH
   * - L
     - medium
     - The input rating holds the peak VCE to 1.6 V but gives no
       collector-base figure against the kit's vbc_max of 5.1 V.
     - Recorded. The peak VCB of unit 0 and the QL units stays at or below
       2.67 V and the QD units' at or below 0.82 V at codes 0 and 3, far
       below 5.1 V, so the peak VCE sets the rating: -27.0 dBm per tone at
       code 0 and -10.0 dBm at code 3 (fast_cold, two tones). The rating
       rises by 14.7 to 17.0 dB at code 3, less than the step, because Q1's
       own swing does not step with the code.
     - make sweeps (sweeps/large_signal_CORNER_codeN.txt, 4 dB grid),
       datasheet "Large-signal behaviour"
   * - M
     - low
     - EN is specified from 0 to VCC, and nothing says where its threshold
       lies for a 1.2 V driver.
     - Recorded. VIL is 0.885 to 0.937 V and VIH 0.899 to 0.965 V over the
       corners, and the EN inverter draws 0.18 to 11.98 uA with EN at 1.2 V.
     - make sweeps (sweeps/en_threshold.txt, a DC sweep of EN at every
       corner, checked against a transient at 1.2 V)
   * - N
     - low
     - The core was 68,936 um2 with large empty areas, most of it
       capacitance.
     - The core was redrawn with the steering array, and its capacitors
       were placed over the devices: the unit bypasses and the CX reservoir
       over the array, the B2 bypass over the unit controls, and DUMP's
       decoupling over the straps of the bias section. The core is now
       101,415 um2, of which DUMP's 59 pF takes 39,375 um2 of cap_cmim,
       which the gain step's isolation needs.
     - lna_core.area_um2 from signoff run signoff/lna_core.toml
   * - O
     - low
     - The xschem leaves connected every device by labels, and a Python
       writer typed out the cascode.
     - The cascode is drawn with wires, with Q1 as the instance array
       Q1[13:0], and the writer is gone. The new leaves cb_steer and level_up
       are drawn with wires and instance arrays. bias_mirror, cascode_bias
       and output_match still connect by labels.
     - reading the schematics; the netlist of cascode lists XQ1[13] to
       XQ1[0]

Gain-step plan
--------------

The plan of the gain step was reviewed by reading and hand calculation
before the steering array was designed. Its cases are below, with the runs
of signoff/lna.toml on the extracted core that cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - P1
     - high
     - With one npn13G2 instance per common-base unit, code 3 follows unit
       0's share of 8 devices with a 10% area sigma each, about 0.8 dB sigma,
       so 30 samples almost never all pass the 1 dB step row.
     - Every unit is 8 instances of Nx=1. In 30 samples on the extracted
       core the largest step error is 0.49 dB.
     - steps with 30 samples at tt (step_error_mismatch)
   * - P2
     - high
     - A DUMP feed sized for the quiescent 2.9 mA drops 0.6 V at the 15 mA
       that the low states dump at their rated input, so QD saturates below
       code 0's own rating.
     - A 10 nH coil Ld (Q 15) outside the core carries DUMP's DC from VCC,
       with 47 ohm of rppd in parallel and 59 pF of cap_cmim to GND. The
       first fix, the 47 ohm feed alone, still left QD forward from -24.7
       dBm per tone at fast_cold, and no RC feed held both the headroom and
       the isolation (doc/failures.rst). QD's least VCB now first falls
       below 0 V at +2.5 dBm per tone at tt and -9.4 dBm at fast_cold, above
       code 3's rated input of -8.8 and -10.0 dBm. DUMP's share of C2 is
       30.6 to 34.3 dB below code 3's signal.
     - steps at every corner (dump_isolation_db); make sweeps at codes 0
       and 3, tt and fast_cold (sweeps/large_signal_CORNER_codeN.txt)
   * - P3
     - medium
     - Seven 1.25 pF base bypasses moved between CX and B2 droop B2 by
       0.38 V, and the common-base VCE reaches 1.47 V at slow_cold and 2.1 V.
     - The off level is BOFF, 0.3 V below B2, and each base bypass is
       0.49 pF. Through codes 0, 3 and 0 at 2.1 V every VCE stays at or
       below 1.21 V, and at 1.9 V Q1's stays at or above 0.76 V.
     - gain_change at every corner (vce_gain_change_max_v, the project's
       row vce_gain_change; vce_q1_min_1v9_v)
   * - P4
     - medium
     - After a write of code 3, removing VDD leaves each latch in its state,
       so the part stays at code 3 with VDD absent.
     - An always-on weak HV PMOS pulls each latch's SL node to VCC, and both
       switches of a pair take SL and its inverse. After a write of code 3
       and the removal of VDD, S21 is within 0.003 dB of code 0's.
     - vdd_loss at every corner (vdd_loss_step_db, the project's row
       vdd_loss)
   * - P5
     - medium
     - Splitting Q1's current adds partition noise at C2, which raises the
       noise figure of the low codes.
     - The noise rows hold at code 0. Each code's noise figure is printed
       from the transistors (2.14, 3.88 and 6.51 dB at codes 1 to 3 at tt on
       the extracted core), and the stretch row nf_code3 prints code 3. The
       model of the states gives 2.21, 4.00 and 6.60 dB.
     - noise_steps at every corner; the model bench

Gain-step mode
--------------

The gain-step mode on transistors, its control logic and the redrawn core
were reviewed after they landed, with a CI run on a clean clone and cases of
the reviewer's own on the extracted core. Finding T (a strong out-of-band
jammer) of that review is not repaired yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - Q
     - medium
     - A dip of VCC from 2.1 V to 1.2 V for 1 us with 100 ns edges, EN and
       VDD held, overstresses the common-base units on the recovery. The
       reference stays on through the dip, so Q1 holds CX one Vbe below the
       unit bases, which trail VCC through the divider and the B2 bypass
       while C2 and DUMP rise with VCC. The largest VCE was 1.330 to 1.456 V
       over the corners, 1.456 V at slow_cold.
     - The B2 bypass (CB1 to CB3, 12.2 pF) has its bottom plates on VCC in
       place of GND, so that B2 follows a fast step of VCC by about 0.76,
       close to its DC slope of 0.8. On an EN edge VCC stands still, and the
       bypass acts as before. The largest VCE over the dip is 1.134 to
       1.202 V at codes 0 and 3, and over the 100 ns supply ramp 1.101 to
       1.151 V, while the EN edges and the turn-on time did not move.
     - brownout at every corner on the extracted core (vce_brownout_max_v,
       the project's row vce_brownout, at codes 0 and 3); powerup, edges and
       function at every corner
   * - R
     - medium
     - CI takes 146 min of CPU, 75 of them the function bench, whose 0.91 us
       of tone is forced to 20 ps steps. A machine with 2 cores would take
       about an hour.
     - The function bench starts the tone 50 ns before the first write and
       ends 0.13 us after the second, three times the slowest settling
       (43 ns) before the 20 ns that read the gain. Code 3 is held only while
       the second frame is sent. The gain-change bench holds each code for
       0.13 us and the VDD-loss bench removes VDD 0.1 us after the write and
       ends 0.2 us after the removal. CI on a clean clone
       then took 14 min 23 s on 8 cores and 93 min of CPU, against 23 min
       7 s and 142 min just before, and the function bench 7 to 10 min a
       corner against 14 to 19 min. The function rows are met with the same
       figures to within 0.02 dB. With the supply-dip bench and the drawn
       output match, CI on a clean clone took 19 min 25 s and 110 min of
       CPU. The function bench now integrates the tone trapezoidally with a
       40 ps step marker (the third of three trials in the design
       failures), which moved its gains by at most 0.01 dB, and CI on a
       clean clone takes 14 min 23 s and 92 min of CPU, 2 min above the
       90 min aim.
     - CI on a clean clone (the README gives its times); function,
       gain_change and vdd_loss at every corner

Pad plan
--------

The plan of the drawn output match and the RF pad protection was reviewed
by reading and hand calculation before either block was built. S1 and S3
are repaired with the drawn output match, and S2, S4 and S5 with the ESD
diodes at the two RF pads (rf_esd).

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - S1
     - high
     - The coil model reached the benches only through output_match's
       netlist. Once output_match is simulated from Magic's extraction,
       which holds its own subcircuit alone, every deck with a coil stops.
       Patching the include would leave the noise deck's input-stage half
       without LL, so that the common-base units sit near 0.3 V of VCE and
       the noise parameters come from a broken circuit with no row failing.
       The model's netlist reader refused Magic's plain wiring capacitors.
     - A subcircuit load in the top level holds LL and output_match, and the
       amplifier, the noise deck's input-stage half and the model all use
       it. models/coil.spice reaches every deck through the spice include
       of each configuration (signoff, crossings and sweeps). The model
       reads LL from load's parameter and takes plain capacitors. The noise
       bench prints its input-stage half's operating point.
     - noise at every corner (half_vce_q1_v and half_vce_cb_v, 0.96 and
       1.02 V at tt); model at every corner on the extracted output match
   * - S2
     - medium
     - A target of -16 dB for the worst S11 cannot be met by re-centring,
       because slow_hot and fast_cold lie on opposite sides of it: Re(Zin)
       = wT Le and Ropt move with temperature. The diodes' capacitance is
       nearly constant and adds no spread.
     - The specification's -10 dB stands, and the diodes may cost at most
       0.5 dB of S11 at any corner and code against the same parts without
       them (row esd_s11_cost). Le went from 0.7 to 0.75 nH and Lb from 10
       to 10.2 nH, because at 0.7 nH the cost at fast_cold in code 3 was
       0.50 to 0.55 dB at every Lb tried. The cost is now 0.46 dB there and
       negative at the other corners. The worst S11 is -14.02 dB at
       slow_hot and -13.68 dB at fast_cold in code 3. The noise cost is
       -0.003 dB and the IIP3 cost -0.06 dB at tt. LL went from 7.1 to
       7.3 nH for the diodes at RFOUT, which brings the worst S22 to
       -12.19 dB (fast_cold, code 1) with S21's peak at 1.515 GHz at tt.
     - esd_cost at every corner and code (esd_s11_cost, esd_nf_cost);
       esd_iip3 at tt (esd_iip3_cost); steps (s11_steps, s22)
   * - S3
     - medium
     - RFOUT becomes a pad, but no bench carried its capacitance, which
       moves S22, and the output match's re-centring would have missed it.
     - Every bench that loads RFOUT, and the model, has 150 fF of pad
       there. With the extracted output match in place of its 30 fF wire
       estimates, LL is re-centred from 7.3 to 7.1 nH and Cout from 27 to
       28 um (1.2 pF). S22 then lies at or below -11.93 dB at every corner
       and code, code 1 at fast_cold being the worst, 0.07 dB short of the
       -12 dB aim and inside the -10 dB row, and S21 peaks at 1.51 GHz at
       tt. A grid of
       LL and Cout showed that the fast corner's S22 and the band's centre
       pull apart, because the fast corner's lighter tank resonates higher.
     - steps at every corner (s22_steps_max_db, the project's row s22);
       sparam at tt (band_centre)
   * - S4
     - medium
     - Magic extracts no diodevdd or diodevss, so signoff needs a netlist
       of the project's own for rf_esd. A netlist that placed the diodes
       from the schematic would pass LVS whatever is drawn, and a row on
       the cell's capacitance would read back the model's junctions. A
       diodevss drawn with its terminals swapped still sits at 0 V, so no
       electrical row sees it.
     - layout/rf_esd_netlist.py takes the diodes and their nets from the
       kit's KLayout LVS deck run on the drawn GDS, maps them onto the kit's
       pin order and adds every wiring capacitor of Magic's extraction of
       the same cell (53.6 fF, 24.7 fF of it at the pad). The row
       pad_capacitance adds junctions and wiring, 73.9 to 79.5 fF over the
       corners against 80 fF. The planted fault rf_esd_diode_swapped draws
       the pad diode with its pad and supply terminals swapped and is
       aimed at lvs.
     - signoff/rf_esd.toml (drc, lvs, pex, pad_capacitance, the fault)
   * - S5
     - low
     - Two tones peak at 2 sqrt(100 P), 0.63 V at 0 dBm per tone, which is
       diodevss's 1 uA point at 27 C, and 0.53 V at 85 C. The large-signal
       sweep stopped at 0 dBm and skipped slow_hot, so the diodes' onset
       would have fallen inside it unseen. With EN low the input reflects
       and the pad swings up to twice as far.
     - The large-signal sweep reaches +10 dBm, adds slow_hot and a tone at
       0.85 GHz, runs with EN high and low, and records each diode's peak
       current and the inputs at which it passes 1 uA and 1 mA.
     - make sweeps (sweeps/large_signal.py), recorded in the datasheet: 23
       of its 39 runs ran on this tree (open item sweeps_not_run). Neither
       diode to VCC conducts. RFIN's diode to GND passes 1 uA from -1.8 to
       4.1 dBm per tone with two tones, and RFOUT's from about -17 dBm at
       code 0. With EN low the pad does not swing twice as far, because
       Q1's junction clamps it through Cdc.

Drawn output match
------------------

The landed work of the flow, the model of the gain states and the drawn
output match was reviewed on a clean clone, by reading and by runs outside
the project on the extracted blocks (the whole upper L-band of 1559 to
1610 MHz, the supply dip, a 30 ns ramp and a code-3 power-up). The cases
held out were met. U1 to U4 were repaired with the pad protection.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - U1
     - medium
     - The fault entry cbe_missing_s11 was no longer caught: with the load
       re-centred on the band, Cbe left out gave S11 of -10.19 dB at
       fast_cold, inside the -10 dB row.
     - The entry stays, a listed miss in signoff/pending, and nothing is
       made more sensitive to Cbe. After the re-centring for the diodes the
       patch was run again in a scratch copy of the tree: S11 at code 0 is
       -10.11 dB at fast_cold (-15.77, -16.82 and -31.35 dB at tt,
       slow_cold and slow_hot), so spec:s11 still does not catch it and the
       pending row stays. The same patch is caught by ropt (72.9 ohm at tt)
       and by the model's S11 (-8.87 dB at fast_cold).
     - sparam at every corner on the patched copy; the fault run
       cbe_missing_s11 of signoff run signoff/lna.toml, which ends in
       SIGNOFF OPEN on that item alone (SIGNOFF FAIL with --release)
   * - U2
     - low
     - The comment on LL in netlist/lna.spice said that S22 stays under
       -12 dB at every corner and code, where the run gave -11.93 dB.
     - The comment gives what was run: with the diodes and LL at 7.3 nH the
       worst S22 is -12.19 dB (fast_cold, code 1), and it names the grid
       of LL against S21's peak.
     - steps at every corner
   * - U3
     - medium
     - The two-tone run at +10 dBm per tone at code 3 and tt stopped on
       "time step too small" after two attempts, so `make sweeps` exited
       with an error, and the one-tone sweep to +10 dBm meets the same
       solver.
     - A third attempt in the stepped sweeps' deck (sweeps/steps.sp), with
       Gear, reltol=1e-4 and the tones brought in over 3 ns, solved once for
       the one-tone and two-tone sweeps. The one-tone sweep to +10 dBm
       converged at every corner that ran, but the two-tone run still stops
       136 ns into the +10 dBm step, on a peak of the envelope where Q1's
       emitter-base junction is driven to -8 V. It stays a failed row and an
       open item, out of reach after three attempts, with the figures of its
       last two windows (output -2.05 dBm per tone, 30.9 mA).
     - make sweeps
   * - U4
     - low
     - The locked logic and flow rows named no corner, so the flow bench
       ran at each of the four analog corners, four times the same RTL to
       GDS run.
     - The lock gives those rows corners = ["tt"] with their reason, and
       the project's gate-level rows follow with the same reason. The flow
       bench now runs once, in 48 s of wall time.
     - signoff run signoff/lna.toml (one flow run)

Standby and noise claims
------------------------

The README and the datasheet were reviewed by reading and by runs outside
the project on the extracted top level.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 18

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - V1
     - low
     - Documents said EN low stops every current, and both matches hold at
       RFIN.
     - Narrowed: IREF's current flows on to GND; the matches meet at the
       input stage, and Lb's loss lifts RFIN's noise optimum.
     - documents only
