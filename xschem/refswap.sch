v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switches at min hv length, never both on at one string end} 0 -300 0 0 0.25 0.25 {}
T {end T0 follows CROSSB, each switch gate waiting for the other switch to turn off} 0 300 0 0 0.25 0.25 {}
T {end T63 follows CROSS in the same way} 0 1300 0 0 0.25 0.25 {}
T {400u, 22 ohm at ss_hot against 30} 140 -160 0 0 0.15 0.15 {}
T {400u, 22 ohm at ss_hot against 30} 540 -160 0 0 0.15 0.15 {}
T {96u, 22 ohm at ss_hot against 30} 940 -160 0 0 0.15 0.15 {}
T {96u, 22 ohm at ss_hot against 30} 1340 -160 0 0 0.15 0.15 {}
T {weak stack} 140 440 0 0 0.15 0.15 {}
T {weak stack} 540 440 0 0 0.15 0.15 {}
T {select input} 940 440 0 0 0.15 0.15 {}
T {strong, so the nand waits until the pmos switch is off} 1340 440 0 0 0.15 0.15 {}
T {select input} 1740 440 0 0 0.15 0.15 {}
T {strong, so the nor waits until the nmos switch is off} 2140 440 0 0 0.15 0.15 {}
T {weak stack} 2540 440 0 0 0.15 0.15 {}
T {weak stack} 2940 440 0 0 0.15 0.15 {}
T {long, adds dead time} 140 690 0 0 0.15 0.15 {}
T {long, adds dead time} 540 690 0 0 0.15 0.15 {}
T {taper} 940 690 0 0 0.15 0.15 {}
T {taper} 1340 690 0 0 0.15 0.15 {}
T {drives the 96u switch gate} 1740 690 0 0 0.15 0.15 {}
T {drives the 96u switch gate} 2140 690 0 0 0.15 0.15 {}
T {long, adds dead time} 2540 690 0 0 0.15 0.15 {}
T {long, adds dead time} 2940 690 0 0 0.15 0.15 {}
T {taper} 140 940 0 0 0.15 0.15 {}
T {taper} 540 940 0 0 0.15 0.15 {}
T {drives the 400u switch gate} 940 940 0 0 0.15 0.15 {}
T {drives the 400u switch gate} 1340 940 0 0 0.15 0.15 {}
T {weak stack} 140 1440 0 0 0.15 0.15 {}
T {weak stack} 540 1440 0 0 0.15 0.15 {}
T {select input} 940 1440 0 0 0.15 0.15 {}
T {strong, so the nand waits until the pmos switch is off} 1340 1440 0 0 0.15 0.15 {}
T {select input} 1740 1440 0 0 0.15 0.15 {}
T {strong, so the nor waits until the nmos switch is off} 2140 1440 0 0 0.15 0.15 {}
T {weak stack} 2540 1440 0 0 0.15 0.15 {}
T {weak stack} 2940 1440 0 0 0.15 0.15 {}
T {long, adds dead time} 140 1690 0 0 0.15 0.15 {}
T {long, adds dead time} 540 1690 0 0 0.15 0.15 {}
T {taper} 940 1690 0 0 0.15 0.15 {}
T {taper} 1340 1690 0 0 0.15 0.15 {}
T {drives the 96u switch gate} 1740 1690 0 0 0.15 0.15 {}
T {drives the 96u switch gate} 2140 1690 0 0 0.15 0.15 {}
T {long, adds dead time} 2540 1690 0 0 0.15 0.15 {}
T {long, adds dead time} 2940 1690 0 0 0.15 0.15 {}
T {taper} 140 1940 0 0 0.15 0.15 {}
T {taper} 540 1940 0 0 0.15 0.15 {}
T {drives the 400u switch gate} 940 1940 0 0 0.15 0.15 {}
T {drives the 400u switch gate} 1340 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -150 0 0 {name=MPH0 l=0.45u w=20u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l1 lab=VREFH}
C {lab_pin.sym} 80 -150 0 0 {name=l2 lab=GP0}
C {lab_pin.sym} 120 -120 0 0 {name=l3 lab=T0}
C {lab_pin.sym} 120 -150 0 0 {name=l4 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=MPH63 l=0.45u w=20u ng=1 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l5 lab=VREFH}
C {lab_pin.sym} 480 -150 0 0 {name=l6 lab=GP63}
C {lab_pin.sym} 520 -120 0 0 {name=l7 lab=T63}
C {lab_pin.sym} 520 -150 0 0 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=MNL0 l=0.45u w=12u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l9 lab=T0}
C {lab_pin.sym} 880 -150 0 0 {name=l10 lab=GN0}
C {lab_pin.sym} 920 -120 0 0 {name=l11 lab=VREFL}
C {lab_pin.sym} 920 -150 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -150 0 0 {name=MNL63 l=0.45u w=12u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l13 lab=T63}
C {lab_pin.sym} 1280 -150 0 0 {name=l14 lab=GN63}
C {lab_pin.sym} 1320 -120 0 0 {name=l15 lab=VREFL}
C {lab_pin.sym} 1320 -150 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 450 0 0 {name=MNAND0S l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 0 {name=l17 lab=NAND0}
C {lab_pin.sym} 80 450 0 0 {name=l18 lab=CROSSB}
C {lab_pin.sym} 120 480 0 0 {name=l19 lab=XN0}
C {lab_pin.sym} 120 450 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 450 0 0 {name=MNAND0F l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 0 {name=l21 lab=XN0}
C {lab_pin.sym} 480 450 0 0 {name=l22 lab=GP0}
C {lab_pin.sym} 520 480 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 450 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 450 0 0 {name=MPNAND0S l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=l25 lab=AVDD}
C {lab_pin.sym} 880 450 0 0 {name=l26 lab=CROSSB}
C {lab_pin.sym} 920 480 0 0 {name=l27 lab=NAND0}
C {lab_pin.sym} 920 450 0 0 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 450 0 0 {name=MPNAND0F l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 420 0 0 {name=l29 lab=AVDD}
C {lab_pin.sym} 1280 450 0 0 {name=l30 lab=GP0}
C {lab_pin.sym} 1320 480 0 0 {name=l31 lab=NAND0}
C {lab_pin.sym} 1320 450 0 0 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 450 0 0 {name=MNNOR0S l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 420 0 0 {name=l33 lab=NOR0}
C {lab_pin.sym} 1680 450 0 0 {name=l34 lab=CROSSB}
C {lab_pin.sym} 1720 480 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1720 450 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 450 0 0 {name=MNNOR0F l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 420 0 0 {name=l37 lab=NOR0}
C {lab_pin.sym} 2080 450 0 0 {name=l38 lab=GN0}
C {lab_pin.sym} 2120 480 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2120 450 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 450 0 0 {name=MPNOR0S l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 420 0 0 {name=l41 lab=AVDD}
C {lab_pin.sym} 2480 450 0 0 {name=l42 lab=CROSSB}
C {lab_pin.sym} 2520 480 0 0 {name=l43 lab=YP0}
C {lab_pin.sym} 2520 450 0 0 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 450 0 0 {name=MPNOR0F l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 420 0 0 {name=l45 lab=YP0}
C {lab_pin.sym} 2880 450 0 0 {name=l46 lab=GN0}
C {lab_pin.sym} 2920 480 0 0 {name=l47 lab=NOR0}
C {lab_pin.sym} 2920 450 0 0 {name=l48 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 700 0 0 {name=MPN0A l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l49 lab=AVDD}
C {lab_pin.sym} 80 700 0 0 {name=l50 lab=NAND0}
C {lab_pin.sym} 120 730 0 0 {name=l51 lab=N0A}
C {lab_pin.sym} 120 700 0 0 {name=l52 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MNN0A l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l53 lab=N0A}
C {lab_pin.sym} 480 700 0 0 {name=l54 lab=NAND0}
C {lab_pin.sym} 520 730 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 520 700 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 700 0 0 {name=MPN0B l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l57 lab=AVDD}
C {lab_pin.sym} 880 700 0 0 {name=l58 lab=N0A}
C {lab_pin.sym} 920 730 0 0 {name=l59 lab=N0B}
C {lab_pin.sym} 920 700 0 0 {name=l60 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 700 0 0 {name=MNN0B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l61 lab=N0B}
C {lab_pin.sym} 1280 700 0 0 {name=l62 lab=N0A}
C {lab_pin.sym} 1320 730 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 700 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 700 0 0 {name=MPN0C l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 0 {name=l65 lab=AVDD}
C {lab_pin.sym} 1680 700 0 0 {name=l66 lab=N0B}
C {lab_pin.sym} 1720 730 0 0 {name=l67 lab=GN0}
C {lab_pin.sym} 1720 700 0 0 {name=l68 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 700 0 0 {name=MNN0C l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l69 lab=GN0}
C {lab_pin.sym} 2080 700 0 0 {name=l70 lab=N0B}
C {lab_pin.sym} 2120 730 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 700 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 700 0 0 {name=MPP0A l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 670 0 0 {name=l73 lab=AVDD}
C {lab_pin.sym} 2480 700 0 0 {name=l74 lab=NOR0}
C {lab_pin.sym} 2520 730 0 0 {name=l75 lab=P0A}
C {lab_pin.sym} 2520 700 0 0 {name=l76 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 700 0 0 {name=MNP0A l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 670 0 0 {name=l77 lab=P0A}
C {lab_pin.sym} 2880 700 0 0 {name=l78 lab=NOR0}
C {lab_pin.sym} 2920 730 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2920 700 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 950 0 0 {name=MPP0B l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 920 0 0 {name=l81 lab=AVDD}
C {lab_pin.sym} 80 950 0 0 {name=l82 lab=P0A}
C {lab_pin.sym} 120 980 0 0 {name=l83 lab=P0B}
C {lab_pin.sym} 120 950 0 0 {name=l84 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 950 0 0 {name=MNP0B l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 920 0 0 {name=l85 lab=P0B}
C {lab_pin.sym} 480 950 0 0 {name=l86 lab=P0A}
C {lab_pin.sym} 520 980 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 520 950 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 950 0 0 {name=MPP0C l=0.45u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 920 0 0 {name=l89 lab=AVDD}
C {lab_pin.sym} 880 950 0 0 {name=l90 lab=P0B}
C {lab_pin.sym} 920 980 0 0 {name=l91 lab=GP0}
C {lab_pin.sym} 920 950 0 0 {name=l92 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 950 0 0 {name=MNP0C l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 920 0 0 {name=l93 lab=GP0}
C {lab_pin.sym} 1280 950 0 0 {name=l94 lab=P0B}
C {lab_pin.sym} 1320 980 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1320 950 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1450 0 0 {name=MNAND63S l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1420 0 0 {name=l97 lab=NAND63}
C {lab_pin.sym} 80 1450 0 0 {name=l98 lab=CROSS}
C {lab_pin.sym} 120 1480 0 0 {name=l99 lab=XN63}
C {lab_pin.sym} 120 1450 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1450 0 0 {name=MNAND63F l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1420 0 0 {name=l101 lab=XN63}
C {lab_pin.sym} 480 1450 0 0 {name=l102 lab=GP63}
C {lab_pin.sym} 520 1480 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 520 1450 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1450 0 0 {name=MPNAND63S l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1420 0 0 {name=l105 lab=AVDD}
C {lab_pin.sym} 880 1450 0 0 {name=l106 lab=CROSS}
C {lab_pin.sym} 920 1480 0 0 {name=l107 lab=NAND63}
C {lab_pin.sym} 920 1450 0 0 {name=l108 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1450 0 0 {name=MPNAND63F l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1420 0 0 {name=l109 lab=AVDD}
C {lab_pin.sym} 1280 1450 0 0 {name=l110 lab=GP63}
C {lab_pin.sym} 1320 1480 0 0 {name=l111 lab=NAND63}
C {lab_pin.sym} 1320 1450 0 0 {name=l112 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1450 0 0 {name=MNNOR63S l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1420 0 0 {name=l113 lab=NOR63}
C {lab_pin.sym} 1680 1450 0 0 {name=l114 lab=CROSS}
C {lab_pin.sym} 1720 1480 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1720 1450 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1450 0 0 {name=MNNOR63F l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1420 0 0 {name=l117 lab=NOR63}
C {lab_pin.sym} 2080 1450 0 0 {name=l118 lab=GN63}
C {lab_pin.sym} 2120 1480 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2120 1450 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1450 0 0 {name=MPNOR63S l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1420 0 0 {name=l121 lab=AVDD}
C {lab_pin.sym} 2480 1450 0 0 {name=l122 lab=CROSS}
C {lab_pin.sym} 2520 1480 0 0 {name=l123 lab=YP63}
C {lab_pin.sym} 2520 1450 0 0 {name=l124 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 1450 0 0 {name=MPNOR63F l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1420 0 0 {name=l125 lab=YP63}
C {lab_pin.sym} 2880 1450 0 0 {name=l126 lab=GN63}
C {lab_pin.sym} 2920 1480 0 0 {name=l127 lab=NOR63}
C {lab_pin.sym} 2920 1450 0 0 {name=l128 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1700 0 0 {name=MPN63A l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1670 0 0 {name=l129 lab=AVDD}
C {lab_pin.sym} 80 1700 0 0 {name=l130 lab=NAND63}
C {lab_pin.sym} 120 1730 0 0 {name=l131 lab=N63A}
C {lab_pin.sym} 120 1700 0 0 {name=l132 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1700 0 0 {name=MNN63A l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 0 {name=l133 lab=N63A}
C {lab_pin.sym} 480 1700 0 0 {name=l134 lab=NAND63}
C {lab_pin.sym} 520 1730 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 520 1700 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1700 0 0 {name=MPN63B l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l137 lab=AVDD}
C {lab_pin.sym} 880 1700 0 0 {name=l138 lab=N63A}
C {lab_pin.sym} 920 1730 0 0 {name=l139 lab=N63B}
C {lab_pin.sym} 920 1700 0 0 {name=l140 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1700 0 0 {name=MNN63B l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1670 0 0 {name=l141 lab=N63B}
C {lab_pin.sym} 1280 1700 0 0 {name=l142 lab=N63A}
C {lab_pin.sym} 1320 1730 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1320 1700 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1700 0 0 {name=MPN63C l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1670 0 0 {name=l145 lab=AVDD}
C {lab_pin.sym} 1680 1700 0 0 {name=l146 lab=N63B}
C {lab_pin.sym} 1720 1730 0 0 {name=l147 lab=GN63}
C {lab_pin.sym} 1720 1700 0 0 {name=l148 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1700 0 0 {name=MNN63C l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1670 0 0 {name=l149 lab=GN63}
C {lab_pin.sym} 2080 1700 0 0 {name=l150 lab=N63B}
C {lab_pin.sym} 2120 1730 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2120 1700 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1700 0 0 {name=MPP63A l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1670 0 0 {name=l153 lab=AVDD}
C {lab_pin.sym} 2480 1700 0 0 {name=l154 lab=NOR63}
C {lab_pin.sym} 2520 1730 0 0 {name=l155 lab=P63A}
C {lab_pin.sym} 2520 1700 0 0 {name=l156 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1700 0 0 {name=MNP63A l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1670 0 0 {name=l157 lab=P63A}
C {lab_pin.sym} 2880 1700 0 0 {name=l158 lab=NOR63}
C {lab_pin.sym} 2920 1730 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 2920 1700 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1950 0 0 {name=MPP63B l=0.45u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1920 0 0 {name=l161 lab=AVDD}
C {lab_pin.sym} 80 1950 0 0 {name=l162 lab=P63A}
C {lab_pin.sym} 120 1980 0 0 {name=l163 lab=P63B}
C {lab_pin.sym} 120 1950 0 0 {name=l164 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1950 0 0 {name=MNP63B l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1920 0 0 {name=l165 lab=P63B}
C {lab_pin.sym} 480 1950 0 0 {name=l166 lab=P63A}
C {lab_pin.sym} 520 1980 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 520 1950 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1950 0 0 {name=MPP63C l=0.45u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1920 0 0 {name=l169 lab=AVDD}
C {lab_pin.sym} 880 1950 0 0 {name=l170 lab=P63B}
C {lab_pin.sym} 920 1980 0 0 {name=l171 lab=GP63}
C {lab_pin.sym} 920 1950 0 0 {name=l172 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1950 0 0 {name=MNP63C l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1920 0 0 {name=l173 lab=GP63}
C {lab_pin.sym} 1280 1950 0 0 {name=l174 lab=P63B}
C {lab_pin.sym} 1320 1980 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1320 1950 0 0 {name=l176 lab=VSS}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VREFH}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=VREFL}
C {iopin.sym} -200 -260 0 0 {name=p3 lab=T0}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=T63}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=CROSS}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=CROSSB}
C {iopin.sym} -200 -180 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=VSS}
