GYRE auxiliary loop gain by double injection
* ============================================================================
* loop_ac.sp              auxiliary loop phase margin at a load
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/power_array.spice
.include therm_sources.spice

.param vdd=1.8 iload=3.4m code=0
.options num_threads=1

* supplies, reference and logic levels
vsupply vsupply 0 {vdd}
rsupply vsupply vin 0.2
cdecouple vin 0 100n
vss vss 0 0
vref_src vref_src 0 1.2
rref vref_src vref 300
vassist assist_src 0 {vdd}
rassist assist_src assist_en 2k
vclock clk_src 0 {vdd}
rclock clk_src clk 1k

* The release clamp is left out: its output stays high at the working point,
* and its 1.2 MOhm divider is no load beside the 10 nF and the load resistor.
* Its hysteresis gives ngspice's gmin stepping a second stable state to fail on.
vallow allow_src 0 {vdd}
rallow allow_src allow 2k
vtail_clamp tail_clamp 0 0.5

* auxiliary LDO with its bias, comparator load and the array at a fixed code
xbias vin vss tail_aux tail_rep casc tail_clamp bias
xaux vref fb vout vsense vtap tail_aux casc assist_en vin vss aux_gate aux_ldo
xboost vref fb tail_aux assist_en vin vss aux_boost
xlimit aux_gate vref assist_en vin vss gate_limit
xcomp clk vsense vtap more vin vss comparator
xbias_array vref vrep vrep vgon tail_rep vin vss array_bias
xarray therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7 therm_8
+ therm_9 therm_10 therm_11 therm_12 therm_13 therm_14 therm_15 therm_16
+ therm_17 therm_18 therm_19 therm_20 therm_21 therm_22 therm_23 therm_24
+ therm_25 therm_26 therm_27 therm_28 therm_29 therm_30 therm_31 therm_32
+ therm_33 therm_34 therm_35 therm_36 therm_37 therm_38 therm_39 therm_40
+ therm_41 therm_42 therm_43 therm_44 therm_45 therm_46 therm_47 therm_48
+ therm_49 therm_50 therm_51 therm_52 therm_53 therm_54 therm_55 therm_56
+ therm_57 therm_58 therm_59 therm_60 therm_61 therm_62 allow vss vgon vout vin vss
+ power_array
xtherm therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7 therm_8
+ therm_9 therm_10 therm_11 therm_12 therm_13 therm_14 therm_15 therm_16
+ therm_17 therm_18 therm_19 therm_20 therm_21 therm_22 therm_23 therm_24
+ therm_25 therm_26 therm_27 therm_28 therm_29 therm_30 therm_31 therm_32
+ therm_33 therm_34 therm_35 therm_36 therm_37 therm_38 therm_39 therm_40
+ therm_41 therm_42 therm_43 therm_44 therm_45 therm_46 therm_47 therm_48
+ therm_49 therm_50 therm_51 therm_52 therm_53 therm_54 therm_55 therm_56
+ therm_57 therm_58 therm_59 therm_60 therm_61 therm_62 vss therm_sources code={code}

* loop broken between vout and the OTA input
vprobe vout fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* output capacitor and resistive load
cout vout cout_esr 10n
resr cout_esr 0 20m
rload vout 0 {1.2/iload}

.control
* The loop is measured at the highest code that still leaves the auxiliary
* current above its target, the top of the dither band. The sense falls with
* the code, so the code is found by bisection.
let low = 0
let high = 64
while high - low > 1
  let middle = floor((low + high) / 2)
  alterparam code = $&middle
  reset
  op
  if v(vsense) > v(vtap)
    let low = middle
  else
    let high = middle
  end
end
let top = low
alterparam code = $&top
reset
print top

* voltage injection, then current injection
alter @vprobe[acmag] = 1
ac dec 40 1k 100meg
let tv = -v(vout) / v(fb)
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 100meg
let ti = vprobe#branch / (1 + vprobe#branch)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_re loop_im
.endc
.end
