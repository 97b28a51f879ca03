* StrongARM comparator with SR latch and reset-gated enable

.subckt comparator inp inn phi1 rst rstb bit bitb vdd vss

* enable latch
* The StrongARM may evaluate only at a rising phi1 edge that follows a phase 2
* with rst low. rst clears the latch at once, and it is set only while phi1
* and rst are both low, so a release in the middle of phase 1 waits for the
* next phase 2 and the first phase 2 after reset still applies bit = 0.
* request = NOR(phi1, rst), enable = NOR(rst, enableb), enableb = NOR(request, enable)
xrequest_pa request_stack phi1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrequest_pb request rst request_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrequest_na request phi1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrequest_nb request rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xenable_pa enable_stack rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xenable_pb enable enableb enable_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xenable_na enable rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xenable_nb enable enableb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xenableb_pa enableb_stack request vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xenableb_pb enableb enable enableb_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xenableb_na enableb request vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xenableb_nb enableb enable vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* 10 fF on each latch node, so that a long time step cannot tip the latch
xenable_c enable vss cap_cmim w=2.6u l=2.6u
xenableb_c enableb vss cap_cmim w=2.6u l=2.6u

* evaluation clock, phi1 while enabled
* drives the tail and four precharge gates, about 10 fF
xstrobe_nand_pa strobeb phi1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xstrobe_nand_pb strobeb enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xstrobe_nand_na strobeb phi1 strobe_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xstrobe_nand_nb strobe_stack enable vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xstrobe_inv_p strobe strobeb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xstrobe_inv_n strobe strobeb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

* StrongARM tail
* short channel, it is the only path to vss in phase 2
xtail tail strobe vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* input pair
* L = 0.5 um lowers the threshold for the 0.54 V common mode at ss_cold
xinp_p drainp inp tail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xinp_n drainn inn tail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* regenerative pair
* inp high pulls drainp and outp down first
xcross_np outp outn drainp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcross_nn outn outp drainn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcross_pp outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xcross_pn outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* precharge
* outputs and inner nodes to vdd, clears the previous decision
xprecharge_outp outp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xprecharge_outn outn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xprecharge_drainp drainp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xprecharge_drainn drainn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* regeneration nodes, 10 fF each
* Slower by a fraction of a ns, and a long time step cannot tip them.
xoutp_c outp vss cap_cmim w=2.6u l=2.6u
xoutn_c outn vss cap_cmim w=2.6u l=2.6u

* drain and tail nodes, 10 fF each
* Without them the modulator transient stopped with "timestep too small"
* at some decisions. They add at most 0.2 ns to a decision (comparator_check).
xdrainp_c drainp vss cap_cmim w=2.6u l=2.6u
xdrainn_c drainn vss cap_cmim w=2.6u l=2.6u
xtail_c tail vss cap_cmim w=2.6u l=2.6u

* decision detectors
* Skewed towards a low threshold, so only a real decision trips them and
* the common-mode dip of a slow 1 mV decision does not.
xdetect_p_p setbit outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xdetect_p_n setbit outp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xdetect_n_p clrbit outn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xdetect_n_n clrbit outn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

* SR latch, NOR type
* A NOR latch can only fall into bit = bitb = 0, never into both high.
* bit = NOR(clrbit, bitb, rst), bitb = NOR(setbit, bit) or 1 while rstb is low
* series PMOS sized up, outputs drive the dacdrive gates
xbit_pa bit_stack1 clrbit vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xbit_pb bit_stack2 bitb bit_stack1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xbit_pc bit rst bit_stack2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xbit_na bit clrbit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xbit_nb bit bitb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xbit_nc bit rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xbitb_pa bitb_stack1 setbit vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u
xbitb_pb bitb bit bitb_stack1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u
xbitb_pc bitb rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xbitb_na bitb setbit bitb_stack2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xbitb_nb bitb bit bitb_stack2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xbitb_nc bitb_stack2 rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
* 10 fF on each latch node
xbit_c bit vss cap_cmim w=2.6u l=2.6u
xbitb_c bitb vss cap_cmim w=2.6u l=2.6u

.ends comparator
