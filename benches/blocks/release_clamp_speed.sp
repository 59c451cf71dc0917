* release_clamp_speed : hold delay for VOUT ramps of 1 V/us
* ------------------------------------------------------------------
* release_clamp_speed.sp : trip and release delay into 250 fF
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/release_clamp.spice
.options num_threads=1
.param vdd=1.8
.csparam vdd={vdd}

* ---------------- supply and bias ---------------------------------
Vvin    vin   0   {vdd}
Itail   tail  0   2u

* ---------------- reference and output ----------------------------
Vref    vref_src  0     1.2
Rref    vref_src  vref  300
* 1.2 V, up at 1 V/us to 1.35 V, flat, down at 1 V/us to 1.2 V
Vvout   vout_src  0     PWL(0 1.2 2u 1.2 2.15u 1.35 3u 1.35 3.15u 1.2 4u 1.2)
Rvout   vout_src  vout  1

* ---------------- device and load ---------------------------------
* 64 driver gates and their route
Xdut    vout vref tail assist allow vin 0 release_clamp
Vassist assist 0 {vdd}
Callow  allow 0   600f

.control

* static trip and release levels from DC sweeps up and down
let half = 0.5 * vdd
set half = "$&half"
dc Vvout 1.2 1.35 0.0002
meas dc trip_dc when v(xdut.hold) = $half rise=1
set trip_dc = "$&trip_dc"
dc Vvout 1.35 1.2 -0.0002
meas dc release_dc when v(xdut.hold) = $half fall=1
set release_dc = "$&release_dc"

* ramps at 1 V/us
tran 0.02n 4u 0 0.05n
meas tran t_cross_up   when v(vout) = $trip_dc rise=1
meas tran t_hold_up    when v(xdut.hold) = $half rise=1
meas tran t_cross_down when v(vout) = $release_dc fall=1
meas tran t_hold_down  when v(xdut.hold) = $half fall=1

let trip_mv = 1e3 * ($trip_dc - 1.2)
let release_mv = 1e3 * ($release_dc - 1.2)
let delay_rise_ns = 1e9 * (t_hold_up - t_cross_up)
let delay_fall_ns = 1e9 * (t_hold_down - t_cross_down)
print trip_mv release_mv delay_rise_ns delay_fall_ns
.endc
.end
