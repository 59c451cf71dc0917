* undershoot_clamp_dc : trip and release levels, delay, supply and vref current
* ------------------------------------------------------------------
* undershoot_clamp_dc.sp : slow VOUT triangle around VREF - 2.5%, then a fall
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/undershoot_clamp.spice
.options num_threads=1
.param vdd=1.8
.csparam vdd={vdd}

* ---------------- supply ------------------------------------------
Vvin    vin   0   {vdd}

* ---------------- reference and output ----------------------------
Vref    vref_src  0     1.2
Rref    vref_src  vref  300
* 1.2 V for 20 us, 0.5 mV/us down to 1.14 V and back up, then the fall of a
* wake from sleep (0.34 mV/ns) from 1.2 V at 400 us
Vvout   vout_src  0     PWL(0 1.2 20u 1.2 140u 1.14 260u 1.2 400u 1.2 400.3u 1.098)
Rvout   vout_src  vout  1

* ---------------- device and load ---------------------------------
Xdut    vout vref assist code lift vin 0 undershoot_clamp
* code 0, the only code at which the clamp acts
Vcode   code 0 0
Vassist assist 0 {vdd}
* eight unit drivers (MPL and MNL gates) and their route
Clift   lift 0   120f

.tran 0.1u 402u 0 1n

.control
run

* trip and release at lift = VIN / 2
let half = 0.5 * vdd
let error = v(vout) - v(vref)
meas tran t_trip    when v(lift) = $&half rise=1
meas tran t_release when v(lift) = $&half fall=1
meas tran trip_v    find error at=t_trip
meas tran release_v find error at=t_release
let trip_mv = 1e3 * trip_v
let release_mv = 1e3 * release_v
let hysteresis_mv = release_mv - trip_mv

* delay from the trip level to lift on a wake's fall
let level = 1.2 + trip_v
meas tran t_cross when v(vout) = $&level fall=2
meas tran t_lift  when v(lift) = $&half rise=2
let delay_ns = 1e9 * (t_lift - t_cross)

* static currents with VOUT at 1.2 V and lift low
meas tran i_vin  avg i(Vvin)  from=10u to=20u
meas tran i_vout avg i(Vvout) from=10u to=20u
meas tran i_vref avg i(Vref)  from=10u to=20u
let vin_ua = -1e6 * i_vin
let vout_ua = -1e6 * i_vout
let vref_ua = -1e6 * i_vref
let total_ua = vin_ua + vout_ua

print trip_mv release_mv hysteresis_mv delay_ns
print vin_ua vout_ua total_ua vref_ua
.endc
.end
