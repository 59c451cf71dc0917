GYRE sleep at 10 uA and wake to 10 mA
* ============================================================================
* full_wake.sp            sleep at 10 uA, then a wake to full load
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice
.include board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=10u iwake=9.99m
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

* 10 uA resistive, with 90 uA more until 20 us: a sleep entry from 0.1 mA,
* 50 us of sleep, and a wake to 10 mA with a 100 ns edge
rload vout vss {1.2/iload}
iawake vout vss pwl(0 90u 20u 90u 20.1u 0 70u 0 70.1u {iwake})

* ----------------------------------------------------------------------------
* Fall from the sleep level
* ----------------------------------------------------------------------------

.control
save v(vout) xdut.lift i(v.xdut.vaux)
tran 100n 85u 0 20n

meas tran before_wake avg v(vout) from=65u to=70u
meas tran wake_min    min v(vout) from=70u to=85u
meas tran wake_max    max v(vout) from=70u to=85u
meas tran lift_high   integ v(xdut.lift) from=70u to=85u
let fall_mv = (before_wake - wake_min) * 1e3
let sleep_level_mv = (before_wake - 1.2) * 1e3
let wake_peak_mv = (wake_max - 1.2) * 1e3
let lift_us = lift_high / vdd * 1e6
print fall_mv sleep_level_mv wake_peak_mv lift_us

set wr_singlescale
set wr_vecnames
wrdata vout.dat v(vout)
.endc
.end
