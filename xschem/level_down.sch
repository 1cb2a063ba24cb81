v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hv gates take the 3.6 V input} 160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -100 0 0 {name=MN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=DVDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=DVDD}
C {lab_pin.sym} 540 -130 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 540 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 540 -100 0 0 {name=l8 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -180 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=DVDD}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
