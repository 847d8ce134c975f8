hold bench  common-mode step response of each OTA while its integrator holds
* ============================================================================
* hold.sp  ota1 and ota2 holding their feedback capacitors, kicked in common mode
* ============================================================================
* While an integrator holds, its summing nodes float, so each output sees its
* feedback capacitor, the summing node's parasitic and the load that the OTA
* cell carries, and nothing else: the least load of the modulator (plan,
* section 4.1). A 1 TH inductor from each output to the opposite input sets
* the operating point, as in the ota bench, and is open over the run. Each
* OTA has its own bias cell, so that one cannot damp the other through the
* bias lines, and the trapezoidal rule adds no damping of its own.
*
* A current pulse puts 4 fC into each output, up at 0.3 us and down at 1.1 us,
* about the comparator's kick onto the second integrator's outputs. The post
* step reads the traces (tumsize.hold).

.include ../build/mod2/spice/bias.spice
.include ../build/mod2/spice/ota1.spice
.include ../build/mod2/spice/ota2.spice

.param ci1=800f ci2=400f cp=20f

* ----------------------------------------------------------------------------
* Holding integrator, kicked in common mode
* ----------------------------------------------------------------------------
.subckt hold1 vdd vcm vbn vbp vcn vcp outp outn
x   vdd 0 sp sn outp outn vcm vbn vbp vcn vcp ota1
cfp outp sn {ci1}
cfn outn sp {ci1}
csp sp 0 {cp}
csn sn 0 {cp}
lp  outp sn 1T
ln  outn sp 1T
ikp 0 outp pwl(0 0 300n 0 301n 0.2u 319n 0.2u 320n 0 1100n 0 1101n -0.2u 1119n -0.2u 1120n 0)
ikn 0 outn pwl(0 0 300n 0 301n 0.2u 319n 0.2u 320n 0 1100n 0 1101n -0.2u 1119n -0.2u 1120n 0)
.ends

.subckt hold2 vdd vcm vbn vbp vcn vcp outp outn
x   vdd 0 sp sn outp outn vcm vbn vbp vcn vcp ota2
cfp outp sn {ci2}
cfn outn sp {ci2}
csp sp 0 {cp}
csn sn 0 {cp}
lp  outp sn 1T
ln  outn sp 1T
ikp 0 outp pwl(0 0 300n 0 301n 0.2u 319n 0.2u 320n 0 1100n 0 1101n -0.2u 1119n -0.2u 1120n 0)
ikn 0 outn pwl(0 0 300n 0 301n 0.2u 319n 0.2u 320n 0 1100n 0 1101n -0.2u 1119n -0.2u 1120n 0)
.ends

* ----------------------------------------------------------------------------
* One copy of each OTA, each with its bias cell
* ----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
xb1  vdd 0 0 vbn1 vbp1 vcn1 vcp1 vcm1 fs1 bias
xb2  vdd 0 0 vbn2 vbp2 vcn2 vcp2 vcm2 fs2 bias
x1   vdd vcm1 vbn1 vbp1 vcn1 vcp1 outp1 outn1 hold1
x2   vdd vcm2 vbn2 vbp2 vcn2 vcp2 outp2 outn2 hold2

.option method=trap
.control
set num_threads=1
tran 1n 1.9u 0 2n
let cm1 = (v(outp1) + v(outn1)) / 2
let cm2 = (v(outp2) + v(outn2)) / 2
set wr_vecnames
set wr_singlescale
wrdata hold_trace.txt cm1 cm2 v(vcm1) v(vcm2)
quit
.endc
.end
