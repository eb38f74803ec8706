name           = "unknown_key"
lifetime_years = 10
temperature    = 125
