* pair, extracted by Magic
.subckt pair INP INN OUTP OUTN TAIL VSS
X0 OUTP INP TAIL VSS sg13_hv_nmos ad=0.8p pd=5u as=0.4p ps=3u w=2u l=1u pre_layout=0
X1 TAIL INP OUTP VSS sg13_hv_nmos ad=0.4p pd=3u as=0.8p ps=5u w=2u l=1u pre_layout=0
X2 OUTN INN TAIL VSS sg13_hv_nmos ad=0.8p pd=5u as=0.4p ps=3u w=2u l=1u pre_layout=0
X3 OUTN INN TAIL VSS sg13_hv_nmos ad=0.8p pd=5u as=0.4p ps=3u w=2u l=2u pre_layout=0
X4 VSS VSS VSS VSS sg13_hv_nmos ad=0.8p pd=5u as=3p ps=20u w=2u l=1u pre_layout=0
X5 VSS VSS VSS rppd l=10u w=1u
X6 OUTP TAIL VSS rppd l=10u w=1u
X7 OUTP OUTP VSS rppd l=10u w=1u
C0 OUTP VSS 1.5f
C1 OUTN INP 0.25f
Cw2 TAIL VSS 2e-15
.ends pair
