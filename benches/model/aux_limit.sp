GYRE model characterisation of the auxiliary LDO current limit
* ============================================================================
* aux_limit.sp            pass current with the OTA sinking its whole tail
* ============================================================================

* scripts/model.tcl adds the corner header and the netlist. fb sits 0.3 V
* below VREF, so the OTA pulls the pass gate to its lowest level, and VOUT
* is held at 1.2 V.
.options num_threads=1

vsupply  vsupply  0         {vdd}
rsupply  vsupply  vin       0.2
vref_src vref_src 0         1.2
rref     vref_src vref      300
venable  en_src   0         {vdd}
renable  en_src   assist_en 2k
vclock   clk_src  0         {vdd}
rclock   clk_src  clk       1k
vfb      fb_src   0         0.9
rfb      fb_src   fb        1k

xbias    vin 0 tail_aux tail_rep casc tail_clamp bias
vrep     tail_rep   0 0.5
vclamp   tail_clamp 0 0.5

xldo     vref fb vout vsense vtap tail_aux casc assist_en vin 0 gate aux_ldo
xcomp    clk vsense vtap more vin 0 comparator

vout     vout 0 1.2

.control
set wr_singlescale
set wr_vecnames
op
let vsg_v   = v(vin) - v(gate)
let limit_a = i(vout)
wrdata limit.dat vsg_v limit_a
.endc
.end
