GYRE array_bias start-up bench
*-------------------------------------------------------------------------------
* array_bias_start.sp  hold and release of vgon on the VREF ramp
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
* supplies, reference ramp and tail sink
*-------------------------------------------------------------------------------
vsupply  vin      0  {vdd}
vrefsrc  vref_src 0  pwl(0 0 1u 0 41u 1.2)
rref     vref_src vref 300
vout     vout     0  1.2

* tail from the bias cell, its other outputs held at their working levels
xbias_gen   vin 0 tail_aux tail casc tail_clamp bias
vtail_aux   tail_aux   0 0.5
vcasc       casc       0 0.6
vtail_clamp tail_clamp 0 0.5

*-------------------------------------------------------------------------------
* bias cell and the array at code 14
*-------------------------------------------------------------------------------
xbias  vref vrep vrep vgon tail vin 0 array_bias

vdrive_on   drive_on  0 {vdd}
vdrive_off  drive_off 0 0

* measured unit
ron1   drive_on on1 2k
vmeas  vout drain1 0
xu1    on1 allow vgon drain1 vin 0 power_unit
ron2   drive_on  on2 2k
xu2   on2 allow vgon vout vin 0 power_unit
ron3   drive_on  on3 2k
xu3   on3 allow vgon vout vin 0 power_unit
ron4   drive_on  on4 2k
xu4   on4 allow vgon vout vin 0 power_unit
ron5   drive_on  on5 2k
xu5   on5 allow vgon vout vin 0 power_unit
ron6   drive_on  on6 2k
xu6   on6 allow vgon vout vin 0 power_unit
ron7   drive_on  on7 2k
xu7   on7 allow vgon vout vin 0 power_unit
ron8   drive_on  on8 2k
xu8   on8 allow vgon vout vin 0 power_unit
ron9   drive_on  on9 2k
xu9   on9 allow vgon vout vin 0 power_unit
ron10  drive_on  on10 2k
xu10  on10 allow vgon vout vin 0 power_unit
ron11  drive_on  on11 2k
xu11  on11 allow vgon vout vin 0 power_unit
ron12  drive_on  on12 2k
xu12  on12 allow vgon vout vin 0 power_unit
ron13  drive_on  on13 2k
xu13  on13 allow vgon vout vin 0 power_unit
ron14  drive_on  on14 2k
xu14  on14 allow vgon vout vin 0 power_unit
ron15  drive_off on15 2k
xu15  on15 allow vgon vout vin 0 power_unit
ron16  drive_off on16 2k
xu16  on16 allow vgon vout vin 0 power_unit
ron17  drive_off on17 2k
xu17  on17 allow vgon vout vin 0 power_unit
ron18  drive_off on18 2k
xu18  on18 allow vgon vout vin 0 power_unit
ron19  drive_off on19 2k
xu19  on19 allow vgon vout vin 0 power_unit
ron20  drive_off on20 2k
xu20  on20 allow vgon vout vin 0 power_unit
ron21  drive_off on21 2k
xu21  on21 allow vgon vout vin 0 power_unit
ron22  drive_off on22 2k
xu22  on22 allow vgon vout vin 0 power_unit
ron23  drive_off on23 2k
xu23  on23 allow vgon vout vin 0 power_unit
ron24  drive_off on24 2k
xu24  on24 allow vgon vout vin 0 power_unit
ron25  drive_off on25 2k
xu25  on25 allow vgon vout vin 0 power_unit
ron26  drive_off on26 2k
xu26  on26 allow vgon vout vin 0 power_unit
ron27  drive_off on27 2k
xu27  on27 allow vgon vout vin 0 power_unit
ron28  drive_off on28 2k
xu28  on28 allow vgon vout vin 0 power_unit
ron29  drive_off on29 2k
xu29  on29 allow vgon vout vin 0 power_unit
ron30  drive_off on30 2k
xu30  on30 allow vgon vout vin 0 power_unit
ron31  drive_off on31 2k
xu31  on31 allow vgon vout vin 0 power_unit
ron32  drive_off on32 2k
xu32  on32 allow vgon vout vin 0 power_unit
ron33  drive_off on33 2k
xu33  on33 allow vgon vout vin 0 power_unit
ron34  drive_off on34 2k
xu34  on34 allow vgon vout vin 0 power_unit
ron35  drive_off on35 2k
xu35  on35 allow vgon vout vin 0 power_unit
ron36  drive_off on36 2k
xu36  on36 allow vgon vout vin 0 power_unit
ron37  drive_off on37 2k
xu37  on37 allow vgon vout vin 0 power_unit
ron38  drive_off on38 2k
xu38  on38 allow vgon vout vin 0 power_unit
ron39  drive_off on39 2k
xu39  on39 allow vgon vout vin 0 power_unit
ron40  drive_off on40 2k
xu40  on40 allow vgon vout vin 0 power_unit
ron41  drive_off on41 2k
xu41  on41 allow vgon vout vin 0 power_unit
ron42  drive_off on42 2k
xu42  on42 allow vgon vout vin 0 power_unit
ron43  drive_off on43 2k
xu43  on43 allow vgon vout vin 0 power_unit
ron44  drive_off on44 2k
xu44  on44 allow vgon vout vin 0 power_unit
ron45  drive_off on45 2k
xu45  on45 allow vgon vout vin 0 power_unit
ron46  drive_off on46 2k
xu46  on46 allow vgon vout vin 0 power_unit
ron47  drive_off on47 2k
xu47  on47 allow vgon vout vin 0 power_unit
ron48  drive_off on48 2k
xu48  on48 allow vgon vout vin 0 power_unit
ron49  drive_off on49 2k
xu49  on49 allow vgon vout vin 0 power_unit
ron50  drive_off on50 2k
xu50  on50 allow vgon vout vin 0 power_unit
ron51  drive_off on51 2k
xu51  on51 allow vgon vout vin 0 power_unit
ron52  drive_off on52 2k
xu52  on52 allow vgon vout vin 0 power_unit
ron53  drive_off on53 2k
xu53  on53 allow vgon vout vin 0 power_unit
ron54  drive_off on54 2k
xu54  on54 allow vgon vout vin 0 power_unit
ron55  drive_off on55 2k
xu55  on55 allow vgon vout vin 0 power_unit
ron56  drive_off on56 2k
xu56  on56 allow vgon vout vin 0 power_unit
ron57  drive_off on57 2k
xu57  on57 allow vgon vout vin 0 power_unit
ron58  drive_off on58 2k
xu58  on58 allow vgon vout vin 0 power_unit
ron59  drive_off on59 2k
xu59  on59 allow vgon vout vin 0 power_unit
ron60  drive_off on60 2k
xu60  on60 allow vgon vout vin 0 power_unit
ron61  drive_off on61 2k
xu61  on61 allow vgon vout vin 0 power_unit
ron62  drive_off on62 2k
xu62  on62 allow vgon vout vin 0 power_unit
ron63  drive_off on63 2k
xu63  on63 allow vgon vout vin 0 power_unit
*-------------------------------------------------------------------------------
* ramp, release and settling
*-------------------------------------------------------------------------------
.save v(vref) v(vgon) v(vrep) v(vin) i(vmeas) @m.xbias.xmr.msky130_fd_pr__pfet_01v8[id]

.control
tran 20n 80u 0 20n
let replica = abs(@m.xbias.xmr.msky130_fd_pr__pfet_01v8[id])
let unit = -i(vmeas)
let headroom = v(vin) - v(vgon)

* release: vgon 50 mV below vin
meas tran release_us when headroom=0.05 cross=1
meas tran release_vref find v(vref) when headroom=0.05 cross=1
let release_us = release_us*1e6

meas tran replica_ua avg replica from=75u to=80u
meas tran unit_ma avg unit from=75u to=80u
meas tran unit_peak_ma max unit from=1u to=80u
meas tran vgon_v avg v(vgon) from=75u to=80u

* settling of the replica current to within 2 % of its final value
let outside = abs(replica - replica_ua) gt 0.02*replica_ua
let settle_us = vecmax(outside*time)*1e6

let replica_ua = replica_ua*1e6
let unit_ma = unit_ma*1e3
let unit_peak_ma = unit_peak_ma*1e3
print release_vref release_us settle_us replica_ua unit_ma unit_peak_ma vgon_v
.endc

.end
