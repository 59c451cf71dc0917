GYRE wake soon after a sleep entry
* ============================================================================
* sleep_wake.sp           3.4 mA to 10 uA, then back to 3.4 mA after gap
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells.spice
.include ../../spice/gyre.spice
.include ../board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=10u gap=30u
.options num_threads=1 method=gear klu
.csparam vdd={vdd}
.csparam gap={gap}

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

* 10 uA resistive, with 3.39 mA more until 40 us and again from 40 us + gap,
* 100 ns edges
rload vout vss {1.2/iload}
iactive vout vss pwl(0 3.39m 40u 3.39m 40.1u 0 {40u+gap} 0 {40.1u+gap} 3.39m)

.control
save v(vout) xdut.lift
let t_wake = 40e-6 + gap
let t_pre = t_wake - 1e-6
let t_end = t_wake + 20e-6
tran 100n $&t_end 0 20n
meas tran before_wake avg v(vout) from=$&t_pre to=$&t_wake
meas tran wake_min    min v(vout) from=$&t_wake to=$&t_end
meas tran lift_high   integ v(xdut.lift) from=$&t_wake to=$&t_end
let gap_us = gap * 1e6
let fall_mv = (before_wake - wake_min) * 1e3
let undershoot_mv = (1.2 - wake_min) * 1e3
let lift_us = lift_high / vdd * 1e6
print gap_us fall_mv undershoot_mv lift_us

set wr_singlescale
set wr_vecnames
wrdata vout.dat v(vout)
.endc
.end
