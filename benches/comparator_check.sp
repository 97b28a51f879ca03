comparator_check: 1 mV decisions and reset release of the comparator

.param period={1/150k}
.param tstart=0.5u
.param step=1m

* supply
vsupply vdd 0 {vdd}

* bench clock and reset through 1 kOhm, reset released in the middle of phase 1
vclock clk_src 0 pulse(0 {vdd} {tstart} 5n 5n {period/2-5n} {period})
rclock clk_src clk 1k
vreset rst_src 0 pwl(0 {vdd} {tstart+2.25*period} {vdd} {tstart+2.25*period+5n} 0)
rreset rst_src rst 1k

* differential input +1, -1, +1, -1 mV, changed in the middle of phase 2
* 10 kOhm and 1 pF stand in for the OTA2 output that holds the comparator input
vinp inp_src 0 pwl(0 {vdd/2+step/2}
+ {tstart+3.75*period} {vdd/2+step/2} {tstart+3.75*period+5n} {vdd/2-step/2}
+ {tstart+4.75*period} {vdd/2-step/2} {tstart+4.75*period+5n} {vdd/2+step/2}
+ {tstart+5.75*period} {vdd/2+step/2} {tstart+5.75*period+5n} {vdd/2-step/2})
vinn inn_src 0 pwl(0 {vdd/2-step/2}
+ {tstart+3.75*period} {vdd/2-step/2} {tstart+3.75*period+5n} {vdd/2+step/2}
+ {tstart+4.75*period} {vdd/2+step/2} {tstart+4.75*period+5n} {vdd/2-step/2}
+ {tstart+5.75*period} {vdd/2-step/2} {tstart+5.75*period+5n} {vdd/2+step/2})
rinp inp_src inp 10k
rinn inn_src inn 10k
cinp inp 0 1p
cinn inn 0 1p

xclockgen clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rstb vdd 0 clockgen
xcomparator inp inn phi1 rst rstb bit bitb vdd 0 comparator
xdacdrive bit bitb phi2d dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss vdd 0 dacdrive

* estimated gate plus wire loads of the integrators, plain C stand-ins
cload_phi1 phi1 0 150f
cload_phi1b phi1b 0 150f
cload_phi1d phi1d 0 150f
cload_phi1db phi1db 0 150f
cload_phi2 phi2 0 150f
cload_phi2b phi2b 0 150f
cload_phi2d phi2d 0 100f
cload_phi2db phi2db 0 100f
cload_rst rst 0 150f
cload_rstb rstb 0 150f
cload_dacp_vdd_b dacp_vdd_b 0 100f
cload_dacp_vss dacp_vss 0 100f
cload_dacn_vdd_b dacn_vdd_b 0 100f
cload_dacn_vss dacn_vss 0 100f

.control
set num_threads=1
tran 0.1n 47.3u 0 1n

let vsup = v(vdd)[0]
let vlow = 0.1*vsup
let vmid = 0.5*vsup
let vhigh = 0.9*vsup
let tper = 1/150k
let tbegin = 0.5u

* Decisions at the rising clk edges 3 to 6 alternate in sign. The bit is
* timed from phi1 crossing mid-rail to 90 % of its swing, and read again at
* the end of phase 1 and at the end of the following phase 2.
let resolve_most = 0
let wrong = 0

foreach cycle 3 5
  let tedge = tbegin + $cycle*tper
  let tphase1 = tedge + tper/2
  let tphase2 = tedge + tper - 1n
  let t_clock = 1
  let t_bit = -1
  meas tran t_clock when v(phi1)=$&vmid rise=1 td=$&tedge > /dev/null
  meas tran t_bit when v(bit)=$&vhigh rise=1 td=$&t_clock > /dev/null
  let resolve_most = max(resolve_most, t_bit - t_clock)
  foreach tsample $&tphase1 $&tphase2
    let level = 0
    let levelb = vsup
    meas tran level find v(bit) at=$tsample > /dev/null
    meas tran levelb find v(bitb) at=$tsample > /dev/null
    if (level lt vhigh) or (levelb gt vlow)
      let wrong = wrong + 1
    end
  end
end

foreach cycle 4 6
  let tedge = tbegin + $cycle*tper
  let tphase1 = tedge + tper/2
  let tphase2 = tedge + tper - 1n
  let t_clock = 1
  let t_bit = -1
  meas tran t_clock when v(phi1)=$&vmid rise=1 td=$&tedge > /dev/null
  meas tran t_bit when v(bit)=$&vlow fall=1 td=$&t_clock > /dev/null
  let resolve_most = max(resolve_most, t_bit - t_clock)
  foreach tsample $&tphase1 $&tphase2
    let level = vsup
    let levelb = 0
    meas tran level find v(bit) at=$tsample > /dev/null
    meas tran levelb find v(bitb) at=$tsample > /dev/null
    if (level gt vlow) or (levelb lt vhigh)
      let wrong = wrong + 1
    end
  end
end

* reset: bit low and bitb high from the start up to the first counted edge
let tfirst = tbegin + 3*tper
let bit_most = vsup
let bitb_least = 0
meas tran bit_most max v(bit) from=10n to=$&tfirst > /dev/null
meas tran bitb_least min v(bitb) from=10n to=$&tfirst > /dev/null

let resolve_ns = resolve_most*1e9
let decisions_ok = wrong eq 0
let reset_ok = (bit_most lt vlow) and (bitb_least gt vhigh)
print resolve_ns decisions_ok reset_ok
.endc

.end
