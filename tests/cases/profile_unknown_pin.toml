name           = "unknown_pin"
lifetime_years = 10

[cells.sg13g2_nor3_1]
D = 0.5
