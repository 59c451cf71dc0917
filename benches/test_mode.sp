GYRE test mode into 350 ohm
* ============================================================================
* test_mode.sp            output at every forced code
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice
.include board.spice

.param vdd=1.8 vstep=0 test=1 tclock=10u dwell=40u
* the control block repeats the dwell of 40 us as a number
.options num_threads=1 method=gear

* circuit
xboard vin vss vout vref clk en test board
xdut vin vss vout vref clk en test code_in_5 code_in_4 code_in_3 code_in_2
+ code_in_1 code_in_0 code_out_5 code_out_4 code_out_3 code_out_2 code_out_1
+ code_out_0 gyre
vground vss 0 0

* forced code k held from k dwell to (k+1) dwell
vcode5 code5 vss pulse(0 {vdd} {32*dwell} 1n 1n {32*dwell-1n} {64*dwell})
vcode4 code4 vss pulse(0 {vdd} {16*dwell} 1n 1n {16*dwell-1n} {32*dwell})
vcode3 code3 vss pulse(0 {vdd} {8*dwell} 1n 1n {8*dwell-1n} {16*dwell})
vcode2 code2 vss pulse(0 {vdd} {4*dwell} 1n 1n {4*dwell-1n} {8*dwell})
vcode1 code1 vss pulse(0 {vdd} {2*dwell} 1n 1n {2*dwell-1n} {4*dwell})
vcode0 code0 vss pulse(0 {vdd} {dwell} 1n 1n {dwell-1n} {2*dwell})
rcode5 code5 code_in_5 1k
rcode4 code4 code_in_4 1k
rcode3 code3 code_in_3 1k
rcode2 code2 code_in_2 1k
rcode1 code1 code_in_1 1k
rcode0 code0 code_in_0 1k

rload vout vss 350

* The forced code reaches the array through the clocked controller, which a
* DC operating point never clocks, so each code's operating point is read as
* the settled end of a transient dwell. The clock runs at 100 kHz, so each
* code is registered within 10 us and the output has 30 us, nine time
* constants of 350 ohm and 10 nF, to settle.
.control
save v(vout)
tran 40u 2560u 0 0.5u
* samples at the end of each dwell: code k at (k+1) dwell
linearize v(vout)
let code = floor(time / 40e-6 + 0.5) - 1
set wr_singlescale
set wr_vecnames
wrdata steps.dat code v(vout)
.endc
.end
