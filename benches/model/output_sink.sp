GYRE model characterisation of the output sink
* ============================================================================
* output_sink.sp          trip and stop levels, resistance and delays
* ============================================================================

* scripts/model.tcl adds the corner header and the netlist. VOUT rises from
* VREF by 0.5 mV/us to 60 mV above it and falls back, slow enough that the
* comparator's delay moves the levels by a fraction of a millivolt. At 270 us
* it rises as at a sleep entry from 3.4 mA, 0.34 mV/ns, and from 272 us it
* falls at 40 mV/us, as 10 nF does under the sink.
.options num_threads=1

* ----------------------------------------------------------------------------
* Supply, reference and output
* ----------------------------------------------------------------------------

vsupply  vin      0     {vdd}
vref_src vref_src 0     1.2
rref     vref_src vref  300
vout_src vout     0     pwl(0 1.2 20u 1.2 140u 1.26 260u 1.2 270u 1.2 270.1765u 1.26
+                           272u 1.26 273.5u 1.2 275u 1.2)
venable  en_src   0     {vdd}
renable  en_src   assist_en 2k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xsink    vout vref assist_en code vin 0 output_sink

* code 0, the only code at which the sink acts
vcode    code     0     0

.control
set wr_singlescale
set wr_vecnames
tran 1n 275u 0 1n
let error    = v(vout) - v(vref)
let decision = v(xsink.sink_on) / v(vin)
let current  = -i(vout_src)
wrdata output_sink.dat error decision current
.endc
.end
