source [file join [file dirname [info script]] draw.tcl]

# buffer

cellname create buffer
load buffer
set tracks [dict create]

set x0 20.0
set y 2.0

# bottom mirror in 8u/8u units, its cascodes, the nulling resistor upright
set mirror [fingers {D A B B A D} {A {GA XA VSS} B {GB XA VSS} D {VSS VSS VSS}}]
lassign [band $y $x0 [list \
    [list mbottom sg13_hv_nmos [mos_params 8 8 6] VSS $mirror] \
    [list mcasn sg13_hv_nmos [mos_params 4 1 2] VSS {{XA VBNC GA} {X VBNC GB}}] \
    [list rzero rppd {w 1 l 38 bar 0 tall 1 extra {R2 X down}} VSS {}] \
]] right_b1 top_b1
set y [expr {$top_b1 + 1.0}]

# n-pair in 2.25u/6u units, BAAB under ABBA, the second stage as four 10u
# fingers and the n tail mirror beside it
set npair_top [fingers {D A B B A D} {A {SUMA VN TN} B {SUMB VP TN} D {VSS VSS VSS}}]
set npair_bottom [fingers {D B A A B D} {A {SUMA VN TN} B {SUMB VP TN} D {VSS VSS VSS}}]
lassign [band $y $x0 [list \
    [list npair0 sg13_hv_nmos [mos_params 2.25 6 6] VSS $npair_bottom] \
    [list msecond sg13_hv_nmos [mos_params 10 1 4] VSS [lrepeat 4 {OUT X VSS}]] \
]] right_b2 top_b2
set y [expr {$top_b2 + 1.0}]
lassign [band $y $x0 [list \
    [list npair1 sg13_hv_nmos [mos_params 2.25 6 6] VSS $npair_top] \
    [list mtail sg13_hv_nmos [mos_params 4 4 2] VSS {{NT NT VSS} {TN NT VSS}}] \
]] right_b3 top_b3
set y [expr {$top_b3 + 1.0}]

# p-pair in 10u/6u units, with the tail switch's units inside the end dummies
set ppair_map {A {GA VN TP} B {GB VP TP} S {NT VREF TP} D {TP TP TP}}
lassign [band $y $x0 [list \
    [list ppair0 sg13_hv_pmos [mos_params 10 6 8] TP [fingers {D S A B B A S D} $ppair_map]] \
]] right_b4 top_b4
set y [expr {$top_b4 + 1.0}]
lassign [band $y $x0 [list \
    [list ppair1 sg13_hv_pmos [mos_params 10 6 8] TP [fingers {D S B A A B S D} $ppair_map]] \
    [list mcasp sg13_hv_pmos [mos_params 8 1 2] AVDD {{XA VBPC SUMA} {X VBPC SUMB}}] \
]] right_b5 top_b5
set y [expr {$top_b5 + 1.0}]

# fold sources interleaved on one gate line
set fold [fingers [concat D [lrepeat 11 A B] D] {A {SUMA VBP AVDD} B {SUMB VBP AVDD} D {AVDD AVDD AVDD}}]
lassign [band $y $x0 [list \
    [list mfold sg13_hv_pmos [mos_params 4 4 24] AVDD $fold] \
]] right_b6 top_b6
set y [expr {$top_b6 + 1.0}]

# second-stage load, 30 units a row, and four tail-source units at each row end
set load_row [concat [lrepeat 30 {OUT VBP AVDD}] [lrepeat 4 {TP VBP AVDD}]]
lassign [band $y $x0 [list \
    [list mload0 sg13_hv_pmos [mos_params 2 2 34] AVDD $load_row] \
]] right_b7 top_b7
set y [expr {$top_b7 + 1.0}]
lassign [band $y $x0 [list \
    [list mload1 sg13_hv_pmos [mos_params 2 2 34] AVDD $load_row] \
]] right_b8 top_b8

channel 2.0 {VSS AVDD} {VP VN AVDD VSS VBP VBPC VBNC VREF OUT SUMA SUMB}

# miller capacitor beside the second stage and the resistor
set cap_x [expr {max($right_b1, $right_b2, $right_b3) + 4.0}]
lassign [device ccomp cap_cmim $cap_x 2.0 {w 50 l 50 wmax 50 lmax 50}] cx1 cy1 cx2 cy2

# bottom plate to OUT through the second-stage track
set out_track [lindex [dict get $tracks OUT] 0]
lassign $out_track out_y out_x1 out_x2
set out_x [expr {$cap_x - 2.0}]
hwire metal3 $out_y $out_x2 $out_x
stack 3 5 $out_x $out_y
hwire metal5 $out_y $out_x [expr {$cx1 + 2.0}] 1.0

# top plate to the resistor's upper end on TopMetal1
lassign [pin rzero R1] nz_x nz_y
stack 2 6 $nz_x $nz_y
lassign [pin ccomp C1] c1_x c1_y
hwire metal6 $nz_y $nz_x [expr {$cx1 + 5.0}] 2.0
vwire metal6 [expr {$cx1 + 5.0}] $nz_y $c1_y 2.0

write_gds buffer

# trim dac

cellname create trimdac
load trimdac
set tracks [dict create]

# Weights by row, bottom to top, for the two inner columns. Every pair
# (0, r) and (1, 15 - r) carries one weight, so each weight is symmetric
# about the array centre, and the unit bit and the half step share the
# middle pair.
set weights {4 3 4 2 4 3 4 0 1 4 3 4 2 4 3 4}
set inner0 [lmap bit $weights {expr {"D$bit"}}]
set inner1 [lmap bit [lreverse $weights] {expr {"D$bit"}}]
set inner1 [lreplace $inner1 8 8 DH]
set columns [list \
    [lrepeat 18 {}] \
    [concat {{}} $inner0 {{}}] \
    [concat {{}} $inner1 {{}}] \
    [lrepeat 18 {}] \
]

# one ring a column of 18 units, the outer columns and rows dummies
set unit [list w 0.5 l 33 nf 1 m 18 guard 1 topc 1 botc 0 doverlap 0 \
    diff_spacing 0.61 diff_gate_space 0.6 viasrc 0 viadrn 100 viagate 0]
# the gate contact moves up to clear the drain's Metal2 at l = 0.5 um
set switch [list w 0.5 l 0.5 nf 12 guard 1 topc 1 botc 0 doverlap 0 \
    diff_spacing 0.61 diff_gate_space 0.6 gate_to_polycont 0.4 \
    viasrc 100 viadrn 100 viagate 100]
set switch_fingers {
    {SUMA TRIMB0 D0} {SUMB TRIM0 D0} {SUMA TRIMB1 D1} {SUMB TRIM1 D1}
    {SUMA TRIMB2 D2} {SUMB TRIM2 D2} {SUMA TRIMB3 D3} {SUMB TRIM3 D3}
    {SUMA TRIMB4 D4} {SUMB TRIM4 D4} {SUMB HALFB DH} {VSS HALF DH}
}
set bus_nets {D0 D1 D2 D3 D4 DH}
set sd_nets {SUMA SUMB VSS AVDD}
set gate_nets {TRIM0 TRIMB0 TRIM1 TRIMB1 TRIM2 TRIMB2 TRIM3 TRIMB3 TRIM4 TRIMB4 HALF HALFB}

set rail_x 2.0
set x_start [expr {$rail_x + 5.0}]

# switch row, its tracks below for drains and above for gates, then the trim buses
set sd_y [track_places $sd_nets 2.0]
set switch_y [expr {2.0 + ([llength $sd_nets] - 1) * $pitch + 1.6}]
lassign [device switches sg13_hv_pmos $x_start $switch_y $switch] sx1 sy1 sx2 sy2
set gate_y [track_places $gate_nets [expr {$sy2 + 1.6}]]
set bus_y [track_places $bus_nets [expr {$sy2 + 1.6 + ([llength $gate_nets] + 0.5) * $pitch}]]
set array_y [expr {[dict get $bus_y DH] + 2.0}]

set span [dict create]
proc widen {key x} {
    upvar span span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] lo hi
        dict set span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}

# unit columns, drains left on Metal2 to Metal3 tracks in the channel,
# sources right on Metal1 to the ring, gates to Metal2 straps
set x $x_start
set top 0
set col 0
foreach nets $columns {
    set used {}
    foreach net $nets {
        if {$net ne {} && $net ni $used} {lappend used $net}
    }
    set used [lsort $used]
    set track_x [dict create]
    set k 0
    foreach net $used {
        dict set track_x $net [expr {$x + 1.0 + $k * $pitch}]
        incr k
    }
    if {$k > 0} {set x [expr {$x + 1.0 + $k * $pitch + 0.6}]}
    set name unit$col
    lassign [device $name sg13_hv_pmos $x $array_y $unit] ux1 uy1 ux2 uy2
    if {$col == 1} {set active_bbox [list $ux1 $uy1 $ux2 $uy2]}
    set top [expr {max($top, $uy2)}]
    lassign [pin $name B] bx ring_y
    set centre [expr {($ux1 + $ux2) / 2.0}]
    set vbp_x [expr {$centre - 2.0}]
    set avdd_x [expr {$centre + 2.0}]
    set high [dict create]
    set row 0
    foreach net $nets {
        lassign [pin $name D$row] dx dy
        lassign [pin $name S$row] sx sy
        lassign [pin $name G$row] gx gy
        hwire metal1 $sy $sx [expr {$ux2 - 0.3}] 0.2
        if {$net eq {}} {
            hwire metal1 $dy [expr {$ux1 + 0.3}] $dx 0.2
            hwire metal2 $dy [expr {$dx - 0.6}] $dx
            via 1 $avdd_x $gy
        } else {
            set tx [dict get $track_x $net]
            hwire metal2 $dy $tx $dx
            via 2 $tx $dy
            dict set high $net $dy
            via 1 $vbp_x $gy
        }
        if {$row == 0} {set first_gate $gy}
        incr row
    }
    via 1 $avdd_x $ring_y
    vwire metal2 $avdd_x $ring_y [expr {$top + 4.0}]
    if {$k > 0} {
        vwire metal2 $vbp_x $first_gate [expr {$top + 1.6}]
        via 2 $vbp_x [expr {$top + 1.6}]
        lappend vbp_straps $vbp_x
        foreach net $used {
            set tx [dict get $track_x $net]
            set bottom [dict get $bus_y $net]
            vwire metal3 $tx $bottom [dict get $high $net]
            stack 3 5 $tx $bottom
            widen $net $tx
        }
    }
    set array_right $ux2
    set x [expr {$ux2 + 3.0}]
    incr col
}

# switches under the middle of the first active column, clear of the channels
set centre [expr {([lindex $active_bbox 0] + [lindex $active_bbox 2]) / 2.0}]
select cell switches
move to [snap [expr {$centre - ($sx2 - $sx1) / 2.0}]]um [snap $sy1]um
lassign [box values] sx1 sy1 sx2 sy2
select clear

set xp 0
foreach finger $switch_fingers {
    lassign $finger d g s
    lassign [pin switches D$xp] px py
    vwire metal2 $px $py [dict get $sd_y $d]
    via 2 $px [dict get $sd_y $d]
    widen $d $px
    lassign [pin switches G$xp] px py
    vwire metal2 $px $py [dict get $gate_y $g]
    via 2 $px [dict get $gate_y $g]
    widen $g $px
    lassign [pin switches S$xp] px py
    stack 2 4 $px $py
    vwire metal4 $px $py [dict get $bus_y $s]
    via 4 $px [dict get $bus_y $s]
    widen $s $px
    incr xp
}
lassign [pin switches B] bx by
set by [snap $by]
set tab_x [expr {$sx1 - 0.7}]
rect metal1 [expr {$tab_x - 0.15}] [expr {$by - 0.08}] $bx [expr {$by + 0.08}]
via 1 $tab_x $by
vwire metal2 $tab_x $by [dict get $sd_y AVDD]
via 2 $tab_x [dict get $sd_y AVDD]
hwire metal3 [dict get $sd_y AVDD] [expr {$rail_x + 1.5}] $tab_x
via 2 [expr {$rail_x + 1.5}] [dict get $sd_y AVDD]
foreach net {SUMA SUMB VSS} {
    lassign [dict get $span $net] lo hi
    hwire metal3 [dict get $sd_y $net] $lo [expr {max($hi, $lo + 1.0)}]
    port_label $net metal3 [expr {$lo + 0.4}] [dict get $sd_y $net]
}
foreach net $gate_nets {
    lassign [dict get $span $net] lo hi
    hwire metal3 [dict get $gate_y $net] [expr {$sx1 - 1.0}] $hi
    port_label $net metal3 [expr {$sx1 - 1.0}] [dict get $gate_y $net]
}

# trim buses on Metal5 between the array and the switches
foreach net $bus_nets {
    lassign [dict get $span $net] lo hi
    hwire metal5 [dict get $bus_y $net] $lo $hi
}

# bias line and supply rails
set vbp_y [expr {$top + 1.6}]
hwire metal3 $vbp_y [lindex $vbp_straps 0] [lindex $vbp_straps end]
port_label VBP metal3 [expr {[lindex $vbp_straps 0] + 0.4}] $vbp_y
set rail_top [expr {$top + 3.0}]
set right $array_right
foreach layer {metal1 metal2} {
    rect $layer $rail_x 0.5 [expr {$rail_x + 3.0}] [expr {$rail_top + 3.0}]
    rect $layer $rail_x $rail_top $right [expr {$rail_top + 3.0}]
}
rect via1 [expr {$rail_x + 0.2}] 0.7 [expr {$rail_x + 2.8}] [expr {$rail_top + 2.8}]
rect via1 [expr {$rail_x + 0.2}] [expr {$rail_top + 0.2}] [expr {$right - 0.2}] [expr {$rail_top + 2.8}]
port_label AVDD metal2 [expr {$rail_x + 1.5}] 0.6

# substrate ties round the whole array, on VSS; the diffusion is wider
# than its contacts because pSD must overlap each cut by 0.09 um (Cnt.g2)
select top cell
lassign [box values] cx1 cy1 cx2 cy2
select clear
set rx1 [expr {$cx1 - 2.0}]
set ry1 [expr {$cy1 - 2.0}]
set rx2 [expr {$cx2 + 2.0}]
set ry2 [expr {$cy2 + 2.0}]
ring hvpsubdiff $rx1 $ry1 $rx2 $ry2 1.0
ring hvpsubdiffcont [expr {$rx1 + 0.25}] [expr {$ry1 + 0.25}] [expr {$rx2 - 0.25}] [expr {$ry2 - 0.25}] 0.5
set tie_x [expr {$rx1 + 0.5}]
lassign [dict get $span VSS] lo hi
stack 1 3 $tie_x [dict get $sd_y VSS]
hwire metal3 [dict get $sd_y VSS] $tie_x $lo

write_gds trimdac
quit -noprompt
