v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VCC dir=inout}
L 7 0 -140 0 -120 {}
T {VCC} 5 -115 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IBIAS dir=inout}
L 7 -100 -80 -80 -80 {}
T {IBIAS} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=inout}
L 7 -100 -40 -80 -40 {}
T {EN} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=NBIAS dir=inout}
L 7 80 -80 100 -80 {}
T {NBIAS} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=PBIAS dir=inout}
L 7 80 -40 100 -40 {}
T {PBIAS} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VREF dir=inout}
L 7 80 0 100 0 {}
T {VREF} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ENS dir=inout}
L 7 80 40 100 40 {}
T {ENS} 75 34 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=ENSB dir=inout}
L 7 80 80 100 80 {}
T {ENSB} 75 74 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=ENSF dir=inout}
L 7 80 110 100 110 {}
T {ENSF} 75 104 0 1 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=GND dir=inout}
L 7 0 120 0 140 {}
T {GND} 5 100 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} -30 10 0 0 0.2 0.2 {}
