v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opens the bias input while disabled} 160 -60 0 0 0.2 0.2 {}
T {takes the sourced bias, long for matching} 580 -60 0 0 0.2 0.2 {}
T {mirror off while disabled} 1000 -60 0 0 0.2 0.2 {}
T {1:1 into the pmos diode} 1420 -60 0 0 0.2 0.2 {}
T {wide: tail keeps headroom at 0.9 V in} 160 200 0 0 0.2 0.2 {}
T {tail off while disabled} 580 200 0 0 0.2 0.2 {}
T {1:1 tail, 5 uA} 1000 200 0 0 0.2 0.2 {}
T {load sets gain about 10, outputs near 0.65 V} 1420 200 0 0 0.2 0.2 {}
T {80 um2 a side, about 1 mV offset sigma} 160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=MS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -100 0 0 {name=MBN l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -100 0 0 {name=MOFF l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -100 0 0 {name=MNM l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 160 0 0 {name=MBP l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 160 0 0 {name=MOFFP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 160 0 0 {name=MT l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1360 160 0 0 {name=R1 w=0.5e-6 l=500u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 420 0 0 {name=M1 l=2u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 420 0 0 {name=M2 l=2u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 940 420 0 0 {name=R2 w=0.5e-6 l=500u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=BGN}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 540 -130 0 0 {name=l5 lab=BGN}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=BGN}
C {lab_pin.sym} 540 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 540 -100 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 960 -130 0 0 {name=l9 lab=BGN}
C {lab_pin.sym} 920 -100 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 960 -70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 960 -100 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 1380 -130 0 0 {name=l13 lab=BGP}
C {lab_pin.sym} 1340 -100 0 0 {name=l14 lab=BGN}
C {lab_pin.sym} 1380 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1380 -100 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 120 130 0 0 {name=l17 lab=AVDD}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=BGP}
C {lab_pin.sym} 120 190 0 0 {name=l19 lab=BGP}
C {lab_pin.sym} 120 160 0 0 {name=l20 lab=AVDD}
C {lab_pin.sym} 540 130 0 0 {name=l21 lab=AVDD}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 540 190 0 0 {name=l23 lab=BGP}
C {lab_pin.sym} 540 160 0 0 {name=l24 lab=AVDD}
C {lab_pin.sym} 960 130 0 0 {name=l25 lab=AVDD}
C {lab_pin.sym} 920 160 0 0 {name=l26 lab=BGP}
C {lab_pin.sym} 960 190 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 960 160 0 0 {name=l28 lab=AVDD}
C {lab_pin.sym} 1360 130 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 1360 190 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 120 390 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 80 420 0 0 {name=l32 lab=INP}
C {lab_pin.sym} 120 450 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 120 420 0 0 {name=l34 lab=AVDD}
C {lab_pin.sym} 540 390 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 500 420 0 0 {name=l36 lab=INN}
C {lab_pin.sym} 540 450 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 540 420 0 0 {name=l38 lab=AVDD}
C {lab_pin.sym} 940 390 0 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 940 450 0 0 {name=l40 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=INN}
C {opin.sym} -200 -160 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 -140 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=EN}
C {ipin.sym} -200 -100 0 0 {name=p6 lab=ENB}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=IB}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=AVDD}
C {iopin.sym} -200 -40 0 0 {name=p9 lab=VSS}
