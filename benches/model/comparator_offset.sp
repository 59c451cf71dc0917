GYRE model characterisation of the comparator threshold
* ============================================================================
* comparator_offset.sp    decision threshold over a slow input ramp
* ============================================================================

* scripts/model.tcl adds the corner header and the netlist. Each input is
* driven through 75 kOhm and 0.6 pF, as the auxiliary LDO drives it. The
* sense side ramps from 200 mV below the tap to 200 mV above it over 78
* clocks, 1 mV a decision within 20 mV of the tap and 10 mV beyond. The
* tight tolerances keep the integration error below
* that step, where the default ones flip decisions within 2 mV.
.options num_threads=1 method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14

vsupply  vin      0     {vdd}
vclock   clk_src  0     pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
rclock   clk_src  clk   2k

vtap_src tap_src  0     0.3
rtap     tap_src  inn   75k
ctap     inn      0     0.6p
vsense   sense_src 0    pwl(0 0.1 1u 0.1 19u 0.28 59u 0.32 77u 0.5 79u 0.5)
rsense   sense_src inp  75k
csense   inp      0     0.6p

xcomp    clk inp inn more vin 0 comparator
cmore    more     0     10f

.control
set wr_singlescale
set wr_vecnames
tran 2n 79u 0 5n
let difference = v(sense_src) - v(tap_src)
let decision   = v(more) / v(vin)
wrdata comparator.dat difference decision
.endc
.end
