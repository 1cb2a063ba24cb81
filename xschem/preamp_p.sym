v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
L 4 -100 -80 -80 -80 {}
T {INP} -76 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INN dir=in}
L 4 -100 -60 -80 -60 {}
T {INN} -76 -66 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTP dir=out}
L 4 80 -80 100 -80 {}
T {OUTP} 76 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OUTN dir=out}
L 4 80 -60 100 -60 {}
T {OUTN} 76 -66 0 1 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
L 4 -100 -40 -80 -40 {}
T {EN} -76 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ENB dir=in}
L 4 -100 -20 -80 -20 {}
T {ENB} -76 -26 0 0 0.15 0.15 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=IB dir=inout}
L 4 -60 -120 -60 -100 {}
T {IB} -58 -96 0 0 0.12 0.12 {}
B 5 -42.5 117.5 -37.5 122.5 {name=AVDD dir=inout}
L 4 -40 120 -40 100 {}
T {AVDD} -38 86 0 0 0.12 0.12 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VSS dir=inout}
L 4 -20 -120 -20 -100 {}
T {VSS} -18 -96 0 0 0.12 0.12 {}
T {@symname} -75 -5 0 0 0.2 0.2 {}
T {@name} -80 -135 0 0 0.2 0.2 {}
