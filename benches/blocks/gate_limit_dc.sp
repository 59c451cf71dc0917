GYRE pass gate limit against the sleep rest of the pass gate
* ============================================================================
* gate_limit_dc.sp        clamp level, sleep rest, current and disable
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/gate_limit.spice
.options num_threads=1
.param vdd=1.8
.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Supplies, reference and the pass gate
* ----------------------------------------------------------------------------

vsupply  vin      0         {vdd}
vref_src vref_src 0         1.2
rref     vref_src vref      300
venable  assist_en 0        {vdd}
vgate    gate     0         1.3

* A copy of the pass device of aux_ldo (100 fingers of 10 um) gives the
* gate voltage at each pass current. Its drain sits at 1.2 V.
xpass    drain gate vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1000 nf=100
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vdrain   drain 0 1.2
vmeter   gate gate_limit 0
xlimit   gate_limit vref assist_en vin 0 gate_limit

.control
save v(gate) i(vmeter) i(vdrain) i(vsupply) i(vref_src)
dc vgate 0.4 $&vdd 1m
let clamp_ua = 1e6 * i(vmeter)
let pass_ua = 1e6 * i(vdrain)
let limit_v = v(gate)

* sleep rest: the gate at which the pass device carries 10 uA, the sleep load
meas dc rest_v   find limit_v when pass_ua=10
* clamp level: the gate at which the limit sinks 1 uA and 14 uA (the OTA tail)
meas dc clamp_v  find limit_v when clamp_ua=1
meas dc hold_v   find limit_v when clamp_ua=14
meas dc clamp_pass_ua find pass_ua when clamp_ua=1
meas dc rest_clamp_ua find clamp_ua when pass_ua=10
let clamp_above_rest_mv = 1e3 * (clamp_v - rest_v)
let hold_above_rest_mv  = 1e3 * (hold_v - rest_v)
print rest_v clamp_v hold_v clamp_above_rest_mv hold_above_rest_mv clamp_pass_ua rest_clamp_ua
wrdata gate_limit_dc.dat limit_v clamp_ua pass_ua

* current from VIN and VREF with the gate at its sleep rest
alter vgate dc = $&rest_v
op
let quiescent_ua = -1e6 * (i(vsupply) + i(vdrain)) + 1e6 * i(vmeter) - 1e6 * i(vref_src)
print quiescent_ua

* disabled: assist_en low and the gate at VIN
alter venable dc = 0
alter vgate dc = $&vdd
op
let disabled_ua = 1e6 * i(vmeter)
print disabled_ua
.endc
.end
