v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
L 4 -100 -40 -80 -40 {}
T {IN} -76 -46 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
L 4 80 -40 100 -40 {}
T {OUT} 76 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTB dir=out}
L 4 80 -20 100 -20 {}
T {OUTB} 76 -26 0 1 0.15 0.15 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=DVDD dir=inout}
L 4 -60 -80 -60 -60 {}
T {DVDD} -58 -56 0 0 0.12 0.12 {}
B 5 -42.5 77.5 -37.5 82.5 {name=AVDD dir=inout}
L 4 -40 80 -40 60 {}
T {AVDD} -38 46 0 0 0.12 0.12 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VSS dir=inout}
L 4 -20 -80 -20 -60 {}
T {VSS} -18 -56 0 0 0.12 0.12 {}
T {@symname} -75 -5 0 0 0.2 0.2 {}
T {@name} -80 -95 0 0 0.2 0.2 {}
