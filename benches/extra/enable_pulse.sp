GYRE en pulsed low with the reference up
* ============================================================================
* enable_pulse.sp         en low for tlow at 3.4 mA, VREF held at 1.2 V
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells.spice
.include ../../spice/gyre.spice
.include ../board.spice

.param vdd=1.8 vstep=0 test=0 tclock=1u iload=3.4m tlow=3u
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

* The board's own en source stays low behind its 1 kOhm, and this one drives
* en through 10 Ohm: high from 1 us, low at 60 us for tlow, 1 ns edges.
ven en_pulse vss pwl(0 0 1u 0 1.001u {vdd} 60u {vdd} 60.001u 0 {60u + tlow} 0 {60.001u + tlow} {vdd})
ren en_pulse en 10

rload vout vss {1.2/iload}

.control
save v(vout) i(v.xboard.vsupply)
tran 100n 130u 0 20n
meas tran off_min      min v(vout) from=60u to=130u
meas tran on_max       max v(vout) from=60u to=130u
meas tran supply_peak  min i(v.xboard.vsupply) from=60u to=130u
meas tran vout_end     avg v(vout) from=120u to=130u
let vout_low_v = off_min
let vout_peak_v = on_max
let supply_peak_ma = -supply_peak * 1e3
print vout_low_v vout_peak_v supply_peak_ma vout_end

set wr_singlescale
set wr_vecnames
wrdata vout.dat v(vout)
.endc
.end
