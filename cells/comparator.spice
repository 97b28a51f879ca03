* StrongARM comparator with SR latch and reset-gated enable

.subckt comparator inp inn phi1 rst rstb bit bitb vdd vss

* local phi1 complement
xphi1_inv_p phi1_local_b phi1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xphi1_inv_n phi1_local_b phi1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* slave clock of the enable flip-flop, open only once phi1 has been low for a while
* The enable must not rise while phi1 is still falling, or the strobe gate
* passes a glitch that evaluates the latch at the start of phase 2. A slow
* copy of phi1 holds the slave shut for a few ns after phi1 falls.
* L = 1 um inverters for about 2 ns at tt
xphi1_slow1_p phi1_slow_b phi1_local_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xphi1_slow1_n phi1_slow_b phi1_local_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xphi1_slow2_p phi1_slow phi1_slow_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xphi1_slow2_n phi1_slow phi1_slow_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* slave_open = NOR(phi1, phi1_slow)
xopen_pa open_stack phi1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xopen_pb slave_open phi1_slow open_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xopen_na slave_open phi1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xopen_nb slave_open phi1_slow vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xopen_inv_p slave_open_b slave_open vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xopen_inv_n slave_open_b slave_open vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* enable flip-flop
* Takes rst while phi1 is high, passes it on once phi1 has fallen, and is
* cleared by rst at once. The comparator therefore evaluates only after a
* whole phase 2 with rst low, never at the phi1 edge that follows a release
* in the middle of phase 1, and never at the fall of phi1.
* minimum devices, static logic
xmaster_pass_n master phi1 rst vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmaster_pass_p master phi1_local_b rst vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmaster_nor_pa master_stack master vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmaster_nor_pb ready rst master_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmaster_nor_na ready master vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmaster_nor_nb ready rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmaster_inv_p readyb ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xmaster_inv_n readyb ready vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmaster_hold_n master phi1_local_b readyb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xmaster_hold_p master phi1 readyb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xslave_pass_n slave slave_open readyb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xslave_pass_p slave slave_open_b readyb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xslave_nor_pa slave_stack slave vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xslave_nor_pb enable rst slave_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xslave_nor_na enable slave vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xslave_nor_nb enable rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xslave_inv_p enableb enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xslave_inv_n enableb enable vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xslave_hold_n slave slave_open_b enableb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xslave_hold_p slave slave_open enableb vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* decision lock
* Once either detector fires, a NOR latch (cleared while phi1 is low) takes the
* strobe down, so the StrongARM precharges for the rest of phase 1 and cannot
* be flipped by edges near the fall of phi1. The two L = 1 um inverters give
* the SR latch below time to take the decision first.
xany_nor_pa any_stack setbit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xany_nor_pb anyb clrbit any_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xany_nor_na anyb setbit vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xany_nor_nb anyb clrbit vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xany_inv_p any anyb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xany_inv_n any anyb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xany_slow1_p any_slow_b any vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xany_slow1_n any_slow_b any vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xany_slow2_p any_slow any_slow_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xany_slow2_n any_slow any_slow_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
* any = OR(setbit, clrbit), any_slow the same two slow inversions later
* decided = NOR(phi1_local_b, decidedb), decidedb = NOR(any_slow, decided)
xdecided_pa decided_stack phi1_local_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xdecided_pb decided decidedb decided_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xdecided_na decided phi1_local_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xdecided_nb decided decidedb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xdecidedb_pa decidedb_stack any_slow vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xdecidedb_pb decidedb decided decidedb_stack vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xdecidedb_na decidedb any_slow vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xdecidedb_nb decidedb decided vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u

* evaluation clock, phi1 and enable until the decision is locked
* drives the tail and four precharge gates, about 10 fF
xstrobe_nand_pa strobeb phi1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xstrobe_nand_pb strobeb enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xstrobe_nand_pc strobeb decidedb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xstrobe_nand_na strobeb phi1 strobe_stack vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.5u ps=1.5u
xstrobe_nand_nb strobe_stack enable strobe_stack2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.5u ps=1.5u
xstrobe_nand_nc strobe_stack2 decidedb vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.135p as=0.135p pd=1.5u ps=1.5u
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

* wire loads
cw_inp inp vss 2f
cw_inn inn vss 2f
cw_phi1 phi1 vss 2f
cw_rst rst vss 2f
cw_rstb rstb vss 2f
cw_phi1_local_b phi1_local_b vss 1f
cw_phi1_slow_b phi1_slow_b vss 0.5f
cw_phi1_slow phi1_slow vss 0.5f
cw_open_stack open_stack vss 0.2f
cw_slave_open slave_open vss 0.5f
cw_slave_open_b slave_open_b vss 0.5f
cw_master master vss 0.5f
cw_master_stack master_stack vss 0.5f
cw_ready ready vss 0.5f
cw_readyb readyb vss 0.5f
cw_slave slave vss 0.5f
cw_slave_stack slave_stack vss 0.5f
cw_enable enable vss 0.5f
cw_enableb enableb vss 0.5f
cw_strobeb strobeb vss 0.5f
cw_strobe_stack strobe_stack vss 0.5f
cw_strobe_stack2 strobe_stack2 vss 0.2f
cw_any_stack any_stack vss 0.2f
cw_anyb anyb vss 0.5f
cw_any any vss 0.5f
cw_any_slow_b any_slow_b vss 0.5f
cw_any_slow any_slow vss 0.5f
cw_decided_stack decided_stack vss 0.2f
cw_decided decided vss 0.5f
cw_decidedb_stack decidedb_stack vss 0.2f
cw_decidedb decidedb vss 0.5f
cw_strobe strobe vss 1f
cw_tail tail vss 0.5f
cw_drainp drainp vss 0.5f
cw_drainn drainn vss 0.5f
cw_outp outp vss 0.5f
cw_outn outn vss 0.5f
cw_setbit setbit vss 0.5f
cw_clrbit clrbit vss 0.5f
cw_bit_stack1 bit_stack1 vss 0.2f
cw_bit_stack2 bit_stack2 vss 0.2f
cw_bitb_stack1 bitb_stack1 vss 0.2f
cw_bitb_stack2 bitb_stack2 vss 0.2f
cw_bit bit vss 2f
cw_bitb bitb vss 2f

.ends comparator
