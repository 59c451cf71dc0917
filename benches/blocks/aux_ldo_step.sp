GYRE auxiliary LDO load steps around 0.6 mA
* ============================================================================
* aux_ldo_step.sp         unit step, 1.7 mA step and its release
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/aux_ldo.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/comparator.spice
.options num_threads=1
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies, reference and logic levels
* ----------------------------------------------------------------------------

vsupply  vsupply  0         {vdd}
rsupply  vsupply  vin       0.2
cdecouple vin     0         100n
vref_src vref_src 0         1.2
rref     vref_src vref      300
venable  en_src   0         {vdd}
renable  en_src   assist_en 2k
vclock   clk_src  0         {vdd}
rclock   clk_src  clk       1k

* ----------------------------------------------------------------------------
* Bias, device under test and comparator
* ----------------------------------------------------------------------------

xbias    vin 0 tail_aux tail_rep casc tail_clamp bias
vrep     tail_rep   0 0.5
vclamp   tail_clamp 0 0.5

xldo     vref vout vout vsense vtap tail_aux casc assist_en vin 0 gate aux_ldo
xcomp    clk vsense vtap more vin 0 comparator
cw_sense vsense 0 20f
cw_tap   vtap   0 20f
cout     vout esr 10n
resr     esr  0   20m

* one array unit at 10 us, then 1.7 mA at 40 us, each released 15 us later
Iload   vout       0          pwl(0 0.6m  10u 0.6m  10.1u 0.8m  25u 0.8m  25.1u 0.6m
+                                  40u 0.6m  40.1u 2.3m  55u 2.3m  55.1u 0.6m  70u 0.6m)

.tran 2n 70u 0 10n

.control
save v(vout)
run

* unit step
meas tran vpre_unit avg v(vout) from=9u to=10u
meas tran vmin_unit min v(vout) from=10u to=15u
meas tran vend_unit avg v(vout) from=24u to=25u
let dev_unit = abs(v(vout) - vend_unit)
meas tran tlast_unit when dev_unit=1m cross=last from=10u to=25u
let undershoot_unit_mv = 1000*(vpre_unit - vmin_unit)
let settle_unit_us = (tlast_unit - 10u)*1e6
echo undershoot_unit_mv = $&undershoot_unit_mv
echo settle_unit_us = $&settle_unit_us

* 1.7 mA step
meas tran vpre_big avg v(vout) from=39u to=40u
meas tran vmin_big min v(vout) from=40u to=45u
meas tran vend_big avg v(vout) from=54u to=55u
let dev_big = abs(v(vout) - vend_big)
meas tran tlast_big when dev_big=1m cross=last from=40u to=55u
let undershoot_big_mv = 1000*(vpre_big - vmin_big)
let settle_big_us = (tlast_big - 40u)*1e6
echo undershoot_big_mv = $&undershoot_big_mv
echo settle_big_us = $&settle_big_us

* release of the 1.7 mA step
meas tran vmax_release max v(vout) from=55u to=70u
let overshoot_release_mv = 1000*(vmax_release - vend_big)
echo overshoot_release_mv = $&overshoot_release_mv
.endc
.end
