v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF pad protection} -200 -300 0 0 0.4 0.4 {}
T {Pad to the rails} 100 -240 0 0 0.3 0.3 {}
N 100 -160 240 -160 {lab=VCC}
N 240 -160 240 -130 {lab=VCC}
N 100 0 480 0 {lab=PAD}
N 240 -70 240 0 {lab=PAD}
N 480 0 480 70 {lab=PAD}
N 480 130 480 200 {lab=GND}
N 100 200 480 200 {lab=GND}
N 420 100 450 100 {lab=VCC}
N 180 -100 210 -100 {lab=GND}
N 180 -100 180 -40 {lab=GND}
C {iopin.sym} 100 0 0 1 {name=p1 lab=PAD}
C {iopin.sym} 100 -160 0 1 {name=p2 lab=VCC}
C {iopin.sym} 100 200 0 1 {name=p3 lab=GND}
C {lab_pin.sym} 180 -40 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 420 100 0 0 {name=l2 lab=VCC}
C {sg13g2_pr/diodevdd_2kv.sym} 240 -100 0 0 {name=DP
model=diodevdd_2kv
m=1
spiceprefix=X}
T {The kit's 2 kV HBM cell, pad to VCC.
Its 35 um2 junction adds about 19 fF
reverse-biased by VCC, and its well
diode sits on VCC, off the pad. The
4 kV cell would double both.} 270 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/diodevss_2kv.sym} 480 100 0 0 {name=DN
model=diodevss_2kv
m=1
spiceprefix=X}
T {The kit's 2 kV HBM cell, GND to pad.
About 33 fF at the pad's 0 V. It starts
to conduct near 0.64 V of pad swing at
27 C and 0.53 V at 85 C.} 520 60 0 0 0.15 0.15 {}
