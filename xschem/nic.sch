v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Q7 Q8: Nx=2, 3 mA each sits below the fT peak} -60 -80 0 0 0.25 0.25 {}
T {R1 80 Ohm rsil: NIC conductance about 8 mS, for start-up at a = +0.9 with the VIC loss} 100 250 0 0 0.25 0.25 {}
T {CC 0.8 pF: coupling gain about 0.9 into the Q7 and Q8 bases} -160 -300 0 0 0.25 0.25 {}
T {RB 2 kOhm to VB, VB = VCC - 0.2 V so Q7 and Q8 keep VCE below 1.5 V on overshoot} -420 -300 0 0 0.25 0.25 {}
T {3.5 mA tails keep Q7 and Q8 out of cut-off at 0.4 V swing (k v / R1 = 3.3 mA peak)} -60 620 0 0 0.25 0.25 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=VCC}
C {iopin.sym} -700 -480 0 0 {name=p2 lab=TANKP}
C {iopin.sym} -700 -460 0 0 {name=p3 lab=TANKN}
C {iopin.sym} -700 -440 0 0 {name=p4 lab=SHP}
C {iopin.sym} -700 -420 0 0 {name=p5 lab=SHN}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=NBIAS}
C {iopin.sym} -700 -380 0 0 {name=p7 lab=ENS}
C {iopin.sym} -700 -360 0 0 {name=p8 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TANKP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SHP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=TANKN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=BN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=SHN}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=GND}
C {sg13g2_pr/cap_cmim.sym} -100 -200 0 0 {name=CC7 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -230 0 0 {name=l9 lab=TANKN}
C {lab_pin.sym} -100 -170 0 0 {name=l10 lab=BP}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CC8 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l11 lab=TANKP}
C {lab_pin.sym} 400 -170 0 0 {name=l12 lab=BN}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=RB7 w=0.5e-6 l=3.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -230 0 0 {name=l13 lab=VB}
C {lab_pin.sym} -200 -170 0 0 {name=l14 lab=BP}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=RB8 w=0.5e-6 l=3.8e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -230 0 0 {name=l15 lab=VB}
C {lab_pin.sym} 500 -170 0 0 {name=l16 lab=BN}
C {sg13g2_pr/rsil.sym} 150 200 0 0 {name=R1 w=1e-6 l=10.1e-6 model=rsil body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 170 0 0 {name=l17 lab=SHP}
C {lab_pin.sym} 150 230 0 0 {name=l18 lab=SHN}
C {sg13g2_pr/rppd.sym} -300 -200 0 0 {name=RVB w=1e-6 l=12e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -230 0 0 {name=l19 lab=VCC}
C {lab_pin.sym} -300 -170 0 0 {name=l20 lab=VB}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CVB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -230 0 0 {name=l21 lab=VCC}
C {lab_pin.sym} -400 -170 0 0 {name=l22 lab=VB}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=MSB l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l23 lab=VB}
C {lab_pin.sym} -320 100 0 0 {name=l24 lab=ENS}
C {lab_pin.sym} -280 130 0 1 {name=l25 lab=NB0}
C {lab_pin.sym} -280 100 0 1 {name=l26 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 250 0 0 {name=MNB l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 220 0 1 {name=l27 lab=NB0}
C {lab_pin.sym} -320 250 0 0 {name=l28 lab=NBIAS}
C {lab_pin.sym} -280 280 0 1 {name=l29 lab=GND}
C {lab_pin.sym} -280 250 0 1 {name=l30 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS3 l=0.45u w=120u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l31 lab=SHP}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=ENS}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=N3}
C {lab_pin.sym} 20 400 0 1 {name=l34 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MN3 l=1u w=350u ng=70 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l35 lab=N3}
C {lab_pin.sym} -20 550 0 0 {name=l36 lab=NBIAS}
C {lab_pin.sym} 20 580 0 1 {name=l37 lab=GND}
C {lab_pin.sym} 20 550 0 1 {name=l38 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MS4 l=0.45u w=120u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l39 lab=SHN}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=ENS}
C {lab_pin.sym} 320 430 0 1 {name=l41 lab=N4}
C {lab_pin.sym} 320 400 0 1 {name=l42 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 550 0 0 {name=MN4 l=1u w=350u ng=70 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l43 lab=N4}
C {lab_pin.sym} 280 550 0 0 {name=l44 lab=NBIAS}
C {lab_pin.sym} 320 580 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 320 550 0 1 {name=l46 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l47 lab=SHP}
C {lab_pin.sym} 600 30 0 0 {name=l48 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW2 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l49 lab=SHN}
C {lab_pin.sym} 700 30 0 0 {name=l50 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l51 lab=TANKP}
C {lab_pin.sym} 800 30 0 0 {name=l52 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l53 lab=TANKN}
C {lab_pin.sym} 900 30 0 0 {name=l54 lab=GND}
