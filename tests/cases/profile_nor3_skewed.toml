# -----------------------------------------------------------------------------
# profile_nor3_skewed.toml
# Ten years, sg13g2_nor3_1 stack held skewed
# -----------------------------------------------------------------------------

name           = "10y_nor3_skewed"
lifetime_years = 10
default_p0     = 0.5

[cells.sg13g2_nor3_1]
A = 0.9
B = 0.1
C = 0.1
