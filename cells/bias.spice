* Bias for both OTAs, all from the 2 uA bench current

.subckt bias ibias vbn vbnc vbp vbpc vdd vss

* input diode, 2 uA
Xdiode ibias ibias vss vss sg13_lv_nmos w=8u l=5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* vbpc, 1 uA into a strong-inversion PMOS diode
* W/L = 1/4 puts its Vsg about 0.2 V above the OTA cascode Vsg, which is the
* drain-source voltage left to the top sources. The simple mirror runs 3 to
* 20 % high from NMOS output conductance, which moves vbpc by under 20 mV.
Xpcsink vbpc ibias vss vss sg13_lv_nmos w=4u l=5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xpcdiode vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* vbnc, 1 uA from a copy of the vbpc diode into a PMOS level device to vss
* Unlike an NMOS diode, this Vsg stays between 0.48 and 0.61 V over the corners,
* which is where the two stacked NMOS cascodes of the OTAs have their best gain.
* The level device sits in its own n-well tied to its source.
Xncsource vbnc vbpc vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xnclevel vss vss vbnc vbnc sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vbp, 2 uA, cascoded sink into a diode equal to an ota1 top source
Xpsink psink ibias vss vss sg13_lv_nmos w=8u l=5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
Xpcasc vbp vbnc psink vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpdiode vbp vbp vdd vdd sg13_lv_pmos w=24u l=6u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* vbn, 1 uA from half a vbp diode with a vbpc cascode, like the OTA top sources
* The diode below is a replica of an OTA sink and its vbnc cascode at the same
* density, so an OTA whose currents all come from vbp balances at cmc = vbn.
Xnsource nsource vbp vdd vdd sg13_lv_pmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
Xnpcasc vbn vbpc nsource vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xncasc vbn vbnc ndiode vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xndiode ndiode vbn vss vss sg13_lv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* vbn decoupling, one 30 um cmim unit, since the CMFB refresh capacitors charge from vbn
Xdecap vbn vss cap_cmim w=30u l=30u

.ends bias
