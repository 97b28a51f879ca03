* Second-integrator OTA: ota1 at a quarter of the current

.subckt ota2 inp inn outp outn cmc vbn vbnc vbp vbpc vdd vss

* tail, 1 uA, half the vbp diode
Xtail tail vbp vdd vdd sg13_lv_pmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* input pair, 0.5 uA each, the ota1 density in 6 fingers
* The n-well goes to vdd, not to the tail. The well-to-substrate junction then
* loads vdd, and the junction current on the tail flows in from the well, where
* the sense mirror below can take it out. The body effect costs about 35 mV of
* Vsg and still leaves about 0.2 V across the tail at ss_cold with 0.432 V in.
Xinp foldn inp tail vdd sg13_lv_pmos w=10u l=1u ng=6 ad=1.9p as=2.4p pd=12.28u ps=16.21u
Xinn foldp inn tail vdd sg13_lv_pmos w=10u l=1u ng=6 ad=1.9p as=2.4p pd=12.28u ps=16.21u

* folding sinks on cmc, 1 uA, a copy of the vbn diode of the bias cell so cmc = vbn at balance
* L = 10 um because NMOS output resistance in this kit is poor at short length
Xsinkp sinkp cmc vss vss sg13_lv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xsinkn sinkn cmc vss vss sg13_lv_nmos w=8u l=10u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* sink cascodes, 1 uA, a quarter of the fold cascode W/L at twice its current
* They share vbnc with the fold cascodes, and their higher Vgs leaves about
* 0.2 V across the sinks. A plain two-device NMOS stack does not reach 60 dB
* at the hot corners, so the sink itself is cascoded.
Xmidp foldp vbnc sinkp vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmidn foldn vbnc sinkn vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* fold cascodes, 0.5 uA
Xcascnp outp vbnc foldp vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xcascnn outn vbnc foldn vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* top sources, 0.5 uA, a quarter of the vbp diode
Xtopp topp vbp vdd vdd sg13_lv_pmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xtopn topn vbp vdd vdd sg13_lv_pmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* PMOS cascodes, 0.5 uA
Xcascpp outp vbpc topp vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xcascpn outn vbpc topn vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output dummies, minimum width
* The NMOS dummy sits beside the PMOS cascode drain and sinks the junction
* current that drain drives into the output (0.31 nA at ff_hot). The PMOS dummy
* sits beside the NMOS cascode drain and sources current back. Its length
* (0.21 um) makes the four currents on the node add to zero at ff_hot: 0.31 nA
* in from the PMOS drain, 1.6 nA out through the NMOS dummy, 1.3 nA in through
* the PMOS dummy, 0.01 nA out through the NMOS drain. Their channel conductance
* is part of the output resistance.
Xdumnp outp vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdumpp outp vdd vdd vdd sg13_lv_pmos w=0.15u l=0.21u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdumnn outn vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdumpn outn vdd vdd vdd sg13_lv_pmos w=0.15u l=0.21u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* tail leakage sense, a copy of one input device with its gate at vdd
* The n-well at vdd drives junction current into the tail through three source
* diffusions (2.4 um^2 each) and the tail drain, about four times the sense
* drain (1.9 um^2). The sense drain collects its own junction current and the
* 1:4 mirror sinks four times that from the tail, so the two cancel.
Xsense leak vdd tail vdd sg13_lv_pmos w=10u l=1u ng=6 ad=1.9p as=2.4p pd=12.28u ps=16.21u

* sense mirror, 1:4, minimum devices
Xmirin leak leak vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xmir1 tail leak vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xmir2 tail leak vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xmir3 tail leak vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xmir4 tail leak vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* mirror dummies
* With almost no input the four mirror outputs sit at Vgs near 0 and each
* sinks its own off current from the tail. Each PMOS dummy sources the same
* current back (L = 0.14 um sets the match at ff_hot).
Xdummir1 tail vdd vdd vdd sg13_lv_pmos w=0.15u l=0.14u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdummir2 tail vdd vdd vdd sg13_lv_pmos w=0.15u l=0.14u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdummir3 tail vdd vdd vdd sg13_lv_pmos w=0.15u l=0.14u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdummir4 tail vdd vdd vdd sg13_lv_pmos w=0.15u l=0.14u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends ota2
