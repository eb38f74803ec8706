name           = "10y_half"
lifetime_years = 10
default_p0     = 0.5
