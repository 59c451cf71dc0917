GYRE model characterisation of the array units and their on-level
* ============================================================================
* array_step.sp           unit current, output resistance and on-level kick
* ============================================================================

* scripts/model.tcl adds the corner header and the netlist. Fifteen units are
* on, near the code at 3.4 mA, and a sixteenth turns on at 1 us.
.options num_threads=1

* ----------------------------------------------------------------------------
* Supplies, reference and tail
* ----------------------------------------------------------------------------

vsupply  vsupply  0    {vdd}
rsupply  vsupply  vin  0.2
cdecouple vin     0    100n
vref_src vref_src 0    1.2
rref     vref_src vref 300
vout     vout     0    1.2
vallow   allow_src 0   {vdd}
rallow   allow_src allow 2k

* tail from the bias cell, its other outputs held at their working levels
xbias       vin 0 tail_aux tail casc tail_clamp bias
vtail_aux   tail_aux   0 0.5
vcasc       casc       0 0.6
vtail_clamp tail_clamp 0 0.5

* ----------------------------------------------------------------------------
* On-level loop and units
* ----------------------------------------------------------------------------

xbias_array vref vrep vrep vgon tail vin 0 array_bias

* standard-cell drive: 0.3 ns edges behind 2 kOhm
vstep    step_src 0 pwl(0 0 1u 0 1.0003u {vdd})
rstep    step_src on_step 2k
vone     vout drain_step 0
xstep    on_step allow vgon drain_step vin 0 power_unit
vdrive   drive_src 0 {vdd}
vrest    vout drain_rest 0
ron1     drive_src on_1 2k
xunit1   on_1 allow vgon drain_rest vin 0 power_unit
ron2     drive_src on_2 2k
xunit2   on_2 allow vgon drain_rest vin 0 power_unit
ron3     drive_src on_3 2k
xunit3   on_3 allow vgon drain_rest vin 0 power_unit
ron4     drive_src on_4 2k
xunit4   on_4 allow vgon drain_rest vin 0 power_unit
ron5     drive_src on_5 2k
xunit5   on_5 allow vgon drain_rest vin 0 power_unit
ron6     drive_src on_6 2k
xunit6   on_6 allow vgon drain_rest vin 0 power_unit
ron7     drive_src on_7 2k
xunit7   on_7 allow vgon drain_rest vin 0 power_unit
ron8     drive_src on_8 2k
xunit8   on_8 allow vgon drain_rest vin 0 power_unit
ron9     drive_src on_9 2k
xunit9   on_9 allow vgon drain_rest vin 0 power_unit
ron10    drive_src on_10 2k
xunit10  on_10 allow vgon drain_rest vin 0 power_unit
ron11    drive_src on_11 2k
xunit11  on_11 allow vgon drain_rest vin 0 power_unit
ron12    drive_src on_12 2k
xunit12  on_12 allow vgon drain_rest vin 0 power_unit
ron13    drive_src on_13 2k
xunit13  on_13 allow vgon drain_rest vin 0 power_unit
ron14    drive_src on_14 2k
xunit14  on_14 allow vgon drain_rest vin 0 power_unit
ron15    drive_src on_15 2k
xunit15  on_15 allow vgon drain_rest vin 0 power_unit

.control
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Unit current at 1.2 V, output resistance from 1.15 to 1.25 V
* ----------------------------------------------------------------------------

op
let unit_a = i(vrest) / 15
let vsd_v  = v(vin) - v(vout)
let vgon_v = v(vgon)
alter vout dc = 1.15
op
let low_a  = i(vrest) / 15
alter vout dc = 1.25
op
let high_a = i(vrest) / 15
wrdata unit.dat op1.unit_a op1.vsd_v op1.vgon_v op2.low_a op3.high_a
destroy all
alter vout dc = 1.2

* ----------------------------------------------------------------------------
* Sixteenth unit on at 1 us
* ----------------------------------------------------------------------------

tran 1n 3u 0 2n
let rest_a = i(vrest)
let step_a = i(vone)
wrdata step.dat rest_a step_a
.endc
.end
