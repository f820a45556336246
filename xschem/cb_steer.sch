v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-base steering array} -100 -560 0 0 0.4 0.4 {}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=C2}
C {iopin.sym} -100 100 0 1 {name=p2 lab=CX}
C {iopin.sym} 3640 -160 0 0 {name=p3 lab=DUMP}
C {iopin.sym} -100 300 0 1 {name=p4 lab=B2}
C {iopin.sym} -100 450 0 1 {name=p5 lab=BOFF}
C {iopin.sym} 3640 -260 0 0 {name=p6 lab=VCC}
C {iopin.sym} -400 -400 0 0 {name=p7 lab=GND}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=SL1}
C {ipin.sym} -400 -330 0 0 {name=p9 lab=SD1}
C {ipin.sym} -400 -300 0 0 {name=p10 lab=SL2}
C {ipin.sym} -400 -270 0 0 {name=p11 lab=SD2}
C {ipin.sym} -400 -240 0 0 {name=p12 lab=SL3}
C {ipin.sym} -400 -210 0 0 {name=p13 lab=SD3}
C {ipin.sym} -400 -180 0 0 {name=p14 lab=SL4}
C {ipin.sym} -400 -150 0 0 {name=p15 lab=SD4}
C {ipin.sym} -400 -120 0 0 {name=p16 lab=SL5}
C {ipin.sym} -400 -90 0 0 {name=p17 lab=SD5}
C {ipin.sym} -400 -60 0 0 {name=p18 lab=SL6}
C {ipin.sym} -400 -30 0 0 {name=p19 lab=SD6}
C {ipin.sym} -400 0 0 0 {name=p20 lab=SL7}
C {ipin.sym} -400 30 0 0 {name=p21 lab=SD7}
T {SLk high and SDk low (code 0)
send unit k to C2. SDk high
sends it to DUMP. Unit 0 always
conducts to C2.} -400 70 0 0 0.15 0.15 {}
N -100 -100 3020 -100 {lab=C2}
N 820 -160 3760 -160 {lab=DUMP}
N -100 100 3220 100 {lab=CX}
N -100 300 3240 300 {lab=B2}
N -100 450 3240 450 {lab=BOFF}
T {Unit 0} 160 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QL0[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 220 -30 220 -100 {lab=C2}
N 220 30 220 100 {lab=CX}
C {lab_pin.sym} 220 0 0 1 {name=l10 lab=GND}
N 180 0 180 375 {lab=BL0}
N 180 375 240 375 {lab=BL0}
C {lab_pin.sym} 180 200 0 0 {name=l11 lab=BL0}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 330 0 0 {name=MBL0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 200 330 0 0 {name=l12 lab=GND}
C {lab_pin.sym} 240 330 0 1 {name=l13 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 420 0 0 {name=MOL0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 200 420 0 0 {name=l14 lab=VCC}
C {lab_pin.sym} 240 420 0 1 {name=l15 lab=VCC}
N 240 360 240 390 {lab=BL0}
C {sg13g2_pr/cap_cmim.sym} 180 405 0 0 {name=CBL0 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 435 0 0 {name=l16 lab=GND}
T {QL0: 8 instances of Nx=1, like
every unit, at 51 uA each and
VCE 1.02 V at tt.
Its base network equals the
switched units', with the switch
to B2 held on and the one to
BOFF held off.} 40 500 0 0 0.15 0.15 {}
T {Unit 1} 560 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QL1[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 620 -30 620 -100 {lab=C2}
N 620 30 620 100 {lab=CX}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=GND}
N 580 0 580 375 {lab=BL1}
N 580 375 640 375 {lab=BL1}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=BL1}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 330 0 0 {name=MBL1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 600 330 0 0 {name=l22 lab=SD1}
C {lab_pin.sym} 640 330 0 1 {name=l23 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 420 0 0 {name=MOL1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 600 420 0 0 {name=l24 lab=SL1}
C {lab_pin.sym} 640 420 0 1 {name=l25 lab=VCC}
N 640 360 640 390 {lab=BL1}
C {sg13g2_pr/cap_cmim.sym} 580 405 0 0 {name=CBL1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 435 0 0 {name=l26 lab=GND}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QD1[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 820 -30 820 -160 {lab=DUMP}
N 820 30 820 100 {lab=CX}
C {lab_pin.sym} 820 0 0 1 {name=l27 lab=GND}
N 780 0 780 375 {lab=BD1}
N 780 375 840 375 {lab=BD1}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=BD1}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 330 0 0 {name=MBD1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 800 330 0 0 {name=l29 lab=SL1}
C {lab_pin.sym} 840 330 0 1 {name=l30 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 420 0 0 {name=MOD1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 800 420 0 0 {name=l31 lab=SD1}
C {lab_pin.sym} 840 420 0 1 {name=l32 lab=VCC}
N 840 360 840 390 {lab=BD1}
C {sg13g2_pr/cap_cmim.sym} 780 405 0 0 {name=CBD1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 435 0 0 {name=l33 lab=GND}
T {Unit 2} 960 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QL2[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 1020 -30 1020 -100 {lab=C2}
N 1020 30 1020 100 {lab=CX}
C {lab_pin.sym} 1020 0 0 1 {name=l2_20 lab=GND}
N 980 0 980 375 {lab=BL2}
N 980 375 1040 375 {lab=BL2}
C {lab_pin.sym} 980 200 0 0 {name=l2_21 lab=BL2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 330 0 0 {name=MBL2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1000 330 0 0 {name=l2_22 lab=SD2}
C {lab_pin.sym} 1040 330 0 1 {name=l2_23 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 420 0 0 {name=MOL2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1000 420 0 0 {name=l2_24 lab=SL2}
C {lab_pin.sym} 1040 420 0 1 {name=l2_25 lab=VCC}
N 1040 360 1040 390 {lab=BL2}
C {sg13g2_pr/cap_cmim.sym} 980 405 0 0 {name=CBL2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 435 0 0 {name=l2_26 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QD2[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 1220 -30 1220 -160 {lab=DUMP}
N 1220 30 1220 100 {lab=CX}
C {lab_pin.sym} 1220 0 0 1 {name=l2_27 lab=GND}
N 1180 0 1180 375 {lab=BD2}
N 1180 375 1240 375 {lab=BD2}
C {lab_pin.sym} 1180 200 0 0 {name=l2_28 lab=BD2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 330 0 0 {name=MBD2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1200 330 0 0 {name=l2_29 lab=SL2}
C {lab_pin.sym} 1240 330 0 1 {name=l2_30 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 420 0 0 {name=MOD2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1200 420 0 0 {name=l2_31 lab=SD2}
C {lab_pin.sym} 1240 420 0 1 {name=l2_32 lab=VCC}
N 1240 360 1240 390 {lab=BD2}
C {sg13g2_pr/cap_cmim.sym} 1180 405 0 0 {name=CBD2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 435 0 0 {name=l2_33 lab=GND}
T {Unit 3} 1360 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QL3[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 1420 -30 1420 -100 {lab=C2}
N 1420 30 1420 100 {lab=CX}
C {lab_pin.sym} 1420 0 0 1 {name=l3_20 lab=GND}
N 1380 0 1380 375 {lab=BL3}
N 1380 375 1440 375 {lab=BL3}
C {lab_pin.sym} 1380 200 0 0 {name=l3_21 lab=BL3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 330 0 0 {name=MBL3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1400 330 0 0 {name=l3_22 lab=SD3}
C {lab_pin.sym} 1440 330 0 1 {name=l3_23 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 420 0 0 {name=MOL3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1400 420 0 0 {name=l3_24 lab=SL3}
C {lab_pin.sym} 1440 420 0 1 {name=l3_25 lab=VCC}
N 1440 360 1440 390 {lab=BL3}
C {sg13g2_pr/cap_cmim.sym} 1380 405 0 0 {name=CBL3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 435 0 0 {name=l3_26 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QD3[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 1620 -30 1620 -160 {lab=DUMP}
N 1620 30 1620 100 {lab=CX}
C {lab_pin.sym} 1620 0 0 1 {name=l3_27 lab=GND}
N 1580 0 1580 375 {lab=BD3}
N 1580 375 1640 375 {lab=BD3}
C {lab_pin.sym} 1580 200 0 0 {name=l3_28 lab=BD3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 330 0 0 {name=MBD3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1600 330 0 0 {name=l3_29 lab=SL3}
C {lab_pin.sym} 1640 330 0 1 {name=l3_30 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 420 0 0 {name=MOD3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1600 420 0 0 {name=l3_31 lab=SD3}
C {lab_pin.sym} 1640 420 0 1 {name=l3_32 lab=VCC}
N 1640 360 1640 390 {lab=BD3}
C {sg13g2_pr/cap_cmim.sym} 1580 405 0 0 {name=CBD3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 435 0 0 {name=l3_33 lab=GND}
T {Unit 4} 1760 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QL4[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 1820 -30 1820 -100 {lab=C2}
N 1820 30 1820 100 {lab=CX}
C {lab_pin.sym} 1820 0 0 1 {name=l4_20 lab=GND}
N 1780 0 1780 375 {lab=BL4}
N 1780 375 1840 375 {lab=BL4}
C {lab_pin.sym} 1780 200 0 0 {name=l4_21 lab=BL4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 330 0 0 {name=MBL4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1800 330 0 0 {name=l4_22 lab=SD4}
C {lab_pin.sym} 1840 330 0 1 {name=l4_23 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 420 0 0 {name=MOL4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1800 420 0 0 {name=l4_24 lab=SL4}
C {lab_pin.sym} 1840 420 0 1 {name=l4_25 lab=VCC}
N 1840 360 1840 390 {lab=BL4}
C {sg13g2_pr/cap_cmim.sym} 1780 405 0 0 {name=CBL4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 435 0 0 {name=l4_26 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QD4[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 2020 -30 2020 -160 {lab=DUMP}
N 2020 30 2020 100 {lab=CX}
C {lab_pin.sym} 2020 0 0 1 {name=l4_27 lab=GND}
N 1980 0 1980 375 {lab=BD4}
N 1980 375 2040 375 {lab=BD4}
C {lab_pin.sym} 1980 200 0 0 {name=l4_28 lab=BD4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 330 0 0 {name=MBD4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2000 330 0 0 {name=l4_29 lab=SL4}
C {lab_pin.sym} 2040 330 0 1 {name=l4_30 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 420 0 0 {name=MOD4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2000 420 0 0 {name=l4_31 lab=SD4}
C {lab_pin.sym} 2040 420 0 1 {name=l4_32 lab=VCC}
N 2040 360 2040 390 {lab=BD4}
C {sg13g2_pr/cap_cmim.sym} 1980 405 0 0 {name=CBD4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1980 435 0 0 {name=l4_33 lab=GND}
T {Unit 5} 2160 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=QL5[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 2220 -30 2220 -100 {lab=C2}
N 2220 30 2220 100 {lab=CX}
C {lab_pin.sym} 2220 0 0 1 {name=l5_20 lab=GND}
N 2180 0 2180 375 {lab=BL5}
N 2180 375 2240 375 {lab=BL5}
C {lab_pin.sym} 2180 200 0 0 {name=l5_21 lab=BL5}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 330 0 0 {name=MBL5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2200 330 0 0 {name=l5_22 lab=SD5}
C {lab_pin.sym} 2240 330 0 1 {name=l5_23 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 420 0 0 {name=MOL5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2200 420 0 0 {name=l5_24 lab=SL5}
C {lab_pin.sym} 2240 420 0 1 {name=l5_25 lab=VCC}
N 2240 360 2240 390 {lab=BL5}
C {sg13g2_pr/cap_cmim.sym} 2180 405 0 0 {name=CBL5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2180 435 0 0 {name=l5_26 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QD5[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 2420 -30 2420 -160 {lab=DUMP}
N 2420 30 2420 100 {lab=CX}
C {lab_pin.sym} 2420 0 0 1 {name=l5_27 lab=GND}
N 2380 0 2380 375 {lab=BD5}
N 2380 375 2440 375 {lab=BD5}
C {lab_pin.sym} 2380 200 0 0 {name=l5_28 lab=BD5}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 330 0 0 {name=MBD5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2400 330 0 0 {name=l5_29 lab=SL5}
C {lab_pin.sym} 2440 330 0 1 {name=l5_30 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 420 0 0 {name=MOD5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2400 420 0 0 {name=l5_31 lab=SD5}
C {lab_pin.sym} 2440 420 0 1 {name=l5_32 lab=VCC}
N 2440 360 2440 390 {lab=BD5}
C {sg13g2_pr/cap_cmim.sym} 2380 405 0 0 {name=CBD5 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2380 435 0 0 {name=l5_33 lab=GND}
T {Unit 6} 2560 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QL6[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 2620 -30 2620 -100 {lab=C2}
N 2620 30 2620 100 {lab=CX}
C {lab_pin.sym} 2620 0 0 1 {name=l6_20 lab=GND}
N 2580 0 2580 375 {lab=BL6}
N 2580 375 2640 375 {lab=BL6}
C {lab_pin.sym} 2580 200 0 0 {name=l6_21 lab=BL6}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 330 0 0 {name=MBL6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2600 330 0 0 {name=l6_22 lab=SD6}
C {lab_pin.sym} 2640 330 0 1 {name=l6_23 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 420 0 0 {name=MOL6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2600 420 0 0 {name=l6_24 lab=SL6}
C {lab_pin.sym} 2640 420 0 1 {name=l6_25 lab=VCC}
N 2640 360 2640 390 {lab=BL6}
C {sg13g2_pr/cap_cmim.sym} 2580 405 0 0 {name=CBL6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2580 435 0 0 {name=l6_26 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=QD6[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 2820 -30 2820 -160 {lab=DUMP}
N 2820 30 2820 100 {lab=CX}
C {lab_pin.sym} 2820 0 0 1 {name=l6_27 lab=GND}
N 2780 0 2780 375 {lab=BD6}
N 2780 375 2840 375 {lab=BD6}
C {lab_pin.sym} 2780 200 0 0 {name=l6_28 lab=BD6}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 330 0 0 {name=MBD6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2800 330 0 0 {name=l6_29 lab=SL6}
C {lab_pin.sym} 2840 330 0 1 {name=l6_30 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 420 0 0 {name=MOD6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2800 420 0 0 {name=l6_31 lab=SD6}
C {lab_pin.sym} 2840 420 0 1 {name=l6_32 lab=VCC}
N 2840 360 2840 390 {lab=BD6}
C {sg13g2_pr/cap_cmim.sym} 2780 405 0 0 {name=CBD6 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2780 435 0 0 {name=l6_33 lab=GND}
T {Unit 7} 2960 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QL7[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 3020 -30 3020 -100 {lab=C2}
N 3020 30 3020 100 {lab=CX}
C {lab_pin.sym} 3020 0 0 1 {name=l7_20 lab=GND}
N 2980 0 2980 375 {lab=BL7}
N 2980 375 3040 375 {lab=BL7}
C {lab_pin.sym} 2980 200 0 0 {name=l7_21 lab=BL7}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 330 0 0 {name=MBL7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3000 330 0 0 {name=l7_22 lab=SD7}
C {lab_pin.sym} 3040 330 0 1 {name=l7_23 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 420 0 0 {name=MOL7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3000 420 0 0 {name=l7_24 lab=SL7}
C {lab_pin.sym} 3040 420 0 1 {name=l7_25 lab=VCC}
N 3040 360 3040 390 {lab=BL7}
C {sg13g2_pr/cap_cmim.sym} 2980 405 0 0 {name=CBL7 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2980 435 0 0 {name=l7_26 lab=GND}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 0 {name=QD7[7:0] model=npn13G2 spiceprefix=X Nx=1}
N 3220 -30 3220 -160 {lab=DUMP}
N 3220 30 3220 100 {lab=CX}
C {lab_pin.sym} 3220 0 0 1 {name=l7_27 lab=GND}
N 3180 0 3180 375 {lab=BD7}
N 3180 375 3240 375 {lab=BD7}
C {lab_pin.sym} 3180 200 0 0 {name=l7_28 lab=BD7}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 330 0 0 {name=MBD7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3200 330 0 0 {name=l7_29 lab=SL7}
C {lab_pin.sym} 3240 330 0 1 {name=l7_30 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 420 0 0 {name=MOD7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps" ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3200 420 0 0 {name=l7_31 lab=SD7}
C {lab_pin.sym} 3240 420 0 1 {name=l7_32 lab=VCC}
N 3240 360 3240 390 {lab=BD7}
C {sg13g2_pr/cap_cmim.sym} 3180 405 0 0 {name=CBD7 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3180 435 0 0 {name=l7_33 lab=GND}
T {Each switched base has its own
0.49 pF, so no base sees its
switch at RF. The off level is
BOFF, 0.3 V below B2 and never
CX or GND, so the switched
charge droops B2 little and no
base is reverse-biased.} 440 500 0 0 0.15 0.15 {}
T {DUMP feed and decoupling} 3300 -560 0 0 0.3 0.3 {}
N 3300 -260 3640 -260 {lab=VCC}
C {sg13g2_pr/rppd.sym} 3300 -230 0 0 {name=RD1 w=10e-6 l=7e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 3300 -200 3300 -160 {lab=DUMP}
C {sg13g2_pr/rppd.sym} 3360 -230 0 0 {name=RD2 w=10e-6 l=7e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 3360 -200 3360 -160 {lab=DUMP}
C {sg13g2_pr/rppd.sym} 3420 -230 0 0 {name=RD3 w=10e-6 l=7e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 3420 -200 3420 -160 {lab=DUMP}
C {sg13g2_pr/rppd.sym} 3480 -230 0 0 {name=RD4 w=10e-6 l=7e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
N 3480 -200 3480 -160 {lab=DUMP}
T {Four of 189 ohm, 47 ohm in
all, beside the feed coil Ld
outside the core, which carries
the DC. They set DUMP's RF
isolation and damp Ld with CD.} 3300 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3330 -130 0 0 {name=CD1 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3330 -100 0 0 {name=l50 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 3390 -130 0 0 {name=CD2 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3390 -100 0 0 {name=l51 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 3450 -130 0 0 {name=CD3 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 -100 0 0 {name=l52 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 3510 -130 0 0 {name=CD4 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3510 -100 0 0 {name=l53 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 3570 -130 0 0 {name=CD5 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3570 -100 0 0 {name=l54 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 3630 -130 0 0 {name=CD6 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3630 -100 0 0 {name=l55 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 3690 -130 0 0 {name=CD7 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3690 -100 0 0 {name=l56 lab=GND}
T {Seven of 8.4 pF (75 um, the
MIM.g limit), 59 pF in all, the
least that keeps DUMP's share of
C2 30 dB below code 3's signal
at fast_cold.} 3300 -60 0 0 0.15 0.15 {}
