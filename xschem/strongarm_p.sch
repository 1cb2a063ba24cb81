v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocked tail, on while clkb low} 160 -60 0 0 0.2 0.2 {}
T {wide pair: latch offset over the preamp gain} 580 -60 0 0 0.2 0.2 {}
T {cross-coupled latch} 1420 -60 0 0 0.2 0.2 {}
T {reset low while clkb high} 1420 200 0 0 0.2 0.2 {}
T {discharge the pair drains against memory} 580 460 0 0 0.2 0.2 {}
T {inverters keep the sr load off the latch nodes} 1420 460 0 0 0.2 0.2 {}
T {nand sr latch holds the decision} 1420 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -100 0 0 {name=M1 l=0.9u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -100 0 0 {name=M2 l=0.9u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -100 0 0 {name=M3 l=0.9u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 160 0 0 {name=M4 l=0.9u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 160 0 0 {name=M5 l=0.9u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 160 0 0 {name=M6 l=0.9u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 160 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 420 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 420 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 420 0 0 {name=MIN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 680 0 0 {name=MIN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 680 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 680 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 680 0 0 {name=MQ1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 940 0 0 {name=MQ2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 940 0 0 {name=MQ3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 940 0 0 {name=MQ4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 940 0 0 {name=MB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1200 0 0 {name=MB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1200 0 0 {name=MB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 1200 0 0 {name=MB4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=CLKB}
C {lab_pin.sym} 120 -70 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 120 -100 0 0 {name=l4 lab=AVDD}
C {lab_pin.sym} 540 -130 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 500 -100 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 540 -70 0 0 {name=l7 lab=DP}
C {lab_pin.sym} 540 -100 0 0 {name=l8 lab=AVDD}
C {lab_pin.sym} 960 -130 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 920 -100 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 960 -70 0 0 {name=l11 lab=DN}
C {lab_pin.sym} 960 -100 0 0 {name=l12 lab=AVDD}
C {lab_pin.sym} 1380 -130 0 0 {name=l13 lab=DP}
C {lab_pin.sym} 1340 -100 0 0 {name=l14 lab=XP}
C {lab_pin.sym} 1380 -70 0 0 {name=l15 lab=XN}
C {lab_pin.sym} 1380 -100 0 0 {name=l16 lab=AVDD}
C {lab_pin.sym} 120 130 0 0 {name=l17 lab=DN}
C {lab_pin.sym} 80 160 0 0 {name=l18 lab=XN}
C {lab_pin.sym} 120 190 0 0 {name=l19 lab=XP}
C {lab_pin.sym} 120 160 0 0 {name=l20 lab=AVDD}
C {lab_pin.sym} 540 130 0 0 {name=l21 lab=XN}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=XP}
C {lab_pin.sym} 540 190 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 540 160 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 960 130 0 0 {name=l25 lab=XP}
C {lab_pin.sym} 920 160 0 0 {name=l26 lab=XN}
C {lab_pin.sym} 960 190 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 960 160 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1380 130 0 0 {name=l29 lab=XN}
C {lab_pin.sym} 1340 160 0 0 {name=l30 lab=CLKB}
C {lab_pin.sym} 1380 190 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1380 160 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 120 390 0 0 {name=l33 lab=XP}
C {lab_pin.sym} 80 420 0 0 {name=l34 lab=CLKB}
C {lab_pin.sym} 120 450 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 120 420 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 540 390 0 0 {name=l37 lab=DP}
C {lab_pin.sym} 500 420 0 0 {name=l38 lab=CLKB}
C {lab_pin.sym} 540 450 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 540 420 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 960 390 0 0 {name=l41 lab=DN}
C {lab_pin.sym} 920 420 0 0 {name=l42 lab=CLKB}
C {lab_pin.sym} 960 450 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 960 420 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1380 390 0 0 {name=l45 lab=AVDD}
C {lab_pin.sym} 1340 420 0 0 {name=l46 lab=XN}
C {lab_pin.sym} 1380 450 0 0 {name=l47 lab=SNB}
C {lab_pin.sym} 1380 420 0 0 {name=l48 lab=AVDD}
C {lab_pin.sym} 120 650 0 0 {name=l49 lab=SNB}
C {lab_pin.sym} 80 680 0 0 {name=l50 lab=XN}
C {lab_pin.sym} 120 710 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 120 680 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 540 650 0 0 {name=l53 lab=AVDD}
C {lab_pin.sym} 500 680 0 0 {name=l54 lab=XP}
C {lab_pin.sym} 540 710 0 0 {name=l55 lab=SPB}
C {lab_pin.sym} 540 680 0 0 {name=l56 lab=AVDD}
C {lab_pin.sym} 960 650 0 0 {name=l57 lab=SPB}
C {lab_pin.sym} 920 680 0 0 {name=l58 lab=XP}
C {lab_pin.sym} 960 710 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 960 680 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1380 650 0 0 {name=l61 lab=AVDD}
C {lab_pin.sym} 1340 680 0 0 {name=l62 lab=SPB}
C {lab_pin.sym} 1380 710 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 1380 680 0 0 {name=l64 lab=AVDD}
C {lab_pin.sym} 120 910 0 0 {name=l65 lab=AVDD}
C {lab_pin.sym} 80 940 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 120 970 0 0 {name=l67 lab=Q}
C {lab_pin.sym} 120 940 0 0 {name=l68 lab=AVDD}
C {lab_pin.sym} 540 910 0 0 {name=l69 lab=NQ}
C {lab_pin.sym} 500 940 0 0 {name=l70 lab=SPB}
C {lab_pin.sym} 540 970 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 540 940 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 960 910 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 920 940 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 960 970 0 0 {name=l75 lab=NQ}
C {lab_pin.sym} 960 940 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1380 910 0 0 {name=l77 lab=AVDD}
C {lab_pin.sym} 1340 940 0 0 {name=l78 lab=SNB}
C {lab_pin.sym} 1380 970 0 0 {name=l79 lab=QB}
C {lab_pin.sym} 1380 940 0 0 {name=l80 lab=AVDD}
C {lab_pin.sym} 120 1170 0 0 {name=l81 lab=AVDD}
C {lab_pin.sym} 80 1200 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 120 1230 0 0 {name=l83 lab=QB}
C {lab_pin.sym} 120 1200 0 0 {name=l84 lab=AVDD}
C {lab_pin.sym} 540 1170 0 0 {name=l85 lab=NB}
C {lab_pin.sym} 500 1200 0 0 {name=l86 lab=SNB}
C {lab_pin.sym} 540 1230 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 540 1200 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 960 1170 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 920 1200 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 960 1230 0 0 {name=l91 lab=NB}
C {lab_pin.sym} 960 1200 0 0 {name=l92 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=CLKB}
C {opin.sym} -200 -140 0 0 {name=p4 lab=Q}
C {opin.sym} -200 -120 0 0 {name=p5 lab=QB}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=VSS}
