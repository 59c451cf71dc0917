GYRE auxiliary LDO loop gain by double injection
* ============================================================================
* aux_ldo_loop.sp         loop gain, crossover and margin at three loads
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
cdecouple vin     0         100n
vref_src vref_src 0         1.2
rref     vref_src vref      300
venable  en_src   0         {vdd}
renable  en_src   assist_en 2k
vclock   clk_src  0         {vdd}
rclock   clk_src  clk       1k

* ----------------------------------------------------------------------------
* Bias and comparator
* ----------------------------------------------------------------------------

xbias    vin 0 tail_aux tail_rep casc tail_clamp bias
vrep     tail_rep   0 0.5
vclamp   tail_clamp 0 0.5
xcomp    clk vsense vtap more vin 0 comparator
cw_sense vsense 0 20f
cw_tap   vtap   0 20f

* ----------------------------------------------------------------------------
* Loop broken between vout and fb
* ----------------------------------------------------------------------------

vprobe   vout fb dc 0 ac 0
iprobe   0    fb dc 0 ac 0

xldo     vref fb vout vsense vtap tail_aux casc assist_en vin 0 gate aux_ldo
iload    vout 0   0.6m
cout     vout esr 10n
resr     esr  0   20m

.control
foreach load 0.1m 0.6m 0.9m
  alter iload dc = $load

  * voltage injection, then current injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1 100meg
  let tv = -v(vout) / v(fb)
  set voltage_run = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1 100meg
  let ti = vprobe#branch / (1 + vprobe#branch)
  let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)

  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=crossover
  meas ac gain_10hz_db find loop_db at=10
  meas ac gain_1mhz_db find loop_db at=1meg
  let phase_margin_deg = 180 + phase_deg
  let crossover_mhz = crossover / 1e6
  echo iload $load
  print crossover_mhz phase_margin_deg gain_10hz_db gain_1mhz_db
  destroy all
end
.endc
.end
