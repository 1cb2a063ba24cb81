source [file join [file dirname [info script]] draw.tcl]

# transmission gate

cellname create tgate
load tgate
set tracks [dict create]

# the gate contact moves up to clear the drain's Metal2 at l = 0.45 um
set nswitch [dict merge [mos_params 1 0.45 1] {gate_to_polycont 0.4}]
set pswitch [dict merge [mos_params 2 0.45 1] {gate_to_polycont 0.4}]
band 2.0 2.5 [list \
    [list mn sg13_hv_nmos $nswitch VSS {{A EN B}}] \
    [list mp sg13_hv_pmos $pswitch AVDD {{B ENB A}}] \
]
channel 2.0 {} {A B EN ENB AVDD VSS}

write_gds tgate
quit -noprompt
