v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -640 -720 0 0 0.4 0.4 {}
C {iopin.sym} -600 -660 0 0 {name=p1 lab=VCC}
C {iopin.sym} -600 -630 0 0 {name=p2 lab=IBIAS}
C {iopin.sym} -600 -600 0 0 {name=p3 lab=EN}
C {iopin.sym} -600 -570 0 0 {name=p4 lab=NBIAS}
C {iopin.sym} -600 -540 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -600 -510 0 0 {name=p6 lab=VREF}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=ENS}
C {iopin.sym} -600 -450 0 0 {name=p8 lab=ENSB}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=ENSF}
C {iopin.sym} -600 -390 0 0 {name=p9 lab=GND}

T {MIRRORS FROM IBIAS} -640 -340 0 0 0.4 0.4 {}
T {50 uA at the density of the shared NBIAS device (10u per 100 uA)} -640 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -200 0 0 {name=MN1 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -540 -230 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -580 -200 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} -540 -170 0 0 {name=l3 lab=GND}
C {lab_pin.sym} -540 -200 0 0 {name=l4 lab=GND}
T {MNF buffers NBIAS: the tail switches kick its 5 pF of gates at every EN edge, and a bare diode took 30 ns to recover} -640 -130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -200 0 0 {name=MNF l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l5 lab=VCC}
C {lab_pin.sym} -420 -200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} -380 -170 0 1 {name=l6a lab=NBIAS}
C {lab_pin.sym} -380 -200 0 1 {name=l6b lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -80 0 0 {name=MNFB l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -110 0 1 {name=l6c lab=NBIAS}
C {lab_pin.sym} -420 -80 0 0 {name=l6d lab=NBIAS}
C {lab_pin.sym} -380 -50 0 1 {name=l6e lab=GND}
C {lab_pin.sym} -380 -80 0 1 {name=l6f lab=GND}
T {200 uA in the follower, so NBIAS settles in about 3 ns after a kick} -400 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 -80 0 0 {name=CND model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -110 0 0 {name=l6g lab=IBIAS}
C {lab_pin.sym} -200 -50 0 0 {name=l6h lab=GND}
T {CND is the dominant pole of the IBIAS loop} -240 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -300 -200 0 0 {name=CN model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -230 0 0 {name=l7 lab=NBIAS}
C {lab_pin.sym} -300 -170 0 0 {name=l8 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -200 0 0 {name=MN2 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -230 0 0 {name=l9 lab=PBIAS}
C {lab_pin.sym} -200 -200 0 0 {name=l10 lab=NBIAS}
C {lab_pin.sym} -160 -170 0 0 {name=l11 lab=GND}
C {lab_pin.sym} -160 -200 0 0 {name=l12 lab=GND}
T {50 uA at the density of the shared PBIAS device (40u per 100 uA)} -200 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -200 0 0 {name=MP3 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l13 lab=VCC}
C {lab_pin.sym} -40 -200 0 0 {name=l14 lab=PBIAS}
C {lab_pin.sym} 0 -170 0 0 {name=l15 lab=PBIAS}
C {lab_pin.sym} 0 -200 0 0 {name=l16 lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 120 -200 0 0 {name=CP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l17 lab=VCC}
C {lab_pin.sym} 120 -170 0 0 {name=l18 lab=PBIAS}

T {BANDGAP CORE} -640 0 0 0 0.4 0.4 {}
T {Brokaw cell, 8:1 emitter ratio, about 40 uA a side} -640 30 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -560 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} -540 170 0 0 {name=l19 lab=C1}
C {lab_pin.sym} -580 200 0 0 {name=l20 lab=VB}
C {lab_pin.sym} -540 230 0 0 {name=l21 lab=E1}
C {lab_pin.sym} -540 200 0 0 {name=l22 lab=GND}
C {sg13g2_pr/rppd.sym} -480 320 0 0 {name=R1 w=1u l=4.9u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 290 0 0 {name=l23 lab=E1}
C {lab_pin.sym} -480 350 0 0 {name=l24 lab=ET}
C {sg13g2_pr/npn13G2.sym} -360 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -340 170 0 0 {name=l25 lab=C2}
C {lab_pin.sym} -380 200 0 0 {name=l26 lab=VB}
C {lab_pin.sym} -340 230 0 0 {name=l27 lab=ET}
C {lab_pin.sym} -340 200 0 0 {name=l28 lab=GND}
T {R2/R1 sets a flat VB near 1.03 V} -400 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -280 320 0 0 {name=R2 w=1u l=12u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 290 0 0 {name=l29 lab=ET}
C {lab_pin.sym} -280 350 0 0 {name=l30 lab=GND}
T {cascodes keep every HBT near 0.6 V VCE at any supply} -640 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 100 0 0 {name=MC1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -540 70 0 0 {name=l31 lab=X}
C {lab_pin.sym} -580 100 0 0 {name=l32 lab=VREF}
C {lab_pin.sym} -540 130 0 0 {name=l33 lab=C1}
C {lab_pin.sym} -540 100 0 0 {name=l34 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 100 0 0 {name=MC2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -340 70 0 0 {name=l35 lab=PD}
C {lab_pin.sym} -380 100 0 0 {name=l36 lab=VREF}
C {lab_pin.sym} -340 130 0 0 {name=l37 lab=C2}
C {lab_pin.sym} -340 100 0 0 {name=l38 lab=GND}
T {MP1 and MP2 at 12u source more than Q1 can draw with VB high at 3.0 V, 85 C and bcs. At 8u the cell could rest there, both HBTs saturated and VREF near VCC} -240 150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 100 0 0 {name=MP2 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l39 lab=VCC}
C {lab_pin.sym} -220 100 0 0 {name=l40 lab=PD}
C {lab_pin.sym} -180 130 0 0 {name=l41 lab=PD}
C {lab_pin.sym} -180 100 0 0 {name=l42 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 100 0 0 {name=MP1 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 70 0 0 {name=l43 lab=VCC}
C {lab_pin.sym} -80 100 0 0 {name=l44 lab=PD}
C {lab_pin.sym} -40 130 0 0 {name=l45 lab=X}
C {lab_pin.sym} -40 100 0 0 {name=l46 lab=VCC}

T {OUTPUT STAGE} 100 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 100 0 0 {name=MO l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 70 0 0 {name=l47 lab=VCC}
C {lab_pin.sym} 120 100 0 0 {name=l48 lab=X}
C {lab_pin.sym} 160 130 0 0 {name=l49 lab=VREF}
C {lab_pin.sym} 160 100 0 0 {name=l50 lab=VCC}
T {RA/RB scales VB to 1.80 V} 220 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RA w=1u l=34.04u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l51 lab=VREF}
C {lab_pin.sym} 260 230 0 0 {name=l52 lab=VB}
C {sg13g2_pr/rppd.sym} 260 320 0 0 {name=RB w=1u l=45.88u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 290 0 0 {name=l53 lab=VB}
C {lab_pin.sym} 260 350 0 0 {name=l54 lab=GND}
T {CC feeds VREF's current back through Q1 and MC1 into X, so X is tied to VCC by CX and MO's gate and not to VREF, and a fast supply step leaves MO's current where it was. A Miller capacitor from X to VREF tied X to VREF instead, and VREF followed a 1 ns VCC step by 3.8%} 320 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 380 100 0 0 {name=CC model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l55 lab=E1}
C {lab_pin.sym} 380 130 0 0 {name=l56 lab=VREF}
C {sg13g2_pr/cap_cmim.sym} 380 220 0 0 {name=CX model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l113 lab=X}
C {lab_pin.sym} 380 250 0 0 {name=l114 lab=VCC}
T {CC of 3.0 pF crosses over at 39 to 54 MHz with 67 to 70 degrees of phase margin, loop broken at MO's drain} 320 270 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 480 100 0 0 {name=CO model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 480 70 0 0 {name=l57 lab=VREF}
C {lab_pin.sym} 480 130 0 0 {name=l58 lab=GND}

T {START-UP} -640 480 0 0 0.4 0.4 {}
T {MS2 holds SN low until MS1 sees core current, and MS3 lifts VREF while SN is low. This leaves the zero-current state whatever the ramp.} -640 510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 620 0 0 {name=MS1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -540 590 0 0 {name=l59 lab=VCC}
C {lab_pin.sym} -580 620 0 0 {name=l60 lab=PD}
C {lab_pin.sym} -540 650 0 0 {name=l61 lab=SN}
C {lab_pin.sym} -540 620 0 0 {name=l62 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 620 0 0 {name=MS2 l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 590 0 0 {name=l63 lab=SN}
C {lab_pin.sym} -420 620 0 0 {name=l64 lab=VCC}
C {lab_pin.sym} -380 650 0 0 {name=l65 lab=GND}
C {lab_pin.sym} -380 620 0 0 {name=l66 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 620 0 0 {name=MS3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 590 0 0 {name=l67 lab=VCC}
C {lab_pin.sym} -260 620 0 0 {name=l68 lab=SN}
C {lab_pin.sym} -220 650 0 0 {name=l69 lab=VREF}
C {lab_pin.sym} -220 620 0 0 {name=l70 lab=VCC}

T {ENABLE DRIVERS} -640 760 0 0 0.4 0.4 {}
T {taper of about 3, ENS drives 4 pF and ENSB 1 pF} -640 790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -560 860 0 0 {name=MI1P l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -540 830 0 0 {name=l71 lab=VCC}
C {lab_pin.sym} -580 860 0 0 {name=l72 lab=EN}
C {lab_pin.sym} -540 890 0 0 {name=l73 lab=ENB1}
C {lab_pin.sym} -540 860 0 0 {name=l74 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 960 0 0 {name=MI1N l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -540 930 0 0 {name=l75 lab=ENB1}
C {lab_pin.sym} -580 960 0 0 {name=l76 lab=EN}
C {lab_pin.sym} -540 990 0 0 {name=l77 lab=GND}
C {lab_pin.sym} -540 960 0 0 {name=l78 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 860 0 0 {name=MI2P l=0.45u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 830 0 0 {name=l79 lab=VCC}
C {lab_pin.sym} -420 860 0 0 {name=l80 lab=ENB1}
C {lab_pin.sym} -380 890 0 0 {name=l81 lab=EN2}
C {lab_pin.sym} -380 860 0 0 {name=l82 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 960 0 0 {name=MI2N l=0.45u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 930 0 0 {name=l83 lab=EN2}
C {lab_pin.sym} -420 960 0 0 {name=l84 lab=ENB1}
C {lab_pin.sym} -380 990 0 0 {name=l85 lab=GND}
C {lab_pin.sym} -380 960 0 0 {name=l86 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 860 0 0 {name=MI3P l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 830 0 0 {name=l87 lab=VCC}
C {lab_pin.sym} -260 860 0 0 {name=l88 lab=EN2}
C {lab_pin.sym} -220 890 0 0 {name=l89 lab=ENSB}
C {lab_pin.sym} -220 860 0 0 {name=l90 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 960 0 0 {name=MI3N l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 930 0 0 {name=l91 lab=ENSB}
C {lab_pin.sym} -260 960 0 0 {name=l92 lab=EN2}
C {lab_pin.sym} -220 990 0 0 {name=l93 lab=GND}
C {lab_pin.sym} -220 960 0 0 {name=l94 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 860 0 0 {name=MI4P l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 830 0 0 {name=l95 lab=VCC}
C {lab_pin.sym} -100 860 0 0 {name=l96 lab=EN2}
C {lab_pin.sym} -60 890 0 0 {name=l97 lab=ENB3}
C {lab_pin.sym} -60 860 0 0 {name=l98 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 960 0 0 {name=MI4N l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 930 0 0 {name=l99 lab=ENB3}
C {lab_pin.sym} -100 960 0 0 {name=l100 lab=EN2}
C {lab_pin.sym} -60 990 0 0 {name=l101 lab=GND}
C {lab_pin.sym} -60 960 0 0 {name=l102 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 860 0 0 {name=MI5P l=0.45u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 830 0 0 {name=l103 lab=VCC}
C {lab_pin.sym} 60 860 0 0 {name=l104 lab=ENB3}
C {lab_pin.sym} 100 890 0 0 {name=l105 lab=ENSF}
C {lab_pin.sym} 100 860 0 0 {name=l106 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 960 0 0 {name=MI5N l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 930 0 0 {name=l107 lab=ENSF}
C {lab_pin.sym} 60 960 0 0 {name=l108 lab=ENB3}
C {lab_pin.sym} 100 990 0 0 {name=l109 lab=GND}
C {lab_pin.sym} 100 960 0 0 {name=l110 lab=GND}
C {sg13g2_pr/rppd.sym} 250 910 0 0 {name=RENS w=1e-6 l=4e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 880 0 0 {name=l111 lab=ENSF}
C {lab_pin.sym} 250 940 0 0 {name=l112 lab=ENS}
T {RENS slows the ENS edge to about 4 ns. The output buffer takes the fast edge ENSF, so its CML current is up before the tank common mode drops, which otherwise put 1.7 V on the CML pair} 180 1000 0 0 0.25 0.25 {}
