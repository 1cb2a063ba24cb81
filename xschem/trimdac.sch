v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit, half a trim step} 160 70 0 0 0.2 0.2 {}
T {set bit raises OUT} 560 70 0 0 0.2 0.2 {}
T {clear bit lowers OUT} 960 70 0 0 0.2 0.2 {}
T {2 units} 1360 70 0 0 0.2 0.2 {}
T {set bit raises OUT} 160 330 0 0 0.2 0.2 {}
T {clear bit lowers OUT} 560 330 0 0 0.2 0.2 {}
T {4 units} 960 330 0 0 0.2 0.2 {}
T {set bit raises OUT} 1360 330 0 0 0.2 0.2 {}
T {clear bit lowers OUT} 160 590 0 0 0.2 0.2 {}
T {8 units} 560 590 0 0 0.2 0.2 {}
T {set bit raises OUT} 960 590 0 0 0.2 0.2 {}
T {clear bit lowers OUT} 1360 590 0 0 0.2 0.2 {}
T {16 units} 160 850 0 0 0.2 0.2 {}
T {set bit raises OUT} 560 850 0 0 0.2 0.2 {}
T {clear bit lowers OUT} 960 850 0 0 0.2 0.2 {}
T {one unit: half step while calibrating} 1360 850 0 0 0.2 0.2 {}
T {lowers OUT while HALF is high} 160 1110 0 0 0.2 0.2 {}
T {dumps the unit otherwise} 560 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MU0 l=33u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MA0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MB0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=MU1 l=33u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 360 0 0 {name=MA1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 360 0 0 {name=MB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 360 0 0 {name=MU2 l=33u w=0.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 360 0 0 {name=MA2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 620 0 0 {name=MB2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 620 0 0 {name=MU3 l=33u w=0.5u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 620 0 0 {name=MA3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 620 0 0 {name=MB3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 880 0 0 {name=MU4 l=33u w=0.5u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 880 0 0 {name=MA4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 880 0 0 {name=MB4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 880 0 0 {name=MUH l=33u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1140 0 0 {name=MHB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1140 0 0 {name=MHD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=D0}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=AVDD}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=D0}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=TRIMB0}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=SUMA}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=AVDD}
C {lab_pin.sym} 920 70 0 0 {name=l9 lab=D0}
C {lab_pin.sym} 880 100 0 0 {name=l10 lab=TRIM0}
C {lab_pin.sym} 920 130 0 0 {name=l11 lab=SUMB}
C {lab_pin.sym} 920 100 0 0 {name=l12 lab=AVDD}
C {lab_pin.sym} 1320 70 0 0 {name=l13 lab=AVDD}
C {lab_pin.sym} 1280 100 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1320 130 0 0 {name=l15 lab=D1}
C {lab_pin.sym} 1320 100 0 0 {name=l16 lab=AVDD}
C {lab_pin.sym} 120 330 0 0 {name=l17 lab=D1}
C {lab_pin.sym} 80 360 0 0 {name=l18 lab=TRIMB1}
C {lab_pin.sym} 120 390 0 0 {name=l19 lab=SUMA}
C {lab_pin.sym} 120 360 0 0 {name=l20 lab=AVDD}
C {lab_pin.sym} 520 330 0 0 {name=l21 lab=D1}
C {lab_pin.sym} 480 360 0 0 {name=l22 lab=TRIM1}
C {lab_pin.sym} 520 390 0 0 {name=l23 lab=SUMB}
C {lab_pin.sym} 520 360 0 0 {name=l24 lab=AVDD}
C {lab_pin.sym} 920 330 0 0 {name=l25 lab=AVDD}
C {lab_pin.sym} 880 360 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 920 390 0 0 {name=l27 lab=D2}
C {lab_pin.sym} 920 360 0 0 {name=l28 lab=AVDD}
C {lab_pin.sym} 1320 330 0 0 {name=l29 lab=D2}
C {lab_pin.sym} 1280 360 0 0 {name=l30 lab=TRIMB2}
C {lab_pin.sym} 1320 390 0 0 {name=l31 lab=SUMA}
C {lab_pin.sym} 1320 360 0 0 {name=l32 lab=AVDD}
C {lab_pin.sym} 120 590 0 0 {name=l33 lab=D2}
C {lab_pin.sym} 80 620 0 0 {name=l34 lab=TRIM2}
C {lab_pin.sym} 120 650 0 0 {name=l35 lab=SUMB}
C {lab_pin.sym} 120 620 0 0 {name=l36 lab=AVDD}
C {lab_pin.sym} 520 590 0 0 {name=l37 lab=AVDD}
C {lab_pin.sym} 480 620 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 520 650 0 0 {name=l39 lab=D3}
C {lab_pin.sym} 520 620 0 0 {name=l40 lab=AVDD}
C {lab_pin.sym} 920 590 0 0 {name=l41 lab=D3}
C {lab_pin.sym} 880 620 0 0 {name=l42 lab=TRIMB3}
C {lab_pin.sym} 920 650 0 0 {name=l43 lab=SUMA}
C {lab_pin.sym} 920 620 0 0 {name=l44 lab=AVDD}
C {lab_pin.sym} 1320 590 0 0 {name=l45 lab=D3}
C {lab_pin.sym} 1280 620 0 0 {name=l46 lab=TRIM3}
C {lab_pin.sym} 1320 650 0 0 {name=l47 lab=SUMB}
C {lab_pin.sym} 1320 620 0 0 {name=l48 lab=AVDD}
C {lab_pin.sym} 120 850 0 0 {name=l49 lab=AVDD}
C {lab_pin.sym} 80 880 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 120 910 0 0 {name=l51 lab=D4}
C {lab_pin.sym} 120 880 0 0 {name=l52 lab=AVDD}
C {lab_pin.sym} 520 850 0 0 {name=l53 lab=D4}
C {lab_pin.sym} 480 880 0 0 {name=l54 lab=TRIMB4}
C {lab_pin.sym} 520 910 0 0 {name=l55 lab=SUMA}
C {lab_pin.sym} 520 880 0 0 {name=l56 lab=AVDD}
C {lab_pin.sym} 920 850 0 0 {name=l57 lab=D4}
C {lab_pin.sym} 880 880 0 0 {name=l58 lab=TRIM4}
C {lab_pin.sym} 920 910 0 0 {name=l59 lab=SUMB}
C {lab_pin.sym} 920 880 0 0 {name=l60 lab=AVDD}
C {lab_pin.sym} 1320 850 0 0 {name=l61 lab=AVDD}
C {lab_pin.sym} 1280 880 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 1320 910 0 0 {name=l63 lab=DH}
C {lab_pin.sym} 1320 880 0 0 {name=l64 lab=AVDD}
C {lab_pin.sym} 120 1110 0 0 {name=l65 lab=DH}
C {lab_pin.sym} 80 1140 0 0 {name=l66 lab=HALFB}
C {lab_pin.sym} 120 1170 0 0 {name=l67 lab=SUMB}
C {lab_pin.sym} 120 1140 0 0 {name=l68 lab=AVDD}
C {lab_pin.sym} 520 1110 0 0 {name=l69 lab=DH}
C {lab_pin.sym} 480 1140 0 0 {name=l70 lab=HALF}
C {lab_pin.sym} 520 1170 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 520 1140 0 0 {name=l72 lab=AVDD}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=TRIM0}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=TRIM1}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=TRIM2}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=TRIM4}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=TRIMB0}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=TRIMB1}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=TRIMB2}
C {ipin.sym} -200 -140 0 0 {name=p9 lab=TRIMB3}
C {ipin.sym} -200 -120 0 0 {name=p10 lab=TRIMB4}
C {ipin.sym} -200 -100 0 0 {name=p11 lab=HALF}
C {ipin.sym} -200 -80 0 0 {name=p12 lab=HALFB}
C {ipin.sym} -200 -60 0 0 {name=p13 lab=VBP}
C {iopin.sym} -200 -40 0 0 {name=p14 lab=AVDD}
C {iopin.sym} -200 -20 0 0 {name=p15 lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p16 lab=SUMA}
C {iopin.sym} -200 20 0 0 {name=p17 lab=SUMB}
