v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -380 -500 0 0 {name=p1 lab=TANKP}
C {iopin.sym} -380 -470 0 0 {name=p2 lab=TANKN}
C {iopin.sym} -380 -440 0 0 {name=p3 lab=TRIM0}
C {iopin.sym} -380 -410 0 0 {name=p4 lab=TRIM1}
C {iopin.sym} -380 -380 0 0 {name=p5 lab=TRIM2}
C {iopin.sym} -380 -350 0 0 {name=p6 lab=GND}
T {BIT 0} 0 -560 0 0 0.4 0.4 {}
T {unit cap, 147 fF a side, about 54 fF differential step} 0 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=TANKP}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=SP0}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=C2 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l3 lab=TANKN}
C {lab_pin.sym} 300 -370 0 0 {name=l4 lab=SN0}
T {series switch sets Q, about 60 at 2.5 GHz} 100 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=M1 l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l5 lab=SP0}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=TRIM0}
C {lab_pin.sym} 120 -170 0 0 {name=l7 lab=SN0}
C {lab_pin.sym} 120 -200 0 0 {name=l8 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=SP0}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=TRIM0}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=GND}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=SN0}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=TRIM0}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=GND}
T {off-state bias to ground, tens of kOhm} 0 100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=0.5e-6 l=80e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=SP0}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=GND}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R2 w=0.5e-6 l=80e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l19 lab=SN0}
C {lab_pin.sym} 300 230 0 0 {name=l20 lab=GND}
T {BIT 1} 600 -560 0 0 0.4 0.4 {}
T {twice the bit 0 area and switch width} 600 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=C3 model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l21 lab=TANKP}
C {lab_pin.sym} 600 -370 0 0 {name=l22 lab=SP1}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=C4 model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l23 lab=TANKN}
C {lab_pin.sym} 900 -370 0 0 {name=l24 lab=SN1}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=M4 l=0.45u w=200u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l25 lab=SP1}
C {lab_pin.sym} 680 -200 0 0 {name=l26 lab=TRIM1}
C {lab_pin.sym} 720 -170 0 0 {name=l27 lab=SN1}
C {lab_pin.sym} 720 -200 0 0 {name=l28 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M5 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=SP1}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=TRIM1}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=GND}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M6 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=SN1}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=TRIM1}
C {lab_pin.sym} 920 30 0 0 {name=l35 lab=GND}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=GND}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R3 w=0.5e-6 l=80e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l37 lab=SP1}
C {lab_pin.sym} 600 230 0 0 {name=l38 lab=GND}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R4 w=0.5e-6 l=80e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l39 lab=SN1}
C {lab_pin.sym} 900 230 0 0 {name=l40 lab=GND}
T {BIT 2} 1200 -560 0 0 0.4 0.4 {}
T {four times the bit 0 area and switch width} 1200 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=C5 model=cap_cmim w=19.8e-6 l=19.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l41 lab=TANKP}
C {lab_pin.sym} 1200 -370 0 0 {name=l42 lab=SP2}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 0 0 {name=C6 model=cap_cmim w=19.8e-6 l=19.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 0 {name=l43 lab=TANKN}
C {lab_pin.sym} 1500 -370 0 0 {name=l44 lab=SN2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=M7 l=0.45u w=400u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l45 lab=SP2}
C {lab_pin.sym} 1280 -200 0 0 {name=l46 lab=TRIM2}
C {lab_pin.sym} 1320 -170 0 0 {name=l47 lab=SN2}
C {lab_pin.sym} 1320 -200 0 0 {name=l48 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M8 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 lab=SP2}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=TRIM2}
C {lab_pin.sym} 1220 30 0 0 {name=l51 lab=GND}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=M9 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l53 lab=SN2}
C {lab_pin.sym} 1480 0 0 0 {name=l54 lab=TRIM2}
C {lab_pin.sym} 1520 30 0 0 {name=l55 lab=GND}
C {lab_pin.sym} 1520 0 0 0 {name=l56 lab=GND}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R5 w=0.5e-6 l=80e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l57 lab=SP2}
C {lab_pin.sym} 1200 230 0 0 {name=l58 lab=GND}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R6 w=0.5e-6 l=80e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l59 lab=SN2}
C {lab_pin.sym} 1500 230 0 0 {name=l60 lab=GND}
