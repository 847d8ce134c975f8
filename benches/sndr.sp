sndr bench  mod2 at -6 dBFS, 4096 bits after 64 settling clocks
* ============================================================================
* sndr.sp  in-band SNDR and integrator peaks of the modulator
* ============================================================================
* A coherent sine on bin 5 of 4096 (312.5 Hz) drives mod2 differentially
* around VDD / 2. PD is held high for the first half clock, so every run starts
* from the reset state. Each input carries a kT/C source that holds each draw
* for one clock, with the variance of both phases and both sides of the first
* integrator, at the top temperature (4 kT / Cs1 on each input). The post step
* reads DOUT late in each phase 2 and both integrators late in each phase 1
* from a trace linearised to eight points a clock.

.include ../build/mod2/spice/mod2.spice
.include ../build/mod2/spice/bias.spice
.include ../build/mod2/spice/ota1.spice
.include ../build/mod2/spice/ota2.spice
.include ../build/mod2/spice/comparator.spice
.include ../build/mod2/spice/clockgen.spice
.include ../build/mod2/spice/switches1.spice
.include ../build/mod2/spice/switches2.spice
.include ../build/mod2/spice/capacitors1.spice
.include ../build/mod2/spice/capacitors2.spice

.param vdd=3.3
.param tclk=3.90625u
.param tstart={tclk / 2}
.param cycles=4160
.param fin={5 / (4096 * tclk)}
.param amp={vdd * 10 ** (-6 / 20) / 2}
.param sigma={sqrt(4 * 1.380649e-23 * (85 + 273.15) / 100f)}

* ----------------------------------------------------------------------------
* Supply, clock and power-down
* ----------------------------------------------------------------------------
* CLK rises a sixteenth of a clock after each whole clock, so that the
* linearised points fall inside the phases and away from their edges.
vdd  vdd  0 {vdd}
vpd  pd   0 pwl(0 {vdd} {tstart} {vdd} {tstart + 10n} 0)
vclk clk  0 pulse(0 {vdd} {tclk / 16} 5n 5n {tclk / 2 - 5n} {tclk})

* ----------------------------------------------------------------------------
* Input with sampled noise
* ----------------------------------------------------------------------------
vsp  inp_s 0 dc {vdd / 2} sin({vdd / 2} {amp} {fin})
vsn  inn_s 0 dc {vdd / 2} sin({vdd / 2} {-amp} {fin})
* Each draw changes in the middle of phase 2, where the input switches are open
* and no edge falls, and holds through the next phase 1. A change at the CLK
* edge collapsed the time step (tt, clock 129 of the sndr stimulus).
vkp  inp inp_s dc 0 trrandom(2 {tclk} {tclk * 13 / 16} {sigma} 0)
vkn  inn inn_s dc 0 trrandom(2 {tclk} {tclk * 13 / 16} {sigma} 0)

xdut vdd 0 inp inn clk pd dout mod2

* The trapezoidal rule rings on the bias reference gate when the fast start
* releases it and stops with a collapsed time step; Gear integration damps
* that numerical ringing, as in the start-up bench.
.option method=gear

* trtol of 2 (ngspice's default is 7) makes the step control hold the
* truncation error 3.5 times tighter. With the default, every long run but
* ff_hot stopped within 20 ns after CLK fell, while the latch regenerated,
* and the fault runs took 6.7 Newton iterations a point. At trtol of 1 the
* ss_hot run took 6.1 and stopped at clock 37, on a CLK edge; at 2 every
* corner and fault of the convergence runs took 3.1 to 3.2 over 60 clocks
* (doc/mod2.rst, section 5.5).
.option trtol=2

* Every phase switch is open in power-down, so the sampling capacitors float,
* and rshunt gives each such node one operating point. At 1 Tohm the runs at
* ff_hot and of small_feedback_cap at tt stopped at clocks 102 and 172, after
* 6.6 Newton iterations a point; 10 Gohm completed both over 180 clocks at 3.3.
* Over a 150 ns gap it takes about 1.5e-4 of the charge of a floating
* 100 fF plate, and it is a linear load.
.option rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
let stop = 3.90625e-6 * 4160.5
save v(dout) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
tran 0.48828125u $&stop 0 100n
let points = length(time)
echo "accepted_points = $&points"
* the largest differential excursion of each integrator over the clocks of
* the spectrum, from the accepted time points, before the trace is
* linearised to eight points a clock, which can miss a peak between them
let from = stop - 3.90625e-6 * 4096.5
let d1 = v(xdut.o1p) - v(xdut.o1n)
let d2 = v(xdut.o2p) - v(xdut.o2n)
meas tran d1top max d1 from=$&from to=$&stop
meas tran d1bottom min d1 from=$&from to=$&stop
meas tran d2top max d2 from=$&from to=$&stop
meas tran d2bottom min d2 from=$&from to=$&stop
let ex1 = (abs(d1top) + abs(d1bottom) + abs(abs(d1top) - abs(d1bottom))) / 2
let ex2 = (abs(d2top) + abs(d2bottom) + abs(abs(d2top) - abs(d2bottom))) / 2
echo "excursion1_v = $&ex1"
echo "excursion2_v = $&ex2"
linearize v(dout) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
wrdata sndr_trace.txt v(dout) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
rusage all
quit
.endc
.end
