# -----------------------------------------------------------------------------
# profile_unknown_pin.toml
# Profile naming a pin the cell lacks
# -----------------------------------------------------------------------------

name           = "unknown_pin"
lifetime_years = 10

[cells.sg13g2_nor3_1]
D = 0.5
