GYRE model characterisation of the output sink
* ============================================================================
* output_sink.sp          trip and stop levels, resistance and delays
* ============================================================================

* scripts/model.tcl adds the corner header and the netlist. VOUT rises from
* VREF by 1 mV/us to 50 mV above it and falls back, slow enough that the
* comparator's delay moves the levels by about 0.2 mV. At 130 us it rises as
* at a sleep entry from 3.4 mA, 0.34 mV/ns, and from 132 us it falls at
* 40 mV/us, as 10 nF does under the sink.
.options num_threads=1

* ----------------------------------------------------------------------------
* Supply, reference and output
* ----------------------------------------------------------------------------

vsupply  vin      0     {vdd}
vref_src vref_src 0     1.2
rref     vref_src vref  300
vout_src vout     0     pwl(0 1.2 20u 1.2 70u 1.25 120u 1.2 130u 1.2 130.1471u 1.25
+                           132u 1.25 133.25u 1.2 135u 1.2)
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
tran 1n 135u 0 10n
let error    = v(vout) - v(vref)
let decision = v(xsink.sink_on) / v(vin)
let current  = -i(vout_src)
wrdata output_sink.dat error decision current
.endc
.end
