GYRE output_discharge leakage sink
* ============================================================================
* output_discharge_leak.sp  leakage sink against the pass device's leakage
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/output_discharge.spice
.options num_threads=1
.param vdd=1.8

* enable high, output held at 1.2 V through current meters
vsupply vin    0 {vdd}
venable en_src 0 {vdd}
renable en_src en 1k
vsink   sink   0 1.2
vpass   pass   0 1.2
xdut    en sink vin 0 output_discharge

* the off pass device of aux_ldo, gate at the rail
xpass pass vin vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1000 nf=100

.control
op
let sink_ua = -i(vsink) * 1e6
let pass_leak_ua = i(vpass) * 1e6
print sink_ua pass_leak_ua
.endc
.end
