source [file join [file dirname [info script]] draw.tcl]

# inverter

draw_inverter inv_hv A Y AVDD

# nand3, the n stack in one device with A at the output as drawn in the schematic

cellname create nand3_hv
load nand3_hv
set tracks [dict create]

band 2.0 10.0 [list \
    [list mn sg13_hv_nmos [logic_params 1.5 3] VSS {{Y A N1} {N1 B N2} {N2 C VSS}}] \
    [list mp sg13_hv_pmos [logic_params 1 3] AVDD {{Y A AVDD} {Y B AVDD} {Y C AVDD}}] \
]
channel 2.0 {VSS AVDD} {A B C Y AVDD VSS}
write_gds nand3_hv

# xor2, its input inverters and both series branches of each polarity

cellname create xor2_hv
load xor2_hv
set tracks [dict create]

band 2.0 10.0 [list \
    [list mn_in sg13_hv_nmos [logic_params 0.5 2] VSS {{AN A VSS} {BN B VSS}}] \
    [list mn_stack sg13_hv_nmos [logic_params 1 4] VSS {{Y A NA} {NA B VSS} {Y AN NB} {NB BN VSS}}] \
    [list mp_in sg13_hv_pmos [logic_params 1 2] AVDD {{AN A AVDD} {BN B AVDD}}] \
    [list mp_stack sg13_hv_pmos [logic_params 2 4] AVDD {{PA AN AVDD} {Y B PA} {PB A AVDD} {Y BN PB}}] \
]
channel 2.0 {VSS AVDD} {A B Y AVDD VSS}
write_gds xor2_hv
quit -noprompt
