GYRE output noise estimate of the auxiliary loop at 3.4 mA
* ============================================================================
* aux_noise.sp            .noise of the auxiliary LDO at its working point
* ============================================================================

* Schematic netlists at tt. The array's share of the load is its DC current
* at the working point, 2.8 mA of the 3.4 mA, so the auxiliary LDO carries
* 0.6 mA as in the dither. The clocked parts are silent in .noise, so the
* figure is an estimate of the continuous-time loop alone.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/aux_ldo.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/comparator.spice
.options num_threads=1
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supplies, reference and logic levels
* ----------------------------------------------------------------------------

vsupply  vsupply  0         {vdd}
rsupply  vsupply  vin       0.2
cdecouple vin     0         100n
vref_src vref_src 0         dc 1.2 ac 1
rref     vref_src vref      300
venable  en_src   0         {vdd}
renable  en_src   assist_en 2k
vclock   clk_src  0         {vdd}
rclock   clk_src  clk       1k

* ----------------------------------------------------------------------------
* Bias, device under test, comparator and load
* ----------------------------------------------------------------------------

xbias    vin 0 tail_aux tail_rep casc tail_clamp bias
vrep     tail_rep   0 0.5
vclamp   tail_clamp 0 0.5

xldo     vref vout vout vsense vtap tail_aux casc assist_en vin 0 gate aux_ldo
xcomp    clk vsense vtap more vin 0 comparator
cw_sense vsense 0 20f
cw_tap   vtap   0 20f

rload    vout 0   353
iarray   vin  vout 2.8m
cout     vout esr 10n
resr     esr  0   20m

.control
set wr_singlescale
set wr_vecnames
op
let aux_ma = (v(vout) / 353 - 2.8m) * 1e3
print aux_ma
noise v(vout) vref_src dec 20 10 1meg
setplot noise1
let density = onoise_spectrum
wrdata noise_spectrum.dat density
setplot noise2
wrdata noise_total.dat onoise_total
.endc
.end
