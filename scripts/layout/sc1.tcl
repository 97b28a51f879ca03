# sc1 layout, and sc1_bare without the leakage dummies
source [file join [file dirname [info script]] common.tcl]
if {![info exists bare]} {set bare 0}

# Switch rows above the capacitor array, bottom row first. Each unit is
# {type w l fingers drain gate source}, a trailing "dummy" marks a leakage
# dummy, which sits beside its partner and is left out of sc1_bare.
set switch_rows {
    {
        {pmos 0.65 0.25 1 platep vdd platep dummy} {nmos 1.5 0.13 1 platep phi1d inp}
        {pmos 2 0.25 1 platep phi1db inp} {nmos 1.16 0.13 1 platep vss platep dummy}
        {pmos 0.3 0.25 1 platep dacp_vdd_b vdd} {nmos 0.17 0.13 1 platep vss platep dummy}
        {nmos 0.15 0.13 1 platep dacp_vss vss} {pmos 0.15 0.25 1 platep vdd platep dummy}
        {gap 4}
        {pmos 0.65 0.25 1 platen vdd platen dummy} {nmos 1.5 0.13 1 platen phi1d inn}
        {pmos 2 0.25 1 platen phi1db inn} {nmos 1.16 0.13 1 platen vss platen dummy}
        {pmos 0.3 0.25 1 platen dacn_vdd_b vdd} {nmos 0.17 0.13 1 platen vss platen dummy}
        {nmos 0.15 0.13 1 platen dacn_vss vss} {pmos 0.15 0.25 1 platen vdd platen dummy}
    }
    {
        {pmos 0.43 0.25 1 topp vdd topp dummy} {nmos 1 0.13 1 topp phi1 vcmi}
        {pmos 0.65 0.25 1 topp vdd topp dummy} {nmos 1.5 0.13 1 topp phi2 sump}
        {pmos 0.65 0.25 1 sump vdd sump dummy}
        {pmos 2 0.25 1 topp phi2b sump} {nmos 1.16 0.13 1 topp vss topp dummy}
        {nmos 1.16 0.13 1 sump vss sump dummy}
        {gap 4}
        {pmos 0.43 0.25 1 topn vdd topn dummy} {nmos 1 0.13 1 topn phi1 vcmi}
        {pmos 0.65 0.25 1 topn vdd topn dummy} {nmos 1.5 0.13 1 topn phi2 sumn}
        {pmos 0.65 0.25 1 sumn vdd sumn dummy}
        {pmos 2 0.25 1 topn phi2b sumn} {nmos 1.16 0.13 1 topn vss topn dummy}
        {nmos 1.16 0.13 1 sumn vss sumn dummy}
    }
    {
        {pmos 0.86 0.25 1 sump vdd sump dummy} {nmos 2 0.13 1 sump rst sumn}
        {pmos 0.86 0.25 1 sumn vdd sumn dummy}
        {nmos 1.16 0.13 1 sump vss sump dummy} {pmos 2 0.25 1 sump rstb sumn}
        {nmos 1.16 0.13 1 sumn vss sumn dummy}
        {pmos 0.21 0.25 1 sump vdd sump dummy} {nmos 0.5 0.13 1 sump rst vcmi}
        {nmos 0.5 0.13 1 sumn rst vcmi} {pmos 0.21 0.25 1 sumn vdd sumn dummy}
        {gap 4}
        {nmos 2 0.13 1 outp rst outn} {pmos 4 0.25 1 outp rstb outn}
        {nmos 0.5 0.13 1 outp rst vcm} {pmos 1 0.25 1 outp rstb vcm}
        {nmos 0.5 0.13 1 outn rst vcm} {pmos 1 0.25 1 outn rstb vcm}
        {nmos 0.3 0.13 1 cmc rst vbn}
    }
    {
        {nmos 0.5 0.13 1 refresh_out_p phi1 vcm} {pmos 0.5 0.25 1 refresh_out_p phi1b vcm}
        {nmos 0.5 0.13 1 refresh_out_p phi2 outp} {pmos 0.5 0.25 1 refresh_out_p phi2b outp}
        {nmos 0.3 0.13 1 refresh_cmc_p phi1 vbn} {nmos 0.3 0.13 1 refresh_cmc_p phi2 cmc}
        {gap 4}
        {nmos 0.5 0.13 1 refresh_out_n phi1 vcm} {pmos 0.5 0.25 1 refresh_out_n phi1b vcm}
        {nmos 0.5 0.13 1 refresh_out_n phi2 outn} {pmos 0.5 0.25 1 refresh_out_n phi2b outn}
        {nmos 0.3 0.13 1 refresh_cmc_n phi1 vbn} {nmos 0.3 0.13 1 refresh_cmc_n phi2 cmc}
    }
}

# Capacitor array, 8 x 8 units inside a ring of dummy units, bottom row first.
# Upper case is the positive half and lower case the negative one, and the
# upper four rows are these four turned through 180 degrees with the halves
# swapped.
#   I Ci1 (20 per half)  S Cs1 (3)  U load to vdd (3)  D load to vss (3)
#   C Cc (1)  R Cr (1)  . dummy
set lower_rows {
    {I i I i I i I i}
    {i I i I i I i I}
    {U d I s S i D u}
    {r U i S . I d C}
}
set plates {
    I {18.2 sump outp} i {18.2 sumn outn}
    S {18.2 topp platep} s {18.2 topn platen}
    U {18.2 outp vdd} u {18.2 outn vdd}
    D {18.2 outp vss} d {18.2 outn vss}
    C {18.2 cmc outp} c {18.2 cmc outn}
    R {12.86 refresh_cmc_p refresh_out_p} r {12.86 refresh_cmc_n refresh_out_n}
    . {18.2 vss vss}
}

proc swap_case {letter} {
    return [expr {[string is upper $letter] ? [string tolower $letter] : [string toupper $letter]}]
}

set array_rows $lower_rows
foreach row [lreverse $lower_rows] {
    set turned {}
    foreach letter [lreverse $row] {lappend turned [swap_case $letter]}
    lappend array_rows $turned
}
set cap_rows {}
foreach row [concat [list [lrepeat 8 .]] $array_rows [list [lrepeat 8 .]]] {
    set units {}
    foreach letter [concat . $row .] {
        lappend units [concat cap [dict get $plates $letter]]
    }
    lappend cap_rows $units
}

set ports {inp inn platep platen sump sumn outp outn cmc vbn vcm vcmi
    phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
    dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd vss}

start_cell [expr {$bare ? "sc1_bare" : "sc1"}]
wire [place_rows [concat $cap_rows $switch_rows] $bare] $ports
finish_cell
quit -noprompt
