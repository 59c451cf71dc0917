GYRE power_unit switching bench
*-------------------------------------------------------------------------------
* power_unit_switch.sp  vgon step as one unit switches, 47 on
*-------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/array_bias.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/power_unit.spice
.options num_threads=1

* release clamp output, high
Vallow allow 0 {vdd}
.param vdd=1.8

*-------------------------------------------------------------------------------
* supplies, reference and tail sink
*-------------------------------------------------------------------------------
vsupply  vin      0  {vdd}
vrefsrc  vref_src 0  1.2
rref     vref_src vref 300
vout     vout     0  1.2

* tail from the bias cell, its other outputs held at their working levels
xbias_gen   vin 0 tail_aux tail casc tail_clamp bias
vtail_aux   tail_aux   0 0.5
vcasc       casc       0 0.6
vtail_clamp tail_clamp 0 0.5

*-------------------------------------------------------------------------------
* bias cell, one switching unit and 47 units on
*-------------------------------------------------------------------------------
xbias  vref vrep vrep vgon tail vin 0 array_bias

* standard-cell output: 0.3 ns edges behind 2 kOhm, on from 2 us to 4 us
vstep  drive_step 0 pulse(0 {vdd} 2u 0.3n 0.3n 2u 10u)
ron1   drive_step on1 2k
vmeas  vout drain1 0
xu1    on1 allow vgon drain1 vin 0 power_unit
vdrive_on  drive_on 0 {vdd}
ron2   drive_on on2 2k
xu2   on2 allow vgon vout vin 0 power_unit
ron3   drive_on on3 2k
xu3   on3 allow vgon vout vin 0 power_unit
ron4   drive_on on4 2k
xu4   on4 allow vgon vout vin 0 power_unit
ron5   drive_on on5 2k
xu5   on5 allow vgon vout vin 0 power_unit
ron6   drive_on on6 2k
xu6   on6 allow vgon vout vin 0 power_unit
ron7   drive_on on7 2k
xu7   on7 allow vgon vout vin 0 power_unit
ron8   drive_on on8 2k
xu8   on8 allow vgon vout vin 0 power_unit
ron9   drive_on on9 2k
xu9   on9 allow vgon vout vin 0 power_unit
ron10  drive_on on10 2k
xu10  on10 allow vgon vout vin 0 power_unit
ron11  drive_on on11 2k
xu11  on11 allow vgon vout vin 0 power_unit
ron12  drive_on on12 2k
xu12  on12 allow vgon vout vin 0 power_unit
ron13  drive_on on13 2k
xu13  on13 allow vgon vout vin 0 power_unit
ron14  drive_on on14 2k
xu14  on14 allow vgon vout vin 0 power_unit
ron15  drive_on on15 2k
xu15  on15 allow vgon vout vin 0 power_unit
ron16  drive_on on16 2k
xu16  on16 allow vgon vout vin 0 power_unit
ron17  drive_on on17 2k
xu17  on17 allow vgon vout vin 0 power_unit
ron18  drive_on on18 2k
xu18  on18 allow vgon vout vin 0 power_unit
ron19  drive_on on19 2k
xu19  on19 allow vgon vout vin 0 power_unit
ron20  drive_on on20 2k
xu20  on20 allow vgon vout vin 0 power_unit
ron21  drive_on on21 2k
xu21  on21 allow vgon vout vin 0 power_unit
ron22  drive_on on22 2k
xu22  on22 allow vgon vout vin 0 power_unit
ron23  drive_on on23 2k
xu23  on23 allow vgon vout vin 0 power_unit
ron24  drive_on on24 2k
xu24  on24 allow vgon vout vin 0 power_unit
ron25  drive_on on25 2k
xu25  on25 allow vgon vout vin 0 power_unit
ron26  drive_on on26 2k
xu26  on26 allow vgon vout vin 0 power_unit
ron27  drive_on on27 2k
xu27  on27 allow vgon vout vin 0 power_unit
ron28  drive_on on28 2k
xu28  on28 allow vgon vout vin 0 power_unit
ron29  drive_on on29 2k
xu29  on29 allow vgon vout vin 0 power_unit
ron30  drive_on on30 2k
xu30  on30 allow vgon vout vin 0 power_unit
ron31  drive_on on31 2k
xu31  on31 allow vgon vout vin 0 power_unit
ron32  drive_on on32 2k
xu32  on32 allow vgon vout vin 0 power_unit
ron33  drive_on on33 2k
xu33  on33 allow vgon vout vin 0 power_unit
ron34  drive_on on34 2k
xu34  on34 allow vgon vout vin 0 power_unit
ron35  drive_on on35 2k
xu35  on35 allow vgon vout vin 0 power_unit
ron36  drive_on on36 2k
xu36  on36 allow vgon vout vin 0 power_unit
ron37  drive_on on37 2k
xu37  on37 allow vgon vout vin 0 power_unit
ron38  drive_on on38 2k
xu38  on38 allow vgon vout vin 0 power_unit
ron39  drive_on on39 2k
xu39  on39 allow vgon vout vin 0 power_unit
ron40  drive_on on40 2k
xu40  on40 allow vgon vout vin 0 power_unit
ron41  drive_on on41 2k
xu41  on41 allow vgon vout vin 0 power_unit
ron42  drive_on on42 2k
xu42  on42 allow vgon vout vin 0 power_unit
ron43  drive_on on43 2k
xu43  on43 allow vgon vout vin 0 power_unit
ron44  drive_on on44 2k
xu44  on44 allow vgon vout vin 0 power_unit
ron45  drive_on on45 2k
xu45  on45 allow vgon vout vin 0 power_unit
ron46  drive_on on46 2k
xu46  on46 allow vgon vout vin 0 power_unit
ron47  drive_on on47 2k
xu47  on47 allow vgon vout vin 0 power_unit
ron48  drive_on on48 2k
xu48  on48 allow vgon vout vin 0 power_unit
*-------------------------------------------------------------------------------
* vgon step at each edge and the unit current
*-------------------------------------------------------------------------------
.save v(vgon) i(vmeas) i(vout)

.control
tran 1n 6u 0 2n
let unit = -i(vmeas)

meas tran vgon_v avg v(vgon) from=1.5u to=1.99u
meas tran vgon_max_on max v(vgon) from=2u to=3.99u
meas tran vgon_min_on min v(vgon) from=2u to=3.99u
meas tran vgon_max_off max v(vgon) from=4u to=6u
meas tran vgon_min_off min v(vgon) from=4u to=6u
let step_on_mv = (vgon_max_on - vgon_v)*1e3
let dip_on_mv = (vgon_min_on - vgon_v)*1e3
let step_off_mv = (vgon_min_off - vgon_v)*1e3
let bump_off_mv = (vgon_max_off - vgon_v)*1e3

meas tran unit_ma avg unit from=3.5u to=3.99u
let unit_90 = 0.9*unit_ma
let unit_10 = 0.1*unit_ma
meas tran t_on_90 when unit=unit_90 rise=1
meas tran t_off_10 when unit=unit_10 fall=1
let rise_ns = (t_on_90 - 2u)*1e9
let fall_ns = (t_off_10 - 4u)*1e9

* recovery of vgon to within 0.5 mV of its standing value after the on edge
let window = (time gt 2u) * (time lt 3.99u)
let away = (abs(v(vgon) - vgon_v) gt 0.5m) * window
let recover_us = (vecmax(away*time) - 2u)*1e6

* whole-array current step, at the edge and when the comparator decides
let array = i(vout)
meas tran array_before avg array from=1.5u to=1.99u
meas tran array_min min array from=2u to=2.1u
meas tran array_500ns find array at=2.5u
meas tran array_after avg array from=3.5u to=3.99u
let array_edge_ua = (array_min - array_before)*1e6
let array_500ns_ua = (array_500ns - array_before)*1e6
let array_step_ua = (array_after - array_before)*1e6

let unit_ma = unit_ma*1e3
print vgon_v step_on_mv dip_on_mv recover_us step_off_mv bump_off_mv unit_ma rise_ns fall_ns
print array_edge_ua array_500ns_ua array_step_ua
.endc

.end
