v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=MPA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} 120 -370 0 0 {name=l2 lab=AN}
C {lab_pin.sym} 120 -400 0 0 {name=l3 lab=AVDD}
C {lab_pin.sym} 80 -400 0 0 {name=l4 lab=A}
T {inverter sizes for the a complement} 160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -250 0 0 {name=MNA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l5 lab=AN}
C {lab_pin.sym} 120 -220 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 120 -250 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 80 -250 0 0 {name=l8 lab=A}
T {inverter sizes for the a complement} 160 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l9 lab=AVDD}
C {lab_pin.sym} 520 -370 0 0 {name=l10 lab=BN}
C {lab_pin.sym} 520 -400 0 0 {name=l11 lab=AVDD}
C {lab_pin.sym} 480 -400 0 0 {name=l12 lab=B}
T {inverter sizes for the b complement} 560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -250 0 0 {name=MNB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 0 {name=l13 lab=BN}
C {lab_pin.sym} 520 -220 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 520 -250 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 480 -250 0 0 {name=l16 lab=B}
T {inverter sizes for the b complement} 560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -50 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l17 lab=AVDD}
C {lab_pin.sym} 120 -20 0 0 {name=l18 lab=pa}
C {lab_pin.sym} 120 -50 0 0 {name=l19 lab=AVDD}
C {lab_pin.sym} 80 -50 0 0 {name=l20 lab=AN}
T {series pair, twice the inverter pmos} 160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l21 lab=pa}
C {lab_pin.sym} 120 130 0 0 {name=l22 lab=Y}
C {lab_pin.sym} 120 100 0 0 {name=l23 lab=AVDD}
C {lab_pin.sym} 80 100 0 0 {name=l24 lab=B}
T {series pair, twice the inverter pmos} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -50 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l25 lab=AVDD}
C {lab_pin.sym} 520 -20 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 520 -50 0 0 {name=l27 lab=AVDD}
C {lab_pin.sym} 480 -50 0 0 {name=l28 lab=A}
T {series pair, twice the inverter pmos} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 520 130 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 520 100 0 0 {name=l31 lab=AVDD}
C {lab_pin.sym} 480 100 0 0 {name=l32 lab=BN}
T {series pair, twice the inverter pmos} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l33 lab=Y}
C {lab_pin.sym} 120 330 0 0 {name=l34 lab=na}
C {lab_pin.sym} 120 300 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 80 300 0 0 {name=l36 lab=A}
T {series pair, twice the inverter nmos} 160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 450 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 0 {name=l37 lab=na}
C {lab_pin.sym} 120 480 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 120 450 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 80 450 0 0 {name=l40 lab=B}
T {series pair, twice the inverter nmos} 160 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 520 330 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 520 300 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 480 300 0 0 {name=l44 lab=AN}
T {series pair, twice the inverter nmos} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 450 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 520 480 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 520 450 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 480 450 0 0 {name=l48 lab=BN}
T {series pair, twice the inverter nmos} 560 430 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=B}
C {opin.sym} -200 -260 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=AVDD}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=VSS}
