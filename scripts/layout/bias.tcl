# bias layout
source [file join [file dirname [info script]] tracks.tcl]

# Rows from the bottom. A unit is {x type w l nf drain gate source ?well?}
# with x the centre of the device, w the finger width and the diffusion
# columns alternating drain, source, drain from the left. A trailing well
# net puts a PMOS ring, and so its n-well, on that net instead of vdd.
# The input diode and the vbp sink are a cross of half devices (ibias, psink
# over psink, ibias). The level device's well sits on vbnc, so it keeps
# 2.5 um from the vdd well beside it (NW.b1 asks for 1.8 um between wells
# on different nets).
set rows {
    {
        name r1
        gate {ibias}
        column {vss ibias psink vbpc}
        units {
            {6.35 nmos 2 5 2 ibias ibias vss}
            {20.55 nmos 2 5 2 psink ibias vss}
            {34.75 nmos 2 5 2 vbpc ibias vss}
        }
    }
    {
        name r2
        gate {vss ibias vbnc vbpc}
        column {vss vdd ibias psink vbp vbpc vbnc}
        units {
            {6.35 nmos 2 5 2 psink ibias vss}
            {20.55 nmos 2 5 2 ibias ibias vss}
            {31.06 nmos 2 2 1 vbp vbnc psink}
            {37.88 pmos 0.5 2 1 vbpc vbpc vdd}
            {43.7 pmos 0.5 2 1 vbnc vbpc vdd}
            {50.52 pmos 1 2 1 vss vss vbnc vbnc}
        }
    }
    {
        name r3
        gate {vbp vbpc}
        column {vdd vbp nsource vbn}
        units {
            {13.73 pmos 6 6 4 vbp vbp vdd}
            {36.31 pmos 6 6 2 nsource vbp vdd}
            {47.51 pmos 2 1 2 vbn vbpc nsource}
        }
    }
    {
        name r4
        gate {vbn vbnc}
        column {vss vbn ndiode}
        units {
            {38.96 nmos 8 10 1 ndiode vbn vss}
            {48.78 nmos 1 2 1 vbn vbnc ndiode}
        }
        decap {15.6 vbn vss}
    }
}

set spines {ibias 55 psink 56 vbpc 57 vbp 58 vbnc 59 vbn 60 vdd 61 vss 62}
set ports {ibias vbn vbnc vbp vbpc vdd vss}

start_cell bias

set last -1.0
foreach row $rows {
    set name [dict get $row name]
    set last [add_channel $name/gate [dict get $row gate] [expr {$last + 1.0}]]
    set bottom [expr {$last + 1.5}]
    set height 0.0

    foreach unit [dict get $row units] {
        lassign $unit x type w l nf drain gate source well
        if {$well eq ""} {
            set well [bulk_net $type]
        }
        set placed [place_device $type $w $l $nf $x $bottom]
        set height [expr {max($height, [dict get $placed height])}]
        set column 0
        foreach column_x [dict get $placed columns] {
            set net [expr {$column % 2 == 0 ? $drain : $source}]
            add_terminal $name/column $net $column_x [dict get $placed column_y] column
            incr column
        }
        add_terminal $name/gate $gate [dict get $placed gate_x] [dict get $placed gate_y] gate
        add_terminal $name/column $well [dict get $placed ring_left] [dict get $placed ring_y] ring
    }

    # the 30 um vbn decoupling unit, its top plate on the right
    if {[dict exists $row decap]} {
        lassign [dict get $row decap] x top_net bottom_net
        set placed [place_unit 30 $x [expr {$bottom + 15.6}] 1]
        add_terminal $name/column $bottom_net {*}[dict get $placed bottom] plate
        add_terminal $name/column $top_net {*}[dict get $placed top] plate
        set height [expr {max($height, 31.2 + 1.86)}]
    }

    set last [add_channel $name/column [dict get $row column] [expr {$bottom + $height + 1.5}]]
}

draw_stubs
set pieces [draw_tracks $spines]
label_ports $ports $pieces $spines
finish_cell
quit -noprompt
