* release_clamp_dc : trip and release levels, supply and vref current
* ------------------------------------------------------------------
* release_clamp_dc.sp : slow VOUT triangle around VREF + 5%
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
* 1.2 V for 20 us, then 1 mV/us up to 1.34 V and back down
Vvout   vout_src  0     PWL(0 1.2 20u 1.2 160u 1.34 300u 1.2)
Rvout   vout_src  vout  1

* ---------------- device and load ---------------------------------
Xdut    vout vref tail assist allow vin 0 release_clamp
Vassist assist 0 {vdd}
Callow  allow 0   600f

.tran 0.1u 300u 0 0.2u

.control
run

* trip and release at hold = VIN / 2
let half = 0.5 * vdd
let excess = v(vout) - v(vref)
meas tran t_trip    when v(xdut.hold) = $&half rise=1
meas tran t_release when v(xdut.hold) = $&half fall=1
meas tran trip_v    find excess at=t_trip
meas tran release_v find excess at=t_release
let trip_mv = 1e3 * trip_v
let release_mv = 1e3 * release_v
let hysteresis_mv = trip_mv - release_mv

* static currents with VOUT at 1.2 V and hold low
meas tran i_vin  avg i(Vvin)  from=10u to=20u
meas tran i_vout avg i(Vvout) from=10u to=20u
meas tran i_vref avg i(Vref)  from=10u to=20u
meas tran hold_idle max v(xdut.hold) from=10u to=20u
let vin_ua = -1e6 * i_vin
let vout_ua = -1e6 * i_vout
let vref_na = -1e9 * i_vref
let total_ua = vin_ua + vout_ua

print trip_mv release_mv hysteresis_mv
print vin_ua vout_ua total_ua vref_na
.endc
.end
