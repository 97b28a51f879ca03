# sc1 layout, and sc1_bare without the leakage dummies and the leakage twin
source [file join [file dirname [info script]] tracks.tcl]
if {![info exists bare]} {set bare 0}

# The positive half lies left of the centre line x = 0 and the negative half
# is its mirror image. The tables below describe one half in generic nets,
# which each half renames to its own. A generic twin_* net other than
# twin_bias takes the half's suffix.
set halves {
    p {
        side -1
        nets {in inp plate platep top topp sum sump out outp
            refresh_out refresh_out_p refresh_cmc refresh_cmc_p
            dac_vdd_b dacp_vdd_b dac_vss dacp_vss}
    }
    n {
        side 1
        nets {in inn plate platen top topn sum sumn out outn
            refresh_out refresh_out_n refresh_cmc refresh_cmc_n
            dac_vdd_b dacn_vdd_b dac_vss dacn_vss}
    }
}

# Capacitor array of the positive half, top row first, with the centre line
# on the right. Ci1 and Cs1 share their centroid, the middle unit of the fifth
# row, and a ring of dummy units surrounds the inner 5 x 7.
#   I Ci1 (20)  S Cs1 (3)  U load to vdd (3)  D load to vss (3)
#   C Cc (1)  R Cr (1)  . dummy, both plates on vss
set array_map {
    {. . . . . . .}
    {. U I I I R .}
    {. D I I I . .}
    {. U I I I C .}
    {. I S S S I .}
    {. D I I I . .}
    {. U I I I . .}
    {. D I I I . .}
    {. . . . . . .}
}
set plates {
    I {18.2 sum out} S {18.2 top plate} U {18.2 out vdd} D {18.2 out vss}
    C {18.2 cmc out} R {12.86 refresh_cmc refresh_out} . {18.2 vss vss}
}
set unit_pitch 21.0
set array_inner 32.0
set cap_slot 19.4

# metal3 tracks of the channel above each array row, bottom row first
set array_tracks {
    {vss}
    {vss out sum}
    {vss vdd out sum}
    {vss out sum}
    {vss out sum top plate}
    {vss vdd out sum cmc}
    {vss out sum}
    {vss vdd out sum refresh_out refresh_cmc}
    {vss}
}

# Switch rows above the array, bottom row first, each with its gate tracks
# below it and its diffusion tracks above it. A device of a half is
# {slot type w l outer gate inner}, where outer and inner are the nets of
# the diffusions away from and towards the centre line. A trailing "dummy"
# marks a leakage dummy and "twin" a device of the leakage twin, and
# sc1_bare leaves both out. Slot 1 is beside the centre device, and slots
# from 5 on are outside the spines. A centre device {type w l left gate
# right} straddles the centre line with the positive half's net on its left.
# A diffusion net that the row's column channel lacks rises to the lift
# channel instead, and a row marked twin is drawn in sc1 alone.
set slot_pitch 4.5
set switch_rows {
    {
        gate {vss vdd dac_vss dac_vdd_b phi1d phi1db phi1b phi1 phi2 phi2b rst rstb phi2d phi2db}
        column {vss vdd plate in vcm refresh_out out refresh_cmc vbn cmc}
        lift t1/gate
        centre {nmos 0.3 0.13 cmc rst vbn}
        devices {
            {5 nmos 0.3 0.13 refresh_cmc phi2 cmc}
            {6 nmos 0.3 0.13 refresh_cmc phi1 vbn}
            {7 pmos 0.5 0.25 refresh_out phi2b out}
            {8 nmos 0.5 0.13 refresh_out phi2 out}
            {9 pmos 0.5 0.25 refresh_out phi1b vcm}
            {10 nmos 0.5 0.13 refresh_out phi1 vcm}
            {11 nmos 0.5 0.13 out rst vcm}
            {12 pmos 1 0.25 out rstb vcm}

            {27 nmos 0.15 0.13 twin_up_copy phi2db plate twin}
            {28 nmos 0.15 0.13 twin_down_copy vdd plate twin}
            {29 nmos 0.15 0.13 twin_down vss vss twin}
            {30 nmos 0.15 0.13 plate dac_vss vss}
            {31 pmos 0.3 0.25 twin_up vdd vdd twin}
            {32 pmos 0.3 0.25 plate dac_vdd_b vdd}
            {33 pmos 1 0.25 twin_up vdd twin_up twin}
            {34 pmos 2 0.25 plate phi1db in}
            {35 nmos 1.5 0.13 plate phi1d in}
            {36 nmos 0.75 0.13 twin_down vss twin_down twin}
            {37 pmos 0.15 0.25 twin_ref phi1d in twin}
            {38 nmos 0.15 0.13 twin_ref phi1db in twin}
            {39 nmos 0.15 0.13 twin_up_out rst in twin}
            {40 nmos 0.15 0.13 twin_up_copy phi2d in twin}
        }
    }
    {
        gate {vss vdd phi1 phi2 phi2b rst}
        column {vss vdd vcmi top sum}
        centre {nmos 2 0.13 sum rst sum}
        devices {
            {1 pmos 0.86 0.25 sum vdd sum dummy}

            {5 nmos 0.5 0.13 sum rst vcmi}
            {6 pmos 0.21 0.25 sum vdd sum dummy}
            {7 nmos 1.16 0.13 sum vss sum dummy}
            {8 nmos 1.16 0.13 top vss top dummy}
            {9 pmos 2 0.25 top phi2b sum}
            {10 pmos 0.65 0.25 sum vdd sum dummy}
            {11 nmos 1.5 0.13 top phi2 sum}
            {12 pmos 0.65 0.25 top vdd top dummy}
            {13 nmos 1 0.13 top phi1 vcmi}
            {14 pmos 0.43 0.25 top vdd top dummy}
        }
    }
    {
        gate {vss rstb}
        column {vss vdd sum}
        centre {pmos 2 0.25 sum rstb sum}
        devices {
            {1 nmos 1.16 0.13 sum vss sum dummy}
        }
    }
    {
        gate {vss rst}
        column {vss out}
        centre {nmos 2 0.13 out rst out}
        devices {}
    }
    {
        gate {vss rstb}
        column {vdd out}
        centre {pmos 4 0.25 out rstb out}
        devices {}
    }
    {
        gate {vss vbn}
        column {vss twin_bias}
        centre {nmos 0.32 10 twin_bias vbn vss}
        devices {}
        twin 1
    }
    {
        gate {twin_bias}
        column {vdd twin_bias}
        centre {pmos 1 10 twin_bias twin_bias vdd}
        devices {}
        twin 1
    }
}

# Leakage twin of each half, in rows of its own above the outer end of row
# s1 and beside the central rows. Its devices with a clock on the gate or a
# diffusion on the plate or the input sit in s1 (slots 27 to 40), so no
# clock enters these rows. t1 holds the two followers' OTAs, t2 their output
# and copy stacks, whose gates drop into the channel above t1, and t3 the
# three 0.5 pF units, {slot cap w top bottom}. The down follower sits towards
# the centre line and the up follower outside it. Each matched pair and each
# stack pair stands side by side in the same orientation, and each input
# device's drain faces the load it feeds. A channel entry that is a list puts
# its nets end to end on one track, and an empty entry leaves a track free.
#
# The OTA outputs, the gate nodes, set the followers' second pole, so their
# wiring is short and has no track beside it. A trailing "slim" gives a
# device a short gate contact without the generator's via strip, which
# takes 1 fF off each 4 um stack, and a device whose outer diffusion is a
# gate node has its ring tapped on the inner corner.
set slim_gate {gate_to_polycont 0.14 conn_gates 0 polycov 10 viagate 0}
set gate_nodes {twin_down_gate twin_up_gate}
set twin_rows {
    {
        name t1
        gate {vss twin_down_copy twin_up_copy vdd twin_up_out twin_up twin_down twin_ref
            {} {vbn twin_down_mirror twin_up_mirror twin_bias}}
        column {{twin_down_mirror twin_up_mirror} vss vdd {twin_down_tail twin_up_tail}
            {} {twin_down_gate twin_up_gate}}
        devices {
            {19.5 nmos 0.32 10 twin_down_tail vbn vss}
            {22 nmos 1 2 twin_down_gate twin_ref twin_down_tail}
            {23.5 nmos 1 2 twin_down_mirror twin_down twin_down_tail}
            {24.75 pmos 0.15 0.18 vdd twin_down_mirror twin_down_mirror}
            {25.75 pmos 0.15 0.18 vdd twin_down_mirror twin_down_gate}
            {28.5 nmos 0.15 0.13 twin_up_gate twin_up_mirror vss}
            {29.5 nmos 0.15 0.13 twin_up_mirror twin_up_mirror vss}
            {31.25 pmos 1 2 twin_up_tail twin_up twin_up_mirror}
            {32.75 pmos 1 2 twin_up_tail twin_ref twin_up_gate}
            {35 pmos 1 10 vdd twin_bias twin_up_tail}
        }
    }
    {
        name t2
        column {vss vdd vlift {twin_down_out_mid twin_up_out_mid}
            {twin_down_copy_mid twin_up_copy_mid} {twin_down_out twin_up_out}
            {twin_down_copy twin_up_copy} {twin_down twin_up}}
        devices {
            {19 nmos 0.15 0.13 twin_down_out vdd twin_down}
            {21 pmos 0.15 4 twin_down_out_mid twin_down_gate twin_down_out slim}
            {22.75 pmos 0.15 4 vdd twin_down_gate twin_down_out_mid slim}
            {24.5 pmos 0.15 4 twin_down_copy_mid twin_down_gate twin_down_copy slim}
            {26.25 pmos 0.15 4 vdd twin_down_gate twin_down_copy_mid slim}
            {29 nmos 0.15 0.13 twin_up_out vdd twin_up}
            {30 nmos 0.15 0.13 twin_up_out_mid twin_up_gate twin_up_out}
            {31 nmos 0.15 0.13 vlift twin_up_gate twin_up_out_mid}
            {32 nmos 0.15 0.13 twin_up_copy_mid twin_up_gate twin_up_copy}
            {33 nmos 0.15 0.13 vlift twin_up_gate twin_up_copy_mid}
        }
    }
    {
        name t3
        column {vss {twin_down twin_ref twin_up}}
        devices {
            {21.5 cap 18.2 twin_down vss}
            {26.25 cap 18.2 twin_ref vss}
            {31 cap 18.2 twin_up vss}
        }
    }
}

# metal4 spines of each half, by distance from the centre line. cmc has one
# spine on the centre line itself.
set spines {
    cmc 0 twin_bias 3 vbn 6 rstb 8 rst 9 phi2b 10 phi2 11 phi1 12 vdd 13 plate 14 top 15
    refresh_cmc 16 refresh_out 17 vss 18 sum 19 out 20
}

# Spines of the leakage twin, which join its own channels and, for the nets
# named in landings, the track of that channel
set twin_spines {
    vss 80 vdd 81 vbn 83 twin_down 93 twin_ref 99 twin_down_mirror 111 twin_down_copy 122
    twin_up_out 134 twin_up_mirror 135 twin_up 136.5 twin_up_copy 147 twin_bias 187 vlift 190
}
set landings {
    s1/column {vss vdd vbn}
    top {twin_bias vlift}
}

# Shared nets whose tracks meet across the centre line
set crossings {
    a0 {vss}
    a5 {cmc}
    a8 {vss}
    s1/gate {phi1d phi1db phi1b phi1 phi2 phi2b phi2d phi2db}
    s1/column {vss vdd vcm vbn cmc}
    s2/column {vcmi}
    s6/gate {vbn}
    s6/column {twin_bias}
    s7/gate {twin_bias}
    s7/column {twin_bias}
    top {twin_bias vlift}
}

# A centre device's diffusions jog this far out to their own halves before
# they rise, which keeps the two halves' tracks apart on the centre line.
set centre_jog 1.8

set ports {inp inn platep platen sump sumn outp outn cmc vbn vcm vcmi vlift
    phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
    dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd vss}

if {$bare} {
    set twin_rows {}
    set twin_spines {}
    set landings {}
}

proc half_net {half net} {
    global halves
    set names [dict get $halves $half nets]
    if {[dict exists $names $net]} {
        return [dict get $names $net]
    }
    if {[string match twin_* $net] && $net ne "twin_bias"} {
        return ${net}_$half
    }
    return $net
}

proc slot_distance {slot} {
    global slot_pitch
    return [expr {1.5 + $slot * $slot_pitch}]
}

proc kept {unit} {
    global bare
    return [expr {!$bare || [lindex $unit end] ni {dummy twin}}]
}

proc unit_options {unit} {
    global slim_gate
    return [expr {"slim" in $unit ? $slim_gate : {}}]
}

# Terminals carry their half (p, n or both) after the kind, and their nets
# are generic. Each row's reach from the centre line for its vss and vdd
# tracks is kept in extents.
set extents [dict create]
proc channel_has {channel net} {
    global channels
    return [expr {[lsearch -exact [lindex [dict get $channels $channel] 0] $net] >= 0}]
}

# A device of a half in slot, bottom edge at bottom, with its terminals
proc place_switch {half unit bottom gate_channel column_channel lift} {
    global halves column_nets gate_nodes
    lassign $unit slot type w l outer gate inner
    set side [dict get $halves $half side]
    set placed [place_device $type $w $l 1 [expr {$side * [slot_distance $slot]}] $bottom [unit_options $unit]]
    lassign [dict get $placed columns] left_x right_x
    if {$side < 0} {
        lassign [list $left_x $right_x] outer_x inner_x
    } else {
        lassign [list $right_x $left_x] outer_x inner_x
    }
    if {($side < 0) == ($outer ni $gate_nodes)} {
        set ring_x [dict get $placed ring_left]
    } else {
        set ring_x [dict get $placed ring_right]
    }
    set column_y [dict get $placed column_y]
    foreach net [list $outer $inner] x [list $outer_x $inner_x] {
        set channel $column_channel
        if {$lift ne "" && [lsearch -exact [dict get $column_nets $column_channel] $net] < 0} {
            set channel $lift
        }
        add_terminal $channel $net $x $column_y column $half
    }
    add_terminal $gate_channel $gate [dict get $placed gate_x] [dict get $placed gate_y] gate $half
    add_terminal $column_channel [bulk_net $type] $ring_x [dict get $placed ring_y] ring $half
}

# Height and reach of a table of units, from the whole table, so that
# sc1_bare keeps every switch where sc1 has it
proc row_size {units} {
    global cap_slot
    set height 0.0
    set inner 1e9
    set outer 0.0
    foreach unit $units {
        lassign $unit slot type w l
        if {$type eq "cap"} {
            set half_width [expr {$cap_slot / 2.0}]
            set height [expr {max($height, $cap_slot + 1.0)}]
        } else {
            lassign [dict get [device $type $w $l 1 [unit_options $unit]] bbox] left low right high
            set half_width $right
            set height [expr {max($height, $high - $low)}]
        }
        set inner [expr {min($inner, [slot_distance $slot] - $half_width)}]
        set outer [expr {max($outer, [slot_distance $slot] + $half_width)}]
    }
    return [list $height $inner $outer]
}

start_cell [expr {$bare ? "sc1_bare" : "sc1"}]

# column nets of every row, for the lift
set column_nets [dict create]
set row_index 0
foreach row $switch_rows {
    incr row_index
    dict set column_nets s$row_index/column [concat {*}[dict get $row column]]
}

# capacitor arrays
set y 0.0
set row_count [llength $array_map]
for {set j 0} {$j < $row_count} {incr j} {
    set letters [lindex $array_map [expr {$row_count - 1 - $j}]]
    set column_count [llength $letters]
    dict for {half info} $halves {
        set side [dict get $info side]
        for {set c 0} {$c < $column_count} {incr c} {
            lassign [dict get $plates [lindex $letters $c]] w top_plate bottom_plate
            set x [expr {$side * ($array_inner + ($column_count - 1 - $c) * $unit_pitch)}]
            set unit [place_unit $w $x [expr {$y + $cap_slot / 2.0}] [expr {-$side}]]
            add_terminal a$j $bottom_plate {*}[dict get $unit bottom] plate $half
            add_terminal a$j $top_plate {*}[dict get $unit top] plate $half
        }
    }
    set last [add_channel a$j [lindex $array_tracks $j] [expr {$y + $cap_slot + 2.5}]]
    set y [expr {$last + 1.5}]
}
set array_edge [expr {$array_inner + ($column_count - 1) * $unit_pitch + $cap_slot / 2.0}]

# leakage twin rows, from the top of row s1's column channel
proc place_twin_rows {last} {
    global twin_rows halves extents cap_slot twin_extent
    set gate_channel ""
    set twin_extent {1e9 0.0}
    foreach row $twin_rows {
        set name [dict get $row name]
        # A row on the channel below it sits closer, which shortens the gate stubs.
        set bottom [expr {$last + 1.0}]
        if {[dict exists $row gate]} {
            set gate_channel $name/gate
            set last [add_channel $gate_channel [dict get $row gate] [expr {$last + 1.0}]]
            set bottom [expr {$last + 1.5}]
        }
        set units [dict get $row devices]
        lassign [row_size $units] height inner outer
        foreach channel [list $gate_channel $name/column] {
            if {[dict exists $extents $channel]} {
                lassign [dict get $extents $channel] other_inner other_outer
                dict set extents $channel [list [expr {min($inner, $other_inner)}] [expr {max($outer, $other_outer)}]]
            } else {
                dict set extents $channel [list $inner $outer]
            }
        }
        lassign $twin_extent twin_inner twin_outer
        set twin_extent [list [expr {min($inner, $twin_inner)}] [expr {max($outer, $twin_outer)}]]
        foreach unit $units {
            lassign $unit slot type
            dict for {half info} $halves {
                set side [dict get $info side]
                if {$type eq "cap"} {
                    lassign $unit slot type w top_plate bottom_plate
                    set x [expr {$side * [slot_distance $slot]}]
                    set placed [place_unit $w $x [expr {$bottom + $cap_slot / 2.0}] [expr {-$side}]]
                    add_terminal $name/column $bottom_plate {*}[dict get $placed bottom] plate $half
                    add_terminal $name/column $top_plate {*}[dict get $placed top] plate $half
                } else {
                    place_switch $half $unit $bottom $gate_channel $name/column ""
                }
            }
        }
        set last [add_channel $name/column [dict get $row column] [expr {$bottom + $height + 1.5}]]
        set gate_channel $name/column
    }
    return $last
}

# switch rows
set row_index 0
set twin_top 0.0
foreach row $switch_rows {
    incr row_index
    set name s$row_index
    if {$bare && [dict exists $row twin]} break
    set units [dict get $row devices]
    set last [add_channel $name/gate [dict get $row gate] [expr {$last + 1.0}]]
    set bottom [expr {$last + 1.5}]

    lassign [dict get $row centre] type w l
    lassign [dict get [device $type $w $l 1] bbox] left low right high
    lassign [row_size $units] height inner reach
    set height [expr {max($height, $high - $low)}]
    set reach [expr {max($reach, $right)}]
    dict set extents $name/gate $reach
    dict set extents $name/column $reach

    # devices of each half
    set lift [expr {[dict exists $row lift] ? [dict get $row lift] : ""}]
    foreach unit $units {
        if {![kept $unit]} continue
        dict for {half info} $halves {
            place_switch $half $unit $bottom $name/gate $name/column $lift
        }
    }

    # centre device
    lassign [dict get $row centre] type w l left gate right
    set placed [place_device $type $w $l 1 0.0 $bottom]
    lassign [dict get $placed columns] left_x right_x
    set column_y [dict get $placed column_y]
    set left_end [expr {min($left_x, -$centre_jog)}]
    set right_end [expr {max($right_x, $centre_jog)}]
    if {$left_end < $left_x} {
        rect metal2 [expr {$left_end - 0.1}] [expr {$column_y - 0.1}] [expr {$left_x + 0.1}] [expr {$column_y + 0.1}]
        rect metal2 [expr {$right_x - 0.1}] [expr {$column_y - 0.1}] [expr {$right_end + 0.1}] [expr {$column_y + 0.1}]
    }
    add_terminal $name/column $left $left_end $column_y column p
    add_terminal $name/column $right $right_end $column_y column n
    add_terminal $name/gate $gate [dict get $placed gate_x] [dict get $placed gate_y] gate both
    add_terminal $name/column [bulk_net $type] [dict get $placed ring_left] [dict get $placed ring_y] ring p
    add_terminal $name/column [bulk_net $type] [dict get $placed ring_right] [dict get $placed ring_y] ring n

    set last [add_channel $name/column [dict get $row column] [expr {$bottom + $height + 1.5}]]
    if {$row_index == 1} {
        set twin_bottom [expr {$last + 1.0}]
        set twin_top [place_twin_rows $last]
    }
}

# shared twin nets across the top of the cell
if {!$bare} {
    set last [add_channel top {twin_bias {} {} vlift} [expr {max($last, $twin_top) + 1.0}]]
}

# stubs, named by the half they serve
proc stub_net {net half} {
    return [expr {$half eq "both" ? $net : [half_net $half $net]}]
}
draw_stubs stub_net

proc twin_channel {channel} {
    return [string match {t[0-9]*} $channel]
}

# Tracks, one piece for each half, from its terminals to its spine, to the
# centre line where the net crosses, and for vss along the whole row. In the
# twin rows vss and vdd run the whole row and every track ends at its twin
# spine.
set pieces [dict create]
dict for {channel entry} $channels {
    lassign $entry nets ys
    set crossing [expr {[dict exists $crossings $channel] ? [dict get $crossings $channel] : {}}]
    set landing [expr {[dict exists $landings $channel] ? [dict get $landings $channel] : {}}]
    set drawn {}
    foreach net $nets track_y $ys {
        dict for {half info} $halves {
            set side [dict get $info side]
            set xs {}
            foreach terminal $terminals {
                lassign $terminal terminal_channel terminal_net x terminal_y kind terminal_half
                if {$terminal_channel eq $channel && $terminal_net eq $net
                        && ($terminal_half eq $half || $terminal_half eq "both")} {
                    lappend xs $x
                }
            }
            if {[twin_channel $channel]} {
                if {$net in {vss vdd}} {
                    foreach distance [dict get $extents $channel] {
                        lappend xs [expr {$side * $distance}]
                    }
                }
                if {[llength $xs] == 0} continue
                if {[dict exists $twin_spines $net]} {
                    lappend xs [expr {$side * [dict get $twin_spines $net]}]
                }
            } else {
                if {$net eq "vss" && [dict exists $extents $channel]} {
                    lappend xs [expr {$side * [dict get $extents $channel]}]
                }
                if {$net in $landing && [dict exists $twin_spines $net]} {
                    lappend xs [expr {$side * [dict get $twin_spines $net]}]
                }
                if {[llength $xs] == 0} continue
                if {[dict exists $spines $net]} {
                    lappend xs [expr {$side * [dict get $spines $net]}]
                }
                if {[lsearch -exact $crossing $net] >= 0} {
                    lappend xs 0.0
                }
            }
            set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            set actual [half_net $half $net]
            foreach piece $drawn {
                lassign $piece other_low other_high other_y other_net
                if {$other_y == $track_y && $other_net ne $actual
                        && $low < $other_high + 1.0 && $other_low < $high + 1.0} {
                    error "$actual and $other_net share a track in $channel and meet"
                }
            }
            lappend drawn [list $low $high $track_y $actual]
            rect metal3 $low [expr {$track_y - 0.2}] $high [expr {$track_y + 0.2}]
            dict lappend pieces $actual [list $low $high $track_y $channel]
        }
    }
}

# A spine of net at x, from the lowest to the highest of the pieces that it
# crosses among those in channels that pass the test; returns the foot of
# the spine, or nothing where it would join fewer than two pieces
proc draw_spine {net x test} {
    global pieces
    if {![dict exists $pieces $net]} return
    set ys {}
    foreach piece [dict get $pieces $net] {
        lassign $piece low high track_y channel
        if {$x >= $low && $x <= $high && [{*}$test $channel $net]} {
            lappend ys $track_y
        }
    }
    if {[llength $ys] < 2} return
    foreach track_y $ys {
        via via3 $x $track_y
    }
    set low [tcl::mathfunc::min {*}$ys]
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    return [list $x $low]
}

proc central_piece {channel net} {
    return [expr {![twin_channel $channel]}]
}

proc twin_piece {channel net} {
    global landings
    return [expr {[twin_channel $channel]
        || ([dict exists $landings $channel] && $net in [dict get $landings $channel])}]
}

# spines
set spine_marks [dict create]
dict for {net distance} $spines {
    dict for {half info} $halves {
        set actual [half_net $half $net]
        set mark [draw_spine $actual [expr {[dict get $info side] * $distance}] central_piece]
        if {$mark ne "" && ![dict exists $spine_marks $actual]} {
            dict set spine_marks $actual $mark
        }
    }
}
dict for {net distance} $twin_spines {
    dict for {half info} $halves {
        set actual [half_net $half $net]
        draw_spine $actual [expr {[dict get $info side] * $distance}] twin_piece
    }
}

# A port that reaches no device is only a labelled piece of metal4
set top_y [expr {$last + 1.0}]
set spare_x {vlift 0.0 phi2d -3.0 phi2db 3.0}

# port labels, in the order of the schematic
set index 1
foreach net $ports {
    if {[dict exists $spine_marks $net]} {
        lassign [dict get $spine_marks $net] x y
        set layer metal4
    } elseif {[dict exists $pieces $net]} {
        lassign [lindex [dict get $pieces $net] 0] low high y
        set x [expr {($low + $high) / 2.0}]
        set layer metal3
    } else {
        set x [dict get $spare_x $net]
        set y [expr {$top_y + 1.0}]
        rect metal4 [expr {$x - 0.2}] $top_y [expr {$x + 0.2}] [expr {$top_y + 2.0}]
        set layer metal4
    }
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
    port make $index
    incr index
}

if {!$bare} {
    puts "leakage twin of each half: [format %.1f [lindex $twin_extent 0]] to [format %.1f [lindex $twin_extent 1]] um from the centre line, y [format %.1f $twin_bottom] to [format %.1f $twin_top] um"
}
finish_cell
quit -noprompt
