v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output match} -200 -260 0 0 0.4 0.4 {}
T {Load resistor and series output capacitor} 100 -200 0 0 0.3 0.3 {}
N 100 -80 480 -80 {lab=C2}
N 240 -80 240 -30 {lab=C2}
N 480 -80 480 -30 {lab=C2}
N 480 30 480 80 {lab=RFOUT}
N 480 80 640 80 {lab=RFOUT}
N 240 30 240 150 {lab=VCC}
N 100 150 240 150 {lab=VCC}
N 240 150 240 190 {lab=VCC}
N 240 250 240 290 {lab=DEC}
N 240 290 480 290 {lab=DEC}
N 480 290 480 300 {lab=DEC}
N 480 360 480 400 {lab=GND}
N 100 400 480 400 {lab=GND}
C {iopin.sym} 100 -80 0 1 {name=p1 lab=C2}
C {iopin.sym} 640 80 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} 100 150 0 1 {name=p3 lab=VCC}
C {iopin.sym} 100 400 0 1 {name=p4 lab=GND}
C {lab_wire.sym} 360 290 0 0 {name=l1 lab=DEC}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RL
w=4e-6
l=5.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
T {374 ohm raises the load's Q, which
steepens the gain's rise into the band
and its fall below it. S21 is near
18 dB at tt and K stays above 5.} 260 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 2 0 {name=Cout
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
T {1.2 pF (about 84 ohm at 1.6 GHz) with LL
transforms 50 ohm up to the collector
load, and blocks DC at RFOUT. Its top
plate is RFOUT and its bottom plate sits
on C2, where the tank absorbs its
substrate capacitance.} 520 -20 0 0 0.15 0.15 {}
T {Damped supply decoupling} 100 240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 240 220 0 0 {name=Rd
w=40e-6
l=0.6e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
T {5.6 ohm, close to sqrt(1 nH / 34 pF)
of 5.4 ohm, damps the bond wire
resonance near 0.9 GHz. The VCC node
then peaks at 8 ohm instead of 90 ohm.} 260 170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 330 0 0 {name=Cdec[3:0]
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X}
T {Four 8.45 pF units, each at
the MIM.g maximum of 75 um. The
34 pF bank holds VCC near 7 ohm
at 1.6 GHz.} 520 310 0 0 0.15 0.15 {}
