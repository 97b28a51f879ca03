# clockgen layout
source [file join [file dirname [info script]] tracks.tcl]

# Phase set 1 lies left of the centre line x = 0 and set 2 is its mirror
# image. The clock input buffer and the reset inverter stand on the centre
# line. Each NOR takes the delayed phase of the other set, so phi1d and
# phi2d cross over. Units of a half are {distance type w l outer gate inner}.
set left_map {cin clock_b fb phi2d nor_stack nor1_stack set set1 gapa gap1a gapb gap1b
    phased_b phase1d_b phased phase1d phase_b phase1_b phase phase1 phib phi1b phidb phi1db
    phid phi1d phi phi1 delay delay1}
set right_map {cin clock fb phi1d nor_stack nor2_stack set set2 gapa gap2a gapb gap2b
    phased_b phase2d_b phased phase2d phase_b phase2_b phase phase2 phib phi2b phidb phi2db
    phid phi2d phi phi2 delay delay2}

# cross-coupled NOR and the first two non-overlap stages
set nor_nmos {
    {4 nmos 0.3 0.13 set cin vss}
    {8 nmos 0.3 0.13 vss fb set}
    {13 nmos 0.15 2 gapa set vss}
    {19 nmos 0.15 2 gapb gapa vss}
    {23.5 cap 2.6 gapa vss}
    {28 cap 2.6 gapb vss}
}
set nor_pmos {
    {4 pmos 0.6 0.13 nor_stack cin vdd}
    {8 pmos 0.6 0.13 set fb nor_stack}
    {13 pmos 0.3 2 gapa set vdd}
    {19 pmos 0.3 2 gapb gapa vdd}
}

# last non-overlap stage, split inverter, phi and phib drivers
set phase_nmos {
    {5 nmos 0.15 2 phase_b gapb vss}
    {10 nmos 0.3 0.13 phase phase_b vss}
    {14 nmos 0.6 0.13 phi phase_b vss}
    {18 nmos 0.6 0.13 phib phase vss}
    {23.5 cap 2.6 phase_b vss}
}
set phase_pmos {
    {5 pmos 0.3 2 phase_b gapb vdd}
    {10 pmos 0.6 0.13 phase phase_b vdd}
    {14 pmos 1.2 0.13 phi phase_b vdd}
    {18 pmos 1.2 0.13 phib phase vdd}
}

# bottom-plate delay, split inverter, phid and phidb drivers
set delay_nmos {
    {5 nmos 0.15 2 delay phase_b vss}
    {11 nmos 0.15 2 phased_b delay vss}
    {16 nmos 0.3 0.13 phased phased_b vss}
    {20 nmos 0.6 0.13 phid phased_b vss}
    {24 nmos 0.6 0.13 phidb phased vss}
    {28.5 cap 2.6 delay vss}
    {33 cap 2.6 phased_b vss}
}
set delay_pmos {
    {5 pmos 0.3 2 delay phase_b vdd}
    {11 pmos 0.3 2 phased_b delay vdd}
    {16 pmos 0.6 0.13 phased phased_b vdd}
    {20 pmos 1.2 0.13 phid phased_b vdd}
    {24 pmos 1.2 0.13 phidb phased vdd}
}

proc halves {units} {
    global left_map right_map
    return [mirror_units $units $left_map $right_map]
}

set rows [list \
    [dict create name nor_n \
        gate {clk {clock_b clock} phi2d phi1d {set1 set2} {gap1a gap2a}} \
        column {vss clock_b {set1 set2} {gap1a gap2a} {gap1b gap2b}} \
        units [concat {{0 nmos 0.3 0.13 clock_b clk vss}} [halves $nor_nmos]]] \
    [dict create name nor_p \
        gate {clk {clock_b clock} phi2d phi1d {set1 set2} {gap1a gap2a}} \
        column {vdd clock_b {nor1_stack nor2_stack} {set1 set2} {gap1a gap2a} {gap1b gap2b}} \
        units [concat {{0 pmos 0.6 0.13 clock_b clk vdd}} [halves $nor_pmos]]] \
    [dict create name phase_n \
        gate {clock_b {gap1b gap2b} {phase1_b phase2_b} {phase1 phase2}} \
        column {vss clock {phase1_b phase2_b} {phase1 phase2} {phi1 phi2} {phi1b phi2b}} \
        units [concat {{0 nmos 0.3 0.13 vss clock_b clock}} [halves $phase_nmos]]] \
    [dict create name phase_p \
        gate {clock_b {gap1b gap2b} {phase1_b phase2_b} {phase1 phase2}} \
        column {vdd clock {phase1_b phase2_b} {phase1 phase2} {phi1 phi2} {phi1b phi2b}} \
        units [concat {{0 pmos 0.6 0.13 vdd clock_b clock}} [halves $phase_pmos]]] \
    [dict create name delay_n \
        gate {rst {phase1_b phase2_b} {delay1 delay2} {phase1d_b phase2d_b} {phase1d phase2d}} \
        column {vss rstb {delay1 delay2} {phase1d_b phase2d_b} {phase1d phase2d} {phi1d phi2d} {phi1db phi2db}} \
        units [concat {{0 nmos 0.6 0.13 rstb rst vss}} [halves $delay_nmos]]] \
    [dict create name delay_p \
        gate {rst {phase1_b phase2_b} {delay1 delay2} {phase1d_b phase2d_b} {phase1d phase2d}} \
        column {vdd rstb {delay1 delay2} {phase1d_b phase2d_b} {phase1d phase2d} {phi1d phi2d} {phi1db phi2db}} \
        units [concat {{0 pmos 1.2 0.13 rstb rst vdd}} [halves $delay_pmos]]]]

# metal4 spines, {net x}; the nets of a set mirror about the centre line
set spines {
    clk 0.0 rst 0.0
    clock_b -1.5 clock 1.5 rstb -1.5
    set1 -6.0 set2 6.0
    phase1_b -8.0 phase2_b 8.0
    delay1 -9.0 delay2 9.0
    gap1a -11.0 gap2a 11.0
    phase1 -12.5 phase2 12.5
    phase1d_b -14.0 phase2d_b 14.0
    phi1 -15.0 phi2 15.0
    gap1b -16.0 gap2b 16.0
    phase1d -18.0 phase2d 18.0
    phi1b -19.5 phi2b 19.5
    phi1d -21.5 phi2d 21.5
    phi1db -25.5 phi2db 25.5
    vss -36.0 vss 36.0
    vdd -37.0 vdd 37.0
}

set ports {clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rstb vdd vss}

start_cell clockgen
place_rows_at $rows 0.0
draw_stubs
set pieces [draw_tracks $spines]
check_halves $pieces $spines \
    {nor1_stack set1 gap1a gap1b phase1_b phase1 phi1 phi1b delay1 phase1d_b phase1d phi1db} \
    {nor2_stack set2 gap2a gap2b phase2_b phase2 phi2 phi2b delay2 phase2d_b phase2d phi2db}
label_ports $ports $pieces $spines
finish_cell
quit -noprompt
