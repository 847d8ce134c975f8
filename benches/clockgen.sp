clockgen bench  non-overlap gaps, leads, strobe and power-down state
* ============================================================================
* clockgen.sp  phases of the clock generator into the switch cells
* ============================================================================
* The clock generator drives both switch cells, whose plates sit at VCM, and
* strobes the comparator, whose inputs alternate 10 mV about VCM on
* successive clocks, so the DAC selection takes both bits. RST, the bias
* cell's reset, is a bench source: high for the first 3.2 us (power-down and
* the one-shot after the release), low from there. The edges of the fifth
* clock give the gaps, the leads and the strobe. Each is the time from the
* first edge to the second at half supply, so an edge out of order reads
* negative. RST is high again from 24 us with CLK still running, and every
* output must hold its reset state from 26 to 36 us. The run writes every
* logic node from the fifth clock on, and tumsize.events groups the edges of
* the fifth and sixth clocks into events (plan section 3.3). A 0.5 ns step
* limit resolves each edge; at 1 ns, mismatch sample 4 at tt stopped with a
* collapsed step as the comparator reset (xq.dn, 16.014 us, commit fce0e29),
* and at 0.5 and 2 ns the same sample completed.

.include ../build/mod2/spice/clockgen.spice
.include ../build/mod2/spice/switches1.spice
.include ../build/mod2/spice/switches2.spice
.include ../build/mod2/spice/comparator.spice

.param vdd=3.3
.param tclk=3.90625u
.param t0={0.244u + 4 * tclk}

* ----------------------------------------------------------------------------
* Supplies, clock and reset
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vcm  vcm  0 {vdd/2}
vclk clk  0 pulse(0 {vdd} 0.244u 5n 5n {tclk / 2 - 5n} {tclk})
vrst rst  0 pwl(0 {vdd} 3.21u {vdd} 3.22u 0 24u 0 24.01u {vdd})

* ----------------------------------------------------------------------------
* Comparator on alternating inputs
* ----------------------------------------------------------------------------
vsign sign 0 pulse(1 -1 0 1n 1n {tclk - 1n} {2 * tclk})
bcp cp 0 v = {vdd/2} + 5m * v(sign)
bcn cn 0 v = {vdd/2} - 5m * v(sign)
xq vdd 0 cp cn strobe q qb comparator

* ----------------------------------------------------------------------------
* Clock generator and its loads
* ----------------------------------------------------------------------------
xc vdd 0 clk rst q qb p1 p1b p1e p2 p2e dh dl dhb dlb strobe dout clockgen
x1 vdd 0 vcm vcm vcm p1 p1b p1e p2e dh dl dhb dlb rst vcm vcm vcm vcm vcm vcm vcm vcm switches1
x2 vdd 0 vcm vcm vcm p1 p1b p1e p2 p2e dh dl dhb dlb rst vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm switches2
cdout dout 0 50f

* The operating point is the reset state; the node set starts ngspice there.
* The run keeps its points from 15.7 us on, ahead of the fifth clock.
.nodeset v(p1)=3.3 v(p1b)=0 v(p1e)=3.3 v(p2)=0 v(p2e)=0 v(strobe)=0
.nodeset v(dh)=0 v(dl)=0 v(dhb)=3.3 v(dlb)=3.3
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 36u 15.7u 0.5n
let half = 1.65
let t0 = 0.244e-6 + 4 * 3.90625e-6
let t1 = t0 + 3.90625e-6 / 2

* ----------------------------------------------------------------------------
* Gaps, leads and strobe of the fifth clock
* ----------------------------------------------------------------------------
meas tran gap12 trig v(p1) val=1.65 fall=1 td=$&t0 targ v(p2e) val=1.65 rise=1 td=$&t0
meas tran gap21 trig v(p2) val=1.65 fall=1 td=$&t1 targ v(p1e) val=1.65 rise=1 td=$&t1
meas tran lead1 trig v(p1e) val=1.65 fall=1 td=$&t0 targ v(p1) val=1.65 fall=1 td=$&t0
meas tran lead2 trig v(p2e) val=1.65 fall=1 td=$&t1 targ v(p2) val=1.65 fall=1 td=$&t1
meas tran strobe_rise trig v(strobe) val=1.65 rise=1 td=$&t0 targ v(p2) val=1.65 rise=1 td=$&t0
meas tran dac_rise trig v(strobe) val=1.65 rise=1 td=$&t0 targ v(dhb) val=1.65 fall=1 td=$&t0
meas tran phase2 trig v(p2) val=1.65 rise=1 td=$&t0 targ v(p2) val=1.65 fall=1 td=$&t1
let gap_ns = gap12 * 1e9
echo "gap_ns = $&gap_ns"
let gap_ns = gap21 * 1e9
echo "gap_ns = $&gap_ns"
let lead_ns = lead1 * 1e9
echo "lead_ns = $&lead_ns"
let lead_ns = lead2 * 1e9
echo "lead_ns = $&lead_ns"
let strobe_ns = strobe_rise * 1e9
echo "strobe_ns = $&strobe_ns"
let phase2_ns = phase2 * 1e9
echo "phase2_ns = $&phase2_ns"

* ----------------------------------------------------------------------------
* Every logic node from the fifth clock on, for tumsize.events
* ----------------------------------------------------------------------------
wrdata clockgen_trace.txt p1 p1b p1e p2 p2e dh dl dhb dlb strobe dout q qb
+ xc.gc xc.gcx xc.r1x xc.r2b xc.r2x xc.g1 xc.f1b xc.g2 xc.f2 xc.shx xc.slx
+ xq.a1 xq.a2 xq.b1 xq.b2 xq.dn xq.dp xq.nq xq.nqb xq.on xq.op xq.tail

* ----------------------------------------------------------------------------
* Reset with CLK running: no toggle, reset state held
* ----------------------------------------------------------------------------
let toggles = 0
let wrong = 0
foreach node p1 p1b p1e p2 p2e dh dl dhb dlb strobe
  meas tran top max v($node) from=26u to=36u
  meas tran bottom min v($node) from=26u to=36u
  let toggles = toggles + ((top - bottom) gt half)
end
foreach node p1 p1e dhb dlb
  meas tran level find v($node) at=35.9u
  let wrong = wrong + (level lt half)
end
foreach node p1b p2 p2e dh dl strobe
  meas tran level find v($node) at=35.9u
  let wrong = wrong + (level gt half)
end
echo "pd_toggles = $&toggles"
echo "pd_wrong_state = $&wrong"
quit
.endc
.end
