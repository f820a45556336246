v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode base bias} -400 -320 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=B2}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=CX}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VCC}
C {iopin.sym} -400 0 0 0 {name=p6 lab=GND}
C {iopin.sym} -400 40 0 0 {name=p7 lab=BD}
C {iopin.sym} -400 80 0 0 {name=p8 lab=BOFF}
T {EN is not used inside. The
header runs from ENB. BD is
brought out for the headroom
benches.} -400 120 0 0 0.15 0.15 {}
T {Divider, header and bypass} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MH
l=0.4u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TOP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VCC}
T {Opens the divider at its
top while EN is low, so B2
falls through R2A, R2B and QD.
Two 10 um fingers give 280
to 450 ohm, counted into
R1.} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1
w=0.5e-6
l=4.1e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=TOP}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=B2}
T {2.2 kohm. With the header
it puts B2 about 0.25 V
below VCC and balances
the largest VCE of Q1 and
Q2 at 2.1 V. A 10% error
in R1 moves CX by only
25 mV.} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 -60 0 0 {name=R2A
w=0.5e-6
l=5.67e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -90 0 1 {name=l7 lab=B2}
C {lab_pin.sym} 400 -30 0 1 {name=l8 lab=BOFF}
C {sg13g2_pr/rppd.sym} 400 60 0 0 {name=R2B
w=0.5e-6
l=13.52e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 30 0 1 {name=l39 lab=BOFF}
C {lab_pin.sym} 400 90 0 1 {name=l40 lab=BD}
T {R2 in two parts, 10 kohm
in all. The tap BOFF sits
0.3 V below B2 and holds
the bases of the steering
units that are off. CX is
close to the drop across
R2A and R2B, so they set
CX near 1.0 V with about
0.1 mA.} 360 110 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=BD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=BD}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=GND}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=GND}
T {Nx=2 at 0.1 mA runs the
current density of the
steering units (about 50 uA
an emitter), so its Vbe
tracks theirs.} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CB1
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=B2}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=VCC}
T {1 of 3. 52 um (2,704 um2,
under rule MIM.g) is
4.06 pF, 12.2 pF in all.
Bottom plates on VCC, so
that B2 follows a step of
VCC by 0.76 against its DC
slope of 0.8 while Q1 is
on. Kept to GND, B2 lagged
a dip's recovery by 0.28 V
and the units' VCE reached
1.46 V at slow_cold.} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CB2
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l15 lab=B2}
C {lab_pin.sym} 1000 30 0 1 {name=l16 lab=VCC}
T {2 of 3, 4.06 pF to VCC} 960 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CB3
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 lab=B2}
C {lab_pin.sym} 1200 30 0 1 {name=l18 lab=VCC}
T {3 of 3, 4.06 pF to VCC} 1160 50 0 0 0.15 0.15 {}
T {Cascode node keeper} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MKU
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=CX}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=CX}
C {lab_pin.sym} 20 400 0 1 {name=l22 lab=VCC}
T {Upper half. Minimum width
and the longest length of
the HV PCell (10 um)
keep the pair at 30 to
110 nA. It holds CX at
VCC/2 while EN is low, so
Q1 and Q2 share the supply.} -40 450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MKL
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 320 370 0 1 {name=l23 lab=CX}
C {lab_pin.sym} 280 400 0 0 {name=l24 lab=GND}
C {lab_pin.sym} 320 430 0 1 {name=l25 lab=GND}
C {lab_pin.sym} 320 400 0 1 {name=l26 lab=CX}
T {Lower half, identical to
MKU and in its own well
(bulk on CX). The pair
adds 14 fF at CX, 0.1% of
the node's admittance at
1.6 GHz.} 260 450 0 0 0.15 0.15 {}
T {Cascode node reservoir} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RH
w=0.5e-6
l=4.8e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 770 0 1 {name=l35 lab=CX}
C {lab_pin.sym} 0 830 0 1 {name=l36 lab=HOLD}
T {About 2.5 kohm, with no DC
current. It hides CHL and
CHU at 1.6 GHz, where 0.4 mS
sits beside Q2's gm of about
0.12 S. Against 10 kohm it
lets CX follow HOLD within a
few ns on a fast supply ramp.} -40 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CHL
model=cap_cmim
w=30.2e-6
l=30.2e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l37 lab=HOLD}
C {lab_pin.sym} 300 830 0 1 {name=l38 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CHU
model=cap_cmim
w=33.4e-6
l=33.4e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l43 lab=HOLD}
C {lab_pin.sym} 600 830 0 1 {name=l44 lab=VCC}
T {Lower half, 1.35 pF. On an
EN edge VCC stands still, so
both halves hold CX as 3.0 pF,
14 times Q2's base-emitter
capacitance (0.22 pF), which
carries CX with B2.} 260 850 0 0 0.15 0.15 {}
T {Upper half, 1.65 pF, bottom
plate on VCC. On a supply ramp
the halves divide VCC, so CX
follows about VCC/2 while B2
and Q1 are still off. CHU is
the larger by about the rest of
CX's capacitance to ground.
A 100 ns ramp to 2.1 V gives
1.10 to 1.11 V of largest VCE,
against 1.46 to 1.72 V with all
3.0 pF to GND.} 560 850 0 0 0.15 0.15 {}
