* ss_cold
.param MC_MM_SWITCH=0
.temp -20
