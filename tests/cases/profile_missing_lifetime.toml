name       = "missing_lifetime"
default_p0 = 0.5
