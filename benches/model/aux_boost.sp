GYRE model characterisation of the auxiliary OTA boost
* ============================================================================
* aux_boost.sp            extra tail and OTA current against the error
* ============================================================================

* scripts/model.tcl adds the corner header and the netlist. The OTA input
* and the boost input both follow fb, and the pass gate is held at 1.08 V,
* so the gate source reads the OTA's output current. vtail reads the extra
* tail that the boost draws. The sweep is run with the boost enabled and
* again with its own enable low, and at 1 us the error steps by 20 mV for
* 0.5 us.
.options num_threads=1

* ----------------------------------------------------------------------------
* Supplies, reference and logic levels
* ----------------------------------------------------------------------------

vsupply  vsupply  0         {vdd}
rsupply  vsupply  vin       0.2
vref_src vref_src 0         1.2
rref     vref_src vref      300
venable  en_src   0         {vdd}
renable  en_src   assist_en 2k
vboost   boost_en 0         {vdd}
vclock   clk_src  0         {vdd}
rclock   clk_src  clk       1k

* ----------------------------------------------------------------------------
* Bias, auxiliary LDO, comparator load and the boost
* ----------------------------------------------------------------------------

xbias    vin 0 tail_aux tail_rep casc tail_clamp bias
vrep     tail_rep   0 0.5
vclamp   tail_clamp 0 0.5
xldo     vref fb vout vsense vtap tail_aux casc assist_en vin 0 gate aux_ldo
xcomp    clk vsense vtap more vin 0 comparator
cw_sense vsense 0 20f
cw_tap   vtap   0 20f

vout     vout   0       1.2
vgate    gate   0       1.08
vfb      fb     0       dc 1.2 pwl(0 1.2 1u 1.2 1.001u 1.18 1.5u 1.18 1.501u 1.2 2u 1.2)
vtail    tail_aux tail_boost 0
xboost   vref fb tail_boost boost_en vin 0 aux_boost

.control
set wr_singlescale
set wr_vecnames

* with the boost
dc vfb 1.14 1.24 0.5m
let error = v(vref) - v(fb)
let ota   = -i(vgate)
let extra = i(vtail)
wrdata boost_on.dat error ota extra
destroy all

* step of the error
tran 1n 2u 0 1n
let error = v(vref) - v(fb)
let extra = i(vtail)
wrdata boost_step.dat error extra
destroy all

* boost disabled
alter vboost dc = 0
dc vfb 1.14 1.24 0.5m
let error = v(vref) - v(fb)
let ota   = -i(vgate)
wrdata boost_off.dat error ota
.endc
.end
