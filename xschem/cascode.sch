v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input stage} 0 -320 0 0 0.4 0.4 {}
C {iopin.sym} 100 80 0 1 {name=p1 lab=IN}
C {iopin.sym} 100 -180 0 1 {name=p2 lab=B1}
C {iopin.sym} 760 80 0 0 {name=p3 lab=E1}
C {iopin.sym} 420 -180 0 0 {name=p4 lab=CX}
C {iopin.sym} 500 0 0 0 {name=p5 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=Cdc model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
N 200 30 200 80 {lab=IN}
N 100 80 200 80 {lab=IN}
N 200 -30 200 -60 {lab=B1}
N 200 -60 340 -60 {lab=B1}
N 100 -180 200 -180 {lab=B1}
N 200 -180 200 -60 {lab=B1}
T {Cdc: 4.9 pF, -j20 ohm at
1.6 GHz, small against Zopt.
Under the 5,625 um2 MIM limit.} 220 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1[13:0] model=npn13G2 spiceprefix=X Nx=10}
N 340 -60 340 0 {lab=B1}
N 340 0 380 0 {lab=B1}
N 420 -30 420 -180 {lab=CX}
N 420 0 500 0 {lab=GND}
N 420 30 420 80 {lab=E1}
T {Q1: 14 units of Nx=10
(140 emitters), 3.25 mA and
VCE 0.97 V at tt. The low
current density lets beta,
not rb, set Gopt. Four
reference units make N = 35.} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=Cbe model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 340 -60 640 -60 {lab=B1}
N 640 -60 640 -30 {lab=B1}
N 640 30 640 80 {lab=E1}
N 420 80 640 80 {lab=E1}
N 640 80 760 80 {lab=E1}
T {Cbe: 0.35 pF brings Ropt of
the input stage to 49 ohm at
tt on the extracted core,
where 30 fF of B1 to E1
wiring adds to it. Bottom
plate on E1.} 660 -20 0 0 0.2 0.2 {}
