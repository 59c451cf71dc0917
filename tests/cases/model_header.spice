* ss_cold
.param MC_MM_SWITCH=0
.temp -20
.param vdd=1.62
