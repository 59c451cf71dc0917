GYRE bias start-up from a supply ramp and from dead states
* ============================================================================
* bias_start.sp           bias ready time against its working state
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bias.spice

.param vdd=1.8
.options num_threads=1

* supply: up selects a rail already up, dead starts pg at the rail
.param up=0 dead=0 tramp=1m
.param v0={vdd*up} pg0={vdd*dead}
vsupply vin_src 0 pwl(0 {v0} {tramp} {vdd})
rsupply vin_src vin 10

* tail and cascode loads at their working drain voltages
vaux  aux_d  0 0.5
vrep  rep_d  0 0.5
vcasc casc_d 0 0.6
vclamp clamp_d 0 0.5
raux  aux_d  tail_aux 1k
rrep  rep_d  tail_rep 1k
rcasc casc_d casc     1k
rclamp clamp_d tail_clamp 1k

xbias vin 0 tail_aux tail_rep casc tail_clamp bias

* working state for the operating point, dead states for the transients
.nodeset v(xbias.nb)=0.5 v(xbias.su)=0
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
