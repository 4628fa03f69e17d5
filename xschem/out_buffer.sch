v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -500 -760 0 0 0.4 0.4 {}
C {iopin.sym} -480 -700 0 0 {name=p1 lab=VCC}
C {iopin.sym} -480 -670 0 0 {name=p2 lab=TANKP}
C {iopin.sym} -480 -640 0 0 {name=p3 lab=TANKN}
C {iopin.sym} -480 -610 0 0 {name=p4 lab=OUTP}
C {iopin.sym} -480 -580 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -480 -550 0 0 {name=p6 lab=NBIAS}
C {iopin.sym} -480 -520 0 0 {name=p7 lab=ENS}
C {iopin.sym} -480 -490 0 0 {name=p8 lab=GND}
T {EMITTER FOLLOWERS} 0 -760 0 0 0.4 0.4 {}
T {1.4 kOhm drops 0.42 V at 0.3 mA, keeps VCE under 1.5 V on the negative tank peak at slow and cold. CF1 and CF2 hold the collectors still, because the pair's base current swung them by 0.6 V in phase with the emitter's trough} 0 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 -600 0 0 {name=R1 w=2e-6 l=10.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} 20 -570 0 0 {name=l2 lab=CFP}
C {sg13g2_pr/npn13G2.sym} 0 -480 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -510 0 0 {name=l3 lab=CFP}
C {lab_pin.sym} -20 -480 0 0 {name=l4 lab=TANKP}
C {lab_pin.sym} 20 -450 0 0 {name=l5 lab=FP}
C {lab_pin.sym} 20 -480 0 0 {name=l6 lab=GND}
C {sg13g2_pr/rppd.sym} 320 -600 0 0 {name=R2 w=2e-6 l=10.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -630 0 0 {name=l7 lab=VCC}
C {lab_pin.sym} 320 -570 0 0 {name=l8 lab=CFN}
C {sg13g2_pr/npn13G2.sym} 300 -480 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -510 0 0 {name=l9 lab=CFN}
C {lab_pin.sym} 280 -480 0 0 {name=l10 lab=TANKN}
C {lab_pin.sym} 320 -450 0 0 {name=l11 lab=FN}
C {lab_pin.sym} 320 -480 0 0 {name=l12 lab=GND}
T {FOLLOWER SINKS} 0 -380 0 0 0.4 0.4 {}
T {0.3 mA each, three NBIAS units} 0 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=M1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -290 0 0 {name=l13 lab=FP}
C {lab_pin.sym} -20 -260 0 0 {name=l14 lab=ENS}
C {lab_pin.sym} 20 -230 0 0 {name=l15 lab=SFP}
C {lab_pin.sym} 20 -260 0 0 {name=l16 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=M2 l=1u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l17 lab=SFP}
C {lab_pin.sym} -20 -140 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 20 -110 0 0 {name=l19 lab=GND}
C {lab_pin.sym} 20 -140 0 0 {name=l20 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -260 0 0 {name=M3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -290 0 0 {name=l21 lab=FN}
C {lab_pin.sym} 280 -260 0 0 {name=l22 lab=ENS}
C {lab_pin.sym} 320 -230 0 0 {name=l23 lab=SFN}
C {lab_pin.sym} 320 -260 0 0 {name=l24 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -140 0 0 {name=M4 l=1u w=30u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l25 lab=SFN}
C {lab_pin.sym} 280 -140 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 320 -110 0 0 {name=l27 lab=GND}
C {lab_pin.sym} 320 -140 0 0 {name=l28 lab=GND}
T {CML PAIR} 700 -760 0 0 0.4 0.4 {}
T {460 Ohm drops 0.6 V at 1.3 mA; the cascode Q5, Q6 takes the rest of the supply, so the pair stays under 1.5 V VCE at enable} 700 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 720 -600 0 0 {name=R3 w=4e-6 l=6.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -630 0 0 {name=l29 lab=VCC}
C {lab_pin.sym} 720 -570 0 0 {name=l30 lab=OUTP}
C {sg13g2_pr/rppd.sym} 1020 -600 0 0 {name=R4 w=4e-6 l=6.9e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -630 0 0 {name=l31 lab=VCC}
C {lab_pin.sym} 1020 -570 0 0 {name=l32 lab=OUTN}
T {on-chip 100 Ohm differential load} 1200 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1200 -540 0 0 {name=R5 w=2e-6 l=27.4e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -570 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 1200 -510 0 0 {name=l34 lab=OUTN}
T {estimated output wiring} 1400 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -540 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 -570 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 1400 -510 0 0 {name=l36 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1500 -540 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -570 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 1500 -510 0 0 {name=l38 lab=GND}
T {Nx=4 keeps 2.6 mA peak below high injection} 700 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 700 -480 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 720 -510 0 0 {name=l39 lab=KP}
C {lab_pin.sym} 680 -480 0 0 {name=l40 lab=FN}
C {lab_pin.sym} 720 -450 0 0 {name=l41 lab=TAIL}
C {lab_pin.sym} 720 -480 0 0 {name=l42 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1000 -480 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1020 -510 0 0 {name=l43 lab=KN}
C {lab_pin.sym} 980 -480 0 0 {name=l44 lab=FP}
C {lab_pin.sym} 1020 -450 0 0 {name=l45 lab=TAIL}
C {lab_pin.sym} 1020 -480 0 0 {name=l46 lab=GND}
T {TAIL SINK} 700 -380 0 0 0.4 0.4 {}
T {2.6 mA, 26 NBIAS units, cut from 3.4 mA to keep the power row. A narrow switch keeps the tail near 150 fF, because a wide one let the 2f tail swing pull 0.8 mA and saturate the pair} 700 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -260 0 0 {name=M5 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -290 0 0 {name=l47 lab=TAIL}
C {lab_pin.sym} 680 -260 0 0 {name=l48 lab=ENS}
C {lab_pin.sym} 720 -230 0 0 {name=l49 lab=STAIL}
C {lab_pin.sym} 720 -260 0 0 {name=l50 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -140 0 0 {name=M6 l=1u w=260u ng=52 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 0 {name=l51 lab=STAIL}
C {lab_pin.sym} 680 -140 0 0 {name=l52 lab=NBIAS}
C {lab_pin.sym} 720 -110 0 0 {name=l53 lab=GND}
C {lab_pin.sym} 720 -140 0 0 {name=l54 lab=GND}
T {CASCODE} 1700 -760 0 0 0.4 0.4 {}
T {bases 0.5 V below VCC, so neither the cascode nor the pair sees more than about 1.45 V cold, with the outputs at VCC at enable} 1700 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1700 -600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1720 -630 0 0 {name=l90 lab=OUTP}
C {lab_pin.sym} 1680 -600 0 0 {name=l91 lab=CB}
C {lab_pin.sym} 1720 -570 0 0 {name=l92 lab=KP}
C {lab_pin.sym} 1720 -600 0 0 {name=l93 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2000 -600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2020 -630 0 0 {name=l94 lab=OUTN}
C {lab_pin.sym} 1980 -600 0 0 {name=l95 lab=CB}
C {lab_pin.sym} 2020 -570 0 0 {name=l96 lab=KN}
C {lab_pin.sym} 2020 -600 0 0 {name=l97 lab=GND}
T {100 uA into 4.5 kOhm; CCB holds the bases against the 2f collector current} 1700 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1720 -360 0 0 {name=RCB w=1e-6 l=17.3e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -390 0 0 {name=l98 lab=VCC}
C {lab_pin.sym} 1720 -330 0 0 {name=l99 lab=CB}
C {sg13g2_pr/cap_cmim.sym} 1900 -360 0 0 {name=CCB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -390 0 0 {name=l100 lab=VCC}
C {lab_pin.sym} 1900 -330 0 0 {name=l101 lab=CB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -260 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -290 0 0 {name=l102 lab=CB}
C {lab_pin.sym} 1680 -260 0 0 {name=l103 lab=ENS}
C {lab_pin.sym} 1720 -230 0 0 {name=l104 lab=SCB}
C {lab_pin.sym} 1720 -260 0 0 {name=l105 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -140 0 0 {name=M8 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 0 {name=l106 lab=SCB}
C {lab_pin.sym} 1680 -140 0 0 {name=l107 lab=NBIAS}
C {lab_pin.sym} 1720 -110 0 0 {name=l108 lab=GND}
C {lab_pin.sym} 1720 -140 0 0 {name=l109 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2300 -600 0 0 {name=CF1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -630 0 0 {name=l110 lab=VCC}
C {lab_pin.sym} 2300 -570 0 0 {name=l111 lab=CFP}
C {sg13g2_pr/cap_cmim.sym} 2450 -600 0 0 {name=CF2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2450 -630 0 0 {name=l112 lab=VCC}
C {lab_pin.sym} 2450 -570 0 0 {name=l113 lab=CFN}
