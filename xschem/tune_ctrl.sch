v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -640 -720 0 0 0.4 0.4 {}
C {iopin.sym} -600 -660 0 0 {name=p1 lab=VCC}
C {iopin.sym} -600 -630 0 0 {name=p2 lab=VF}
C {iopin.sym} -600 -600 0 0 {name=p3 lab=VREF}
C {iopin.sym} -600 -570 0 0 {name=p4 lab=VCP}
C {iopin.sym} -600 -540 0 0 {name=p5 lab=VCN}
C {iopin.sym} -600 -510 0 0 {name=p6 lab=NBIAS}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=PBIAS}
C {iopin.sym} -600 -450 0 0 {name=p8 lab=ENS}
C {iopin.sym} -600 -420 0 0 {name=p9 lab=ENSB}
C {iopin.sym} -600 -390 0 0 {name=p10 lab=GND}

T {DIODE LEGS} -200 -720 0 0 0.4 0.4 {}
T {VCP - VCN = VT ln(Id1/Id2), and Id1 + Id2 is the VX sink} -200 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -160 -600 0 0 {name=D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -140 -630 0 0 {name=l1 lab=VCP}
C {lab_pin.sym} -180 -600 0 0 {name=l2 lab=VCP}
C {lab_pin.sym} -140 -570 0 0 {name=l3 lab=A1}
C {lab_pin.sym} -140 -600 0 0 {name=l4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 40 -600 0 0 {name=D2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 60 -630 0 0 {name=l5 lab=VCN}
C {lab_pin.sym} 20 -600 0 0 {name=l6 lab=VCN}
C {lab_pin.sym} 60 -570 0 0 {name=l7 lab=A2}
C {lab_pin.sym} 60 -600 0 0 {name=l8 lab=GND}
T {RD1, RD2 set a to the splitters' small-signal split 1/(VT/Ic + RE), about twice their DC ohmic drop} -200 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -140 -480 0 0 {name=RD1 w=2u l=1.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -140 -510 0 0 {name=l9 lab=A1}
C {lab_pin.sym} -140 -450 0 0 {name=l10 lab=VX}
C {sg13g2_pr/rppd.sym} 60 -480 0 0 {name=RD2 w=2u l=1.5u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -510 0 0 {name=l11 lab=A2}
C {lab_pin.sym} 60 -450 0 0 {name=l12 lab=VX}
T {common mode: RC1, RC2 carry about 75 uA each at VCC - 0.3 V} 200 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 240 -600 0 0 {name=RC1 w=1u l=15.12u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -630 0 0 {name=l13 lab=VCC}
C {lab_pin.sym} 240 -570 0 0 {name=l14 lab=VCP}
C {sg13g2_pr/rppd.sym} 340 -600 0 0 {name=RC2 w=1u l=15.12u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -630 0 0 {name=l15 lab=VCC}
C {lab_pin.sym} 340 -570 0 0 {name=l16 lab=VCN}

T {PMOS SOURCES} 440 -720 0 0 0.4 0.4 {}
T {PBIAS part covers the Q9/Q10 tails, PG part covers half the diode sum} 440 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -600 0 0 {name=MW1 l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -630 0 0 {name=l17 lab=VCC}
C {lab_pin.sym} 460 -600 0 0 {name=l18 lab=ENSB}
C {lab_pin.sym} 500 -570 0 0 {name=l19 lab=U1}
C {lab_pin.sym} 500 -600 0 0 {name=l20 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -480 0 0 {name=MB1 l=1u w=72u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -510 0 0 {name=l21 lab=U1}
C {lab_pin.sym} 460 -480 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 500 -450 0 0 {name=l23 lab=VCP}
C {lab_pin.sym} 500 -480 0 0 {name=l24 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -360 0 0 {name=MR1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -390 0 0 {name=l25 lab=U1}
C {lab_pin.sym} 460 -360 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 500 -330 0 0 {name=l27 lab=VCP}
C {lab_pin.sym} 500 -360 0 0 {name=l28 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -600 0 0 {name=MW2 l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -630 0 0 {name=l29 lab=VCC}
C {lab_pin.sym} 620 -600 0 0 {name=l30 lab=ENSB}
C {lab_pin.sym} 660 -570 0 0 {name=l31 lab=U2}
C {lab_pin.sym} 660 -600 0 0 {name=l32 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -480 0 0 {name=MB2 l=1u w=72u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -510 0 0 {name=l33 lab=U2}
C {lab_pin.sym} 620 -480 0 0 {name=l34 lab=PBIAS}
C {lab_pin.sym} 660 -450 0 0 {name=l35 lab=VCN}
C {lab_pin.sym} 660 -480 0 0 {name=l36 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -360 0 0 {name=MR2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -390 0 0 {name=l37 lab=U2}
C {lab_pin.sym} 620 -360 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 660 -330 0 0 {name=l39 lab=VCN}
C {lab_pin.sym} 660 -360 0 0 {name=l40 lab=VCC}

T {INPUT PAIR} -640 -240 0 0 0.4 0.4 {}
T {Ic9 - Ic10 = 2 (VF - VREF) / R2, Q9 steals from VCN} -640 -210 0 0 0.25 0.25 {}
T {Q10D takes a quarter of Q10's current from VX, so Id1 + Id2 falls as VF rises and a expands toward +1} -1040 140 0 0 0.25 0.25 {}
T {MT10 wider than MT9 to offset Q10D's share, a = 0 near VF = 1.85 V} -1040 170 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -560 -60 0 0 {name=Q9A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -540 -90 0 0 {name=l41 lab=K9}
C {lab_pin.sym} -580 -60 0 0 {name=l42 lab=VF}
C {lab_pin.sym} -540 -30 0 0 {name=l43 lab=E9}
C {lab_pin.sym} -540 -60 0 0 {name=l44 lab=GND}
C {sg13g2_pr/npn13G2.sym} -360 -60 0 0 {name=Q10A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -340 -90 0 0 {name=l45 lab=K10}
C {lab_pin.sym} -380 -60 0 0 {name=l46 lab=VREF}
C {lab_pin.sym} -340 -30 0 0 {name=l47 lab=E10}
C {lab_pin.sym} -340 -60 0 0 {name=l48 lab=GND}
C {sg13g2_pr/npn13G2.sym} -1000 -60 0 0 {name=Q9B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -980 -90 0 0 {name=l300 lab=K9}
C {lab_pin.sym} -1020 -60 0 0 {name=l301 lab=VF}
C {lab_pin.sym} -980 -30 0 0 {name=l302 lab=E9}
C {lab_pin.sym} -980 -60 0 0 {name=l303 lab=GND}
C {sg13g2_pr/npn13G2.sym} -900 -60 0 0 {name=Q9C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -880 -90 0 0 {name=l304 lab=K9}
C {lab_pin.sym} -920 -60 0 0 {name=l305 lab=VF}
C {lab_pin.sym} -880 -30 0 0 {name=l306 lab=E9}
C {lab_pin.sym} -880 -60 0 0 {name=l307 lab=GND}
C {sg13g2_pr/npn13G2.sym} -800 -60 0 0 {name=Q9D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 -90 0 0 {name=l308 lab=K9}
C {lab_pin.sym} -820 -60 0 0 {name=l309 lab=VF}
C {lab_pin.sym} -780 -30 0 0 {name=l310 lab=E9}
C {lab_pin.sym} -780 -60 0 0 {name=l311 lab=GND}
C {sg13g2_pr/npn13G2.sym} -1000 80 0 0 {name=Q10B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -980 50 0 0 {name=l312 lab=K10}
C {lab_pin.sym} -1020 80 0 0 {name=l313 lab=VREF}
C {lab_pin.sym} -980 110 0 0 {name=l314 lab=E10}
C {lab_pin.sym} -980 80 0 0 {name=l315 lab=GND}
C {sg13g2_pr/npn13G2.sym} -900 80 0 0 {name=Q10C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -880 50 0 0 {name=l316 lab=K10}
C {lab_pin.sym} -920 80 0 0 {name=l317 lab=VREF}
C {lab_pin.sym} -880 110 0 0 {name=l318 lab=E10}
C {lab_pin.sym} -880 80 0 0 {name=l319 lab=GND}
C {sg13g2_pr/npn13G2.sym} -800 80 0 0 {name=Q10D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 50 0 0 {name=l320 lab=KX}
C {lab_pin.sym} -820 80 0 0 {name=l321 lab=VREF}
C {lab_pin.sym} -780 110 0 0 {name=l322 lab=E10}
C {lab_pin.sym} -780 80 0 0 {name=l323 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -60 0 0 {name=MCX l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -90 0 0 {name=l324 lab=VX}
C {lab_pin.sym} 140 -60 0 0 {name=l325 lab=G10}
C {lab_pin.sym} 180 -30 0 0 {name=l326 lab=KX}
C {lab_pin.sym} 180 -60 0 0 {name=l327 lab=GND}
T {R2 14 um, same width as RS: a spans about -0.92 to +0.97 over VF at typical} -460 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -440 60 0 0 {name=R2 w=1u l=14u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -440 30 0 0 {name=l49 lab=E9}
C {lab_pin.sym} -440 90 0 0 {name=l50 lab=E10}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 200 0 0 {name=MS9 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -540 170 0 0 {name=l51 lab=E9}
C {lab_pin.sym} -580 200 0 0 {name=l52 lab=ENS}
C {lab_pin.sym} -540 230 0 0 {name=l53 lab=T9}
C {lab_pin.sym} -540 200 0 0 {name=l54 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 320 0 0 {name=MT9 l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -540 290 0 0 {name=l55 lab=T9}
C {lab_pin.sym} -580 320 0 0 {name=l56 lab=NBIAS}
C {lab_pin.sym} -540 350 0 0 {name=l57 lab=GND}
C {lab_pin.sym} -540 320 0 0 {name=l58 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 200 0 0 {name=MS10 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 170 0 0 {name=l59 lab=E10}
C {lab_pin.sym} -380 200 0 0 {name=l60 lab=ENS}
C {lab_pin.sym} -340 230 0 0 {name=l61 lab=T10}
C {lab_pin.sym} -340 200 0 0 {name=l62 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 320 0 0 {name=MT10 l=1u w=28u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 290 0 0 {name=l63 lab=T10}
C {lab_pin.sym} -380 320 0 0 {name=l64 lab=NBIAS}
C {lab_pin.sym} -340 350 0 0 {name=l65 lab=GND}
C {lab_pin.sym} -340 320 0 0 {name=l66 lab=GND}

T {CASCODES} -200 -240 0 0 0.4 0.4 {}
T {gates follow VF and VREF through PMOS followers, so Q9 and Q10 keep about 0.8 V} -200 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -60 0 0 {name=MC9 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -90 0 0 {name=l67 lab=VCN}
C {lab_pin.sym} -180 -60 0 0 {name=l68 lab=G9}
C {lab_pin.sym} -140 -30 0 0 {name=l69 lab=K9}
C {lab_pin.sym} -140 -60 0 0 {name=l70 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -60 0 0 {name=MC10 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -90 0 0 {name=l71 lab=VCP}
C {lab_pin.sym} 20 -60 0 0 {name=l72 lab=G10}
C {lab_pin.sym} 60 -30 0 0 {name=l73 lab=K10}
C {lab_pin.sym} 60 -60 0 0 {name=l74 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 80 0 0 {name=MF9 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 50 0 0 {name=l75 lab=G9}
C {lab_pin.sym} -180 80 0 0 {name=l76 lab=VF}
C {lab_pin.sym} -140 110 0 0 {name=l77 lab=GND}
C {lab_pin.sym} -140 80 0 0 {name=l78 lab=G9}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 80 0 0 {name=MF10 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 50 0 0 {name=l79 lab=G10}
C {lab_pin.sym} 20 80 0 0 {name=l80 lab=VREF}
C {lab_pin.sym} 60 110 0 0 {name=l81 lab=GND}
C {lab_pin.sym} 60 80 0 0 {name=l82 lab=G10}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 200 0 0 {name=MB9 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 170 0 0 {name=l83 lab=VCC}
C {lab_pin.sym} -180 200 0 0 {name=l84 lab=PBIAS}
C {lab_pin.sym} -140 230 0 0 {name=l85 lab=H9}
C {lab_pin.sym} -140 200 0 0 {name=l86 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 320 0 0 {name=MW9 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 290 0 0 {name=l87 lab=H9}
C {lab_pin.sym} -180 320 0 0 {name=l88 lab=ENSB}
C {lab_pin.sym} -140 350 0 0 {name=l89 lab=G9}
C {lab_pin.sym} -140 320 0 0 {name=l90 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 200 0 0 {name=MB10 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 170 0 0 {name=l91 lab=VCC}
C {lab_pin.sym} 20 200 0 0 {name=l92 lab=PBIAS}
C {lab_pin.sym} 60 230 0 0 {name=l93 lab=H10}
C {lab_pin.sym} 60 200 0 0 {name=l94 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 320 0 0 {name=MW10 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 290 0 0 {name=l95 lab=H10}
C {lab_pin.sym} 20 320 0 0 {name=l96 lab=ENSB}
C {lab_pin.sym} 60 350 0 0 {name=l97 lab=G10}
C {lab_pin.sym} 60 320 0 0 {name=l98 lab=VCC}

T {SUM CURRENT} 240 -240 0 0 0.4 0.4 {}
T {MA/MB hold S at VREF, so MV carries VREF/RS and MK sinks four times that from VX} 240 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -60 0 0 {name=MA l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -90 0 0 {name=l99 lab=PG}
C {lab_pin.sym} 260 -60 0 0 {name=l100 lab=VREF}
C {lab_pin.sym} 300 -30 0 0 {name=l101 lab=TO}
C {lab_pin.sym} 300 -60 0 0 {name=l102 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -60 0 0 {name=MB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -90 0 0 {name=l103 lab=OB}
C {lab_pin.sym} 420 -60 0 0 {name=l104 lab=S}
C {lab_pin.sym} 460 -30 0 0 {name=l105 lab=TO}
C {lab_pin.sym} 460 -60 0 0 {name=l106 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -160 0 0 {name=MLA l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -190 0 0 {name=l107 lab=VCC}
C {lab_pin.sym} 260 -160 0 0 {name=l108 lab=OB}
C {lab_pin.sym} 300 -130 0 0 {name=l109 lab=PG}
C {lab_pin.sym} 300 -160 0 0 {name=l110 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -160 0 0 {name=MLB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -190 0 0 {name=l111 lab=VCC}
C {lab_pin.sym} 420 -160 0 0 {name=l112 lab=OB}
C {lab_pin.sym} 460 -130 0 0 {name=l113 lab=OB}
C {lab_pin.sym} 460 -160 0 0 {name=l114 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 60 0 0 {name=MSO l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l115 lab=TO}
C {lab_pin.sym} 340 60 0 0 {name=l116 lab=ENS}
C {lab_pin.sym} 380 90 0 0 {name=l117 lab=TT}
C {lab_pin.sym} 380 60 0 0 {name=l118 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 180 0 0 {name=MTO l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l119 lab=TT}
C {lab_pin.sym} 340 180 0 0 {name=l120 lab=NBIAS}
C {lab_pin.sym} 380 210 0 0 {name=l121 lab=GND}
C {lab_pin.sym} 380 180 0 0 {name=l122 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 560 -160 0 0 {name=CG model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -190 0 0 {name=l123 lab=VCC}
C {lab_pin.sym} 560 -130 0 0 {name=l124 lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -160 0 0 {name=MWV l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -190 0 0 {name=l125 lab=VCC}
C {lab_pin.sym} 620 -160 0 0 {name=l126 lab=ENSB}
C {lab_pin.sym} 660 -130 0 0 {name=l127 lab=UW}
C {lab_pin.sym} 660 -160 0 0 {name=l128 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -40 0 0 {name=MV l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -70 0 0 {name=l129 lab=UW}
C {lab_pin.sym} 620 -40 0 0 {name=l130 lab=PG}
C {lab_pin.sym} 660 -10 0 0 {name=l131 lab=S}
C {lab_pin.sym} 660 -40 0 0 {name=l132 lab=VCC}
C {sg13g2_pr/rppd.sym} 660 80 0 0 {name=RS w=1u l=138.2u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 50 0 0 {name=l133 lab=S}
C {lab_pin.sym} 660 110 0 0 {name=l134 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -160 0 0 {name=MWC l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 0 {name=l135 lab=VCC}
C {lab_pin.sym} 780 -160 0 0 {name=l136 lab=ENSB}
C {lab_pin.sym} 820 -130 0 0 {name=l137 lab=UC}
C {lab_pin.sym} 820 -160 0 0 {name=l138 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -40 0 0 {name=MVC l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l139 lab=UC}
C {lab_pin.sym} 780 -40 0 0 {name=l140 lab=PG}
C {lab_pin.sym} 820 -10 0 0 {name=l141 lab=ND}
C {lab_pin.sym} 820 -40 0 0 {name=l142 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 0 {name=MND l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 0 {name=l143 lab=ND}
C {lab_pin.sym} 780 80 0 0 {name=l144 lab=ND}
C {lab_pin.sym} 820 110 0 0 {name=l145 lab=NS}
C {lab_pin.sym} 820 80 0 0 {name=l146 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l147 lab=NS}
C {lab_pin.sym} 780 200 0 0 {name=l148 lab=ENS}
C {lab_pin.sym} 820 230 0 0 {name=l149 lab=GND}
C {lab_pin.sym} 820 200 0 0 {name=l150 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 80 0 0 {name=MK l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 50 0 0 {name=l151 lab=VX}
C {lab_pin.sym} 940 80 0 0 {name=l152 lab=ND}
C {lab_pin.sym} 980 110 0 0 {name=l153 lab=NK}
C {lab_pin.sym} 980 80 0 0 {name=l154 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MKS l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l155 lab=NK}
C {lab_pin.sym} 940 200 0 0 {name=l156 lab=ENS}
C {lab_pin.sym} 980 230 0 0 {name=l157 lab=GND}
C {lab_pin.sym} 980 200 0 0 {name=l158 lab=GND}
