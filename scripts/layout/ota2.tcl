# ota2 layout
source [file join [file dirname [info script]] tracks.tcl]

# The positive output's half (outp, foldp, sinkp, topp) lies left of the
# centre line x = 0 and the negative half is its mirror image. Units of a
# half are {distance type w l outer gate inner}.
set left_map {out outp fold foldp sink sinkp top topp}
set right_map {out outn fold foldn sink sinkn top topn}

# folding sinks
set sink_half {
    {7.5 nmos 8 10 vss cmc sink}
}

# sink cascode, fold cascode, and the PMOS output dummy beside its drain
set cascode_half {
    {4 nmos 1 2 fold vbnc sink}
    {10 nmos 4 2 out vbnc fold}
    {16 pmos 0.15 0.21 vdd vdd out}
}

# Tail sense mirror, 1:4, with its input on the centre line. Each PMOS
# dummy stands beside the mirror output whose off current it returns.
set mirror_half {
    {4.5 nmos 0.15 0.13 tail leak vss}
    {10 pmos 0.15 0.14 vdd vdd tail}
    {14.5 pmos 0.15 0.14 tail vdd vdd}
    {20 nmos 0.15 0.13 vss leak tail}
}

# PMOS cascode and the NMOS output dummy beside its drain
set top_cascode_half {
    {4 pmos 2 1 out vbpc top}
    {9.5 nmos 0.15 0.13 vss vss out}
}

# tail halves (6 um fingers like every vbp device) and top sources
set source_half {
    {5 pmos 6 6 vdd vbp tail}
    {15 pmos 6 6 vdd vbp top}
}

# Input pair and tail sense device in quarter devices. The rows read
# inp inn sense sense inn inp and inn inp sense sense inp inn, so both
# inputs have their centroid on the centre line with the sense device
# between them. The pair's drains and gates therefore reach both halves.
set pair_top_half {
    {2.5 pmos 2.5 1 leak vdd tail}
    {7.5 pmos 2.5 1 foldp inn tail}
    {12.5 pmos 2.5 1 foldn inp tail}
}
set pair_bottom_half {
    {2.5 pmos 2.5 1 leak vdd tail}
    {7.5 pmos 2.5 1 foldn inp tail}
    {12.5 pmos 2.5 1 foldp inn tail}
}

# The fold and input tracks of the two pair rows swap order, so each net
# of a pair has the same neighbours over the two rows.
set rows [list \
    [dict create name sink \
        gate {cmc vbn} \
        column {vss {sinkp sinkn}} \
        units [mirror_units $sink_half $left_map $right_map]] \
    [dict create name cascode \
        gate {vbnc vdd} \
        column {vss vdd {sinkp sinkn} {foldp foldn} {outp outn}} \
        units [mirror_units $cascode_half $left_map $right_map]] \
    [dict create name mirror \
        gate {leak vdd} \
        column {vss vdd leak tail} \
        units [concat {{0 nmos 0.15 0.13 leak leak vss}} [mirror_units $mirror_half {} {}]]] \
    [dict create name top_cascode \
        gate {vbpc vss} \
        column {vss vdd {topp topn} {outp outn}} \
        units [mirror_units $top_cascode_half $left_map $right_map]] \
    [dict create name source \
        gate {vbp} \
        column {vdd tail {topp topn}} \
        units [mirror_units $source_half $left_map $right_map]] \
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
    sinkp -2.5 sinkn 2.5
    foldp -6.0 foldn 6.0
    topp -7.0 topn 7.0
    outp -12.0 outn 12.0
    inp -17.0 inn 17.0
    vss -23.0 vss 23.0
    vdd -24.0 vdd 24.0
}

# vbn is a port that no device uses, so it only gets a short track
set reaches [dict create [list sink/gate vbn] {-1.0 1.0}]

set ports {inp inn outp outn cmc vbn vbnc vbp vbpc vdd vss}

start_cell ota2
place_rows_at $rows 0.0
draw_stubs
set pieces [draw_tracks $spines $reaches]
check_halves $pieces $spines {outp sinkp topp} {outn sinkn topn}
label_ports $ports $pieces $spines
finish_cell
quit -noprompt
