ota_hold bench  common-mode ringing of ota2 while its integrator holds
* ============================================================================
* ota_hold.sp  ota2 common-mode loop in the hold phase
* ============================================================================
* While the second integrator holds, its summing nodes float, so each output
* sees only Ci2 and the comparator's inputs, and the output is the folded
* cascode's only compensation. The bare copy, without the comparator, showed
* a ring that did not die out while ota2's outputs were bare; since ota2
* carries a load of its own (doc/ota.rst), it shows how that load alone
* holds the common mode, and benches/hold.sp holds it to its rows. The
* trapezoidal rule adds no damping of its own, and each copy has its own
* bias cell, so that the ringing of one does not reach the other through the
* bias lines.

.include ../build/mod2/spice/bias.spice
.include ../build/mod2/spice/ota2.spice
.include ../build/mod2/spice/comparator.spice

.param vdd=3.3

* ----------------------------------------------------------------------------
* Holding integrator with a common-mode kick of about 4 fC a side
* ----------------------------------------------------------------------------
.subckt hold vdd vcm vbn vbp vcn vcp outp outn
x    vdd 0 gn gp outp outn vcm vbn vbp vcn vcp ota2
cip  outp gp 400f
cin  outn gn 400f
rgp  gp vcm 1T
rgn  gn vcm 1T
ikp  0 outp pulse(0 0.2u 200n 1n 1n 18n 1)
ikn  0 outn pulse(0 0.2u 200n 1n 1n 18n 1)
.ends

* ----------------------------------------------------------------------------
* Copies: with the comparator in its reset, and bare
* ----------------------------------------------------------------------------
vdd  vdd    0 {vdd}
vcm  vcm    0 {vdd/2}
vst  strobe 0 0
xbl  vdd 0 0 vbnl vbpl vcnl vcpl vcml rstl bias
xbf  vdd 0 0 vbnf vbpf vcnf vcpf vcmf rstf bias

xl   vdd vcm vbnl vbpl vcnl vcpl outpl outnl hold
xq   vdd 0 outpl outnl strobe q qb comparator
xf   vdd vcm vbnf vbpf vcnf vcpf outpf outnf hold

.option method=trap
.control
set num_threads=1
tran 0.5n 1.9u 0 1n

* ----------------------------------------------------------------------------
* Largest common-mode deviation, early and late
* ----------------------------------------------------------------------------
let cml = (v(outpl) + v(outnl)) / 2
let cmf = (v(outpf) + v(outnf)) / 2
meas tran cml0 find cml at=150n
meas tran cmf0 find cmf at=150n
let devl = abs(cml - cml0)
let devf = abs(cmf - cmf0)
meas tran earlyl max devl from=300n to=800n
meas tran latel max devl from=1.3u to=1.8u
meas tran earlyf max devf from=300n to=800n
meas tran latef max devf from=1.3u to=1.8u
let ratiol = latel / earlyl
let ratiof = latef / earlyf
let kickl = earlyl * 1000
let kickf = earlyf * 1000

* ----------------------------------------------------------------------------
* Figures, with the comparator then bare
* ----------------------------------------------------------------------------
echo "cm_early_mv = $&kickl"
echo "cm_early_bare_mv = $&kickf"
echo "cm_ring_ratio = $&ratiol"
echo "cm_ring_ratio_bare = $&ratiof"
quit
.endc
.end
