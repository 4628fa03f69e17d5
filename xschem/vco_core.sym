v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCC dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=TANKP dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=TANKN dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VCP dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=VCN dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=NBIAS dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=ENS dir=inout}
B 5 -82.5 137.5 -77.5 142.5 {name=GND dir=inout}
T {VCC TANKP TANKN VCP VCN NBIAS ENS GND} -55 -15 0 0 0.12 0.12 {}
T {@symname} -30 140 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
