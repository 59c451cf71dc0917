GYRE load release from 10 mA to 0.1 mA
* ============================================================================
* release.sp              overshoot after a release into sleep
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice
.include board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=0.1m istep=9.9m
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

* 0.1 mA always, 9.9 mA more until 65 us, cut in 100 ns
rload vout vss {1.2/iload}
bstep vout vss i = v(vout) * {istep/1.2} * max(0, min(1, (65.1u - time) / 100n))

.control
save v(vout) xdut.allow
tran 100n 120u 0 20n
meas tran before_release avg v(vout) from=60u to=65u
meas tran release_max    max v(vout) from=65u to=120u
meas tran release_end    avg v(vout) from=115u to=120u
let overshoot_mv = (release_max - 1.2) * 1e3
let end_error_mv = (release_end - 1.2) * 1e3
print overshoot_mv end_error_mv

set wr_singlescale
set wr_vecnames
wrdata vout.dat v(vout)
.endc
.end
