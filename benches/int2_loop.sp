* Second integrator loop gains in both phases, and its charge per y1 step and per bit

* Two copies of the second integrator. The loop copy has static phases and
* Tian probes at the OTA2 inputs (differential loop) and at its cmc input
* (common-mode loop). Its summing nodes and cmc have no DC path of their own,
* so bench-only 1 GH inductors give them one: the summing nodes to vcmi, and
* cmc to a source that a DC search sets until the output common mode is vcm.
* From 10 Hz up the inductors are open. The transient copy runs from a
* supply ramp with the real clock generator and DAC drive, and takes y1 and
* the bit from bench sources, so that a fit of y2 against both gives c2 and d2.

* Every node gets 1 TOhm to ground. Without it the PSP transients stall or
* stop with "timestep too small" at some clock edges, chiefly at ss_hot.
.option rshunt=1e12

.param tclk={1/150k}
.param trel={10u + 3.25*tclk}

* loop copy: supply, bias, references
Vsupply vdd 0 {vdd}
Ibias vdd ibias 2u
Rbias vdd ibias 100meg
Cbias ibias 0 2p
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
xreference vcm vcmi vlift vdd 0 reference

* loop copy: static phases, phase 1 levels until the control block sets each phase
Vphi1 phi1 0 {vdd}
Vphi1b phi1b 0 0
Vphi1d phi1d 0 {vdd}
Vphi1db phi1db 0 0
Vphi2 phi2 0 0
Vphi2b phi2b 0 {vdd}
Vphi2d phi2d 0 0
Vphi2db phi2db 0 {vdd}
Vdacpu dacp_vdd_b 0 {vdd}
Vdacpd dacp_vss 0 0
Vdacnu dacn_vdd_b 0 {vdd}
Vdacnd dacn_vss 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}

* loop copy: y1 held at vcm through the first integrator's output impedance
Vy1 y1src 0 {vdd/2}
Ry1p y1src y1p 1k
Ry1n y1src y1n 1k

* loop copy: second integrator with its probes
xsc2 y1p y1n sump sumn y2p y2n cmc vbn vcm vcmi
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd 0 sc2
xota2 ota_inp ota_inn y2p y2n ota_cmc vbn vbnc vbp vbpc vdd 0 ota2
Vprobep ota_inn sump dc 0 ac 0
Iprobep 0 ota_inn dc 0 ac 0
Vproben ota_inp sumn dc 0 ac 0
Iproben 0 ota_inp dc 0 ac 0
Vprobec ota_cmc cmc dc 0 ac 0
Iprobec 0 ota_cmc dc 0 ac 0
Lsump ota_inn vcmi 1g
Lsumn ota_inp vcmi 1g
Lcmc ota_cmc cmcset 1g
Vcmcset cmcset 0 0.4

* loop copy: next stage, the comparator held in precharge
Vcompclk compclk 0 0
xcomparator y2p y2n compclk rst rstb bit bitb vdd 0 comparator

* transient copy: supply ramp, bias current and reset from the bench
Vsupply_t vdd_t 0 pwl(0 0 5u {vdd})
Ibias_t vdd_t ibias_t pwl(0 0 5u 2u)
Rbias_t vdd_t ibias_t 100meg
Cbias_t ibias_t 0 2p
Vclk_t clksrc_t 0 pulse(0 {vdd} 10u 5n 5n {tclk/2 - 5n} {tclk})
Rclk_t clksrc_t clk_t 1k
Vrst_t rstsrc_t 0 pwl(0 0 5u {vdd} {trel} {vdd} {trel + 5n} 0)
Rrst_t rstsrc_t rst_t 1k

* transient copy: y1 steps in mid phase 2, the bit changes 100 ns after each
* rising clk edge, once phi2d is down at every corner
Vy1p_t y1psrc_t 0 pwl(0 0 5u {vdd/2}
+ 35.0000u {vdd/2} 35.0050u {vdd/2} 41.6667u {vdd/2} 41.6717u {vdd/2+0.1}
+ 48.3333u {vdd/2+0.1} 48.3383u {vdd/2+0.1} 55.0000u {vdd/2+0.1}
+ 55.0050u {vdd/2-0.1} 61.6667u {vdd/2-0.1} 61.6717u {vdd/2-0.1}
+ 68.3333u {vdd/2-0.1} 68.3383u {vdd/2+0.05} 75.0000u {vdd/2+0.05}
+ 75.0050u {vdd/2} 81.6667u {vdd/2} 81.6717u {vdd/2})
Vy1n_t y1nsrc_t 0 pwl(0 0 5u {vdd/2}
+ 35.0000u {vdd/2} 35.0050u {vdd/2} 41.6667u {vdd/2} 41.6717u {vdd/2-0.1}
+ 48.3333u {vdd/2-0.1} 48.3383u {vdd/2-0.1} 55.0000u {vdd/2-0.1}
+ 55.0050u {vdd/2+0.1} 61.6667u {vdd/2+0.1} 61.6717u {vdd/2+0.1}
+ 68.3333u {vdd/2+0.1} 68.3383u {vdd/2-0.05} 75.0000u {vdd/2-0.05}
+ 75.0050u {vdd/2} 81.6667u {vdd/2} 81.6717u {vdd/2})
Ry1p_t y1psrc_t y1p_t 1k
Ry1n_t y1nsrc_t y1n_t 1k
Vbit_t bitsrc_t 0 pwl(0 0
+ 36.7667u 0 36.7717u {vdd} 43.4333u {vdd} 43.4383u 0 50.1000u 0
+ 50.1050u {vdd} 56.7667u {vdd} 56.7717u 0 63.4333u 0 63.4383u 0 70.1000u 0
+ 70.1050u {vdd} 76.7667u {vdd} 76.7717u {vdd} 83.4333u {vdd} 83.4383u 0)
Vbitb_t bitbsrc_t 0 pwl(0 0 5u {vdd}
+ 36.7667u {vdd} 36.7717u 0 43.4333u 0 43.4383u {vdd} 50.1000u {vdd}
+ 50.1050u 0 56.7667u 0 56.7717u {vdd} 63.4333u {vdd} 63.4383u {vdd}
+ 70.1000u {vdd} 70.1050u 0 76.7667u 0 76.7717u 0 83.4333u 0 83.4383u {vdd})
Rbit_t bitsrc_t bit_t 1k
Rbitb_t bitbsrc_t bitb_t 1k

* transient copy: blocks, with the comparator as the load of y2
xbias_t ibias_t vbn_t vbnc_t vbp_t vbpc_t vdd_t 0 bias
xreference_t vcm_t vcmi_t vlift_t vdd_t 0 reference
xclockgen_t clk_t rst_t phi1_t phi1b_t phi1d_t phi1db_t phi2_t phi2b_t phi2d_t phi2db_t rstb_t vdd_t 0 clockgen
xdacdrive_t bit_t bitb_t phi2d_t dacpu_t dacpd_t dacnu_t dacnd_t vdd_t 0 dacdrive
xsc2_t y1p_t y1n_t sump_t sumn_t y2p_t y2n_t cmc_t vbn_t vcm_t vcmi_t
+ phi1_t phi1b_t phi1d_t phi1db_t phi2_t phi2b_t phi2d_t phi2db_t
+ dacpu_t dacpd_t dacnu_t dacnd_t rst_t rstb_t vdd_t 0 sc2
xota2_t sumn_t sump_t y2p_t y2n_t cmc_t vbn_t vbnc_t vbp_t vbpc_t vdd_t 0 ota2
xcomparator_t y2p_t y2n_t phi1_t rst_t rstb_t cbit_t cbitb_t vdd_t 0 comparator

.control
set wr_singlescale

* search state lives in the constant plot, so that every op can update it
let supplyv = 0
let target = 0
let bias = 0
let low = 0
let high = 0
let middle = 0
let count = 0
let miss = 1

op
let supplyv = v(vdd)
let target = v(vdd)/2
let bias = v(vbn)

foreach phase 1 2

  * static phase levels
  if $phase = 1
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
    alter vdacpu dc = supplyv
    alter vdacpd dc = supplyv
    alter vdacnu dc = 0
    alter vdacnd dc = 0
  end

  * cmc search around vbn: a higher cmc pulls the output common mode down
  let low = bias - 0.15
  let high = bias + 0.15
  let count = 0
  while count < 24
    let middle = (low + high)/2
    alter vcmcset dc = middle
    op
    if (v(y2p) + v(y2n))/2 > target
      let low = middle
    else
      let high = middle
    end
    let count = count + 1
  end
  let middle = (low + high)/2
  alter vcmcset dc = middle
  op
  let miss = abs((v(y2p) + v(y2n))/2 - target)
  if miss > 0.5e-3
    echo "Error: cmc search missed the output common mode by $&miss V in phase $phase"
  end
  let cmcv = middle
  echo "phase{$phase}_cmc_v = $&cmcv"

  * differential loop, voltage then current injection
  alter vprobep acmag = 1
  alter vproben acmag = -1
  ac dec 20 10 1g
  let vx = (v(ota_inn) - v(ota_inp))/2
  let ix = (i(vprobep) - i(vproben))/2
  wrdata loop_diff_phase{$phase}_v.txt vx ix
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter iprobep acmag = 1
  alter iproben acmag = -1
  ac dec 20 10 1g
  let vx = (v(ota_inn) - v(ota_inp))/2
  let ix = (i(vprobep) - i(vproben))/2
  wrdata loop_diff_phase{$phase}_i.txt vx ix
  alter iprobep acmag = 0
  alter iproben acmag = 0

  * common-mode loop through cmc
  alter vprobec acmag = 1
  ac dec 20 10 1g
  let vx = v(ota_cmc)
  let ix = i(vprobec)
  wrdata loop_cm_phase{$phase}_v.txt vx ix
  alter vprobec acmag = 0
  alter iprobec acmag = 1
  ac dec 20 10 1g
  let vx = v(ota_cmc)
  let ix = i(vprobec)
  wrdata loop_cm_phase{$phase}_i.txt vx ix
  alter iprobec acmag = 0
end

* second integrator charge per y1 step and per bit
* The loop copy goes dark for the transient. Its 1 GH inductors only serve
* the AC runs and their L/dt terms swamp the matrix in a transient, so they
* shrink to 1 nH, and its sources go to zero.
alter lsump = 1e-9
alter lsumn = 1e-9
alter lcmc = 1e-9
alter vsupply dc = 0
alter ibias dc = 0
alter vrstb dc = 0
alter vcmcset dc = 0
alter vphi1 dc = 0
alter vphi1b dc = 0
alter vphi1d dc = 0
alter vphi1db dc = 0
alter vphi2 dc = 0
alter vphi2b dc = 0
alter vphi2d dc = 0
alter vphi2db dc = 0
alter vdacpu dc = 0
alter vdacpd dc = 0
alter vdacnu dc = 0
alter vdacnd dc = 0
alter vy1 dc = 0
save v(clk_t) v(y1p_t) v(y1n_t) v(bit_t) v(y2p_t) v(y2n_t) v(rst_t)
tran 20n 88.4u
let y1_t = v(y1p_t) - v(y1n_t)
let y2_t = v(y2p_t) - v(y2n_t)
wrdata charge.txt v(clk_t) y1_t v(bit_t) y2_t v(rst_t)
.endc
.end
