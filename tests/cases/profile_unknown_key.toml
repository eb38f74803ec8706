# -----------------------------------------------------------------------------
# profile_unknown_key.toml
# Profile with a key the reader does not know
# -----------------------------------------------------------------------------

name           = "unknown_key"
lifetime_years = 10
temperature    = 125
