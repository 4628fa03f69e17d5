v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Peak detector: 0.5 pF hold, 100 uA decay (0.2 V/ns) so it follows the envelope} -60 -130 0 0 0.25 0.25 {}
T {Set point: 15 uA into the 10 kOhm common-mode tap lifts the reference about 0.15 V} 400 -130 0 0 0.25 0.25 {}
T {Error transconductor: 1 kOhm degeneration, so it reaches its full 200 uA on a 0.4 V error} 0 250 0 0 0.25 0.25 {}
T {PI network RZ CG: the envelope is an integrator, so the zero at 1/(RZ CG) sets the phase margin} 700 250 0 0 0.25 0.25 {}
T {MSH shunt: the loss that holds the swing, so the NIC tails and k never change} 900 -130 0 0 0.25 0.25 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VCC}
C {iopin.sym} -700 -480 0 0 {name=p2 lab=TANKP}
C {iopin.sym} -700 -460 0 0 {name=p3 lab=TANKN}
C {iopin.sym} -700 -440 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} -700 -420 0 0 {name=p5 lab=NBIAS}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=ENS}
C {iopin.sym} -700 -380 0 0 {name=p7 lab=ENSB}
C {iopin.sym} -700 -360 0 0 {name=p8 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TANKP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PK}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 150 0 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 170 -30 0 1 {name=l5 lab=VCC}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=TANKN}
C {lab_pin.sym} 170 30 0 1 {name=l7 lab=PK}
C {lab_pin.sym} 170 0 0 1 {name=l8 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 250 100 0 0 {name=CH model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 70 0 0 {name=l9 lab=PK}
C {lab_pin.sym} 250 130 0 0 {name=l10 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MSK l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=PK}
C {lab_pin.sym} -20 150 0 0 {name=l12 lab=ENS}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=NK}
C {lab_pin.sym} 20 150 0 1 {name=l14 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MNK l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l15 lab=NK}
C {lab_pin.sym} -20 250 0 0 {name=l16 lab=NBIAS}
C {lab_pin.sym} 20 280 0 1 {name=l17 lab=GND}
C {lab_pin.sym} 20 250 0 1 {name=l18 lab=GND}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RCM1 w=0.5e-6 l=38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l19 lab=TANKP}
C {lab_pin.sym} 400 30 0 0 {name=l20 lab=CM}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RCM2 w=0.5e-6 l=38e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l21 lab=TANKN}
C {lab_pin.sym} 480 30 0 0 {name=l22 lab=CM}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=MPO l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 580 -250 0 0 {name=l24 lab=PBIAS}
C {lab_pin.sym} 620 -220 0 1 {name=l25 lab=PO}
C {lab_pin.sym} 620 -250 0 1 {name=l26 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MPS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l27 lab=PO}
C {lab_pin.sym} 580 -150 0 0 {name=l28 lab=ENSB}
C {lab_pin.sym} 620 -120 0 1 {name=l29 lab=CM}
C {lab_pin.sym} 620 -150 0 1 {name=l30 lab=VCC}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l31 lab=VCC}
C {lab_pin.sym} 580 0 0 0 {name=l32 lab=CM}
C {lab_pin.sym} 620 30 0 1 {name=l33 lab=PR}
C {lab_pin.sym} 620 0 0 1 {name=l34 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MSR l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l35 lab=PR}
C {lab_pin.sym} 580 150 0 0 {name=l36 lab=ENS}
C {lab_pin.sym} 620 180 0 1 {name=l37 lab=NR}
C {lab_pin.sym} 620 150 0 1 {name=l38 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=MNR l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l39 lab=NR}
C {lab_pin.sym} 580 250 0 0 {name=l40 lab=NBIAS}
C {lab_pin.sym} 620 280 0 1 {name=l41 lab=GND}
C {lab_pin.sym} 620 250 0 1 {name=l42 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QE1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l43 lab=C1N}
C {lab_pin.sym} -20 400 0 0 {name=l44 lab=PK}
C {lab_pin.sym} 20 430 0 1 {name=l45 lab=E1}
C {lab_pin.sym} 20 400 0 1 {name=l46 lab=GND}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=QE2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 370 0 1 {name=l47 lab=M3}
C {lab_pin.sym} 280 400 0 0 {name=l48 lab=PR}
C {lab_pin.sym} 320 430 0 1 {name=l49 lab=E2}
C {lab_pin.sym} 320 400 0 1 {name=l50 lab=GND}
C {sg13g2_pr/rppd.sym} 100 500 0 0 {name=RE1 w=0.5e-6 l=1.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 470 0 0 {name=l51 lab=E1}
C {lab_pin.sym} 100 530 0 0 {name=l52 lab=EE}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=RE2 w=0.5e-6 l=1.6e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=l53 lab=E2}
C {lab_pin.sym} 200 530 0 0 {name=l54 lab=EE}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 650 0 0 {name=MST l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 620 0 1 {name=l55 lab=EE}
C {lab_pin.sym} 130 650 0 0 {name=l56 lab=ENS}
C {lab_pin.sym} 170 680 0 1 {name=l57 lab=NT}
C {lab_pin.sym} 170 650 0 1 {name=l58 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 750 0 0 {name=MNT l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 720 0 1 {name=l59 lab=NT}
C {lab_pin.sym} 130 750 0 0 {name=l60 lab=NBIAS}
C {lab_pin.sym} 170 780 0 1 {name=l61 lab=GND}
C {lab_pin.sym} 170 750 0 1 {name=l62 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 250 0 0 {name=M3 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l63 lab=VCC}
C {lab_pin.sym} 280 250 0 0 {name=l64 lab=M3}
C {lab_pin.sym} 320 280 0 1 {name=l65 lab=M3}
C {lab_pin.sym} 320 250 0 1 {name=l66 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 250 0 0 {name=M4 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 220 0 1 {name=l67 lab=VCC}
C {lab_pin.sym} -220 250 0 0 {name=l68 lab=M3}
C {lab_pin.sym} -180 280 0 1 {name=l69 lab=G}
C {lab_pin.sym} -180 250 0 1 {name=l70 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l79 lab=VCC}
C {lab_pin.sym} 580 400 0 0 {name=l80 lab=ENS}
C {lab_pin.sym} 620 430 0 1 {name=l81 lab=G}
C {lab_pin.sym} 620 400 0 1 {name=l82 lab=VCC}
T {MOFF holds the shunt off while EN is low} 560 450 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RZ w=0.5e-6 l=3.7e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l71 lab=G}
C {lab_pin.sym} 800 430 0 0 {name=l72 lab=GZ}
C {sg13g2_pr/cap_cmim.sym} 800 550 0 0 {name=CG model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 520 0 0 {name=l73 lab=GZ}
C {lab_pin.sym} 800 580 0 0 {name=l74 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 450 0 0 {name=MCAS l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 420 0 1 {name=l83 lab=G}
C {lab_pin.sym} -220 450 0 0 {name=l84 lab=VCC}
C {lab_pin.sym} -180 480 0 1 {name=l85 lab=C1N}
C {lab_pin.sym} -180 450 0 1 {name=l86 lab=GND}
T {MCAS keeps QE1 under 1.5 V VCE while G sits near VCC} -260 500 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 -30 0 1 {name=l87 lab=TANKP}
C {lab_pin.sym} 1180 0 0 0 {name=l88 lab=TANKP}
C {lab_pin.sym} 1220 30 0 1 {name=l89 lab=TANKN}
C {lab_pin.sym} 1220 0 0 1 {name=l90 lab=GND}
C {sg13g2_pr/npn13G2.sym} 1350 0 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1370 -30 0 1 {name=l91 lab=TANKN}
C {lab_pin.sym} 1330 0 0 0 {name=l92 lab=TANKN}
C {lab_pin.sym} 1370 30 0 1 {name=l93 lab=TANKP}
C {lab_pin.sym} 1370 0 0 1 {name=l94 lab=GND}
T {QC1 QC2 clamp the start-up overshoot near 0.8 V differential, before the loop acts; at 0.4 V they carry nothing} 1150 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MSH l=0.45u w=200u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l75 lab=TANKP}
C {lab_pin.sym} 980 0 0 0 {name=l76 lab=G}
C {lab_pin.sym} 1020 30 0 1 {name=l77 lab=TANKN}
C {lab_pin.sym} 1020 0 0 1 {name=l78 lab=VCC}
