GYRE sleep at 10 uA and wake to 3.4 mA
* ============================================================================
* wake.sp                 sleep at 10 uA, then a wake to 3.4 mA
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice
.include board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=10u iwake=3.39m
.csparam vdd={vdd}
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

* 10 uA resistive, with 90 uA more until 30 us: the load goes to sleep from
* 0.1 mA with a 100 ns edge, sleeps for 100 us, and wakes to 3.4 mA with a
* 100 ns edge, as a duty-cycled domain does (iwake more on waking)
rload vout vss {1.2/iload}
iawake vout vss pwl(0 90u 30u 90u 30.1u 0 130u 0 130.1u {iwake})

* ----------------------------------------------------------------------------
* Sleep error and wake undershoot
* ----------------------------------------------------------------------------

* Leakage above the load turns the auxiliary LDO off in sleep, and VOUT then
* creeps with the time constant of the load on the 10 nF (1.2 ms), far beyond
* the run, while a sleep entry leaves it recovering from a peak. The post
* script finds the settled level from the window itself (sleep_error_mv) and
* the time outside 1.2 V +/- 3% after the wake (outside_us).
.control
save v(vout) xdut.lift i(v.xdut.vaux)
tran 100n 150u 0 20n

meas tran before_wake avg v(vout) from=125u to=130u
meas tran wake_min    min v(vout) from=130u to=150u
meas tran wake_max    max v(vout) from=130u to=150u
meas tran aux_peak    max i(v.xdut.vaux) from=130u to=150u
meas tran lift_high   integ v(xdut.lift) from=130u to=150u
let undershoot_mv = (before_wake - wake_min) * 1e3
let wake_peak_mv = (wake_max - 1.2) * 1e3
let aux_peak_ma = aux_peak * 1e3
let lift_us = lift_high / vdd * 1e6
print undershoot_mv wake_peak_mv aux_peak_ma lift_us

set wr_singlescale
set wr_vecnames
wrdata vout.dat v(vout)
wrdata lift.dat v(xdut.lift) i(v.xdut.vaux)
.endc
.end
