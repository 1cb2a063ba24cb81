source [file join [file dirname [info script]] draw.tcl]

# step table, shared with the schematic

set table [file join [file dirname [info script]] .. xschem rstring_steps.txt]
set steps {}
set handle [open $table]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {continue}
    lassign $line step count width length target
    if {$step != [llength $steps]} {error "$table: step $step out of order"}
    lappend steps [list $count $width $length]
}
close $handle
if {[llength $steps] != 63} {error "$table holds [llength $steps] steps, not 63"}

set width [lindex $steps 0 1]
set longest 0.0
foreach entry $steps {
    lassign $entry count step_width length
    if {$step_width != $width} {error "every step must be $width um wide"}
    set longest [expr {max($longest, $length)}]
}

cellname create rstring
load rstring

# the generator's poly runs 0.43 um past each end of the body
set head 0.43

# Rows follow each other at the bar pitch with no channel between them,
# because links, straps and taps all lie in the gaps between bar ends.
# Bars stand 1 um apart, which keeps SalBlock of separate cells 0.42 um
# apart (Sal.b) and EXTBlock 0.31 um off the next cell's pSD (EXTB.c).
set level_pitch [expr {$width + 1.0}]

# The table splits every step longer than 24 um, so a slot holds the
# longest bar with its heads, ends 1 um apart for the same two rules.
set slot_pitch [expr {ceil(($longest + 2 * $head + 1.0) * 10) / 10.0}]

# The ring's pSD keeps 1.5 um from every poly edge, more than the
# 0.49 um that EXTB.c asks once EXTBlock has grown round each bar.
set ring_gap 1.5
set ring_width 1.0

# slots -2 and 8 hold the row-end dummies, -1 and 7 the turns
set first_slot -2
set last_slot 8
# levels -1 and $levels are dummy levels below the first row and above the last
set x_origin [expr {$ring_gap + $ring_width + 1.0 - $first_slot * $slot_pitch}]
set y_origin [expr {$ring_gap + $ring_width + 1.0 + $level_pitch}]

proc slot_centre {slot} {
    global x_origin slot_pitch
    return [expr {$x_origin + ($slot + 0.5) * $slot_pitch}]
}

proc boundary {position} {
    global x_origin slot_pitch
    return [expr {$x_origin + $position * $slot_pitch}]
}

proc level_bottom {level} {
    global y_origin level_pitch
    return [expr {$y_origin + $level * $level_pitch}]
}

proc level_centre {level} {
    global width
    return [expr {[level_bottom $level] + $width / 2.0}]
}

# rows and the walk through them
#
# Row r holds steps 8r to 8r + 7, even rows left to right in slots 0 to
# 6 with the turn in slot 7, odd rows right to left in slots 6 to 0 with
# the turn in slot -1. A row is as many levels high as its longest step
# has segments. Each step climbs or falls from the level where the one
# before it ended, and the last step of a row must end on its top level.
# The turn's link to the next row runs on Metal2, so the slot it crosses
# holds a dummy like every other free place.

set bars [dict create]
set chain {}
set taps [dict create]
set base 0
for {set row 0} {$row < 8} {incr row} {
    set first [expr {8 * $row}]
    set last [expr {min(8 * $row + 7, 62)}]
    set height 1
    for {set step $first} {$step <= $last} {incr step} {
        set height [expr {max($height, [lindex $steps $step 0])}]
    }
    set rightward [expr {$row % 2 == 0}]
    set level 0
    for {set step $first} {$step <= $last} {incr step} {
        lassign [lindex $steps $step] count step_width length
        set column [expr {$step - $first}]
        if {$column == 7} {
            if {$count != 1 || $level != $height - 1} {error "turn step $step must be one bar on the top level"}
            set slot [expr {$rightward ? 7 : -1}]
        } else {
            set slot [expr {$rightward ? $column : 6 - $column}]
        }
        set climb [expr {$level + $count - 1 <= $height - 1 ? 1 : -1}]
        set entry [expr {$rightward ? "left" : "right"}]
        for {set segment 0} {$segment < $count} {incr segment} {
            set at [expr {$base + $level}]
            set name [expr {$count == 1 ? "step$step" : "step${step}_$segment"}]
            dict set bars $slot,$at [list $name $length active]
            lappend chain [list $name $step $slot $at $entry]
            set entry [expr {$entry eq "left" ? "right" : "left"}]
            if {$segment < $count - 1} {set level [expr {$level + $climb}]}
        }
        if {$level < 0 || $level >= $height} {error "step $step leaves row $row"}
    }
    lappend row_levels [list $base $height]
    set base [expr {$base + $height}]
}
set levels $base

# dummies in every other place, each as long as the nearest slot's longest bar in
# its row; the dummy levels take their lengths from the row beside them
set first_row [lindex $row_levels 0]
set last_row [lindex $row_levels end]
set dummy_rows [list {*}$row_levels [list -1 1 {*}$first_row] [list $levels 1 {*}$last_row]]
foreach entry $dummy_rows {
    lassign $entry row_base height near_base near_height
    if {$near_base eq ""} {lassign [list $row_base $height] near_base near_height}
    for {set slot $first_slot} {$slot <= $last_slot} {incr slot} {
        for {set level $row_base} {$level < $row_base + $height} {incr level} {
            if {[dict exists $bars $slot,$level]} {continue}
            set length 0.0
            for {set reach 0} {$reach <= $last_slot - $first_slot && $length == 0.0} {incr reach} {
                foreach near [list [expr {$slot - $reach}] [expr {$slot + $reach}]] {
                    for {set other $near_base} {$other < $near_base + $near_height} {incr other} {
                        if {[dict exists $bars $near,$other] && [lindex [dict get $bars $near,$other] 2] eq "active"} {
                            set length [expr {max($length, [lindex [dict get $bars $near,$other] 1])}]
                        }
                    }
                }
            }
            dict set bars $slot,$level [list dummy_${slot}_$level $length dummy]
        }
    }
}

# place
set contacts [dict create]
dict for {place bar} $bars {
    lassign [split $place ,] slot level
    lassign $bar name length kind
    set x [expr {[slot_centre $slot] - $length / 2.0 - $head}]
    device $name rppd $x [level_bottom $level] [list w $width l $length nx 1 guard 0 bar 0 vias 0] 90
    lassign [pin $name R2] left_x
    lassign [pin $name R1] right_x
    dict set contacts $name [list $left_x $right_x]
}

proc contact {name side} {
    global contacts
    lassign [dict get $contacts $name] left_x right_x
    return [expr {$side eq "left" ? $left_x : $right_x}]
}

# a strap across the whole head, for the string current
proc strap {level x1 x2} {
    global width
    set bottom [level_bottom $level]
    rect metal1 [expr {min($x1, $x2) - 0.08}] [expr {$bottom + 0.02}] \
        [expr {max($x1, $x2) + 0.08}] [expr {$bottom + $width - 0.02}]
}

# string
#
# Segments of one step join by a link along their heads, and steps join
# by a strap across the gap, which is the tap. A turn rises on Metal2
# from the outer head to the next row and crosses the dummy in the end
# slot to the next row's first head, where its tap is.
for {set index 0} {$index < [llength $chain] - 1} {incr index} {
    lassign [lindex $chain $index] name step slot level entry
    lassign [lindex $chain [expr {$index + 1}]] next_name next_step next_slot next_level next_entry
    set exit [expr {$entry eq "left" ? "right" : "left"}]
    set x_exit [contact $name $exit]
    set x_entry [contact $next_name $next_entry]
    if {$next_step == $step} {
        vwire metal1 $x_exit [level_centre $level] [level_centre $next_level] 0.5
    } elseif {$next_level == $level} {
        strap $level $x_exit $x_entry
        dict set taps $next_step [list $level [expr {($x_exit + $x_entry) / 2.0}]]
    } else {
        via 1 $x_exit [level_centre $level]
        vwire metal2 $x_exit [level_centre $level] [level_centre $next_level] 0.5
        hwire metal2 [level_centre $next_level] $x_exit $x_entry 0.5
        via 1 $x_entry [level_centre $next_level]
        dict set taps $next_step [list $next_level $x_entry]
    }
}

# tap 0 and tap 63 are the string's ends, with a stub to their column
lassign [lindex $chain 0] name step slot level entry
dict set taps 0 [list $level [contact $name $entry]]
lassign [lindex $chain end] name step slot level entry
dict set taps 63 [list $level [contact $name [expr {$entry eq "left" ? "right" : "left"}]]]

# tap pins on Metal2, each on its tap array column
for {set tap 0} {$tap <= 63} {incr tap} {
    set row [expr {$tap / 8}]
    set column [expr {$row % 2 == 0 ? $tap % 8 : 7 - $tap % 8}]
    lassign [dict get $taps $tap] level x_metal
    set x [boundary $column]
    strap $level $x_metal $x
    via 1 $x [level_centre $level]
    port_label T$tap metal2 $x [level_centre $level]
}

# substrate ring
set ring_x1 [expr {[boundary $first_slot] - $ring_width - 0.5}]
set ring_x2 [expr {[boundary [expr {$last_slot + 1}]] + $ring_width + 0.5}]
set ring_y1 [expr {[level_bottom -1] - $ring_gap - $ring_width}]
set ring_y2 [expr {[level_bottom $levels] + $width + $ring_gap + $ring_width}]
foreach place [dict keys $bars] {
    lassign [split $place ,] slot level
    lassign [dict get $bars $place] name length
    set x1 [expr {[slot_centre $slot] - $length / 2.0 - $head}]
    set x2 [expr {[slot_centre $slot] + $length / 2.0 + $head}]
    if {$x1 - $ring_gap - $ring_width < $ring_x1} {set ring_x1 [expr {$x1 - $ring_gap - $ring_width}]}
    if {$x2 + $ring_gap + $ring_width > $ring_x2} {set ring_x2 [expr {$x2 + $ring_gap + $ring_width}]}
}
ring psubdiff $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width
ring psubdiffcont [expr {$ring_x1 + 0.25}] [expr {$ring_y1 + 0.25}] [expr {$ring_x2 - 0.25}] [expr {$ring_y2 - 0.25}] 0.5
port_label VSS metal1 [expr {$ring_x1 + 0.5}] [expr {$ring_y1 + 0.5}]

# dummies
#
# Each dummy is shorted along its body and joined to its dummy
# neighbours on the same level. A run of them reaches the ring through
# the dummy at its row end.
for {set level -1} {$level <= $levels} {incr level} {
    set run {}
    for {set slot $first_slot} {$slot <= $last_slot + 1} {incr slot} {
        set dummy [expr {[dict exists $bars $slot,$level] && [lindex [dict get $bars $slot,$level] 2] eq "dummy"}]
        if {$dummy} {
            set name [lindex [dict get $bars $slot,$level] 0]
            hwire metal1 [level_centre $level] [contact $name left] [contact $name right] 0.5
            if {[llength $run] > 0} {
                hwire metal1 [level_centre $level] [contact [lindex $run end] right] [contact $name left] 0.5
            }
            lappend run $name
            continue
        }
        if {[llength $run] == 0} {continue}
        set outer_left [string match "dummy_${first_slot}_*" [lindex $run 0]]
        set outer_right [string match "dummy_${last_slot}_*" [lindex $run end]]
        if {!$outer_left && !$outer_right} {error "dummies [join $run] on level $level reach no ring"}
        if {$outer_left} {
            hwire metal1 [level_centre $level] [expr {$ring_x1 + 0.5}] [contact [lindex $run 0] left] 0.5
        }
        if {$outer_right} {
            hwire metal1 [level_centre $level] [contact [lindex $run end] right] [expr {$ring_x2 - 0.5}] 0.5
        }
        set run {}
    }
}

write_gds rstring
quit -noprompt
