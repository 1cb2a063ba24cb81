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
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=AVDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=VBP dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=VBPC dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=VBNC dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=VREF dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 77.5 17.5 82.5 22.5 {name=SUMA dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=SUMB dir=inout}
L 4 -80 0 -60 0 {}
T {VP} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {VN} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {AVDD} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {VSS} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {VBP} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
T {VBPC} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
T {VBNC} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
T {VREF} -55 134 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {OUT} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {SUMA} 55 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {SUMB} 55 34 0 1 0.15 0.15 {}
T {@symname} -30 165 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
