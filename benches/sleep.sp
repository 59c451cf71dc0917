GYRE output at a 10 uA sleep load
* ============================================================================
* sleep.sp                regulation at 10 uA with the array off
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice
.include board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=10u
.options num_threads=1 method=gear

* circuit
xboard vin vss vout vref clk en test board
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

* 10 uA resistive, with 90 uA more until 60 us: the load goes to sleep
* from 0.1 mA with a 100 ns edge, as a duty-cycled domain does
rload vout vss {1.2/iload}
iawake vout vss pwl(0 90u 60u 90u 60.1u 0)

* ----------------------------------------------------------------------------
* Error, with the drift carried to its end
* ----------------------------------------------------------------------------

* Leakage above the load turns the auxiliary LDO off, and VOUT then creeps
* up with the time constant of the load on the 10 nF (1.2 ms), far beyond
* the run. The last 30 us give the slope, and the final value of a first-order
* approach with that time constant is VOUT plus slope times 1.2 ms.
.control
save v(vout)
tran 100n 160u 0 20n
meas tran vout_max   max v(vout) from=100u to=160u
meas tran vout_min   min v(vout) from=100u to=160u
meas tran vout_early avg v(vout) from=120u to=130u
meas tran vout_late  avg v(vout) from=150u to=160u
let drift_mv = (vout_late - vout_early) * 1e3
let final_v = vout_late + (vout_late - vout_early) / 30e-6 * 1.2e-3
let high = (vout_max gt final_v) * vout_max + (vout_max le final_v) * final_v
let low = (vout_min lt final_v) * vout_min + (vout_min ge final_v) * final_v
let above = high - 1.2
let below = 1.2 - low
let error_mv = ((above gt below) * above + (above le below) * below) * 1e3
let vout_end_v = vout_late
print vout_end_v drift_mv final_v error_mv
.endc
.end
