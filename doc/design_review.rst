Design review
=============

The plan of the amplifier was reviewed before design by reviewers who had
only the specification and the plan. They worked concrete cases through it by
hand from the kit's model cards, and no circuit was simulated at that stage.
A second review of the plan added two cases (R1 and R2 below). Every case is
kept here with the fix that the design carries and the run that covers it.
A run named here is a signoff bench on the schematic netlists. The results
are in the README's table of results.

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
       its dominant pole on the reference node's filter capacitor, and its
       settling is shown at turn-on.
     - function at slow_cold and fast_cold (overshoot_pct)
   * - 7
     - medium
     - The planned circuit fault (Cbe left out) moves Zin far off 50 ohm but
       leaves NF almost unchanged, so a fault aimed at nf catches nothing.
     - The fault is aimed at the s11 row. It still moves the model's S11 and
       noise parameters.
     - not built yet (signoff/pending)
   * - 8
     - low
     - A bypass of 10 pF needs more cap_cmim than one capacitor may have
       (5,625 um2, rule MIM.g).
     - Every large capacitor is split into pieces of at most 5,625 um2.
     - DRC of the drawn core, not built yet (signoff/pending)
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
     - Not built yet. When the core is drawn, the whole-amplifier benches
       must take the extracted lna_core netlist and fail when it is missing
       or older than the layout, and any run that still uses the schematic
       keeps the estimated wire loads.
     - not built yet (signoff/pending)
