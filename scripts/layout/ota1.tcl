# ota1 layout
source [file join [file dirname [info script]] common.tcl]

# Rows from the bottom. Each unit is {type w_finger l fingers drain gate source};
# {gap width} leaves space. Bodies go to vss (nmos) and vdd (pmos).
# The sinks are a cross of half devices, the input pair a two-row common
# centroid of quarter devices with the tail sense device at its centre.
set rows {
    {
        {nmos 8 10 2 sinkp cmc vss} {nmos 8 10 2 sinkn cmc vss}
    }
    {
        {nmos 8 10 2 sinkn cmc vss} {nmos 8 10 2 sinkp cmc vss}
    }
    {
        {nmos 0.15 0.13 1 leak leak vss} {nmos 0.15 0.13 1 leak leak vss}
        {nmos 0.15 0.13 1 leak leak vss} {nmos 0.15 0.13 1 leak leak vss}
        {nmos 0.15 0.13 1 tail leak vss} {gap 1.0} {pmos 0.15 0.14 1 tail vdd vdd}
        {gap 2.0}
        {nmos 4 2 1 foldp vbnc sinkp} {nmos 16 2 1 outp vbnc foldp} {gap 1.0}
        {pmos 0.15 0.5 1 outp vdd vdd} {gap 2.0}
        {pmos 0.15 0.5 1 outn vdd vdd} {gap 1.0}
        {nmos 16 2 1 outn vbnc foldn} {nmos 4 2 1 foldn vbnc sinkn}
    }
    {
        {pmos 8 1 1 outp vbpc topp} {gap 1.0} {nmos 0.15 0.13 1 outp vss vss}
        {gap 2.0}
        {nmos 0.15 0.13 1 outn vss vss} {gap 1.0} {pmos 8 1 1 outn vbpc topn}
    }
    {
        {pmos 6 6 4 topp vbp vdd} {pmos 6 6 4 topn vbp vdd}
    }
    {
        {pmos 6 6 4 tail vbp vdd} {pmos 6 6 4 tail vbp vdd}
    }
    {
        {pmos 20 2 1 foldn inp tail} {pmos 20 2 1 foldp inn tail}
        {pmos 20 2 1 leak vdd leak} {pmos 20 2 1 leak vdd leak}
        {pmos 20 2 1 foldp inn tail} {pmos 20 2 1 foldn inp tail}
    }
    {
        {pmos 20 2 1 foldp inn tail} {pmos 20 2 1 foldn inp tail}
        {pmos 20 2 1 leak vdd leak} {pmos 20 2 1 leak vdd leak}
        {pmos 20 2 1 foldn inp tail} {pmos 20 2 1 foldp inn tail}
    }
}

set ports {inp inn outp outn cmc vbn vbnc vbp vbpc vdd vss}

start_cell ota1
wire [place_rows $rows] $ports
finish_cell
quit -noprompt
