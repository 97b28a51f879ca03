* sc1 whose up follower of the negative half has lost its OTA input beside the twin node
.subckt sc1 inp inn platep platen vdd vss
xtwin_down_in_twin_p twin_down_mirror_p twin_down_p twin_down_tail_p vss sg13_lv_nmos w=1u l=2u
xtwin_up_in_twin_p twin_up_mirror_p twin_up_p twin_up_tail_p vdd sg13_lv_pmos w=1u l=2u
xtwin_down_in_twin_n twin_down_mirror_n twin_down_n twin_down_tail_n vss sg13_lv_nmos w=1u l=2u
xtwin_up_in_twin_n twin_up_mirror_n twin_ref_n twin_up_tail_n vdd sg13_lv_pmos w=1u l=2u
.ends sc1
