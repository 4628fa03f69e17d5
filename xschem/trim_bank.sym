v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=TANKP dir=inout}
L 7 -100 -120 -80 -120 {}
T {TANKP} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=TANKN dir=inout}
L 7 -100 -80 -80 -80 {}
T {TANKN} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TRIM0 dir=inout}
L 7 -100 -40 -80 -40 {}
T {TRIM0} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM1 dir=inout}
L 7 -100 0 -80 0 {}
T {TRIM1} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM2 dir=inout}
L 7 -100 40 -80 40 {}
T {TRIM2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=GND dir=inout}
L 7 -100 80 -80 80 {}
T {GND} -75 74 0 0 0.2 0.2 {}
T {@symname} -40 -160 0 0 0.2 0.2 {}
T {@name} -40 145 0 0 0.2 0.2 {}
