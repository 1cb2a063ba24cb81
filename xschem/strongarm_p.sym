v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INP dir=in}
L 4 -80 -60 -60 -60 {}
T {INP} -56 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INN dir=in}
L 4 -80 -40 -60 -40 {}
T {INN} -56 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLKB dir=in}
L 4 -80 -20 -60 -20 {}
T {CLKB} -56 -26 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=Q dir=out}
L 4 60 -60 80 -60 {}
T {Q} 56 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=QB dir=out}
L 4 60 -40 80 -40 {}
T {QB} 56 -46 0 1 0.15 0.15 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=AVDD dir=inout}
L 4 -40 -100 -40 -80 {}
T {AVDD} -38 -76 0 0 0.12 0.12 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VSS dir=inout}
L 4 -20 100 -20 80 {}
T {VSS} -18 66 0 0 0.12 0.12 {}
T {@symname} -55 -5 0 0 0.2 0.2 {}
T {@name} -60 -115 0 0 0.2 0.2 {}
