* bias_start : bias start-up from a supply ramp and from zero state
* ------------------------------------------------------------------
* bias_start.sp : time to the working tail_aux current
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/bias.spice
.options num_threads=1
.param vdd=1.8

* ---------------- supply --------------------------------------------
* up selects a supply that is already up, dead starts pg at the supply
.param up=0 dead=0 tramp=1m
.param v0={vdd*up} pg0={vdd*dead}
Vvin    vin_src 0  PWL(0 {v0} {tramp} {vdd})
Rvin    vin_src vin 10

* ---------------- loads ---------------------------------------------
Vaux    aux_d   0 0.5
Vrep    rep_d   0 0.5
Vcasc   casc_d  0 0.6
Raux    aux_d   tail_aux  1k
Rrep    rep_d   tail_rep  1k
Rcasc   casc_d  casc      1k

Xdut    vin 0 tail_aux tail_rep casc tail_clamp bias
Vclamp  tail_clamp 0 0.5

* ---------------- working and zero states --------------------------
* The rail starts up under uic too: a step on vin through Rvin would
* kick nb up through the p-channel junctions and start the core alone.
.nodeset v(xdut.nb)=0.5 v(xdut.su)=0
.ic v(vin)={v0}
.ic v(xdut.pg)={pg0} v(xdut.nb)=0 v(xdut.rs)=0 v(xdut.r1)=0 v(xdut.r2)=0
+   v(xdut.r3)=0 v(xdut.su)=0 v(xdut.su1)=0 v(xdut.su2)=0 v(xdut.su3)=0
+   v(xdut.su4)=0 v(xdut.su5)=0 v(xdut.su6)=0 v(xdut.su7)=0

.save i(Vaux) v(vin) @m.xdut.xmsu1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmsi.msky130_fd_pr__nfet_01v8[id]

.control

* working point, supply up
alterparam up = 1
alterparam tramp = 1u
reset
op
let working_ua = -1e6 * i(Vaux)
set i_work = "$&working_ua"
print working_ua

* 1 ms supply ramp from zero
alterparam up = 0
alterparam tramp = 1m
reset
tran 20n 1.1m 0 50n
let err = abs(-1e6 * i(Vaux) / $i_work - 1)
meas tran t_ramp when err = 0.1 cross=LAST
meas tran err_ramp_end find err at=1.1m
let pullup = @m.xdut.xmsu1.msky130_fd_pr__pfet_01v8[id]
let inject = @m.xdut.xmsi.msky130_fd_pr__nfet_01v8[id]
meas tran startup_ramp_na avg pullup from=1.0m to=1.1m
meas tran inject_ramp_na avg inject from=1.0m to=1.1m
if err_ramp_end < 0.1
  let ramp_ready_us = 1e6 * t_ramp
  meas tran vin_at_ready find v(vin) at=t_ramp
  print ramp_ready_us vin_at_ready
end
let startup_ramp_na = 1e9 * startup_ramp_na
let inject_ramp_na = 1e9 * inject_ramp_na
print startup_ramp_na inject_ramp_na

* every internal node at zero, supply up
alterparam up = 1
alterparam tramp = 1n
reset
tran 2n 50u 0 5n uic
let err = abs(-1e6 * i(Vaux) / $i_work - 1)
meas tran t_zero when err = 0.1 cross=LAST
meas tran err_zero_end find err at=50u
let pullup = @m.xdut.xmsu1.msky130_fd_pr__pfet_01v8[id]
let inject = @m.xdut.xmsi.msky130_fd_pr__nfet_01v8[id]
meas tran startup_zero_na avg pullup from=40u to=50u
meas tran inject_zero_na avg inject from=40u to=50u
if err_zero_end < 0.1
  let zero_ready_us = 1e6 * t_zero
  print zero_ready_us
end
let startup_zero_na = 1e9 * startup_zero_na
let inject_zero_na = 1e9 * inject_zero_na
print startup_zero_na inject_zero_na

* dead state, pg at the supply and nb at zero, supply up
alterparam dead = 1
reset
tran 2n 50u 0 5n uic
let err = abs(-1e6 * i(Vaux) / $i_work - 1)
meas tran t_dead when err = 0.1 cross=LAST
meas tran err_dead_end find err at=50u
let pullup = @m.xdut.xmsu1.msky130_fd_pr__pfet_01v8[id]
let inject = @m.xdut.xmsi.msky130_fd_pr__nfet_01v8[id]
meas tran startup_dead_na avg pullup from=40u to=50u
meas tran inject_dead_na avg inject from=40u to=50u
if err_dead_end < 0.1
  let dead_ready_us = 1e6 * t_dead
  print dead_ready_us
end
let startup_dead_na = 1e9 * startup_dead_na
let inject_dead_na = 1e9 * inject_dead_na
print startup_dead_na inject_dead_na
.endc
.end
