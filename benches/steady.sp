GYRE steady state at 3.4 mA
* ============================================================================
* steady.sp               regulation, ripple and efficiency at 3.4 mA
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice
.include board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=3.4m
.options num_threads=1 method=gear klu

* circuit
xboard vin vss vout vref clk en test board tramp=10u
xdut vin vss vout vref clk en test code_in_5 code_in_4 code_in_3 code_in_2
+ code_in_1 code_in_0 code_out_5 code_out_4 code_out_3 code_out_2 code_out_1
+ code_out_0 gyre
vground vss 0 0
rcode5 code_in_5 vss 1k
rcode4 code_in_4 vss 1k
rcode3 code_in_3 vss 1k
rcode2 code_in_2 vss 1k
rcode1 code_in_1 vss 1k
rcode0 code_in_0 vss 1k

* resistive load of iload at 1.2 V
rload vout vss {1.2/iload}

* supply current of gyre_ctrl, from the flow bench
xctrl_supply vin vss controller_supply

.control
save v(vout) @rload[i] i(v.xboard.vsupply) @r.xboard.resr[i] @c.xboard.cdecouple[i] i(v.xdut.vaux) code_out_5
+ code_out_4 code_out_3 code_out_2 code_out_1 code_out_0 xdut.therm_0 xdut.therm_1 xdut.therm_2
+ xdut.therm_3 xdut.therm_4 xdut.therm_5 xdut.therm_6 xdut.therm_7 xdut.therm_8 xdut.therm_9
+ xdut.therm_10 xdut.therm_11 xdut.therm_12 xdut.therm_13 xdut.therm_14 xdut.therm_15 xdut.therm_16
+ xdut.therm_17 xdut.therm_18 xdut.therm_19 xdut.therm_20 xdut.therm_21 xdut.therm_22 xdut.therm_23
+ xdut.therm_24 xdut.therm_25 xdut.therm_26 xdut.therm_27 xdut.therm_28 xdut.therm_29 xdut.therm_30
+ xdut.therm_31 xdut.therm_32 xdut.therm_33 xdut.therm_34 xdut.therm_35 xdut.therm_36 xdut.therm_37
+ xdut.therm_38 xdut.therm_39 xdut.therm_40 xdut.therm_41 xdut.therm_42 xdut.therm_43 xdut.therm_44
+ xdut.therm_45 xdut.therm_46 xdut.therm_47 xdut.therm_48 xdut.therm_49 xdut.therm_50 xdut.therm_51
+ xdut.therm_52 xdut.therm_53 xdut.therm_54 xdut.therm_55 xdut.therm_56 xdut.therm_57 xdut.therm_58
+ xdut.therm_59 xdut.therm_60 xdut.therm_61 xdut.therm_62
tran 100n 60u 0 20n
meas tran vout_mean_v avg v(vout) from=30u to=60u
meas tran vout_pp     pp  v(vout) from=30u to=60u
meas tran iin_mean    avg i(v.xboard.vsupply) from=30u to=60u
meas tran iload_mean  avg @rload[i] from=30u to=60u
meas tran icout_mean  avg @r.xboard.resr[i] from=30u to=60u
meas tran icdec_mean  avg @c.xboard.cdecouple[i] from=30u to=60u
meas tran aux_min     min i(v.xdut.vaux) from=30u to=60u
meas tran aux_mean    avg i(v.xdut.vaux) from=30u to=60u
let ripple_mv = vout_pp * 1e3
* The dither leaves both capacitors a few mV apart at the window's ends, so the
* charge they took is removed from the supply current.
let iin = -iin_mean - icout_mean - icdec_mean
let efficiency_pct = 100 * iload_mean / iin
let iq_ua = (iin - iload_mean) * 1e6
let aux_min_ma = abs(aux_min) * 1e3
let aux_mean_ma = abs(aux_mean) * 1e3
print ripple_mv efficiency_pct iq_ua aux_min_ma aux_mean_ma

* waveforms for the post script and the plot
set wr_singlescale
set wr_vecnames
wrdata vout.dat v(vout)
linearize code_out_5 code_out_4 code_out_3 code_out_2 code_out_1 code_out_0 xdut.therm_0
+ xdut.therm_1 xdut.therm_2 xdut.therm_3 xdut.therm_4 xdut.therm_5 xdut.therm_6 xdut.therm_7
+ xdut.therm_8 xdut.therm_9 xdut.therm_10 xdut.therm_11 xdut.therm_12 xdut.therm_13 xdut.therm_14
+ xdut.therm_15 xdut.therm_16 xdut.therm_17 xdut.therm_18 xdut.therm_19 xdut.therm_20 xdut.therm_21
+ xdut.therm_22 xdut.therm_23 xdut.therm_24 xdut.therm_25 xdut.therm_26 xdut.therm_27 xdut.therm_28
+ xdut.therm_29 xdut.therm_30 xdut.therm_31 xdut.therm_32 xdut.therm_33 xdut.therm_34 xdut.therm_35
+ xdut.therm_36 xdut.therm_37 xdut.therm_38 xdut.therm_39 xdut.therm_40 xdut.therm_41 xdut.therm_42
+ xdut.therm_43 xdut.therm_44 xdut.therm_45 xdut.therm_46 xdut.therm_47 xdut.therm_48 xdut.therm_49
+ xdut.therm_50 xdut.therm_51 xdut.therm_52 xdut.therm_53 xdut.therm_54 xdut.therm_55 xdut.therm_56
+ xdut.therm_57 xdut.therm_58 xdut.therm_59 xdut.therm_60 xdut.therm_61 xdut.therm_62
wrdata codes.dat code_out_5 code_out_4 code_out_3 code_out_2 code_out_1 code_out_0 xdut.therm_0
+ xdut.therm_1 xdut.therm_2 xdut.therm_3 xdut.therm_4 xdut.therm_5 xdut.therm_6 xdut.therm_7
+ xdut.therm_8 xdut.therm_9 xdut.therm_10 xdut.therm_11 xdut.therm_12 xdut.therm_13 xdut.therm_14
+ xdut.therm_15 xdut.therm_16 xdut.therm_17 xdut.therm_18 xdut.therm_19 xdut.therm_20 xdut.therm_21
+ xdut.therm_22 xdut.therm_23 xdut.therm_24 xdut.therm_25 xdut.therm_26 xdut.therm_27 xdut.therm_28
+ xdut.therm_29 xdut.therm_30 xdut.therm_31 xdut.therm_32 xdut.therm_33 xdut.therm_34 xdut.therm_35
+ xdut.therm_36 xdut.therm_37 xdut.therm_38 xdut.therm_39 xdut.therm_40 xdut.therm_41 xdut.therm_42
+ xdut.therm_43 xdut.therm_44 xdut.therm_45 xdut.therm_46 xdut.therm_47 xdut.therm_48 xdut.therm_49
+ xdut.therm_50 xdut.therm_51 xdut.therm_52 xdut.therm_53 xdut.therm_54 xdut.therm_55 xdut.therm_56
+ xdut.therm_57 xdut.therm_58 xdut.therm_59 xdut.therm_60 xdut.therm_61 xdut.therm_62
.endc
.end
