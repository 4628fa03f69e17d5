v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {NIC: Q7 and Q8 as two Nx=1 halves each, 2.2 mA a half sits below the fT peak} -60 -120 0 0 0.25 0.25 {}
T {R1 60 Ohm rsil: NIC conductance about 9 mS, so code 7 at VF = 2.4 V still starts at slow_hot} 300 280 0 0 0.25 0.25 {}
T {CC 0.8 pF: coupling gain about 0.9 into the Q7 and Q8 bases} -160 -360 0 0 0.25 0.25 {}
T {RB 2 kOhm to VB, VB = VCC - 0.2 V so Q7 and Q8 keep VCE below 1.5 V on overshoot} -460 -400 0 0 0.25 0.25 {}
T {4.5 mA tails keep Q7 and Q8 out of cut-off at 0.45 V swing (k v / R1 = 4.4 mA peak)} -60 620 0 0 0.25 0.25 {}
T {VIC: Q5 Q6 four Nx=1 units each at 2.8 mA, re small against C1 at 3 GHz} 1540 -120 0 0 0.25 0.25 {}
T {C1 0.57 pF: k C1 about 0.35 pF at the tank, for 1.14 at code 7, slow_hot, with the drawn wiring} 1900 280 0 0 0.25 0.25 {}
T {Splitters Q1 to Q4, four Nx=1 units each: fewer units reach the fT knee and a compresses} 1540 -560 0 0 0.25 0.25 {}
T {I1 = I2 = 2.8 mA: C1 current is 2.3 mA peak at 3 GHz and 0.26 V emitter swing} 1540 620 0 0 0.25 0.25 {}
C {iopin.sym} -800 -600 0 0 {name=p1 lab=VCC}
C {iopin.sym} -800 -580 0 0 {name=p2 lab=TANKP}
C {iopin.sym} -800 -560 0 0 {name=p3 lab=TANKN}
C {iopin.sym} -800 -540 0 0 {name=p4 lab=VCP}
C {iopin.sym} -800 -520 0 0 {name=p5 lab=VCN}
C {iopin.sym} -800 -500 0 0 {name=p6 lab=NBIAS}
C {iopin.sym} -800 -480 0 0 {name=p7 lab=ENS}
C {iopin.sym} -800 -460 0 0 {name=p8 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q7A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TANKP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SHP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q8A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=TANKN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=BN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=SHN}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=GND}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Q7B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 140 -30 0 1 {name=l9 lab=TANKP}
C {lab_pin.sym} 100 0 0 0 {name=l10 lab=BP}
C {lab_pin.sym} 140 30 0 1 {name=l11 lab=SHP}
C {lab_pin.sym} 140 0 0 1 {name=l12 lab=GND}
C {sg13g2_pr/npn13G2.sym} 420 0 0 0 {name=Q8B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 -30 0 1 {name=l13 lab=TANKN}
C {lab_pin.sym} 400 0 0 0 {name=l14 lab=BN}
C {lab_pin.sym} 440 30 0 1 {name=l15 lab=SHN}
C {lab_pin.sym} 440 0 0 1 {name=l16 lab=GND}
C {sg13g2_pr/cap_cmim.sym} -100 -200 0 0 {name=CC7 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -230 0 0 {name=l17 lab=TANKN}
C {lab_pin.sym} -100 -170 0 0 {name=l18 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CC8 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l19 lab=TANKP}
C {lab_pin.sym} 500 -170 0 0 {name=l20 lab=BN}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=RB7 w=0.5e-6 l=3.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -230 0 0 {name=l21 lab=VB}
C {lab_pin.sym} -200 -170 0 0 {name=l22 lab=BP}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RB8 w=0.5e-6 l=3.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l23 lab=VB}
C {lab_pin.sym} 600 -170 0 0 {name=l24 lab=BN}
C {sg13g2_pr/rsil.sym} 300 200 0 0 {name=R1 w=1e-6 l=7.5e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l25 lab=SHP}
C {lab_pin.sym} 300 230 0 0 {name=l26 lab=SHN}
C {sg13g2_pr/rppd.sym} -300 -200 0 0 {name=RVB w=1e-6 l=12e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -230 0 0 {name=l27 lab=VCC}
C {lab_pin.sym} -300 -170 0 0 {name=l28 lab=VB}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CVB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -230 0 0 {name=l29 lab=VCC}
C {lab_pin.sym} -400 -170 0 0 {name=l30 lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=MSB l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l31 lab=VB}
C {lab_pin.sym} -320 100 0 0 {name=l32 lab=ENS}
C {lab_pin.sym} -280 130 0 1 {name=l33 lab=NB0}
C {lab_pin.sym} -280 100 0 1 {name=l34 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 250 0 0 {name=MNB l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 220 0 1 {name=l35 lab=NB0}
C {lab_pin.sym} -320 250 0 0 {name=l36 lab=NBIAS}
C {lab_pin.sym} -280 280 0 1 {name=l37 lab=GND}
C {lab_pin.sym} -280 250 0 1 {name=l38 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS3 l=0.45u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l39 lab=SHP}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=ENS}
C {lab_pin.sym} 20 430 0 1 {name=l41 lab=N3}
C {lab_pin.sym} 20 400 0 1 {name=l42 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MN3 l=1u w=450u ng=90 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l43 lab=N3}
C {lab_pin.sym} -20 550 0 0 {name=l44 lab=NBIAS}
C {lab_pin.sym} 20 580 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 20 550 0 1 {name=l46 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MS4 l=0.45u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l47 lab=SHN}
C {lab_pin.sym} 280 400 0 0 {name=l48 lab=ENS}
C {lab_pin.sym} 320 430 0 1 {name=l49 lab=N4}
C {lab_pin.sym} 320 400 0 1 {name=l50 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 550 0 0 {name=MN4 l=1u w=450u ng=90 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l51 lab=N4}
C {lab_pin.sym} 280 550 0 0 {name=l52 lab=NBIAS}
C {lab_pin.sym} 320 580 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 320 550 0 1 {name=l54 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q5A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l55 lab=XP}
C {lab_pin.sym} 1580 0 0 0 {name=l56 lab=SHP}
C {lab_pin.sym} 1620 30 0 1 {name=l57 lab=EP}
C {lab_pin.sym} 1620 0 0 1 {name=l58 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q6A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l59 lab=XN}
C {lab_pin.sym} 2080 0 0 0 {name=l60 lab=SHN}
C {lab_pin.sym} 2120 30 0 1 {name=l61 lab=EM}
C {lab_pin.sym} 2120 0 0 1 {name=l62 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1720 0 0 0 {name=Q5B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1740 -30 0 1 {name=l63 lab=XP}
C {lab_pin.sym} 1700 0 0 0 {name=l64 lab=SHP}
C {lab_pin.sym} 1740 30 0 1 {name=l65 lab=EP}
C {lab_pin.sym} 1740 0 0 1 {name=l66 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2220 0 0 0 {name=Q6B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2240 -30 0 1 {name=l67 lab=XN}
C {lab_pin.sym} 2200 0 0 0 {name=l68 lab=SHN}
C {lab_pin.sym} 2240 30 0 1 {name=l69 lab=EM}
C {lab_pin.sym} 2240 0 0 1 {name=l70 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1840 0 0 0 {name=Q5C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1860 -30 0 1 {name=l71 lab=XP}
C {lab_pin.sym} 1820 0 0 0 {name=l72 lab=SHP}
C {lab_pin.sym} 1860 30 0 1 {name=l73 lab=EP}
C {lab_pin.sym} 1860 0 0 1 {name=l74 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2340 0 0 0 {name=Q6C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2360 -30 0 1 {name=l75 lab=XN}
C {lab_pin.sym} 2320 0 0 0 {name=l76 lab=SHN}
C {lab_pin.sym} 2360 30 0 1 {name=l77 lab=EM}
C {lab_pin.sym} 2360 0 0 1 {name=l78 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1960 0 0 0 {name=Q5D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 -30 0 1 {name=l79 lab=XP}
C {lab_pin.sym} 1940 0 0 0 {name=l80 lab=SHP}
C {lab_pin.sym} 1980 30 0 1 {name=l81 lab=EP}
C {lab_pin.sym} 1980 0 0 1 {name=l82 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2460 0 0 0 {name=Q6D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2480 -30 0 1 {name=l83 lab=XN}
C {lab_pin.sym} 2440 0 0 0 {name=l84 lab=SHN}
C {lab_pin.sym} 2480 30 0 1 {name=l85 lab=EM}
C {lab_pin.sym} 2480 0 0 1 {name=l86 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=C1 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l87 lab=EP}
C {lab_pin.sym} 2000 230 0 0 {name=l88 lab=EM}
C {sg13g2_pr/npn13G2.sym} 1500 -300 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -330 0 1 {name=l89 lab=TANKN}
C {lab_pin.sym} 1480 -300 0 0 {name=l90 lab=VCP}
C {lab_pin.sym} 1520 -270 0 1 {name=l91 lab=XP}
C {lab_pin.sym} 1520 -300 0 1 {name=l92 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1620 -300 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1640 -330 0 1 {name=l93 lab=TANKN}
C {lab_pin.sym} 1600 -300 0 0 {name=l94 lab=VCP}
C {lab_pin.sym} 1640 -270 0 1 {name=l95 lab=XP}
C {lab_pin.sym} 1640 -300 0 1 {name=l96 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1740 -300 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 -330 0 1 {name=l97 lab=TANKN}
C {lab_pin.sym} 1720 -300 0 0 {name=l98 lab=VCP}
C {lab_pin.sym} 1760 -270 0 1 {name=l99 lab=XP}
C {lab_pin.sym} 1760 -300 0 1 {name=l100 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1860 -300 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1880 -330 0 1 {name=l101 lab=TANKN}
C {lab_pin.sym} 1840 -300 0 0 {name=l102 lab=VCP}
C {lab_pin.sym} 1880 -270 0 1 {name=l103 lab=XP}
C {lab_pin.sym} 1880 -300 0 1 {name=l104 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2000 -300 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -330 0 1 {name=l105 lab=TANKP}
C {lab_pin.sym} 1980 -300 0 0 {name=l106 lab=VCN}
C {lab_pin.sym} 2020 -270 0 1 {name=l107 lab=XP}
C {lab_pin.sym} 2020 -300 0 1 {name=l108 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2120 -300 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2140 -330 0 1 {name=l109 lab=TANKP}
C {lab_pin.sym} 2100 -300 0 0 {name=l110 lab=VCN}
C {lab_pin.sym} 2140 -270 0 1 {name=l111 lab=XP}
C {lab_pin.sym} 2140 -300 0 1 {name=l112 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2240 -300 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 -330 0 1 {name=l113 lab=TANKP}
C {lab_pin.sym} 2220 -300 0 0 {name=l114 lab=VCN}
C {lab_pin.sym} 2260 -270 0 1 {name=l115 lab=XP}
C {lab_pin.sym} 2260 -300 0 1 {name=l116 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2360 -300 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2380 -330 0 1 {name=l117 lab=TANKP}
C {lab_pin.sym} 2340 -300 0 0 {name=l118 lab=VCN}
C {lab_pin.sym} 2380 -270 0 1 {name=l119 lab=XP}
C {lab_pin.sym} 2380 -300 0 1 {name=l120 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2500 -300 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 -330 0 1 {name=l121 lab=TANKP}
C {lab_pin.sym} 2480 -300 0 0 {name=l122 lab=VCP}
C {lab_pin.sym} 2520 -270 0 1 {name=l123 lab=XN}
C {lab_pin.sym} 2520 -300 0 1 {name=l124 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2620 -300 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2640 -330 0 1 {name=l125 lab=TANKP}
C {lab_pin.sym} 2600 -300 0 0 {name=l126 lab=VCP}
C {lab_pin.sym} 2640 -270 0 1 {name=l127 lab=XN}
C {lab_pin.sym} 2640 -300 0 1 {name=l128 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2740 -300 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2760 -330 0 1 {name=l129 lab=TANKP}
C {lab_pin.sym} 2720 -300 0 0 {name=l130 lab=VCP}
C {lab_pin.sym} 2760 -270 0 1 {name=l131 lab=XN}
C {lab_pin.sym} 2760 -300 0 1 {name=l132 lab=GND}
C {sg13g2_pr/npn13G2.sym} 2860 -300 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2880 -330 0 1 {name=l133 lab=TANKP}
C {lab_pin.sym} 2840 -300 0 0 {name=l134 lab=VCP}
C {lab_pin.sym} 2880 -270 0 1 {name=l135 lab=XN}
C {lab_pin.sym} 2880 -300 0 1 {name=l136 lab=GND}
C {sg13g2_pr/npn13G2.sym} 3000 -300 0 0 {name=Q4A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -330 0 1 {name=l137 lab=TANKN}
C {lab_pin.sym} 2980 -300 0 0 {name=l138 lab=VCN}
C {lab_pin.sym} 3020 -270 0 1 {name=l139 lab=XN}
C {lab_pin.sym} 3020 -300 0 1 {name=l140 lab=GND}
C {sg13g2_pr/npn13G2.sym} 3120 -300 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3140 -330 0 1 {name=l141 lab=TANKN}
C {lab_pin.sym} 3100 -300 0 0 {name=l142 lab=VCN}
C {lab_pin.sym} 3140 -270 0 1 {name=l143 lab=XN}
C {lab_pin.sym} 3140 -300 0 1 {name=l144 lab=GND}
C {sg13g2_pr/npn13G2.sym} 3240 -300 0 0 {name=Q4C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3260 -330 0 1 {name=l145 lab=TANKN}
C {lab_pin.sym} 3220 -300 0 0 {name=l146 lab=VCN}
C {lab_pin.sym} 3260 -270 0 1 {name=l147 lab=XN}
C {lab_pin.sym} 3260 -300 0 1 {name=l148 lab=GND}
C {sg13g2_pr/npn13G2.sym} 3360 -300 0 0 {name=Q4D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3380 -330 0 1 {name=l149 lab=TANKN}
C {lab_pin.sym} 3340 -300 0 0 {name=l150 lab=VCN}
C {lab_pin.sym} 3380 -270 0 1 {name=l151 lab=XN}
C {lab_pin.sym} 3380 -300 0 1 {name=l152 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MS1 l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l153 lab=EP}
C {lab_pin.sym} 1580 400 0 0 {name=l154 lab=ENS}
C {lab_pin.sym} 1620 430 0 1 {name=l155 lab=N1}
C {lab_pin.sym} 1620 400 0 1 {name=l156 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 550 0 0 {name=MN1 l=1u w=280u ng=56 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 520 0 1 {name=l157 lab=N1}
C {lab_pin.sym} 1580 550 0 0 {name=l158 lab=NBIAS}
C {lab_pin.sym} 1620 580 0 1 {name=l159 lab=GND}
C {lab_pin.sym} 1620 550 0 1 {name=l160 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MS2 l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l161 lab=EM}
C {lab_pin.sym} 2080 400 0 0 {name=l162 lab=ENS}
C {lab_pin.sym} 2120 430 0 1 {name=l163 lab=N2}
C {lab_pin.sym} 2120 400 0 1 {name=l164 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 550 0 0 {name=MN2 l=1u w=280u ng=56 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 520 0 1 {name=l165 lab=N2}
C {lab_pin.sym} 2080 550 0 0 {name=l166 lab=NBIAS}
C {lab_pin.sym} 2120 580 0 1 {name=l167 lab=GND}
C {lab_pin.sym} 2120 550 0 1 {name=l168 lab=GND}
