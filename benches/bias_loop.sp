GYRE array on-level loop gain by double injection
* ============================================================================
* bias_loop.sp            replica loop phase margin
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/power_array.spice
.include therm_sources.spice

.param vdd=1.8 units=0
.options num_threads=1

* supplies and reference
vsupply vsupply 0 {vdd}
rsupply vsupply vin 0.2
cdecouple vin 0 100n
vss vss 0 0
vref_src vref_src 0 1.2
rref vref_src vref 300

* The output is held at 1.2 V, as the auxiliary LDO holds it.
voutput vout 0 1.2

* replica loop with its bias and the array at units on
xbias vin vss tail_aux tail_rep casc tail_clamp bias
xbias_array vref fb vrep vgon tail_rep vin vss array_bias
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
+ therm_57 therm_58 therm_59 therm_60 therm_61 therm_62 vss therm_sources code={units}

* the auxiliary OTA tail and cascode bias loads
vtail_aux tail_aux 0 0.5
vcasc casc 0 0.6
vtail_clamp tail_clamp 0 0.5

* the release clamp's output, high
vallow allow_src 0 {vdd}
rallow allow_src allow 2k

* loop broken between the replica and the OTA input
vprobe vrep fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
op
alter @vprobe[acmag] = 1
ac dec 40 100 100meg
let tv = -v(vrep) / v(fb)
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 100meg
let ti = vprobe#branch / (1 + vprobe#branch)
let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_re loop_im
.endc
.end
