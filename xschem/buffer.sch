v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 uA tail shared by both pairs} 160 70 0 0 0.2 0.2 {}
T {p-pair, wide for a gm near the n-pair one} 560 70 0 0 0.2 0.2 {}
T {p-pair} 960 70 0 0 0.2 0.2 {}
T {takes the tail above about 1.3 V} 1360 70 0 0 0.2 0.2 {}
T {n tail mirror input} 160 330 0 0 0.2 0.2 {}
T {n tail} 560 330 0 0 0.2 0.2 {}
T {n-pair, id/gm about 0.13 V, area for offset} 960 330 0 0 0.2 0.2 {}
T {n-pair} 1360 330 0 0 0.2 0.2 {}
T {10 uA fold source, 4x unit area for offset} 160 590 0 0 0.2 0.2 {}
T {10 uA fold source} 560 590 0 0 0.2 0.2 {}
T {top cascode} 960 590 0 0 0.2 0.2 {}
T {top cascode} 1360 590 0 0 0.2 0.2 {}
T {bottom cascode} 160 850 0 0 0.2 0.2 {}
T {bottom cascode} 560 850 0 0 0.2 0.2 {}
T {bottom mirror, long for matching} 960 850 0 0 0.2 0.2 {}
T {bottom mirror} 1360 850 0 0 0.2 0.2 {}
T {class-A driver, gm2 sets the second pole} 160 1110 0 0 0.2 0.2 {}
T {60 uA load, sets rising slew} 560 1110 0 0 0.2 0.2 {}
T {nulling resistor, about 10 kOhm} 960 1110 0 0 0.2 0.2 {}
T {about 3.8 pF for 1.2 MHz unity gain} 1360 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MTP l=2u w=2u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MPA l=6u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MPB l=6u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=MSW l=6u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 360 0 0 {name=MNTD l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 360 0 0 {name=MNT l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 360 0 0 {name=MNA l=6u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 360 0 0 {name=MNB l=6u w=9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 620 0 0 {name=MTA l=4u w=4u ng=1 m=11 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 620 0 0 {name=MTB l=4u w=4u ng=1 m=11 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 620 0 0 {name=MCA l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 620 0 0 {name=MCB l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 880 0 0 {name=MDA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 880 0 0 {name=MDB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 880 0 0 {name=MBA l=8u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 880 0 0 {name=MBB l=8u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1140 0 0 {name=MO l=1u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1140 0 0 {name=ML l=2u w=2u ng=1 m=60 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 1140 0 0 {name=RZ w=1u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1300 1140 0 0 {name=CC model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=TP}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=AVDD}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=TP}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=VN}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=GA}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=TP}
C {lab_pin.sym} 920 70 0 0 {name=l9 lab=TP}
C {lab_pin.sym} 880 100 0 0 {name=l10 lab=VP}
C {lab_pin.sym} 920 130 0 0 {name=l11 lab=GB}
C {lab_pin.sym} 920 100 0 0 {name=l12 lab=TP}
C {lab_pin.sym} 1320 70 0 0 {name=l13 lab=TP}
C {lab_pin.sym} 1280 100 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 1320 130 0 0 {name=l15 lab=NT}
C {lab_pin.sym} 1320 100 0 0 {name=l16 lab=TP}
C {lab_pin.sym} 120 330 0 0 {name=l17 lab=NT}
C {lab_pin.sym} 80 360 0 0 {name=l18 lab=NT}
C {lab_pin.sym} 120 390 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 120 360 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 520 330 0 0 {name=l21 lab=TN}
C {lab_pin.sym} 480 360 0 0 {name=l22 lab=NT}
C {lab_pin.sym} 520 390 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 360 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 920 330 0 0 {name=l25 lab=SUMA}
C {lab_pin.sym} 880 360 0 0 {name=l26 lab=VN}
C {lab_pin.sym} 920 390 0 0 {name=l27 lab=TN}
C {lab_pin.sym} 920 360 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1320 330 0 0 {name=l29 lab=SUMB}
C {lab_pin.sym} 1280 360 0 0 {name=l30 lab=VP}
C {lab_pin.sym} 1320 390 0 0 {name=l31 lab=TN}
C {lab_pin.sym} 1320 360 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 120 590 0 0 {name=l33 lab=AVDD}
C {lab_pin.sym} 80 620 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 120 650 0 0 {name=l35 lab=SUMA}
C {lab_pin.sym} 120 620 0 0 {name=l36 lab=AVDD}
C {lab_pin.sym} 520 590 0 0 {name=l37 lab=AVDD}
C {lab_pin.sym} 480 620 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 520 650 0 0 {name=l39 lab=SUMB}
C {lab_pin.sym} 520 620 0 0 {name=l40 lab=AVDD}
C {lab_pin.sym} 920 590 0 0 {name=l41 lab=SUMA}
C {lab_pin.sym} 880 620 0 0 {name=l42 lab=VBPC}
C {lab_pin.sym} 920 650 0 0 {name=l43 lab=XA}
C {lab_pin.sym} 920 620 0 0 {name=l44 lab=AVDD}
C {lab_pin.sym} 1320 590 0 0 {name=l45 lab=SUMB}
C {lab_pin.sym} 1280 620 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 1320 650 0 0 {name=l47 lab=X}
C {lab_pin.sym} 1320 620 0 0 {name=l48 lab=AVDD}
C {lab_pin.sym} 120 850 0 0 {name=l49 lab=XA}
C {lab_pin.sym} 80 880 0 0 {name=l50 lab=VBNC}
C {lab_pin.sym} 120 910 0 0 {name=l51 lab=GA}
C {lab_pin.sym} 120 880 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 520 850 0 0 {name=l53 lab=X}
C {lab_pin.sym} 480 880 0 0 {name=l54 lab=VBNC}
C {lab_pin.sym} 520 910 0 0 {name=l55 lab=GB}
C {lab_pin.sym} 520 880 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 920 850 0 0 {name=l57 lab=GA}
C {lab_pin.sym} 880 880 0 0 {name=l58 lab=XA}
C {lab_pin.sym} 920 910 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 920 880 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1320 850 0 0 {name=l61 lab=GB}
C {lab_pin.sym} 1280 880 0 0 {name=l62 lab=XA}
C {lab_pin.sym} 1320 910 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 880 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 120 1110 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 80 1140 0 0 {name=l66 lab=X}
C {lab_pin.sym} 120 1170 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 120 1140 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 520 1110 0 0 {name=l69 lab=AVDD}
C {lab_pin.sym} 480 1140 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 520 1170 0 0 {name=l71 lab=OUT}
C {lab_pin.sym} 520 1140 0 0 {name=l72 lab=AVDD}
C {lab_pin.sym} 900 1110 0 0 {name=l73 lab=X}
C {lab_pin.sym} 900 1170 0 0 {name=l74 lab=NZ}
C {lab_pin.sym} 1300 1110 0 0 {name=l75 lab=NZ}
C {lab_pin.sym} 1300 1170 0 0 {name=l76 lab=OUT}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=VP}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=VN}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=AVDD}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=VSS}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=VBP}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=VBPC}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=VBNC}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=VREF}
C {opin.sym} -200 -140 0 0 {name=p9 lab=OUT}
C {iopin.sym} -200 -120 0 0 {name=p10 lab=SUMA}
C {iopin.sym} -200 -100 0 0 {name=p11 lab=SUMB}
