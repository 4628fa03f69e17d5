v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=VCC}
C {iopin.sym} -900 -580 0 0 {name=p2 lab=TANKP}
C {iopin.sym} -900 -560 0 0 {name=p3 lab=TANKN}
C {iopin.sym} -900 -540 0 0 {name=p4 lab=CT}
C {iopin.sym} -900 -520 0 0 {name=p5 lab=VF}
C {iopin.sym} -900 -500 0 0 {name=p6 lab=VREF}
C {iopin.sym} -900 -460 0 0 {name=p8 lab=NBIAS}
C {iopin.sym} -900 -440 0 0 {name=p9 lab=ENS}
C {iopin.sym} -900 -420 0 0 {name=p10 lab=ENSB}
C {iopin.sym} -900 -400 0 0 {name=p11 lab=GND}
T {PEAK DETECTOR} -60 -160 0 0 0.4 0.4 {}
T {0.5 pF hold, 100 uA decay from ND, so PK follows the envelope within a cycle or two; decay and replica stay on in standby, so PK and PR track the tank common mode as EN switches} -60 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=KD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TANKP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PK}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 150 0 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 -30 0 1 {name=l5 lab=KD}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=TANKN}
C {lab_pin.sym} 170 30 0 1 {name=l7 lab=PK}
C {lab_pin.sym} 170 0 0 1 {name=l8 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 250 100 0 0 {name=CH model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 70 0 0 {name=l9 lab=PK}
C {lab_pin.sym} 250 130 0 0 {name=l10 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNK l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l15 lab=PKA}
C {lab_pin.sym} -20 250 0 0 {name=l16 lab=ND}
C {lab_pin.sym} 20 280 0 1 {name=l17 lab=GND}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=GND}
T {SET POINT} 400 -360 0 0 0.4 0.4 {}
T {VSET = 100 uA x RTS = VREF x RTS / RS x 4: the swing set point hangs on VREF and an rppd ratio} 400 -330 0 0 0.25 0.25 {}
T {QR copies one detector HBT at its mean current from the tank common mode; RTA puts the attack 0.1 V above VSET} 400 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RCM1 w=0.5e-6 l=38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l19 lab=TANKP}
C {lab_pin.sym} 400 30 0 0 {name=l20 lab=CM}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RCM2 w=0.5e-6 l=38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l21 lab=TANKN}
C {lab_pin.sym} 480 30 0 0 {name=l22 lab=CM}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=KR}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=CM}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=PR}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MNR l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l41 lab=PR}
C {lab_pin.sym} 580 250 0 0 {name=l42 lab=ND}
C {lab_pin.sym} 620 280 0 1 {name=l43 lab=GND}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=GND}
T {ERROR TRANSCONDUCTOR} -60 330 0 0 0.4 0.4 {}
T {0.4 kOhm degeneration and 200 uA: the loop's gain, with RZ and CG for its zero} -60 360 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 1 {name=l57 lab=CE1}
C {lab_pin.sym} -20 500 0 0 {name=l58 lab=PKS}
C {lab_pin.sym} 20 530 0 1 {name=l59 lab=E1}
C {lab_pin.sym} 20 500 0 1 {name=l60 lab=GND}
C {sg13g2_pr/npn13G2.sym} 300 500 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 470 0 1 {name=l61 lab=CE2}
C {lab_pin.sym} 280 500 0 0 {name=l62 lab=PR}
C {lab_pin.sym} 320 530 0 1 {name=l63 lab=E2}
C {lab_pin.sym} 320 500 0 1 {name=l64 lab=GND}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=RE1 w=1e-6 l=1.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 0 {name=l65 lab=E1}
C {lab_pin.sym} 100 630 0 0 {name=l66 lab=EE}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RE2 w=1e-6 l=1.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l67 lab=E2}
C {lab_pin.sym} 200 630 0 0 {name=l68 lab=EE}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 750 0 0 {name=MST l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 720 0 1 {name=l69 lab=EE}
C {lab_pin.sym} 130 750 0 0 {name=l70 lab=ENS}
C {lab_pin.sym} 170 780 0 1 {name=l71 lab=NT}
C {lab_pin.sym} 170 750 0 1 {name=l72 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 850 0 0 {name=MNT l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 820 0 1 {name=l73 lab=NT}
C {lab_pin.sym} 130 850 0 0 {name=l74 lab=NBIAS}
C {lab_pin.sym} 170 880 0 1 {name=l75 lab=GND}
C {lab_pin.sym} 170 850 0 1 {name=l76 lab=GND}
T {Three mirrors so G swings from rail to rail and every HBT collector sits one Vgs under VCC} -60 950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1050 0 0 {name=M3 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1020 0 1 {name=l77 lab=VCC}
C {lab_pin.sym} 280 1050 0 0 {name=l78 lab=M3}
C {lab_pin.sym} 320 1080 0 1 {name=l79 lab=M3}
C {lab_pin.sym} 320 1050 0 1 {name=l80 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 1050 0 0 {name=M4 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1020 0 1 {name=l81 lab=VCC}
C {lab_pin.sym} 430 1050 0 0 {name=l82 lab=M3}
C {lab_pin.sym} 470 1080 0 1 {name=l83 lab=G}
C {lab_pin.sym} 470 1050 0 1 {name=l84 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1050 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l85 lab=VCC}
C {lab_pin.sym} -20 1050 0 0 {name=l86 lab=C1N}
C {lab_pin.sym} 20 1080 0 1 {name=l87 lab=C1N}
C {lab_pin.sym} 20 1050 0 1 {name=l88 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 1050 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -130 1020 0 1 {name=l89 lab=VCC}
C {lab_pin.sym} -170 1050 0 0 {name=l90 lab=C1N}
C {lab_pin.sym} -130 1080 0 1 {name=l91 lab=M5}
C {lab_pin.sym} -130 1050 0 1 {name=l92 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 1200 0 0 {name=M5 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 1170 0 1 {name=l93 lab=M5}
C {lab_pin.sym} -170 1200 0 0 {name=l94 lab=M5}
C {lab_pin.sym} -130 1230 0 1 {name=l95 lab=GND}
C {lab_pin.sym} -130 1200 0 1 {name=l96 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M6 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=G}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=M5}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=GND}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1200 0 0 {name=MOF5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1170 0 1 {name=l101 lab=M5}
C {lab_pin.sym} -320 1200 0 0 {name=l102 lab=ENSB}
C {lab_pin.sym} -280 1230 0 1 {name=l103 lab=GND}
C {lab_pin.sym} -280 1200 0 1 {name=l104 lab=GND}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=RTS w=1e-6 l=6.4e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=ls1 lab=PK}
C {lab_pin.sym} 300 280 0 0 {name=ls2 lab=PKS}
C {sg13g2_pr/rppd.sym} 300 350 0 0 {name=RTA w=1e-6 l=3.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 320 0 0 {name=ls3 lab=PKS}
C {lab_pin.sym} 300 380 0 0 {name=ls4 lab=PKA}
T {SET-POINT CURRENT} 400 400 0 0 0.4 0.4 {}
T {VREF over RS, 25 uA, copied 1:4 into the detector decay and 1:2 into the replica; always on, so the set point holds through standby} 400 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 550 0 0 {name=MVA l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 520 0 1 {name=ls5 lab=PSET}
C {lab_pin.sym} 430 550 0 0 {name=ls6 lab=VREF}
C {lab_pin.sym} 470 580 0 1 {name=ls7 lab=TS}
C {lab_pin.sym} 470 550 0 1 {name=ls8 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 550 0 0 {name=MVB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 520 0 1 {name=ls9 lab=OS}
C {lab_pin.sym} 630 550 0 0 {name=ls10 lab=SS}
C {lab_pin.sym} 670 580 0 1 {name=ls11 lab=TS}
C {lab_pin.sym} 670 550 0 1 {name=ls12 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 480 0 0 {name=MLA l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 450 0 1 {name=ls13 lab=VCC}
C {lab_pin.sym} 430 480 0 0 {name=ls14 lab=OS}
C {lab_pin.sym} 470 510 0 1 {name=ls15 lab=PSET}
C {lab_pin.sym} 470 480 0 1 {name=ls16 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 480 0 0 {name=MLB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 670 450 0 1 {name=ls17 lab=VCC}
C {lab_pin.sym} 630 480 0 0 {name=ls18 lab=OS}
C {lab_pin.sym} 670 510 0 1 {name=ls19 lab=OS}
C {lab_pin.sym} 670 480 0 1 {name=ls20 lab=VCC}
C {sg13g2_pr/rppd.sym} 570 650 0 0 {name=RTT w=0.5e-6 l=38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 570 620 0 0 {name=lt1 lab=TS}
C {lab_pin.sym} 570 680 0 0 {name=lt2 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=CS model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=ls25 lab=VCC}
C {lab_pin.sym} 800 530 0 0 {name=ls26 lab=PC}
C {sg13g2_pr/rppd.sym} 800 620 0 0 {name=RC w=0.5e-6 l=3e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 590 0 0 {name=ls41 lab=PC}
C {lab_pin.sym} 800 650 0 0 {name=ls42 lab=PSET}
T {MV into RS is a second gain stage, so CS (1.5 pF) is sized for the gain of both, and RC (1.7 kOhm) puts a zero near the pole of RS. CS returns to VCC, so PSET rides a supply step. The tail is a resistor, so the set point comes up with VREF, ahead of NBIAS} 800 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 480 0 0 {name=MV l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=ls27 lab=VCC}
C {lab_pin.sym} 880 480 0 0 {name=ls28 lab=PSET}
C {lab_pin.sym} 920 510 0 1 {name=ls29 lab=SS}
C {lab_pin.sym} 920 480 0 1 {name=ls30 lab=VCC}
C {sg13g2_pr/rppd.sym} 920 600 0 0 {name=RS w=0.5e-6 l=138e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 570 0 0 {name=ls31 lab=SS}
C {lab_pin.sym} 920 630 0 0 {name=ls32 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 480 0 0 {name=MVC l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=ls33 lab=VCC}
C {lab_pin.sym} 980 480 0 0 {name=ls34 lab=PSET}
C {lab_pin.sym} 1020 510 0 1 {name=ls35 lab=ND}
C {lab_pin.sym} 1020 480 0 1 {name=ls36 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MND l=1u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=ls37 lab=ND}
C {lab_pin.sym} 980 600 0 0 {name=ls38 lab=ND}
C {lab_pin.sym} 1020 630 0 1 {name=ls39 lab=GND}
C {lab_pin.sym} 1020 600 0 1 {name=ls40 lab=GND}
T {Collector drops of 0.3 V on the detector and its replica, decoupled so the charging pulse comes from CKD} -60 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 80 -250 0 0 {name=RKD w=1e-6 l=11e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -280 0 0 {name=lk1 lab=VCC}
C {lab_pin.sym} 80 -220 0 0 {name=lk2 lab=KD}
C {sg13g2_pr/cap_cmim.sym} 180 -250 0 0 {name=CKD model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -280 0 0 {name=lk3 lab=KD}
C {lab_pin.sym} 180 -220 0 0 {name=lk4 lab=GND}
C {sg13g2_pr/rppd.sym} 700 -250 0 0 {name=RKR w=0.5e-6 l=11e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -280 0 0 {name=lk5 lab=VCC}
C {lab_pin.sym} 700 -220 0 0 {name=lk6 lab=KR}
C {sg13g2_pr/cap_cmim.sym} 700 80 0 0 {name=CHR model=cap_cmim w=12.9e-6 l=12.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 50 0 0 {name=lh1 lab=PR}
C {lab_pin.sym} 700 110 0 0 {name=lh2 lab=GND}
T {CHR is half of CH for half the current, so PR falls with PK when the tank common mode drops at EN} 700 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 800 -250 0 0 {name=CKR model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 0 {name=lk7 lab=KR}
C {lab_pin.sym} 800 -220 0 0 {name=lk8 lab=GND}
C {sg13g2_pr/rppd.sym} -150 430 0 0 {name=RCE1 w=1e-6 l=9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 400 0 0 {name=lk9 lab=CE1}
C {lab_pin.sym} -150 460 0 0 {name=lk10 lab=C1N}
C {sg13g2_pr/rppd.sym} 450 430 0 0 {name=RCE2 w=1e-6 l=9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 400 0 0 {name=lk11 lab=CE2}
C {lab_pin.sym} 450 460 0 0 {name=lk12 lab=M3}
C {sg13g2_pr/rppd.sym} 1500 30 0 0 {name=RCA2 w=1e-6 l=7e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 0 0 0 {name=lk13 lab=CA2}
C {lab_pin.sym} 1500 60 0 0 {name=lk14 lab=AD}
T {RCE1, RCE2 and RCA2 keep the error and attack pairs under 1.5 V when the tank common mode falls at EN} -60 390 0 0 0.25 0.25 {}
T {FAST ATTACK} 1100 -160 0 0 0.4 0.4 {}
T {past VSET + 0.1 V QA1 adds up to 200 uA to the pull-down of G, before the integrator has moved} 1100 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l105 lab=C1N}
C {lab_pin.sym} 1080 0 0 0 {name=l106 lab=PKA}
C {lab_pin.sym} 1120 30 0 1 {name=l107 lab=EA1}
C {lab_pin.sym} 1120 0 0 1 {name=l108 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l109 lab=CA2}
C {lab_pin.sym} 1380 0 0 0 {name=l110 lab=PR}
C {lab_pin.sym} 1420 30 0 1 {name=l111 lab=EA2}
C {lab_pin.sym} 1420 0 0 1 {name=l112 lab=GND}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=RA1 w=1e-6 l=1e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l113 lab=EA1}
C {lab_pin.sym} 1200 130 0 0 {name=l114 lab=EA}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RA2 w=1e-6 l=1e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 0 {name=l115 lab=EA2}
C {lab_pin.sym} 1300 130 0 0 {name=l116 lab=EA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -100 0 0 {name=MAD l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -130 0 1 {name=l117 lab=VCC}
C {lab_pin.sym} 1530 -100 0 0 {name=l118 lab=AD}
C {lab_pin.sym} 1570 -70 0 1 {name=l119 lab=AD}
C {lab_pin.sym} 1570 -100 0 1 {name=l120 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 250 0 0 {name=MSA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 220 0 1 {name=l121 lab=EA}
C {lab_pin.sym} 1230 250 0 0 {name=l122 lab=ENS}
C {lab_pin.sym} 1270 280 0 1 {name=l123 lab=NA}
C {lab_pin.sym} 1270 250 0 1 {name=l124 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 350 0 0 {name=MNA l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 320 0 1 {name=l125 lab=NA}
C {lab_pin.sym} 1230 350 0 0 {name=l126 lab=NBIAS}
C {lab_pin.sym} 1270 380 0 1 {name=l127 lab=GND}
C {lab_pin.sym} 1270 350 0 1 {name=l128 lab=GND}
T {PI AND HOLD} 1100 500 0 0 0.4 0.4 {}
T {CG returns to CT, so G steps with the tank common mode when EN rises} 1100 530 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1100 650 0 0 {name=RZ w=0.5e-6 l=1.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 620 0 0 {name=l129 lab=G}
C {lab_pin.sym} 1100 680 0 0 {name=l130 lab=GZ}
C {sg13g2_pr/cap_cmim.sym} 1100 800 0 0 {name=CG model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l131 lab=GZ}
C {lab_pin.sym} 1100 830 0 0 {name=l132 lab=CT}
T {GON is MSL at its turn-on, from CT, and MCL caps G near it. While EN is low the mirrors are off and CG holds G at its last working level against CT, so a wake-up starts where the loop worked; after a power-up with EN low G starts at the cap} 1300 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 900 0 0 {name=MON l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l141 lab=CT}
C {lab_pin.sym} 1280 900 0 0 {name=l142 lab=GON}
C {lab_pin.sym} 1320 930 0 1 {name=l143 lab=GON}
C {lab_pin.sym} 1320 900 0 1 {name=l144 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1050 0 0 {name=MONS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1020 0 1 {name=l145 lab=GON}
C {lab_pin.sym} 1280 1050 0 0 {name=l146 lab=NBIAS}
C {lab_pin.sym} 1320 1080 0 1 {name=l147 lab=GND}
C {lab_pin.sym} 1320 1050 0 1 {name=l148 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=MON2 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l149 lab=GON}
C {lab_pin.sym} 1480 900 0 0 {name=l150 lab=GONB}
C {lab_pin.sym} 1520 930 0 1 {name=l151 lab=GONB}
C {lab_pin.sym} 1520 900 0 1 {name=l152 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1050 0 0 {name=MON2S l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1020 0 1 {name=l153 lab=GONC}
C {lab_pin.sym} 1480 1050 0 0 {name=l154 lab=NBIAS}
C {lab_pin.sym} 1520 1080 0 1 {name=l155 lab=GND}
C {lab_pin.sym} 1520 1050 0 1 {name=l156 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 900 0 0 {name=MCL l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 870 0 1 {name=l157 lab=G}
C {lab_pin.sym} 1680 900 0 0 {name=l158 lab=GONB}
C {lab_pin.sym} 1720 930 0 1 {name=l159 lab=GND}
C {lab_pin.sym} 1720 900 0 1 {name=l160 lab=VCC}
T {SHUNTS} 2000 -160 0 0 0.4 0.4 {}
T {MSF carries the loss that VF predicts, MSL only the rest, so the loop trims and starts near its level} 2000 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MSL l=0.45u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l161 lab=TANKP}
C {lab_pin.sym} 1980 0 0 0 {name=l162 lab=G}
C {lab_pin.sym} 2020 30 0 1 {name=l163 lab=TANKN}
C {lab_pin.sym} 2020 0 0 1 {name=l164 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MSF l=0.45u w=185u ng=37 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l165 lab=TANKP}
C {lab_pin.sym} 2180 0 0 0 {name=l166 lab=GF}
C {lab_pin.sym} 2220 30 0 1 {name=l167 lab=TANKN}
C {lab_pin.sym} 2220 0 0 1 {name=l168 lab=VCC}
T {FEED-FORWARD FROM VF} 2000 200 0 0 0.4 0.4 {}
T {GI = VCC - RA (I/2 + (VREF - VF)/16 kOhm): the shunt gate drops 0.35 V per volt of VF below 2.4 V} 2000 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MFA l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l169 lab=GI}
C {lab_pin.sym} 1980 400 0 0 {name=l170 lab=VREF}
C {lab_pin.sym} 2020 430 0 1 {name=l171 lab=SA}
C {lab_pin.sym} 2020 400 0 1 {name=l172 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=MFB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l173 lab=VCC}
C {lab_pin.sym} 2280 400 0 0 {name=l174 lab=VF}
C {lab_pin.sym} 2320 430 0 1 {name=l175 lab=SB}
C {lab_pin.sym} 2320 400 0 1 {name=l176 lab=GND}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=RFA w=0.5e-6 l=8.1e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 470 0 0 {name=l177 lab=SA}
C {lab_pin.sym} 2100 530 0 0 {name=l178 lab=FT}
C {sg13g2_pr/rppd.sym} 2200 500 0 0 {name=RFB w=0.5e-6 l=8.1e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 470 0 0 {name=l179 lab=SB}
C {lab_pin.sym} 2200 530 0 0 {name=l180 lab=FT}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 650 0 0 {name=MFT l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 620 0 1 {name=l181 lab=FT}
C {lab_pin.sym} 2130 650 0 0 {name=l182 lab=NBIAS}
C {lab_pin.sym} 2170 680 0 1 {name=l183 lab=GND}
C {lab_pin.sym} 2170 650 0 1 {name=l184 lab=GND}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=RA w=0.5e-6 l=16.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 220 0 0 {name=l185 lab=VCC}
C {lab_pin.sym} 2000 280 0 0 {name=l186 lab=GI}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 400 0 0 {name=MNF l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l187 lab=VCC}
C {lab_pin.sym} 2480 400 0 0 {name=l188 lab=GI}
C {lab_pin.sym} 2520 430 0 1 {name=l189 lab=GF}
C {lab_pin.sym} 2520 400 0 1 {name=l190 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 550 0 0 {name=MNFS l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 520 0 1 {name=l191 lab=GF}
C {lab_pin.sym} 2480 550 0 0 {name=l192 lab=NBIAS}
C {lab_pin.sym} 2520 580 0 1 {name=l193 lab=GND}
C {lab_pin.sym} 2520 550 0 1 {name=l194 lab=GND}
T {The feed-forward runs whenever NBIAS does, so GF is settled when EN rises} 2000 750 0 0 0.25 0.25 {}
T {QUIET LEVEL} 1300 1200 0 0 0.4 0.4 {}
T {With no swing G rests a little over the higher of GF and GON - 0.05 V, near its working level at every VF} 1300 1230 0 0 0.25 0.25 {}
T {MCF and MCG in series conduct only when G is over both, and MCL still caps G near GON} 1300 1260 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 1050 0 0 {name=RGO w=0.5e-6 l=4.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1020 0 0 {name=l195 lab=GONB}
C {lab_pin.sym} 1600 1080 0 0 {name=l196 lab=GONC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=MCF l=0.45u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l197 lab=G}
C {lab_pin.sym} 1480 1400 0 0 {name=l198 lab=GFB}
C {lab_pin.sym} 1520 1430 0 1 {name=l199 lab=CX}
C {lab_pin.sym} 1520 1400 0 1 {name=l200 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1550 0 0 {name=MCG l=0.45u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1520 0 1 {name=l201 lab=CX}
C {lab_pin.sym} 1480 1550 0 0 {name=l202 lab=GONC}
C {lab_pin.sym} 1520 1580 0 1 {name=l203 lab=CFD}
C {lab_pin.sym} 1520 1550 0 1 {name=l204 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1700 0 0 {name=MCFS l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1670 0 1 {name=l205 lab=CFD}
C {lab_pin.sym} 1480 1700 0 0 {name=l206 lab=ENS}
C {lab_pin.sym} 1520 1730 0 1 {name=l207 lab=GND}
C {lab_pin.sym} 1520 1700 0 1 {name=l208 lab=GND}
T {open while EN is low, so CG alone holds G} 1560 1700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1850 0 0 {name=MRW l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1820 0 1 {name=lw1 lab=GON}
C {lab_pin.sym} 1280 1850 0 0 {name=lw2 lab=ENS}
C {lab_pin.sym} 1320 1880 0 1 {name=lw3 lab=G}
C {lab_pin.sym} 1320 1850 0 1 {name=lw4 lab=VCC}
T {MRW, about 0.5 MOhm while EN is low, gives G a DC level and draws it to GON over microseconds, so a short standby keeps the held level} 1300 1920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 400 0 0 {name=MFD l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l209 lab=GF}
C {lab_pin.sym} 2680 400 0 0 {name=l210 lab=GFB}
C {lab_pin.sym} 2720 430 0 1 {name=l211 lab=GFB}
C {lab_pin.sym} 2720 400 0 1 {name=l212 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 550 0 0 {name=MFDS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 520 0 1 {name=l213 lab=GFB}
C {lab_pin.sym} 2680 550 0 0 {name=l214 lab=NBIAS}
C {lab_pin.sym} 2720 580 0 1 {name=l215 lab=GND}
C {lab_pin.sym} 2720 550 0 1 {name=l216 lab=GND}
T {MFD's current comes out of MNFS, so GF stays where it was. MFDS is in triode at slow_hot (about 8 uA against 20 uA typical)} 2560 620 0 0 0.25 0.25 {}
