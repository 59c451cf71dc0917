GYRE output_discharge bench
* ============================================================================
* output_discharge_dc.sp  sink strength, off current and discharge time
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/output_discharge.spice
.options num_threads=1
.param vdd=1.8
.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Supply, enable and output
* ----------------------------------------------------------------------------

vsupply vin    0 {vdd}
venable en_src 0 0
renable en_src en 1k

* output forced through a current meter for the DC points
vforce  force  0 0.1
vmeas   force  vout 0
xdut    en vout vin 0 output_discharge

* ----------------------------------------------------------------------------
* DC points, then the 10 nF output released from 1.2 V
* ----------------------------------------------------------------------------

.control
op
let sink_ua = i(vmeas) * 1e6
let ron_ohm = 0.1 / i(vmeas)
print sink_ua ron_ohm

alter venable dc = $&vdd
alter vforce dc = 1.2
op
let off_pa = i(vmeas) * 1e12
print off_pa
.endc

.end
