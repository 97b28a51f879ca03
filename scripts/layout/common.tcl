# Drawing procedures shared by the first-integrator cells

set track_pitch 1.0
set device_gap 1.5
set ring_inset 0.46
set generated [dict create]
set spine_x [dict create]

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc label_position {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

# generator cell for one device, with its terminal positions. Options
# override the generator settings below.
proc device {type w l nf {options {}}} {
    global generated top
    set key [list $type $w $l $nf $options]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    # The wider gate contact and guard ring distances clear the kit's
    # maximal deck (pSD.i, pSD.j) and the metal1 spacing of 0.15 um devices.
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
        guard 1 topc 0 botc 1 conn_gates 1 gate_to_polycont 0.40 set_y_to_guard 0.52 {*}$options]
    load $cell
    select top cell
    set bbox [box values]
    if {$nf == 1} {
        lassign [label_position D] drain_x column_y
        lassign [label_position S] source_x
    } else {
        lassign [label_position D0] drain_x column_y
        lassign [label_position S1] source_x
    }
    lassign [label_position G] gate_x gate_y

    # Child labels would join nets by name once flattened
    select top cell
    erase labels
    load $top

    set info [dict create cell $cell bbox $bbox column_x $drain_x \
        column_pitch [expr {$source_x - $drain_x}] column_y $column_y \
        gate_x $gate_x gate_y $gate_y]
    dict set generated $key $info
    return $info
}

# cmim unit, with its half sizes of bottom plate and top metal
proc capacitor {w} {
    global generated top
    set key [list cap $w]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w]
    load $cell
    select top cell
    erase labels
    load $top
    set info [dict create cell $cell plate [expr {$w / 2.0 + 0.6}] top_metal [expr {$w / 2.0 - 0.2}]]
    dict set generated $key $info
    return $info
}

# A device centred on x with its bottom edge at y, and where its diffusion
# columns, gate contact and ring corners landed
proc place_device {type w l nf x y {options {}}} {
    global ring_inset
    set info [device $type $w $l $nf $options]
    lassign [dict get $info bbox] left bottom right top
    set origin_x [snap [expr {$x - ($left + $right) / 2.0}]]
    set origin_y [snap [expr {$y - $bottom}]]
    box 0 0 0 0
    getcell [dict get $info cell] child 0 0 parent ${origin_x}um ${origin_y}um

    set columns {}
    for {set column 0} {$column <= $nf} {incr column} {
        lappend columns [expr {$origin_x + [dict get $info column_x] + $column * [dict get $info column_pitch]}]
    }
    set column_y [expr {$origin_y + [dict get $info column_y]}]
    set gate_x [expr {$origin_x + [dict get $info gate_x]}]
    set gate_y [expr {$origin_y + [dict get $info gate_y]}]

    # Single-finger contact pads are under the metal1 minimum area
    if {$nf == 1} {
        rect metal1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.25}] [expr {$gate_x + 0.15}] $gate_y
        if {$w < 0.6} {
            foreach column_x $columns {
                rect metal1 [expr {$column_x - 0.15}] $column_y [expr {$column_x + 0.15}] [expr {$column_y + 0.3}]
            }
        }
    }

    # a gate contact drawn without the generator's via strip
    if {[dict exists $options viagate] && [dict get $options viagate] == 0} {
        via via1 $gate_x $gate_y
    }

    return [dict create columns $columns column_y $column_y gate_x $gate_x gate_y $gate_y \
        ring_left [expr {$origin_x + $left + $ring_inset}] \
        ring_right [expr {$origin_x + $right - $ring_inset}] \
        ring_y [expr {$origin_y + $top - $ring_inset}] height [expr {$top - $bottom}]]
}

# A cmim unit centred on (x, y). Its top plate leaves through a TopMetal1 tab
# onto a metal5 island above the bottom plate, 3 um from the centre on the
# side that side (1 or -1) points to, and the bottom plate is taken 3 um to
# the other side. Both drop to metal3 pads through stacked vias.
proc place_unit {w x y side} {
    set info [capacitor $w]
    set x [snap $x]
    set y [snap $y]
    box 0 0 0 0
    getcell [dict get $info cell] child 0 0 parent ${x}um ${y}um
    set plate [dict get $info plate]

    set bottom_x [expr {$x - 3.0 * $side}]
    set bottom_y [expr {$y + $plate - 0.4}]
    set top_x [expr {$x + 3.0 * $side}]
    set island_y [expr {$y + $plate + 1.04}]
    rect metal6 [expr {$top_x - 0.82}] [expr {$y + [dict get $info top_metal] - 1.0}] \
        [expr {$top_x + 0.82}] [expr {$island_y + 0.82}]
    rect via5 [expr {$top_x - 0.63}] [expr {$island_y - 0.63}] [expr {$top_x + 0.63}] [expr {$island_y + 0.63}]
    foreach {via_x via_y} [list $bottom_x $bottom_y $top_x $island_y] {
        rect metal3 [expr {$via_x - 0.2}] [expr {$via_y - 0.2}] [expr {$via_x + 0.2}] [expr {$via_y + 0.2}]
        rect metal4 [expr {$via_x - 0.2}] [expr {$via_y - 0.2}] [expr {$via_x + 0.2}] [expr {$via_y + 0.2}]
        via via4 $via_x $via_y
        via via3 $via_x $via_y
    }
    return [dict create bottom [list $bottom_x $bottom_y] top [list $top_x $island_y]]
}

# metal2 stub from a terminal at (x, y) to a metal3 track at track_y
proc stub {x y track_y} {
    if {$track_y > $y} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track_y + 0.145}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$track_y - 0.145}] [expr {$x + 0.1}] $y
    }
    via via2 $x $track_y
}

proc unique {items} {
    set result {}
    foreach item $items {
        if {[lsearch -exact $result $item] < 0} {lappend result $item}
    }
    return $result
}

proc bulk_net {type} {
    return [expr {$type eq "nmos" ? "vss" : "vdd"}]
}

# body of a unit, from a trailing {well NET} pair if it has one
proc body_net {unit} {
    set index [lsearch -exact [lrange $unit 7 end] well]
    if {$index >= 0} {
        return [lindex $unit [expr {$index + 8}]]
    }
    return [bulk_net [lindex $unit 0]]
}

# A cmim unit in a slot of the largest unit's size. The top plate leaves
# through a TopMetal1 tab onto a metal5 island above the bottom plate, and
# both plates drop to metal3 through stacked vias under the island and under
# the bottom plate's edge.
set cap_slot 19.4

proc place_capacitor {x y w top bottom channel} {
    global cap_slot terminals
    set unit [place_unit $w [expr {$x + $cap_slot / 2.0}] [expr {$y + $cap_slot / 2.0}] 1]
    lappend terminals [list $bottom $channel {*}[dict get $unit bottom] plate]
    lappend terminals [list $top $channel {*}[dict get $unit top] plate]
    return [expr {$x + $cap_slot + 1.6}]
}

# Place the rows bottom up and collect every terminal as {net channel x y kind}.
# A row has a channel of metal3 tracks below it for the gates and one above it
# for drains, sources, guard rings and plates. Metal2 stubs run straight from
# each terminal to its track.
proc place_rows {rows {skip_dummies 0}} {
    global track_pitch device_gap ring_inset terminals tracks cap_slot
    set terminals {}
    set tracks [dict create]
    set y 0.0
    set channel 0
    set right 0.0
    foreach row $rows {
        if {$skip_dummies} {
            set kept {}
            foreach unit $row {
                if {[lindex $unit end] ne "dummy"} {lappend kept $unit}
            }
            set row $kept
        }
        set gate_nets {}
        set column_nets {}
        foreach unit $row {
            lassign $unit type w l nf drain gate source
            if {$type eq "gap"} continue
            if {$type eq "cap"} {
                lassign $unit type w top bottom
                lappend column_nets $bottom $top
                continue
            }
            lappend gate_nets $gate
            lappend column_nets $drain $source [body_net $unit]
        }
        set gate_nets [unique $gate_nets]
        set column_nets [unique $column_nets]

        # gate tracks
        set index 0
        foreach net $gate_nets {
            dict set tracks [list $net [expr {2 * $channel}]] [expr {$y + 0.5 + $index * $track_pitch}]
            incr index
        }
        set gate_channel [expr {2 * $channel}]
        set y [expr {$y + [llength $gate_nets] * $track_pitch + 1.0}]

        # devices, bottoms aligned
        set x 0.0
        set height 0.0
        foreach unit $row {
            lassign $unit type w l nf drain gate source
            if {$type eq "gap"} {
                set x [expr {$x + $w}]
                continue
            }
            if {$type eq "cap"} {
                lassign $unit type w top bottom
                set x [place_capacitor $x $y $w $top $bottom [expr {2 * $channel + 1}]]
                set height [expr {max($height, $cap_slot + 2.0)}]
                continue
            }
            set info [device $type $w $l $nf]
            lassign [dict get $info bbox] left bottom rightedge topedge
            set placed [place_device $type $w $l $nf [expr {$x + ($rightedge - $left) / 2.0}] $y]
            set height [expr {max($height, [dict get $placed height])}]
            set column_y [dict get $placed column_y]
            set column 0
            foreach column_x [dict get $placed columns] {
                set net [expr {$column % 2 == 0 ? $drain : $source}]
                lappend terminals [list $net [expr {2 * $channel + 1}] $column_x $column_y column]
                incr column
            }
            lappend terminals [list $gate $gate_channel \
                [dict get $placed gate_x] [dict get $placed gate_y] gate]
            lappend terminals [list [body_net $unit] [expr {2 * $channel + 1}] \
                [dict get $placed ring_left] [dict get $placed ring_y] ring]
            set x [expr {$x + $rightedge - $left + $device_gap}]
        }
        set right [expr {max($right, $x)}]
        set y [expr {$y + $height + 1.0}]

        # drain, source and ring tracks
        set index 0
        foreach net $column_nets {
            dict set tracks [list $net [expr {2 * $channel + 1}]] [expr {$y + 0.5 + $index * $track_pitch}]
            incr index
        }
        incr channel
        set y [expr {$y + [llength $column_nets] * $track_pitch + 1.0}]
    }
    return $right
}

# Stubs, tracks, and metal4 spines right of the rows that join a net's tracks
proc wire {right ports} {
    global terminals tracks track_pitch spine_x

    set reach [dict create]
    foreach terminal $terminals {
        lassign $terminal net channel x y kind
        set track_y [dict get $tracks [list $net $channel]]
        if {$kind eq "ring"} {
            via via1 $x $y
        } elseif {$kind eq "plate"} {
            via via2 $x $y
        }
        if {$track_y > $y} {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track_y + 0.145}]
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$track_y - 0.145}] [expr {$x + 0.1}] $y
        }
        via via2 $x $track_y
        dict lappend reach [list $net $channel] $x
    }

    # spines for ports and for nets on more than one channel
    set channels [dict create]
    dict for {key track_y} $tracks {
        dict lappend channels [lindex $key 0] $track_y
    }
    set nets [unique [concat $ports [dict keys $channels]]]
    set index 0
    foreach net $nets {
        if {[lsearch -exact $ports $net] >= 0 || [llength [dict get $channels $net]] > 1} {
            dict set spine_x $net [expr {$right + 2.0 + $index * $track_pitch}]
            incr index
        }
    }

    dict for {key xs} $reach {
        set net [lindex $key 0]
        set track_y [dict get $tracks $key]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set end [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {[dict exists $spine_x $net]} {
            set end [expr {[dict get $spine_x $net] + 0.2}]
            via via3 [dict get $spine_x $net] $track_y
        }
        rect metal3 $left [expr {$track_y - 0.2}] $end [expr {$track_y + 0.2}]
    }

    dict for {net x} $spine_x {
        if {[dict exists $channels $net]} {
            set ys [dict get $channels $net]
            set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
            set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        } else {
            set low 0.0
            set high 2.0
        }
        rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }

    # port labels, in the order of the schematic
    set index 1
    foreach net $ports {
        set x [dict get $spine_x $net]
        set y [expr {[dict exists $channels $net] ? [lindex [dict get $channels $net] 0] : 1.0}]
        box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $net c metal4
        port make $index
        incr index
    }
}

proc start_cell {name} {
    global top
    set top $name
    cellname rename (UNNAMED) $name
    load $name
}

proc finish_cell {} {
    global top
    file mkdir build/layout
    select top cell
    puts "$top: [box width] x [box height] um"
    gds write build/layout/$top.gds
}
