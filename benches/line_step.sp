GYRE supply step of 100 mV
* ============================================================================
* line_step.sp            output change for a 100 mV rail step
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice
.include board.spice

.param vdd=1.8 test=0 tclock=1u iload=3.4m
.options num_threads=1 method=gear klu

* circuit
xboard vin vss vout vref clk en test board tramp=10u tline=30u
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

* steps toward the middle of the rail range, 1 us edges
.param vstep={vdd > 1.85 ? -0.1 : 0.1}

rload vout vss {1.2/iload}

.control
save v(vout)
tran 100n 50u 0 20n
meas tran before_step avg v(vout) from=25u to=30u
meas tran step_max    max v(vout) from=30u to=50u
meas tran step_min    min v(vout) from=30u to=50u
let rise = step_max - before_step
let fall = before_step - step_min
let deviation_mv = 1e3 * (rise + fall + abs(rise - fall)) / 2
print deviation_mv
.endc
.end
