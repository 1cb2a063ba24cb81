source [file join [file dirname [info script]] draw.tcl]

# up shifter
#
# One half of the latch (pull-down, cross-coupled load and output
# inverter) is drawn once as a subcell, and the cell holds it twice, the
# right copy flipped about the axis. The nets of the half are D (its
# drain node), C (the cross-coupled gate), IN, O, AVDD and VSS, so X is
# the left D and the right C, and XB the other way round. The input
# inverter sits on the axis between the halves.

cellname create level_up_half
load level_up_half
set tracks [dict create]

set top [lindex [band 2.0 0.0 [list \
    [list mpo sg13_hv_pmos [logic_params 1 1] AVDD {{O D AVDD}}] \
    [list mno sg13_hv_nmos [logic_params 0.5 1] VSS {{O D VSS}}] \
    [list mn1 sg13_hv_nmos [logic_params 4 1] VSS {{D IN VSS}}] \
    [list mp1 sg13_hv_pmos [mos_params 0.5 2 1] AVDD {{D C AVDD}}] \
]] 1]
select cell mn1
set row_y [lindex [box values] 1]
select cell mp1
set inner [lindex [box values] 2]
select clear

# trunks of the drain node and the cross-coupled gate beside the inner
# edge, both up to the crossover height
set d_x [expr {$inner + 0.8}]
set c_x [expr {$inner + 1.6}]
set edge [expr {$inner + 3.2}]
set cross_low [expr {$top + 0.8}]
set cross_high [expr {$top + 1.6}]

proc track_y {net {which 0}} {
    global half_tracks
    return [lindex [dict get $half_tracks $net] $which 0]
}

set half_tracks $tracks
set d_low [track_y D 1]
set d_high [track_y D 0]
if {$d_low > $d_high} {lassign [list $d_low $d_high] d_high d_low}

# tracks, run on to the trunks and to the inner edge
dict for {net list} $tracks {
    foreach track $list {
        lassign $track y x1 x2
        switch $net {
            D {set x2 $d_x}
            C {set x2 $c_x}
            IN - VSS - AVDD {set x2 $edge}
        }
        hwire metal3 $y $x1 $x2
    }
}
foreach y [list $d_low $d_high] {via 3 $d_x $y}
via 3 $c_x [track_y C]
vwire metal4 $d_x $d_low $cross_high
vwire metal4 $c_x [track_y C] $cross_high

select top cell
lassign [box values] half_x1 half_y1 half_x2 half_y2
select clear

cellname create level_up
load level_up
set tracks [dict create]

# the input inverter and the INB trunk fit within 8 um of the axis
set gap 8.0
set axis [expr {$edge + $gap}]

proc mirror_x {x} {
    global axis
    return [expr {2.0 * $axis - $x}]
}

box ${half_x1}um ${half_y1}um ${half_x1}um ${half_y1}um
getcell level_up_half
identify half_left
select clear
set right_x [snap [mirror_x $half_x2]]
box ${right_x}um ${half_y1}um ${right_x}um ${half_y1}um
getcell level_up_half
identify half_right
select clear
select cell half_right
sideways
move to ${right_x}um [snap $half_y1]um
select clear

# input inverter on the axis, its tracks on the levels that the halves
# leave free there, DVDD on the output's level and INB on the drain's
set avdd_y [track_y AVDD]
set vss_y [track_y VSS]
set dvdd_y [track_y O]
set inb_y $d_low
set in_y [track_y IN]
# mni ends 1 um left of the axis, mpi's ring tab lands 1.3 um right of it
device mni sg13_hv_nmos [expr {$axis - 4.25}] $row_y [logic_params 0.5 1]
lassign [device mpi sg13_hv_pmos [expr {$axis + 2.0}] $row_y [logic_params 1 1]] - - mpi_x2

proc stub {x y level} {
    vwire metal2 $x $y $level
    via 2 $x $level
}

proc ring_tab {name level} {
    select cell $name
    set x1 [lindex [box values] 0]
    select clear
    lassign [pin $name B] bx by
    set tab_x [expr {$x1 - 0.7}]
    rect metal1 [expr {$tab_x - 0.15}] [expr {$by - 0.08}] $bx [expr {$by + 0.08}]
    via 1 $tab_x $by
    stub $tab_x $by $level
    return $tab_x
}

ring_tab mni $vss_y
set dvdd_tab [ring_tab mpi $dvdd_y]
foreach {name label level} [list mni S $vss_y mni D $inb_y mpi S $dvdd_y mpi D $inb_y mni G $in_y mpi G $in_y] {
    lassign [pin $name $label] x y
    stub $x $y $level
    dict set at $name/$label $x
}

# INB rises to the right half's IN level on Metal4
set inb_x [expr {$mpi_x2 + 0.7}]
hwire metal3 $inb_y [dict get $at mni/D] $inb_x
via 3 $inb_x $inb_y
via 3 $inb_x $in_y
vwire metal4 $inb_x $inb_y $in_y
hwire metal3 $in_y $inb_x [mirror_x $edge]
hwire metal3 $in_y $edge [dict get $at mpi/G]
hwire metal3 $dvdd_y $dvdd_tab [dict get $at mpi/S]

# supplies straight across the axis
hwire metal3 $vss_y $edge [mirror_x $edge]
hwire metal3 $avdd_y $edge [mirror_x $edge]

# Crossover: X (left D to right C) runs one level below XB (right D to
# left C), the only place where the two sides differ. All four trunks
# reach the upper level so that both nets carry the same Metal4.
hwire metal3 $cross_low $d_x [mirror_x $c_x]
via 3 $d_x $cross_low
via 3 [mirror_x $c_x] $cross_low
hwire metal3 $cross_high [mirror_x $d_x] $c_x
via 3 [mirror_x $d_x] $cross_high
via 3 $c_x $cross_high

# ports
proc label_on {net x y} {
    hwire metal3 $y [expr {$x - 0.3}] [expr {$x + 0.3}]
    port_label $net metal3 $x $y
}
set out_x [expr {[lindex [dict get $half_tracks O] 0 1] + 1.0}]
label_on OUT $out_x $dvdd_y
label_on OUTB [mirror_x $out_x] $dvdd_y
label_on IN [expr {$axis - 6.0}] $in_y
label_on DVDD [dict get $at mpi/S] $dvdd_y
label_on AVDD $axis $avdd_y
label_on VSS $axis $vss_y

write_gds level_up

# down shifter: an inverter from hv devices on DVDD

draw_inverter level_down IN OUT DVDD
quit -noprompt
