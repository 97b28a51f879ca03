* sc1 with the four follower OTAs of the leakage twin, shortened
.subckt sc1 inp inn platep platen twin_other vdd vss
xdac_down_dummy_p twin_down_p vss vss vss sg13_lv_nmos w=0.15u l=0.13u
xtwin_down_in_twin_p twin_down_mirror_p twin_down_p twin_down_tail_p vss sg13_lv_nmos w=1u l=2u
xtwin_down_in_ref_p twin_down_gate_p twin_ref_p twin_down_tail_p vss sg13_lv_nmos w=1u l=2u
xtwin_up_in_twin_p twin_up_mirror_p twin_up_p twin_up_tail_p vdd sg13_lv_pmos w=1u l=2u
xtwin_up_in_ref_p twin_up_gate_p twin_ref_p twin_up_tail_p vdd sg13_lv_pmos w=1u l=2u
xtwin_down_in_twin_n twin_down_mirror_n twin_down_n twin_down_tail_n vss sg13_lv_nmos
+ w=1u l=2u
xtwin_up_in_twin_n twin_up_mirror_n twin_up_n twin_up_tail_n vdd sg13_lv_pmos w=1u l=2u
xtwin_down_cap_p twin_down_p vss cap_cmim w=18.2u l=18.2u
.ends sc1

.subckt sc1_bare inp inn platep platen vdd vss
xcopy twin_down_mirror_p twin_down_p twin_down_tail_p vss sg13_lv_nmos w=1u l=2u
.ends sc1_bare
