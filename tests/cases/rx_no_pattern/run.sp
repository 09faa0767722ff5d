rx case
.param vdd=1.2
.param bit_time=8u frame_start=0
