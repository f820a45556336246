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

Q1 overstressed at the enable edge (open)
-----------------------------------------

With VCC at 2.1 V, B2 rises in about 30 ns (R1 with the 12 pF bypass), while
Q1 needs about 100 ns to turn on because the 100 uA reference must charge
Cdc through Rfeed. Q2 then lifts CX, and Q1's VCE peaks at 1.58 to 1.67 V
for 50 to 80 ns while Q1 carries under 10 uA. A slower header drive was
tried and moved the stress to Q2 (1.9 to 2.1 V at slow_hot), so it was not
kept. Clamps of two diode-connected npn13G2 in series from CX to GND and
from VCC to CX were tried next. With Nx=10 they held Q1's peak to 1.16 V at
slow_hot and 1.30 V at tt, but only to 1.48 V at slow_cold, where two Vbe
clamp near 1.45 V, and their leakage raised the standby current to 1.3 uA
at slow_hot, above its 1 uA goal. They were not kept either. The DC rows are
not affected. This case is open and listed in
signoff/pending.

Q2 above 1.3 V after the disable edge (open)
--------------------------------------------

After EN falls, Q1's decaying current pulls CX down before the keeper's tens
of nA restore VCC / 2. Q2's VCE peaks at 1.29 to 1.40 V at 2.1 V and stays
above 1.3 V for up to 0.68 us at slow_cold, with Q2 off. This case is open
together with the one above.
