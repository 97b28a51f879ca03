# sc2 layout
source [file join [file dirname [info script]] tracks.tcl]

# The positive half lies left of the centre line x = 0 and the negative half
# is its mirror image. Each half renames the generic nets of the tables.
set left_map {y1 y1p plate sample_plate_p dac_plate dac_plate_p top top_p sum sump out outp
    refresh_out refresh_out_p refresh_cmc refresh_cmc_p dac_vdd_b dacp_vdd_b dac_vss dacp_vss}
set right_map {y1 y1n plate sample_plate_n dac_plate dac_plate_n top top_n sum sumn out outn
    refresh_out refresh_out_n refresh_cmc refresh_cmc_n dac_vdd_b dacn_vdd_b dac_vss dacn_vss}

# Capacitor array of the positive half, top row first, centre line on the
# right. Ci2 and Cs2 share their centroid, the middle S, and a ring of dummy
# units surrounds the inner 5 x 7.
#   I Ci2 (20)  S Cs2 (3)  d Cd2 (1)  U load to vdd (2)  D load to vss (2)
#   C Cc (2)  R Cr (1)  . dummy, both plates on vss
set array_map {
    {. . . . . . .}
    {. U I I I R .}
    {. D I I I C .}
    {. I I I I . .}
    {. . S S S d .}
    {. . I I I I .}
    {. D I I I C .}
    {. U I I I . .}
    {. . . . . . .}
}
set plates {
    I {5.72 sum out} S {5.72 top plate} d {5.42 top dac_plate} U {5.72 out vdd}
    D {5.72 out vss} C {5.72 cmc out} R {5.72 refresh_cmc refresh_out} . {5.72 vss vss}
}
set unit_pitch 8.5
set array_inner 23.5

# tracks above each array row, bottom row first, with vss between the nets
# of a capacitor's two plates
set array_tracks {
    {vss}
    {vdd {outp outn} vss {sump sumn}}
    {cmc {outp outn} vss {sump sumn}}
    {{outp outn} vss {sump sumn}}
    {{top_p top_n} vss {sample_plate_p sample_plate_n} {dac_plate_p dac_plate_n}}
    {{outp outn} vss {sump sumn}}
    {cmc {outp outn} vss {sump sumn}}
    {vdd {outp outn} vss {sump sumn} {refresh_out_p refresh_out_n} {refresh_cmc_p refresh_cmc_n}}
    {vss}
}

# Switch rows above the array, bottom up. centre is the device on the
# centre line {type w l left gate right}, and a half's devices are
# {distance type w l outer gate inner}. Every dummy stands beside its
# partner, with its node on the side that faces it.
set switch_rows {
    {
        name s1
        gate {vss vdd phi1d phi1db phi2d}
        column {vss vdd {y1p y1n} {sample_plate_p sample_plate_n}}
        centre {nmos 0.5 0.13 sample_plate_p phi2d sample_plate_n}
        half {
            {6 pmos 0.43 0.25 vdd vdd plate}
            {10.5 nmos 0.5 0.13 y1 phi1d plate}
            {15 pmos 0.43 0.25 vdd vdd plate}
            {19.5 pmos 0.6 0.25 y1 phi1db plate}
            {24 nmos 0.69 0.13 vss vss plate}
        }
    }
    {
        name s2
        gate {vss vdd phi1d phi1db phi2db {dacp_vdd_b dacn_vdd_b} {dacp_vss dacn_vss}}
        column {vss vdd vcm {sample_plate_p sample_plate_n} {dac_plate_p dac_plate_n}}
        centre {pmos 0.6 0.25 sample_plate_p phi2db sample_plate_n}
        half {
            {6 nmos 0.69 0.13 vss vss plate}
            {10.5 nmos 0.3 0.13 vcm phi1d dac_plate}
            {15 pmos 0.26 0.25 vdd vdd dac_plate}
            {19.5 pmos 0.3 0.25 vcm phi1db dac_plate}
            {24 nmos 0.35 0.13 vss vss dac_plate}
            {28.5 pmos 0.15 0.25 vdd dac_vdd_b dac_plate}
            {33 nmos 0.17 0.13 vss vss dac_plate}
            {37.5 nmos 0.15 0.13 vss dac_vss dac_plate}
            {42 pmos 0.15 0.25 vdd vdd dac_plate}
        }
    }
    {
        name s3
        gate {vss vdd phi1 phi2 phi2b rst}
        column {vcmi {top_p top_n} vss {sump sumn} vdd}
        centre {nmos 0.5 0.13 sump rst sumn}
        half {
            {6 pmos 0.43 0.25 vdd vdd sum}
            {10.5 nmos 0.3 0.13 vcmi phi1 top}
            {15 pmos 0.26 0.25 vdd vdd top}
            {19.5 pmos 0.43 0.25 vdd vdd top}
            {24 nmos 0.5 0.13 sum phi2 top}
            {28.5 pmos 0.43 0.25 vdd vdd sum}
            {33 nmos 0.69 0.13 vss vss top}
            {37.5 pmos 0.6 0.25 sum phi2b top}
            {42 nmos 0.69 0.13 vss vss sum}
        }
    }
    {
        name s4
        gate {vss vdd rst rstb}
        column {vss vdd vcmi {sump sumn}}
        centre {pmos 0.5 0.25 sump rstb sumn}
        half {
            {6 nmos 0.58 0.13 vss vss sum}
            {10.5 nmos 0.3 0.13 vcmi rst sum}
            {15 pmos 0.26 0.25 vdd vdd sum}
        }
    }
    {
        name s5
        gate {rst rstb}
        column {vss vdd vcm {outp outn}}
        centre {nmos 0.5 0.13 outp rst outn}
        half {
            {6 nmos 0.3 0.13 vcm rst out}
            {10.5 pmos 0.5 0.25 vcm rstb out}
        }
    }
    {
        name s6
        gate {rstb}
        column {vdd {outp outn}}
        centre {pmos 1 0.25 outp rstb outn}
        half {}
    }
    {
        name s7
        gate {rst phi1 phi1b phi2 phi2b}
        column {vss vdd vcm vbn cmc {outp outn} {refresh_out_p refresh_out_n} {refresh_cmc_p refresh_cmc_n}}
        centre {nmos 0.3 0.13 cmc rst vbn}
        half {
            {6 nmos 0.3 0.13 vcm phi1 refresh_out}
            {10.5 pmos 0.3 0.25 vcm phi1b refresh_out}
            {15 nmos 0.3 0.13 out phi2 refresh_out}
            {19.5 pmos 0.3 0.25 out phi2b refresh_out}
            {24 nmos 0.3 0.13 vbn phi1 refresh_cmc}
            {28.5 nmos 0.3 0.13 cmc phi2 refresh_cmc}
        }
    }
}

# Metal4 spines by distance from the centre line, mirrored, and cmc on the
# centre line itself. A quiet net stands between any two of plate, top, sum
# and out, whose coupling would add to Cs2 or Ci2.
set spine_distances {
    phi1 1 phi1d 2 phi1db 3 phi2 4 phi2b 5 rst 6 rstb 7
    vcm 8 refresh_cmc 9 refresh_out 10 dac_plate 11 plate 12
    vdd 13 top 14 vcmi 15 sum 16 vss 17 out 18
}
set spines {cmc 0.0}
foreach side {-1 1} map [list $left_map $right_map] {
    foreach {net distance} $spine_distances {
        lappend spines [rename $map $net] [expr {$side * $distance}]
    }
}

# A centre device's diffusions jog this far out to their own halves before
# they rise, which keeps the two halves' tracks apart on the centre line.
set centre_jog 1.8

set ports {y1p y1n sump sumn outp outn cmc vbn vcm vcmi phi1 phi1b phi1d phi1db
    phi2 phi2b phi2d phi2db dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd vss}

# The default 3 um tab of place_unit leaves a 1.1 um neck (TM1.a) on a unit
# this small, so the tab rises 1 um from the centre and the bottom plate is
# taken near the unit's other edge.
proc place_small_unit {w x y side} {
    set plate [dict get [capacitor $w] plate]
    return [place_unit $w $x $y $side 1.0 [expr {$plate - 0.5}]]
}

start_cell sc2

# capacitor arrays, each unit's top plate towards the centre line
set y 0.0
set row_count [llength $array_map]
for {set j 0} {$j < $row_count} {incr j} {
    set letters [lindex $array_map [expr {$row_count - 1 - $j}]]
    set column_count [llength $letters]
    foreach side {-1 1} map [list $left_map $right_map] {
        for {set c 0} {$c < $column_count} {incr c} {
            lassign [dict get $plates [lindex $letters $c]] w top_plate bottom_plate
            set x [expr {$side * ($array_inner + ($column_count - 1 - $c) * $unit_pitch)}]
            set unit [place_small_unit $w $x [expr {$y + 3.46}] [expr {-$side}]]
            add_terminal a$j [rename $map $bottom_plate] {*}[dict get $unit bottom] plate
            add_terminal a$j [rename $map $top_plate] {*}[dict get $unit top] plate
        }
    }
    set last [add_channel a$j [lindex $array_tracks $j] [expr {$y + 6.92 + 1.86 + 1.5}]]
    set y [expr {$last + 1.0}]
}

# switch rows
foreach row $switch_rows {
    set name [dict get $row name]
    set last [add_channel $name/gate [dict get $row gate] [expr {$last + 1.0}]]
    set bottom [expr {$last + 1.5}]

    set units [mirror_units [dict get $row half] $left_map $right_map]
    lassign [dict get $row centre] type w l left gate right
    set height [unit_height [list 0 $type $w $l]]
    foreach unit $units {
        set height [expr {max($height, [unit_height $unit])}]
        place_unit_in_row $unit $bottom $name/gate $name/column
    }

    # centre device, its ring tapped on both corners
    set placed [place_device $type $w $l 1 0.0 $bottom]
    lassign [dict get $placed columns] left_x right_x
    set column_y [dict get $placed column_y]
    rect metal2 [expr {-$centre_jog - 0.1}] [expr {$column_y - 0.1}] [expr {$left_x + 0.1}] [expr {$column_y + 0.1}]
    rect metal2 [expr {$right_x - 0.1}] [expr {$column_y - 0.1}] [expr {$centre_jog + 0.1}] [expr {$column_y + 0.1}]
    add_terminal $name/column $left -$centre_jog $column_y column
    add_terminal $name/column $right $centre_jog $column_y column
    add_terminal $name/gate $gate [dict get $placed gate_x] [dict get $placed gate_y] gate
    foreach corner {ring_left ring_right} {
        add_terminal $name/column [bulk_net $type] [dict get $placed $corner] [dict get $placed ring_y] ring
    }

    set last [add_channel $name/column [dict get $row column] [expr {$bottom + $height + 1.5}]]
}

draw_stubs
set pieces [draw_tracks $spines]

set half_nets {y1 plate dac_plate top sum out refresh_out refresh_cmc}
check_halves $pieces $spines [lmap net $half_nets {rename $left_map $net}] \
    [lmap net $half_nets {rename $right_map $net}]
label_ports $ports $pieces $spines
finish_cell
quit -noprompt
