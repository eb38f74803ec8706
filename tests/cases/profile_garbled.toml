# -----------------------------------------------------------------------------
# profile_garbled.toml
# Profile that is not valid TOML
# -----------------------------------------------------------------------------

name           = "garbled"
lifetime_years = 10 years
default_p0     = [0.5
