v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos twice nmos: equal edges} 200 -120 0 0 0.2 0.2 {}
T {min hv length} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MP l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} 120 -70 0 0 {name=l2 lab=Y}
C {lab_pin.sym} 120 -100 0 0 {name=l3 lab=AVDD}
C {lab_pin.sym} 80 -100 0 0 {name=l4 lab=A}
C {lab_pin.sym} 120 70 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 120 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 80 100 0 0 {name=l8 lab=A}
C {ipin.sym} -100 -200 0 0 {name=p1 lab=A}
C {opin.sym} -100 -180 0 0 {name=p2 lab=Y}
C {iopin.sym} -100 -160 0 0 {name=p3 lab=AVDD}
C {iopin.sym} -100 -140 0 0 {name=p4 lab=VSS}
