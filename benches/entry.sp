GYRE sleep entry from 3.4 mA and a wake soon after
* ============================================================================
* entry.sp                sleep entry from 3.4 mA, then a short sleep
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice
.include board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=10u iactive=3.39m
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

* 10 uA resistive, with 3.39 mA more, all edges 100 ns: a sleep entry at
* 30 us, a wake back at 50 us, a second entry at 75 us and a wake 5 us after it
rload vout vss {1.2/iload}
iactive vout vss pwl(0 {iactive} 30u {iactive} 30.1u 0 50u 0 50.1u {iactive}
+ 75u {iactive} 75.1u 0 80u 0 80.1u {iactive})

* ----------------------------------------------------------------------------
* Entry and short wake
* ----------------------------------------------------------------------------

* The post script reads the time outside 1.2 V +/- 3% after the first entry
* (outside_us). The short wake's figure is VOUT's lowest point below 1.2 V.
.control
save v(vout) xdut.lift xdut.allow
tran 100n 90u 0 20n

meas tran entry_max  max v(vout) from=30u to=50u
meas tran gap_min    min v(vout) from=50u to=60u
meas tran short_max  max v(vout) from=75u to=80u
meas tran short_min  min v(vout) from=80u to=90u
meas tran lift_high  integ v(xdut.lift) from=80u to=90u
let entry_peak_mv = (entry_max - 1.2) * 1e3
let gap_wake_mv = (1.2 - gap_min) * 1e3
let short_start_mv = (short_max - 1.2) * 1e3
let short_wake_mv = (1.2 - short_min) * 1e3
let lift_us = lift_high / vdd * 1e6
print entry_peak_mv gap_wake_mv short_start_mv short_wake_mv lift_us

set wr_singlescale
set wr_vecnames
wrdata vout.dat v(vout)
.endc
.end
