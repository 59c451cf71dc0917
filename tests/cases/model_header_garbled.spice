* ss_cold
.temp -20
.param vdd=1.62V
