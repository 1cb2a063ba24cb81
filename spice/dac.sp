.subckt dac D0 D1 D2 D3 D4 D5 VREFH VREFL VP AVDD VSS

* string
xstring VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 VREFH VSS rstring

* row select
xrow D3 D4 D5 R0 R1 R2 R3 R4 R5 R6 R7 RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 AVDD VSS decoder3to8

* column address, odd rows run backwards
xfold0 D0 D3 X0 AVDD VSS xor2_hv
xfold1 D1 D3 X1 AVDD VSS xor2_hv
xfold2 D2 D3 X2 AVDD VSS xor2_hv
xcol X0 X1 X2 CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CSB0 CSB1 CSB2 CSB3 CSB4 CSB5 CSB6 CSB7 AVDD VSS decoder3to8

* taps onto column lines
xtaps VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 VREFH
+ R0 R1 R2 R3 R4 R5 R6 R7 RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7
+ C0 C1 C2 C3 C4 C5 C6 C7 AVDD VSS tap_array

* column mux
xmux0 C0 VP CS0 CSB0 AVDD VSS tgate
xmux1 C1 VP CS1 CSB1 AVDD VSS tgate
xmux2 C2 VP CS2 CSB2 AVDD VSS tgate
xmux3 C3 VP CS3 CSB3 AVDD VSS tgate
xmux4 C4 VP CS4 CSB4 AVDD VSS tgate
xmux5 C5 VP CS5 CSB5 AVDD VSS tgate
xmux6 C6 VP CS6 CSB6 AVDD VSS tgate
xmux7 C7 VP CS7 CSB7 AVDD VSS tgate

* select wires
xwires D0 D1 D2 D3 D4 D5 R0 R1 R2 R3 R4 R5 R6 R7 RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7
+ CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CSB0 CSB1 CSB2 CSB3 CSB4 CSB5 CSB6 CSB7 VSS select_wires

* column line wiring, 8 rows of metal2 at about 12 um pitch, 100 um at 0.2 fF/um
ccol0 C0 VSS 20f
ccol1 C1 VSS 20f
ccol2 C2 VSS 20f
ccol3 C3 VSS 20f
ccol4 C4 VSS 20f
ccol5 C5 VSS 20f
ccol6 C6 VSS 20f
ccol7 C7 VSS 20f
.ends dac

* code bits 100 um across the decoders and fold gates, row selects along the 285 um string,
* column selects 60 um to the mux, at 0.2 fF/um; the decoder bench loads its decoders with
* the same subcircuit
.subckt select_wires D0 D1 D2 D3 D4 D5 R0 R1 R2 R3 R4 R5 R6 R7 RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7
+ CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CSB0 CSB1 CSB2 CSB3 CSB4 CSB5 CSB6 CSB7 VSS
cw_d0 D0 VSS 20f
cw_d1 D1 VSS 20f
cw_d2 D2 VSS 20f
cw_d3 D3 VSS 20f
cw_d4 D4 VSS 20f
cw_d5 D5 VSS 20f
cw_r0 R0 VSS 57f
cw_r1 R1 VSS 57f
cw_r2 R2 VSS 57f
cw_r3 R3 VSS 57f
cw_r4 R4 VSS 57f
cw_r5 R5 VSS 57f
cw_r6 R6 VSS 57f
cw_r7 R7 VSS 57f
cw_rb0 RB0 VSS 57f
cw_rb1 RB1 VSS 57f
cw_rb2 RB2 VSS 57f
cw_rb3 RB3 VSS 57f
cw_rb4 RB4 VSS 57f
cw_rb5 RB5 VSS 57f
cw_rb6 RB6 VSS 57f
cw_rb7 RB7 VSS 57f
cw_cs0 CS0 VSS 12f
cw_cs1 CS1 VSS 12f
cw_cs2 CS2 VSS 12f
cw_cs3 CS3 VSS 12f
cw_cs4 CS4 VSS 12f
cw_cs5 CS5 VSS 12f
cw_cs6 CS6 VSS 12f
cw_cs7 CS7 VSS 12f
cw_csb0 CSB0 VSS 12f
cw_csb1 CSB1 VSS 12f
cw_csb2 CSB2 VSS 12f
cw_csb3 CSB3 VSS 12f
cw_csb4 CSB4 VSS 12f
cw_csb5 CSB5 VSS 12f
cw_csb6 CSB6 VSS 12f
cw_csb7 CSB7 VSS 12f
.ends select_wires
