# bias layout
source [file join [file dirname [info script]] common.tcl]

# Rows from the bottom, units as in ota1.tcl. A trailing {well NET} puts a
# PMOS ring, and so its n-well, on NET instead of vdd.
# The input diode and the vbp sink are a cross of half devices. The level
# device's well sits on vbnc, so it keeps 2.5 um from the vdd wells beside it
# (NW.b1 asks for 1.8 um between wells on different nets).
set rows {
    {
        {nmos 2 5 2 ibias ibias vss} {nmos 2 5 2 psink ibias vss}
        {nmos 2 5 2 vbpc ibias vss}
    }
    {
        {nmos 2 5 2 psink ibias vss} {nmos 2 5 2 ibias ibias vss}
        {nmos 2 2 1 vbp vbnc psink} {gap 1.0}
        {pmos 0.5 2 1 vbpc vbpc vdd} {pmos 0.5 2 1 vbnc vbpc vdd} {gap 1.0}
        {pmos 1 2 1 vss vss vbnc well vbnc}
    }
    {
        {pmos 6 6 4 vbp vbp vdd} {pmos 6 6 2 nsource vbp vdd}
        {pmos 2 1 2 vbn vbpc nsource}
    }
    {
        {cap 30 vbn vss} {nmos 8 10 1 ndiode vbn vss} {nmos 1 2 1 vbn vbnc ndiode}
    }
}

# the 30 um decoupling unit needs a larger slot than the sc1 array's
set cap_slot 31.2

set ports {ibias vbn vbnc vbp vbpc vdd vss}

start_cell bias
wire [place_rows $rows] $ports
finish_cell
quit -noprompt
