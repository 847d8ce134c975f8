comparator bench  decision time, offset, supply current and memory
* ============================================================================
* comparator.sp  StrongARM latch with SR latch, strobed at 256 kHz
* ============================================================================
* Comparator xa sees ideal inputs about a common mode cm. At each of three
* common modes, 1.30, 1.65 and 2.00 V, which hold OTA2's output common mode
* with the kicks and the 0.2 V of the hold rows to spare, its offset is found
* first by bisection, from the second of two strobes a run, since the tail
* node starts each strobe from where the last one left it and not from its
* operating point. The alternating run then drives it 1 mV beyond that
* offset, up and down on successive strobes, so that every mismatch sample is
* tested at its own balance point; its first strobe, down, only brings the
* tail node to where the strobes leave it, and six strobes are judged after
* it. A figure whose measure fails keeps a value that fails its row.
*
* The kick onto ota2's outputs has a bench of its own, benches/kick.sp.

.include ../build/mod2/spice/comparator.spice

.param vdd=3.3
.param tclk=3.90625u
.param cm=1.65 vin=0 alt=0 step=1m

* ----------------------------------------------------------------------------
* Supply and strobe
* ----------------------------------------------------------------------------
vddc vddc 0 {vdd}
vclk clk  0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})

* ----------------------------------------------------------------------------
* Comparator on ideal inputs; sign is +1 and -1 on alternate periods
* ----------------------------------------------------------------------------
vsign  sign  0 pulse(-1 1 {tclk} 1n 1n {tclk-1n} {2*tclk})
bdp inp 0 v = {cm} + 0.5 * ({vin} + {alt} * {step} * v(sign))
bdn inn 0 v = {cm} - 0.5 * ({vin} + {alt} * {step} * v(sign))
xa vddc 0 inp inn clk qa qba comparator
.ic v(qa)=0 v(qba)={vdd}

* With the trapezoidal rule, a mismatch sample at tt stopped with a collapsed
* time step as the SR latch regenerated (node b1); Gear integration damps the
* numerical ringing there, as in the sndr and start-up benches.
.option method=gear

.control
set num_threads=1
* vectors that outlive a run are made here, in the constant plot, before
* the first run; each run's own plot goes with the next run
let half = 1.65
let cmv = 0
let low = 0
let high = 0
let count = 0
let middle = 0
let offset = 0
let offset_mv = 0
let decision = 0
let errors = 0
let idd = 0
let levels = vector(3)
let levels[0] = 1.30
let levels[1] = 1.65
let levels[2] = 2.00
let offset_worst = 0
let decision_worst = 0
let errors_total = 0

* ----------------------------------------------------------------------------
* At each common mode: offset by bisection, two strobes a run, then six
* strobes at 1 mV beyond it, alternating in sign
* ----------------------------------------------------------------------------
let level = 0
while level < 3
  let cmv = levels[level]
  alterparam cm = $&cmv
  alterparam alt = 0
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

  alterparam vin = $&offset
  alterparam alt = 1
  reset
  tran 2n 27.34375u 0 20n
  meas tran d1 trig v(clk) val=1.65 td=5.8e-6 rise=1 targ v(qa) val=1.65 td=5.8e-6 rise=1
  meas tran d2 trig v(clk) val=1.65 td=9.7e-6 rise=1 targ v(qa) val=1.65 td=9.7e-6 fall=1
  meas tran d3 trig v(clk) val=1.65 td=13.6e-6 rise=1 targ v(qa) val=1.65 td=13.6e-6 rise=1
  meas tran d4 trig v(clk) val=1.65 td=17.5e-6 rise=1 targ v(qa) val=1.65 td=17.5e-6 fall=1
  meas tran d5 trig v(clk) val=1.65 td=21.4e-6 rise=1 targ v(qa) val=1.65 td=21.4e-6 rise=1
  meas tran d6 trig v(clk) val=1.65 td=25.3e-6 rise=1 targ v(qa) val=1.65 td=25.3e-6 fall=1
  meas tran q1 find v(qa) at=7.79e-6
  meas tran q2 find v(qa) at=11.70e-6
  meas tran q3 find v(qa) at=15.61e-6
  meas tran q4 find v(qa) at=19.51e-6
  meas tran q5 find v(qa) at=23.42e-6
  meas tran q6 find v(qa) at=27.32e-6
  let up = (q1 lt half) + (q3 lt half) + (q5 lt half)
  let down = (q2 gt half) + (q4 gt half) + (q6 gt half)
  let errors = 6
  let errors = up + down
  let decision = 1e9
  let decision = max(max(max(d1, d2), max(d3, d4)), max(d5, d6)) * 1e9
  let offset_mv = abs(offset) * 1000
  echo "* common mode $&cmv V: offset $&offset_mv mV, decision $&decision ns, $&errors wrong"
  let offset_worst = max(offset_worst, offset_mv)
  let decision_worst = max(decision_worst, decision)
  let errors_total = errors_total + errors

  if level eq 1
*   decided current, late in the strobe after a rise and after a fall
    meas tran irise avg i(vddc) from=7.2e-6 to=7.75e-6
    meas tran ifall avg i(vddc) from=11.1e-6 to=11.65e-6
    let idd = 1e9
    let idd = max(abs(irise), abs(ifall)) * 1e9
  end
  let level = level + 1
end

echo "offset_mv = $&offset_worst"
echo "decision_ns = $&decision_worst"
echo "alternate_errors = $&errors_total"
echo "idd_decided_na = $&idd"
quit
.endc
.end
