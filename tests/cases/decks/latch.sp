* latch test deck
.param vdd=1.2
.end
