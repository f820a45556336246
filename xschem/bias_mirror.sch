v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -400 -320 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -160 0 0 {name=p2 lab=B1}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -80 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VCC}
C {iopin.sym} -400 0 0 0 {name=p6 lab=GND}
T {Reference, diode-connected through RM} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
T {Unit 1 of 4. Four Nx=1
units against Q1's 140
emitters give N = 35.
Four units rather than
one halve the spread of
the ratio.} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=BREF}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=GND}
T {Unit 2 of 4, N = 35} 160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=BREF}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=GND}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=GND}
T {Unit 3 of 4, N = 35} 360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=IREF}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=BREF}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=GND}
T {Unit 4 of 4, N = 35} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RM
w=0.5e-6
l=344.3e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=IREF}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=BREF}
T {175 kohm, 35 x RF at the
same width, so the drop of
the reference's base
current equals the drop
of Q1's across RF.} 760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CL
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l19 lab=IREF}
C {lab_pin.sym} 1000 30 0 1 {name=l20 lab=BREF}
T {0.1 pF (8 um). It cancels
most of the pole of RM at
BREF.
Without it the reference
node overshot 90% on a 5%
step of IREF (fast_cold).
The drawn RM and BREF add
17 fF across RM and 31 fF
to GND, and a larger CL
overshoots the supply
current at turn-on.} 960 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RF
w=0.5e-6
l=9.57e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l21 lab=IREF}
C {lab_pin.sym} 1200 30 0 1 {name=l22 lab=B1}
T {5.0 kohm. It shunts B1 and
adds about 0.1 dB of noise
figure against an open
feed. Larger values raise
the base-current drop,
55 mV at slow_hot, and
its sensitivity to beta.} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CF
model=cap_cmim
w=56.57e-6
l=56.57e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l23 lab=IREF}
C {lab_pin.sym} 1400 30 0 1 {name=l24 lab=GND}
T {CF and CFB, 9.6 pF in two
pieces under the MIM.g
limit, with CF2 the
dominant pole of the
reference loop. They hold
Q1 off on a 100 ns supply
ramp until the switched
common-base bases are up.} 1360 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CFB
model=cap_cmim
w=56.57e-6
l=56.57e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l49 lab=IREF}
C {lab_pin.sym} 1500 30 0 1 {name=l50 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CF2
model=cap_cmim
w=33e-6
l=33e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l47 lab=IREF}
C {lab_pin.sym} 1600 30 0 1 {name=l48 lab=GND}
T {1.6 pF. CF and CF2 give
11.2 pF. CF2 is drawn
apart from CF, beside
the HBT array.} 1560 50 0 0 0.15 0.15 {}
T {Enable inverter and reference short} 0 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=VCC}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=ENB}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VCC}
T {HV device because VCC
exceeds the thin-oxide
limit. 2 um raises ENB,
which drives both switch
gates, in about 1 ns.} 60 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 470 0 1 {name=l29 lab=ENB}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 20 530 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 20 500 0 1 {name=l32 lab=GND}
T {Minimum HV length, half
the PMOS width for a
threshold near VCC/2.} 60 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MD
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 370 0 1 {name=l33 lab=IREF}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 420 430 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 420 400 0 1 {name=l36 lab=GND}
T {Shorts IREF while EN is
low. 4 um is at most
760 ohm (slow_hot), which
holds the node under
80 mV with 100 uA.} 460 420 0 0 0.15 0.15 {}
