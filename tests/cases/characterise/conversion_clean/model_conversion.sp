conversion case
.param vdd=1.2
.param power_dbm=-56
.param burst_start=1u edge=20n
