switches bench  on-resistance of every integrator switch over its signal range
* ============================================================================
* switches.sp  on-resistance times capacitor of both switch cells
* ============================================================================
* Every plate port of both cells is driven by a bench source k v(lvl) + c,
* and each switch under test sees 1 mV across it. A DC sweep moves lvl from
* VSS to VDD, which the transmission gates follow on both sides; the other
* switches sit at the level where their plate settles (VCM, VDD or VSS).
* Four sweeps set the phases: phase 1, phase 2 with the bit high, phase 2
* with the bit low, and reset. The resistance is 1 mV over the current of
* the source on the plate side, the largest over the sweep, and its product
* with the capacitor that the switch charges is printed as switch_tau_ns.

.include ../build/mod2/spice/switches1.spice
.include ../build/mod2/spice/switches2.spice

.param vdd=3.3
.param p1=0 p2=0 bit=0 rst=0
.param tg=0 dh=0 ts=0

* ----------------------------------------------------------------------------
* Supplies, sweep level and phases
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vcm  vcm  0 {vdd/2}
vlvl lvl  0 0
bp1  p1   0 v = {p1 * vdd}
bp1b p1b  0 v = {(1 - p1) * vdd}
bp1e p1e  0 v = {p1 * vdd}
bp2  p2   0 v = {p2 * vdd}
bp2e p2e  0 v = {p2 * vdd}
bdh  dh   0 v = {p2 * bit * vdd}
bdl  dl   0 v = {p2 * (1 - bit) * vdd}
bdhb dhb  0 v = {(1 - p2 * bit) * vdd}
bdlb dlb  0 v = {(1 - p2 * (1 - bit)) * vdd}
brst rst  0 v = {rst * vdd}

* ----------------------------------------------------------------------------
* Plate sources
* ----------------------------------------------------------------------------
* A plate follows the sweep (k = 1) or sits at c, and vm reads its current.
.subckt plate n lvl k=0 c=0
bx x 0 v = {k} * v(lvl) + {c}
vm n x 0
.ends

* The input sides of the gates follow the sweep; every other plate sits at
* VCM. Under test, the plate side adds 1 mV, or sits 1 mV inside the rail
* that its DAC switch holds.
xinp inp1 lvl plate k=1
xinn inn1 lvl plate k=1
xb1p b1p  lvl plate k={tg} c={tg * 1m + (1 - tg) * (dh * (bit * (vdd - 1m) + (1 - bit) * 1m) + (1 - dh) * vdd / 2)}
xb1n b1n  lvl plate k={tg} c={tg * 1m + (1 - tg) * (dh * ((1 - bit) * (vdd - 1m) + bit * 1m) + (1 - dh) * vdd / 2)}
xt1p t1p  lvl plate c={vdd / 2 + (1 - rst) * 1m}
xt1n t1n  lvl plate c={vdd / 2 + (1 - rst) * 1m}
xg1p g1p  lvl plate c={vdd / 2 + rst * 1m}
xg1n g1n  lvl plate c={vdd / 2 + rst * 1m}
xo1p o1p  lvl plate c={vdd / 2 + rst * 1m}
xo1n o1n  lvl plate c={vdd / 2 + rst * 1m}
x1 vdd 0 inp1 inn1 vcm p1 p1b p1e p2e dh dl dhb dlb rst b1p b1n t1p t1n g1p g1n o1p o1n switches1

xi2p o1p2 lvl plate k=1
xi2n o1n2 lvl plate k=1
xb2p b2p  lvl plate k={tg} c={tg * 1m + (1 - tg) * (vdd / 2 + ts * 1m)}
xb2n b2n  lvl plate k={tg} c={tg * 1m + (1 - tg) * vdd / 2}
xt2p t2p  lvl plate c={vdd / 2 + (1 - rst) * 1m}
xt2n t2n  lvl plate c={vdd / 2 + (1 - rst) * 1m}
xd2p d2p  lvl plate c={dh * (bit * (vdd - 1m) + (1 - bit) * 1m) + (1 - dh) * (vdd / 2 + 1m)}
xd2n d2n  lvl plate c={dh * ((1 - bit) * (vdd - 1m) + bit * 1m) + (1 - dh) * (vdd / 2 + 1m)}
xg2p g2p  lvl plate c={vdd / 2 + rst * 1m}
xg2n g2n  lvl plate c={vdd / 2 + rst * 1m}
xo2p o2p  lvl plate c={vdd / 2 + rst * 1m}
xo2n o2n  lvl plate c={vdd / 2 + rst * 1m}
x2 vdd 0 o1p2 o1n2 vcm p1 p1b p1e p2 p2e dh dl dhb dlb rst b2p b2n t2p t2n d2p d2n g2p g2n o2p o2n switches2

.control
set num_threads=1
let cs1 = 100e-15
let ci1 = 800e-15
let cs2 = 200e-15
let ci2 = 400e-15
let cd2 = 50e-15
let ct2 = 250e-15

* ----------------------------------------------------------------------------
* Phase 1: gates over the rails, top plates and the DAC plates at VCM
* ----------------------------------------------------------------------------
alterparam p1 = 1
alterparam tg = 1
reset
dc vlvl 0 3.3 0.05
let tau = vecmax(1m / abs(i(v.xb1p.vm))) * cs1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = vecmax(1m / abs(i(v.xb1n.vm))) * cs1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = vecmax(1m / abs(i(v.xb2p.vm))) * cs2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = vecmax(1m / abs(i(v.xb2n.vm))) * cs2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = vecmax(1m / abs(i(v.xt1p.vm))) * cs1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = vecmax(1m / abs(i(v.xt1n.vm))) * cs1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = vecmax(1m / abs(i(v.xt2p.vm))) * ct2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = vecmax(1m / abs(i(v.xt2n.vm))) * ct2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = vecmax(1m / abs(i(v.xd2p.vm))) * cd2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = vecmax(1m / abs(i(v.xd2n.vm))) * cd2 * 1e9
echo "switch_tau_ns = $&tau"
let gate_kohm = vecmax(1m / abs(i(v.xb1p.vm))) / 1000
let vcm_kohm = vecmax(1m / abs(i(v.xt1p.vm))) / 1000
echo "input_gate_kohm = $&gate_kohm"
echo "vcm_switch_kohm = $&vcm_kohm"

* ----------------------------------------------------------------------------
* Phase 2, both bits: DAC plates at the rails, top plates, shorted plates
* ----------------------------------------------------------------------------
alterparam p1 = 0
alterparam tg = 0
alterparam p2 = 1
alterparam dh = 1
alterparam ts = 1
alterparam bit = 1
reset
op
let tau = 1m / abs(i(v.xb1p.vm)) * cs1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xb1n.vm)) * cs1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xd2p.vm)) * cd2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xd2n.vm)) * cd2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xt1p.vm)) * cs1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xt1n.vm)) * cs1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xt2p.vm)) * ct2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xt2n.vm)) * ct2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xb2p.vm)) * cs2 * 1e9
echo "switch_tau_ns = $&tau"
let dac_kohm = 1m / abs(i(v.xb1p.vm)) / 1000
echo "dac_high_kohm = $&dac_kohm"

alterparam bit = 0
reset
op
let tau = 1m / abs(i(v.xb1p.vm)) * cs1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xb1n.vm)) * cs1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xd2p.vm)) * cd2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xd2n.vm)) * cd2 * 1e9
echo "switch_tau_ns = $&tau"

* ----------------------------------------------------------------------------
* Reset: summing nodes and outputs to VCM
* ----------------------------------------------------------------------------
alterparam p2 = 0
alterparam dh = 0
alterparam ts = 0
alterparam rst = 1
reset
op
let tau = 1m / abs(i(v.xg1p.vm)) * ci1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xg1n.vm)) * ci1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xo1p.vm)) * ci1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xo1n.vm)) * ci1 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xg2p.vm)) * ci2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xg2n.vm)) * ci2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xo2p.vm)) * ci2 * 1e9
echo "switch_tau_ns = $&tau"
let tau = 1m / abs(i(v.xo2n.vm)) * ci2 * 1e9
echo "switch_tau_ns = $&tau"
quit
.endc
.end
