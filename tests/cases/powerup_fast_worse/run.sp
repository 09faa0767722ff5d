powerup case
.param vdd=1.2
.param settle_after=300u
