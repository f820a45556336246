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
