source [file join [file dirname [info script]] draw.tcl]

cellname create bias
load bias
set tracks [dict create]

proc lowest_track {net above} {
    global tracks
    set found {}
    foreach track [dict get $tracks $net] {
        if {[lindex $track 0] >= $above && ($found eq {} || [lindex $track 0] < [lindex $found 0])} {
            set found $track
        }
    }
    return $found
}

set x0 20.0
set y 2.0

# start-up sensor beside the reference stack. The 60 um device has one
# finger, so it goes in by its labels and takes the stack's VREF gate track.
set sensor [dict merge [mos_params 0.5 60 1] {extra {D ST down S AVDD down G VREF up}}]
set stack [fingers {A A A A B B B B} {A {VREF VREF NV} B {NV NV VSS}}]
lassign [band $y $x0 [list \
    [list ms1 sg13_hv_pmos $sensor AVDD {}] \
    [list mref sg13_hv_nmos [mos_params 5 2 8] VSS $stack] \
]] right_b1 top_b1
set y [expr {$top_b1 + 1.0}]

# cascode bias legs and start-up pull-down, long devices as two stacked
# units. Their gate via is cut to half its length, so that the upper
# unit's drops keep their Metal2 space to the lower unit's gate.
set stacked {m 2 viagate 50}
lassign [band $y $x0 [list \
    [list mn3 sg13_hv_nmos [mos_params 1 4 2] VSS {{VBPC VBN VSS} {VBPC VBN VSS}}] \
    [list ms2 sg13_hv_nmos [mos_params 2 1 2] VSS {{ST VBN VSS} {ST VBN VSS}}] \
    [list ms3 sg13_hv_nmos [mos_params 0.5 1 2] VSS {{VBP ST VSS} {VBP ST VSS}}] \
    [list mn5 sg13_hv_nmos [dict merge [mos_params 0.5 30 1] $stacked] VSS {{VBNC VBNC VSS} {VBNC VBNC VSS}}] \
    [list mp4 sg13_hv_pmos [dict merge [mos_params 0.5 16 1] $stacked] AVDD {{VBPC VBPC AVDD} {VBPC VBPC AVDD}}] \
]] right_b2 top_b2
set y [expr {$top_b2 + 1.0}]
set y_mirror $y

# p mirror in 2u/2u units on one VBP gate line, the two 1u legs beside it
set mirror [fingers {D C C A C B C C D} {A {VBN VBP AVDD} B {VBP VBP AVDD} C {IPRE VBP AVDD} D {AVDD AVDD AVDD}}]
set legs [fingers {D E F D} {E {VBNC VBP AVDD} F {VREF VBP AVDD} D {AVDD AVDD AVDD}}]
lassign [band $y $x0 [list \
    [list mpm sg13_hv_pmos [mos_params 2 2 9] AVDD $mirror] \
    [list mpl sg13_hv_pmos [mos_params 1 2 4] AVDD $legs] \
]] right_b3 top_b3
set y [expr {$top_b3 + 1.0}]
set vbp_track [lowest_track VBP $y_mirror]
set avdd_track [lowest_track AVDD $y_mirror]

# n pair in 4u/4u units, XMN1 in the middle, and the degeneration
# resistor as eight 20 um segments in series, both ends at the bottom.
# The segments stand 0.7 um apart so that the EXTBlock that write_gds
# grows round each keeps its 0.31 um space.
set pair [fingers {D B B A B B D} {A {VBN VBN VSS} B {VBP VBN NR} D {VSS VSS VSS}}]
lassign [band $y $x0 [list \
    [list mpair sg13_hv_nmos [mos_params 4 4 7] VSS $pair] \
    [list rdeg rppd {w 0.5 l 20 nx 8 bar 0 res_spacing 0.7 tall 1 extra {R2_0 NR down R2_7 VSS down}} VSS {}] \
]] right_b4 top_b4

foreach {a b} {R1_0 R1_1 R2_1 R2_2 R1_2 R1_3 R2_3 R2_4 R1_4 R1_5 R2_5 R2_6 R1_6 R1_7} {
    lassign [pin rdeg $a] xa ya
    lassign [pin rdeg $b] xb yb
    hwire metal2 $ya $xa $xb
}

channel 2.0 {VSS AVDD} {AVDD VSS IPRE VBP VBN VBPC VBNC VREF}

# filter capacitor beside the mirror and the pair
set cap_x [expr {max($right_b3, $right_b4) + 4.0}]
lassign [device cfilter cap_cmim $cap_x $y_mirror {w 20 l 20}] cx1 cy1 cx2 cy2

# bottom plate to the mirror's VBP gate track
lassign $vbp_track vbp_y vbp_x1 vbp_x2
set vbp_x [expr {$cap_x - 2.0}]
hwire metal3 $vbp_y $vbp_x2 $vbp_x
stack 3 5 $vbp_x $vbp_y
hwire metal5 $vbp_y $vbp_x [expr {$cx1 + 2.0}] 1.0

# top plate to the mirror's AVDD track on TopMetal1
lassign $avdd_track avdd_y avdd_x1 avdd_x2
set avdd_x [expr {$cap_x - 4.0}]
hwire metal3 $avdd_y $avdd_x2 $avdd_x
stack 3 6 $avdd_x $avdd_y
lassign [pin cfilter C1] c1_x c1_y
hwire metal6 $avdd_y $avdd_x [expr {$cx1 + 5.0}] 2.0
vwire metal6 [expr {$cx1 + 5.0}] $avdd_y $c1_y 2.0

write_gds bias
quit -noprompt
