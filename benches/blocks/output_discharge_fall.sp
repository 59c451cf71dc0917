GYRE output_discharge fall bench
* ============================================================================
* output_discharge_fall.sp  10 nF output discharged as en falls
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/output_discharge.spice
.options num_threads=1
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, enable falling at 1 us, output at 1.2 V
* ----------------------------------------------------------------------------

vsupply vin    0 {vdd}
venable en_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
renable en_src en 1k
xdut    en vout vin 0 output_discharge
cout    vout esr 10n
resr    esr  0   20m
.ic v(vout)=1.2

* ----------------------------------------------------------------------------
* Time to 0.1 V
* ----------------------------------------------------------------------------

.control
tran 50n 60u uic
meas tran t_low when v(vout)=0.1 fall=1
let fall_us = (t_low - 1u) * 1e6
print fall_us
.endc

.end
