GYRE auxiliary LDO regulation, sense levels and branch currents
* ============================================================================
* aux_ldo_dc.sp           output error against load, quiescent branches
* ============================================================================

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
vref_src vref_src 0         1.2
rref     vref_src vref      300
venable  en_src   0         {vdd}
renable  en_src   assist_en 2k
vclock   clk_src  0         {vdd}
rclock   clk_src  clk       1k

* ----------------------------------------------------------------------------
* Bias, device under test and comparator
* ----------------------------------------------------------------------------

* tail_rep and tail_clamp feed other blocks, held here at their working level
xbias    vin 0 tail_aux tail_rep casc tail_clamp bias
vrep     tail_rep   0 0.5
vclamp   tail_clamp 0 0.5

xldo     vref vout vout vsense vtap tail_aux casc assist_en vin 0 gate aux_ldo
xcomp    clk vsense vtap more vin 0 comparator
cw_sense vsense 0 20f
cw_tap   vtap   0 20f

iload    vout 0   0.6m
cout     vout esr 10n
resr     esr  0   20m

.control

* ----------------------------------------------------------------------------
* DC gain from 0.1 to 0.6 mA
* ----------------------------------------------------------------------------

* At tt the pass gate rises by about 120 mV from 0.6 to 0.1 mA. The output
* moves by that step over the DC gain from vout to the pass gate.
alter iload dc = 0.6m
op
let gate_0p6ma = v(gate)
let vout_0p6ma = v(vout)
set gate_0p6ma = "$&gate_0p6ma"
set vout_0p6ma = "$&vout_0p6ma"
alter iload dc = 0.1m
op
let gate_step_mv = 1000 * (v(gate) - $gate_0p6ma)
let vout_step_mv = 1000 * (v(vout) - $vout_0p6ma)
let dc_gain = gate_step_mv / vout_step_mv
print gate_step_mv vout_step_mv dc_gain

* ----------------------------------------------------------------------------
* Quiescent branches at 0.6 mA
* ----------------------------------------------------------------------------

alter iload dc = 0.6m
op
let iq_ota_ua   = 1e6 * (@m.xldo.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xldo.xm2.msky130_fd_pr__nfet_01v8[id])
let iq_sense_ua = 1e6 * abs(@m.xldo.xm7.msky130_fd_pr__pfet_01v8[id])
let iq_casc_ua  = 1e6 * abs(@m.xldo.xm9.msky130_fd_pr__pfet_01v8[id])
let iq_tap_ua   = -1e6 * i(vref_src)
let vsense_v    = v(vsense)
let vtap_v      = v(vtap)
let gate_v      = v(gate)
let mirror_v    = v(xldo.mirror)
let tail_v      = v(tail_aux)
print iq_ota_ua iq_sense_ua iq_casc_ua iq_tap_ua vsense_v vtap_v gate_v mirror_v tail_v

* ----------------------------------------------------------------------------
* Output error against load
* ----------------------------------------------------------------------------

foreach supply 1.62 1.8 1.98
  alter vsupply dc = $supply
  alter venable dc = $supply
  alter vclock dc = $supply
  dc iload 0.05m 3m 0.05m
  let error = 1000 * (v(vout) - 1.2)
  meas dc error_mv_0p1ma find error at=0.1m
  meas dc error_mv_0p6ma find error at=0.6m
  meas dc error_mv_0p9ma find error at=0.9m
  meas dc error_mv_3ma   find error at=3m
  meas dc itarget when v(vsense)=v(vtap)
  let itarget_ma = 1000 * itarget
  echo vin $supply
  print itarget_ma
  destroy all
end
.endc
.end
