# ota1 layout
source [file join [file dirname [info script]] common.tcl]

# Rows from the bottom. Each unit is {type w_finger l fingers drain gate source};
# {gap width} leaves space. Bodies go to vss (nmos) and vdd (pmos).
# The sinks are a cross of half devices, the input pair a two-row common
# centroid of quarter devices with the tail sense device at its centre.
set rows {
    {
        {nmos 2 10 8 sinkp cmc vss} {nmos 2 10 8 sinkn cmc vss}
    }
    {
        {nmos 2 10 8 sinkn cmc vss} {nmos 2 10 8 sinkp cmc vss}
    }
    {
        {nmos 0.15 0.13 1 leak leak vss} {nmos 0.15 0.13 1 leak leak vss}
        {nmos 0.15 0.13 1 leak leak vss} {nmos 0.15 0.13 1 leak leak vss}
        {nmos 0.15 0.13 1 tail leak vss} {gap 1.0} {pmos 0.15 0.14 1 tail vdd vdd}
        {gap 2.0}
        {nmos 2 2 2 foldp vbnc sinkp} {nmos 2 2 8 outp vbnc foldp} {gap 1.0}
        {pmos 0.15 0.5 1 outp vdd vdd} {gap 2.0}
        {pmos 0.15 0.5 1 outn vdd vdd} {gap 1.0}
        {nmos 2 2 8 outn vbnc foldn} {nmos 2 2 2 foldn vbnc sinkn}
    }
    {
        {pmos 2 1 4 outp vbpc topp} {gap 1.0} {nmos 0.15 0.13 1 outp vss vss}
        {gap 2.0}
        {nmos 0.15 0.13 1 outn vss vss} {gap 1.0} {pmos 2 1 4 outn vbpc topn}
    }
    {
        {pmos 2 6 12 topp vbp vdd} {pmos 2 6 12 topn vbp vdd}
    }
    {
        {pmos 2 6 12 tail vbp vdd} {pmos 2 6 12 tail vbp vdd}
    }
    {
        {pmos 5 2 4 foldn inp tail} {pmos 5 2 4 foldp inn tail}
        {pmos 5 2 4 leak vdd leak} {pmos 5 2 4 leak vdd leak}
        {pmos 5 2 4 foldp inn tail} {pmos 5 2 4 foldn inp tail}
    }
    {
        {pmos 5 2 4 foldp inn tail} {pmos 5 2 4 foldn inp tail}
        {pmos 5 2 4 leak vdd leak} {pmos 5 2 4 leak vdd leak}
        {pmos 5 2 4 foldn inp tail} {pmos 5 2 4 foldp inn tail}
    }
}

set ports {inp inn outp outn cmc vbn vbnc vbp vbpc vdd vss}

start_cell ota1
wire [place_rows $rows] $ports
finish_cell
quit -noprompt
