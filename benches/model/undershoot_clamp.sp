GYRE model characterisation of the undershoot clamp
* ============================================================================
* undershoot_clamp.sp     trip and release levels, delay on a wake's fall
* ============================================================================

* scripts/model.tcl adds the corner header and the netlist. VOUT falls from
* VREF by 0.5 mV/us to 60 mV below it and rises back, slow enough that the
* comparator's delay moves the levels by microvolts only. At 270 us it falls
* as at a wake from sleep, 0.34 mV/ns.
.options num_threads=1

* ----------------------------------------------------------------------------
* Supply, reference and output
* ----------------------------------------------------------------------------

vsupply  vin      0     {vdd}
vref_src vref_src 0     1.2
rref     vref_src vref  300
vout_src vout_src 0     pwl(0 1.2 20u 1.2 140u 1.14 260u 1.2 270u 1.2 270.3u 1.098 271u 1.098)
rvout    vout_src vout  1
venable  en_src   0     {vdd}
renable  en_src   assist_en 2k

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------

xlift    vout vref assist_en code lift vin 0 undershoot_clamp

* code 0, the only code at which the clamp acts
vcode    code     0     0

* drivers of units 1 to 8 and their route
clift    lift     0     120f

.control
set wr_singlescale
set wr_vecnames
tran 1n 271u 0 10n
let error    = v(vout) - v(vref)
let decision = v(lift) / v(vin)
wrdata undershoot_clamp.dat error decision
.endc
.end
