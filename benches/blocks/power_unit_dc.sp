GYRE power_unit DC bench
*-------------------------------------------------------------------------------
* power_unit_dc.sp  unit current against the replica, on and off, and the
*                   lifted unit (power_unit_lift) on by lift alone
*-------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/power_unit.spice
.include ../../build/netlist/power_unit_lift.spice
.include ../../build/netlist/array_bias.spice
.include ../../build/netlist/bias.spice
.options num_threads=1

* release clamp output, high
Vallow allow 0 {vdd}
.param vdd=1.8

*-------------------------------------------------------------------------------
* supplies and reference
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
* bias cell with its loop closed, and two units
*-------------------------------------------------------------------------------
vmeas_bias  vin vin_bias 0
xbias  vref vrep vrep vgon tail vin_bias 0 array_bias

* logic levels through a standard-cell output impedance
von_hi   drive_hi 0 {vdd}
ron_hi   drive_hi on_hi 2k
von_lo   drive_lo 0 0
ron_lo   drive_lo on_lo 2k

vmeas_on   vout drain_on  0
vmeas_off  vout drain_off 0
xon   on_hi allow vgon drain_on  vin 0 power_unit
xoff  on_lo allow vgon drain_off vin 0 power_unit

* lifted units with the code low: on by lift, and off without it
vlift_hi   lift_hi 0 {vdd}
vmeas_lift     vout drain_lift     0
vmeas_lift_off vout drain_lift_off 0
xlift     on_lo allow lift_hi vgon drain_lift     vin 0 power_unit_lift
xlift_off on_lo allow 0       vgon drain_lift_off vin 0 power_unit_lift
*-------------------------------------------------------------------------------
* operating points at 1.98 V, 1.8 V and 1.62 V
*-------------------------------------------------------------------------------
.control
foreach supply 1.98 1.8 1.62
  alterparam vdd=$supply
  reset
  op
  let unit_ma     = -i(vmeas_on)*1e3
  let leak_na     = -i(vmeas_off)*1e9
  let lift_ma     = -i(vmeas_lift)*1e3
  let lift_leak_na = -i(vmeas_lift_off)*1e9
  let replica_ua  = abs(@m.xbias.xmr.msky130_fd_pr__pfet_01v8[id])*1e6
  let bias_ua     = i(vmeas_bias)*1e6
  let hold_na     = abs(@m.xbias.xmd1.msky130_fd_pr__pfet_01v8[id])*1e9
  let ratio       = unit_ma*1e3/replica_ua
  let vsd         = v(vin) - v(drain_on)
  let vdsat       = abs(@m.xon.xmu.msky130_fd_pr__pfet_01v8[vdsat])
  let margin_v    = vsd - vdsat
  let vgon_v      = v(vgon)
  let vrep_v      = v(vrep)
  echo "vin_v = $supply"
  print vgon_v vrep_v replica_ua unit_ma ratio vsd vdsat margin_v leak_na lift_ma lift_leak_na bias_ua hold_na
end
.endc

.end
