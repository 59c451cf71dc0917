GYRE model characterisation of the auxiliary LDO around its working point
* ============================================================================
* aux_open.sp             OTA, gate network, pass device, sense and tap
* ============================================================================

* scripts/model.tcl adds the corner header and the netlist.
.options num_threads=1

* ----------------------------------------------------------------------------
* Supplies, reference and logic levels
* ----------------------------------------------------------------------------

vsupply  vsupply  0         {vdd}
rsupply  vsupply  vin       0.2
vref_src vref_src 0         dc 1.2 ac 0
rref     vref_src vref      300
venable  en_src   0         {vdd}
renable  en_src   assist_en 2k
vclock   clk_src  0         {vdd}
rclock   clk_src  clk       1k

* ----------------------------------------------------------------------------
* Bias, device under test and comparator load
* ----------------------------------------------------------------------------

* tail_rep and tail_clamp feed other blocks, held at their working level
xbias    vin 0 tail_bias tail_rep casc_bias tail_clamp bias
vrep     tail_rep   0 0.5
vclamp   tail_clamp 0 0.5
vtail    tail_bias  tail 0
vcasc    casc_bias  casc 0

xldo     vref fb vout vsense vtap tail casc assist_en vin 0 gate aux_ldo
xcomp    clk vsense vtap more vin 0 comparator
cw_sense vsense 0 20f
cw_tap   vtap   0 20f

* The loop is closed at DC only. fb takes its AC drive through 1 F, and
* VOUT is held at AC by 1 F, so the gate sees the OTA alone.
lbreak   vout   fb      1g
cbreak   fb     inject  1
vinject  inject 0       dc 0 ac 0
vhold    vout   hold    dc 0
chold    hold   0       1
igate    0      gate    dc 0 ac 0
vload    vout   load    dc 0
iload    load   0       0.6m

.control
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Working point and pass device against its current
* ----------------------------------------------------------------------------

op
let vsg_v      = v(vin) - v(gate)
let vout_v     = v(vout)
let vref_v     = v(vref)
let vsense_v   = v(vsense)
let vtap_v     = v(vtap)
let tail_a     = i(vtail)
let casc_a     = i(vcasc)
wrdata point.dat vsg_v vout_v vref_v vsense_v vtap_v tail_a casc_a

dc iload 0.1m 3.6m 0.05m
let vsg  = v(vin) - v(gate)
let pass = i(vload) - i(vcasc)
wrdata pass.dat vsg pass vsense vout
destroy all

* ----------------------------------------------------------------------------
* Gate impedance, pass transconductance and sense filter
* ----------------------------------------------------------------------------

alter igate acmag = 1
ac dec 20 10 100meg
let z_re     = real(v(gate))
let z_im     = imag(v(gate))
let gm_re    = real(-i(vhold) / v(gate))
let gm_im    = imag(-i(vhold) / v(gate))
let sense_re = real(v(vsense) / i(vhold))
let sense_im = imag(v(vsense) / i(vhold))
wrdata gate.dat z_re z_im gm_re gm_im sense_re sense_im
destroy all

* ----------------------------------------------------------------------------
* OTA transfer from fb to the gate
* ----------------------------------------------------------------------------

alter igate acmag = 0
alter vinject acmag = 1
ac dec 20 10 100meg
let a_re = real(v(gate) / v(fb))
let a_im = imag(v(gate) / v(fb))
wrdata ota.dat a_re a_im
destroy all

* ----------------------------------------------------------------------------
* Reference tap
* ----------------------------------------------------------------------------

alter vinject acmag = 0
alter vref_src acmag = 1
ac dec 20 10 100meg
let tap_re = real(v(vtap) / v(vref))
let tap_im = imag(v(vtap) / v(vref))
wrdata tap.dat tap_re tap_im
.endc
.end
