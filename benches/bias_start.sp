GYRE bias start-up from a supply ramp and from dead states
* ============================================================================
* bias_start.sp           bias ready time into its real loads
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bias.spice

.param vdd=1.8
.options num_threads=1

* supply: up selects a rail already up, dead starts pg at the rail
.param up=0 dead=0 tramp=1m
.param v0={vdd*up} pg0={vdd*dead}
vsupply vin_src 0 pwl(0 {v0} {tramp} {vdd})
rsupply vin_src vin 10

* reference and output, rising with the rail
.param vset=1.2
vref_src  vref_src 0 pwl(0 {vset*up} {tramp} {vset})
rref      vref_src vref 1k
vout_src  vout_src 0 pwl(0 {vset*up} {tramp} {vset})
rout      vout_src vout 10

xbias vin 0 tail_aux tail_rep casc tail_clamp bias

* ----------------------------------------------------------------------------
* Loads: the input pairs and the cascode diode that the outputs feed
* ----------------------------------------------------------------------------

* Each pair is the cell's own input devices, gates at their working
* voltage and drains on the rail, as the mirror loads hold them.
* aux_ldo OTA
vaux  tail_aux aux_tail 0
xaux1 vin vout aux_tail 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xaux2 vin vref aux_tail 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* array_bias OTA, feedback input on vrep at vref
xrep1 vin vref tail_rep 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrep2 vin vref tail_rep 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* release clamp comparator, tap input near vref in regulation
xclamp1 vin vref tail_clamp 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xclamp2 vin vref tail_clamp 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* aux_ldo cascode diode hung from vout
xcasc casc casc vout vin sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* ----------------------------------------------------------------------------
* States and runs
* ----------------------------------------------------------------------------

* working state for the operating point, dead states for the transients
* The rail, reference and output start where their sources do. Left at
* zero under uic, vin would step through rsupply and kick nb up through
* the p-channel junctions, which starts the core with no start-up at all.
.nodeset v(xbias.nb)=0.5 v(xbias.su)=0
.ic v(vin)={v0} v(vref)={vset*up} v(vout)={vset*up}
.ic v(xbias.pg)={pg0} v(xbias.nb)=0 v(xbias.rs)=0 v(xbias.r1)=0 v(xbias.r2)=0
+   v(xbias.r3)=0 v(xbias.su)=0 v(xbias.su1)=0 v(xbias.su2)=0 v(xbias.su3)=0
+   v(xbias.su4)=0 v(xbias.su5)=0 v(xbias.su6)=0 v(xbias.su7)=0

.control
save v(vin) i(vaux)
set wr_singlescale
set wr_vecnames

* working current, rail up
alterparam up = 1
alterparam tramp = 1u
reset
op
let working_ua = -1e6 * i(vaux)
set working = "$&working_ua"
print working_ua

* 1 ms rail ramp from zero
alterparam up = 0
alterparam tramp = 1m
reset
tran 1u 1.1m 0 50n
let ratio = -1e6 * i(vaux) / $working
wrdata ramp.dat v(vin) ratio

* every node at zero, rail up
alterparam up = 1
alterparam tramp = 1n
reset
tran 100n 50u 0 5n uic
let ratio = -1e6 * i(vaux) / $working
wrdata zero.dat v(vin) ratio

* pg at the rail and the rest at zero, rail up
alterparam dead = 1
reset
tran 100n 50u 0 5n uic
let ratio = -1e6 * i(vaux) / $working
wrdata dead.dat v(vin) ratio
.endc
.end
