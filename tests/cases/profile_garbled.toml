name           = "garbled"
lifetime_years = 10 years
default_p0     = [0.5
