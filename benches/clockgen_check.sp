clockgen_check: phase order, non-overlap, swing and edges of clockgen

.param period={1/150k}
.param tstart=0.5u

* supply
vsupply vdd 0 {vdd}

* bench clock and reset through 1 kOhm
vclock clk_src 0 pulse(0 {vdd} {tstart} 5n 5n {period/2-5n} {period})
rclock clk_src clk 1k
vreset rst_src 0 pwl(0 {vdd} {tstart+period/4} {vdd} {tstart+period/4+5n} 0)
rreset rst_src rst 1k

xclockgen clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rstb vdd 0 clockgen

* estimated gate plus wire loads, plain C stand-ins for the switch gates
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

.control
set num_threads=1
tran 0.1n 14.2u 0 0.5n

let vsup = v(vdd)[0]
let vlow = 0.1*vsup
let vmid = 0.5*vsup
let vhigh = 0.9*vsup
let tper = 1/150k
let tbegin = 0.5u

* Clock edges: rising at tbegin + k tper, falling half a period later. A
* phase counts as off once it is within 10 % of its off rail and as on as
* soon as it leaves that band, so the gap is the conservative one.
let gap_least = 1
let delay_least = 1
let edge_most = 0
let high_least = 10
let low_most = -10

foreach cycle 0 1
  let trise = tbegin + $cycle*tper
  let tfall = trise + tper/2

  * falling clk: set 1 off, set 2 on
  let t_a = 1
  let t_b = 1
  let t_c = 1
  let t_d = 1
  meas tran t_a when v(phi1)=$&vlow fall=1 td=$&tfall > /dev/null
  meas tran t_b when v(phi1d)=$&vlow fall=1 td=$&tfall > /dev/null
  meas tran t_c when v(phi1b)=$&vhigh rise=1 td=$&tfall > /dev/null
  meas tran t_d when v(phi1db)=$&vhigh rise=1 td=$&tfall > /dev/null
  let off_last = max(max(t_a, t_b), max(t_c, t_d))
  let t_a = -1
  let t_b = -1
  let t_c = -1
  let t_d = -1
  meas tran t_a when v(phi2)=$&vlow rise=1 td=$&tfall > /dev/null
  meas tran t_b when v(phi2d)=$&vlow rise=1 td=$&tfall > /dev/null
  meas tran t_c when v(phi2b)=$&vhigh fall=1 td=$&tfall > /dev/null
  meas tran t_d when v(phi2db)=$&vhigh fall=1 td=$&tfall > /dev/null
  let on_first = min(min(t_a, t_b), min(t_c, t_d))
  let gap_least = min(gap_least, on_first - off_last)

  * rising clk: set 2 off, set 1 on
  let t_a = 1
  let t_b = 1
  let t_c = 1
  let t_d = 1
  meas tran t_a when v(phi2)=$&vlow fall=1 td=$&trise > /dev/null
  meas tran t_b when v(phi2d)=$&vlow fall=1 td=$&trise > /dev/null
  meas tran t_c when v(phi2b)=$&vhigh rise=1 td=$&trise > /dev/null
  meas tran t_d when v(phi2db)=$&vhigh rise=1 td=$&trise > /dev/null
  let off_last = max(max(t_a, t_b), max(t_c, t_d))
  let t_a = -1
  let t_b = -1
  let t_c = -1
  let t_d = -1
  meas tran t_a when v(phi1)=$&vlow rise=1 td=$&trise > /dev/null
  meas tran t_b when v(phi1d)=$&vlow rise=1 td=$&trise > /dev/null
  meas tran t_c when v(phi1b)=$&vhigh fall=1 td=$&trise > /dev/null
  meas tran t_d when v(phi1db)=$&vhigh fall=1 td=$&trise > /dev/null
  let on_first = min(min(t_a, t_b), min(t_c, t_d))
  let gap_least = min(gap_least, on_first - off_last)

  * delayed phases
  let t_a = 1
  let t_b = -1
  meas tran t_a when v(phi1)=$&vmid fall=1 td=$&tfall > /dev/null
  meas tran t_b when v(phi1d)=$&vmid fall=1 td=$&tfall > /dev/null
  let delay_least = min(delay_least, t_b - t_a)
  let t_a = 1
  let t_b = -1
  meas tran t_a when v(phi2)=$&vmid fall=1 td=$&trise > /dev/null
  meas tran t_b when v(phi2d)=$&vmid fall=1 td=$&trise > /dev/null
  let delay_least = min(delay_least, t_b - t_a)

  * 10-90 edges of the eight phases
  foreach phase phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
    let t_up = 1
    let t_down = 1
    meas tran t_up trig v($phase) val=$&vlow rise=1 td=$&trise targ v($phase) val=$&vhigh rise=1 td=$&trise > /dev/null
    meas tran t_down trig v($phase) val=$&vhigh fall=1 td=$&trise targ v($phase) val=$&vlow fall=1 td=$&trise > /dev/null
    let edge_most = max(edge_most, max(t_up, t_down))
  end

  * levels well inside each phase
  let tfirst = trise + 0.2u
  let tsecond = tfall + 0.2u
  let tend = trise + tper
  foreach phase phi1 phi1d phi2b phi2db
    let level = 10
    meas tran level min v($phase) from=$&tfirst to=$&tfall > /dev/null
    let high_least = min(high_least, level)
    let level = -10
    meas tran level max v($phase) from=$&tsecond to=$&tend > /dev/null
    let low_most = max(low_most, level)
  end
  foreach phase phi2 phi2d phi1b phi1db
    let level = 10
    meas tran level min v($phase) from=$&tsecond to=$&tend > /dev/null
    let high_least = min(high_least, level)
    let level = -10
    meas tran level max v($phase) from=$&tfirst to=$&tfall > /dev/null
    let low_most = max(low_most, level)
  end
end

let nonoverlap_ns = gap_least*1e9
let phid_delay_ns = delay_least*1e9
let swing_v = high_least - low_most
let edge_ns = edge_most*1e9
print nonoverlap_ns phid_delay_ns swing_v edge_ns
.endc

.end
