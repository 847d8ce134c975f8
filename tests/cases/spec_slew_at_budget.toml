# ============================================================================
# spec_slew_at_budget.toml  OTA1 slew current just inside its budget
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
slew_ua     = 1.23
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
