ota1 loop  gain, GBW and loop phase margin of ota1 alone
* ============================================================================
* ota1_loop.sp  ota1 in its integrator load, no swing copies
* ============================================================================
* The servo and load of benches/ota.sp, with one OTA fed by the bias cell's
* schematic, so that a netlist with one node for each wire piece stays small
* enough to simulate.

vdd  vdd 0 {vdd}
vcm  vcm 0 {vdd/2}
vac  drive 0 dc 0 ac 1
eap  acp vcm drive 0 0.5
ean  acn vcm drive 0 -0.5

xb   vdd 0 0 vbn vbp vcn vcp vcmb rstb bias
x1   vdd 0 inp inn outp outn vcm vbn vbp vcn vcp ota1
lp   outp sp 1T
vp   sp inn 0
ln   outn sn 1T
vn   sn inp 0
cp   acp inp 1
cn   acn inn 1
cfp  outp xn 800f
cfn  outn xp 800f
csp  xp 0 120f
csn  xn 0 120f
rxp  xp 0 1T
rxn  xn 0 1T
clp  outp 0 220f
cln  outn 0 220f

.control
set num_threads=1
ac dec 20 0.1 1e9
let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
let t = (v(xn) - v(xp)) / (v(inp) - v(inn))
let pt = 180 + vp(t) * 180 / pi
meas ac gain find vdb(a) at=1
meas ac ugf when vdb(a)=0
meas ac loop when vdb(t)=0
meas ac pm find pt at=loop
let gbw = ugf / 1e6
echo "gain_db = $&gain"
echo "gbw_mhz = $&gbw"
echo "pm_deg = $&pm"
quit
.endc
.end
