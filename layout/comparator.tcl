source [file join [file dirname [info script]] draw.tcl]

# at l = 0.45 um the gate contact moves up to clear the Metal2 on the contacts
proc short_params {w nf} {
    return [dict merge [mos_params $w 0.45 $nf] {gate_to_polycont 0.4}]
}

# preamp

cellname create preamp
load preamp
set tracks [dict create]

set x0 18.0
set y 2.0

# tail mirror, enable switch and its pull-down
#
# The generator labels a lone finger D, G and S instead of D0, G0 and S0,
# which band needs, so a single device is drawn as two parallel fingers or
# gets a shorted dummy finger.
lassign [band $y $x0 [list \
    [list mmirror sg13_hv_nmos [mos_params 2 4 2] VSS {{BG BG VSS} {TAIL BG VSS}}] \
    [list mswitch sg13_hv_nmos [short_params 1 2] VSS {{IB EN BG} {IB EN BG}}] \
    [list moff sg13_hv_nmos [short_params 0.5 2] VSS {{BG ENB VSS} {VSS VSS VSS}}] \
]] right_b1 top_b1
set y [expr {$top_b1 + 1.0}]

# input pair in 5u/2u units, BAABBAAB under ABBAABBA, dummies at the row ends
set pair_map {A {OUTN INP TAIL} B {OUTP INN TAIL} D {VSS VSS VSS}}
lassign [band $y $x0 [list \
    [list mpair0 sg13_hv_nmos [mos_params 5 2 10] VSS [fingers {D B A A B B A A B D} $pair_map]] \
]] right_b2 top_b2
set y [expr {$top_b2 + 1.0}]
lassign [band $y $x0 [list \
    [list mpair1 sg13_hv_nmos [mos_params 5 2 10] VSS [fingers {D A B B A A B B A D} $pair_map]] \
]] right_b3 top_b3
set y [expr {$top_b3 + 1.0}]

# load resistors
#
# Each load is eight 47.5 um segments in series, interleaved ABBA over
# sixteen columns with a shorted dummy at each end. Links alternate
# between the top and bottom heads: adjacent heads join on Metal1, links
# that pass the other load's heads go on Metal2.
set res_nets {VSS AVDD OUTN OUTP}
set res_y [track_places $res_nets $y]
set array_y [expr {$y + ([llength $res_nets] - 1) * $pitch + 1.2}]
set array_x [expr {$x0 + 1.6 + ($right_b3 - 3.5 - $x0 - 1.6) / 2.0 - 9.6}]
# write_gds grows EXTBlock 0.18 um round each segment, so the columns are
# spread to keep those pieces 0.31 um apart (EXTB.b)
lassign [device loads rppd $array_x $array_y {w 0.5 l 47.5 nx 18 bar 0 vias 0 res_spacing 0.7}] rx1 ry1 rx2 ry2

proc res_head {end column} {
    return [pin loads R${end}_$column]
}

proc res_link {layer end from to} {
    lassign [res_head $end $from] x1 y1
    lassign [res_head $end $to] x2 y2
    if {$layer eq "metal2"} {
        via 1 $x1 $y1
        via 1 $x2 $y2
    }
    hwire $layer $y1 $x1 $x2
}

# load resistor links, dummies and head tracks; ends pairs bottom-head columns with nets
proc load_wiring {res_y ends} {
    # top heads R1, bottom heads R2
    foreach {from to} {1 4 5 8 9 12 13 16} {res_link metal2 1 $from $to}
    foreach {from to} {2 3 6 7 10 11 14 15} {res_link metal1 1 $from $to}
    foreach {from to} {4 5 8 9 12 13} {res_link metal1 2 $from $to}
    foreach {from to} {3 6 7 10 11 14} {res_link metal2 2 $from $to}

    # dummies shorted over their bodies
    foreach column {0 17} {
        lassign [res_head 1 $column] tx ty
        lassign [res_head 2 $column] bx by
        vwire metal1 $bx $by $ty
    }

    set span [dict create]
    foreach {column net} $ends {
        lassign [res_head 2 $column] hx hy
        via 1 $hx $hy
        vwire metal2 $hx $hy [dict get $res_y $net]
        via 2 $hx [dict get $res_y $net]
        dict lappend span $net $hx
    }
    lassign [pin loads B] gx gy
    via 1 $gx $gy
    vwire metal2 $gx $gy [dict get $res_y VSS]
    via 2 $gx [dict get $res_y VSS]
    dict lappend span VSS $gx
    dict for {net xs} $span {
        set xs [lsort -real $xs]
        add_track $net [dict get $res_y $net] [lindex $xs 0] [lindex $xs end]
    }
}

load_wiring $res_y {0 VSS 17 VSS 1 AVDD 2 AVDD 16 OUTN 15 OUTP}

channel 2.0 {VSS AVDD} {INP INN OUTP OUTN EN ENB IB AVDD VSS}
write_gds preamp

# preamp_p

cellname create preamp_p
load preamp_p
set tracks [dict create]

set x0 18.0
set y 2.0

# bias input switch, nmos mirror and its pull-down
lassign [band $y $x0 [list \
    [list mmirror_n sg13_hv_nmos [mos_params 2 4 2] VSS {{BGN BGN VSS} {BGP BGN VSS}}] \
    [list mswitch sg13_hv_nmos [short_params 1 2] VSS {{IB EN BGN} {IB EN BGN}}] \
    [list moff sg13_hv_nmos [short_params 0.5 2] VSS {{BGN ENB VSS} {VSS VSS VSS}}] \
]] right_b1 top_b1
set y [expr {$top_b1 + 1.0}]

# pmos diode, tail and the tail's pull-up
lassign [band $y $x0 [list \
    [list mmirror_p sg13_hv_pmos [mos_params 4 4 2] AVDD {{BGP BGP AVDD} {TAIL BGP AVDD}}] \
    [list moffp sg13_hv_pmos [short_params 0.5 2] AVDD {{BGP EN AVDD} {AVDD AVDD AVDD}}] \
]] right_b2 top_b2
set y [expr {$top_b2 + 1.0}]

# input pair in 5u/2u units, BAABBAAB under ABBAABBA, dummies at the row ends
set pair_map {A {OUTN INP TAIL} B {OUTP INN TAIL} D {AVDD AVDD AVDD}}
lassign [band $y $x0 [list \
    [list mpair0 sg13_hv_pmos [mos_params 5 2 10] AVDD [fingers {D B A A B B A A B D} $pair_map]] \
]] right_b3 top_b3
set y [expr {$top_b3 + 1.0}]
lassign [band $y $x0 [list \
    [list mpair1 sg13_hv_pmos [mos_params 5 2 10] AVDD [fingers {D A B B A A B B A D} $pair_map]] \
]] right_b4 top_b4
set y [expr {$top_b4 + 1.0}]

# load resistors, eight 62.5 um segments each, placed and linked as in the preamp
set res_nets {VSS OUTN OUTP}
set res_y [track_places $res_nets $y]
set array_y [expr {$y + ([llength $res_nets] - 1) * $pitch + 1.2}]
set array_x [expr {$x0 + 1.6 + ($right_b4 - 3.5 - $x0 - 1.6) / 2.0 - 9.6}]
lassign [device loads rppd $array_x $array_y {w 0.5 l 62.5 nx 18 bar 0 vias 0 res_spacing 0.7}] rx1 ry1 rx2 ry2

load_wiring $res_y {0 VSS 17 VSS 1 VSS 2 VSS 16 OUTN 15 OUTP}

channel 2.0 {VSS AVDD} {INP INN OUTP OUTN EN ENB IB AVDD VSS}
write_gds preamp_p

# strongarm
#
# The right half is the left half flipped about the axis with its nets
# swapped, so the two sides of every node see the same wiring. A swapped
# pair shares a track level, one net on each side, and each net runs to a
# Metal4 trunk at mirrored places beside the axis. The crossovers of the
# cross-coupled nets, above the bands, lie between shield lines.

set swap {INP INN INN INP DP DN DN DP XN XP XP XN SN SP SP SN PB PQ PQ PB QB Q Q QB}

proc partner {net} {
    global swap
    if {[dict exists $swap $net]} {return [dict get $swap $net]}
    return $net
}

proc mirror_x {x} {
    global axis
    return [expr {2.0 * $axis - $x}]
}

# a generated device with its lower left corner at x y, flipped when asked
proc place {name kind params x y {flip 0}} {
    device $name $kind $x $y $params
    select cell $name
    if {$flip} {sideways}
    move to [snap $x]um [snap $y]um
    set bbox [box values]
    select clear
    return $bbox
}

# width of a generated device
proc device_width {kind params} {
    set home [cellname list self]
    cellname create scratch
    load scratch
    lassign [device probe $kind 0 0 $params] x1 y1 x2 y2
    load $home
    cellname delete scratch
    load $home
    return [expr {$x2 - $x1}]
}

# the level a terminal lands on: a net of its own for a self-swapped net,
# else the left net of the pair
proc level_key {net region} {
    if {[partner $net] eq $net} {return both/$net}
    if {$region eq "right"} {return pair/[partner $net]}
    return pair/$net
}

# devices: the left half from the axis outward, {name kind params ring fingers};
# centre: one device on the axis, or {}
proc mirror_band {y devices centre} {
    global axis pitch sym_tracks

    set sd_keys {}
    set gate_keys {}
    set all $devices
    if {$centre ne {}} {lappend all $centre}
    foreach dev $all {
        lassign $dev name kind params ring fingers
        set key [level_key $ring left]
        if {$key ni $sd_keys} {lappend sd_keys $key}
        foreach finger $fingers {
            lassign $finger d g s
            foreach net [list $d $s] {
                set key [level_key $net left]
                if {$key ni $sd_keys} {lappend sd_keys $key}
            }
            set key [level_key $g left]
            if {$key ni $gate_keys} {lappend gate_keys $key}
        }
    }
    set level_y [track_places $sd_keys $y down/]
    set row_y [expr {$y + ([llength $sd_keys] - 1) * $pitch + 0.8}]

    # place, the right half flipped
    set terminals {}
    set top $row_y
    if {$centre ne {}} {
        lassign $centre name kind params ring fingers
        set width [device_width $kind $params]
        lassign [place $name $kind $params [expr {$axis - $width / 2.0}] $row_y] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
        set xp 0
        foreach finger $fingers {
            lassign $finger d g s
            foreach {label net side} [list D$xp $d down S$xp $s down G$xp $g up] {
                lappend terminals [list $net $side centre {*}[pin $name $label]]
            }
            incr xp
        }
        lassign [pin $name B] bx by
        set by [snap $by]
        foreach tab_x [list [expr {$x1 - 0.7}] [expr {$x2 + 0.7}]] {
            rect metal1 [expr {min($tab_x, $bx) - 0.15}] [expr {$by - 0.08}] [expr {max($tab_x, $bx) + 0.15}] [expr {$by + 0.08}]
            via 1 $tab_x $by
            lappend terminals [list $ring down centre $tab_x $by]
        }
        set inner [expr {$x1 - 3.5}]
    } else {
        set inner [expr {$axis - 1.75}]
    }
    foreach dev $devices {
        lassign $dev name kind params ring fingers
        set width [device_width $kind $params]
        set x [expr {$inner - $width}]
        lassign [place ${name}_left $kind $params $x $row_y] x1 y1 x2 y2
        place ${name}_right $kind $params [mirror_x $x2] $row_y 1
        set top [expr {max($top, $y2)}]
        set xp 0
        foreach finger $fingers {
            lassign $finger d g s
            foreach {label net side} [list D$xp $d down S$xp $s down G$xp $g up] {
                lassign [pin ${name}_left $label] tx ty
                lappend terminals [list $net $side left $tx $ty]
                lappend terminals [list [partner $net] $side right [mirror_x $tx] $ty]
            }
            incr xp
        }
        lassign [pin ${name}_left B] bx by
        set by [snap $by]
        set tab_x [expr {$x1 - 0.7}]
        rect metal1 [expr {$tab_x - 0.15}] [expr {$by - 0.08}] $bx [expr {$by + 0.08}]
        rect metal1 [mirror_x $bx] [expr {$by - 0.08}] [mirror_x [expr {$tab_x - 0.15}]] [expr {$by + 0.08}]
        via 1 $tab_x $by
        via 1 [mirror_x $tab_x] $by
        lappend terminals [list $ring down left $tab_x $by]
        lappend terminals [list [partner $ring] down right [mirror_x $tab_x] $by]
        set inner [expr {$x1 - 3.5}]
    }

    set level_y [dict merge $level_y [track_places $gate_keys [expr {$top + 0.8}] up/]]

    # stubs, and the span of each net on each level
    set span [dict create]
    foreach terminal $terminals {
        lassign $terminal net side region tx ty
        set key [level_key $net $region]
        set level [dict get $level_y $side/$key]
        vwire metal2 $tx $ty $level
        via 2 $tx $level
        set part [expr {[string match both/* $key] ? "both" : $region}]
        set id [list $net $part $level]
        if {[dict exists $span $id]} {
            lassign [dict get $span $id] lo hi
            dict set span $id [list [expr {min($lo, $tx)}] [expr {max($hi, $tx)}]]
        } else {
            dict set span $id [list $tx $tx]
        }
    }
    dict for {id range} $span {
        lappend sym_tracks [concat $id $range]
    }
    return [expr {$top + 0.8 + ([llength $gate_keys] - 1) * $pitch}]
}

# one crossover on Metal5 from a net's left trunk to its right one
proc cross_over {net y reach_name} {
    upvar 1 $reach_name reach
    upvar 1 trunk_x trunk_x
    set xl [lindex [dict get $trunk_x $net/left] 0]
    set xr [lindex [dict get $trunk_x $net/right] 0]
    via 4 $xl $y
    via 4 $xr $y
    hwire metal5 $y $xl $xr
    dict lappend reach $net/left $y
    dict lappend reach $net/right $y
}

# Trunk slots are shared by a left net and its partner on the right, so
# the two trunks lie at mirrored places. A self-swapped net gets a trunk
# on each side. Slots named in order come first, from the axis outward,
# the rest follow in the order their tracks were drawn.
proc mirror_trunks {ports {shield {}} {order {}}} {
    global axis pitch sym_tracks

    set levels [dict create]
    foreach track $sym_tracks {
        lassign $track net part y x1 x2
        dict lappend levels $net/$part $y
    }
    set slots $order
    set used {}
    set trunk_x [dict create]
    dict for {id ys} $levels {
        lassign [split $id /] net part
        set crossing [expr {$part ne "both" && [dict exists $levels $net/[expr {$part eq "left" ? "right" : "left"}]]}]
        if {[llength $ys] < 2 && !$crossing} {continue}
        if {$part eq "both"} {
            set slot_key $net/both
        } elseif {$part eq "right"} {
            set slot_key [partner $net]/pair
        } else {
            set slot_key $net/pair
        }
        if {$slot_key ni $slots} {lappend slots $slot_key}
        lappend used $slot_key
        set offset [expr {$pitch * ([lsearch $slots $slot_key] + 1)}]
        if {$part eq "left"} {
            dict set trunk_x $id [list [expr {$axis - $offset}]]
        } elseif {$part eq "right"} {
            dict set trunk_x $id [list [expr {$axis + $offset}]]
        } else {
            dict set trunk_x $id [list [expr {$axis - $offset}] [expr {$axis + $offset}]]
        }
    }

    foreach slot_key $order {
        if {$slot_key ni $used} {error "trunk slot $slot_key has no trunk"}
    }

    # tracks, each run on to its trunks
    set y_top -1e9
    foreach track $sym_tracks {
        lassign $track net part y x1 x2
        set y_top [expr {max($y_top, $y)}]
        if {[dict exists $trunk_x $net/$part]} {
            foreach xt [dict get $trunk_x $net/$part] {
                set x1 [expr {min($x1, $xt)}]
                set x2 [expr {max($x2, $xt)}]
                via 3 $xt $y
            }
        }
        hwire metal3 $y $x1 $x2 0.38
    }

    # crossovers on Metal5 above the bands
    set reach [dict create]
    dict for {id ys} $levels {
        dict set reach $id [lsort -real $ys]
    }
    set cross_y [expr {$y_top + 1.2}]
    set crossing {}
    foreach id [dict keys $trunk_x] {
        lassign [split $id /] net part
        if {$part ne "left"} {continue}
        if {![dict exists $trunk_x $net/right]} {continue}
        lappend crossing $net
    }
    if {$shield eq {}} {
        foreach net $crossing {
            cross_over $net $cross_y reach
            set cross_y [expr {$cross_y + $pitch}]
        }
    } else {
        # Partners cross next to each other between two shield lines, and
        # both run their trunks up to the upper crossover, so each node of
        # a pair sees the same neighbours and the same metal.
        set shield_x [dict get $trunk_x $shield/both]
        set lo [lindex $shield_x 0]
        set hi [lindex $shield_x end]
        dict for {id xs} $trunk_x {
            foreach xt $xs {
                set lo [expr {min($lo, $xt)}]
                set hi [expr {max($hi, $xt)}]
            }
        }
        set done {}
        set shield_ys [list $cross_y]
        foreach net $crossing {
            if {$net in $done} {continue}
            set pair [list $net]
            if {[partner $net] ne $net && [partner $net] in $crossing} {lappend pair [partner $net]}
            set first_y [expr {$cross_y + $pitch}]
            foreach member $pair {
                set cross_y [expr {$cross_y + $pitch}]
                cross_over $member $cross_y reach
                lappend done $member
            }
            dict lappend reach [lindex $pair 0]/left $cross_y
            dict lappend reach [lindex $pair 0]/right $cross_y
            set cross_y [expr {$cross_y + $pitch}]
            lappend shield_ys $cross_y
        }
        foreach ys $shield_ys {
            hwire metal5 $ys [expr {$lo - 0.5}] [expr {$hi + 0.5}]
            foreach xt $shield_x {
                via 4 $xt $ys
                dict lappend reach $shield/both $ys
            }
        }
    }
    dict for {id xs} $trunk_x {
        set ys [lsort -real [dict get $reach $id]]
        foreach xt $xs {
            vwire metal4 $xt [lindex $ys 0] [lindex $ys end]
        }
    }

    foreach net $ports {
        set placed 0
        foreach track $sym_tracks {
            lassign $track tnet part y x1 x2
            if {$tnet eq $net} {
                port_label $net metal3 $x1 $y
                set placed 1
                break
            }
        }
        if {!$placed} {error "port $net has no wire"}
    }
}

cellname create strongarm
load strongarm
set sym_tracks {}

set axis 30.0
set y 2.0

# input pair either side of the clocked tail, then the inverter and latch pull-downs
set y [expr {1.0 + [mirror_band $y [list \
    [list minput sg13_hv_nmos [mos_params 4 0.9 3] VSS {{VSS VSS VSS} {DP INP TAIL} {DP INP TAIL}}] \
    [list mlogic_n sg13_hv_nmos [short_params 0.5 3] VSS {{SN XN VSS} {QB SN VSS} {QB Q VSS}}] \
] [list mtail sg13_hv_nmos [short_params 1 2] VSS {{TAIL CLK VSS} {TAIL CLK VSS}}]]}]

# nmos cross pair
set y [expr {1.0 + [mirror_band $y [list \
    [list mcross_n sg13_hv_nmos [mos_params 1 0.9 3] VSS {{VSS VSS VSS} {XN XP DP} {XN XP DP}}] \
] {}]}]

# pmos cross pair and the precharge switches
set y [expr {1.0 + [mirror_band $y [list \
    [list mcross_p sg13_hv_pmos [mos_params 1 0.9 3] AVDD {{AVDD AVDD AVDD} {XN XP AVDD} {XN XP AVDD}}] \
    [list mreset sg13_hv_pmos [short_params 0.5 2] AVDD {{XN CLK AVDD} {DP CLK AVDD}}] \
] {}]}]

# inverter and latch pull-ups
mirror_band $y [list \
    [list minvert sg13_hv_pmos [short_params 0.5 2] AVDD {{SN XN AVDD} {SN XN AVDD}}] \
    [list mlogic_p sg13_hv_pmos [short_params 2 2] AVDD {{PB SN AVDD} {QB Q PB}}] \
] {}

# AVDD shields the crossovers. Drawn one above the other without it,
# they left XP 0.55 fF heavier than XN. The latch nodes' trunks sit
# between the pair drains and the inverter outputs, because beside the
# trunks of Q and QB they took 6.8 fF from them and the trip point moved
# with the last decision.
mirror_trunks {INP INN CLK Q QB AVDD VSS} AVDD \
    {VSS/both CLK/both DP/pair XN/pair XP/pair SN/pair QB/pair Q/pair}
write_gds strongarm

# strongarm_p
#
# Drawn like the strongarm, with the pmos pair and tail at the top.

set swap {INP INN INN INP DP DN DN DP XN XP XP XN SNB SPB SPB SNB NB NQ NQ NB QB Q Q QB}

cellname create strongarm_p
load strongarm_p
set sym_tracks {}

set axis 30.0
set y 2.0

# nmos cross pair, reset switches, inverter pull-down and nand stack
set y [expr {1.0 + [mirror_band $y [list \
    [list mcross_n sg13_hv_nmos [mos_params 1 0.9 3] VSS {{VSS VSS VSS} {XN XP VSS} {XN XP VSS}}] \
    [list mreset sg13_hv_nmos [short_params 0.5 2] VSS {{XN CLKB VSS} {DP CLKB VSS}}] \
    [list mlogic_n sg13_hv_nmos [short_params 1 3] VSS {{SNB XN VSS} {NB SNB VSS} {QB Q NB}}] \
] {}]}]

# pmos cross pair
set y [expr {1.0 + [mirror_band $y [list \
    [list mcross_p sg13_hv_pmos [mos_params 1 0.9 3] AVDD {{AVDD AVDD AVDD} {XN XP DP} {XN XP DP}}] \
] {}]}]

# input pair either side of the clocked tail, then the inverter and nand pull-ups
mirror_band $y [list \
    [list minput sg13_hv_pmos [mos_params 6 0.9 3] AVDD {{AVDD AVDD AVDD} {DP INP TAIL} {DP INP TAIL}}] \
    [list mlogic_p sg13_hv_pmos [short_params 0.5 4] AVDD {{SNB XN AVDD} {SNB XN AVDD} {QB SNB AVDD} {QB Q AVDD}}] \
] [list mtail sg13_hv_pmos [short_params 2 2] AVDD {{TAIL CLKB AVDD} {TAIL CLKB AVDD}}]

mirror_trunks {INP INN CLKB Q QB AVDD VSS} AVDD
write_gds strongarm_p
quit -noprompt
