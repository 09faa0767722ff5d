threshold case
.param vdd=1.2
.param ramp_start=10u nominal_trip=18.3m
