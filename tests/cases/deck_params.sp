* deck
.param vdd=1.8
.param vin=40m
.param inj_period=1.5n
.param vdd=1.62
