* Model block figures in operation: first and second integrator steps against input, bit and state

* corner header and netlist

* Both integrators run from a supply ramp and reset with the real clock
* generator, DAC drive and comparator load, as in the modulator, but the
* input and the bit come from bench sources (sequence.sp, written for each
* run). The bit follows the ideal loop for the input sequence, so y1 and y2
* stay in their normal range while every input level meets both bits.

* Every node gets 1 TOhm to ground. Without it the PSP transients stall or
* stop with "timestep too small" at some clock edges, chiefly at ss_hot.
.option rshunt=1e12

* The modulator bench's tolerances: with chgtol=1e-16 and trtol=1 the run took
* four times the CPU and its fits left twice the residual.
.option chgtol=3e-15 trtol=7

.param tclk={1/150k}
.param tstart=10u
.param trel={tstart + 3.25*tclk}

* supply ramp, bias current, clock and reset, as in the modulator bench
Vsupply vdd 0 pwl(0 0 5u {vdd})
Ibias vdd ibias pwl(0 0 5u 2u)
Rbias vdd ibias 100meg
Cbias ibias 0 2p
Vclk clksrc 0 pulse(0 {vdd} {tstart} 5n 5n {tclk/2 - 5n} {tclk})
Rclk clksrc clk 1k
Cclk clk 0 1p
Vrst rstsrc 0 pwl(0 0 5u {vdd} {trel} {vdd} {trel + 5n} 0)
Rrst rstsrc rst 1k
Crst rst 0 1p

* input and bit sources: Vinp, Vinn, Vbit and Vbitb for 48 cycles after reset
.include sequence.sp
Rinp inpsrc inp 1k
Rinn innsrc inn 1k
Cinp inp 0 10p
Cinn inn 0 10p
Rbit bitsrc bit 1k
Rbitb bitbsrc bitb 1k

* the modulator's blocks, with the comparator's own bit left as a load
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
xreference vcm vcmi vlift vdd 0 reference
xclockgen clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rstb vdd 0 clockgen
xsc1 inp inn plate1p plate1n sum1p sum1n y1p y1n cmc1 vbn vcm vcmi vlift
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd 0 sc1
xota1 sum1n sum1p y1p y1n cmc1 vbn vbnc vbp vbpc vdd 0 ota1
xsc2 y1p y1n sum2p sum2n y2p y2n cmc2 vbn vcm vcmi
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss rst rstb vdd 0 sc2
xota2 sum2n sum2p y2p y2n cmc2 vbn vbnc vbp vbpc vdd 0 ota2
xcomparator y2p y2n phi1 rst rstb cbit cbitb vdd 0 comparator
xdacdrive bit bitb phi2d dacp_vdd_b dacp_vss dacn_vdd_b dacn_vss vdd 0 dacdrive

* wire loads of the modulator netlist
cw_phi1 phi1 0 20f
cw_phi1b phi1b 0 20f
cw_phi1d phi1d 0 20f
cw_phi1db phi1db 0 20f
cw_phi2 phi2 0 20f
cw_phi2b phi2b 0 20f
cw_phi2d phi2d 0 20f
cw_phi2db phi2db 0 20f
cw_rst rst 0 20f
cw_rstb rstb 0 20f
cw_dacpu dacp_vdd_b 0 15f
cw_dacpd dacp_vss 0 15f
cw_dacnu dacn_vdd_b 0 15f
cw_dacnd dacn_vss 0 15f
cw_bit bit 0 10f
cw_bitb bitb 0 10f
cw_y1p y1p 0 10f
cw_y1n y1n 0 10f
cw_y2p y2p 0 5f
cw_y2n y2n 0 5f
cw_vcm vcm 0 20f
cw_vcmi vcmi 0 20f
cw_vlift vlift 0 10f
cw_vbn vbn 0 10f
cw_vbnc vbnc 0 10f
cw_vbp vbp 0 10f
cw_vbpc vbpc 0 10f
cw_cmc1 cmc1 0 3f
cw_cmc2 cmc2 0 2f
cw_sum1p sum1p 0 5f
cw_sum1n sum1n 0 5f
cw_sum2p sum2p 0 3f
cw_sum2n sum2n 0 3f

.control
set num_threads=1
set wr_singlescale
save v(clk) v(y1p) v(y1n) v(y2p) v(y2n) v(vdd)
tran 50n 353.9u
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
wrdata charge.txt v(clk) y1 y2 v(vdd)
rusage time tranpoints
.endc
.end
