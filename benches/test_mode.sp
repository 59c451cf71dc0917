GYRE test mode into 350 ohm
* ============================================================================
* test_mode.sp            output at every forced code
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice
.include board.spice

.param vdd=1.8 vstep=0 test=1 tclock=40u dwell=40u lead=55u
* the control block repeats the dwell of 40 us and the read at 10 us as numbers
.options num_threads=1 method=gear klu

* circuit
xboard vin vss vout vref clk en test board
xdut vin vss vout vref clk en test code_in_5 code_in_4 code_in_3 code_in_2
+ code_in_1 code_in_0 code_out_5 code_out_4 code_out_3 code_out_2 code_out_1
+ code_out_0 gyre
vground vss 0 0

* forced code k held from k dwell + lead to (k+1) dwell + lead, 5 us ahead of
* the clock edge that registers it; the sequence starts a dwell late, because
* the controller leaves reset at the second clock edge after en
vcode5 code5 vss pulse(0 {vdd} {32*dwell+lead} 1n 1n {32*dwell-1n} {64*dwell})
vcode4 code4 vss pulse(0 {vdd} {16*dwell+lead} 1n 1n {16*dwell-1n} {32*dwell})
vcode3 code3 vss pulse(0 {vdd} {8*dwell+lead} 1n 1n {8*dwell-1n} {16*dwell})
vcode2 code2 vss pulse(0 {vdd} {4*dwell+lead} 1n 1n {4*dwell-1n} {8*dwell})
vcode1 code1 vss pulse(0 {vdd} {2*dwell+lead} 1n 1n {2*dwell-1n} {4*dwell})
vcode0 code0 vss pulse(0 {vdd} {dwell+lead} 1n 1n {dwell-1n} {2*dwell})
rcode5 code5 code_in_5 1k
rcode4 code4 code_in_4 1k
rcode3 code3 code_in_3 1k
rcode2 code2 code_in_2 1k
rcode1 code1 code_in_1 1k
rcode0 code0 code_in_0 1k

rload vout vss 350

* The forced code reaches the array through the clocked controller, which a
* DC operating point never clocks, so each code's operating point is read as
* the settled end of a transient dwell. The clock runs at 25 kHz, one edge a
* code, because every clock edge costs the simulator far more than the quiet
* dwell. Each code is registered 5 us after it is applied and read 30 us
* later, after nine time constants of 350 ohm and 10 nF.
.control
save v(vout)
tran 10u 2610u 0 0.5u
* one sample a code, at the end of its dwell: code k at (k+2) dwell + 10 us
linearize v(vout)
let phase = time - 40e-6 * floor(time / 40e-6)
let read = abs(phase - 10e-6) lt 1e-9
let code = read * (floor(time / 40e-6) - 2) + read - 1
set wr_singlescale
set wr_vecnames
wrdata steps.dat code v(vout)
.endc
.end
