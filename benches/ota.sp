ota bench  open-loop gain and loop phase margin of the integrator OTAs
* ============================================================================
* ota.sp  gain, GBW, phase margin and offset of ota1 and ota2
* ============================================================================
* Each OTA drives its integrator's capacitors. A 1 TH inductor from each
* output to the opposite input closes the loop at DC only, so an offset under
* mismatch cannot rail the outputs, and the AC reaches the inputs through 1 F.
* The feedback capacitor loads a replica summing node, whose voltage gives the
* loop gain. Copies with a DC shift in the loop hold the outputs 0.66 V above
* and below mid-supply (the larger integrator peak of the plan at -3 dBFS),
* 0.8 V (the most that the swing row lets an integrator use) and 1 V (the
* range that the plan asks of the OTA), for the gain there. One bias cell
* feeds every OTA, as in mod2, and VCM is a bench source.

.include ../build/mod2/spice/bias.spice
.include ../build/mod2/spice/ota1.spice
.include ../build/mod2/spice/ota2.spice

.param vdd=3.3

* ----------------------------------------------------------------------------
* Integrator load and DC servo
* ----------------------------------------------------------------------------
.subckt servo outp outn inp inn acp acn xp xn shift=0 ci=800f cs=120f cl=220f
lp  outp sp 1T
vp  sp inn {-shift/2}
ln  outn sn 1T
vn  sn inp {shift/2}
cp  acp inp 1
cn  acn inn 1
cfp outp xn {ci}
cfn outn xp {ci}
csp xp 0 {cs}
csn xn 0 {cs}
rxp xp 0 1T
rxn xn 0 1T
clp outp 0 {cl}
cln outn 0 {cl}
.ends

* ----------------------------------------------------------------------------
* Swing copies: an OTA and its integrator's servo
* ----------------------------------------------------------------------------
.subckt stage1 vdd vcm vbn vbp vcn vcp acp acn outp outn inp inn xp xn shift=0
x   vdd 0 inp inn outp outn vcm vbn vbp vcn vcp ota1
xs  outp outn inp inn acp acn xp xn servo shift={shift} ci=800f cs=120f cl=220f
.ends

.subckt stage2 vdd vcm vbn vbp vcn vcp acp acn outp outn inp inn xp xn shift=0
x   vdd 0 inp inn outp outn vcm vbn vbp vcn vcp ota2
xs  outp outn inp inn acp acn xp xn servo shift={shift} ci=400f cs=270f cl=40f
.ends

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdde vdde 0 {vdd}
vddb vddb 0 {vdd}
vcm  vcm  0 {vdd/2}
xb   vddb 0 0 vbn vbp vcn vcp vcmb rstb bias
vac  drive 0 dc 0 ac 1
eap  acp vcm drive 0 0.5
ean  acn vcm drive 0 -0.5

* ----------------------------------------------------------------------------
* ota1 in the first integrator: Ci1 800 fF, Cs1 100 fF, Cs2 200 fF
* ----------------------------------------------------------------------------
x1   vdd1 0 inp1 inn1 outp1 outn1 vcm vbn vbp vcn vcp ota1
xs1 outp1 outn1 inp1 inn1 acp acn xp1 xn1 servo ci=800f cs=120f cl=220f

x1u vdde vcm vbn vbp vcn vcp acp acn outp1u outn1u inp1u inn1u xp1u xn1u stage1 shift=2
x1d vdde vcm vbn vbp vcn vcp acp acn outp1d outn1d inp1d inn1d xp1d xn1d stage1 shift=-2
x1s vdde vcm vbn vbp vcn vcp acp acn outp1s outn1s inp1s inn1s xp1s xn1s stage1 shift=1.6
x1t vdde vcm vbn vbp vcn vcp acp acn outp1t outn1t inp1t inn1t xp1t xn1t stage1 shift=-1.6
x1p vdde vcm vbn vbp vcn vcp acp acn outp1p outn1p inp1p inn1p xp1p xn1p stage1 shift=1.32
x1q vdde vcm vbn vbp vcn vcp acp acn outp1q outn1q inp1q inn1q xp1q xn1q stage1 shift=-1.32

* ----------------------------------------------------------------------------
* ota2 in the second integrator: Ci2 400 fF, Cs2 + Cd2 250 fF, comparator
* ----------------------------------------------------------------------------
x2   vdd2 0 inp2 inn2 outp2 outn2 vcm vbn vbp vcn vcp ota2
xs2 outp2 outn2 inp2 inn2 acp acn xp2 xn2 servo ci=400f cs=270f cl=40f

x2u vdde vcm vbn vbp vcn vcp acp acn outp2u outn2u inp2u inn2u xp2u xn2u stage2 shift=2
x2d vdde vcm vbn vbp vcn vcp acp acn outp2d outn2d inp2d inn2d xp2d xn2d stage2 shift=-2
x2s vdde vcm vbn vbp vcn vcp acp acn outp2s outn2s inp2s inn2s xp2s xn2s stage2 shift=1.6
x2t vdde vcm vbn vbp vcn vcp acp acn outp2t outn2t inp2t inn2t xp2t xn2t stage2 shift=-1.6
x2p vdde vcm vbn vbp vcn vcp acp acn outp2p outn2p inp2p inn2p xp2p xn2p stage2 shift=1.32
x2q vdde vcm vbn vbp vcn vcp acp acn outp2q outn2q inp2q inn2q xp2q xn2q stage2 shift=-1.32

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let vod1 = abs(v(outp1) - v(outn1)) * 1000
let vod2 = abs(v(outp2) - v(outn2)) * 1000
let idd1 = -i(vdd1) * 1e6
let idd2 = -i(vdd2) * 1e6
let iddb = -i(vddb) * 1e6
echo "vod_mv = $&vod1"
echo "vod_mv = $&vod2"
echo "idd_ua = $&idd1"
echo "idd_ua = $&idd2"
echo "idd_bias_ua = $&iddb"

* ----------------------------------------------------------------------------
* Open-loop gain, loop gain and the gain at the swing points
* ----------------------------------------------------------------------------
ac dec 20 0.1 1e9
let a1 = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let a2 = (v(outp2) - v(outn2)) / (v(inp2) - v(inn2))
let t1 = (v(xn1) - v(xp1)) / (v(inp1) - v(inn1))
let t2 = (v(xn2) - v(xp2)) / (v(inp2) - v(inn2))
let a1u = (v(outp1u) - v(outn1u)) / (v(inp1u) - v(inn1u))
let a1d = (v(outp1d) - v(outn1d)) / (v(inp1d) - v(inn1d))
let a2u = (v(outp2u) - v(outn2u)) / (v(inp2u) - v(inn2u))
let a2d = (v(outp2d) - v(outn2d)) / (v(inp2d) - v(inn2d))
let a1s = (v(outp1s) - v(outn1s)) / (v(inp1s) - v(inn1s))
let a1t = (v(outp1t) - v(outn1t)) / (v(inp1t) - v(inn1t))
let a2s = (v(outp2s) - v(outn2s)) / (v(inp2s) - v(inn2s))
let a2t = (v(outp2t) - v(outn2t)) / (v(inp2t) - v(inn2t))
let a1p = (v(outp1p) - v(outn1p)) / (v(inp1p) - v(inn1p))
let a1q = (v(outp1q) - v(outn1q)) / (v(inp1q) - v(inn1q))
let a2p = (v(outp2p) - v(outn2p)) / (v(inp2p) - v(inn2p))
let a2q = (v(outp2q) - v(outn2q)) / (v(inp2q) - v(inn2q))
let pt1 = 180 + vp(t1) * 180 / pi
let pt2 = 180 + vp(t2) * 180 / pi
meas ac gain1 find vdb(a1) at=1
meas ac gain2 find vdb(a2) at=1
meas ac ugf1 when vdb(a1)=0
meas ac ugf2 when vdb(a2)=0
meas ac loop1 when vdb(t1)=0
meas ac loop2 when vdb(t2)=0
meas ac pm1 find pt1 at=loop1
meas ac pm2 find pt2 at=loop2
meas ac g1u find vdb(a1u) at=1
meas ac g1d find vdb(a1d) at=1
meas ac g2u find vdb(a2u) at=1
meas ac g2d find vdb(a2d) at=1
meas ac g1s find vdb(a1s) at=1
meas ac g1t find vdb(a1t) at=1
meas ac g2s find vdb(a2s) at=1
meas ac g2t find vdb(a2t) at=1
meas ac g1p find vdb(a1p) at=1
meas ac g1q find vdb(a1q) at=1
meas ac g2p find vdb(a2p) at=1
meas ac g2q find vdb(a2q) at=1
let gbw1 = ugf1 / 1e6
let gbw2 = ugf2 / 1e6
let edge1 = min(g1u, g1d)
let edge2 = min(g2u, g2d)
let swing1 = min(g1s, g1t)
let swing2 = min(g2s, g2t)
let peak1 = min(g1p, g1q)
let peak2 = min(g2p, g2q)

* ----------------------------------------------------------------------------
* Figures, ota1 then ota2
* ----------------------------------------------------------------------------
echo "gain_db = $&gain1"
echo "gain_db = $&gain2"
echo "gbw_mhz = $&gbw1"
echo "gbw_mhz = $&gbw2"
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
echo "gain_peak_db = $&peak1"
echo "gain_peak_db = $&peak2"
echo "gain_edge_db = $&edge1"
echo "gain_edge_db = $&edge2"
echo "gain_swing_db = $&swing1"
echo "gain_swing_db = $&swing2"
quit
.endc
.end
