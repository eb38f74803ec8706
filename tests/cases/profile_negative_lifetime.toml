name           = "negative_lifetime"
lifetime_years = -1
