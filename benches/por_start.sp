GYRE power-on reset from slow and fast supply ramps
* ============================================================================
* por_start.sp            power-on reset threshold and release
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/power_on_reset.spice

.param vdd=1.8
.options num_threads=1

* Each output carries the controller input and 100 um of wire, 10 fF.

* slow ramp: 1 ms up, held, then 1 ms down, for the thresholds
vslow slow_src 0 pwl(0 0 1m {vdd} 1.2m {vdd} 2.2m 0)
rslow slow_src vin_slow 10
xslow vin_slow 0 por_slow power_on_reset
cslow por_slow 0 10f

* fast ramp: 2 us up, for the delay after the rail is there
vfast fast_src 0 pwl(0 0 2u {vdd})
rfast fast_src vin_fast 10
xfast vin_fast 0 por_fast power_on_reset
cfast por_fast 0 10f
bhalf half_fast 0 v=0.5*v(vin_fast)

.control
save v(vin_slow) v(por_slow) v(vin_fast) v(por_fast) v(half_fast) i(vslow)
tran 20n 2.2m 0 1u
meas tran release_t when v(por_slow)=0.5 rise=1
meas tran release_v find v(vin_slow) at=release_t
meas tran rearm_t   when v(por_slow)=0.3 fall=1 from=1.2m
meas tran rearm_v   find v(vin_slow) at=rearm_t
meas tran iq        avg i(vslow) from=1.1m to=1.2m
meas tran ready_t   when v(por_fast)=v(half_fast) rise=1
let ready_us = ready_t * 1e6
let iq_ua = -iq * 1e6
print release_v rearm_v ready_us iq_ua
.endc
.end
