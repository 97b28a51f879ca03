* Two-phase non-overlapping clock generator with delayed phases and reset inverter

.subckt clockgen clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rstb vdd vss

* clock input buffer
* minimum inverters, the bench clock has 5 ns edges
xclock_in_p clock_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclock_in_n clock_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xclock_buf_p clock clock_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xclock_buf_n clock clock_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* cross-coupled NOR pair
* The feedback is taken from the driven phi1d and phi2d outputs, so a phase can
* only start once the delayed phase of the other set has really fallen.
xnor1_pa nor1_stack clock_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnor1_pb set1 phi2d nor1_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnor1_na set1 clock_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor1_nb set1 phi2d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor2_pa nor2_stack clock vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnor2_pb set2 phi1d nor2_stack vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xnor2_na set2 clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnor2_nb set2 phi1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* non-overlap delay, set 1
* Three L = 2 um inverters, each into 10 fF of cmim, about 2.6 ns a stage at
* ff_hot. Every stage switches with a clean edge, which keeps the transient's
* time step long where one RC ramp into a single inverter did not.
xgap1a_p gap1a set1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xgap1a_n gap1a set1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgap1a_c gap1a vss cap_cmim w=2.6u l=2.6u
xgap1b_p gap1b gap1a vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xgap1b_n gap1b gap1a vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgap1b_c gap1b vss cap_cmim w=2.6u l=2.6u
xgap1c_p phase1_b gap1b vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xgap1c_n phase1_b gap1b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgap1c_c phase1_b vss cap_cmim w=2.6u l=2.6u
xsplit1_p phase1 phase1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xsplit1_n phase1 phase1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* phi1 and phi1b drivers
* 150 fF each, edges near 2 ns at ss_cold
xdrive_phi1_p phi1 phase1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdrive_phi1_n phi1 phase1_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdrive_phi1b_p phi1b phase1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdrive_phi1b_n phi1b phase1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* bottom-plate delay, set 1
* two slow stages, as in the non-overlap delay
xdelay1a_p delay1 phase1_b vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdelay1a_n delay1 phase1_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdelay1a_c delay1 vss cap_cmim w=2.6u l=2.6u
xdelay1b_p phase1d_b delay1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdelay1b_n phase1d_b delay1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdelay1b_c phase1d_b vss cap_cmim w=2.6u l=2.6u
xsplit1d_p phase1d phase1d_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xsplit1d_n phase1d phase1d_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* phi1d and phi1db drivers
xdrive_phi1d_p phi1d phase1d_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdrive_phi1d_n phi1d phase1d_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdrive_phi1db_p phi1db phase1d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdrive_phi1db_n phi1db phase1d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* non-overlap delay, set 2
xgap2a_p gap2a set2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xgap2a_n gap2a set2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgap2a_c gap2a vss cap_cmim w=2.6u l=2.6u
xgap2b_p gap2b gap2a vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xgap2b_n gap2b gap2a vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgap2b_c gap2b vss cap_cmim w=2.6u l=2.6u
xgap2c_p phase2_b gap2b vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xgap2c_n phase2_b gap2b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgap2c_c phase2_b vss cap_cmim w=2.6u l=2.6u
xsplit2_p phase2 phase2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xsplit2_n phase2 phase2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* phi2 and phi2b drivers
xdrive_phi2_p phi2 phase2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdrive_phi2_n phi2 phase2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdrive_phi2b_p phi2b phase2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdrive_phi2b_n phi2b phase2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* bottom-plate delay, set 2
xdelay2a_p delay2 phase2_b vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdelay2a_n delay2 phase2_b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdelay2a_c delay2 vss cap_cmim w=2.6u l=2.6u
xdelay2b_p phase2d_b delay2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdelay2b_n phase2d_b delay2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdelay2b_c phase2d_b vss cap_cmim w=2.6u l=2.6u
xsplit2d_p phase2d phase2d_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xsplit2d_n phase2d phase2d_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* phi2d and phi2db drivers
* phi2d 100 fF, phi2db kept equal for a matched pair
xdrive_phi2d_p phi2d phase2d_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdrive_phi2d_n phi2d phase2d_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdrive_phi2db_p phi2db phase2d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdrive_phi2db_n phi2db phase2d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* reset inverter
* 150 fF of switch gates, same driver as the phases
xreset_inv_p rstb rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xreset_inv_n rstb rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends clockgen
