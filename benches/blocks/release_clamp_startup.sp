* release_clamp_startup : hold during the 40 us reference ramp
* ------------------------------------------------------------------
* release_clamp_startup.sp : VOUT tracking VREF, with and without a 0.6 V floor
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/release_clamp.spice
.options num_threads=1
.param vdd=1.8
.csparam vdd={vdd}

* ---------------- supply ------------------------------------------
Vvin    vin   0   {vdd}

* ---------------- tail bias ---------------------------------------
* An ideal sink would pull tail far below ground while VREF is too low
* for the pair to conduct, so the 2 uA reaches each tail through an
* NMOS mirror with the compliance of the bias block's output.
Ibias   vin   bias_d  2u
XMd     bias_d bias_d 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa     tail_a bias_d 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb     tail_b bias_d 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- reference and output ----------------------------
Vref    vref_src  0  PWL(0 0 5u 0 45u 1.2 80u 1.2)
Rref    vref_src  vref  300
* case a follows VREF 10 mV below it, case b holds at 0.6 V until VREF passes it
Bout_a  vout_a_src  0  V = max(v(vref_src) - 0.01, 0)
Bout_b  vout_b_src  0  V = max(v(vref_src) - 0.01, 0.6)
Rout_a  vout_a_src  vout_a  1
Rout_b  vout_b_src  vout_b  1

* ---------------- devices and loads -------------------------------
Xa      vout_a vref tail_a assist allow_a vin 0 release_clamp
Xb      vout_b vref tail_b assist allow_b vin 0 release_clamp
Vassist assist 0 {vdd}
Ca      allow_a 0 600f
Cb      allow_b 0 600f

.tran 10n 80u 0 20n

.control
run
let half = 0.5 * vdd
meas tran hold_a_max max v(xa.hold) from=0 to=80u
meas tran hold_a_end find v(xa.hold) at=80u
meas tran hold_b_end find v(xb.hold) at=80u
meas tran hold_b_late max v(xb.hold) from=40u to=80u
meas tran t_b_release when v(xb.hold) = $&half fall=last
meas tran vref_b_release find v(vref) at=t_b_release
meas tran vout_b_release find v(vout_b) at=t_b_release
let b_release_us = 1e6 * t_b_release
print hold_a_max hold_a_end hold_b_late hold_b_end b_release_us vref_b_release vout_b_release
.endc
.end
