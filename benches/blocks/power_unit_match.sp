GYRE power_unit mismatch bench
* ============================================================================
* power_unit_match.sp     array current against the replica, 30 draws
* ============================================================================

* Slow fets at 85 C and 1.62 V, where the array has the fewest units to spare.
* mc_source draws every device again after each fixed seed.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss_mm
.include ../../build/netlist/power_unit.spice
.include ../../build/netlist/array_bias.spice
.include ../../build/netlist/bias.spice
.temp 85
.param vdd=1.62
.options num_threads=1

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------

vsupply  vin      0        {vdd}
vrefsrc  vref_src 0        1.2
rref     vref_src vref     300
vout     vout     0        1.2
vallow   allow    0        {vdd}

xbias_gen vin 0 tail_aux tail casc tail_clamp bias
vtail_aux   tail_aux   0 0.5
vcasc       casc       0 0.6
vtail_clamp tail_clamp 0 0.5

* ----------------------------------------------------------------------------
* Replica loop and 16 units on, each its own draw
* ----------------------------------------------------------------------------

xbias vref vrep vrep vgon tail vin 0 array_bias
von drive 0 {vdd}
vmeas vout drain 0
ron1   drive on1 2k
xu1    on1 allow vgon drain vin 0 power_unit
ron2   drive on2 2k
xu2    on2 allow vgon drain vin 0 power_unit
ron3   drive on3 2k
xu3    on3 allow vgon drain vin 0 power_unit
ron4   drive on4 2k
xu4    on4 allow vgon drain vin 0 power_unit
ron5   drive on5 2k
xu5    on5 allow vgon drain vin 0 power_unit
ron6   drive on6 2k
xu6    on6 allow vgon drain vin 0 power_unit
ron7   drive on7 2k
xu7    on7 allow vgon drain vin 0 power_unit
ron8   drive on8 2k
xu8    on8 allow vgon drain vin 0 power_unit
ron9   drive on9 2k
xu9    on9 allow vgon drain vin 0 power_unit
ron10  drive on10 2k
xu10   on10 allow vgon drain vin 0 power_unit
ron11  drive on11 2k
xu11   on11 allow vgon drain vin 0 power_unit
ron12  drive on12 2k
xu12   on12 allow vgon drain vin 0 power_unit
ron13  drive on13 2k
xu13   on13 allow vgon drain vin 0 power_unit
ron14  drive on14 2k
xu14   on14 allow vgon drain vin 0 power_unit
ron15  drive on15 2k
xu15   on15 allow vgon drain vin 0 power_unit
ron16  drive on16 2k
xu16   on16 allow vgon drain vin 0 power_unit

* ----------------------------------------------------------------------------
* Draws
* ----------------------------------------------------------------------------

.control
let samples = 30
let unit  = vector(30)
let ratio = vector(30)
let index = 0
while index < samples
  let seed = index + 1
  setseed $&seed
  mc_source
  op
  let unit[index]  = -i(vmeas) / 16
  let ratio[index] = unit[index] / abs(@m.xbias.xmr.msky130_fd_pr__pfet_01v8[id])
  let index = index + 1
end

let unit_ma       = mean(unit) * 1e3
let unit_sigma    = sqrt(mean((unit - mean(unit))^2)) / mean(unit) * 100
let ratio_mean    = mean(ratio)
let ratio_sigma   = sqrt(mean((ratio - mean(ratio))^2)) / mean(ratio) * 100
let ratio_low     = vecmin(ratio)
let ratio_high    = vecmax(ratio)
print unit_ma unit_sigma ratio_mean ratio_sigma ratio_low ratio_high
.endc

.end
