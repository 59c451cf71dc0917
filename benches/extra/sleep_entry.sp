GYRE sleep entry from 3.4 mA
* ============================================================================
* sleep_entry.sp          3.4 mA to a 10 uA sleep load
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells.spice
.include ../../spice/gyre.spice
.include ../board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=10u
.options num_threads=1 method=gear klu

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

* 10 uA resistive, with 3.39 mA more until 100 us, cut in 100 ns
rload vout vss {1.2/iload}
iactive vout vss pwl(0 3.39m 100u 3.39m 100.1u 0)

.control
save v(vout) xdut.allow
tran 100n 240u 0 20n
meas tran before_entry avg v(vout) from=95u to=100u
meas tran entry_max    max v(vout) from=100u to=240u
meas tran entry_min    min v(vout) from=100u to=240u
meas tran vout_end     avg v(vout) from=230u to=240u
let entry_peak_mv = (entry_max - 1.2) * 1e3
let entry_dip_mv = (1.2 - entry_min) * 1e3
print entry_peak_mv entry_dip_mv vout_end

set wr_singlescale
set wr_vecnames
wrdata vout.dat v(vout)
.endc
.end
