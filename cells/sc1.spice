* First integrator switched-capacitor network: Cs1, Ci1, output load, reset and CMFB capacitors

.subckt sc1 inp inn platep platen sump sumn outp outn cmc vbn vcm vcmi vlift
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd vss

* positive half, sampling plate
* 49 kOhm at most from 0.4 to 0.7 V at ss_cold, PMOS at 0.25 um for its lower threshold
xin_n_p platep phi1d inp vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
xin_p_p platep phi1db inp vdd sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
* DAC switches, narrow so that the plate steps slower than the summing-node gate
* passes the charge on, which keeps the top plate above vss
xdac_up_p platep dacp_vdd_b vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xdac_down_p platep dacp_vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* leakage twin of platep
* Each DAC switch has an off copy on a twin node that a follower holds at the
* input voltage. The follower's output stack then carries exactly the copy's
* current, and a second stack on the same gate returns that current to the plate.
xdac_down_dummy_p twin_down_p vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xdac_up_dummy_p twin_up_p vdd vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
* junction copies of the input gate's diffusion on the plate
* Source and drain both sit on the twin node, so the channel carries nothing,
* and half the width gives the same junction edge and area.
xin_n_dummy_p twin_down_p vss twin_down_p vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.225p as=0.225p pd=2.1u ps=2.1u
xin_p_dummy_p twin_up_p vdd twin_up_p vdd sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* 0.5 pF makes each twin node the dominant pole of its follower loop
xtwin_down_cap_p twin_down_p vss cap_cmim w=18.2u l=18.2u
xtwin_up_cap_p twin_up_p vss cap_cmim w=18.2u l=18.2u

* follower reference, inp held while phi1d is high
* The plate's charging current at the start of phase 1 pulls inp by tens of mV
* for a few hundred ns. Followed, that would move the twin nodes, whose 0.5 pF
* the stacks can only charge with currents of the order of the leakage.
xtwin_hold_n_p inp phi1db twin_ref_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_hold_p_p inp phi1d twin_ref_p vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_hold_cap_p twin_ref_p vss cap_cmim w=18.2u l=18.2u

* down follower: PMOS stacks from vdd
* L = 4 um keeps a stack's floor, gate at vdd, under a tenth of the dummy's
* current at ff_hot and tt.
xtwin_down_out_top_p twin_down_out_mid_p twin_down_gate_p vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_out_bot_p twin_down_out_p twin_down_gate_p twin_down_out_mid_p vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_copy_top_p twin_down_copy_mid_p twin_down_gate_p vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_copy_bot_p twin_down_copy_p twin_down_gate_p twin_down_copy_mid_p vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* Each stack reaches its node through an NMOS that is always on, so that the
* leakage bench can hold a stack's drain apart from the twin node. NMOS, because
* a PMOS diffusion would add its junction current to the stack's floor.
xtwin_down_out_on_p twin_down_out_p vdd twin_down_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_copy_on_p twin_down_copy_p vdd platep vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* OTA, 30 nA from vbn at tt, twin node on the diode side
* The inputs have L = 2 um for their low threshold, which reaches down to
* 0.25 VDD of input at ss_hot. The short load keeps the OTA's gain near 50 dB,
* which leaves 62 deg of margin at ff_hot on the drawn cell, where the gate
* node carries about 8 fF of wiring.
xtwin_down_in_twin_p twin_down_mirror_p twin_down_p twin_down_tail_p vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xtwin_down_in_ref_p twin_down_gate_p twin_ref_p twin_down_tail_p vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xtwin_down_load_p twin_down_mirror_p twin_down_mirror_p vdd vdd sg13_lv_pmos w=0.15u l=0.18u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_load_out_p twin_down_gate_p twin_down_mirror_p vdd vdd sg13_lv_pmos w=0.15u l=0.18u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_tail_p twin_down_tail_p vbn vss vss sg13_lv_nmos w=0.32u l=10u ng=1 ad=0.096p as=0.096p pd=1.24u ps=1.24u

* up follower: NMOS stacks to vlift
* With their sources at 0.1 VDD, a gate at vss is 0.1 VDD below its source,
* which brings a stack's floor to 0.05 of the dummy's current at ff_hot. On vss
* two stacked minimum NMOS still carried half of it. A plate below vlift would
* make the copy conduct backwards, so in phase 2 its current goes to inp.
xtwin_up_out_bot_p twin_up_out_mid_p twin_up_gate_p vlift vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_out_top_p twin_up_out_p twin_up_gate_p twin_up_out_mid_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_copy_bot_p twin_up_copy_mid_p twin_up_gate_p vlift vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_copy_top_p twin_up_copy_p twin_up_gate_p twin_up_copy_mid_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* output and return switches, alike on both stacks so that their junctions match
xtwin_up_out_on_p twin_up_out_p vdd twin_up_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* also brings the twin node to the input during reset, since only the dummy
* could pull it up from vss
xtwin_up_out_rst_p twin_up_out_p rst inp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_copy_plate_p twin_up_copy_p phi2db platep vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_copy_input_p twin_up_copy_p phi2d inp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* OTA, 30 nA from the PMOS tail bias at tt
* The 0.15/0.13 um load idles near the stack's gate at ff_hot, which keeps
* the offset there under 3 mV.
xtwin_up_in_twin_p twin_up_mirror_p twin_up_p twin_up_tail_p vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xtwin_up_in_ref_p twin_up_gate_p twin_ref_p twin_up_tail_p vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xtwin_up_load_p twin_up_mirror_p twin_up_mirror_p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_load_out_p twin_up_gate_p twin_up_mirror_p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_tail_p twin_up_tail_p twin_bias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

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
* top-plate dummies, sized as on the plate
xtop_vcmi_dummy_p topp vdd topp vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xtop_sum_n_dummy_p topp vdd topp vdd sg13_lv_pmos w=0.65u l=0.25u ng=1 ad=0.195p as=0.195p pd=1.9u ps=1.9u
xtop_sum_p_dummy_p topp vss topp vss sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.92u ps=2.92u
* summing-node dummies, sized as on the plate
xsum_top_n_dummy_p sump vdd sump vdd sg13_lv_pmos w=0.65u l=0.25u ng=1 ad=0.195p as=0.195p pd=1.9u ps=1.9u
xsum_top_p_dummy_p sump vss sump vss sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.92u ps=2.92u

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

* leakage twin of platen
* Each DAC switch has an off copy on a twin node that a follower holds at the
* input voltage. The follower's output stack then carries exactly the copy's
* current, and a second stack on the same gate returns that current to the plate.
xdac_down_dummy_n twin_down_n vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xdac_up_dummy_n twin_up_n vdd vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
* junction copies of the input gate's diffusion on the plate
* Source and drain both sit on the twin node, so the channel carries nothing,
* and half the width gives the same junction edge and area.
xin_n_dummy_n twin_down_n vss twin_down_n vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.225p as=0.225p pd=2.1u ps=2.1u
xin_p_dummy_n twin_up_n vdd twin_up_n vdd sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
* 0.5 pF makes each twin node the dominant pole of its follower loop
xtwin_down_cap_n twin_down_n vss cap_cmim w=18.2u l=18.2u
xtwin_up_cap_n twin_up_n vss cap_cmim w=18.2u l=18.2u

* follower reference, inn held while phi1d is high
* The plate's charging current at the start of phase 1 pulls inn by tens of mV
* for a few hundred ns. Followed, that would move the twin nodes, whose 0.5 pF
* the stacks can only charge with currents of the order of the leakage.
xtwin_hold_n_n inn phi1db twin_ref_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_hold_p_n inn phi1d twin_ref_n vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_hold_cap_n twin_ref_n vss cap_cmim w=18.2u l=18.2u

* down follower: PMOS stacks from vdd
* L = 4 um keeps a stack's floor, gate at vdd, under a tenth of the dummy's
* current at ff_hot and tt.
xtwin_down_out_top_n twin_down_out_mid_n twin_down_gate_n vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_out_bot_n twin_down_out_n twin_down_gate_n twin_down_out_mid_n vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_copy_top_n twin_down_copy_mid_n twin_down_gate_n vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_copy_bot_n twin_down_copy_n twin_down_gate_n twin_down_copy_mid_n vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* Each stack reaches its node through an NMOS that is always on, so that the
* leakage bench can hold a stack's drain apart from the twin node. NMOS, because
* a PMOS diffusion would add its junction current to the stack's floor.
xtwin_down_out_on_n twin_down_out_n vdd twin_down_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_copy_on_n twin_down_copy_n vdd platen vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* OTA, 30 nA from vbn at tt, twin node on the diode side
* The inputs have L = 2 um for their low threshold, which reaches down to
* 0.25 VDD of input at ss_hot. The short load keeps the OTA's gain near 50 dB,
* which leaves 62 deg of margin at ff_hot on the drawn cell, where the gate
* node carries about 8 fF of wiring.
xtwin_down_in_twin_n twin_down_mirror_n twin_down_n twin_down_tail_n vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xtwin_down_in_ref_n twin_down_gate_n twin_ref_n twin_down_tail_n vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xtwin_down_load_n twin_down_mirror_n twin_down_mirror_n vdd vdd sg13_lv_pmos w=0.15u l=0.18u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_load_out_n twin_down_gate_n twin_down_mirror_n vdd vdd sg13_lv_pmos w=0.15u l=0.18u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_down_tail_n twin_down_tail_n vbn vss vss sg13_lv_nmos w=0.32u l=10u ng=1 ad=0.096p as=0.096p pd=1.24u ps=1.24u

* up follower: NMOS stacks to vlift
* With their sources at 0.1 VDD, a gate at vss is 0.1 VDD below its source,
* which brings a stack's floor to 0.05 of the dummy's current at ff_hot. On vss
* two stacked minimum NMOS still carried half of it. A plate below vlift would
* make the copy conduct backwards, so in phase 2 its current goes to inp.
xtwin_up_out_bot_n twin_up_out_mid_n twin_up_gate_n vlift vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_out_top_n twin_up_out_n twin_up_gate_n twin_up_out_mid_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_copy_bot_n twin_up_copy_mid_n twin_up_gate_n vlift vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_copy_top_n twin_up_copy_n twin_up_gate_n twin_up_copy_mid_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* output and return switches, alike on both stacks so that their junctions match
xtwin_up_out_on_n twin_up_out_n vdd twin_up_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* also brings the twin node to the input during reset, since only the dummy
* could pull it up from vss
xtwin_up_out_rst_n twin_up_out_n rst inn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_copy_plate_n twin_up_copy_n phi2db platen vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_copy_input_n twin_up_copy_n phi2d inn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* OTA, 30 nA from the PMOS tail bias at tt
* The 0.15/0.13 um load idles near the stack's gate at ff_hot, which keeps
* the offset there under 3 mV.
xtwin_up_in_twin_n twin_up_mirror_n twin_up_n twin_up_tail_n vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xtwin_up_in_ref_n twin_up_gate_n twin_ref_n twin_up_tail_n vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xtwin_up_load_n twin_up_mirror_n twin_up_mirror_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_load_out_n twin_up_gate_n twin_up_mirror_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xtwin_up_tail_n twin_up_tail_n twin_bias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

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
* top-plate dummies, sized as on the plate
xtop_vcmi_dummy_n topn vdd topn vdd sg13_lv_pmos w=0.43u l=0.25u ng=1 ad=0.129p as=0.129p pd=1.46u ps=1.46u
xtop_sum_n_dummy_n topn vdd topn vdd sg13_lv_pmos w=0.65u l=0.25u ng=1 ad=0.195p as=0.195p pd=1.9u ps=1.9u
xtop_sum_p_dummy_n topn vss topn vss sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.92u ps=2.92u
* summing-node dummies, sized as on the plate
xsum_top_n_dummy_n sumn vdd sumn vdd sg13_lv_pmos w=0.65u l=0.25u ng=1 ad=0.195p as=0.195p pd=1.9u ps=1.9u
xsum_top_p_dummy_n sumn vss sumn vss sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.92u ps=2.92u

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
* summing-node dummies of the reset switches, sized as on the plate
xreset_sum_n_dummy_p sump vdd sump vdd sg13_lv_pmos w=0.86u l=0.25u ng=1 ad=0.258p as=0.258p pd=2.32u ps=2.32u
xreset_sum_p_dummy_p sump vss sump vss sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.92u ps=2.92u
xreset_vcmi_dummy_p sump vdd sump vdd sg13_lv_pmos w=0.21u l=0.25u ng=1 ad=0.063p as=0.063p pd=1.02u ps=1.02u
xreset_sum_n_dummy_n sumn vdd sumn vdd sg13_lv_pmos w=0.86u l=0.25u ng=1 ad=0.258p as=0.258p pd=2.32u ps=2.32u
xreset_sum_p_dummy_n sumn vss sumn vss sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.92u ps=2.92u
xreset_vcmi_dummy_n sumn vdd sumn vdd sg13_lv_pmos w=0.21u l=0.25u ng=1 ad=0.063p as=0.063p pd=1.02u ps=1.02u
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

* leakage twin bias, 30 nA from vbn into a PMOS diode for the up followers' tails
xtwin_bias_sink twin_bias vbn vss vss sg13_lv_nmos w=0.32u l=10u ng=1 ad=0.096p as=0.096p pd=1.24u ps=1.24u
xtwin_bias_diode twin_bias twin_bias vdd vdd sg13_lv_pmos w=1u l=10u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

.ends sc1
