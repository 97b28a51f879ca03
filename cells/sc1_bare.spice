* First integrator switched-capacitor network without the leakage dummies, otherwise as sc1

.subckt sc1_bare inp inn platep platen sump sumn outp outn cmc vbn vcm vcmi vlift
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd vss

* positive half, sampling plate
* 49 kOhm at most from 0.4 to 0.7 V at ss_cold, PMOS at 0.25 um for its lower threshold
xin_n_p platep phi1d inp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
xin_p_p platep phi1db inp vdd sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
* DAC switches, narrow so that the plate steps slower than the summing-node gate
* passes the charge on, which keeps the top plate above vss
xdac_up_p platep dacp_vdd_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xdac_down_p platep dacp_vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* positive half, Cs1 = 1.5 pF as three 0.5 pF units
xcs_p1 topp platep cap_cmim w=18.2u l=18.2u
xcs_p2 topp platep cap_cmim w=18.2u l=18.2u
xcs_p3 topp platep cap_cmim w=18.2u l=18.2u

* positive half, top plate
* 12 kOhm at vcmi, ss_cold
xtop_vcmi_p topp phi1 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* 7 kOhm at vcmi, ss_cold
* A transmission gate, because a DAC step lifts the summing node to 0.65 VDD.
xtop_sum_n_p topp phi2 sump vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
xtop_sum_p_p topp phi2b sump vdd sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* positive half, Ci1 = 10 pF as twenty 0.5 pF units
xci_p1 sump outp cap_cmim w=18.2u l=18.2u
xci_p2 sump outp cap_cmim w=18.2u l=18.2u
xci_p3 sump outp cap_cmim w=18.2u l=18.2u
xci_p4 sump outp cap_cmim w=18.2u l=18.2u
xci_p5 sump outp cap_cmim w=18.2u l=18.2u
xci_p6 sump outp cap_cmim w=18.2u l=18.2u
xci_p7 sump outp cap_cmim w=18.2u l=18.2u
xci_p8 sump outp cap_cmim w=18.2u l=18.2u
xci_p9 sump outp cap_cmim w=18.2u l=18.2u
xci_p10 sump outp cap_cmim w=18.2u l=18.2u
xci_p11 sump outp cap_cmim w=18.2u l=18.2u
xci_p12 sump outp cap_cmim w=18.2u l=18.2u
xci_p13 sump outp cap_cmim w=18.2u l=18.2u
xci_p14 sump outp cap_cmim w=18.2u l=18.2u
xci_p15 sump outp cap_cmim w=18.2u l=18.2u
xci_p16 sump outp cap_cmim w=18.2u l=18.2u
xci_p17 sump outp cap_cmim w=18.2u l=18.2u
xci_p18 sump outp cap_cmim w=18.2u l=18.2u
xci_p19 sump outp cap_cmim w=18.2u l=18.2u
xci_p20 sump outp cap_cmim w=18.2u l=18.2u

* positive half, output load
* 3 pF keeps the summing node above 0.1 V on a 1.5 FS DAC step at ss_cold.
* Half of it goes to vdd, so the output follows vcm on a supply ramp while reset
* ties it to the high-impedance vcm divider.
xload_up_p1 outp vdd cap_cmim w=18.2u l=18.2u
xload_up_p2 outp vdd cap_cmim w=18.2u l=18.2u
xload_up_p3 outp vdd cap_cmim w=18.2u l=18.2u
xload_down_p1 outp vss cap_cmim w=18.2u l=18.2u
xload_down_p2 outp vss cap_cmim w=18.2u l=18.2u
xload_down_p3 outp vss cap_cmim w=18.2u l=18.2u

* negative half, sampling plate
* 49 kOhm at most from 0.4 to 0.7 V at ss_cold, PMOS at 0.25 um for its lower threshold
xin_n_n platen phi1d inn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
xin_p_n platen phi1db inn vdd sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
* DAC switches, narrow so that the plate steps slower than the summing-node gate
* passes the charge on, which keeps the top plate above vss
xdac_up_n platen dacn_vdd_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xdac_down_n platen dacn_vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* negative half, Cs1 = 1.5 pF as three 0.5 pF units
xcs_n1 topn platen cap_cmim w=18.2u l=18.2u
xcs_n2 topn platen cap_cmim w=18.2u l=18.2u
xcs_n3 topn platen cap_cmim w=18.2u l=18.2u

* negative half, top plate
* 12 kOhm at vcmi, ss_cold
xtop_vcmi_n topn phi1 vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* 7 kOhm at vcmi, ss_cold
* A transmission gate, because a DAC step lifts the summing node to 0.65 VDD.
xtop_sum_n_n topn phi2 sumn vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
xtop_sum_p_n topn phi2b sumn vdd sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* negative half, Ci1 = 10 pF as twenty 0.5 pF units
xci_n1 sumn outn cap_cmim w=18.2u l=18.2u
xci_n2 sumn outn cap_cmim w=18.2u l=18.2u
xci_n3 sumn outn cap_cmim w=18.2u l=18.2u
xci_n4 sumn outn cap_cmim w=18.2u l=18.2u
xci_n5 sumn outn cap_cmim w=18.2u l=18.2u
xci_n6 sumn outn cap_cmim w=18.2u l=18.2u
xci_n7 sumn outn cap_cmim w=18.2u l=18.2u
xci_n8 sumn outn cap_cmim w=18.2u l=18.2u
xci_n9 sumn outn cap_cmim w=18.2u l=18.2u
xci_n10 sumn outn cap_cmim w=18.2u l=18.2u
xci_n11 sumn outn cap_cmim w=18.2u l=18.2u
xci_n12 sumn outn cap_cmim w=18.2u l=18.2u
xci_n13 sumn outn cap_cmim w=18.2u l=18.2u
xci_n14 sumn outn cap_cmim w=18.2u l=18.2u
xci_n15 sumn outn cap_cmim w=18.2u l=18.2u
xci_n16 sumn outn cap_cmim w=18.2u l=18.2u
xci_n17 sumn outn cap_cmim w=18.2u l=18.2u
xci_n18 sumn outn cap_cmim w=18.2u l=18.2u
xci_n19 sumn outn cap_cmim w=18.2u l=18.2u
xci_n20 sumn outn cap_cmim w=18.2u l=18.2u

* negative half, output load
* 3 pF keeps the summing node above 0.1 V on a 1.5 FS DAC step at ss_cold.
* Half of it goes to vdd, so the output follows vcm on a supply ramp while reset
* ties it to the high-impedance vcm divider.
xload_up_n1 outn vdd cap_cmim w=18.2u l=18.2u
xload_up_n2 outn vdd cap_cmim w=18.2u l=18.2u
xload_up_n3 outn vdd cap_cmim w=18.2u l=18.2u
xload_down_n1 outn vss cap_cmim w=18.2u l=18.2u
xload_down_n2 outn vss cap_cmim w=18.2u l=18.2u
xload_down_n3 outn vss cap_cmim w=18.2u l=18.2u

* reset
* Both halves are equalised and tied to their common modes, and cmc to vbn, so every
* Ci1, Cc and Cr starts from its nominal charge and the outputs sit at vcm at release.
* The summing nodes take the phase 2 DAC charge during reset, hence the wide
* equaliser (5 kOhm at vcmi, ss_cold).
xreset_sum_n sump rst sumn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xreset_sum_p sump rstb sumn vdd sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
* common-mode ties, small since the equalisers carry the difference
xreset_vcmi_p sump rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xreset_vcmi_n sumn rst vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* 28 kOhm at vcm, ss_cold
xreset_out_n outp rst outn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xreset_out_p outp rstb outn vdd sg13_lv_pmos w=4u l=0.25u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
* output common-mode ties, 140 kOhm at vcm, ss_cold, over several reset cycles
xreset_vcm_n_p outp rst vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xreset_vcm_p_p outp rstb vcm vdd sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xreset_vcm_n_n outn rst vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xreset_vcm_p_n outn rstb vcm vdd sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* cmc only holds capacitors, so a small switch sets it
xreset_cmc cmc rst vbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* common-mode feedback
* Cc = 0.5 pF, one array unit
xcc_p cmc outp cap_cmim w=18.2u l=18.2u
xcc_n cmc outn cap_cmim w=18.2u l=18.2u
* Cr = 0.25 pF, about a quarter of the error removed each cycle with OTA1
xcr_p refresh_cmc_p refresh_out_p cap_cmim w=12.86u l=12.86u
xcr_n refresh_cmc_n refresh_out_n cap_cmim w=12.86u l=12.86u
* refresh switches, Cr settles within 0.1 us at ss_cold
xrefresh_vcm_n_p refresh_out_p phi1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrefresh_vcm_p_p refresh_out_p phi1b vcm vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrefresh_out_n_p refresh_out_p phi2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrefresh_out_p_p refresh_out_p phi2b outp vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrefresh_vbn_p refresh_cmc_p phi1 vbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_cmc_p refresh_cmc_p phi2 cmc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_vcm_n_n refresh_out_n phi1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrefresh_vcm_p_n refresh_out_n phi1b vcm vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrefresh_out_n_n refresh_out_n phi2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrefresh_out_p_n refresh_out_n phi2b outn vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrefresh_vbn_n refresh_cmc_n phi1 vbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_cmc_n refresh_cmc_n phi2 cmc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

.ends sc1_bare
