v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter, VDD to VCC} -300 -360 0 0 0.4 0.4 {}
C {ipin.sym} -300 -240 0 0 {name=p1 lab=U}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VCC}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=GND}
C {opin.sym} -300 -80 0 0 {name=p5 lab=SL}
C {opin.sym} -300 -40 0 0 {name=p6 lab=SD}
T {U high sends the unit to DUMP.
SL is high and SD low at
code 0.} -300 0 0 0 0.15 0.15 {}
T {Input inverter on VDD} -100 -260 0 0 0.3 0.3 {}
C {lab_pin.sym} -80 0 0 0 {name=l0 lab=U}
N -80 0 -20 0 {lab=U}
N -20 -60 -20 60 {lab=U}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MI1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MI2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
N 20 -90 20 -120 {lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VDD}
N 20 -30 20 30 {lab=UB}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=GND}
N 20 90 20 200 {lab=GND}
T {Thin oxide only here, on
VDD. UB drives MN2, so the
two inputs of the latch are
driven in opposition.} -100 240 0 0 0.15 0.15 {}
T {Latch on VCC} 280 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP1
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MP2
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
T {The latch PMOS are long and
narrow, so the input NMOS at
VDD = 1.08 V overpower them.} 640 -250 0 0 0.15 0.15 {}
N 320 -70 320 70 {lab=SL}
N 620 -70 620 70 {lab=X}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=SL}
C {lab_pin.sym} 620 40 0 1 {name=l5 lab=X}
N 320 -20 580 -20 {lab=SL}
N 580 -20 580 -100 {lab=SL}
N 620 20 280 20 {lab=X}
N 280 20 280 -100 {lab=X}
N -20 160 280 160 {lab=U}
N -20 60 -20 160 {lab=U}
N 280 160 280 100 {lab=U}
N 20 0 150 0 {lab=UB}
N 150 0 150 40 {lab=UB}
C {lab_pin.sym} 150 20 0 0 {name=l17 lab=UB}
N 150 40 540 40 {lab=UB}
N 540 40 540 100 {lab=UB}
N 540 100 580 100 {lab=UB}
C {lab_pin.sym} 320 -100 0 1 {name=l6 lab=VCC}
C {lab_pin.sym} 620 -100 0 1 {name=l7 lab=VCC}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=GND}
C {lab_pin.sym} 620 100 0 1 {name=l9 lab=GND}
N 320 -130 320 -200 {lab=VCC}
N 620 -130 620 -200 {lab=VCC}
N 320 130 320 200 {lab=GND}
N 620 130 620 200 {lab=GND}
T {Weak pull to code 0} 380 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MW
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 420 -100 0 1 {name=l11 lab=VCC}
N 420 -130 420 -200 {lab=VCC}
N 420 -70 420 -40 {lab=SL}
N 420 -40 320 -40 {lab=SL}
T {Always on. With VDD absent
both inputs are off, and it
lifts SL to VCC, which is code
0. About 1 uA flows only
while U is high. Minimum
width and the HV PCell's
longest length.} 440 -200 0 0 0.15 0.15 {}
T {Output inverter on VCC} 760 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MPO
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MNO
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
N 580 -20 780 -20 {lab=SL}
N 780 -100 780 100 {lab=SL}
C {lab_pin.sym} 820 -100 0 1 {name=l12 lab=VCC}
C {lab_pin.sym} 820 100 0 1 {name=l13 lab=GND}
N 820 -130 820 -200 {lab=VCC}
N 820 130 820 200 {lab=GND}
N 820 -70 820 70 {lab=SD}
N 820 0 900 0 {lab=SD}
C {lab_pin.sym} 900 0 0 1 {name=l14 lab=SD}
T {SD follows U. Both switches of
a pair take SL and SD, so they
never conduct together, and with
VDD absent the pair returns to
code 0.} 840 140 0 0 0.15 0.15 {}
N 320 -200 820 -200 {lab=VCC}
C {lab_pin.sym} 820 -200 0 1 {name=l15 lab=VCC}
N 20 200 820 200 {lab=GND}
C {lab_pin.sym} 820 200 0 1 {name=l16 lab=GND}
