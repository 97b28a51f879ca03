* First integrator loop gains in both phases, and its summing-node excursion

* Two copies of the first integrator. The loop copy has static phases and
* Tian probes at the OTA1 inputs (differential loop) and at its cmc input
* (common-mode loop). Its summing nodes and cmc have no DC path of their own,
* so bench-only 1 GH inductors give them one: the summing nodes to vcmi, and
* cmc to a source that a DC search sets until the output common mode is vcm.
* From 10 Hz up the inductors are open. The transient copy runs from a
* supply ramp with the real clock generator and a bit held at 0, input at
* +0.5 FS, so that each phase 2 steps the DAC plates by |u - v| = 1.5.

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

* loop copy: input at mid-supply through its source impedance
Vin insrc 0 {vdd/2}
Rinp insrc inp 1k
Rinn insrc inn 1k

* loop copy: first integrator with its probes
xsc1 inp inn platep platen sump sumn y1p y1n cmc vbn vcm vcmi vlift
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd 0 sc1
xota1 ota_inp ota_inn y1p y1n ota_cmc vbn vbnc vbp vbpc vdd 0 ota1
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
* The leakage twin's held references float while phi1d is high, so the
* static phase 1 gives them 1 GOhm to their inputs, or about half of the
* operating points fall back to gmin and source stepping.
Rtwin_ref_p xsc1.twin_ref_p inp 1g
Rtwin_ref_n xsc1.twin_ref_n inn 1g

* loop copy: next stage, Cs2 sampling y1 in phase 1, its far side held
xsc2 y1p y1n sum2p sum2n y2p y2n cmc2 vbn vcm vcmi
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd 0 sc2
Vy2p y2p 0 {vdd/2}
Vy2n y2n 0 {vdd/2}
Lsum2p sum2p vcmi 1g
Lsum2n sum2n vcmi 1g
Lcmc2 cmc2 vbn 1g

* transient copy: supply ramp, bias current and reset from the bench
Vsupply_t vdd_t 0 pwl(0 0 5u {vdd})
Ibias_t vdd_t ibias_t pwl(0 0 5u 2u)
Rbias_t vdd_t ibias_t 100meg
Cbias_t ibias_t 0 2p
Vclk_t clksrc_t 0 pulse(0 {vdd} 10u 5n 5n {tclk/2 - 5n} {tclk})
Rclk_t clksrc_t clk_t 1k
Vrst_t rstsrc_t 0 pwl(0 0 5u {vdd} {trel} {vdd} {trel + 5n} 0)
Rrst_t rstsrc_t rst_t 1k

* transient copy: bit held at 0, so v = -1
Vbit_t bit_t 0 0
Vbitb_t bitbsrc_t 0 pwl(0 0 5u {vdd})
Rbitb_t bitbsrc_t bitb_t 1k

* transient copy: input at +0.5 FS, tracking the supply
Vinp_t inpsrc_t 0 pwl(0 0 5u {0.75*vdd})
Vinn_t innsrc_t 0 pwl(0 0 5u {0.25*vdd})
Rinp_t inpsrc_t inp_t 1k
Rinn_t innsrc_t inn_t 1k
Cinp_t inp_t 0 10p
Cinn_t inn_t 0 10p

* transient copy: blocks
xbias_t ibias_t vbn_t vbnc_t vbp_t vbpc_t vdd_t 0 bias
xreference_t vcm_t vcmi_t vlift_t vdd_t 0 reference
xclockgen_t clk_t rst_t phi1_t phi1b_t phi1d_t phi1db_t phi2_t phi2b_t phi2d_t phi2db_t rstb_t vdd_t 0 clockgen
xdacdrive_t bit_t bitb_t phi2d_t dacpu_t dacpd_t dacnu_t dacnd_t vdd_t 0 dacdrive
xsc1_t inp_t inn_t platep_t platen_t sump_t sumn_t y1p_t y1n_t cmc_t vbn_t vcm_t vcmi_t vlift_t
+ phi1_t phi1b_t phi1d_t phi1db_t phi2_t phi2b_t phi2d_t phi2db_t
+ dacpu_t dacpd_t dacnu_t dacnd_t rst_t rstb_t vdd_t 0 sc1
xota1_t sumn_t sump_t y1p_t y1n_t cmc_t vbn_t vbnc_t vbp_t vbpc_t vdd_t 0 ota1
xsc2_t y1p_t y1n_t sum2p_t sum2n_t y2p_t y2n_t cmc2_t vbn_t vcm_t vcmi_t
+ phi1_t phi1b_t phi1d_t phi1db_t phi2_t phi2b_t phi2d_t phi2db_t
+ dacpu_t dacpd_t dacnu_t dacnd_t rst_t rstb_t vdd_t 0 sc2
xota2_t sum2n_t sum2p_t y2p_t y2n_t cmc2_t vbn_t vbnc_t vbp_t vbpc_t vdd_t 0 ota2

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
    if (v(y1p) + v(y1n))/2 > target
      let low = middle
    else
      let high = middle
    end
    let count = count + 1
  end
  let middle = (low + high)/2
  alter vcmcset dc = middle
  op
  let miss = abs((v(y1p) + v(y1n))/2 - target)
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

* summing-node excursion over two DAC steps after reset
* The loop copy goes dark for the transient. Its 1 GH inductors only serve
* the AC runs and their L/dt terms swamp the matrix in a transient, so they
* shrink to 1 nH, and its sources go to zero.
alter lsump = 1e-9
alter lsumn = 1e-9
alter lcmc = 1e-9
alter lsum2p = 1e-9
alter lsum2n = 1e-9
alter lcmc2 = 1e-9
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
alter vin dc = 0
alter vy2p dc = 0
alter vy2n dc = 0
save v(sump_t) v(sumn_t) v(rst_t)
tran 20n 43.4u
wrdata swing.txt v(sump_t) v(sumn_t) v(rst_t)
.endc
.end
