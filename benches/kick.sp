kick bench  common-mode kick and differential residue of the comparator on ota2
* ============================================================================
* kick.sp  comparator strobed on the outputs of the second integrator
* ============================================================================
* The comparator loads the outputs of ota2, held by its feedback capacitor as
* while the strobe ends phase 1, and fed by its own bias cell as in mod2
* (plan, section 4.2). The run gives the common-mode kick of the second
* strobe and of the reset that ends it on those outputs, and the differential
* change from before that strobe to the end of its clock, which the next
* integration sees, with Ci2 at 400 fF and at the 100 fF of the
* small_feedback_cap fault. A 1 TH inductor from each output to the opposite
* input sets the operating point, as in the ota bench, and is open over the
* run. A figure whose measure fails keeps a value that fails its row.

.include ../build/mod2/spice/comparator.spice
.include ../build/mod2/spice/ota2.spice
.include ../build/mod2/spice/bias.spice

.param vdd=3.3
.param tclk=3.90625u
.param ci2=400f cp2=20f

* ----------------------------------------------------------------------------
* Second integrator in hold, fed by its bias cell, and the comparator
* ----------------------------------------------------------------------------
vddk vddk 0 {vdd}
vddb vddb 0 {vdd}
vclk clk  0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
xb  vddb 0 0 vbn vbp vcn vcp vcm fsb bias
x2  vddk 0 s2p s2n o2p o2n vcm vbn vbp vcn vcp ota2
cfp o2p s2n {ci2}
cfn o2n s2p {ci2}
csp s2p 0 {cp2}
csn s2n 0 {cp2}
lp  o2p s2n 1T
ln  o2n s2p 1T
xk vddk 0 o2p o2n clk qk qbk comparator

* Gear integration, as in the comparator bench
.option method=gear

.control
set num_threads=1
* vectors that outlive a run are made in the constant plot, before the first run
let ci = 0
let cif = 0
let strobe_mv = 0
let reset_mv = 0
let residue_uv = 0
let kick_strobe = 0
let kick_reset = 0
let residue = 0
let caps = vector(2)
let caps[0] = 400e-15
let caps[1] = 100e-15
let index = 0
while index < 2
  let ci = caps[index]
  alterparam ci2 = $&ci
  reset
  tran 2n 9.7656u 0 20n
  let cmk = (v(o2p) + v(o2n)) / 2
  let vod = v(o2p) - v(o2n)
  meas tran cmbefore find cmk at=5.84e-6
  meas tran cmhigh max cmk from=5.86e-6 to=7.80e-6
  meas tran cmlow min cmk from=5.86e-6 to=7.80e-6
  meas tran cmheld find cmk at=7.80e-6
  meas tran cmhigh2 max cmk from=7.82e-6 to=9.74e-6
  meas tran cmlow2 min cmk from=7.82e-6 to=9.74e-6
  meas tran before find vod at=5.84e-6
  meas tran decided find vod at=7.80e-6
  meas tran after find vod at=9.74e-6
  let strobe_mv = 1e9
  let reset_mv = 1e9
  let residue_uv = 1e9
  let strobe_mv = max(abs(cmhigh - cmbefore), abs(cmlow - cmbefore)) * 1000
  let reset_mv = max(abs(cmhigh2 - cmheld), abs(cmlow2 - cmheld)) * 1000
  let residue_uv = max(abs(decided - before), abs(after - before)) * 1e6
  let cif = ci * 1e15
  echo "* Ci2 $&cif fF: strobe kick $&strobe_mv mV, reset kick $&reset_mv mV, residue $&residue_uv uV"
  let kick_strobe = max(kick_strobe, strobe_mv)
  let kick_reset = max(kick_reset, reset_mv)
  let residue = max(residue, residue_uv)
  let index = index + 1
end
echo "kick_strobe_mv = $&kick_strobe"
echo "kick_reset_mv = $&kick_reset"
echo "kick_residue_uv = $&residue"
quit
.endc
.end
