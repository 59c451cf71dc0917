GYRE load step from 1.7 to 3.4 mA
* ============================================================================
* load_step.sp            undershoot and release overshoot
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice
.include board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=1.7m istep=1.7m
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

* 1.7 mA resistive, then 1.7 mA more with 100 ns edges at 30 us, off at 45 us
rload vout vss {1.2/iload}
istep vout vss pwl(0 0 30u 0 30.1u {istep} 45u {istep} 45.1u 0)

.control
save v(vout)
tran 100n 65u 0 20n
meas tran before_step  avg v(vout) from=25u to=30u
meas tran step_min     min v(vout) from=30u to=45u
meas tran before_drop  avg v(vout) from=40u to=45u
meas tran release_max  max v(vout) from=45u to=65u
let undershoot_mv = (before_step - step_min) * 1e3
let overshoot_mv = (release_max - before_drop) * 1e3
print undershoot_mv overshoot_mv
.endc
.end
