# reference layout
source [file join [file dirname [info script]] tracks.tcl]

# Divider segments in a row, left to right, as {top bottom} nets. The ten
# segments sit at -4.5 to 4.5 pitches from the middle of the row, placed so
# that the segments below each output add up to a centroid at the middle, or
# half a pitch from it (vcmi 0, vcm and vlift 0.5), and a linear gradient
# moves the taps together. A dummy segment with both ends on vss closes each
# end of the row.
set segments {
    {vss vss}
    {vdd tap1}
    {tap7 tap6}
    {tap2 tap1}
    {vcmi tap6}
    {vcmi vcm}
    {vss vlift}
    {tap4 vcm}
    {tap4 tap3}
    {tap2 tap3}
    {tap7 vlift}
    {vss vss}
}
set segment_pitch 3.0

# Decoupling rows bottom up, each unit {top bottom}
set decap_rows {
    {{vcm vss} {vcm vss} {vcm vss} {vcm vss} {vcm vss}}
    {{vcm vdd} {vcm vdd} {vcm vdd} {vcm vdd} {vcm vdd}}
    {{vcmi vdd} {vcmi vdd} {vcmi vdd} {vcmi vdd} {vcmi vdd}}
    {{vcmi vdd} {vcmi vss} {vcmi vss} {vcmi vss} {vcmi vss}}
    {{vcmi vss} {vcmi vss} {vcmi vss} {vcmi vss} {vcmi vss}}
}
set decap_tracks {
    {vss vcm}
    {vdd vcm}
    {vdd vcmi}
    {vss vdd vcmi}
    {vss vcmi}
}
set decap_pitch 33.0

# channels below and above the divider; nets of one entry share a track
set low_tracks {vss {tap1 tap3} {tap6 vlift} vcm}
set high_tracks {vss vdd vcmi tap7 tap2 tap4}

set spines {vss 172 vdd 173 vcm 174 vcmi 175}
set ports {vcm vcmi vlift vdd vss}

# rhigh segment with its guard ring. 'bar 0' keeps the single contacts that
# CntB.h1 allows on a 0.5 um head.
proc segment {w l} {
    global generated top
    set key [list rhigh $w $l]
    if {[dict exists $generated $key]} {
        return [dict get $generated $key]
    }
    set cell [magic::gencell_makecell sg13g2::rhigh w $w l $l bar 0 guard 1]
    load $cell
    select top cell
    set bbox [box values]
    lassign [label_position R1] high_x high_y
    lassign [label_position R2] low_x low_y
    select top cell
    erase labels
    load $top
    set info [dict create cell $cell bbox $bbox high $high_y low $low_y]
    dict set generated $key $info
    return $info
}

start_cell reference

# divider
set info [segment 0.5 31]
lassign [dict get $info bbox] left bottom right high
set last [add_channel low $low_tracks 0.5]
set centre_y [expr {$last + 1.5 - $bottom}]
set count [llength $segments]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $segments $i] top_net bottom_net
    set x [expr {$segment_pitch * $i}]
    box 0 0 0 0
    getcell [dict get $info cell] child 0 0 parent ${x}um ${centre_y}um
    add_terminal high $top_net $x [expr {$centre_y + [dict get $info high]}] column
    add_terminal low $bottom_net $x [expr {$centre_y + [dict get $info low]}] column

    # The ring's metal1 is narrower than a via1, so its corner gets a pad,
    # flush with the ring's inner edges to leave no notch.
    set ring_x [expr {$x + $left + 0.305}]
    set ring_y [expr {$centre_y + $high - 0.305}]
    rect metal1 [expr {$x + $left + 0.07}] [expr {$centre_y + $high - 0.54}] \
        [expr {$x + $left + 0.54}] [expr {$centre_y + $high - 0.07}]
    add_terminal high vss $ring_x $ring_y ring
}
set last [add_channel high $high_tracks [expr {$centre_y + $high + 1.5}]]

# decoupling
set y [expr {$last + 1.5}]
set row_index 0
foreach row $decap_rows tracks $decap_tracks {
    set column 0
    foreach unit $row {
        lassign $unit top_net bottom_net
        set placed [place_unit 30 [expr {15.6 + $column * $decap_pitch}] [expr {$y + 15.6}] 1]
        add_terminal c$row_index $bottom_net {*}[dict get $placed bottom] plate
        add_terminal c$row_index $top_net {*}[dict get $placed top] plate
        incr column
    }
    set last [add_channel c$row_index $tracks [expr {$y + 31.2 + 1.86 + 1.5}]]
    set y [expr {$last + 1.5}]
    incr row_index
}

draw_stubs
set pieces [draw_tracks $spines]
label_ports $ports $pieces $spines
finish_cell
quit -noprompt
