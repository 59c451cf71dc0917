GYRE output with en low
* ============================================================================
* disabled.sp             output held off into 10 uA while en is low
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice
.include board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=10u
.options num_threads=1 method=gear klu

* circuit, en low throughout
xboard vin vss vout vref clk en test board enable=0 tramp=10u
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

* ----------------------------------------------------------------------------
* Output level, with the drift carried to its end
* ----------------------------------------------------------------------------

* Leakage charges the 10 nF against the load's own 1.2 ms time constant, so
* the final value is taken as VOUT plus the slope of the last 15 us times
* 1.2 ms. The windows start after the reference ramp, which changes the
* leakage while it rises.
.control
save v(vout)
tran 100n 40u 0 20n
meas tran vout_max   max v(vout) from=15u to=40u
meas tran vout_early avg v(vout) from=20u to=25u
meas tran vout_late  avg v(vout) from=35u to=40u
let drift_mv = (vout_late - vout_early) * 1e3
let final_v = vout_late + (vout_late - vout_early) / 15e-6 * 1.2e-3
let vout_off_v = (vout_max gt final_v) * vout_max + (vout_max le final_v) * final_v
let vout_end_v = vout_late
print vout_end_v drift_mv final_v vout_off_v
.endc
.end
