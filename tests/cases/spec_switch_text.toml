# ============================================================================
# spec_switch_text.toml  a switch target written as text
# ============================================================================
limits = "../../signoff/mod2.limits.toml"

# ----------------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------------
[converter]
name       = "mod2"
order      = 2
bits       = 1
osr        = 128
fs_hz      = 256e3
band_hz    = 1e3
input_dbfs = -6
vdd        = 3.3
temp_c     = [-20, 85]
kit        = "ihp-sg13g2"
devices    = ["sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd"]

# ----------------------------------------------------------------------------
# Capacitors, in units of one cap_cmim
# ----------------------------------------------------------------------------
[capacitors]
unit_ff = 50
cs1     = 2
ci1     = 16
cs2     = 4
ci2     = 8
cd2     = 1

# ----------------------------------------------------------------------------
# Integrator OTAs
# ----------------------------------------------------------------------------
# slew_ua is the output current of each side while slewing; swing_v is the
# peak on each output around vdd/2 over which gain_min_db must hold.
[ota.ota1]
stage       = 1
slew_ua     = 1.15
budget_ua   = 6.0
swing_v     = 1.0
gain_min_db = 70
tau_max_us  = 0.22
load_ff     = 200          # next-stage sampling capacitor Cs2
parasitic_ff = 20

[ota.ota2]
stage       = 2
slew_ua     = 0.75
budget_ua   = 4.0
swing_v     = 1.0
gain_min_db = 70
tau_max_us  = 0.22
load_ff     = 20           # comparator input
parasitic_ff = 20

# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
# decision_ns: a tenth of the 1.95 us that the latch has before the DAC uses it
# input_mv: inputs this far beyond the offset must be decided, with no memory
# offset_mv: enters after two integrators, where the loop sees it as a small shift of y2
# idd_decided_na: a decided StrongARM latch has no path from VDD to VSS
# sigmas: the input pair is sized for its spread to be this far inside offset_mv
[comparator]
decision_ns    = 100
input_mv       = 1
offset_mv      = 20
idd_decided_na = 10
sigmas         = 6

# ----------------------------------------------------------------------------
# Bias, VCM and fast start
# ----------------------------------------------------------------------------
# Every resistor is a series string of one rppd unit. The fast-start divider
# is one fast_ratio-th of the VCM divider, so it lands VCM by ratio.
[bias]
vcm_mohm   = 1.9
vcm_pf     = 10
fast_ratio = 20
unit_ohm   = 47.5e3

# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------
# tau_max_ns: a tenth of the 0.22 us settling constant, for each switch with
# the capacitor it charges, over its signal range at every table corner
[switches]
tau_max_ns = "22"

# ----------------------------------------------------------------------------
# Clock generator
# ----------------------------------------------------------------------------
# lead_ns: early phase ahead of its delayed phase, at the fastest corner
# gap_ns: slow stage of each non-overlap gap, at the fastest corner; the gap
# after phase 1 also gives the comparator its decision limit before the DAC
[clockgen]
lead_ns = 10
gap_ns  = 100
