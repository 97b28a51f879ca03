# Drawing procedures shared by the core cells

set ring_inset 0.46
set generated [dict create]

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
# onto a metal5 island above the bottom plate, top_offset from the centre on
# the side that side (1 or -1) points to, and the bottom plate is taken
# bottom_offset to the other side. Both drop to metal3 pads through stacked
# vias.
proc place_unit {w x y side {top_offset 3.0} {bottom_offset 3.0}} {
    set info [capacitor $w]
    set x [snap $x]
    set y [snap $y]
    box 0 0 0 0
    getcell [dict get $info cell] child 0 0 parent ${x}um ${y}um
    set plate [dict get $info plate]

    set bottom_x [expr {$x - $bottom_offset * $side}]
    set bottom_y [expr {$y + $plate - 0.4}]
    set top_x [expr {$x + $top_offset * $side}]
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

proc bulk_net {type} {
    return [expr {$type eq "nmos" ? "vss" : "vdd"}]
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
