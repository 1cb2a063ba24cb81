v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=in}
L 4 -80 -20 -60 -20 {}
T {IN} -56 -26 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
L 4 60 -20 80 -20 {}
T {OUT} 56 -26 0 1 0.15 0.15 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=DVDD dir=inout}
L 4 -40 -60 -40 -40 {}
T {DVDD} -38 -36 0 0 0.12 0.12 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VSS dir=inout}
L 4 -20 60 -20 40 {}
T {VSS} -18 26 0 0 0.12 0.12 {}
T {@symname} -55 -5 0 0 0.2 0.2 {}
T {@name} -60 -75 0 0 0.2 0.2 {}
