# hot-carrier table that reads without error
frequency_hz = 1e+08
lifetime_years = 10
slew_point = 4
load_point = 4
source = "test table"

[nmos]
coefficient_cm2 = 1.92401e+11
damage_reference_c_per_um = 86.3273
exponent = 0.5

[pmos]
coefficient_cm2 = 5.46913e+10
damage_reference_c_per_um = 57.4983
exponent = 0.5
