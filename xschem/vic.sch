v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Q5 Q6: Nx=2 at 2.8 mA, re small against the 0.5 pF of C1 at 3 GHz} -60 -100 0 0 0.25 0.25 {}
T {C1 0.55 pF: k C1 about 0.3 pF at the tank, for 1.14 at code 7, slow corner} 100 230 0 0 0.25 0.25 {}
T {Splitters Nx=2: at Nx=1 the 2.66 mA leg reaches the fT knee and a compresses} 0 -330 0 0 0.25 0.25 {}
T {I1 = I2 = 2.8 mA: C1 current is 2.3 mA peak at 3 GHz and 0.26 V emitter swing} -60 620 0 0 0.25 0.25 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=TANKP}
C {iopin.sym} -700 -480 0 0 {name=p2 lab=TANKN}
C {iopin.sym} -700 -460 0 0 {name=p3 lab=SHP}
C {iopin.sym} -700 -440 0 0 {name=p4 lab=SHN}
C {iopin.sym} -700 -420 0 0 {name=p5 lab=VCP}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=VCN}
C {iopin.sym} -700 -380 0 0 {name=p7 lab=NBIAS}
C {iopin.sym} -700 -360 0 0 {name=p8 lab=ENS}
C {iopin.sym} -700 -340 0 0 {name=p9 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SHP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=EP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=XN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=SHN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=EM}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 150 200 0 0 {name=C1 model=cap_cmim w=19.1e-6 l=19.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 170 0 0 {name=l9 lab=EP}
C {lab_pin.sym} 150 230 0 0 {name=l10 lab=EM}
C {sg13g2_pr/npn13G2.sym} -100 -250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -80 -280 0 1 {name=l11 lab=TANKN}
C {lab_pin.sym} -120 -250 0 0 {name=l12 lab=VCP}
C {lab_pin.sym} -80 -220 0 1 {name=l13 lab=XP}
C {lab_pin.sym} -80 -250 0 1 {name=l14 lab=GND}
C {sg13g2_pr/npn13G2.sym} 50 -250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 70 -280 0 1 {name=l15 lab=TANKP}
C {lab_pin.sym} 30 -250 0 0 {name=l16 lab=VCN}
C {lab_pin.sym} 70 -220 0 1 {name=l17 lab=XP}
C {lab_pin.sym} 70 -250 0 1 {name=l18 lab=GND}
C {sg13g2_pr/npn13G2.sym} 250 -250 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 270 -280 0 1 {name=l19 lab=TANKP}
C {lab_pin.sym} 230 -250 0 0 {name=l20 lab=VCP}
C {lab_pin.sym} 270 -220 0 1 {name=l21 lab=XN}
C {lab_pin.sym} 270 -250 0 1 {name=l22 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -250 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -280 0 1 {name=l23 lab=TANKN}
C {lab_pin.sym} 380 -250 0 0 {name=l24 lab=VCN}
C {lab_pin.sym} 420 -220 0 1 {name=l25 lab=XN}
C {lab_pin.sym} 420 -250 0 1 {name=l26 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS1 l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l31 lab=EP}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=ENS}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=N1}
C {lab_pin.sym} 20 400 0 1 {name=l34 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MN1 l=1u w=280u ng=56 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l35 lab=N1}
C {lab_pin.sym} -20 550 0 0 {name=l36 lab=NBIAS}
C {lab_pin.sym} 20 580 0 1 {name=l37 lab=GND}
C {lab_pin.sym} 20 550 0 1 {name=l38 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MS2 l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l39 lab=EM}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=ENS}
C {lab_pin.sym} 320 430 0 1 {name=l41 lab=N2}
C {lab_pin.sym} 320 400 0 1 {name=l42 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 550 0 0 {name=MN2 l=1u w=280u ng=56 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l43 lab=N2}
C {lab_pin.sym} 280 550 0 0 {name=l44 lab=NBIAS}
C {lab_pin.sym} 320 580 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 320 550 0 1 {name=l46 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 600 30 0 0 {name=l48 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l49 lab=XN}
C {lab_pin.sym} 700 30 0 0 {name=l50 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l51 lab=EP}
C {lab_pin.sym} 800 30 0 0 {name=l52 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l53 lab=EM}
C {lab_pin.sym} 900 30 0 0 {name=l54 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l55 lab=VCP}
C {lab_pin.sym} 1000 30 0 0 {name=l56 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l57 lab=VCN}
C {lab_pin.sym} 1100 30 0 0 {name=l58 lab=GND}
