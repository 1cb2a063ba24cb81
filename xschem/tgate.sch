v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {min hv length, low charge injection} 160 -130 0 0 0.2 0.2 {}
T {pmos twice nmos: flat ron over 0.3 to 2.7 V} 160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=MN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=A}
C {lab_pin.sym} 120 -70 0 0 {name=l2 lab=B}
C {lab_pin.sym} 120 -100 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 80 -100 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 120 70 0 0 {name=l5 lab=A}
C {lab_pin.sym} 120 130 0 0 {name=l6 lab=B}
C {lab_pin.sym} 120 100 0 0 {name=l7 lab=AVDD}
C {lab_pin.sym} 80 100 0 0 {name=l8 lab=ENB}
C {iopin.sym} -100 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -100 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -100 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} -100 -140 0 0 {name=p4 lab=ENB}
C {iopin.sym} -100 -120 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -100 -100 0 0 {name=p6 lab=VSS}
