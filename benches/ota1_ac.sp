ota1_ac: open-loop gain of the first OTA at its output common mode

* The dynamic CMFB of the integrator cannot be closed at DC, so cmc is driven
* by a bench source and set by bisection until the output common mode equals
* vcm = vdd/2 within 0.5 mV. The AC run and the figures follow only if the
* search converged, so a failed search prints no dc_gain_db.

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias current, 2 uA with a real source impedance
Ibias vdd ibias 2u
Rbias vdd ibias 100meg
Cbias vdd ibias 2p
Xbias ibias vbn vbnc vbp vbpc vdd vss bias

* inputs at vcmi through 10 kOhm, differential AC of 1 V
Vcmi vcmi 0 {0.4*vdd}
Vinp drivep vcmi dc 0 ac 0.5
Vinn driven vcmi dc 0 ac -0.5
Rinp drivep inp 10k
Rinn driven inn 10k

* common-mode control, set by the search below
Vcmc cmc 0 dc 0.3

Xota inp inn outp outn cmc vbn vbnc vbp vbpc vdd vss ota1

* next stage on each output: about 3 pF of cmim load and Cs2 = 0.15 pF
Xloadp1 outp vss cap_cmim w=30u l=30u
Xloadp2 outp vss cap_cmim w=30u l=30u
Xloadp3 outp vss cap_cmim w=14u l=14u
Xcs2p outp vss cap_cmim w=10u l=10u
Xloadn1 outn vss cap_cmim w=30u l=30u
Xloadn2 outn vss cap_cmim w=30u l=30u
Xloadn3 outn vss cap_cmim w=14u l=14u
Xcs2n outn vss cap_cmim w=10u l=10u

.control
set num_threads=1

* search state lives in the constant plot so that every op can update it
let vcm = 0
let low = 0
let high = 0
let middle = 0
let count = 0
let outcm = 0
let error = 1

op
let vcm = v(vdd)/2
let high = v(vdd)/2

* output common mode falls as cmc rises
while count < 40
  let middle = (low + high)/2
  alter vcmc dc = middle
  op
  let outcm = (v(outp) + v(outn))/2
  if outcm > vcm
    let low = middle
  else
    let high = middle
  end
  let count = count + 1
end

let middle = (low + high)/2
alter vcmc dc = middle
op
let error = abs((v(outp) + v(outn))/2 - vcm)

if error < 0.5e-3
  let cmc_v = middle
  print cmc_v

  ac dec 20 0.1 100meg
  let gain = db(v(outp) - v(outn))
  meas ac dc_gain_db find gain at=0.1
  meas ac unity_gain_hz when gain=0

  * in-band noise, differential output over the differential gain
  * Flicker from 1 Hz and thermal, open loop. The integrator multiplies it by
  * about (Cs1 + Cp) / Cs1 at its input.
  noise v(outp,outn) vinp dec 20 1 146.5
  let noise_uv = inoise_total*1e6
  print noise_uv
  setplot previous
  let density_1hz_uv = inoise_spectrum[0]*1e6
  print density_1hz_uv

  tran 10n 10u
  let supply = -i(vdd)*1e6
  meas tran supply_ua avg supply from=5u to=10u
else
  echo "cmc search did not reach vcm within 0.5 mV"
end
.endc

.end
