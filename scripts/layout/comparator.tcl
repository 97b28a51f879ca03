# comparator layout
source [file join [file dirname [info script]] tracks.tcl]

# The StrongARM is mirrored about the centre line x = 0, with the inp side
# (drainp, outp) on the left. Units of a half are {distance type w l outer
# gate inner}, and other is the opposite half's output, which the
# cross-coupled devices take on their gates.
set left_map {in inp drain drainp out outp other outn}
set right_map {in inn drain drainn out outn other outp}

# 10 fF units of the tail, drain and output nodes, and of the SR latch
set core_caps {
    {6 cap 2.6 drain vss}
    {12 cap 2.6 out vss}
}
set latch_caps {{-18 cap 2.6 bitb vss} {18 cap 2.6 bit vss}}

# tail in two halves, input device, NMOS of the regenerative pair
set core_nmos {
    {2 nmos 1 0.13 tail strobe vss}
    {6.5 nmos 2 0.5 drain in tail}
    {11 nmos 1 0.13 out other drain}
}

# PMOS of the regenerative pair, output and drain precharge
set core_pmos {
    {2 pmos 1 0.13 out other vdd}
    {6 pmos 0.5 0.13 vdd strobe out}
    {10 pmos 0.5 0.13 drain strobe vdd}
}

# Decision detectors and the SR latch, {x type w l left gate right}. The
# bitb NOR, which takes setbit, sits on the left and the bit NOR on the right.
set latch_nmos {
    {-14 nmos 0.6 0.13 vss outp setbit}
    {-10 nmos 0.6 0.13 bitb_stack2 setbit bitb}
    {-6 nmos 0.6 0.13 bitb bit bitb_stack2}
    {-2 nmos 0.6 0.13 bitb_stack2 rstb vss}
    {2 nmos 0.3 0.13 vss rst bit}
    {6 nmos 0.3 0.13 bit bitb vss}
    {10 nmos 0.3 0.13 vss clrbit bit}
    {14 nmos 0.6 0.13 clrbit outn vss}
}
set latch_pmos {
    {-14 pmos 0.3 0.13 vdd outp setbit}
    {-10 pmos 0.8 0.13 vdd setbit bitb_stack1}
    {-6 pmos 0.8 0.13 bitb_stack1 bit bitb}
    {-2 pmos 0.3 0.13 bitb rstb vdd}
    {2 pmos 1.2 0.13 bit rst bit_stack2}
    {6 pmos 1.2 0.13 bit_stack2 bitb bit_stack1}
    {10 pmos 1.2 0.13 bit_stack1 clrbit vdd}
    {14 pmos 0.3 0.13 clrbit outn vdd}
}

# Enable latch and the strobe gate
set enable_nmos {
    {-16 nmos 0.15 0.13 vss phi1 request}
    {-12 nmos 0.15 0.13 request rst vss}
    {-8 nmos 0.15 0.13 vss request enableb}
    {-4 nmos 0.15 0.13 enableb enable vss}
    {0 nmos 0.15 0.13 vss enableb enable}
    {4 nmos 0.15 0.13 enable rst vss}
    {8 nmos 0.3 0.13 vss enable strobe_stack}
    {12 nmos 0.3 0.13 strobe_stack phi1 strobeb}
    {16 nmos 0.6 0.13 vss strobeb strobe}
}
set enable_pmos {
    {-16 pmos 0.3 0.13 vdd phi1 request_stack}
    {-12 pmos 0.3 0.13 request_stack rst request}
    {-8 pmos 0.3 0.13 vdd request enableb_stack}
    {-4 pmos 0.3 0.13 enableb_stack enable enableb}
    {0 pmos 0.3 0.13 enable enableb enable_stack}
    {4 pmos 0.3 0.13 enable_stack rst vdd}
    {8 pmos 0.3 0.13 vdd enable strobeb}
    {12 pmos 0.3 0.13 strobeb phi1 vdd}
    {16 pmos 1.2 0.13 vdd strobeb strobe}
}
set enable_caps {{-10 cap 2.6 enableb vss} {10 cap 2.6 enable vss}}

# The outputs cross over in the gate channels of both core rows, between a
# vss and a vdd shield, in swapped order, so outp and outn have the same
# neighbours over the two rows. strobe has a spine on each side and keeps
# off the output tracks. Clock tracks beside the outputs and a strobe track
# that ran to one side gave the first drawing more than 1 mV of offset.
set rows [list \
    [dict create name caps \
        column {vss tail {drainp drainn} {outp outn} {bitb bit}} \
        units [concat {{0 cap 2.6 tail vss}} [mirror_units $core_caps $left_map $right_map] $latch_caps]] \
    [dict create name core_n \
        gate {strobe {inp inn} vss outn outp vdd} \
        column {vss tail {drainp drainn} {outp outn}} \
        units [mirror_units $core_nmos $left_map $right_map]] \
    [dict create name core_p \
        gate {strobe vss outp outn vdd} \
        column {vdd {drainp drainn} {outp outn}} \
        units [mirror_units $core_pmos $left_map $right_map]] \
    [dict create name latch_n \
        gate {{outp outn} {setbit clrbit} bit bitb {rstb rst}} \
        column {vss {setbit clrbit} bitb_stack2 {bitb bit}} \
        units $latch_nmos] \
    [dict create name latch_p \
        gate {{outp outn} {setbit clrbit} bit bitb {rstb rst}} \
        column {vdd {setbit clrbit} {bitb_stack1 bit_stack2} bit_stack1 {bitb bit}} \
        units $latch_pmos] \
    [dict create name enable_n \
        gate {phi1 rst request enable enableb strobeb} \
        column {vss {request enableb enable strobe_stack} strobeb strobe} \
        units $enable_nmos] \
    [dict create name enable_p \
        gate {phi1 rst request enable enableb strobeb} \
        column {vdd {request_stack enableb_stack enable_stack} request enableb enable strobeb strobe} \
        units $enable_pmos] \
    [dict create name enable_caps \
        column {vss {enableb enable}} \
        units $enable_caps]]

# metal4 spines, {net x}
set spines {
    tail 0.0
    drainp -8.5 drainn 8.5
    outp -13.0 outn 13.0
    setbit -11.5 clrbit 11.5
    bitb -17.0 bit 17.0
    rstb -1.5 rst 1.5
    enableb -6.0 enable 6.0
    request -10.0 strobeb 14.0
    strobe -19.0 strobe 19.0 phi1 -20.5
    vss -22.0 vss 22.0
    vdd -23.0 vdd 23.0
}

# each input's own short track, and the shields
set reaches [dict create [list core_n/gate inp] {-9.0} [list core_n/gate inn] {9.0} \
    [list core_n/gate vss] {0.0} [list core_n/gate vdd] {0.0} \
    [list core_p/gate vss] {0.0} [list core_p/gate vdd] {0.0}]

set ports {inp inn phi1 rst rstb bit bitb vdd vss}

start_cell comparator
place_rows_at $rows 0.0
draw_stubs
set pieces [draw_tracks $spines $reaches]
check_halves $pieces $spines {drainp} {drainn}
label_ports $ports $pieces $spines
finish_cell
quit -noprompt
