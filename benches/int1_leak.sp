* First integrator sampling-plate leakage over one hold phase, sc1 against sc1_bare

* supply and references
Vsupply vdd 0 {vdd}
Vvcm vcm 0 {vdd/2}
Vvcmi vcmi 0 {0.4*vdd}
Vvbn vbn 0 0.4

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

* plates held by their own sources
VSC1P platep_sc1 0 {0.75*vdd}
VSC1N platen_sc1 0 {0.25*vdd}
VBAREP platep_bare 0 {0.75*vdd}
VBAREN platen_bare 0 {0.25*vdd}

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

xsc1 inp_sc1 inn_sc1 platep_sc1 platen_sc1 sump_sc1 sumn_sc1 outp_sc1 outn_sc1 cmc_sc1 vbn vcm vcmi
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd 0 sc1
xbare inp_bare inn_bare platep_bare platen_bare sump_bare sumn_bare outp_bare outn_bare cmc_bare vbn vcm vcmi
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd 0 sc1_bare

* the top plates start at vcmi, where phase 1 left them, and then float
.ic v(xsc1.topp)={0.4*vdd} v(xsc1.topn)={0.4*vdd} v(xbare.topp)={0.4*vdd} v(xbare.topn)={0.4*vdd}

.control
set num_threads=1
set wr_singlescale
tran 5n 3.3333u
wrdata leak.txt i(VSC1P) i(VSC1N) i(VBAREP) i(VBAREN)
.endc

.end
