* DAC switch drive, gated by phi2d

.subckt dacdrive bit bitb phi2d dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss vdd vss

* dacp_vdd_b = NAND(phi2d, bit)
* 100 fF of DAC switch gates, edges under 1 ns at ss_cold
xpvdd_pa dacp_vdd_b phi2d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xpvdd_pb dacp_vdd_b bit vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xpvdd_na dacp_vdd_b phi2d pvdd_stack vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xpvdd_nb pvdd_stack bit vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u

* dacn_vdd_b = NAND(phi2d, bitb)
xnvdd_pa dacn_vdd_b phi2d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xnvdd_pb dacn_vdd_b bitb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xnvdd_na dacn_vdd_b phi2d nvdd_stack vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xnvdd_nb nvdd_stack bitb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u

* dacp_vss = AND(phi2d, bitb)
* small NAND, the inverter drives the 100 fF
xpvss_pa pvss_nand phi2d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xpvss_pb pvss_nand bitb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xpvss_na pvss_nand phi2d pvss_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xpvss_nb pvss_stack bitb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xpvss_ip dacp_vss pvss_nand vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xpvss_in dacp_vss pvss_nand vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

* dacn_vss = AND(phi2d, bit)
xnvss_pa nvss_nand phi2d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xnvss_pb nvss_nand bit vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xnvss_na nvss_nand phi2d nvss_stack vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xnvss_nb nvss_stack bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
xnvss_ip dacn_vss nvss_nand vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xnvss_in dacn_vss nvss_nand vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u

.ends dacdrive
