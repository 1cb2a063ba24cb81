v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core unit, 1 uA} 160 70 0 0 0.2 0.2 {}
T {k = 4 against MN1} 560 70 0 0 0.2 0.2 {}
T {sets gm, hence all currents} 960 70 0 0 0.2 0.2 {}
T {1 uA unit of every pmos mirror} 1360 70 0 0 0.2 0.2 {}
T {core diode} 160 330 0 0 0.2 0.2 {}
T {5 uA to the preamp, goes linear when it is off} 560 330 0 0 0.2 0.2 {}
T {0.5 uA into the cascode diode} 960 330 0 0 0.2 0.2 {}
T {weak diode, fold nodes 0.4 V below AVDD} 1360 330 0 0 0.2 0.2 {}
T {0.5 uA into the cascode diode} 160 590 0 0 0.2 0.2 {}
T {weak diode, bottom fold nodes near 0.33 V} 560 590 0 0 0.2 0.2 {}
T {0.5 uA into the reference stack} 960 590 0 0 0.2 0.2 {}
T {two wide diodes give 1.25 V, hand-over near 1.3 V} 1360 590 0 0 0.2 0.2 {}
T {lower diode of the stack} 160 850 0 0 0.2 0.2 {}
T {weak pull-up, on hard while VREF is dead} 560 850 0 0 0.2 0.2 {}
T {holds ST low once the core runs} 960 850 0 0 0.2 0.2 {}
T {kicks the core from the zero state} 1360 850 0 0 0.2 0.2 {}
T {keeps VBP on AVDD during output slewing} 160 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MN2 l=4u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=R1 w=0.5u l=160u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 360 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 360 0 0 {name=MP3 l=2u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 360 0 0 {name=MN3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 360 0 0 {name=MP4 l=16u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 620 0 0 {name=MP5 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 620 0 0 {name=MN5 l=30u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 620 0 0 {name=MP6 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 620 0 0 {name=MN6 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 880 0 0 {name=MN7 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 880 0 0 {name=MS1 l=60u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 880 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 880 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 1140 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=NR}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 900 70 0 0 {name=l9 lab=NR}
C {lab_pin.sym} 900 130 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1320 70 0 0 {name=l11 lab=AVDD}
C {lab_pin.sym} 1280 100 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} 1320 130 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 1320 100 0 0 {name=l14 lab=AVDD}
C {lab_pin.sym} 120 330 0 0 {name=l15 lab=AVDD}
C {lab_pin.sym} 80 360 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 120 390 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 120 360 0 0 {name=l18 lab=AVDD}
C {lab_pin.sym} 520 330 0 0 {name=l19 lab=AVDD}
C {lab_pin.sym} 480 360 0 0 {name=l20 lab=VBP}
C {lab_pin.sym} 520 390 0 0 {name=l21 lab=IPRE}
C {lab_pin.sym} 520 360 0 0 {name=l22 lab=AVDD}
C {lab_pin.sym} 920 330 0 0 {name=l23 lab=VBPC}
C {lab_pin.sym} 880 360 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 920 390 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 920 360 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1320 330 0 0 {name=l27 lab=AVDD}
C {lab_pin.sym} 1280 360 0 0 {name=l28 lab=VBPC}
C {lab_pin.sym} 1320 390 0 0 {name=l29 lab=VBPC}
C {lab_pin.sym} 1320 360 0 0 {name=l30 lab=AVDD}
C {lab_pin.sym} 120 590 0 0 {name=l31 lab=AVDD}
C {lab_pin.sym} 80 620 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 120 650 0 0 {name=l33 lab=VBNC}
C {lab_pin.sym} 120 620 0 0 {name=l34 lab=AVDD}
C {lab_pin.sym} 520 590 0 0 {name=l35 lab=VBNC}
C {lab_pin.sym} 480 620 0 0 {name=l36 lab=VBNC}
C {lab_pin.sym} 520 650 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 520 620 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 920 590 0 0 {name=l39 lab=AVDD}
C {lab_pin.sym} 880 620 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 920 650 0 0 {name=l41 lab=VREF}
C {lab_pin.sym} 920 620 0 0 {name=l42 lab=AVDD}
C {lab_pin.sym} 1320 590 0 0 {name=l43 lab=VREF}
C {lab_pin.sym} 1280 620 0 0 {name=l44 lab=VREF}
C {lab_pin.sym} 1320 650 0 0 {name=l45 lab=NV}
C {lab_pin.sym} 1320 620 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 120 850 0 0 {name=l47 lab=NV}
C {lab_pin.sym} 80 880 0 0 {name=l48 lab=NV}
C {lab_pin.sym} 120 910 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 120 880 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 520 850 0 0 {name=l51 lab=AVDD}
C {lab_pin.sym} 480 880 0 0 {name=l52 lab=VREF}
C {lab_pin.sym} 520 910 0 0 {name=l53 lab=ST}
C {lab_pin.sym} 520 880 0 0 {name=l54 lab=AVDD}
C {lab_pin.sym} 920 850 0 0 {name=l55 lab=ST}
C {lab_pin.sym} 880 880 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 920 910 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 920 880 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1320 850 0 0 {name=l59 lab=VBP}
C {lab_pin.sym} 1280 880 0 0 {name=l60 lab=ST}
C {lab_pin.sym} 1320 910 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1320 880 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 100 1110 0 0 {name=l63 lab=AVDD}
C {lab_pin.sym} 100 1170 0 0 {name=l64 lab=VBP}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VSS}
C {opin.sym} -200 -260 0 0 {name=p3 lab=IPRE}
C {opin.sym} -200 -240 0 0 {name=p4 lab=VBP}
C {opin.sym} -200 -220 0 0 {name=p5 lab=VBN}
C {opin.sym} -200 -200 0 0 {name=p6 lab=VBPC}
C {opin.sym} -200 -180 0 0 {name=p7 lab=VBNC}
C {opin.sym} -200 -160 0 0 {name=p8 lab=VREF}
