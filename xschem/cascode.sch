v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by cascode_sch.py} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -30 0 1 {name=lQ1_1c lab=CX}
C {lab_pin.sym} -20 0 0 0 {name=lQ1_1b lab=B1}
C {lab_pin.sym} 20 30 0 1 {name=lQ1_1e lab=E1}
C {lab_pin.sym} 20 0 0 1 {name=lQ1_1s lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 120 -30 0 1 {name=lQ1_2c lab=CX}
C {lab_pin.sym} 80 0 0 0 {name=lQ1_2b lab=B1}
C {lab_pin.sym} 120 30 0 1 {name=lQ1_2e lab=E1}
C {lab_pin.sym} 120 0 0 1 {name=lQ1_2s lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -30 0 1 {name=lQ1_3c lab=CX}
C {lab_pin.sym} 180 0 0 0 {name=lQ1_3b lab=B1}
C {lab_pin.sym} 220 30 0 1 {name=lQ1_3e lab=E1}
C {lab_pin.sym} 220 0 0 1 {name=lQ1_3s lab=GND}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 -30 0 1 {name=lQ1_4c lab=CX}
C {lab_pin.sym} 280 0 0 0 {name=lQ1_4b lab=B1}
C {lab_pin.sym} 320 30 0 1 {name=lQ1_4e lab=E1}
C {lab_pin.sym} 320 0 0 1 {name=lQ1_4s lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -30 0 1 {name=lQ1_5c lab=CX}
C {lab_pin.sym} 380 0 0 0 {name=lQ1_5b lab=B1}
C {lab_pin.sym} 420 30 0 1 {name=lQ1_5e lab=E1}
C {lab_pin.sym} 420 0 0 1 {name=lQ1_5s lab=GND}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 520 -30 0 1 {name=lQ1_6c lab=CX}
C {lab_pin.sym} 480 0 0 0 {name=lQ1_6b lab=B1}
C {lab_pin.sym} 520 30 0 1 {name=lQ1_6e lab=E1}
C {lab_pin.sym} 520 0 0 1 {name=lQ1_6s lab=GND}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 -30 0 1 {name=lQ1_7c lab=CX}
C {lab_pin.sym} 580 0 0 0 {name=lQ1_7b lab=B1}
C {lab_pin.sym} 620 30 0 1 {name=lQ1_7e lab=E1}
C {lab_pin.sym} 620 0 0 1 {name=lQ1_7s lab=GND}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 720 -30 0 1 {name=lQ1_8c lab=CX}
C {lab_pin.sym} 680 0 0 0 {name=lQ1_8b lab=B1}
C {lab_pin.sym} 720 30 0 1 {name=lQ1_8e lab=E1}
C {lab_pin.sym} 720 0 0 1 {name=lQ1_8s lab=GND}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1_9 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 820 -30 0 1 {name=lQ1_9c lab=CX}
C {lab_pin.sym} 780 0 0 0 {name=lQ1_9b lab=B1}
C {lab_pin.sym} 820 30 0 1 {name=lQ1_9e lab=E1}
C {lab_pin.sym} 820 0 0 1 {name=lQ1_9s lab=GND}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q1_10 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 920 -30 0 1 {name=lQ1_10c lab=CX}
C {lab_pin.sym} 880 0 0 0 {name=lQ1_10b lab=B1}
C {lab_pin.sym} 920 30 0 1 {name=lQ1_10e lab=E1}
C {lab_pin.sym} 920 0 0 1 {name=lQ1_10s lab=GND}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q1_11 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1020 -30 0 1 {name=lQ1_11c lab=CX}
C {lab_pin.sym} 980 0 0 0 {name=lQ1_11b lab=B1}
C {lab_pin.sym} 1020 30 0 1 {name=lQ1_11e lab=E1}
C {lab_pin.sym} 1020 0 0 1 {name=lQ1_11s lab=GND}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=Q1_12 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1120 -30 0 1 {name=lQ1_12c lab=CX}
C {lab_pin.sym} 1080 0 0 0 {name=lQ1_12b lab=B1}
C {lab_pin.sym} 1120 30 0 1 {name=lQ1_12e lab=E1}
C {lab_pin.sym} 1120 0 0 1 {name=lQ1_12s lab=GND}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1_13 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1220 -30 0 1 {name=lQ1_13c lab=CX}
C {lab_pin.sym} 1180 0 0 0 {name=lQ1_13b lab=B1}
C {lab_pin.sym} 1220 30 0 1 {name=lQ1_13e lab=E1}
C {lab_pin.sym} 1220 0 0 1 {name=lQ1_13s lab=GND}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q1_14 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1320 -30 0 1 {name=lQ1_14c lab=CX}
C {lab_pin.sym} 1280 0 0 0 {name=lQ1_14b lab=B1}
C {lab_pin.sym} 1320 30 0 1 {name=lQ1_14e lab=E1}
C {lab_pin.sym} 1320 0 0 1 {name=lQ1_14s lab=GND}
T {Q1: 14 units of Nx=10 (140 emitters), 3.25 mA and VCE 0.97 V at tt, a low current density so that Gopt is set by beta and not by rb; 4 reference units make N = 35} 0 70 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 -330 0 1 {name=lQ2_1c lab=C2}
C {lab_pin.sym} -20 -300 0 0 {name=lQ2_1b lab=B2}
C {lab_pin.sym} 20 -270 0 1 {name=lQ2_1e lab=CX}
C {lab_pin.sym} 20 -300 0 1 {name=lQ2_1s lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 -300 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 120 -330 0 1 {name=lQ2_2c lab=C2}
C {lab_pin.sym} 80 -300 0 0 {name=lQ2_2b lab=B2}
C {lab_pin.sym} 120 -270 0 1 {name=lQ2_2e lab=CX}
C {lab_pin.sym} 120 -300 0 1 {name=lQ2_2s lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 220 -330 0 1 {name=lQ2_3c lab=C2}
C {lab_pin.sym} 180 -300 0 0 {name=lQ2_3b lab=B2}
C {lab_pin.sym} 220 -270 0 1 {name=lQ2_3e lab=CX}
C {lab_pin.sym} 220 -300 0 1 {name=lQ2_3s lab=GND}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 320 -330 0 1 {name=lQ2_4c lab=C2}
C {lab_pin.sym} 280 -300 0 0 {name=lQ2_4b lab=B2}
C {lab_pin.sym} 320 -270 0 1 {name=lQ2_4e lab=CX}
C {lab_pin.sym} 320 -300 0 1 {name=lQ2_4s lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -330 0 1 {name=lQ2_5c lab=C2}
C {lab_pin.sym} 380 -300 0 0 {name=lQ2_5b lab=B2}
C {lab_pin.sym} 420 -270 0 1 {name=lQ2_5e lab=CX}
C {lab_pin.sym} 420 -300 0 1 {name=lQ2_5s lab=GND}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 520 -330 0 1 {name=lQ2_6c lab=C2}
C {lab_pin.sym} 480 -300 0 0 {name=lQ2_6b lab=B2}
C {lab_pin.sym} 520 -270 0 1 {name=lQ2_6e lab=CX}
C {lab_pin.sym} 520 -300 0 1 {name=lQ2_6s lab=GND}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 620 -330 0 1 {name=lQ2_7c lab=C2}
C {lab_pin.sym} 580 -300 0 0 {name=lQ2_7b lab=B2}
C {lab_pin.sym} 620 -270 0 1 {name=lQ2_7e lab=CX}
C {lab_pin.sym} 620 -300 0 1 {name=lQ2_7s lab=GND}
T {Q2: 7 units of Nx=10, half of Q1, to keep the capacitance at CX and C2 small; VCE 1.01 V at tt} 0 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Cbe model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=lCbea lab=B1}
C {lab_pin.sym} 1600 30 0 1 {name=lCbeb lab=E1}
T {Cbe: 0.35 pF brings Ropt of the input stage to 49 ohm at tt on the extracted core, where 30 fF of B1 to E1 wiring adds to it; bottom plate on E1} 1620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=Cdc model=cap_cmim w=57e-6 l=57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 1 {name=lCdca lab=B1}
C {lab_pin.sym} 1600 -270 0 1 {name=lCdcb lab=IN}
T {Cdc: 4.9 pF, -j20 ohm at 1.6 GHz, small against Zopt; under the 5,625 um2 MIM limit} 1620 -310 0 0 0.2 0.2 {}
C {iopin.sym} 1900 -500 0 0 {name=p1 lab=IN}
C {iopin.sym} 1900 -470 0 0 {name=p2 lab=B1}
C {iopin.sym} 1900 -440 0 0 {name=p3 lab=E1}
C {iopin.sym} 1900 -410 0 0 {name=p4 lab=CX}
C {iopin.sym} 1900 -380 0 0 {name=p5 lab=B2}
C {iopin.sym} 1900 -350 0 0 {name=p6 lab=C2}
C {iopin.sym} 1900 -320 0 0 {name=p7 lab=GND}
