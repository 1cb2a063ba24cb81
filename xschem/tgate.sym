v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=inout}
B 5 -12.5 -42.5 -7.5 -37.5 {name=EN dir=in}
B 5 -12.5 37.5 -7.5 42.5 {name=ENB dir=in}
B 5 7.5 -42.5 12.5 -37.5 {name=AVDD dir=inout}
B 5 7.5 37.5 12.5 42.5 {name=VSS dir=inout}
T {@symname} -15 -5 0 0 0.2 0.2 {}
