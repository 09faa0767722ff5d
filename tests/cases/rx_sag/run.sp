rx case
.param vdd=1.2
.param bit_time=8u frame_start=0
.param bit1=1 bit2=0 bit3=1 bit4=1 bit5=0 bit6=0
