# ============================================================================
# spec_no_ota.toml  no OTA tables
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

