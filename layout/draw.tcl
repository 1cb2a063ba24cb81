set out_dir [file normalize build/layout]
file mkdir $out_dir
drc off
snap internal

set pitch 0.8

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    set y [snap $y]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    set x [snap $x]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

# one via, its pads at the minimum metal area
proc via {level x y} {
    set cut [lindex {- via1 via2 via3 via4 via5} $level]
    set lower metal$level
    set upper metal[expr {$level + 1}]
    set x [snap $x]
    set y [snap $y]
    if {$level == 5} {
        rect $lower [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect $upper [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect $cut [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    rect $lower [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect $upper [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# track positions a pitch apart from start, one a net
proc track_places {nets start {prefix ""}} {
    global pitch
    set places [dict create]
    set k 0
    foreach net $nets {
        dict set places $prefix$net [expr {$start + $k * $pitch}]
        incr k
    }
    return $places
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc port_label {net layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    select area label
    port make
    select clear
}

# place a generated device with its bounding box at x y
proc device {name kind x y params {orient 0}} {
    set params [dict merge [sg13g2::${kind}_defaults] $params]
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$kind $name {*}$params
    select cell $name
    if {$orient != 0} {
        rotate $orient
    }
    move to [snap $x]um [snap $y]um
    set bbox [box values]
    select clear
    return $bbox
}

# label centre in the top cell, or {} when the generator drew none
proc pin {inst label} {
    box -1000um -1000um -1000um -1000um
    findlabel $inst/$label
    lassign [box values] x1 y1 x2 y2
    if {$x1 == -1000} {return {}}
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Magic writes rppd without EXTBlock (111/0), so the kit's LVS sees no
# resistor. KLayout adds it around each resistor's poly; a GDS that could
# not be mended is deleted, so the build fails.
proc write_gds {cell} {
    global out_dir
    set gds $out_dir/$cell.gds
    select top cell
    gds write $gds
    select clear
    set mend {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        resistor = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(block).insert(resistor.sized(180).merged())
layout.write(sys.argv[1])
}
    if {[catch {exec $::env(PYTHON_EXE) -c $mend $gds} message]} {
        file delete $gds
        puts stderr "EXTBlock not added to $gds: $message"
    }
}

# mos rows, tracks and trunks
#
# Contacts drop on Metal2 to Metal3 tracks below each row and gates rise
# to tracks above it. The tracks run left to one Metal4 trunk a net, or
# on to the supply rails.

set tracks [dict create]

proc add_track {net y x1 x2} {
    global tracks
    dict lappend tracks $net [list $y $x1 $x2]
}

# The wider finger and ring spacing leaves room for a Metal2 drop at
# every contact, and keeps the ring's implant clear of the gates on the
# side without a gate contact.
proc mos_params {w l nf} {
    return [list w $w l $l nf $nf guard 1 topc 1 botc 0 doverlap 0 \
        diff_spacing 0.45 diff_gate_space 0.6 viasrc 100 viadrn 100 viagate 100]
}

# devices: list of {name kind params ring_net fingers}, fingers a list of {d g s}
proc band {y x devices} {
    global pitch

    set sd_nets {}
    set gate_nets {}
    foreach dev $devices {
        lassign $dev name kind params ring fingers
        if {$ring ni $sd_nets} {lappend sd_nets $ring}
        foreach finger $fingers {
            lassign $finger d g s
            foreach net [list $d $s] {
                if {$net ni $sd_nets} {lappend sd_nets $net}
            }
            if {$g ni $gate_nets} {lappend gate_nets $g}
        }
        if {[dict exists $params extra]} {
            foreach {label net side} [dict get $params extra] {
                if {$side eq "down" && $net ni $sd_nets} {lappend sd_nets $net}
            }
        }
    }

    set sd_y [track_places $sd_nets $y]
    set row_y [expr {$y + ([llength $sd_nets] - 1) * $pitch + 0.8}]

    # place
    set top $row_y
    set terminals {}
    set cursor [expr {$x + 1.6}]
    foreach dev $devices {
        lassign $dev name kind params ring fingers
        set orient 0
        if {[dict exists $params orient]} {set orient [dict get $params orient]}
        set gen [dict remove $params extra orient tall]
        lassign [device $name $kind $cursor $row_y $gen $orient] x1 y1 x2 y2
        if {$y2 > $top && ![dict exists $params tall]} {set top $y2}
        set xp 0
        foreach finger $fingers {
            lassign $finger d g s
            foreach {label net side} [list D$xp $d down S$xp $s down G$xp $g up] {
                set at [pin $name $label]
                # a one-finger device's labels carry no finger index
                if {$at eq {} && [llength $fingers] == 1} {set at [pin $name [string index $label 0]]}
                if {$at eq {}} {error "no label $label on $name"}
                lappend terminals [list $net $side {*}$at]
            }
            incr xp
        }
        if {[dict exists $params extra]} {
            foreach {label net side} [dict get $params extra] {
                set at [pin $name $label]
                if {$at eq {}} {error "no label $label on $name"}
                lappend terminals [list $net $side {*}$at]
            }
        }

        # ring tab
        lassign [pin $name B] bx by
        set by [snap $by]
        set tab_x [expr {$x1 - 0.7}]
        rect metal1 [expr {$tab_x - 0.15}] [expr {$by - 0.08}] $bx [expr {$by + 0.08}]
        via 1 $tab_x $by
        lappend terminals [list $ring down $tab_x $by]
        set cursor [expr {$x2 + 3.5}]
    }

    set gate_y [track_places $gate_nets [expr {$top + 0.8}]]

    # stubs
    set span [dict create]
    foreach terminal $terminals {
        lassign $terminal net side tx ty
        if {$side eq "down"} {
            set track [dict get $sd_y $net]
            set key sd/$net
        } elseif {$side eq "up"} {
            set track [dict get $gate_y $net]
            set key g/$net
        } else {
            error "terminal $terminal has no side"
        }
        vwire metal2 $tx $ty $track
        via 2 $tx $track
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] lo hi
            if {$tx < $lo} {set lo $tx}
            if {$tx > $hi} {set hi $tx}
            dict set span $key [list $lo $hi]
        } else {
            dict set span $key [list $tx $tx]
        }
    }
    dict for {key range} $span {
        lassign [split $key /] side net
        if {$side eq "sd"} {
            add_track $net [dict get $sd_y $net] {*}$range
        } else {
            add_track $net [dict get $gate_y $net] {*}$range
        }
    }
    return [list $cursor [expr {$top + 0.8 + ([llength $gate_nets] - 1) * $pitch}] $terminals]
}

# join every net's tracks through the channel, label the ports
proc channel {x_left rails ports} {
    global tracks pitch
    set rail_x [dict create]
    set trunk_x [dict create]
    set xr $x_left
    foreach net $rails {
        dict set rail_x $net [list $xr [expr {$xr + 3.0}]]
        set xr [expr {$xr + 4.0}]
    }
    set xt [expr {$xr + 0.5}]
    dict for {net list} $tracks {
        if {$net in $rails} {continue}
        if {[llength $list] > 1} {
            dict set trunk_x $net $xt
            set xt [expr {$xt + $pitch}]
        }
    }

    set y_lo 1e9
    set y_hi -1e9
    dict for {net list} $tracks {
        foreach track $list {
            lassign $track y x1 x2
            if {$y < $y_lo} {set y_lo $y}
            if {$y > $y_hi} {set y_hi $y}
        }
    }

    # rails
    dict for {net range} $rail_x {
        lassign $range x1 x2
        rect metal1 $x1 [expr {$y_lo - 2.0}] $x2 [expr {$y_hi + 2.0}]
        rect metal2 $x1 [expr {$y_lo - 2.0}] $x2 [expr {$y_hi + 2.0}]
        rect via1 [expr {$x1 + 0.2}] [expr {$y_lo - 1.8}] [expr {$x2 - 0.2}] [expr {$y_hi + 1.8}]
    }

    dict for {net list} $tracks {
        if {[dict exists $rail_x $net]} {
            set join [expr {[lindex [dict get $rail_x $net] 0] + 1.5}]
        } elseif {[dict exists $trunk_x $net]} {
            set join [dict get $trunk_x $net]
        } else {
            set join {}
        }
        set ys {}
        foreach track $list {
            lassign $track y x1 x2
            if {$join ne {}} {
                hwire metal3 $y $join $x2
                if {[dict exists $rail_x $net]} {
                    via 2 $join $y
                } else {
                    via 3 $join $y
                }
            } else {
                hwire metal3 $y $x1 $x2
            }
            lappend ys $y
        }
        if {[dict exists $trunk_x $net]} {
            set ys [lsort -real $ys]
            vwire metal4 $join [lindex $ys 0] [lindex $ys end]
        }
    }

    foreach net $ports {
        if {[dict exists $rail_x $net]} {
            set x [expr {[lindex [dict get $rail_x $net] 0] + 1.5}]
            port_label $net metal2 $x [expr {$y_lo - 1.9}]
        } elseif {[dict exists $trunk_x $net]} {
            set ys [lsort -real [lmap track [dict get $tracks $net] {lindex $track 0}]]
            port_label $net metal4 [dict get $trunk_x $net] [expr {[lindex $ys 0] + 0.4}]
        } elseif {[dict exists $tracks $net]} {
            lassign [lindex [dict get $tracks $net] 0] y x1 x2
            port_label $net metal3 [expr {($x1 + $x2) / 2.0}] $y
        } else {
            error "port $net has no wire"
        }
    }
}

# pattern letters map to fingers, for example {A B B A} with A {SUMA VN TN}
proc fingers {pattern map} {
    set result {}
    foreach letter $pattern {
        lappend result [dict get $map $letter]
    }
    return $result
}


# one-finger logic device at l = 0.45 um, the gate contact moved up to
# clear the drain's Metal2
proc logic_params {w nf} {
    return [dict merge [mos_params $w 0.45 $nf] {gate_to_polycont 0.4}]
}

# a static inverter, nmos and pmos side by side, the pmos ring on its own supply
proc draw_inverter {cell in out supply} {
    global tracks
    cellname create $cell
    load $cell
    set tracks [dict create]
    band 2.0 10.0 [list \
        [list mn sg13_hv_nmos [logic_params 0.5 1] VSS [list [list $out $in VSS]]] \
        [list mp sg13_hv_pmos [logic_params 1 1] $supply [list [list $out $in $supply]]] \
    ]
    channel 2.0 [list VSS $supply] [list $in $out $supply VSS]
    write_gds $cell
}

