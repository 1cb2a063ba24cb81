v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VREFH dir=inout}
L 4 -80 -40 -60 -40 {}
T {VREFH} -56 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VREFL dir=inout}
L 4 -80 -20 -60 -20 {}
T {VREFL} -56 -26 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=T0 dir=inout}
L 4 60 -40 80 -40 {}
T {T0} 56 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=T63 dir=inout}
L 4 60 -20 80 -20 {}
T {T63} 56 -26 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CROSS dir=in}
L 4 -80 20 -60 20 {}
T {CROSS} -56 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CROSSB dir=in}
L 4 -80 40 -60 40 {}
T {CROSSB} -56 34 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=AVDD dir=inout}
L 4 0 -80 0 -60 {}
T {AVDD} 2 -56 0 0 0.12 0.12 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 80 0 60 {}
T {VSS} 2 46 0 0 0.12 0.12 {}
T {@symname} -20 -5 0 0 0.2 0.2 {}
