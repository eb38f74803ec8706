# -----------------------------------------------------------------------------
# profile_pad_low.toml
# IOPadIn pad low nine tenths of the time
# -----------------------------------------------------------------------------

name           = "pad_low"
lifetime_years = 10
default_p0     = 0.5

[cells.sg13g2_IOPadIn]
pad = 0.9
