GYRE power-up with en already high
* ============================================================================
* power_up.sp             VIN ramp with en and the clock on the rail
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include ../spice/gyre.spice

.param vdd=1.8 tclock=1u iload=3.4m
* KLU stalls this run at ff_hot about 70 us in, with steps near 0.3 ps that
* never grow back, so the deck keeps ngspice's own sparse solver
.options num_threads=1 method=gear

* rail: 20 us ramp from 1 us, 0.2 ohm and 100 nF on the board
vsupply vsupply vss pwl(0 0 1u 0 21u {vdd})
rsupply vsupply vin 0.2
cdecouple vin vss 100n

* en strapped to the rail, test strapped low
renable vin en 10k
rtest test vss 10k

* reference on the same rail: 40 us soft start once the rail is up
vref_src vref_src vss pwl(0 0 21u 0 61u 1.2)
rref vref_src vref 300

* clock from a buffer on the same rail: its swing follows VIN
vphase phase 0 pulse(0 1 {tclock/2} 1n 1n {tclock/2-1n} {tclock})
bclock clk_src vss v=v(vin)*v(phase)
rclock clk_src clk 1k

* circuit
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

* output capacitor and a 3.4 mA resistive load
cout vout cout_esr 10n
resr cout_esr vss 20m
rload vout vss {1.2/iload}

.control
save v(vout) v(xdut.por_n) v(vin)
tran 100n 105u 0 20n
meas tran por_release when v(xdut.por_n)=0.6 rise=1
let por_release_us = por_release * 1e6
meas tran vin_at_release find v(vin) at=por_release
print por_release_us vin_at_release
set wr_singlescale
set wr_vecnames
wrdata vout.dat v(vout)
.endc
.end
