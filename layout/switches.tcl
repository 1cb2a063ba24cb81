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

# reference crossbar
#
# The four switches share one band, so that each string end's and each
# reference's track stays within the band. Those tracks carry the string
# current and are drawn wide on a wider pitch. Logic devices of one width
# and length share a generated device, one finger each, so a gate of 4u is
# two 2u fingers.

cellname create refswap
load refswap
set tracks [dict create]

proc short_params {w nf} {
    return [dict merge [mos_params $w 0.45 $nf] {gate_to_polycont 0.4}]
}

proc end_fingers {k pattern} {
    set result {}
    foreach finger $pattern {
        lappend result [string map [list @ $k] $finger]
    }
    return $result
}

set x0 36.0
set y 2.0

# switches
set pitch 3.6
lassign [band $y $x0 [list \
    [list mnl0 sg13_hv_nmos [short_params 12 8] VSS [lrepeat 8 {T0 GN0 VREFL}]] \
    [list mph0 sg13_hv_pmos [short_params 20 20] AVDD [lrepeat 20 {T0 GP0 VREFH}]] \
    [list mph63 sg13_hv_pmos [short_params 20 20] AVDD [lrepeat 20 {T63 GP63 VREFH}]] \
    [list mnl63 sg13_hv_nmos [short_params 12 8] VSS [lrepeat 8 {T63 GN63 VREFL}]] \
]] right_b1 top_b1
set pitch 0.8
set y [expr {$top_b1 + 1.0}]

# nmos logic: nand and nor, the long first inverters, the tapered drivers
set n_gates {}
set n_long {}
set n_drive {}
foreach {k sel} {0 CROSSB 63 CROSS} {
    lappend n_gates {*}[end_fingers $k [list "NAND@ $sel XN@" {XN@ GP@ VSS} "NOR@ $sel VSS"]]
    lappend n_long {*}[end_fingers $k {{N@A NAND@ VSS} {P@A NOR@ VSS}}]
    lappend n_drive {*}[end_fingers $k [concat {{NOR@ GN@ VSS} {N@B N@A VSS}} \
        [lrepeat 2 {GN@ N@B VSS}] [lrepeat 2 {P@B P@A VSS}] [lrepeat 4 {GP@ P@B VSS}]]]
}
lassign [band $y $x0 [list \
    [list mn_gates sg13_hv_nmos [short_params 1 6] VSS $n_gates] \
    [list mn_long sg13_hv_nmos [mos_params 1 5 4] VSS $n_long] \
    [list mn_drive sg13_hv_nmos [short_params 2 20] VSS $n_drive] \
]] right_b2 top_b2
set y [expr {$top_b2 + 1.0}]

# pmos logic
set p_gates {}
set p_stack {}
set p_long {}
set p_drive {}
foreach {k sel} {0 CROSSB 63 CROSS} {
    lappend p_gates {*}[end_fingers $k [list "NAND@ $sel AVDD"]]
    lappend p_stack {*}[end_fingers $k [list "YP@ $sel AVDD" {NOR@ GN@ YP@}]]
    lappend p_long {*}[end_fingers $k {{N@A NAND@ AVDD} {P@A NOR@ AVDD}}]
    lappend p_drive {*}[end_fingers $k [concat {{NAND@ GP@ AVDD} {N@B N@A AVDD}} \
        [lrepeat 2 {GN@ N@B AVDD}] [lrepeat 2 {P@B P@A AVDD}] [lrepeat 4 {GP@ P@B AVDD}]]]
}
lassign [band $y $x0 [list \
    [list mp_gates sg13_hv_pmos [short_params 1 2] AVDD $p_gates] \
    [list mp_stack sg13_hv_pmos [short_params 2 4] AVDD $p_stack] \
    [list mp_long sg13_hv_pmos [mos_params 2 5 4] AVDD $p_long] \
    [list mp_drive sg13_hv_pmos [short_params 4 20] AVDD $p_drive] \
]] right_b3 top_b3

channel 2.0 {VSS AVDD} {VREFH VREFL T0 T63 CROSS CROSSB AVDD VSS}

# about 0.1 ohm a square, so 3 um keeps each reference and end under 2 ohm
foreach net {VREFH VREFL T0 T63} {
    foreach track [dict get $tracks $net] {
        lassign $track ty tx1 tx2
        hwire metal3 $ty $tx1 $tx2 3.0
    }
}

write_gds refswap
quit -noprompt
