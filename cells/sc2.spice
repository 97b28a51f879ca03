* Second integrator switched-capacitor network: Cs2, Cd2, Ci2, output load, reset and CMFB capacitors

.subckt sc2 y1p y1n sump sumn outp outn cmc vbn vcm vcmi
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd vss

* positive half, Cs2 plate
* 210 kOhm at vcm, ss_cold, 30 ns into Cs2
xin_n_p sample_plate_p phi1d y1p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin_p_p sample_plate_p phi1db y1p vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
* plates shorted in phase 2, so y2 takes c2 y1
xshort_n sample_plate_p phi2d sample_plate_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xshort_p sample_plate_p phi2db sample_plate_n vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
* Cs2 plate dummies, each cancelling its partner's area junction current at ff_hot, 0.15 um minimum
xin_n_dummy_p sample_plate_p vdd vdd vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xin_p_dummy_p sample_plate_p vss vss vss sg13_lv_nmos w=0.69u l=0.13u ng=1 ad=0.207p as=0.207p pd=1.98u ps=1.98u
xshort_n_dummy_p sample_plate_p vdd vdd vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xshort_p_dummy_p sample_plate_p vss vss vss sg13_lv_nmos w=0.69u l=0.13u ng=1 ad=0.207p as=0.207p pd=1.98u ps=1.98u

* positive half, Cd2 plate
* 480 kOhm at vcm, ss_cold, 22 ns into Cd2
xvcm_n_p dac_plate_p phi1d vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xvcm_p_p dac_plate_p phi1db vcm vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
* minimum DAC switches, Cd2 is 45 fF
xdac_up_p dac_plate_p dacp_vdd_b vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xdac_down_p dac_plate_p dacp_vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* Cd2 plate dummies, sized as on the Cs2 plate, 0.15 um minimum
xvcm_n_dummy_p dac_plate_p vdd vdd vdd sg13_lv_pmos w=0.26u l=0.25u ng=1 ad=0.078p as=0.078p pd=1.12u ps=1.12u
xvcm_p_dummy_p dac_plate_p vss vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1 ad=0.105p as=0.105p pd=1.3u ps=1.3u
xdac_up_dummy_p dac_plate_p vss vss vss sg13_lv_nmos w=0.17u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.94u ps=0.94u
xdac_down_dummy_p dac_plate_p vdd vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* positive half, Cs2 = 0.15 pF as three 50 fF units, Cd2 = 45 fF, one top plate
xcs_p1 top_p sample_plate_p cap_cmim w=5.72u l=5.72u
xcs_p2 top_p sample_plate_p cap_cmim w=5.72u l=5.72u
xcs_p3 top_p sample_plate_p cap_cmim w=5.72u l=5.72u
xcd_p top_p dac_plate_p cap_cmim w=5.42u l=5.42u

* positive half, top plate
* 0.2 pF of Cs2 and Cd2, so these are a third of the sc1 switches
xtop_vcmi_p top_p phi1 vcmi vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xtop_sum_n_p top_p phi2 sump vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xtop_sum_p_p top_p phi2b sump vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
* top-plate dummies, sized as on the plate
xtop_vcmi_dummy_p top_p vdd vdd vdd sg13_lv_pmos w=0.26u l=0.25u ng=1 ad=0.078p as=0.078p pd=1.12u ps=1.12u
xtop_sum_n_dummy_p top_p vdd vdd vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xtop_sum_p_dummy_p top_p vss vss vss sg13_lv_nmos w=0.69u l=0.13u ng=1 ad=0.207p as=0.207p pd=1.98u ps=1.98u
* summing-node dummies, sized as on the plate
xsum_top_n_dummy_p sump vdd vdd vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xsum_top_p_dummy_p sump vss vss vss sg13_lv_nmos w=0.69u l=0.13u ng=1 ad=0.207p as=0.207p pd=1.98u ps=1.98u

* positive half, Ci2 = 1.0 pF as twenty 50 fF units
xci_p1 sump outp cap_cmim w=5.72u l=5.72u
xci_p2 sump outp cap_cmim w=5.72u l=5.72u
xci_p3 sump outp cap_cmim w=5.72u l=5.72u
xci_p4 sump outp cap_cmim w=5.72u l=5.72u
xci_p5 sump outp cap_cmim w=5.72u l=5.72u
xci_p6 sump outp cap_cmim w=5.72u l=5.72u
xci_p7 sump outp cap_cmim w=5.72u l=5.72u
xci_p8 sump outp cap_cmim w=5.72u l=5.72u
xci_p9 sump outp cap_cmim w=5.72u l=5.72u
xci_p10 sump outp cap_cmim w=5.72u l=5.72u
xci_p11 sump outp cap_cmim w=5.72u l=5.72u
xci_p12 sump outp cap_cmim w=5.72u l=5.72u
xci_p13 sump outp cap_cmim w=5.72u l=5.72u
xci_p14 sump outp cap_cmim w=5.72u l=5.72u
xci_p15 sump outp cap_cmim w=5.72u l=5.72u
xci_p16 sump outp cap_cmim w=5.72u l=5.72u
xci_p17 sump outp cap_cmim w=5.72u l=5.72u
xci_p18 sump outp cap_cmim w=5.72u l=5.72u
xci_p19 sump outp cap_cmim w=5.72u l=5.72u
xci_p20 sump outp cap_cmim w=5.72u l=5.72u

* positive half, output load
* 0.2 pF, OTA2 also drives the comparator, split between the rails as in sc1
xload_up_p1 outp vdd cap_cmim w=5.72u l=5.72u
xload_up_p2 outp vdd cap_cmim w=5.72u l=5.72u
xload_down_p1 outp vss cap_cmim w=5.72u l=5.72u
xload_down_p2 outp vss cap_cmim w=5.72u l=5.72u

* negative half, Cs2 plate
* 210 kOhm at vcm, ss_cold, 30 ns into Cs2
xin_n_n sample_plate_n phi1d y1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xin_p_n sample_plate_n phi1db y1n vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
* Cs2 plate dummies, each cancelling its partner's area junction current at ff_hot, 0.15 um minimum
xin_n_dummy_n sample_plate_n vdd vdd vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xin_p_dummy_n sample_plate_n vss vss vss sg13_lv_nmos w=0.69u l=0.13u ng=1 ad=0.207p as=0.207p pd=1.98u ps=1.98u
xshort_n_dummy_n sample_plate_n vdd vdd vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xshort_p_dummy_n sample_plate_n vss vss vss sg13_lv_nmos w=0.69u l=0.13u ng=1 ad=0.207p as=0.207p pd=1.98u ps=1.98u

* negative half, Cd2 plate
* 480 kOhm at vcm, ss_cold, 22 ns into Cd2
xvcm_n_n dac_plate_n phi1d vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xvcm_p_n dac_plate_n phi1db vcm vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
* minimum DAC switches, Cd2 is 45 fF
xdac_up_n dac_plate_n dacn_vdd_b vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xdac_down_n dac_plate_n dacn_vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* Cd2 plate dummies, sized as on the Cs2 plate, 0.15 um minimum
xvcm_n_dummy_n dac_plate_n vdd vdd vdd sg13_lv_pmos w=0.26u l=0.25u ng=1 ad=0.078p as=0.078p pd=1.12u ps=1.12u
xvcm_p_dummy_n dac_plate_n vss vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1 ad=0.105p as=0.105p pd=1.3u ps=1.3u
xdac_up_dummy_n dac_plate_n vss vss vss sg13_lv_nmos w=0.17u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.94u ps=0.94u
xdac_down_dummy_n dac_plate_n vdd vdd vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* negative half, Cs2 = 0.15 pF as three 50 fF units, Cd2 = 45 fF, one top plate
xcs_n1 top_n sample_plate_n cap_cmim w=5.72u l=5.72u
xcs_n2 top_n sample_plate_n cap_cmim w=5.72u l=5.72u
xcs_n3 top_n sample_plate_n cap_cmim w=5.72u l=5.72u
xcd_n top_n dac_plate_n cap_cmim w=5.42u l=5.42u

* negative half, top plate
* 0.2 pF of Cs2 and Cd2, so these are a third of the sc1 switches
xtop_vcmi_n top_n phi1 vcmi vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xtop_sum_n_n top_n phi2 sumn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xtop_sum_p_n top_n phi2b sumn vdd sg13_lv_pmos w=0.6u l=0.25u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
* top-plate dummies, sized as on the plate
xtop_vcmi_dummy_n top_n vdd vdd vdd sg13_lv_pmos w=0.26u l=0.25u ng=1 ad=0.078p as=0.078p pd=1.12u ps=1.12u
xtop_sum_n_dummy_n top_n vdd vdd vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xtop_sum_p_dummy_n top_n vss vss vss sg13_lv_nmos w=0.69u l=0.13u ng=1 ad=0.207p as=0.207p pd=1.98u ps=1.98u
* summing-node dummies, sized as on the plate
xsum_top_n_dummy_n sumn vdd vdd vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xsum_top_p_dummy_n sumn vss vss vss sg13_lv_nmos w=0.69u l=0.13u ng=1 ad=0.207p as=0.207p pd=1.98u ps=1.98u

* negative half, Ci2 = 1.0 pF as twenty 50 fF units
xci_n1 sumn outn cap_cmim w=5.72u l=5.72u
xci_n2 sumn outn cap_cmim w=5.72u l=5.72u
xci_n3 sumn outn cap_cmim w=5.72u l=5.72u
xci_n4 sumn outn cap_cmim w=5.72u l=5.72u
xci_n5 sumn outn cap_cmim w=5.72u l=5.72u
xci_n6 sumn outn cap_cmim w=5.72u l=5.72u
xci_n7 sumn outn cap_cmim w=5.72u l=5.72u
xci_n8 sumn outn cap_cmim w=5.72u l=5.72u
xci_n9 sumn outn cap_cmim w=5.72u l=5.72u
xci_n10 sumn outn cap_cmim w=5.72u l=5.72u
xci_n11 sumn outn cap_cmim w=5.72u l=5.72u
xci_n12 sumn outn cap_cmim w=5.72u l=5.72u
xci_n13 sumn outn cap_cmim w=5.72u l=5.72u
xci_n14 sumn outn cap_cmim w=5.72u l=5.72u
xci_n15 sumn outn cap_cmim w=5.72u l=5.72u
xci_n16 sumn outn cap_cmim w=5.72u l=5.72u
xci_n17 sumn outn cap_cmim w=5.72u l=5.72u
xci_n18 sumn outn cap_cmim w=5.72u l=5.72u
xci_n19 sumn outn cap_cmim w=5.72u l=5.72u
xci_n20 sumn outn cap_cmim w=5.72u l=5.72u

* negative half, output load
* 0.2 pF, OTA2 also drives the comparator, split between the rails as in sc1
xload_up_n1 outn vdd cap_cmim w=5.72u l=5.72u
xload_up_n2 outn vdd cap_cmim w=5.72u l=5.72u
xload_down_n1 outn vss cap_cmim w=5.72u l=5.72u
xload_down_n2 outn vss cap_cmim w=5.72u l=5.72u

* reset
* Same scheme as the first integrator, scaled to the smaller capacitors.
xreset_sum_n sump rst sumn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xreset_sum_p sump rstb sumn vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xreset_vcmi_p sump rst vcmi vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xreset_vcmi_n sumn rst vcmi vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
* summing-node dummies of the reset switches, sized as on the plate
xreset_sum_n_dummy_p sump vdd vdd vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xreset_sum_p_dummy_p sump vss vss vss sg13_lv_nmos w=0.58u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.76u ps=1.76u
xreset_vcmi_dummy_p sump vdd vdd vdd sg13_lv_pmos w=0.26u l=0.25u ng=1 ad=0.078p as=0.078p pd=1.12u ps=1.12u
xreset_sum_n_dummy_n sumn vdd vdd vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xreset_sum_p_dummy_n sumn vss vss vss sg13_lv_nmos w=0.58u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.76u ps=1.76u
xreset_vcmi_dummy_n sumn vdd vdd vdd sg13_lv_pmos w=0.26u l=0.25u ng=1 ad=0.078p as=0.078p pd=1.12u ps=1.12u
xreset_out_n outp rst outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xreset_out_p outp rstb outn vdd sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xreset_vcm_n_p outp rst vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xreset_vcm_p_p outp rstb vcm vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xreset_vcm_n_n outn rst vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xreset_vcm_p_n outn rstb vcm vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xreset_cmc cmc rst vbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* common-mode feedback
* Cc = 0.1 pF, Cr = 50 fF
xcc_p1 cmc outp cap_cmim w=5.72u l=5.72u
xcc_p2 cmc outp cap_cmim w=5.72u l=5.72u
xcc_n1 cmc outn cap_cmim w=5.72u l=5.72u
xcc_n2 cmc outn cap_cmim w=5.72u l=5.72u
xcr_p refresh_cmc_p refresh_out_p cap_cmim w=5.72u l=5.72u
xcr_n refresh_cmc_n refresh_out_n cap_cmim w=5.72u l=5.72u
* refresh switches, Cr settles within 0.1 us at ss_cold
xrefresh_vcm_n_p refresh_out_p phi1 vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_vcm_p_p refresh_out_p phi1b vcm vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_out_n_p refresh_out_p phi2 outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_out_p_p refresh_out_p phi2b outp vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_vbn_p refresh_cmc_p phi1 vbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_cmc_p refresh_cmc_p phi2 cmc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_vcm_n_n refresh_out_n phi1 vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_vcm_p_n refresh_out_n phi1b vcm vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_out_n_n refresh_out_n phi2 outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_out_p_n refresh_out_n phi2b outn vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_vbn_n refresh_cmc_n phi1 vbn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xrefresh_cmc_n refresh_cmc_n phi2 cmc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

.ends sc2
