GYRE auxiliary OTA boost against the output error
* ============================================================================
* aux_boost_dc.sp         extra tail current against VREF - VOUT, and delay
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/aux_ldo.spice
.include ../../build/netlist/bias.spice
.include ../../build/netlist/aux_boost.spice
.options num_threads=1
.param vdd=1.8
.csparam vdd={vdd}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vsupply  vsupply  0         {vdd}
rsupply  vsupply  vin       0.2
vref_src vref_src 0         1.2
rref     vref_src vref      300
venable  en_src   0         {vdd}
renable  en_src   assist_en 2k

* ----------------------------------------------------------------------------
* Auxiliary OTA with its bias, loop open at the OTA input
* ----------------------------------------------------------------------------

* The OTA input and the boost input follow vsense_src, so the boost sees
* the error that the OTA sees. The pass device drives a fixed 1.2 V.
xbias    vin 0 tail_aux tail_rep casc tail_clamp bias
vrep     tail_rep   0 0.5
vclamp   tail_clamp 0 0.5
xldo     vref fb vout vsense vtap tail_aux casc assist_en vin 0 gate aux_ldo
vout     vout 0 1.2
vfb      fb_src 0 pwl(0 1.2 2u 1.2 2.001u 1.18 3u 1.18 3.001u 1.2)
rfb      fb_src fb 1
vtail    tail_aux tail_boost 0
vsupply_boost vin vin_boost 0
xboost   vref fb tail_boost assist_en vin_boost 0 aux_boost
cw_sense vsense 0 20f
cw_tap   vtap   0 20f

.control
save v(vref) v(fb) i(vtail) i(vsupply_boost) @m.xboost.xm7.msky130_fd_pr__nfet_01v8[id]

* extra tail current, the drain current of M7, against the error
dc vfb 1.14 1.24 0.5m
let error_mv = 1e3 * (v(vref) - v(fb))
let extra_ua = 1e6 * @m.xboost.xm7.msky130_fd_pr__nfet_01v8[id]
meas dc error_1u  find error_mv when extra_ua=1 cross=1
meas dc error_10u find error_mv when extra_ua=10 cross=1
meas dc error_50u find error_mv when extra_ua=50 cross=1
meas dc extra_0   find extra_ua when error_mv=0
meas dc extra_6   find extra_ua when error_mv=6
meas dc extra_20  find extra_ua when error_mv=20
meas dc extra_40  find extra_ua when error_mv=40
let onset_mv = error_1u
let at_10ua_mv = error_10u
let at_50ua_mv = error_50u
let at_0mv_ua = extra_0
let at_6mv_ua = extra_6
let at_20mv_ua = extra_20
let at_40mv_ua = extra_40
print onset_mv at_10ua_mv at_50ua_mv at_0mv_ua at_6mv_ua at_20mv_ua at_40mv_ua
wrdata aux_boost_dc.dat error_mv extra_ua

* quiescent: the pair takes its current from the OTA tail, so the boost adds
* only what flows in M5 and M7
op
let quiescent_ua = 1e6 * (i(vsupply_boost) + i(vtail))
print quiescent_ua

* delay from a 20 mV step of the error to 10 uA of extra tail, the mean
* while the step is held, and the last fall below 1 uA after its end
tran 0.2n 4u 0 0.2n
let extra = 1e6 * @m.xboost.xm7.msky130_fd_pr__nfet_01v8[id]
meas tran t_on   when extra=10 rise=1 from=2u
meas tran t_off  when extra=1 fall=last from=2u
meas tran extra_held avg extra from=2.2u to=3u
meas tran extra_peak max extra from=2u to=3u
let delay_on_ns = 1e9 * (t_on - 2u)
let last_off_ns = 1e9 * (t_off - 3u)
let held_ua = extra_held
let peak_ua = extra_peak
print delay_on_ns last_off_ns held_ua peak_ua
.endc
.end
