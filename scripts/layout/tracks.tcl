# Rows at explicit places, wired on the tracks and spines that each cell's script names
source [file join [file dirname [info script]] common.tcl]

# A row is a dict with a gate channel below the devices, a column channel
# above them, and its units. A unit is {x type w l left gate right ?options?}
# with x the centre of the device and left and right the nets of its two
# diffusions, or {x cap w top bottom} for a cmim unit. A channel lists its
# tracks from the bottom, 1 um apart, and an entry that is a list puts its
# nets end to end on one track. Spines are {net x} pairs of metal4.

set terminals {}
set channels [dict create]
set metal4_keepout {}
set half_nets [dict create]

proc add_terminal {channel net x y kind {half {}}} {
    global terminals
    lappend terminals [list $channel $net $x $y $kind {*}$half]
}

proc add_channel {channel entries first} {
    global channels
    set nets {}
    set ys {}
    set y $first
    foreach entry $entries {
        foreach net $entry {
            lappend nets $net
            lappend ys $y
        }
        set y [expr {$y + 1.0}]
    }
    dict set channels $channel [list $nets $ys]
    return [expr {$y - 1.0}]
}

# Two halves of a mirrored table. A unit of the table is
# {distance type w l outer gate inner ?options?}, outer and inner being the
# diffusions away from and towards the centre line, and each half renames
# the generic nets through its own map. The left half is the first.
proc mirror_units {units left_map right_map} {
    set result {}
    foreach unit $units {
        lassign $unit distance type
        if {$type eq "cap"} {
            lassign $unit distance type w top bottom
            foreach side {-1 1} map [list $left_map $right_map] {
                lappend result [list [expr {$side * $distance}] cap $w \
                    [string map $map $top] [string map $map $bottom]]
            }
            continue
        }
        lassign $unit distance type w l outer gate inner options
        foreach side {-1 1} map [list $left_map $right_map] {
            set outer_net [rename $map $outer]
            set inner_net [rename $map $inner]
            set gate_net [rename $map $gate]
            if {$side < 0} {
                lappend result [list [expr {-$distance}] $type $w $l $outer_net $gate_net $inner_net $options]
            } else {
                lappend result [list $distance $type $w $l $inner_net $gate_net $outer_net $options]
            }
        }
    }
    return $result
}

proc rename {map net} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return $net
}

# Small cmim unit with its bottom edge at bottom. The top plate rises
# through a TopMetal1 tab onto a metal5 island above the unit, and the bottom
# plate drops through a via4 at its upper edge, offset to the left, so both
# leave on metal3 pads for stubs into the column channel.
proc place_cap {w x bottom} {
    global metal4_keepout
    set info [capacitor $w]
    set plate [dict get $info plate]
    set y [snap [expr {$bottom + $plate}]]
    set x [snap $x]
    box 0 0 0 0
    getcell [dict get $info cell] child 0 0 parent ${x}um ${y}um

    set island_y [expr {$y + $plate + 1.04}]
    set bottom_x [expr {$x - $plate + 0.6}]
    set bottom_y [expr {$y + $plate - 0.4}]
    rect metal6 [expr {$x - 0.82}] [expr {$y + [dict get $info top_metal] - 1.0}] \
        [expr {$x + 0.82}] [expr {$island_y + 0.82}]
    rect via5 [expr {$x - 0.63}] [expr {$island_y - 0.63}] [expr {$x + 0.63}] [expr {$island_y + 0.63}]
    foreach {via_x via_y} [list $bottom_x $bottom_y $x $island_y] {
        rect metal3 [expr {$via_x - 0.2}] [expr {$via_y - 0.2}] [expr {$via_x + 0.2}] [expr {$via_y + 0.2}]
        rect metal4 [expr {$via_x - 0.2}] [expr {$via_y - 0.2}] [expr {$via_x + 0.2}] [expr {$via_y + 0.2}]
        via via4 $via_x $via_y
        via via3 $via_x $via_y
        lappend metal4_keepout [list [expr {$via_x - 0.2}] [expr {$via_y - 0.2}] [expr {$via_x + 0.2}] [expr {$via_y + 0.2}]]
    }
    return [dict create bottom [list $bottom_x $bottom_y] top [list $x $island_y] \
        height [expr {$island_y + 0.82 - $bottom}]]
}

proc unit_height {unit} {
    lassign $unit x type w l
    if {$type eq "cap"} {
        set plate [expr {$w / 2.0 + 0.6}]
        return [expr {2.0 * $plate + 1.04 + 0.82}]
    }
    set options [lindex $unit 7]
    lassign [dict get [device $type $w $l 1 $options] bbox] left low right high
    return [expr {$high - $low}]
}

# One unit of a row at bottom, with its terminals in the row's channels
proc place_unit_in_row {unit bottom gate_channel column_channel} {
    lassign $unit x type
    if {$type eq "cap"} {
        lassign $unit x type w top bottom_net
        set placed [place_cap $w $x $bottom]
        add_terminal $column_channel $bottom_net {*}[dict get $placed bottom] plate
        add_terminal $column_channel $top {*}[dict get $placed top] plate
        return
    }
    lassign $unit x type w l left gate right options
    set placed [place_device $type $w $l 1 $x $bottom $options]
    lassign [dict get $placed columns] left_x right_x
    set column_y [dict get $placed column_y]
    add_terminal $column_channel $left $left_x $column_y column
    add_terminal $column_channel $right $right_x $column_y column
    add_terminal $gate_channel $gate [dict get $placed gate_x] [dict get $placed gate_y] gate
    # the ring is tapped on the corner away from the centre line
    set ring_x [dict get $placed [expr {$x < 0 ? "ring_left" : "ring_right"}]]
    add_terminal $column_channel [bulk_net $type] $ring_x [dict get $placed ring_y] ring
}

# Rows bottom up from y; returns the top of the last channel
proc place_rows_at {rows y} {
    set last [expr {$y - 1.0}]
    foreach row $rows {
        set name [dict get $row name]
        set bottom [expr {$last + 1.0}]
        if {[dict exists $row gate] && [llength [dict get $row gate]] > 0} {
            set last [add_channel $name/gate [dict get $row gate] [expr {$last + 1.0}]]
            set bottom [expr {$last + 1.5}]
        }
        set height 0.0
        foreach unit [dict get $row units] {
            set height [expr {max($height, [unit_height $unit])}]
        }
        foreach unit [dict get $row units] {
            place_unit_in_row $unit $bottom $name/gate $name/column
        }
        set last [add_channel $name/column [dict get $row column] [expr {$bottom + $height + 1.5}]]
    }
    return $last
}

# Stubs from every terminal to its track. Two stubs side by side must keep
# 0.5 um apart even on one net, since their via2 pads would leave a notch.
# A cell whose terminals carry generic nets gives the command that names a
# terminal's real net from its net and half.
proc draw_stubs {{real_net {}}} {
    global terminals channels
    set stubs {}
    foreach terminal $terminals {
        lassign $terminal channel net x y kind half
        if {![dict exists $channels $channel]} {
            error "$net has no channel $channel"
        }
        lassign [dict get $channels $channel] nets ys
        set index [lsearch -exact $nets $net]
        if {$index < 0} {
            error "$net has no track in channel $channel"
        }
        if {$kind eq "ring"} {
            via via1 $x $y
        } elseif {$kind eq "plate"} {
            via via2 $x $y
        }
        set track_y [lindex $ys $index]
        stub $x $y $track_y
        if {$real_net ne ""} {
            set net [{*}$real_net $net $half]
        }
        lappend stubs [list $x [expr {min($y, $track_y)}] [expr {max($y, $track_y)}] $net]
    }
    set stubs [lsort -real -index 0 $stubs]
    for {set i 0} {$i < [llength $stubs]} {incr i} {
        lassign [lindex $stubs $i] x low high net
        for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
            lassign [lindex $stubs $j] other_x other_low other_high other_net
            if {$other_x - $x >= 0.5} break
            if {($net ne $other_net || $other_x - $x > 0.01)
                    && $other_low < $high + 0.3 && $low < $other_high + 0.3} {
                error "stubs of $net and $other_net meet at x = $x"
            }
        }
    }
}

# Tracks from their terminals to every spine of their net, then the spines
# from the lowest to the highest track of the net. Returns a dict of each
# net's pieces {low high y}.
proc draw_tracks {spines {reaches {}}} {
    global terminals channels metal4_keepout
    set spine_xs [dict create]
    foreach {net x} $spines {
        dict lappend spine_xs $net $x
    }
    set pieces [dict create]
    dict for {channel entry} $channels {
        lassign $entry nets ys
        set drawn {}
        foreach net $nets track_y $ys {
            set xs {}
            foreach terminal $terminals {
                lassign $terminal terminal_channel terminal_net x
                if {$terminal_channel eq $channel && $terminal_net eq $net} {
                    lappend xs $x
                }
            }
            if {[dict exists $reaches [list $channel $net]]} {
                lappend xs {*}[dict get $reaches [list $channel $net]]
            }
            if {[llength $xs] == 0} continue
            if {[dict exists $spine_xs $net]} {
                lappend xs {*}[dict get $spine_xs $net]
            }
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            foreach piece $drawn {
                lassign $piece other_low other_high other_y other_net
                if {$other_y == $track_y && $low < $other_high + 1.0 && $other_low < $high + 1.0} {
                    error "$net and $other_net share a track in $channel and meet"
                }
            }
            lappend drawn [list $low $high $track_y $net]
            rect metal3 $low [expr {$track_y - 0.2}] $high [expr {$track_y + 0.2}]
            dict lappend pieces $net [list $low $high $track_y]
        }
    }

    # spines
    set placed {}
    foreach {net x} $spines {
        if {![dict exists $pieces $net]} {
            error "spine of $net at $x meets no track"
        }
        set ys {}
        foreach piece [dict get $pieces $net] {
            lappend ys [lindex $piece 2]
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        foreach other $placed {
            lassign $other other_net other_x other_low other_high
            if {abs($other_x - $x) < 0.8 && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
                error "spines of $net and $other_net meet at x = $x"
            }
        }
        foreach pad $metal4_keepout {
            lassign $pad pad_left pad_low pad_right pad_high
            if {$x + 0.5 > $pad_left && $x - 0.5 < $pad_right && $low < $pad_high + 0.3 && $pad_low < $high + 0.3} {
                error "spine of $net at $x crosses a capacitor via"
            }
        }
        lappend placed [list $net $x $low $high]
        foreach track_y $ys {
            via via3 $x $track_y
        }
        rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }

    # nets that span channels must have a spine
    dict for {net list} $pieces {
        set ys [lsort -unique [lmap piece $list {lindex $piece 2}]]
        if {[llength $ys] > 1 && ![dict exists $spine_xs $net]} {
            error "$net has tracks in [llength $ys] channels and no spine"
        }
    }
    return $pieces
}

# Every terminal, track and spine of a half's net must lie on its own side
# of the centre line x = 0
proc check_halves {pieces spines left_nets right_nets} {
    global terminals
    foreach {side nets} [list -1 $left_nets 1 $right_nets] {
        foreach net $nets {
            set xs {}
            foreach terminal $terminals {
                if {[lindex $terminal 1] eq $net} {lappend xs [lindex $terminal 2]}
            }
            if {[dict exists $pieces $net]} {
                foreach piece [dict get $pieces $net] {
                    lappend xs [lindex $piece 0] [lindex $piece 1]
                }
            }
            foreach {spine_net x} $spines {
                if {$spine_net eq $net} {lappend xs $x}
            }
            foreach x $xs {
                if {$side * $x <= 0.0} {
                    error "$net of one half reaches x = $x"
                }
            }
        }
    }
}

# Port labels in the order of the schematic, on the net's first spine or
# else on the middle of its first track
proc label_ports {ports pieces spines} {
    set index 1
    foreach net $ports {
        set spine [lsearch -exact $spines $net]
        if {$spine >= 0 && $spine % 2 == 0} {
            set x [lindex $spines [expr {$spine + 1}]]
            set y [tcl::mathfunc::min {*}[lmap piece [dict get $pieces $net] {lindex $piece 2}]]
            set layer metal4
        } elseif {[dict exists $pieces $net]} {
            lassign [lindex [dict get $pieces $net] 0] low high y
            set x [expr {($low + $high) / 2.0}]
            set layer metal3
        } else {
            error "port $net has no metal"
        }
        box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $net c $layer
        port make $index
        incr index
    }
}
