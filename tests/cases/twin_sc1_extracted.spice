* sc1 as extracted: flat, devices renumbered, source and drain in either order
.subckt sc1 inp inn platep platen vdd vss
X0 vss vss cap_cmim l=18.2u w=18.2u
X1 twin_down_tail_p twin_down_p twin_down_mirror_p vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=2u
X2 twin_up_mirror_p twin_up_p twin_up_tail_p vdd sg13_lv_pmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=2u
X3 twin_down_mirror_n twin_down_n twin_down_tail_n vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=2u
X4 twin_up_tail_n twin_up_n twin_up_mirror_n vdd sg13_lv_pmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=1u l=2u
X5 twin_up_out_n vdd twin_up_n vss sg13_lv_nmos ad=0.045p pd=0.9u as=0.045p ps=0.9u w=0.15u l=0.13u
C0 twin_down_p vss 1.5f
.ends
