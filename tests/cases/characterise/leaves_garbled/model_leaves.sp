leaves case
.param vdd=1.2
.param ramp_start=10u ramp_time=40u ramp_depth=1m
.param step_start=100u step_hold=20u step_depth=0.6m
.param rail_start=200u rail_hold=5u rail_depth=50m edge=20n
