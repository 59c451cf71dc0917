* two cells, the auxiliary LDO second
.subckt bias vin vss tail_aux tail_rep casc tail_clamp
r1 vin vss 1k
.ends
.subckt aux_ldo vref fb vout vsense vtap tail casc assist_en vin vss
x0 vin pass_gate vout vin sky130_fd_pr__pfet_01v8 w=10 l=0.15
r1 pass_gate vss 1k
.ends
