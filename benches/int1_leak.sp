* First integrator sampling-plate leakage over one hold phase, sc1 against sc1_bare

* supply, bench bias current and references
Vsupply vdd 0 {vdd}
Ibias vdd ibias 2u
Rbias vdd ibias 100meg
Cbias ibias 0 2p
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
xreference vcm vcmi vlift vdd 0 reference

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

* input at +0.5 FS through its source impedance, equal to the plates
Vinp inpsrc 0 {0.75*vdd}
Vinn innsrc 0 {0.25*vdd}
Rinp_sc1 inpsrc inp_sc1 1k
Rinn_sc1 innsrc inn_sc1 1k
Rinp_bare inpsrc inp_bare 1k
Rinn_bare innsrc inn_bare 1k
Rinp_floor inpsrc inp_floor 1k
Rinn_floor innsrc inn_floor 1k

* plates held by their own sources
VSC1P platep_sc1 0 {0.75*vdd}
VSC1N platen_sc1 0 {0.25*vdd}
VBAREP platep_bare 0 {0.75*vdd}
VBAREN platen_bare 0 {0.25*vdd}
Vplatep_floor platep_floor 0 {0.75*vdd}
Vplaten_floor platen_floor 0 {0.25*vdd}

* summing nodes at vcmi, outputs at vcm, cmc at vbn
Rsump_sc1 sump_sc1 vcmi 1k
Rsumn_sc1 sumn_sc1 vcmi 1k
Routp_sc1 outp_sc1 vcm 1k
Routn_sc1 outn_sc1 vcm 1k
Rcmc_sc1 cmc_sc1 vbn 1k
Rsump_bare sump_bare vcmi 1k
Rsumn_bare sumn_bare vcmi 1k
Routp_bare outp_bare vcm 1k
Routn_bare outn_bare vcm 1k
Rcmc_bare cmc_bare vbn 1k
Rsump_floor sump_floor vcmi 1k
Rsumn_floor sumn_floor vcmi 1k
Routp_floor outp_floor vcm 1k
Routn_floor outn_floor vcm 1k
Rcmc_floor cmc_floor vbn 1k

xsc1 inp_sc1 inn_sc1 platep_sc1 platen_sc1 sump_sc1 sumn_sc1 outp_sc1 outn_sc1 cmc_sc1 vbn vcm vcmi vlift
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd 0 sc1
xbare inp_bare inn_bare platep_bare platen_bare sump_bare sumn_bare outp_bare outn_bare cmc_bare vbn vcm vcmi vlift
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd 0 sc1_bare

* Floors of the leakage twin. A third sc1 has each follower's gate forced to
* its off rail and both ends of its output switch forced to the plate's hold
* voltage, so one source carries the output stack's floor and the other the
* dummy's current.
xfloor inp_floor inn_floor platep_floor platen_floor sump_floor sumn_floor outp_floor outn_floor cmc_floor vbn vcm vcmi vlift
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd 0 sc1
Vgate_down_p xfloor.twin_down_gate_p 0 {vdd}
Vgate_down_n xfloor.twin_down_gate_n 0 {vdd}
Vgate_up_p xfloor.twin_up_gate_p 0 0
Vgate_up_n xfloor.twin_up_gate_n 0 0
Vstack_down_p xfloor.twin_down_out_p 0 {0.75*vdd}
Vdummy_down_p xfloor.twin_down_p 0 {0.75*vdd}
Vstack_up_p xfloor.twin_up_out_p 0 {0.75*vdd}
Vdummy_up_p xfloor.twin_up_p 0 {0.75*vdd}
Vstack_down_n xfloor.twin_down_out_n 0 {0.25*vdd}
Vdummy_down_n xfloor.twin_down_n 0 {0.25*vdd}
Vstack_up_n xfloor.twin_up_out_n 0 {0.25*vdd}
Vdummy_up_n xfloor.twin_up_n 0 {0.25*vdd}

* The top plates start at vcmi, where phase 1 left them, and then float. A
* bench switch holds them there for the operating point and opens at 1 ns,
* because with .ic instead the operating point ended in ngspice's transient
* fallback, which is no DC solution.
Vrelease release 0 pwl(0 {vdd} 1n 0)
Stopp_sc1 xsc1.topp vcmi release 0 release
Stopn_sc1 xsc1.topn vcmi release 0 release
Stopp_bare xbare.topp vcmi release 0 release
Stopn_bare xbare.topn vcmi release 0 release
Stopp_floor xfloor.topp vcmi release 0 release
Stopn_floor xfloor.topn vcmi release 0 release
.model release sw vt={vdd/2} vh=0.01 ron=1 roff=1e20

* The default gmin of 1 pS across every junction is as large as the real
* leakage at 27 C, so it would set the twin nodes. 1 fS leaves them to the devices.
.option gmin=1e-15 itl1=1000

.control
set num_threads=1
set wr_singlescale
tran 5n 3.3333u
wrdata leak.txt i(VSC1P) i(VSC1N) i(VBAREP) i(VBAREN)

* follower offsets, twin node against its plate, end of the hold
meas tran offset_down_p find v(xsc1.twin_down_p) at=3.3333u
meas tran offset_up_p find v(xsc1.twin_up_p) at=3.3333u
meas tran offset_down_n find v(xsc1.twin_down_n) at=3.3333u
meas tran offset_up_n find v(xsc1.twin_up_n) at=3.3333u
meas tran plate_p find v(platep_sc1) at=3.3333u
meas tran plate_n find v(platen_sc1) at=3.3333u
let twin_offset_down_p_mv = 1000 * (offset_down_p - plate_p)
let twin_offset_up_p_mv = 1000 * (offset_up_p - plate_p)
let twin_offset_down_n_mv = 1000 * (offset_down_n - plate_n)
let twin_offset_up_n_mv = 1000 * (offset_up_n - plate_n)
echo twin_offset_down_p_mv = $&twin_offset_down_p_mv
echo twin_offset_up_p_mv = $&twin_offset_up_p_mv
echo twin_offset_down_n_mv = $&twin_offset_down_n_mv
echo twin_offset_up_n_mv = $&twin_offset_up_n_mv

* floors, each over its dummy's current
meas tran stack_down_p find i(Vstack_down_p) at=3.3333u
meas tran dummy_down_p find i(Vdummy_down_p) at=3.3333u
meas tran stack_up_p find i(Vstack_up_p) at=3.3333u
meas tran dummy_up_p find i(Vdummy_up_p) at=3.3333u
meas tran stack_down_n find i(Vstack_down_n) at=3.3333u
meas tran dummy_down_n find i(Vdummy_down_n) at=3.3333u
meas tran stack_up_n find i(Vstack_up_n) at=3.3333u
meas tran dummy_up_n find i(Vdummy_up_n) at=3.3333u
let floor_ratio_down_p = abs(stack_down_p / dummy_down_p)
let floor_ratio_up_p = abs(stack_up_p / dummy_up_p)
let floor_ratio_down_n = abs(stack_down_n / dummy_down_n)
let floor_ratio_up_n = abs(stack_up_n / dummy_up_n)
echo floor_ratio_down_p = $&floor_ratio_down_p
echo floor_ratio_up_p = $&floor_ratio_up_p
echo floor_ratio_down_n = $&floor_ratio_down_n
echo floor_ratio_up_n = $&floor_ratio_up_n
.endc

.end
