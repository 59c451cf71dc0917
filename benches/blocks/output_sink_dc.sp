* output_sink_dc : trip and stop levels, sink current, idle supply and vref current
* ------------------------------------------------------------------
* output_sink_dc.sp : slow VOUT triangle above VREF, then the fall of a sink
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/output_sink.spice
.options num_threads=1
.param vdd=1.8
.csparam vdd={vdd}

* ---------------- supply ------------------------------------------
Vvin    vin   0   {vdd}

* ---------------- reference and output ----------------------------
Vref    vref_src  0     1.2
Rref    vref_src  vref  300
* 1.2 V for 20 us, 0.5 mV/us up to 1.26 V and back down, then from 1.26 V
* at 400 us the 40 mV/us fall of 10 nF under the sink
Vvout   vout_src  0     PWL(0 1.2 20u 1.2 140u 1.26 260u 1.2 400u 1.2 400.1u 1.26 402u 1.26 403.5u 1.2)
Rvout   vout_src  vout  1

* ---------------- device and load ---------------------------------
Xdut    vout vref assist code vin 0 output_sink
* code 0, the only code at which the sink acts
Vcode   code 0 0
Vassist assist 0 {vdd}

.tran 0.1u 405u 0 2n

.control
save v(vout) v(vref) v(xdut.sink_on) i(Vvin) i(Vvout) i(Vref)
run

* trip and stop at sink_on = VIN / 2
let half = 0.5 * vdd
let error = v(vout) - v(vref)
meas tran t_trip  when v(xdut.sink_on) = $&half rise=1
meas tran t_stop  when v(xdut.sink_on) = $&half fall=1
meas tran trip_v  find error at=t_trip
meas tran stop_v  find error at=t_stop
let trip_mv = 1e3 * trip_v
let stop_mv = 1e3 * stop_v

* stop level on the fall of the output under the sink
meas tran t_stop_fast when v(xdut.sink_on) = $&half fall=1 td=400u
meas tran fast_v      find error at=t_stop_fast
let fast_stop_mv = 1e3 * fast_v

* sink current at VOUT 1.26 V
meas tran i_sink avg i(Vvout) from=401u to=402u
let sink_ma = 1e3 * i_sink

* idle currents with VOUT at 1.2 V
meas tran i_vin  avg i(Vvin)  from=10u to=20u
meas tran i_vout avg i(Vvout) from=10u to=20u
meas tran i_vref avg i(Vref)  from=10u to=20u
let vin_ua = -1e6 * i_vin
let vout_ua = 1e6 * i_vout
let vref_ua = -1e6 * i_vref

print trip_mv stop_mv fast_stop_mv sink_ma
print vin_ua vout_ua vref_ua
.endc
.end
