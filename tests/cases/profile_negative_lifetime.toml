# -----------------------------------------------------------------------------
# profile_negative_lifetime.toml
# Profile with a negative lifetime
# -----------------------------------------------------------------------------

name           = "negative_lifetime"
lifetime_years = -1
