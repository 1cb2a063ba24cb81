.subckt tap_array T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ R0 R1 R2 R3 R4 R5 R6 R7 RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7
+ C0 C1 C2 C3 C4 C5 C6 C7 AVDD VSS

* row 0, left to right
xtap0 T0 C0 R0 RB0 AVDD VSS tgate
xtap1 T1 C1 R0 RB0 AVDD VSS tgate
xtap2 T2 C2 R0 RB0 AVDD VSS tgate
xtap3 T3 C3 R0 RB0 AVDD VSS tgate
xtap4 T4 C4 R0 RB0 AVDD VSS tgate
xtap5 T5 C5 R0 RB0 AVDD VSS tgate
xtap6 T6 C6 R0 RB0 AVDD VSS tgate
xtap7 T7 C7 R0 RB0 AVDD VSS tgate

* row 1, right to left
xtap8 T8 C7 R1 RB1 AVDD VSS tgate
xtap9 T9 C6 R1 RB1 AVDD VSS tgate
xtap10 T10 C5 R1 RB1 AVDD VSS tgate
xtap11 T11 C4 R1 RB1 AVDD VSS tgate
xtap12 T12 C3 R1 RB1 AVDD VSS tgate
xtap13 T13 C2 R1 RB1 AVDD VSS tgate
xtap14 T14 C1 R1 RB1 AVDD VSS tgate
xtap15 T15 C0 R1 RB1 AVDD VSS tgate

* row 2, left to right
xtap16 T16 C0 R2 RB2 AVDD VSS tgate
xtap17 T17 C1 R2 RB2 AVDD VSS tgate
xtap18 T18 C2 R2 RB2 AVDD VSS tgate
xtap19 T19 C3 R2 RB2 AVDD VSS tgate
xtap20 T20 C4 R2 RB2 AVDD VSS tgate
xtap21 T21 C5 R2 RB2 AVDD VSS tgate
xtap22 T22 C6 R2 RB2 AVDD VSS tgate
xtap23 T23 C7 R2 RB2 AVDD VSS tgate

* row 3, right to left
xtap24 T24 C7 R3 RB3 AVDD VSS tgate
xtap25 T25 C6 R3 RB3 AVDD VSS tgate
xtap26 T26 C5 R3 RB3 AVDD VSS tgate
xtap27 T27 C4 R3 RB3 AVDD VSS tgate
xtap28 T28 C3 R3 RB3 AVDD VSS tgate
xtap29 T29 C2 R3 RB3 AVDD VSS tgate
xtap30 T30 C1 R3 RB3 AVDD VSS tgate
xtap31 T31 C0 R3 RB3 AVDD VSS tgate

* row 4, left to right
xtap32 T32 C0 R4 RB4 AVDD VSS tgate
xtap33 T33 C1 R4 RB4 AVDD VSS tgate
xtap34 T34 C2 R4 RB4 AVDD VSS tgate
xtap35 T35 C3 R4 RB4 AVDD VSS tgate
xtap36 T36 C4 R4 RB4 AVDD VSS tgate
xtap37 T37 C5 R4 RB4 AVDD VSS tgate
xtap38 T38 C6 R4 RB4 AVDD VSS tgate
xtap39 T39 C7 R4 RB4 AVDD VSS tgate

* row 5, right to left
xtap40 T40 C7 R5 RB5 AVDD VSS tgate
xtap41 T41 C6 R5 RB5 AVDD VSS tgate
xtap42 T42 C5 R5 RB5 AVDD VSS tgate
xtap43 T43 C4 R5 RB5 AVDD VSS tgate
xtap44 T44 C3 R5 RB5 AVDD VSS tgate
xtap45 T45 C2 R5 RB5 AVDD VSS tgate
xtap46 T46 C1 R5 RB5 AVDD VSS tgate
xtap47 T47 C0 R5 RB5 AVDD VSS tgate

* row 6, left to right
xtap48 T48 C0 R6 RB6 AVDD VSS tgate
xtap49 T49 C1 R6 RB6 AVDD VSS tgate
xtap50 T50 C2 R6 RB6 AVDD VSS tgate
xtap51 T51 C3 R6 RB6 AVDD VSS tgate
xtap52 T52 C4 R6 RB6 AVDD VSS tgate
xtap53 T53 C5 R6 RB6 AVDD VSS tgate
xtap54 T54 C6 R6 RB6 AVDD VSS tgate
xtap55 T55 C7 R6 RB6 AVDD VSS tgate

* row 7, right to left
xtap56 T56 C7 R7 RB7 AVDD VSS tgate
xtap57 T57 C6 R7 RB7 AVDD VSS tgate
xtap58 T58 C5 R7 RB7 AVDD VSS tgate
xtap59 T59 C4 R7 RB7 AVDD VSS tgate
xtap60 T60 C3 R7 RB7 AVDD VSS tgate
xtap61 T61 C2 R7 RB7 AVDD VSS tgate
xtap62 T62 C1 R7 RB7 AVDD VSS tgate
xtap63 T63 C0 R7 RB7 AVDD VSS tgate
.ends tap_array
