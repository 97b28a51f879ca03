# dacdrive layout
source [file join [file dirname [info script]] tracks.tcl]

# The positive half (dacp_*) lies left of the centre line x = 0 and the
# negative half is its mirror image. The generic nets of the tables are
# renamed by each half. The NAND of a half takes a, which is bit on the
# positive side, and the AND takes b.
set left_map {vdd_b dacp_vdd_b vss_out dacp_vss a bit b bitb
    vdd_stack pvdd_stack vss_stack pvss_stack nand pvss_nand}
set right_map {vdd_b dacn_vdd_b vss_out dacn_vss a bitb b bit
    vdd_stack nvdd_stack vss_stack nvss_stack nand nvss_nand}

# Devices of a half, {distance type w l outer gate inner}, NMOS below PMOS
# in the same columns. NAND of the DAC's vdd switch at the centre, then the
# small NAND and the inverter of the vss switch.
set nmos_half {
    {2.5 nmos 1.2 0.13 vdd_stack phi2d vdd_b}
    {6.5 nmos 1.2 0.13 vss a vdd_stack}
    {10.5 nmos 0.3 0.13 vss_stack phi2d nand}
    {14.5 nmos 0.3 0.13 vss b vss_stack}
    {18.5 nmos 0.6 0.13 vss_out nand vss}
}
set pmos_half {
    {2.5 pmos 1.2 0.13 vdd phi2d vdd_b}
    {6.5 pmos 1.2 0.13 vdd_b a vdd}
    {10.5 pmos 0.3 0.13 vdd phi2d nand}
    {14.5 pmos 0.3 0.13 nand b vdd}
    {18.5 pmos 1.2 0.13 vss_out nand vdd}
}

# Tracks of each channel from the bottom. The inputs cross the centre line,
# and the nets of the two halves share a track end to end.
set rows [list \
    [dict create name n \
        gate {phi2d bit bitb {pvss_nand nvss_nand}} \
        column {vss {dacp_vdd_b dacn_vdd_b} {pvdd_stack nvdd_stack} {pvss_nand nvss_nand}
            {pvss_stack nvss_stack} {dacp_vss dacn_vss}} \
        units [mirror_units $nmos_half $left_map $right_map]] \
    [dict create name p \
        gate {phi2d bit bitb {pvss_nand nvss_nand}} \
        column {{dacp_vdd_b dacn_vdd_b} {pvss_nand nvss_nand} {dacp_vss dacn_vss} vdd} \
        units [mirror_units $pmos_half $left_map $right_map]]]

# metal4 spines, {net x}; the half nets mirror about the centre line
set spines {
    phi2d 0.0 bit -1.0 bitb 1.0
    dacp_vdd_b -4.5 dacn_vdd_b 4.5
    pvss_nand -12.5 nvss_nand 12.5
    dacp_vss -16.5 dacn_vss 16.5
}

set ports {bit bitb phi2d dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss vdd vss}

start_cell dacdrive
place_rows_at $rows 0.0
draw_stubs
set pieces [draw_tracks $spines]
check_halves $pieces $spines {dacp_vdd_b dacp_vss pvdd_stack pvss_stack pvss_nand} \
    {dacn_vdd_b dacn_vss nvdd_stack nvss_stack nvss_nand}
label_ports $ports $pieces $spines
finish_cell
quit -noprompt
