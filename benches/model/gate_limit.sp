GYRE model characterisation of the pass gate limit
* ============================================================================
* gate_limit.sp           current of the limit against the pass gate
* ============================================================================

* scripts/model.tcl adds the corner header and the netlist. The pass gate
* is swept from 0.4 V to VIN and the current that the limit draws from it
* is read.
.options num_threads=1
.csparam vdd={vdd}

vsupply  vin      0         {vdd}
vref_src vref_src 0         1.2
rref     vref_src vref      300
venable  assist_en 0        {vdd}
vgate    gate     0         1.3
vmeter   gate     limit     0

xlimit   limit vref assist_en vin 0 gate_limit

.control
set wr_singlescale
set wr_vecnames
dc vgate 0.4 $&vdd 1m
let supply  = v(vin)
let current = i(vmeter)
wrdata gate_limit.dat supply current
.endc
.end
