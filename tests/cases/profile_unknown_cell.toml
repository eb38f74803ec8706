# -----------------------------------------------------------------------------
# profile_unknown_cell.toml
# Profile naming a cell the kit lacks
# -----------------------------------------------------------------------------

name           = "unknown_cell"
lifetime_years = 10

[cells.sg13g2_nokit_1]
A = 0.5
