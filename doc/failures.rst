Design failures
===============

Each failure met while designing the amplifier is kept here with its cause
and fix. Figures are from signoff benches or block decks on the schematic
netlists at tt unless a corner is named.

Ropt below the window with the first Cbe
----------------------------------------

The first cut had Cbe at 0.57 pF, taken from a sweep of the input device
with an ideal bias. With the mirror's feed resistor on B1 and Le at 0.7 nH,
the noise bench gave Ropt = 43.9 ohm, outside 45 to 55 ohm. The feed
resistor and Le move Zopt as well as Cbe does. Cbe was reduced to 0.44 pF
(17 um side), which gave Ropt = 50.7 ohm at Xopt = 75.5 ohm.

Output match tuned for the wrong emitter coil
---------------------------------------------

The first output match was tuned with Le at 0.45 nH. Once Le went to 0.7 nH
for Re(Zin) = 50 ohm, Gm fell and S21 dropped to 15.7 dB at tt. LL, RL and
Cout were retuned to 8.9 nH, 223 ohm and 1.21 pF, which raise the collector
load to about 170 ohm and give about 17 dB.

Undamped supply decoupling
--------------------------

34 pF of cap_cmim on VCC with the bench's 1 nH bond wire made a resonance at
0.84 GHz with a Q of 14.5 and a 90 ohm peak, and the lowest K fell to 7.6.
A 5.6 ohm rppd in series with the bank, close to sqrt(1 nH / 34 pF), holds
the peak at 7.5 ohm.

Transient gain read low with a coarse time step
-----------------------------------------------

The function bench first ran with a 1 ns step limit, so that the 5 us before
the tone would not take a minute. The adaptive step then gave only 11 points
a period on the tone, and the gain read 2.6 dB below the S-parameters. A
step-marker source whose corners fall every 20 ps from just before the tone
forces fine steps only there, and the gain agrees with S21 within 0.1 dB.

Noise figure read high with a noisy load
----------------------------------------

The first noise runs terminated RFOUT in a noisy 50 ohm resistor, whose noise
added about 0.17 dB. The load stands for the next stage, whose noise belongs
to that stage's own figure, so both the source and the load resistor are
noiseless and 4 k 290 K R of the source is added in the noise factor.

Reference loop ringing
----------------------

The diode-connected reference first had only its filter capacitor on the
IREF node. A 5% step of IREF overshot the reference node by 35% at tt and by
84% at fast_cold. Rmatch (175 kohm), with the base resistance and about
35 fF at the reference's base node, puts a second pole close to the loop's
crossover. A 0.15 pF cap_cmim across Rmatch (CL) cancels it, and the
overshoot is below 0.1% at every corner. Note that the supply current at
turn-on cannot show this ringing, because Rfeed and the capacitance at B1
filter it before it reaches Q1.

Weak divider header
-------------------

A 4 um HV PMOS header on the cascode divider (about 1 kohm) pulled CX down by
0.1 V. The header is 20 um wide (280 to 450 ohm on) and is counted into R1.

Q1 overstressed at the enable edge
----------------------------------

With VCC at 2.1 V, B2 rises in about 30 ns (R1 with the 12 pF bypass), while
Q1 needs about 100 ns to turn on because the 100 uA reference must charge
Cdc through Rfeed. CX rose with B2, and Q1's VCE peaked at 1.56 to 1.65 V
for 50 to 80 ns while Q1 carried under 10 uA. A slower header drive was
tried and moved the stress to Q2 (1.9 to 2.1 V at slow_hot), so it was not
kept. Clamps of two diode-connected npn13G2 in series from CX to GND and
from VCC to CX were tried next. With Nx=10 they held Q1's peak to 1.16 V at
slow_hot and 1.30 V at tt, but only to 1.48 V at slow_cold, where two Vbe
clamp near 1.45 V, and their leakage raised the standby current to 1.3 uA
at slow_hot, above its 1 uA goal. They were not kept either.

The waveforms then showed that Q2 does not conduct during the rise. C2 stays
at VCC, and B2 - CX is under 0.1 V at the peak. CX is carried up through
Q2's base-emitter capacitance (about 0.22 pF for the seven devices in
standby at slow_cold), which is about as large as the rest of the node's
capacitance, so CX rose by 0.6 V for B2's 1.2 V step. A path for Q2's
current to ground would not help, because there is no such current.

The fix is a reservoir on CX: an rppd of 10 kohm (RH) and a cap_cmim of
3.0 pF (CH) in series from CX to GND, in the cascode bias. CH takes most of
the charge that B2's edge pushes through Q2, which cuts CX's share of the
step to about 6%, and RH hides CH from CX at RF. Neither device carries DC
current, so the operating point and the standby current do not move. The
sizes came from a sweep at slow_cold and 2.1 V, with Q1's largest VCE after
the rising edge and Q2's after the falling edge:

======== ======= ========== ========== ========
RH       CH      Q1 (V)     Q2 (V)     kept
======== ======= ========== ========== ========
none     none    1.653      1.393      no
40 kohm  0.60 pF 1.372      1.257      no
10 kohm  0.60 pF 1.347      1.255      no
40 kohm  2.06 pF 1.279      1.189      no
10 kohm  2.06 pF 1.196      1.172      no
2.5 kohm 2.06 pF 1.184      1.164      no
10 kohm  3.04 pF 1.166      1.154      yes
10 kohm  4.06 pF 1.149      1.144      no
10 kohm  5.06 pF 1.139      1.138      no
2.5 kohm 5.06 pF 1.116      1.129      no
======== ======= ========== ========== ========

The share depends on CH and hardly on RH, which confirms that the coupling
is capacitive. CH of 3.0 pF leaves more than 0.1 V of margin at every corner
for the smallest added area, and 10 kohm is the same device as R2. The edges
bench reads the largest VCE of Q1, Q2, the reference and QD over a rising
and a falling EN edge, and the row vce_edges holds it to 1.3 V at 2.1 V:

=========== ========================== ==========================
corner      without RH and CH (V)      with RH and CH (V)
=========== ========================== ==========================
tt          1.613 (rise), 1.317 (fall) 1.162 (rise), 1.105 (fall)
slow_cold   1.653 (rise), 1.393 (fall) 1.166 (rise), 1.154 (fall)
slow_hot    1.562 (rise), 1.285 (fall) 1.163 (rise), 1.125 (fall)
fast_cold   1.631 (rise), 1.362 (fall) 1.159 (rise), 1.134 (fall)
=========== ========================== ==========================

RH adds about 0.1% of the output noise power at tt. S21 and the noise
figure moved by at most 0.01 dB, IIP3 by 0.02 dB and the turn-on time by
under 0.01 us.

Q2 above 1.3 V after the disable edge
-------------------------------------

After EN falls, B1 collapses within about 30 ns, while B2 decays over
several hundred ns through R2 and QD. The same base-emitter capacitance of
Q2 carried CX down with B2, to 0.71 V at slow_cold, and only the keeper's
tens of nA restore VCC / 2. Q2's VCE peaked at 1.29 to 1.39 V at 2.1 V and
stayed above 1.3 V for up to 0.68 us at slow_cold, with Q2 off. The
reservoir above fixes this edge as well. CX now falls only to 0.95 V at
slow_cold, and Q2's largest VCE after the falling edge is 1.07 to 1.15 V
at 2.1 V.

Generated MOS devices dropped from the layout
---------------------------------------------

The first build of the whole core passed DRC only partly and LVS found no
HV MOS device at all. The layout script had a procedure named port, which
replaced Magic's own port command. Magic's MOS generator calls that command,
so every generated device stopped with an argument error, Magic went on,
and the GDS was written without them. The script's procedures now carry a
core prefix, and make fails when Magic's log shows an error, a wrong
argument count or an unknown command.

Old cells picked up by Magic
----------------------------

A probe of the HBT column came out with three instances where one was
placed, because Magic's load command read a .mag file left by an earlier
run in the working folder. make runs Magic in build/layout and removes
every .mag file there before each run.

Match off centre on the extracted core
--------------------------------------

The first extraction of the drawn core put about 30 fF of wiring between
B1 and E1, beside Cbe, and more capacitance on B1, E1 and CX than the
estimated wire loads had. Ropt fell from 49.9 to 44.4 ohm at tt, outside
the 45 to 55 ohm window. Cbe and then Lb were stepped on the extracted
core:

======== ====== ============= =================== =================
Cbe side Lb     Ropt at tt    S11 at fast_cold    S11 at slow_hot
======== ====== ============= =================== =================
17 um    9 nH   44.4 ohm      -14.3 dB            -16.5 dB
15 um    9 nH   49.0 ohm      -12.4 dB            -19.3 dB
14 um    9 nH   51.4 ohm      -11.6 dB            -20.5 dB
15 um    9.6 nH 49.0 ohm      -13.9 dB            -17.0 dB
15 um    10 nH  49.0 ohm      -15.0 dB            -15.2 dB
======== ====== ============= =================== =================

Cbe is now 15 um (0.35 pF) and Lb 10 nH. The larger Lb adds about 0.05 dB
of noise figure at tt through its loss.

Diode probe lost on the extracted core
--------------------------------------

The dc and edges benches read QD's VCE as v(xdut.xcore.xcb.bd), a net
inside the cascode_bias leaf. The extracted core is flat, and that net is
named xcb_bd there, so the benches found no such vector. BD is now a port
of cascode_bias and a net of lna_core itself, and the benches read
v(xdut.xcore.bd), which is the same net on the schematic and on the
extracted core.

Reference loop less damped on the extracted core
------------------------------------------------

On the extracted core the supply current overshot its final value at
turn-on by 7% at tt and 23% at fast_cold, where the schematic showed
0.1% at most, and a 5% step of IREF overshot the reference node by 10% at
fast_cold. The drawn RM (15 rppd segments) and its straps add about 31 fF
from BREF to GND and 17 fF across RM, which the schematic did not have.
The table gives runs of the schematic with those capacitances added by
hand, then the extracted core.

============== ======== =================== ===================
CL             CF       turn-on, tt / fc    step, tt / fc
============== ======== =================== ===================
none           2.4 pF   0 / n.r. %          38 / 90 %
0.10 pF (8 um) 2.4 pF   0.01 / n.r. %       0 / 16 %
0.15 pF        2.4 pF   4.0 / n.r. %        n.r.
0.22 pF        2.4 pF   11 / n.r. %         n.r.
0.15 pF        4.1 pF   3.5 / 12 %          0 / 5.0 %
0.10 pF        4.1 pF   0.0 / 0.0 %         0 / 14 %
0.22 pF        4.1 pF   10 / 32 %           0 / 0 %
============== ======== =================== ===================

(fc is fast_cold, n.r. not run.) CL couples the fast rise of the IREF node
into the reference's bases at turn-on, so a larger CL damps the small-signal
loop but overshoots the turn-on. A larger CF lowers the loop's crossover
and helps both. CL is now 8 um (0.1 pF), and CF2 (1.6 pF) is drawn beside
the HBT array in parallel with CF, because the bias section has no room
for a larger CF. On the extracted core the turn-on overshoot is 0.55% at
most and the step overshoot 20% at fast_cold and none elsewhere. A CL of
9 um gave 14% and 8.7% there, and a CF2 of 3.0 pF with CL at 8 um gave
19% and 0.6%. The project's row reference_loop holds the step overshoot
to 25%, about 45 degrees of phase margin for a second-order loop.

First fit of the model's core
-----------------------------

The first fit of the core's three-port (IN, C2 and E1) used a hybrid-pi
with gm, r_pi, C_pi, C_mu and rb for each HBT, B2 tied to AC ground, and
each Y entry weighted by its own size. Its error was 27% rms, and it drove
C_pi of Q2 and rb of Q1 to zero and the CX capacitance to 6 pF. Two parts
of the core were missing from the model. The emitter resistance re of each
device, which with gm fixed at Ic / VT from the operating point is the
only way to lower the transconductance that the terminals see, and the
12 pF bypass on B2, whose 8 ohm at 1.6 GHz (33 ohm at 0.4 GHz) sits in
series with Q2's base. The weighting let the reverse transfer terms, a
hundredth the size of the others, pull the fit. With re in both devices,
the bypass valued from the netlist, a coupling capacitance from C2 to CX,
and every entry weighted against the self-admittances of its two ports,
the error is 0.6 to 1.0% rms at every corner, and the model's S21 lies
within 0.06 dB of the transistors'.

Block deck refused a recovered operating point
----------------------------------------------

The model's block deck failed on every ngspice log that held "singular
matrix". With Cbe left out (the planted fault) at slow_hot, ngspice warned
of a singular matrix at two nodes of the drawn Rmatch string and recovered
by dynamic gmin stepping, so the model failed where the circuit had a
proper operating point. The deck now fails on an error, an interrupted or
stalled run, or an operating point that falls back to a transient one, and
a recovered warning passes.

Write port clocked twice through the input bridges
--------------------------------------------------

The first d_cosim deck gave the adc_bridge inputs two thresholds, at 30%
and 70% of VDD. Every 1 ns edge then passed through an unknown level, and
Icarus took both 0 to x and x to 1 on SCLK as rising edges, so each bit was
shifted twice and no frame reached the register. The bridges now have one
threshold at half of VDD.

Control logic left unknown by a reset held from time 0
------------------------------------------------------

With RSTN low from the start of the run, the flops in d_cosim stayed
unknown and the output bridges drove U1 to U7 at half of VDD. Icarus sees
no falling edge in a level that is low from time 0. The write-port sources
now pulse RSTN low from 10 ns to 100 ns.

DUMP decoupled too lightly for the isolation
--------------------------------------------

The first steering array fed DUMP through 40 ohm of rppd with two cap_cmim
of 4.5 pF to GND. The steps bench gave steps within 0.52 dB at tt, but
DUMP's share of C2's voltage at code 3 was only 16 dB below C2's own signal.
A probe current into DUMP showed the path. VCC moved by 0.14 of DUMP's RF
voltage through the feed, and C2 followed VCC through LL with a gain of
1.2. The dumped current must therefore see a lower impedance to GND than
VCC does through the feed. Six pieces of 8.4 pF (75 um, the MIM.g limit)
gave 31.2 dB at tt but 28.9 dB at fast_cold, where the resistors and the
capacitors are both at their low ends. The feed was raised to 47 ohm and a
seventh piece was added. That feed later proved too stiff a drop for a
strong input (see below).

Common-base units lagging Q1 on a supply ramp
---------------------------------------------

With the steering array in place of Q2, a 100 ns supply ramp to 2.1 V with
EN tied high gave the common-base devices a peak VCE of 1.29 V at
fast_cold, 1.42 V at slow_cold, 1.47 V at tt and 1.80 V at slow_hot. Every
unit base, unit 0 included, charges from B2 through a PMOS switch whose
gate drive is only B2 itself, so the bases stay near ground until B2 passes
the threshold and then trail it by tens of nanoseconds. Q1 comes up with
the reference and pulls CX down to the trailing bases while C2 is already
at VCC. Switches six times wider still reached 1.28 V at tt. CF on the
reference node was raised from 2.4 pF to 9.6 pF, which holds Q1 off until
the bases are up, and the peak fell to 1.12 to 1.18 V at the four corners.

Cascode node held at ground on a supply ramp
--------------------------------------------

A supply ramp from 0 to 2.1 V in 100 ns with EN tied high put Q2's VCE at
1.46 to 1.72 V over the corners on the schematic. C2 followed VCC through
LL, and the header only conducted above about 1.1 V, so B2 and Q1 came up
late while the 3.0 pF reservoir from CX to GND held CX near ground. The
reservoir was split into 1.35 pF to GND (CHL) and 1.65 pF to VCC (CHU), so
that CX follows about half of VCC on a ramp and is still held on an EN edge,
where VCC stands still. Three attempts came before it. An equal split with
RH at 10 kohm met the 100 ns ramp but reached 1.43 to 1.58 V on a 10 ns
ramp, because CX lagged HOLD through RH. Lowering RH to 2.5 kohm fixed that.
A 2:1 split (2.0 pF to VCC) overshot the other way, with CX near 0.6 VCC
and Q1 at 1.29 to 1.32 V. The split must exceed an even one by about CX's
own capacitance to ground, and no more.

IREF shorted to B1 by a TopMetal1 strap
---------------------------------------

When CF2 moved to the core's left edge under Cdc to make room for DUMP's
seventh piece, LVS found IREF and B1 merged. The TopMetal1 strap that joins
Cdc's and Cbe's top plates to the B1 bus ran the full width of the left
edge and crossed CF2's top plate. The strap now starts at Cdc's right part,
clear of CF2.

Model of the gain states high at code 1
---------------------------------------

The first model of the gain states scaled the common-base stage's current
by the steered share alone, and its S21 at code 1 came out 0.56 dB above the
transistors' at tt, against the 0.5 dB row. Every unit's base is bypassed on
its own, so C2's voltage reaches through C_mu only the bases of the units on
C2, and this steers current between the two groups in proportion to
s(1-s). A single lumped common-base device shares one base node and cannot
show it. A steered conductance s(1-s) gm2 k from C2 to DUMP was added, with
k fitted to the core's three-port at code 1 (0.019 to 0.021 over the
corners), and the largest error over the codes fell to 0.16 to 0.26 dB. The
same independence of the unit bases left out the noise of their base
resistances, so the code-3 noise figure read 0.77 dB low at tt. The model
now adds s(1-s) times the collector noise of Q2's rb and re, and the
difference is 0.07 dB at tt.

Delay buffers on SEN in the logic's clock tree
----------------------------------------------

SEN clocks the gain register and also enables the shift register as data.
The flow's clock tree builder took the data gates on SEN for clock gates
and put about 165 delay buffers on SEN to balance their insertion delay
against the three SEN flops. Setup repair then stalled at -0.75 ns and
stopped with ODB-0445, and a second try failed detailed placement
(DPL-0036). Two other ways were tried and dropped. A tree on SCLK alone left
SEN driving 19 loads, above the Liberty's fanout limit of 8. Stopping SEN's
clock at its data pins with set_sense crashed OpenROAD once remove_buffers
deleted one of those pins, which the flow's rewritten SDC still named. The
tree is now built with -no_insertion_delay and -apply_ndr none, and the
routed logic has 0.14 ns of hold slack and 9.7 ns of setup slack.

Logic core too small for the power grid
---------------------------------------

A core of 49 um square failed the flow's power grid step (PDN-0185),
because the TopMetal1 straps had no room. The core is 79.7 um square in a
die of 120 um.

DUMP saturates at code 3 under a strong input
---------------------------------------------

The large-signal sweep of code 3 showed the QD units' collector-base
junction forward from about -21.6 dBm per tone at tt and -24.7 dBm at
fast_cold, below code 0's own rating. Q1's mean current rises with the
input, because its base-emitter junction rectifies the signal into the
resistive base feed, and DUMP's 47 ohm feed dropped that current. With two
tones the drop also follows their 40 MHz beat, where DUMP's 59 pF is 67 ohm.
On the extracted core at -10 dBm per tone, code 3, fast_cold, DUMP's mean
fell to 1.41 V and its least value to 0.94 V. QD's least VCB was -0.85 V,
code 3's gain was 3.2 dB against its small-signal 1.0 dB (steps bench), and
IM3 was -22.5 dBm.

An RC feed cannot hold both DUMP's DC level and its isolation from C2,
because the isolation scales with the feed resistance times the
decoupling. Three feeds were tried in the twotone and steps benches on the
schematic core at fast_cold, code 3, -10 dBm per tone (the 47 ohm feed
there gives a least VCB of -0.84 V and 30.4 dB of isolation):

* 23.6 ohm (eight rppd): least VCB -0.38 V, isolation 25.6 dB, below the
  30 dB row.
* 23.6 ohm with twice the decoupling (118 pF, 40% more core area): least
  VCB -0.31 V, isolation 31.8 dB.
* DUMP tied to VCC (0.05 ohm): least VCB +0.19 V, but isolation 11.9 dB.

The fix is the feed coil that the plan allowed. A 10 nH coil Ld (Q 15)
outside the core runs from VCC to DUMP, which became a port of lna_core,
and the 47 ohm of rppd stay in parallel to damp Ld against the decoupling
near 210 MHz. On the extracted core at the same point, QD's least VCB is
+0.02 V, DUMP's mean 2.00 V, code 3's gain 1.5 dB and IM3 -34.0 dBm. The isolation is 30.6 dB at fast_cold and 32.6 dB
at tt (steps bench). A 5 nH coil held DUMP higher but gave 28.7 dB of
isolation on the schematic core.

Common-base units overstressed on the recovery from a supply dip
----------------------------------------------------------------

A dip of VCC from 2.1 V to 1.2 V for 1 us with 100 ns edges, with EN and
VDD held, put the common-base devices at a peak VCE of 1.456 V at slow_cold
on the extracted core (brownout bench). Unlike a ramp from 0 V, the
reference stays on through the dip, so Q1 keeps its current and holds CX
one Vbe below the unit bases. B2 falls to 1.10 V in the dip and rises again
only through the divider, about 2 kohm at B2, against the 12.2 pF bypass to
GND and the 3.9 pF of the eight bases that hang on B2. At the end of the
rising edge, on the schematic at slow_cold, B2 was still 0.28 V below its final 1.84 V and unit 0's base
trailed it by another 56 mV, while C2 and DUMP were already at VCC through
LL and Ld. The peak falls on the units that are off, the QD units at code 0
and the QL units at code 3.

B2's DC level follows VCC with a slope of about 0.8, set by R1 and the
header against R2 and QD. The bottom plates of the bypass (CB1 to CB3) were
moved from GND to VCC, so that 12.2 pF of the 16.1 pF at B2 now carries B2
by 0.76 of a fast step of VCC and the divider makes up only the rest. On an
EN edge VCC stands still, and the bypass holds B2 as before. A split with
two of the three pieces on VCC, a share of 0.50, gave 1.280 V at slow_cold
on the schematic, 20 mV inside the limit, and was not kept.

In the layout the unit bypasses' bottom plates had reached GND through the
bottom plates of the B2 bypass. They now drop onto the bottom plate of the
first piece of DUMP's decoupling. The model reads B2's bypass from the
netlist and holds it at AC ground whether it sits on GND or on VCC.

The brownout bench runs the dip at codes 0 and 3 and prints every HBT's
largest VCE, on the extracted core at 2.1 V:

=========== ============== ==============
corner      before (V)     after (V)
=========== ============== ==============
tt          1.355          1.134
slow_cold   1.456          1.202
slow_hot    1.417          1.145
fast_cold   1.330          1.151
=========== ============== ==============

The largest VCE over the 100 ns supply ramp fell from 1.169 to 1.226 V to
1.101 to 1.151 V (powerup). The largest VCE over the EN edges (1.132 to
1.158 V) and the turn-on time (0.17 to 0.23 us) did not move. S21 moved by
at most 0.02 dB and the noise figure at tt by 0.001 dB. S11 moved by up to
0.43 dB (-18.64 to -18.21 dB at fast_cold), because B2 now reaches ground
through the supply's decoupling, and its worst corner (slow_hot, -13.55 dB)
did not get worse. The model's S21 error rose by at most 0.02 dB.

Output match drawn with its TopVia1 stack unenclosed
----------------------------------------------------

The first drawing of the output match failed the kit's DRC with 51
violations of TV1.d (TopMetal1 enclosure of TopVia1 at least 0.42 um). The
strap that joins Rd's lower end to the Cdec top plates was painted exactly
over the via stack, and Magic draws TopMetal1 only over the contact area.
The strap now overlaps the stack by 0.5 um on every side, and the cell is
DRC and LVS clean (signoff/output_match.toml).

Function bench with coarser forced steps
----------------------------------------

CI's CPU time rose to about 110 min with the supply-dip bench and the drawn
output match, against an aim of 90 min, and the function bench takes 42 min
of it over its four corners. Its step marker, a triangle with a corner every
20 ps under the tone, gives 131,029 time points at tt: after each breakpoint
ngspice's transient (dctran.c) drops to first order and limits the step to a
tenth of the breakpoint spacing, and lets it grow from there, so the median
step under the tone is 3.5 ps, not 20 ps. A trial with a
corner every 40 ps (`signoff sim signoff/lna.toml function --corner tt`,
extracted blocks) gave 72,448 points and 4 min 45 s of CPU, but the gain at
code 0 fell from 17.845 to 17.794 dB and that at code 3 from -0.306 to
-0.371 dB, moving away from the AC figure of 17.907 dB, because Gear's
damping grows with the step. That is more than the 0.02 dB that the bench's
trim was held to. A second trial replaced the triangle with a 25 GHz sine
behind 10 ohm into 1 pF, which sets no breakpoint and leaves the steps to
the truncation error; it had not finished after 16 min at tt, longer than
the triangle's run, and was stopped.

The third trial kept the 40 ps triangle and integrated with the trapezoidal
rule, which does not damp. At the four corners the gain at code 0 moved by
+0.002 to +0.010 dB and at code 3 by +0.004 to +0.009 dB against the 20 ps
Gear run, the settling times by under 0.04 ns and the turn-on by under
0.05 ns, with no convergence failure. The bench took 4 min 26 s to 7 min
19 s of CPU a corner, against about 10 min in the sign-off run, and it now
runs this way.

Noise contributors without the B2 bypass on VCC
-----------------------------------------------

After the B2 bypass (CB1 to CB3) moved its bottom plates from GND to VCC for
the supply dip, sweeps/noise_contributors.py stopped with "no group for core
element x33 (cap_cmim on b2 vcc)", because it grouped the bypass by its
plates B2 and GND, and that failed record was committed as the table. The
generator now groups a cap_cmim from B2 to VCC with the cascode bias, a test
case in tests/test_noise_groups.py holds it, and the table was written again
from the noise bench at tt: the bypass and the rest of the cascode bias give
0.009% of the output noise at code 0 and 0.020% at code 3.

Pad capacitance of the first rf_esd drawing
-------------------------------------------

The first rf_esd drawing left 3 um between the two diode cells and joined
their PAD bars with a Metal2 strap and a Metal3 strap over it. The cell then
added 82.0 fF at slow_hot against its 80 fF row (`signoff sim
signoff/rf_esd.toml esd_capacitance --corner slow_hot`, extracted). The kit
cells' own interleaved combs already carry about 24.6 fF to the rails,
measured by extracting the two bare cells, and the straps added about
2.6 fF, where the pad plan had left about 25 fF for all the metal. The
pad diode is now mirrored and placed 0.6 um from the other cell, so that
the two PAD bars lie one on the other and no PAD strap is drawn. The pad's
wiring fell to 24.7 fF, about the bare cells' own, and the cell adds
79.5 fF at slow_hot. Nothing is left to trim in the drawing.

Swap fault that shorted the pad to VCC
--------------------------------------

The first patch of the planted fault rf_esd_diode_swapped placed the pad
diode unmirrored and left the full VCC via array of the design in place.
The vias then fell on the moved PAD bar, and the kit's LVS deck saw one net
PAD|VCC, so the netlist generator stopped on a terminal of no labelled
net. The patch now also keeps the VCC vias within the moved bar, so that
the fault is a clean swap of the diode's pad and supply terminals, which
LVS reports as a diodevdd_2kv on (gnd pad vcc).

S11 cost of the diodes at fast_cold
-----------------------------------

With Le at 0.7 nH the diodes cost 0.50 to 0.55 dB of S11 at fast_cold in
code 3 against the same circuit without them, at every Lb from 9.5 to
10.1 nH (esd_cost bench, extracted blocks), against the 0.5 dB of the row
esd_s11_cost. The pad capacitance detunes that code's match, whose S11 is
the worst of the corner. Le went to 0.75 nH, where the cost is 0.46 dB
(0.49 to 0.51 dB at 0.72 nH and 0.41 to 0.42 dB at 0.78 nH), and Lb to
10.2 nH, which sets the worst S11 of slow_hot (-14.02 dB) and of fast_cold
(-13.68 dB, code 3) about equal.

Noise contributors without a group for the pad diodes
-----------------------------------------------------

With rf_esd at both pads, sweeps/noise_contributors.py stopped with "no
group for device d.xdut.xesdin.xd1.diodevdd_2kv" and wrote a failed record
as its table. The generator now groups every device under xdut.xesdin and
xdut.xesdout as RFIN_protection and RFOUT_protection, a test case in
tests/test_noise_groups.py holds both, and the table was written again at
tt: the input's diodes give 0.017% of the output noise at code 0.

Operating point of the header fault with the pad diodes
-------------------------------------------------------

With rf_esd at both pads, the planted fault header_from_en (the cascode
divider's header driven from EN) was no longer caught: the sparam bench's
operating point failed at fast_cold ("Transient op failed, timestep too
small"), so the fault run of spec:s21 gave no value there and signoff
counted no item as failed. Without the diodes, or with only the input's,
the same faulted circuit converged, but to a different state at each try
(S21 of 18.0 dB and of -30.1 dB at fast_cold). With the divider open, CX
and B2 have no unique DC solution. Ties of 1e12 ohm on every node (ngspice's
rshunt) converged at fast_cold but failed at slow_hot, and gmin and source
stepping or more iterations did not help. Ties of 1e11 ohm converge at
every corner, where the faulted amplifier gives S21 of -48 to -55 dB, as
the dead cascode should. The sparam bench now sets rshunt=1e11, which moves
the healthy amplifier's supply current by under 0.1% and its S21 by under
0.01 dB.

Diode current read with its capacitance current
-----------------------------------------------

The first stepped sweep read each ESD diode's current as ngspice's id of
the diode, which includes its junction capacitance's current. A diode to
VCC, reverse-biased throughout, then read 6 uA at -20 dBm. The sweep now
saves capcur beside id and subtracts it, so that the tables give the
conduction current alone.

Unsettled bias in short power steps
-----------------------------------

The stepped sweep first held each low-power step for 55 ns. The bias
already moves at -32 dBm with two tones, and the supply current drifted by
0.8 to 1.9% between the last two windows of a step, against the 0.5% bound.
With the 0.85 GHz jammer it drifted by 1.5% at -30 dBm. The low steps now
last 80 ns, and every jammer step 115 ns (200 ns at +10 dBm). The top steps
of +4 to +10 dBm still last 160 ns, which the bias feed's 22 to 40 ns time
constant at those powers does not reach, so most runs' top steps are marked
unsettled in their tables.

Gear's damping on the -30 dBm tone
----------------------------------

With Gear integration and a 20 ps step limit the jammer sweep read the
-30 dBm tone's gain at 17.80 dB, about 0.1 dB under the AC figure, because
Gear's damping grows with the step. The step limit is 10 ps in
sweeps/steps.sp.

Third attempt on the +10 dBm two-tone run
-----------------------------------------

The third attempt on the two-tone run of +10 dBm per tone at code 3 and tt
used Gear with reltol=1e-4 and brought the tones in over 3 ns. It stops on
"time step too small" in a Q1 unit 136 ns into the step, as the earlier two
did, because the stop falls on a peak of the two-tone envelope, where Q1's
emitter-base junction is driven to about -8 V, and not at the turn-on. The
run stays a failed row of its table and an open item, with the figures of
its last two windows before the stop.
