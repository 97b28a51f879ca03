* Two-phase non-overlapping clock generator with delayed phases and reset inverter

.subckt clockgen clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rstb vdd vss

* clock input buffer
* minimum inverters, the bench clock has 5 ns edges
xclock_in_p clock_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xclock_in_n clock_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xclock_buf_p clock clock_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xclock_buf_n clock clock_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* cross-coupled NOR pair
* The feedback is taken from the driven phi1d and phi2d outputs, so a phase can
* only start once the delayed phase of the other set has really fallen.
* series PMOS twice the NMOS width, one NOR drives a single long-L gate
xnor1_pa nor1_stack clock_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xnor1_pb set1 phi2d nor1_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xnor1_na set1 clock_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xnor1_nb set1 phi2d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xnor2_pa nor2_stack clock vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xnor2_pb set2 phi1d nor2_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xnor2_na set2 clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xnor2_nb set2 phi1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* non-overlap delay, set 1
* L = 2 um into a 9 um cmim square, about 7 ns at ff_hot
xgap1_p gap1 set1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xgap1_n gap1 set1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xgap1_c gap1 vss cap_cmim w=9u l=9u
* restores the slow edge
xrestore1_p phase1 gap1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xrestore1_n phase1 gap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xsplit1_p phase1_b phase1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xsplit1_n phase1_b phase1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* phi1 and phi1b drivers
* 150 fF each, edges near 2 ns at ss_cold
xdrive_phi1_p phi1 phase1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xdrive_phi1_n phi1 phase1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xdrive_phi1b_p phi1b phase1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xdrive_phi1b_n phi1b phase1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

* bottom-plate delay, set 1
* L = 2 um into a 7 um cmim square, about 5 ns at ff_hot
xdelay1_p delay1 phase1_b vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xdelay1_n delay1 phase1_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xdelay1_c delay1 vss cap_cmim w=7u l=7u
xrestore1d_p phase1d_b delay1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xrestore1d_n phase1d_b delay1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xsplit1d_p phase1d phase1d_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xsplit1d_n phase1d phase1d_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* phi1d and phi1db drivers
* 150 fF each
xdrive_phi1d_p phi1d phase1d_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xdrive_phi1d_n phi1d phase1d_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xdrive_phi1db_p phi1db phase1d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xdrive_phi1db_n phi1db phase1d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

* non-overlap delay, set 2
xgap2_p gap2 set2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xgap2_n gap2 set2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xgap2_c gap2 vss cap_cmim w=9u l=9u
xrestore2_p phase2 gap2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xrestore2_n phase2 gap2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xsplit2_p phase2_b phase2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xsplit2_n phase2_b phase2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* phi2 and phi2b drivers
* 150 fF each
xdrive_phi2_p phi2 phase2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xdrive_phi2_n phi2 phase2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xdrive_phi2b_p phi2b phase2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xdrive_phi2b_n phi2b phase2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

* bottom-plate delay, set 2
xdelay2_p delay2 phase2_b vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xdelay2_n delay2 phase2_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u
xdelay2_c delay2 vss cap_cmim w=7u l=7u
xrestore2d_p phase2d_b delay2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xrestore2d_n phase2d_b delay2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xsplit2d_p phase2d phase2d_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xsplit2d_n phase2d phase2d_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u

* phi2d and phi2db drivers
* phi2d 100 fF, phi2db kept equal for a matched pair
xdrive_phi2d_p phi2d phase2d_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xdrive_phi2d_n phi2d phase2d_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u
xdrive_phi2db_p phi2db phase2d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xdrive_phi2db_n phi2db phase2d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

* reset inverter
* 150 fF of switch gates, same driver as the phases
xreset_inv_p rstb rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xreset_inv_n rstb rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

* wire loads
cw_clk clk vss 2f
cw_rst rst vss 2f
cw_clock_b clock_b vss 1f
cw_clock clock vss 1f
cw_nor1_stack nor1_stack vss 0.5f
cw_nor2_stack nor2_stack vss 0.5f
cw_set1 set1 vss 1f
cw_set2 set2 vss 1f
cw_gap1 gap1 vss 1f
cw_gap2 gap2 vss 1f
cw_phase1 phase1 vss 1f
cw_phase1_b phase1_b vss 1f
cw_phase2 phase2 vss 1f
cw_phase2_b phase2_b vss 1f
cw_delay1 delay1 vss 1f
cw_delay2 delay2 vss 1f
cw_phase1d_b phase1d_b vss 1f
cw_phase1d phase1d vss 1f
cw_phase2d_b phase2d_b vss 1f
cw_phase2d phase2d vss 1f
cw_phi1 phi1 vss 2f
cw_phi1b phi1b vss 2f
cw_phi1d phi1d vss 2f
cw_phi1db phi1db vss 2f
cw_phi2 phi2 vss 2f
cw_phi2b phi2b vss 2f
cw_phi2d phi2d vss 2f
cw_phi2db phi2db vss 2f
cw_rstb rstb vss 2f

.ends clockgen
