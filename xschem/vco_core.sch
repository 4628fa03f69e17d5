v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VCC}
C {iopin.sym} -500 -280 0 0 {name=p2 lab=TANKP}
C {iopin.sym} -500 -260 0 0 {name=p3 lab=TANKN}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=VCP}
C {iopin.sym} -500 -220 0 0 {name=p5 lab=VCN}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=NBIAS}
C {iopin.sym} -500 -180 0 0 {name=p7 lab=ENS}
C {iopin.sym} -500 -160 0 0 {name=p8 lab=GND}
C {nic.sym} 0 0 0 0 {name=XNIC}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=TANKP}
C {lab_pin.sym} -80 40 0 0 {name=l3 lab=TANKN}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=SHP}
C {lab_pin.sym} -80 80 0 0 {name=l5 lab=SHN}
C {lab_pin.sym} -80 100 0 0 {name=l6 lab=NBIAS}
C {lab_pin.sym} -80 120 0 0 {name=l7 lab=ENS}
C {lab_pin.sym} -80 140 0 0 {name=l8 lab=GND}
C {vic.sym} 300 0 0 0 {name=XVIC}
C {lab_pin.sym} 220 0 0 0 {name=l9 lab=TANKP}
C {lab_pin.sym} 220 20 0 0 {name=l10 lab=TANKN}
C {lab_pin.sym} 220 40 0 0 {name=l11 lab=SHP}
C {lab_pin.sym} 220 60 0 0 {name=l12 lab=SHN}
C {lab_pin.sym} 220 80 0 0 {name=l13 lab=VCP}
C {lab_pin.sym} 220 100 0 0 {name=l14 lab=VCN}
C {lab_pin.sym} 220 120 0 0 {name=l15 lab=NBIAS}
C {lab_pin.sym} 220 140 0 0 {name=l16 lab=ENS}
C {lab_pin.sym} 220 160 0 0 {name=l17 lab=GND}
