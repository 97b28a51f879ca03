* Leakage twin follower loops of the first integrator, each cut at its twin node

* corner header and netlist

* scripts/twin_loop.tcl gives each follower's OTA input on the twin side a gate
* node of its own (twin_sense_*), and each loop is driven there in turn, with
* the followers tracking as in the leakage bench. The cut leaves each twin
* node without the OTA input's gate, about 17 fF of its 0.5 pF.

* supply, bench bias current and references
* The references are bench sources here: at a gmin of 1 fS the rhigh model of
* the reference divider leaves the operating point singular. vlift's 90 kOhm
* in series with nA stacks does not move the loops.
Vsupply vdd 0 {vdd}
Ibias vdd ibias 2u
Rbias vdd ibias 100meg
Cbias ibias 0 2p
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
Vvcm vcm 0 {vdd/2}
Vvcmi vcmi 0 {0.4*vdd}
Vvlift vlift 0 {0.1*vdd}

* static phases of the hold
Vphi1 phi1 0 0
Vphi1b phi1b 0 {vdd}
Vphi1d phi1d 0 0
Vphi1db phi1db 0 {vdd}
Vphi2 phi2 0 0
Vphi2b phi2b 0 {vdd}
Vphi2d phi2d 0 0
Vphi2db phi2db 0 {vdd}
Vdacpu dacp_vdd_b 0 {vdd}
Vdacpd dacp_vss 0 0
Vdacnu dacn_vdd_b 0 {vdd}
Vdacnd dacn_vss 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* input at +0.5 FS through its source impedance, plates at the same voltages
Vinp inpsrc 0 {0.75*vdd}
Vinn innsrc 0 {0.25*vdd}
Rinp inpsrc inp 1k
Rinn innsrc inn 1k
Vplatep platep 0 {0.75*vdd}
Vplaten platen 0 {0.25*vdd}

* summing nodes and top plates at vcmi, outputs at vcm, cmc at vbn
Rsump sump vcmi 1k
Rsumn sumn vcmi 1k
Routp outp vcm 1k
Routn outn vcm 1k
Rcmc cmc vbn 1k

* sc1 on a supply of its own, whose current in the hold is the followers'
Vsupply_sc1 vdd_sc1 0 {vdd}
xsc1 inp inn platep platen sump sumn outp outn cmc vbn vcm vcmi vlift
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd_sc1 0 sc1

* Loop cuts. Each sense gate follows a buffered copy of its twin node through
* 1 GOhm, which closes the loop at DC, and its AC source through 16 uF, which
* opens it from 1 mHz up (the corner is at 10 uHz).
Eclose_down_p follow_down_p 0 xsc1.twin_down_p 0 1
Eclose_up_p follow_up_p 0 xsc1.twin_up_p 0 1
Eclose_down_n follow_down_n 0 xsc1.twin_down_n 0 1
Eclose_up_n follow_up_n 0 xsc1.twin_up_n 0 1
Rclose_down_p follow_down_p xsc1.twin_sense_down_p 1g
Rclose_up_p follow_up_p xsc1.twin_sense_up_p 1g
Rclose_down_n follow_down_n xsc1.twin_sense_down_n 1g
Rclose_up_n follow_up_n xsc1.twin_sense_up_n 1g
Cdrive_down_p xsc1.twin_sense_down_p drive_down_p 16u
Cdrive_up_p xsc1.twin_sense_up_p drive_up_p 16u
Cdrive_down_n xsc1.twin_sense_down_n drive_down_n 16u
Cdrive_up_n xsc1.twin_sense_up_n drive_up_n 16u
Vdrive_down_p drive_down_p 0 dc 0 ac 0
Vdrive_up_p drive_up_p 0 dc 0 ac 0
Vdrive_down_n drive_down_n 0 dc 0 ac 0
Vdrive_up_n drive_up_n 0 dc 0 ac 0

* the top plates float in the hold, with no DC path of their own
Rtopp xsc1.topp vcmi 1k
Rtopn xsc1.topn vcmi 1k

* as in the leakage bench, a gmin of 1 pS would set the twin nodes at 27 C
* With the default 100 iterations the operating point ends in ngspice's
* transient fallback, whose end state is no DC solution here.
.option gmin=1e-15 itl1=1000

.control
set num_threads=1
set wr_singlescale
op

* tail headroom of each follower's OTA: NMOS tails to vss, PMOS tails from vdd
let tail_down_p_v = v(xsc1.twin_down_tail_p)
let tail_down_n_v = v(xsc1.twin_down_tail_n)
let tail_up_p_v = v(vdd_sc1) - v(xsc1.twin_up_tail_p)
let tail_up_n_v = v(vdd_sc1) - v(xsc1.twin_up_tail_n)
echo tail_down_p_v = $&tail_down_p_v
echo tail_down_n_v = $&tail_down_n_v
echo tail_up_p_v = $&tail_up_p_v
echo tail_up_n_v = $&tail_up_n_v
let twin_supply_ua = -1e6 * i(Vsupply_sc1)
echo twin_supply_ua = $&twin_supply_ua

* one loop driven at a time
alter @vdrive_down_p[acmag] = 1
ac dec 20 1m 100meg
let return_down_p = -v(xsc1.twin_down_p) / v(xsc1.twin_sense_down_p)
wrdata loop_down_p.txt return_down_p
alter @vdrive_down_p[acmag] = 0

alter @vdrive_up_p[acmag] = 1
ac dec 20 1m 100meg
let return_up_p = -v(xsc1.twin_up_p) / v(xsc1.twin_sense_up_p)
wrdata loop_up_p.txt return_up_p
alter @vdrive_up_p[acmag] = 0

alter @vdrive_down_n[acmag] = 1
ac dec 20 1m 100meg
let return_down_n = -v(xsc1.twin_down_n) / v(xsc1.twin_sense_down_n)
wrdata loop_down_n.txt return_down_n
alter @vdrive_down_n[acmag] = 0

alter @vdrive_up_n[acmag] = 1
ac dec 20 1m 100meg
let return_up_n = -v(xsc1.twin_up_n) / v(xsc1.twin_sense_up_n)
wrdata loop_up_n.txt return_up_n
alter @vdrive_up_n[acmag] = 0

.endc

.end
