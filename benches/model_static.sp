* Model block figures at DC: OTA gain against output, OTA1 noise, leakage of the operating states

* corner header and netlist

* Two OTA copies run open loop with their loads, their inputs swept around
* zero, so the DC sweep reads the summing-node error against the output. A
* bench servo holds each output common mode at vdd/2 through cmc. Resistive
* feedback would load the outputs and carry the input gate current. A static copy of sc1 holds its phase levels,
* outputs and summing nodes with bench sources, so each op gives the leakage
* current of its devices in one state. The OTA1 input current comes from the
* feedback copy.

* Every node gets 1 TOhm to ground, so the floating CMFB plates of the
* static copy have a DC path.
.option rshunt=1e12

.param tclk={1/150k}

* supply, bias and references, shared by the copies
Vsupply vdd 0 {vdd}
Ibias vdd ibias 2u
Rbias vdd ibias 100meg
Cbias ibias 0 2p
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
xreference vcm vcmi vlift vdd 0 reference
Vcmib vcmib 0 {0.4*vdd}

* The servo is held within the rails and the outputs start at vdd/2.
* Unbounded, it drove cmc far below vss at ss_hot, where the op settled with
* both outputs at the low rail.
.nodeset v(out1p)={vdd/2} v(out1n)={vdd/2} v(out2p)={vdd/2} v(out2n)={vdd/2}

* differential input of the OTA copies
Vunit unit 0 0

* OTA1, open loop, its inputs set by the sweep
Bin1p in1p 0 v = 0.4*v(vdd) + v(unit)/2
Bin1n in1n 0 v = 0.4*v(vdd) - v(unit)/2
Vnoise1 in1n ota1_inp dc 0 ac 1
xota1 ota1_inp in1p out1p out1n cmc1 vbn vbnc vbp vbpc vdd 0 ota1
Cload1p out1p 0 3p
Cload1n out1n 0 3p
Bcmc1 cmc1 0 v = max(0, min(v(vdd), v(vbn) + 100*((v(out1p) + v(out1n))/2 - v(vdd)/2)))

* OTA2, open loop, twice the input of OTA1 for its lower gain
Bin2p in2p 0 v = 0.4*v(vdd) + v(unit)
Bin2n in2n 0 v = 0.4*v(vdd) - v(unit)
xota2 in2n in2p out2p out2n cmc2 vbn vbnc vbp vbpc vdd 0 ota2
Cload2p out2p 0 0.2p
Cload2n out2n 0 0.2p
Bcmc2 cmc2 0 v = max(0, min(v(vdd), v(vbn) + 100*((v(out2p) + v(out2n))/2 - v(vdd)/2)))

* static first integrator: phase levels, DAC controls, input, outputs
Vphi1 phi1 0 {vdd}
Vphi1b phi1b 0 0
Vphi1d phi1d 0 {vdd}
Vphi1db phi1db 0 0
Vphi2 phi2 0 0
Vphi2b phi2b 0 {vdd}
Vphi2d phi2d 0 0
Vphi2db phi2db 0 {vdd}
Vdacpu dacpu 0 {vdd}
Vdacpd dacpd 0 0
Vdacnu dacnu 0 {vdd}
Vdacnd dacnd 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vinp inpsrc 0 {vdd/2}
Vinn innsrc 0 {vdd/2}
Rinp inpsrc inp 1k
Rinn innsrc inn 1k
Vy1p y1p 0 {vdd/2}
Vy1n y1n 0 {vdd/2}
Vsump sump 0 {0.4*vdd}
Vsumn sumn 0 {0.4*vdd}
Vcmc cmc 0 {0.35}
xsc1 inp inn platep platen sump sumn y1p y1n cmc vbn vcm vcmi vlift
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacpu dacpd dacnu dacnd rst rstb vdd 0 sc1
* The leakage twin's held references float while phi1d is high, so they get
* 1 GOhm to their inputs, or most operating points fall back to gmin and
* source stepping.
Rtwin_ref_p xsc1.twin_ref_p inp 1g
Rtwin_ref_n xsc1.twin_ref_n inn 1g

.control
set num_threads=1
set wr_singlescale

* loop state lives in the constant plot, so that every op can update it
let supplyv = 0
let vcmv = 0
let nullu = 0
let half = 0
let current = 0
let error = 0

op
let supplyv = v(vdd)
let vcmv = v(vdd)/2
alter vcmc dc = v(vbn)

* summing-node error and input current against output, both OTAs
* A DC sweep starts each point from the one before, where separate ops
* found a second solution with an output at the rail.
dc vunit -5m 5m 10u
let out1 = v(out1p) - v(out1n)
let sum1 = v(in1p) - v(ota1_inp)
let out2 = v(out2p) - v(out2n)
let sum2 = v(in2p) - v(in2n)
let cm1 = (v(out1p) + v(out1n))/2 - v(vdd)/2
let cm2 = (v(out2p) + v(out2n))/2 - v(vdd)/2
let gate1 = i(vnoise1)
wrdata gain.txt out1 sum1 out2 sum2 cm1 cm2 gate1
meas dc null1 when out1=0
let nullu = null1
setplot const

* OTA1 input noise, thermal and flicker, with its output near zero
alter vunit dc = nullu
noise v(out1p, out1n) vnoise1 dec 10 1 100meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
setplot const

* leakage into the summing nodes, y1 at 0 and at +0.5 FS, each state
foreach y1 0 0.5
  let half = supplyv*$y1/2
  alter vy1p dc = vcmv + half
  alter vy1n dc = vcmv - half
  foreach state 1 2 3
    if $state = 1
      alter vphi1 dc = supplyv
      alter vphi1b dc = 0
      alter vphi1d dc = supplyv
      alter vphi1db dc = 0
      alter vphi2 dc = 0
      alter vphi2b dc = supplyv
      alter vphi2d dc = 0
      alter vphi2db dc = supplyv
      alter vdacpu dc = supplyv
      alter vdacpd dc = 0
      alter vdacnu dc = supplyv
      alter vdacnd dc = 0
    else
      alter vphi1 dc = 0
      alter vphi1b dc = supplyv
      alter vphi1d dc = 0
      alter vphi1db dc = supplyv
      alter vphi2 dc = supplyv
      alter vphi2b dc = 0
      alter vphi2d dc = supplyv
      alter vphi2db dc = 0
      if $state = 2
        alter vdacpu dc = 0
        alter vdacpd dc = 0
        alter vdacnu dc = supplyv
        alter vdacnd dc = supplyv
      else
        alter vdacpu dc = supplyv
        alter vdacpd dc = supplyv
        alter vdacnu dc = 0
        alter vdacnd dc = 0
      end
    end
    op
    let current = i(vsump) - i(vsumn)
    echo "leak $y1 $state $&current" >> leak.txt
  end
end

* voltage sampled on Cs1 at the end of phase 1, input at +-0.5 FS
alter vy1p dc = vcmv
alter vy1n dc = vcmv
alter vphi1 dc = supplyv
alter vphi1b dc = 0
alter vphi1d dc = supplyv
alter vphi1db dc = 0
alter vphi2 dc = 0
alter vphi2b dc = supplyv
alter vphi2d dc = 0
alter vphi2db dc = supplyv
alter vdacpu dc = supplyv
alter vdacpd dc = 0
alter vdacnu dc = supplyv
alter vdacnd dc = 0
foreach u 0.5 -0.5
  alter vinp dc = supplyv*(0.5 + $u/2)
  alter vinn dc = supplyv*(0.5 - $u/2)
  op
  let error = v(platep) - v(platen) - supplyv*$u
  echo "sample $u $&error" >> leak.txt
end
.endc
.end
