# -----------------------------------------------------------------------------
# profile_bad_probability.toml
# Profile with a pin probability past one
# -----------------------------------------------------------------------------

name           = "bad_probability"
lifetime_years = 10
default_p0     = 0.5

[cells.sg13g2_nor3_1]
A = 1.0001
