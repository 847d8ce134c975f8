startup bench  bias and integrator common mode after power-down release
* ============================================================================
* startup.sp  start-up of the bias, VCM and both integrators
* ============================================================================
* The bias cell feeds ota1 and ota2, each in its integrator's capacitors.
* The clock is gated while PD is high, so the sampling capacitors stay on the
* input side and each summing node carries only its parasitic. Bench switches
* hold each output and the summing node behind its feedback capacitor at a
* rail until the release. Three transients start from both outputs high, both
* low and opposite rails, and the post step reads their traces.

.include ../build/mod2/spice/bias.spice
.include ../build/mod2/spice/ota1.spice
.include ../build/mod2/spice/ota2.spice

.param vdd=3.3
.param release=20u

* ----------------------------------------------------------------------------
* Supplies and power-down
* ----------------------------------------------------------------------------
vddb vddb 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vpd  pd   0 pwl(0 {vdd} {release} {vdd} {release + 10n} 0)
vsp  setp 0 3.3
vsn  setn 0 3.3

.model hold sw vt=1.65 vh=0.1 ron=100 roff=1e13

* Nodes cut off in power-down would otherwise float, and each run would start
* from whatever operating point the solver found for them; 1 Tohm to ground
* gives every node one power-down state for 3 pA or less.
.option rshunt=1e12

* The trapezoidal rule rang on the reference gate when the one-shot released
* it, so that some mismatch samples stopped with a collapsed time step; Gear
* integration damps that numerical ringing.
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xb vddb 0 pd vbn vbp vcn vcp vcm rst bias

* ----------------------------------------------------------------------------
* ota1: Ci1 800 fF, summing node 20 fF, load Cs2 200 fF and 20 fF
* ----------------------------------------------------------------------------
x1   vdd1 0 inp1 inn1 outp1 outn1 vcm vbn vbp vcn vcp ota1
cf1p outp1 inn1 800f
cf1n outn1 inp1 800f
cs1p inp1 0 20f
cs1n inn1 0 20f
cl1p outp1 0 220f
cl1n outn1 0 220f
s1a  outp1 setp pd 0 hold
s1b  inn1  setp pd 0 hold
s1c  outn1 setn pd 0 hold
s1d  inp1  setn pd 0 hold

* ----------------------------------------------------------------------------
* ota2: Ci2 400 fF, summing node 20 fF, load comparator 20 fF and 20 fF
* ----------------------------------------------------------------------------
x2   vdd2 0 inp2 inn2 outp2 outn2 vcm vbn vbp vcn vcp ota2
cf2p outp2 inn2 400f
cf2n outn2 inp2 400f
cs2p inp2 0 20f
cs2n inn2 0 20f
cl2p outp2 0 40f
cl2n outn2 0 40f
s2a  outp2 setp pd 0 hold
s2b  inn2  setp pd 0 hold
s2c  outn2 setn pd 0 hold
s2d  inp2  setn pd 0 hold

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Starts: both outputs high, both low, opposite rails
* ----------------------------------------------------------------------------
* The bias current is read in power-down before the first release and at the
* end of the first run.
alter vsp 3.3
alter vsn 3.3
tran 20n 80u 0 50n
let cm1 = (v(outp1) + v(outn1)) / 2
let cm2 = (v(outp2) + v(outn2)) / 2
wrdata startup_vdd.txt v(pd) v(vbn) v(vbp) v(vcn) v(vcp) v(vcm) cm1 cm2
meas tran bias_pd avg i(vddb) from=15u to=19.9u
meas tran ota_pd avg i(vdd1) from=15u to=19.9u
meas tran bias_run avg i(vddb) from=75u to=80u
let bias_pd_na = -bias_pd * 1e9
let ota_pd_na = -ota_pd * 1e9
let bias_run_ua = -bias_run * 1e6
echo "bias_pd_na = $&bias_pd_na"
echo "ota1_pd_na = $&ota_pd_na"
echo "bias_run_ua = $&bias_run_ua"

alter vsp 0
alter vsn 0
tran 20n 80u 0 50n
let cm1 = (v(outp1) + v(outn1)) / 2
let cm2 = (v(outp2) + v(outn2)) / 2
wrdata startup_vss.txt v(pd) v(vbn) v(vbp) v(vcn) v(vcp) v(vcm) cm1 cm2

alter vsp 3.3
alter vsn 0
tran 20n 80u 0 50n
let cm1 = (v(outp1) + v(outn1)) / 2
let cm2 = (v(outp2) + v(outn2)) / 2
wrdata startup_opposite.txt v(pd) v(vbn) v(vbp) v(vcn) v(vcp) v(vcm) cm1 cm2
quit
.endc
.end
