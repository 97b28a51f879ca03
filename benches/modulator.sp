* Modulator from a supply ramp and reset, 128 counted cycles at DC +0.25 FS

* The supply ramps with rst held, the clock starts at 10 us, and rst is
* released in the middle of phase 1 of the fourth cycle. The 128 counted
* decisions start at the next rising clk edge, so the run holds 132 cycles.

.include cells/modulator.spice

* Every node gets 1 TOhm to ground. Without it the PSP transients stall or
* stop with "timestep too small" at some clock edges, chiefly at ss_hot.
.option rshunt=1e12

* The latch and delay nodes carry 10 fF or more, so a charge tolerance of
* 3 fC keeps every decision (the bench counts latch flips) at about a quarter
* of the time points of chgtol=1e-16 with trtol=1. These lines follow the
* corner's header and override its options. The default chgtol stopped the
* run at ss_cold with "timestep too small", and a larger trtol made the
* comparator decide wrongly.
.option chgtol=3e-15 trtol=7

.param u=0.25
.param tclk={1/150k}
.param tstart=10u
.param trel={tstart + 3.25*tclk}

* supply ramp, straight onto the pins
* A source resistance with board decoupling made vdd the node where Newton
* gave up at some clock edges, so the bench drives vdd directly.
Vsupply vdd 0 pwl(0 0 5u {vdd})

* bias current from the bench, from vdd
Ibias vdd ibias pwl(0 0 5u 2u)
Rbias vdd ibias 100meg
Cbias ibias 0 2p

* clock and reset through their source impedance
Vclk clksrc 0 pulse(0 {vdd} {tstart} 5n 5n {tclk/2 - 5n} {tclk})
Rclk clksrc clk 1k
Cclk clk 0 1p

* breakpoint at the end of each clk rise
* ngspice places the next breakpoint of a pulse source from the time modulo
* its period, and at some rising edges that rounds to the end of the last
* period, so the end of the rise goes missing and the step after the edge
* becomes a tenth of the step before it. A step that long spans the whole
* clock edge and has flipped the comparator's SR latch. This source starts
* its own period at the end of each clk rise and drives only its resistor.
Vedge edgesrc 0 pulse(0 1 {tstart + 5n} 5n 5n {tclk/2 - 5n} {tclk})
Redge edgesrc 0 1k

Vrst rstsrc 0 pwl(0 0 5u {vdd} {trel} {vdd} {trel + 5n} 0)
Rrst rstsrc rst 1k
Crst rst 0 1p

* input at common mode vdd/2, tracking the supply, with its RC filter
Vinp inpsrc 0 pwl(0 0 5u {vdd*(0.5 + u/2)})
Vinn innsrc 0 pwl(0 0 5u {vdd*(0.5 - u/2)})
Rinp inpsrc inp 1k
Rinn innsrc inn 1k
Cinp inp 0 10p
Cinn inn 0 10p

xmodulator inp inn clk rst ibias bit vdd 0 modulator

* decimator input and wire
Cbit bit 0 20f

* The step limit is the 50 ns of TSTEP. With 200 ns or 1 us every latch held,
* but the settling tail of phase 2 was integrated less closely and y2 moved
* by 2 to 3 mV in 128 cycles, which changed a near-tie decision.
.control
set num_threads=1
set wr_singlescale
save v(clk) v(rst) v(bit) v(vdd) i(vsupply) v(xmodulator.y1p) v(xmodulator.y1n)
tran 50n 890.1u
wrdata modulator.txt v(clk) v(rst) v(bit) v(vdd) i(vsupply) v(xmodulator.y1p) v(xmodulator.y1n)
rusage time tranpoints
.endc
.end
