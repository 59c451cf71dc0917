GYRE quiescent budget by block at 3.4 mA
* ============================================================================
* budget.sp               quiescent current by block at 3.4 mA
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells.spice
.include ../../spice/power_array.spice
.include ../../spice/gyre_ctrl.spice
.include ../board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=3.4m
.options num_threads=1 method=gear

* ----------------------------------------------------------------------------
* Metered top level
* ----------------------------------------------------------------------------

* The .probe card of ngspice 45 meters only the pins of top-level instances,
* so the blocks inside gyre cannot be metered in place. gyre_metered is a copy
* of the gyre cell of spice/gyre.spice with a 0 V meter on every block pin on
* vin and vout, and scripts/budget.tcl (wiring) checks that the two agree.

.subckt gyre_metered vin vss vout vref clk en test code_in_5 code_in_4 code_in_3
+ code_in_2 code_in_1 code_in_0 code_out_5 code_out_4 code_out_3 code_out_2
+ code_out_1 code_out_0

* meters, current from vin into each block
vin_bias        vin in_bias        0
vin_aux         vin in_aux         0
vin_por         vin in_por         0
vin_comp        vin in_comp        0
vin_bias_array  vin in_bias_array  0
vin_array       vin in_array       0
vin_clamp       vin in_clamp       0
vin_discharge   vin in_discharge   0
vin_lift        vin in_lift        0
vin_boost       vin in_boost       0
vin_limit       vin in_limit       0
vin_sink        vin in_sink        0

* meters, current from vout into each block
vout_array      vout out_array      0
vout_clamp      vout out_clamp      0
vout_discharge  vout out_discharge  0
vout_lift       vout out_lift       0
vout_sink       vout out_sink       0

* bias and auxiliary LDO
xbias in_bias vss tail_aux tail_rep casc tail_clamp bias
xaux  vref vout aux_out vsense vtap tail_aux casc assist_en in_aux vss aux_gate aux_ldo
vaux aux_out vout 0

* auxiliary OTA boost and pass gate limit
xboost vref vout tail_aux assist_en in_boost vss aux_boost
xlimit aux_gate vref assist_en in_limit vss gate_limit

* array current loop, its controller cleared as VIN rises
xpor  in_por vss por_n power_on_reset
xcomp clk vsense vtap more in_comp vss comparator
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
xbias_array vref vrep vrep vgon tail_rep in_bias_array vss array_bias
xarray therm_0 therm_1 therm_2 therm_3 therm_4 therm_5 therm_6 therm_7
+ therm_8 therm_9 therm_10 therm_11 therm_12 therm_13 therm_14 therm_15
+ therm_16 therm_17 therm_18 therm_19 therm_20 therm_21 therm_22 therm_23
+ therm_24 therm_25 therm_26 therm_27 therm_28 therm_29 therm_30 therm_31
+ therm_32 therm_33 therm_34 therm_35 therm_36 therm_37 therm_38 therm_39
+ therm_40 therm_41 therm_42 therm_43 therm_44 therm_45 therm_46 therm_47
+ therm_48 therm_49 therm_50 therm_51 therm_52 therm_53 therm_54 therm_55
+ therm_56 therm_57 therm_58 therm_59 therm_60 therm_61 therm_62 allow lift
+ vgon out_array in_array vss power_array

* release clamp and output discharge
xclamp out_clamp vref tail_clamp assist_en allow in_clamp vss release_clamp
xdischarge en out_discharge in_discharge vss output_discharge
xlift out_lift vref assist_en therm_0 lift in_lift vss undershoot_clamp
xsink out_sink vref assist_en therm_0 in_sink vss output_sink

* wire load estimates between blocks
cw_vsense vsense vss 20f
cw_vtap   vtap   vss 20f
cw_more   more   vss 10f
cw_por_n  por_n  vss 10f

.ends gyre_metered

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xboard vin vss vout vref clk en test board tramp=10u
xdut vin vss vout vref clk en test code_in_5 code_in_4 code_in_3 code_in_2
+ code_in_1 code_in_0 code_out_5 code_out_4 code_out_3 code_out_2 code_out_1
+ code_out_0 gyre_metered
vground vss 0 0
rcode5 code_in_5 vss 1k
rcode4 code_in_4 vss 1k
rcode3 code_in_3 vss 1k
rcode2 code_in_2 vss 1k
rcode1 code_in_1 vss 1k
rcode0 code_in_0 vss 1k

* resistive load of iload at 1.2 V
rload vout vss {1.2/iload}

* supply current of gyre_ctrl, from the flow bench, behind a meter of its own
vin_ctrl vin in_ctrl 0
xctrl_supply in_ctrl vss controller_supply

.control
save v(vout) @rload[i] i(v.xboard.vsupply) @r.xboard.rref[i]
+ @c.xboard.cdecouple[i] @c.xboard.cout[i] i(v.xdut.vaux)
+ i(v.xdut.vin_bias) i(v.xdut.vin_aux) i(v.xdut.vin_por) i(v.xdut.vin_comp)
+ i(v.xdut.vin_bias_array) i(v.xdut.vin_array) i(v.xdut.vin_clamp)
+ i(v.xdut.vin_discharge) i(v.xdut.vout_array) i(v.xdut.vout_clamp)
+ i(v.xdut.vout_discharge) i(v.xdut.vin_lift) i(v.xdut.vout_lift) i(v.xdut.vin_sink)
+ i(v.xdut.vout_sink) i(vin_ctrl)
+ i(v.xdut.vin_boost) i(v.xdut.vin_limit)
tran 100n 60u 0 10n

* supply and load, as steady reads them
meas tran iin_mean       avg i(v.xboard.vsupply) from=30u to=60u
meas tran iload_mean     avg @rload[i] from=30u to=60u

* block pins
meas tran bias_in        avg i(v.xdut.vin_bias) from=30u to=60u
meas tran aux_in         avg i(v.xdut.vin_aux) from=30u to=60u
meas tran por_in         avg i(v.xdut.vin_por) from=30u to=60u
meas tran comp_in        avg i(v.xdut.vin_comp) from=30u to=60u
meas tran bias_array_in  avg i(v.xdut.vin_bias_array) from=30u to=60u
meas tran array_in       avg i(v.xdut.vin_array) from=30u to=60u
meas tran clamp_in       avg i(v.xdut.vin_clamp) from=30u to=60u
meas tran discharge_in   avg i(v.xdut.vin_discharge) from=30u to=60u
meas tran lift_in        avg i(v.xdut.vin_lift) from=30u to=60u
meas tran boost_in       avg i(v.xdut.vin_boost) from=30u to=60u
meas tran limit_in       avg i(v.xdut.vin_limit) from=30u to=60u
meas tran sink_in        avg i(v.xdut.vin_sink) from=30u to=60u
meas tran aux_out        avg i(v.xdut.vaux) from=30u to=60u
meas tran array_out      avg i(v.xdut.vout_array) from=30u to=60u
meas tran clamp_out      avg i(v.xdut.vout_clamp) from=30u to=60u
meas tran discharge_out  avg i(v.xdut.vout_discharge) from=30u to=60u
meas tran lift_out       avg i(v.xdut.vout_lift) from=30u to=60u
meas tran sink_out       avg i(v.xdut.vout_sink) from=30u to=60u
meas tran ctrl_in        avg i(vin_ctrl) from=30u to=60u

* board capacitors and reference
meas tran cdecouple_mean avg @c.xboard.cdecouple[i] from=30u to=60u
meas tran cout_mean      avg @c.xboard.cout[i] from=30u to=60u
meas tran vref_mean      avg @r.xboard.rref[i] from=30u to=60u

* current from vin by block
let bias_ua       = bias_in * 1e6
let aux_ua        = aux_in * 1e6
let por_ua        = por_in * 1e6
let comp_ua       = comp_in * 1e6
let bias_array_ua = bias_array_in * 1e6
let array_ua      = array_in * 1e6
let clamp_ua      = clamp_in * 1e6
let discharge_ua  = discharge_in * 1e6
let lift_ua       = lift_in * 1e6
let boost_ua      = boost_in * 1e6
let limit_ua      = limit_in * 1e6
let sink_ua       = sink_in * 1e6
let vin_total_ua  = bias_ua + aux_ua + por_ua + comp_ua + bias_array_ua + array_ua + clamp_ua + discharge_ua + lift_ua + sink_ua + boost_ua + limit_ua
print bias_ua aux_ua por_ua comp_ua bias_array_ua array_ua clamp_ua discharge_ua lift_ua sink_ua boost_ua limit_ua vin_total_ua

* The vout meters count current into the block, so the array's output reads
* negative. vaux sits after the cascode diode, whose 1 uA therefore counts
* with the auxiliary LDO's own current.
let aux_own_ua        = (aux_in - aux_out) * 1e6
let array_own_ua      = (array_in + array_out) * 1e6
let clamp_vout_ua     = clamp_out * 1e6
let discharge_vout_ua = discharge_out * 1e6
let lift_vout_ua      = lift_out * 1e6
let sink_vout_ua      = sink_out * 1e6
print aux_own_ua array_own_ua clamp_vout_ua discharge_vout_ua lift_vout_ua sink_vout_ua

* quiescent sum, against the supply less the load
let sum_ua        = bias_ua + aux_own_ua + por_ua + comp_ua + bias_array_ua + array_own_ua + clamp_ua + discharge_ua + lift_ua + sink_ua + clamp_vout_ua + discharge_vout_ua + lift_vout_ua + sink_vout_ua + boost_ua + limit_ua
let capacitors_ua = (cdecouple_mean + cout_mean) * 1e6
let controller_ua = ctrl_in * 1e6
let iin           = -iin_mean - cdecouple_mean - cout_mean
let iq_ua         = (iin - iload_mean) * 1e6
let vref_ua       = vref_mean * 1e6
print sum_ua controller_ua capacitors_ua iq_ua vref_ua
.endc
.end
