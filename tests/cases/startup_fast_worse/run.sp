startup case
.param vdd=1.2
.param settle_window=50u
