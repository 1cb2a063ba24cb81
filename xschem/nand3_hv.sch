v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MPA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=AVDD}
C {lab_pin.sym} 120 -70 0 0 {name=l2 lab=Y}
C {lab_pin.sym} 120 -100 0 0 {name=l3 lab=AVDD}
C {lab_pin.sym} 80 -100 0 0 {name=l4 lab=A}
T {inverter pmos width, pull-up not stacked} 160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MPB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l5 lab=AVDD}
C {lab_pin.sym} 420 -70 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 420 -100 0 0 {name=l7 lab=AVDD}
C {lab_pin.sym} 380 -100 0 0 {name=l8 lab=B}
T {inverter pmos width, pull-up not stacked} 460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MPC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l9 lab=AVDD}
C {lab_pin.sym} 720 -70 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 720 -100 0 0 {name=l11 lab=AVDD}
C {lab_pin.sym} 680 -100 0 0 {name=l12 lab=C}
T {inverter pmos width, pull-up not stacked} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MNA l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 120 130 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 120 100 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 80 100 0 0 {name=l16 lab=A}
T {3x inverter nmos for the stack of three} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 250 0 0 {name=MNB l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 120 280 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 120 250 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 80 250 0 0 {name=l20 lab=B}
T {3x inverter nmos for the stack of three} 160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MNC l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 120 430 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 120 400 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 80 400 0 0 {name=l24 lab=C}
T {3x inverter nmos for the stack of three} 160 380 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -280 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=C}
C {opin.sym} -200 -240 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 -220 0 0 {name=p5 lab=AVDD}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=VSS}
