# hot-carrier table that is not TOML
frequency_hz = 1e+08
lifetime_years = 10
slew_point = 4
load_point = 4
source = "test table"
[nmos
coefficient_cm2 = 1.92401e+11
