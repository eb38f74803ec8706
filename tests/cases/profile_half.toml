# -----------------------------------------------------------------------------
# profile_half.toml
# Ten years, every pin at one half
# -----------------------------------------------------------------------------

name           = "10y_half"
lifetime_years = 10
default_p0     = 0.5
