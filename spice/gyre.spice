* ============================================================================
* gyre.spice              GYRE regulator top level
* ============================================================================

.include power_array.spice
.include gyre_ctrl.spice

.subckt gyre vin vss vout vref clk en test code_in_5 code_in_4 code_in_3
+ code_in_2 code_in_1 code_in_0 code_out_5 code_out_4 code_out_3 code_out_2
+ code_out_1 code_out_0

* bias and auxiliary LDO
xbias vin vss tail_aux tail_rep casc tail_clamp bias
xaux  vref vout aux_out vsense vtap tail_aux casc assist_en vin vss aux_gate aux_ldo

* vaux is a 0 V current meter, a wire in the layout. The auxiliary current
* is read here because the drawn pass device is extracted finger by finger
* and has no single device to probe.
vaux aux_out vout 0

* auxiliary OTA: extra tail on an output error, pass gate held near its
* sleep rest while VOUT is high
xboost vref vout tail_aux assist_en vin vss aux_boost
xlimit aux_gate vref assist_en vin vss gate_limit

* array current loop, its controller cleared as VIN rises
xpor  vin vss por_n power_on_reset
xcomp clk vsense vtap more vin vss comparator
xctrl clk por_n en test more allow code_in_5 code_in_4 code_in_3 code_in_2 code_in_1
+ code_in_0 therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7
+ therm_8 therm_9 therm_10 therm_11 therm_12 therm_13 therm_14 therm_15
+ therm_16 therm_17 therm_18 therm_19 therm_20 therm_21 therm_22 therm_23
+ therm_24 therm_25 therm_26 therm_27 therm_28 therm_29 therm_30 therm_31
+ therm_32 therm_33 therm_34 therm_35 therm_36 therm_37 therm_38 therm_39
+ therm_40 therm_41 therm_42 therm_43 therm_44 therm_45 therm_46 therm_47
+ therm_48 therm_49 therm_50 therm_51 therm_52 therm_53 therm_54 therm_55
+ therm_56 therm_57 therm_58 therm_59 therm_60 therm_61 therm_62 assist_en
+ code_out_5 code_out_4 code_out_3 code_out_2 code_out_1 code_out_0 vss
+ gyre_ctrl

* power array and its on-level loop
xbias_array vref vrep vrep vgon tail_rep vin vss array_bias
xarray therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7
+ therm_8 therm_9 therm_10 therm_11 therm_12 therm_13 therm_14 therm_15
+ therm_16 therm_17 therm_18 therm_19 therm_20 therm_21 therm_22 therm_23
+ therm_24 therm_25 therm_26 therm_27 therm_28 therm_29 therm_30 therm_31
+ therm_32 therm_33 therm_34 therm_35 therm_36 therm_37 therm_38 therm_39
+ therm_40 therm_41 therm_42 therm_43 therm_44 therm_45 therm_46 therm_47
+ therm_48 therm_49 therm_50 therm_51 therm_52 therm_53 therm_54 therm_55
+ therm_56 therm_57 therm_58 therm_59 therm_60 therm_61 therm_62 allow lift
+ vgon vout vin vss power_array

* release clamp: every unit off while VOUT is 5% high
xclamp vout vref tail_clamp assist_en allow vin vss release_clamp

* undershoot clamp: units 1 to 8 on while VOUT is about 15 mV low and the
* code is 0, so a wake from sleep is carried before the auxiliary LDO has
* moved its pass gate
xlift vout vref assist_en therm_0 lift vin vss undershoot_clamp

* output held at ground while en is low
xdischarge en vout vin vss output_discharge

* output sink: at code 0, VOUT pulled back toward VREF after a sleep entry
xsink vout vref assist_en therm_0 vin vss output_sink

* wire load estimates between blocks
cw_vsense vsense vss 20f
cw_vtap   vtap   vss 20f
cw_more   more   vss 10f
cw_por_n  por_n  vss 10f

.ends gyre
