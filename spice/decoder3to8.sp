.subckt decoder3to8 A0 A1 A2 S0 S1 S2 S3 S4 S5 S6 S7
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 AVDD VSS

* address complements
xinv0 A0 AN0 AVDD VSS inv_hv
xinv1 A1 AN1 AVDD VSS inv_hv
xinv2 A2 AN2 AVDD VSS inv_hv

* one nand3 per select, active low
xnand0 AN0 AN1 AN2 SB0 AVDD VSS nand3_hv
xnand1 A0 AN1 AN2 SB1 AVDD VSS nand3_hv
xnand2 AN0 A1 AN2 SB2 AVDD VSS nand3_hv
xnand3 A0 A1 AN2 SB3 AVDD VSS nand3_hv
xnand4 AN0 AN1 A2 SB4 AVDD VSS nand3_hv
xnand5 A0 AN1 A2 SB5 AVDD VSS nand3_hv
xnand6 AN0 A1 A2 SB6 AVDD VSS nand3_hv
xnand7 A0 A1 A2 SB7 AVDD VSS nand3_hv

* active-high selects
xdrv0 SB0 S0 AVDD VSS inv_hv
xdrv1 SB1 S1 AVDD VSS inv_hv
xdrv2 SB2 S2 AVDD VSS inv_hv
xdrv3 SB3 S3 AVDD VSS inv_hv
xdrv4 SB4 S4 AVDD VSS inv_hv
xdrv5 SB5 S5 AVDD VSS inv_hv
xdrv6 SB6 S6 AVDD VSS inv_hv
xdrv7 SB7 S7 AVDD VSS inv_hv
.ends decoder3to8
