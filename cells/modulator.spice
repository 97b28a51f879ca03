* ishotdeltasigma modulator, parent of the leaf cells
.subckt modulator inp inn clk rst ibias bit vdd vss

* bias and references
xbias ibias vbn vbnc vbp vbpc vdd vss bias
xreference vcm vcmi vlift vdd vss reference

* clocks
xclockgen clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rstb vdd vss clockgen

* first integrator
xsc1 inp inn plate1p plate1n sum1p sum1n y1p y1n cmc1 vbn vcm vcmi vlift
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd vss sc1
xota1 sum1n sum1p y1p y1n cmc1 vbn vbnc vbp vbpc vdd vss ota1

* second integrator
xsc2 y1p y1n sum2p sum2n y2p y2n cmc2 vbn vcm vcmi
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd vss sc2
xota2 sum2n sum2p y2p y2n cmc2 vbn vbnc vbp vbpc vdd vss ota2

* quantiser and feedback
xcomparator y2p y2n phi1 rst rstb bit bitb vdd vss comparator
xdacdrive bit bitb phi2d dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss vdd vss dacdrive

* wire loads between blocks
cw_phi1 phi1 vss 20f
cw_phi1b phi1b vss 20f
cw_phi1d phi1d vss 20f
cw_phi1db phi1db vss 20f
cw_phi2 phi2 vss 20f
cw_phi2b phi2b vss 20f
cw_phi2d phi2d vss 20f
cw_phi2db phi2db vss 20f
cw_rst rst vss 20f
cw_rstb rstb vss 20f
cw_dacpu dacp_vdd_b vss 15f
cw_dacpd dacp_vss vss 15f
cw_dacnu dacn_vdd_b vss 15f
cw_dacnd dacn_vss vss 15f
cw_bit bit vss 10f
cw_bitb bitb vss 10f
cw_y1p y1p vss 10f
cw_y1n y1n vss 10f
cw_y2p y2p vss 5f
cw_y2n y2n vss 5f
cw_vcm vcm vss 20f
cw_vcmi vcmi vss 20f
cw_vlift vlift vss 10f
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f
cw_vbp vbp vss 10f
cw_vbpc vbpc vss 10f
cw_cmc1 cmc1 vss 3f
cw_cmc2 cmc2 vss 2f
cw_sum1p sum1p vss 5f
cw_sum1n sum1n vss 5f
cw_sum2p sum2p vss 3f
cw_sum2n sum2n vss 3f
.ends modulator
