* First-integrator OTA: fully differential folded cascode, PMOS input pair

.subckt ota1 inp inn outp outn cmc vbn vbnc vbp vbpc vdd vss

* tail, 4 uA, twice the vbp diode
Xtail tail vbp vdd vdd sg13_lv_pmos w=48u l=6u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u

* input pair, 2 uA each, W/L = 40 near weak inversion for gm and low Vsg at ss_cold
* 160 um^2 of gate each for flicker noise, about 1 pF on each summing node
* The n-well goes to vdd, not to the tail. The well-to-substrate junction then
* loads vdd, and the junction current on the tail flows in from the well, where
* the sense mirror below can take it out. The body effect costs about 35 mV of
* Vsg and still leaves about 0.2 V across the tail at ss_cold with 0.432 V in.
Xinp foldn inp tail vdd sg13_lv_pmos w=80u l=2u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.1u
Xinn foldp inn tail vdd sg13_lv_pmos w=80u l=2u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.1u

* folding sinks on cmc, 4 uA, four times the vbn diode of the bias cell so cmc = vbn at balance
* L = 10 um for output resistance and flicker noise (128 um^2 each)
Xsinkp sinkp cmc vss vss sg13_lv_nmos w=32u l=10u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
Xsinkn sinkn cmc vss vss sg13_lv_nmos w=32u l=10u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

* sink cascodes, 4 uA, a quarter of the fold cascode W/L at twice its current
* They share vbnc with the fold cascodes, and their higher Vgs leaves about
* 0.2 V across the sinks. A plain two-device NMOS stack does not reach 60 dB
* at the hot corners, so the sink itself is cascoded.
Xmidp foldp vbnc sinkp vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xmidn foldn vbnc sinkn vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* fold cascodes, 2 uA, wide for weak inversion and low Vdsat at the bottom of the swing
Xcascnp outp vbnc foldp vss sg13_lv_nmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xcascnn outn vbnc foldn vss sg13_lv_nmos w=16u l=2u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* top sources, 2 uA, each equal to the vbp diode, L = 6 um for flicker noise
Xtopp topp vbp vdd vdd sg13_lv_pmos w=24u l=6u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
Xtopn topn vbp vdd vdd sg13_lv_pmos w=24u l=6u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* PMOS cascodes, 2 uA
Xcascpp outp vbpc topp vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xcascpn outn vbpc topn vdd sg13_lv_pmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* output dummies, minimum width
* The NMOS dummy sits beside the PMOS cascode drain and sinks the junction
* current that drain drives into the output (1.2 nA at ff_hot). The PMOS dummy
* sits beside the NMOS cascode drain and sources current back. Its length
* (0.5 um) makes the four currents on the node add to zero at ff_hot: 1.2 nA in
* from the PMOS drain, 1.6 nA out through the NMOS dummy, 0.46 nA in through
* the PMOS dummy, 0.05 nA out through the NMOS drain. Their channel conductance
* is part of the output resistance.
Xdumnp outp vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdumpp outp vdd vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdumnn outn vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xdumpn outn vdd vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* tail leakage sense, a copy of one input device with its gate at vdd
* Source and drain both sit on the mirror input, so the sense device carries
* no channel current and adds nothing to the tail. Its two diffusions collect
* 0.8 times the junction area on the tail (both input sources and the tail
* drain), but at about 1.2 V of reverse bias against 0.5 V on the tail, so at
* ff_hot it collects about four times the tail's junction current and the
* mirror divides by four. The pair then runs 2.1 nA over the tail current at
* ff_hot, against 11 nA over with no sense path.
Xsense leak vdd leak vdd sg13_lv_pmos w=80u l=2u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.1u

* sense mirror, 4:1, minimum devices
Xmirin1 leak leak vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xmirin2 leak leak vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xmirin3 leak leak vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xmirin4 leak leak vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xmirout tail leak vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* mirror dummy
* The mirror output's drain junction and its DIBL excess at 0.8 V take
* current from the tail. The PMOS dummy beside it sources about the same back
* (L = 0.14 um sets the match at ff_hot).
Xdummir tail vdd vdd vdd sg13_lv_pmos w=0.15u l=0.14u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends ota1
