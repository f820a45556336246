Gain-step control logic
=======================

The gain step is set through a three-wire write port on the logic supply VDD.
lna_ctrl (rtl/lna_ctrl.sv) shifts in a frame on SCLK, takes it into the gain
register on the rising edge of SEN, and decodes the register into the unit
controls u7 to u1 of the steering array. A high Uk dumps the current of
unit k, and unit 0 always feeds the load. After reset the register holds
code 0, the specified state, so you need no write to use the amplifier at
its full gain.

Ports
-----

======  =========  ===========================================================
Port    Direction  Description
======  =========  ===========================================================
SCLK    input      write clock, at most 26 MHz, SDATA is taken on its rising edge
SDATA   input      frame data, MSB first
SEN     input      frame enable, active low, the frame is taken on its rising edge
RSTN    input      asynchronous reset, active low, gives code 0
u[7:1]  output     unit controls, u[k] drives Uk of the amplifier
======  =========  ===========================================================

Every port swings between GND and VDD (1.08 to 1.32 V).

Frame and register
------------------

A frame is exactly 8 bits, sent MSB first while SEN is low.

====  ========  ==============================================================
Bits  Field     Value
====  ========  ==============================================================
7:4   address   0x1 selects the gain register
3:2   reserved  ignored, write 0
1:0   code      gain code, 0 to 3
====  ========  ==============================================================

The register takes the code on the rising edge of SEN only when exactly
8 bits came while SEN was low and the address is 0x1. Any other frame leaves
the register as it was, and so do a frame of 7 or 9 bits, a pulse of SEN with
no SCLK edge, and SCLK edges while SEN is high. A write of code 3 is the byte
0x13, and a write of code 0 is 0x10.

====  ==================  ===============  ==========
Code  Units to the load   u7 to u1         Gain step
====  ==================  ===============  ==========
0     8                   0000000          0 dB
1     4                   1111000          -6.02 dB
2     2                   1111110          -12.04 dB
3     1                   1111111          -18.06 dB
====  ==================  ===============  ==========

Timing
------

SCLK and SEN are both clocks. The shift register and its bit count run on
SCLK, and the gain register runs on SEN. Each side keeps a one-bit flag, and
a frame is open while the two flags differ. The first SCLK edge of a frame
opens it and restarts the count, and SEN's rising edge closes it. Each flag
is read by the other clock only while it is still, which holds under the
following timing, and no synchroniser is needed.

=====================================================  =======================
Requirement                                            Limit
=====================================================  =======================
SCLK period                                            at least 38.5 ns
SEN falling edge to the first SCLK rising edge         at least 19 ns
last SCLK rising edge to SEN rising edge               at least 19 ns
SEN high between frames                                at least 38.5 ns
SDATA setup and hold at SCLK's rising edge             at least 10 ns each
=====================================================  =======================

SCLK must be low whenever SEN rises. The figures are half a period and one
period at 26 MHz, far above what the kit's cells need, so the port's timing
is set by the driver and not by the logic.

RSTN clears the register and the frame state at once, whatever SCLK and SEN
do. Note that the outputs are unknown until the first reset in simulation,
because the flops have no initial value.

Verification
------------

``tb/run_logic.sh`` compiles and runs two Icarus testbenches. The first
writes every code from every code, each malformed frame above, a reset in
the middle of a frame, and 400 random frames from a fixed seed, good and
malformed. After each frame it checks the register, u[7:1], and the gain of
a model of the steering array (tb/steering_array.sv), and it prints
``failures``. The second starts with every input unknown, asserts RSTN,
moves the inputs under reset and releases it, and prints
``reset_unknowns``, the count of outputs that were not 0 at each check.
The runner fails with no figure when Icarus is missing, a testbench does not
compile, or a figure line is missing. signoff runs it as the bench
``logic``.

``make logic`` compiles lna_ctrl into build/logic/lna_ctrl.vvp, which the
function bench runs through ngspice's d_cosim. The bench drives the port
from pwl sources with 1 ns edges (benches/write_port.inc, written by
benches/write_port.py) and the outputs drive U1 to U7 through 1 kohm.

The input bridges (adc_bridge) must have one threshold (in_low equal to
in_high). With two thresholds an edge passes through an unknown level, and
Icarus takes both 0 to x and x to 1 as rising edges, so every SCLK edge
shifted the frame twice in the first deck. RSTN is also pulsed low after
time 0 rather than held low from the start, because Icarus sees no falling
edge in a level that is low from time 0.

Layout flow
-----------

lna_ctrl is placed and routed by the kit's stock OpenROAD flow (platform
ihp-sg13g2) from flow/config.mk and flow/constraint.sdc. You run it with
``make flow``, which calls ``flow/run.sh build/flow``. Every file that the
flow writes (databases, GDS, logs and reports) lands under build/flow/orfs,
and OpenSTA's logs and the gate-level runs beside it. The flow takes about
a minute on 2 cores (61 s here), and the script sets the flow's thread
count to 2 (``FLOW_CORES`` changes it). signoff runs the same script as the
bench ``flow``, in its own run folder. Its rows run at tt alone, because
the flow times its own slow and fast corners and no analog corner changes
it, so ``signoff sim -j 1 signoff/lna.toml flow`` runs it once, in 48 s of
wall time on this machine.

The die is 120 um square with a core of 79.7 um square, which leaves room
for the platform's supply ring. Synthesis and repair use the kit's own
Liberty of libs.ref/sg13g2_stdcell at two corners.

======  ======  ==============  ===================================
Corner  Supply  Temperature     Liberty
======  ======  ==============  ===================================
slow    1.08 V  125 C           sg13g2_stdcell_slow_1p08V_125C.lib
fast    1.32 V  -40 C           sg13g2_stdcell_fast_1p32V_m40C.lib
======  ======  ==============  ===================================

The constraints follow the timing table above. SCLK is a clock of
38.46 ns (26 MHz), and SEN is a clock of two SCLK periods whose edges fall
on SCLK's falling edges, 19.23 ns from any rising edge, so every path
between the two clocks is timed against the least spacing that the port
allows. SDATA has an input delay of 10 ns to 28.46 ns against SCLK's
rising edge, and SEN, as the shift enable, 19 ns to 19.46 ns. u[7:1] must
settle within half an SCLK period of SEN's rising edge. RSTN is
asynchronous, so its release is bounded by a maximum delay of 19.23 ns
with no hold check. Every cell and net delay is derated by 5%, early and
late, and the clock uncertainty is 0.1 ns for setup and 0.05 ns for hold.

The flow departs from its defaults in these settings:

* CORNERS is ``slow fast``, with a hold margin of 0.1 ns, so that the flow
  repairs both corners.
* Timing is repaired after the clock tree in POST_CTS_TCL
  (flow/post_cts.tcl), which reads the SDC again with the tree built, in
  place of the flow's own repair step.
* The tree has clusters of at most 8 sinks and a buffer distance of
  100 um, because the Liberty's fanout limit of 8 binds clock nets too.
* The tree is built with ``-no_insertion_delay`` and ``-apply_ndr none``.
  SEN also drives data gates, which the tree builder takes for clock gates,
  and balancing them against the three SEN flops put about 160 delay
  buffers on SEN, after which timing repair and placement failed. Repair after a tree
  with non-default rules stops with ODB-0445.
* The routing tracks are on the cells' grid (0.48 um in x, 0.42 um in y on
  Metal1 to Metal5, flow/make_tracks.tcl), and the global router's layer
  adjustment is 0.3 (flow/fastroute.tcl).
* The fill uses sg13g2_fill_1 to sg13g2_fill_8 and no decap cells.

Results
~~~~~~~

After the flow, OpenSTA loads the routed netlist (6_final.v) with the
flow's extracted parasitics (6_final.spef) and one corner's Liberty at a
time, reads the SDC with the tree built, and prints the slacks, the cell
area and the port's timing (flow/timing.tcl). The route violations are
counted in the detailed router's report (5_route_drc.rpt), which must agree
with the router's own count. A missing report, an unread line or a failed
step stops the bench with an error and no figure. Every figure below comes
from ``signoff sim signoff/lna.toml flow`` on this tree.

=========================================  ======  ======  ==========
Figure                                     slow    fast    Limit
=========================================  ======  ======  ==========
setup slack (ns)                           9.74    9.84    at least 0
hold slack (ns)                            0.41    0.14    at least 0
violations after detailed routing          0               0
slew, capacitance and fanout violations    0       0
cell area without fill (um2)               1502.3
=========================================  ======  ======  ==========

The worst setup slack is SDATA's path against its 10 ns budget, and the
worst hold slack is the path from a bit of the frame count back to itself
at the fast corner. The rows
flow_setup_slack, flow_hold_slack and flow_route take the worst of the two
corners.

Port timing
~~~~~~~~~~~

These are the times that the logic itself needs at its pins, from the same
run. Each input is timed alone from an input delay of 0 at its pin, so the
setup time is the SCLK period less the setup slack and the hold time is the
negative hold slack. The clock-to-output delay is taken against an output
delay of 0. The 5% derate and the clock uncertainty are included.

=================================================  ======  ======
Time (ns)                                          slow    fast
=================================================  ======  ======
SDATA setup before SCLK's rising edge              0.26    0.16
SDATA hold after SCLK's rising edge                0.09    0.07
SEN falling, setup before SCLK's rising edge       1.10    0.51
SEN hold after SCLK's rising edge                  -0.04   0.01
u[7:1] after SEN's rising edge, latest             1.11    0.46
u[7:1] after SEN's rising edge, earliest           0.79    0.33
=================================================  ======  ======

The requirements of the timing table above (10 ns and 19 ns) are far
longer, so the driver's timing sets the port's limits.

Gate-level run
~~~~~~~~~~~~~~

The same bench also runs both logic testbenches again in Icarus on the
routed netlist 6_final.v, with the kit's cell models
(libs.ref/sg13g2_stdcell/verilog). The routed netlist is used rather than
the synthesis netlist 1_2_yosys.v, because it is the netlist that was
timed, with the clock trees, the port buffers and every cell that repair
added or resized. The testbenches are compiled with ``GATE_LEVEL``
defined, which leaves out the check of the gain register by name, because
the netlist keeps no gain vector. The register is still checked through
u[7:1], which differs for every code. The cell models have zero delays,
and the testbench changes SDATA and SEN on SCLK's falling edge, away from
every clock edge.

====================================  ======
Figure                                Value
====================================  ======
checks (gate_checks)                  467
failed checks (gate_failures)         0
outputs unknown after reset           0
====================================  ======

The row gate_level holds gate_failures at 0, and gate_level_reset holds the
reset test's unknown outputs at 0. No timed (SDF) simulation was run.
