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
