v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output match} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=C2}
C {iopin.sym} -200 -120 0 0 {name=p2 lab=RFOUT}
C {iopin.sym} -200 -80 0 0 {name=p3 lab=VCC}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=GND}
T {Load resistor and series output capacitor} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=RL
w=4e-6
l=5.5e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 240 -30 0 1 {name=l3 lab=C2}
C {lab_pin.sym} 240 30 0 1 {name=l4 lab=VCC}
T {374 ohm raises the load's Q, which
steepens the gain's rise into the band
and its fall below it. S21 is near
18 dB at tt and K stays above 5.} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=Cout
model=cap_cmim
w=28e-6
l=28e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=RFOUT}
C {lab_pin.sym} 480 30 0 1 {name=l6 lab=C2}
T {1.2 pF (about 84 ohm at 1.6 GHz) with LL
transforms 50 ohm up to the collector
load, and blocks DC at RFOUT. Its
bottom plate sits on C2, where the
tank absorbs its substrate capacitance.} 440 50 0 0 0.15 0.15 {}
T {Damped supply decoupling} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=Rd
w=40e-6
l=0.6e-6
model=rppd
body=GND
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 270 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 0 330 0 1 {name=l12 lab=DEC}
T {5.6 ohm, close to sqrt(1 nH / 34 pF)
of 5.4 ohm, damps the bond wire
resonance near 0.9 GHz. The VCC node
then peaks at 8 ohm instead of 90 ohm.} -40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 240 300 0 0 {name=Cdec1
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 240 270 0 1 {name=l13 lab=DEC}
C {lab_pin.sym} 240 330 0 1 {name=l14 lab=GND}
T {One of four 8.45 pF units
(the MIM.g maximum). The
34 pF bank holds VCC near
6 ohm at 1.6 GHz.} 200 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 300 0 0 {name=Cdec2
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l15 lab=DEC}
C {lab_pin.sym} 420 330 0 1 {name=l16 lab=GND}
T {One of four 8.45 pF units
(the MIM.g maximum). The
34 pF bank holds VCC near
6 ohm at 1.6 GHz.} 380 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=Cdec3
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l17 lab=DEC}
C {lab_pin.sym} 600 330 0 1 {name=l18 lab=GND}
T {One of four 8.45 pF units
(the MIM.g maximum). The
34 pF bank holds VCC near
6 ohm at 1.6 GHz.} 560 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 300 0 0 {name=Cdec4
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 780 270 0 1 {name=l19 lab=DEC}
C {lab_pin.sym} 780 330 0 1 {name=l20 lab=GND}
T {One of four 8.45 pF units
(the MIM.g maximum). The
34 pF bank holds VCC near
6 ohm at 1.6 GHz.} 740 350 0 0 0.15 0.15 {}
