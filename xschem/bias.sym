v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=AVDD dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=IPRE dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VBP dir=out}
B 5 77.5 37.5 82.5 42.5 {name=VBN dir=out}
B 5 77.5 57.5 82.5 62.5 {name=VBPC dir=out}
B 5 77.5 77.5 82.5 82.5 {name=VBNC dir=out}
B 5 77.5 97.5 82.5 102.5 {name=VREF dir=out}
L 4 -80 0 -60 0 {}
T {AVDD} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {IPRE} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {VBP} 55 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {VBN} 55 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
T {VBPC} 55 54 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
T {VBNC} 55 74 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
T {VREF} 55 94 0 1 0.15 0.15 {}
T {@symname} -30 125 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
