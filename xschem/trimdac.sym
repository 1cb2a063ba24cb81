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
L 4 -60 320 60 320 {}
L 4 -60 -20 -60 320 {}
L 4 60 -20 60 320 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRIM0 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=TRIM2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=TRIM3 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=TRIM4 dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=TRIMB0 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=TRIMB1 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=TRIMB2 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=TRIMB3 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=TRIMB4 dir=in}
B 5 -82.5 197.5 -77.5 202.5 {name=HALF dir=in}
B 5 -82.5 217.5 -77.5 222.5 {name=HALFB dir=in}
B 5 -82.5 237.5 -77.5 242.5 {name=VBP dir=in}
B 5 -82.5 257.5 -77.5 262.5 {name=AVDD dir=inout}
B 5 -82.5 277.5 -77.5 282.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=SUMA dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=SUMB dir=inout}
L 4 -80 0 -60 0 {}
T {TRIM0} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {TRIM1} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {TRIM2} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {TRIM3} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {TRIM4} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
T {TRIMB0} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
T {TRIMB1} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
T {TRIMB2} -55 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
T {TRIMB3} -55 154 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
T {TRIMB4} -55 174 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
T {HALF} -55 194 0 0 0.15 0.15 {}
L 4 -80 220 -60 220 {}
T {HALFB} -55 214 0 0 0.15 0.15 {}
L 4 -80 240 -60 240 {}
T {VBP} -55 234 0 0 0.15 0.15 {}
L 4 -80 260 -60 260 {}
T {AVDD} -55 254 0 0 0.15 0.15 {}
L 4 -80 280 -60 280 {}
T {VSS} -55 274 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {SUMA} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {SUMB} 55 14 0 1 0.15 0.15 {}
T {@symname} -30 305 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
