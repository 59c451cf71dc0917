GYRE array_bias loop gain bench
*-------------------------------------------------------------------------------
* array_bias_loop.sp  replica loop gain by double injection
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
* loop broken between vrep and fb
*-------------------------------------------------------------------------------
* The series source keeps the loop closed at DC. fb is the x side, vrep the y side.
xbias  vref fb vrep vgon tail vin 0 array_bias
vinj   vrep fb  dc 0 ac 1
iinj   0    fb  dc 0 ac 0

*-------------------------------------------------------------------------------
* 63 switching units on vgon
*-------------------------------------------------------------------------------
von    drive 0 {vdd}
ron1   drive on1 2k
xu1   on1 allow vgon vout vin 0 power_unit
ron2   drive on2 2k
xu2   on2 allow vgon vout vin 0 power_unit
ron3   drive on3 2k
xu3   on3 allow vgon vout vin 0 power_unit
ron4   drive on4 2k
xu4   on4 allow vgon vout vin 0 power_unit
ron5   drive on5 2k
xu5   on5 allow vgon vout vin 0 power_unit
ron6   drive on6 2k
xu6   on6 allow vgon vout vin 0 power_unit
ron7   drive on7 2k
xu7   on7 allow vgon vout vin 0 power_unit
ron8   drive on8 2k
xu8   on8 allow vgon vout vin 0 power_unit
ron9   drive on9 2k
xu9   on9 allow vgon vout vin 0 power_unit
ron10  drive on10 2k
xu10  on10 allow vgon vout vin 0 power_unit
ron11  drive on11 2k
xu11  on11 allow vgon vout vin 0 power_unit
ron12  drive on12 2k
xu12  on12 allow vgon vout vin 0 power_unit
ron13  drive on13 2k
xu13  on13 allow vgon vout vin 0 power_unit
ron14  drive on14 2k
xu14  on14 allow vgon vout vin 0 power_unit
ron15  drive on15 2k
xu15  on15 allow vgon vout vin 0 power_unit
ron16  drive on16 2k
xu16  on16 allow vgon vout vin 0 power_unit
ron17  drive on17 2k
xu17  on17 allow vgon vout vin 0 power_unit
ron18  drive on18 2k
xu18  on18 allow vgon vout vin 0 power_unit
ron19  drive on19 2k
xu19  on19 allow vgon vout vin 0 power_unit
ron20  drive on20 2k
xu20  on20 allow vgon vout vin 0 power_unit
ron21  drive on21 2k
xu21  on21 allow vgon vout vin 0 power_unit
ron22  drive on22 2k
xu22  on22 allow vgon vout vin 0 power_unit
ron23  drive on23 2k
xu23  on23 allow vgon vout vin 0 power_unit
ron24  drive on24 2k
xu24  on24 allow vgon vout vin 0 power_unit
ron25  drive on25 2k
xu25  on25 allow vgon vout vin 0 power_unit
ron26  drive on26 2k
xu26  on26 allow vgon vout vin 0 power_unit
ron27  drive on27 2k
xu27  on27 allow vgon vout vin 0 power_unit
ron28  drive on28 2k
xu28  on28 allow vgon vout vin 0 power_unit
ron29  drive on29 2k
xu29  on29 allow vgon vout vin 0 power_unit
ron30  drive on30 2k
xu30  on30 allow vgon vout vin 0 power_unit
ron31  drive on31 2k
xu31  on31 allow vgon vout vin 0 power_unit
ron32  drive on32 2k
xu32  on32 allow vgon vout vin 0 power_unit
ron33  drive on33 2k
xu33  on33 allow vgon vout vin 0 power_unit
ron34  drive on34 2k
xu34  on34 allow vgon vout vin 0 power_unit
ron35  drive on35 2k
xu35  on35 allow vgon vout vin 0 power_unit
ron36  drive on36 2k
xu36  on36 allow vgon vout vin 0 power_unit
ron37  drive on37 2k
xu37  on37 allow vgon vout vin 0 power_unit
ron38  drive on38 2k
xu38  on38 allow vgon vout vin 0 power_unit
ron39  drive on39 2k
xu39  on39 allow vgon vout vin 0 power_unit
ron40  drive on40 2k
xu40  on40 allow vgon vout vin 0 power_unit
ron41  drive on41 2k
xu41  on41 allow vgon vout vin 0 power_unit
ron42  drive on42 2k
xu42  on42 allow vgon vout vin 0 power_unit
ron43  drive on43 2k
xu43  on43 allow vgon vout vin 0 power_unit
ron44  drive on44 2k
xu44  on44 allow vgon vout vin 0 power_unit
ron45  drive on45 2k
xu45  on45 allow vgon vout vin 0 power_unit
ron46  drive on46 2k
xu46  on46 allow vgon vout vin 0 power_unit
ron47  drive on47 2k
xu47  on47 allow vgon vout vin 0 power_unit
ron48  drive on48 2k
xu48  on48 allow vgon vout vin 0 power_unit
ron49  drive on49 2k
xu49  on49 allow vgon vout vin 0 power_unit
ron50  drive on50 2k
xu50  on50 allow vgon vout vin 0 power_unit
ron51  drive on51 2k
xu51  on51 allow vgon vout vin 0 power_unit
ron52  drive on52 2k
xu52  on52 allow vgon vout vin 0 power_unit
ron53  drive on53 2k
xu53  on53 allow vgon vout vin 0 power_unit
ron54  drive on54 2k
xu54  on54 allow vgon vout vin 0 power_unit
ron55  drive on55 2k
xu55  on55 allow vgon vout vin 0 power_unit
ron56  drive on56 2k
xu56  on56 allow vgon vout vin 0 power_unit
ron57  drive on57 2k
xu57  on57 allow vgon vout vin 0 power_unit
ron58  drive on58 2k
xu58  on58 allow vgon vout vin 0 power_unit
ron59  drive on59 2k
xu59  on59 allow vgon vout vin 0 power_unit
ron60  drive on60 2k
xu60  on60 allow vgon vout vin 0 power_unit
ron61  drive on61 2k
xu61  on61 allow vgon vout vin 0 power_unit
ron62  drive on62 2k
xu62  on62 allow vgon vout vin 0 power_unit
ron63  drive on63 2k
xu63  on63 allow vgon vout vin 0 power_unit
*-------------------------------------------------------------------------------
* voltage and current injection, every unit off and every unit on
*-------------------------------------------------------------------------------
.control
set units_on = ( 63 0 )
foreach level 1 2
  if $level = 2
    alter von dc=0
  end

  op
  let vgon_v = v(vgon)
  let vrep_v = v(vrep)
  echo "units_on = $units_on[$level]"
  print vgon_v vrep_v

  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 1 1g
  let tv = -v(vrep)/v(fb)
  set voltage_plot = $curplot

  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 1 1g
  let ti = -i(vinj)/(i(vinj) + 1)
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)

  meas ac dc_gain_db find loop_db at=1
  meas ac ugf_hz when loop_db=0 cross=1
  meas ac phase_ugf find loop_phase at=ugf_hz
  let pm = 180 + phase_ugf
  print dc_gain_db ugf_hz pm
end
.endc

.end
