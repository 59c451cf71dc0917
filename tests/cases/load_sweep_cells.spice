* The cells of bench load_sweep
* bias, extracted by the project
* bias
.subckt bias vin vss tail_aux tail_rep casc tail_clamp
.ends
* aux_ldo, extracted by the project
* aux_ldo
.subckt aux_ldo vref fb vout vsense vtap tail casc assist_en vin vss
.ends
* power_on_reset
.subckt power_on_reset vin vss por_n
.ends
* comparator
.subckt comparator clk inp inn more vin vss
.ends
