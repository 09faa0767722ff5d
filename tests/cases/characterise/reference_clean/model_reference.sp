reference case
.param vdd=1.2
.param power_dbm=-50
.param bit_time=8u frame_start=2u edge=20n
.param bit1=1
