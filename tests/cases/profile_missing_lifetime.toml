# -----------------------------------------------------------------------------
# profile_missing_lifetime.toml
# Profile without a lifetime
# -----------------------------------------------------------------------------

name       = "missing_lifetime"
default_p0 = 0.5
