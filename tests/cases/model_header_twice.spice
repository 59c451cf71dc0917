* ss_cold
.param vdd=1.62
.param vdd=1.8
