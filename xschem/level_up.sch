v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on dvdd} 160 -60 0 0 0.2 0.2 {}
T {wide: wins over the pmos with 1.08 V drive} 1000 -60 0 0 0.2 0.2 {}
T {weak long pmos latch} 160 200 0 0 0.2 0.2 {}
T {output buffers} 1000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -100 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -100 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -100 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 160 0 0 {name=MP1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 160 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 160 0 0 {name=MPO l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 160 0 0 {name=MNO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 420 0 0 {name=MPOB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MNOB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=DVDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=INB}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=DVDD}
C {lab_pin.sym} 540 -130 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 540 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 540 -100 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 960 -130 0 0 {name=l9 lab=X}
C {lab_pin.sym} 920 -100 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 960 -70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 960 -100 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1380 -130 0 0 {name=l13 lab=XB}
C {lab_pin.sym} 1340 -100 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 1380 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1380 -100 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 120 130 0 0 {name=l17 lab=AVDD}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 120 190 0 0 {name=l19 lab=X}
C {lab_pin.sym} 120 160 0 0 {name=l20 lab=AVDD}
C {lab_pin.sym} 540 130 0 0 {name=l21 lab=AVDD}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=X}
C {lab_pin.sym} 540 190 0 0 {name=l23 lab=XB}
C {lab_pin.sym} 540 160 0 0 {name=l24 lab=AVDD}
C {lab_pin.sym} 960 130 0 0 {name=l25 lab=AVDD}
C {lab_pin.sym} 920 160 0 0 {name=l26 lab=X}
C {lab_pin.sym} 960 190 0 0 {name=l27 lab=OUT}
C {lab_pin.sym} 960 160 0 0 {name=l28 lab=AVDD}
C {lab_pin.sym} 1380 130 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1340 160 0 0 {name=l30 lab=X}
C {lab_pin.sym} 1380 190 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1380 160 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 120 390 0 0 {name=l33 lab=AVDD}
C {lab_pin.sym} 80 420 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 120 450 0 0 {name=l35 lab=OUTB}
C {lab_pin.sym} 120 420 0 0 {name=l36 lab=AVDD}
C {lab_pin.sym} 540 390 0 0 {name=l37 lab=OUTB}
C {lab_pin.sym} 500 420 0 0 {name=l38 lab=XB}
C {lab_pin.sym} 540 450 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 540 420 0 0 {name=l40 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -180 0 0 {name=p2 lab=OUT}
C {opin.sym} -200 -160 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=DVDD}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
