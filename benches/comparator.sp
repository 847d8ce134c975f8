comparator bench  decision time, offset, supply current, memory and kickback
* ============================================================================
* comparator.sp  StrongARM latch with SR latch, strobed at 256 kHz
* ============================================================================
* Comparator xa sees ideal inputs around VDD / 2. Its offset is found first,
* by bisection, from the second of two strobes a run, since the tail node
* starts each strobe from where the last one left it and not from its
* operating point. The alternating run then drives it
* 1 mV beyond that offset, up and down on successive strobes, so that every
* mismatch sample is tested at its own balance point. Comparator xk loads
* the outputs of ota2, held by its feedback capacitors as in the phase that
* the strobe ends, for the kickback onto the second integrator; the bias cell
* feeds ota2 as in mod2.

.include ../build/mod2/spice/comparator.spice
.include ../build/mod2/spice/ota2.spice
.include ../build/mod2/spice/bias.spice

.param vdd=3.3
.param tclk=3.90625u
.param vin=0 alt=0 step=1m
.param ci2=400f cp2=20f

* ----------------------------------------------------------------------------
* Supplies and strobe
* ----------------------------------------------------------------------------
vddc vddc 0 {vdd}
vddk vddk 0 {vdd}
vddb vddb 0 {vdd}
vcm  vcm  0 {vdd/2}
vclk clk  0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})

* ----------------------------------------------------------------------------
* Comparator on ideal inputs; sign is +1 and -1 on alternate periods
* ----------------------------------------------------------------------------
vsign sign 0 pulse(1 -1 {tclk} 1n 1n {tclk-1n} {2*tclk})
bdp inp 0 v = {vdd/2} + 0.5 * ({vin} + {alt} * {step} * v(sign))
bdn inn 0 v = {vdd/2} - 0.5 * ({vin} + {alt} * {step} * v(sign))
xa vddc 0 inp inn clk qa qba comparator
.ic v(qa)=0 v(qba)={vdd}

* ----------------------------------------------------------------------------
* Comparator on the second integrator's outputs
* ----------------------------------------------------------------------------
xb  vddb 0 0 vbn vbp vcn vcp vcmb fsb bias
x2  vddk 0 s2p s2n o2p o2n vcm vbn vbp vcn vcp ota2
cfp o2p s2n {ci2}
cfn o2n s2p {ci2}
csp s2p 0 {cp2}
csn s2n 0 {cp2}
lp  o2p s2n 1T
ln  o2n s2p 1T
xk vddk 0 o2p o2n clk qk qbk comparator

* With the trapezoidal rule, a mismatch sample at tt stopped with a collapsed
* time step as the SR latch regenerated (node b1); Gear integration damps the
* numerical ringing there, as in the sndr and start-up benches.
.option method=gear

.control
set num_threads=1
let half = 1.65
let period = 3.90625e-6

* ----------------------------------------------------------------------------
* Offset by bisection, two strobes a run
* ----------------------------------------------------------------------------
let low = -0.03
let high = 0.03
let count = 0
while count < 12
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 2n 7.8125u 0 20n
  meas tran qend find v(qa) at=7.79e-6
  if qend gt half
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
let offset = (low + high) / 2
let offset_mv = abs(offset) * 1000
echo "offset_mv = $&offset_mv"

* ----------------------------------------------------------------------------
* Six strobes at 1 mV beyond the offset, alternating in sign
* ----------------------------------------------------------------------------
alterparam vin = $&offset
alterparam alt = 1
reset
tran 2n 23.4375u 0 20n
meas tran d1 trig v(clk) val=1.65 rise=1 targ v(qa) val=1.65 rise=1
meas tran d2 trig v(clk) val=1.65 rise=2 targ v(qa) val=1.65 fall=1
meas tran d3 trig v(clk) val=1.65 rise=3 targ v(qa) val=1.65 rise=2
meas tran d4 trig v(clk) val=1.65 rise=4 targ v(qa) val=1.65 fall=2
meas tran d5 trig v(clk) val=1.65 rise=5 targ v(qa) val=1.65 rise=3
meas tran d6 trig v(clk) val=1.65 rise=6 targ v(qa) val=1.65 fall=3
meas tran q1 find v(qa) at=3.88e-6
meas tran q2 find v(qa) at=7.79e-6
meas tran q3 find v(qa) at=11.70e-6
meas tran q4 find v(qa) at=15.61e-6
meas tran q5 find v(qa) at=19.51e-6
meas tran q6 find v(qa) at=23.42e-6
let up = (q1 lt half) + (q3 lt half) + (q5 lt half)
let down = (q2 gt half) + (q4 gt half) + (q6 gt half)
let errors = up + down
let decision = max(max(max(d1, d2), max(d3, d4)), max(d5, d6)) * 1e9

* decided current, late in the strobe after a rise and after a fall
meas tran irise avg i(vddc) from=3.3e-6 to=3.85e-6
meas tran ifall avg i(vddc) from=7.2e-6 to=7.75e-6
let idd = max(abs(irise), abs(ifall)) * 1e9

* kickback onto ota2 around the fourth strobe
let vod = v(o2p) - v(o2n)
meas tran before find vod at=13.66e-6
meas tran highest max vod from=13.67e-6 to=15.6e-6
meas tran lowest min vod from=13.67e-6 to=15.6e-6
meas tran after find vod at=15.6e-6
let kick = max(abs(highest - before), abs(lowest - before)) * 1000
let residual = abs(after - before) * 1e6

echo "decision_ns = $&decision"
echo "alternate_errors = $&errors"
echo "idd_decided_na = $&idd"
echo "kickback_mv = $&kick"
echo "kickback_residual_uv = $&residual"
quit
.endc
.end
