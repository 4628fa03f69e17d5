v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=VCC dir=inout}
L 7 -100 -160 -80 -160 {}
T {VCC} -75 -166 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=TANKP dir=inout}
L 7 -100 -120 -80 -120 {}
T {TANKP} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=TANKN dir=inout}
L 7 -100 -80 -80 -80 {}
T {TANKN} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=OUTP dir=inout}
L 7 -100 -40 -80 -40 {}
T {OUTP} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=OUTN dir=inout}
L 7 -100 0 -80 0 {}
T {OUTN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=NBIAS dir=inout}
L 7 -100 40 -80 40 {}
T {NBIAS} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ENS dir=inout}
L 7 -100 80 -80 80 {}
T {ENS} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=GND dir=inout}
L 7 -100 120 -80 120 {}
T {GND} -75 114 0 0 0.2 0.2 {}
T {@symname} -40 -200 0 0 0.2 0.2 {}
T {@name} -40 185 0 0 0.2 0.2 {}
