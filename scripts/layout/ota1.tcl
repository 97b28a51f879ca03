# ota1 layout
source [file join [file dirname [info script]] tracks.tcl]

# The positive output's half (outp, foldp, topp) lies left of the centre
# line x = 0 and the negative half is its mirror image. Units of a half are
# {distance type w l outer gate inner}.
set left_map {out outp fold foldp top topp sink sinkp}
set right_map {out outn fold foldn top topn sink sinkn}

# Multi-finger units {x type w l nf even gate odd}, even and odd being the
# nets of the even and odd diffusion columns counted from the left
proc place_fingers {unit bottom gate_channel column_channel} {
    lassign $unit x type w l nf even gate odd
    set placed [place_device $type $w $l $nf $x $bottom]
    set column_y [dict get $placed column_y]
    set column 0
    foreach column_x [dict get $placed columns] {
        add_terminal $column_channel [expr {$column % 2 == 0 ? $even : $odd}] $column_x $column_y column
        incr column
    }
    add_terminal $gate_channel $gate [dict get $placed gate_x] [dict get $placed gate_y] gate
    set ring_x [dict get $placed [expr {$x < 0 ? "ring_left" : "ring_right"}]]
    add_terminal $column_channel [bulk_net $type] $ring_x [dict get $placed ring_y] ring
}

# A row of multi-finger units from y, as place_rows_at does for single fingers
proc place_finger_row {row y} {
    set name [dict get $row name]
    set last [add_channel $name/gate [dict get $row gate] $y]
    set bottom [expr {$last + 1.5}]
    set height 0.0
    foreach unit [dict get $row units] {
        lassign $unit x type w l nf
        lassign [dict get [device $type $w $l $nf] bbox] left low right high
        set height [expr {max($height, $high - $low)}]
    }
    foreach unit [dict get $row units] {
        place_fingers $unit $bottom $name/gate $name/column
    }
    return [add_channel $name/column [dict get $row column] [expr {$bottom + $height + 1.5}]]
}

# Folding sinks, each as two halves of two 8 um fingers, crossed over two
# rows. The drain takes the middle column.
set sink_rows [list \
    [dict create name sink_a gate {cmc vbn} column {vss sinkp sinkn} \
        units {{-12.5 nmos 8 10 2 vss cmc sinkp} {12.5 nmos 8 10 2 vss cmc sinkn}}] \
    [dict create name sink_b gate {cmc} column {vss sinkn sinkp} \
        units {{-12.5 nmos 8 10 2 vss cmc sinkn} {12.5 nmos 8 10 2 vss cmc sinkp}}]]

# Sense mirror on the centre line with its output in the middle, then the
# sink and fold cascodes, and the PMOS output dummy beside the fold
# cascode's drain
set cascode_half {
    {4.5 nmos 0.15 0.13 leak leak vss}
    {9 nmos 0.15 0.13 leak leak vss}
    {15 nmos 4 2 fold vbnc sink}
    {21 nmos 16 2 out vbnc fold}
    {27.2 pmos 0.15 0.5 vdd vdd out}
}

# PMOS cascode and the NMOS output dummy beside its drain. The mirror
# dummy stands on the centre line right above the mirror output.
set top_cascode_half {
    {21 pmos 8 1 out vbpc top}
    {26.5 nmos 0.15 0.13 vss vss out}
}

# Top sources and tail halves, four 6 um fingers each like every vbp device
set source_rows [list \
    [dict create name source gate {vbp} column {vdd {topp topn}} \
        units {{-15 pmos 6 6 4 vdd vbp topp} {15 pmos 6 6 4 vdd vbp topn}}] \
    [dict create name tail gate {vbp} column {vdd tail} \
        units {{-15 pmos 6 6 4 vdd vbp tail} {15 pmos 6 6 4 vdd vbp tail}}]]

# Input pair and tail sense device in quarter devices. The rows read
# inp inn sense sense inn inp and inn inp sense sense inp inn, so both
# inputs have their centroid on the centre line with the sense device
# between them. The pair's drains and gates therefore reach both halves.
set pair_bottom_half {
    {3 pmos 20 2 leak vdd leak}
    {9 pmos 20 2 foldp inn tail}
    {15 pmos 20 2 foldn inp tail}
}
set pair_top_half {
    {3 pmos 20 2 leak vdd leak}
    {9 pmos 20 2 foldn inp tail}
    {15 pmos 20 2 foldp inn tail}
}

# The fold and input tracks of the two pair rows swap order, so each net
# of a pair has the same neighbours over the two rows.
set rows [list \
    [dict create name cascode \
        gate {leak vbnc vdd} \
        column {vss vdd leak tail {sinkp sinkn} {foldp foldn} {outp outn}} \
        units [concat {{0 nmos 0.15 0.13 tail leak vss}} \
            [mirror_units $cascode_half $left_map $right_map]]] \
    [dict create name top_cascode \
        gate {vbpc vss vdd} \
        column {vss vdd tail {topp topn} {outp outn}} \
        units [concat {{0 pmos 0.15 0.14 tail vdd vdd}} \
            [mirror_units $top_cascode_half $left_map $right_map]]]]
set pair_rows [list \
    [dict create name pair_bottom \
        gate {vdd inp inn} \
        column {vdd leak tail foldp foldn} \
        units [mirror_units $pair_bottom_half {} {}]] \
    [dict create name pair_top \
        gate {vdd inn inp} \
        column {vdd leak tail foldn foldp} \
        units [mirror_units $pair_top_half {} {}]]]

# metal4 spines, {net x}
set spines {
    tail 0.0 leak -1.0 leak 1.0
    inp -6.0 inn 6.0
    sinkp -13.0 sinkn 13.0
    foldp -18.0 foldn 18.0
    topp -19.5 topn 19.5
    outp -24.0 outn 24.0
    cmc -29.0 cmc 29.0 vbp -29.0 vbp 29.0
    vss -30.5 vss 30.5
    vdd -31.5 vdd 31.5
}

# vbn is a port that no device uses, so it only gets a short track
set reaches [dict create [list sink_a/gate vbn] {-1.0 1.0}]

set ports {inp inn outp outn cmc vbn vbnc vbp vbpc vdd vss}

start_cell ota1
set y 0.0
foreach row $sink_rows {
    set y [expr {[place_finger_row $row $y] + 1.0}]
}
set y [expr {[place_rows_at $rows $y] + 1.0}]
foreach row $source_rows {
    set y [expr {[place_finger_row $row $y] + 1.0}]
}
place_rows_at $pair_rows $y
draw_stubs
set pieces [draw_tracks $spines $reaches]
check_halves $pieces $spines {outp topp} {outn topn}
label_ports $ports $pieces $spines
finish_cell
quit -noprompt
