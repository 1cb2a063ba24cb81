v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -40 20 -40 {}
L 4 -20 40 20 40 {}
L 4 -20 -40 -20 40 {}
L 4 20 -40 20 40 {}
L 4 -40 -20 -20 -20 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
T {A} -17 -25 0 0 0.1 0.1 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=B dir=in}
T {B} -17 -5 0 0 0.1 0.1 {}
L 4 -40 20 -20 20 {}
B 5 -42.5 17.5 -37.5 22.5 {name=C dir=in}
T {C} -17 15 0 0 0.1 0.1 {}
L 4 20 0 40 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
L 4 0 -40 0 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=AVDD dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -15 -5 0 0 0.2 0.2 {}
