GYRE model reference: transistor load step from 1.7 to 3.4 mA
* ============================================================================
* load_step.sp            whole circuit, step at 55 us with 100 ns edges
* ============================================================================

* scripts/model.tcl adds the corner header and the netlist. The circuit and
* the step are those of the load_step bench, ended at 70 us before the release.
.include ../../spice/gyre.spice
.include ../board.spice

.param vstep=0 test=0 tclock=1u iload=1.7m istep=1.7m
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

* 1.7 mA resistive, then 1.7 mA more with 100 ns edges at 55 us
rload vout vss {1.2/iload}
istep vout vss pwl(0 0 55u 0 55.1u {istep} 70u {istep})

.control
save v(vout)
tran 100n 70u 0 20n
set wr_singlescale
set wr_vecnames
wrdata load_step.dat v(vout)
.endc
.end
