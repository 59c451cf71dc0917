* bias_dc : bias output currents and supply current against VIN
* ------------------------------------------------------------------
* bias_dc.sp : output and core currents at 1.62, 1.8 and 1.98 V
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/bias.spice
.options num_threads=1
.param vdd=1.8

* ---------------- supply ------------------------------------------
Vvin    vin 0 {vdd}

* ---------------- loads ---------------------------------------------
* OTA tail sources near 0.5 V, cascode diode drain near 0.6 V
Vaux    aux_d   0 0.5
Vrep    rep_d   0 0.5
Vcasc   casc_d  0 0.6
Raux    aux_d   tail_aux  1k
Rrep    rep_d   tail_rep  1k
Rcasc   casc_d  casc      1k

Xdut    vin 0 tail_aux tail_rep casc tail_clamp bias
Vclamp  tail_clamp 0 0.5

.nodeset v(xdut.nb)=0.5 v(xdut.su)=0

.control
foreach supply 1.62 1.8 1.98
  alter Vvin dc = $supply
  op
  let tail_aux_ua = -1e6 * i(Vaux)
  let tail_rep_ua = -1e6 * i(Vrep)
  let casc_ua = -1e6 * i(Vcasc)
  let core_ua = -1e6 * i(Vvin)
  let startup_na = 1e9 * @m.xdut.xmsu1.msky130_fd_pr__pfet_01v8[id]
  let inject_na = 1e9 * @m.xdut.xmsi.msky130_fd_pr__nfet_01v8[id]
  echo "vin = $supply"
  print tail_aux_ua tail_rep_ua casc_ua core_ua startup_na inject_na
end

* upward supply sweep from zero
* A start-up that leaves a zero-current state shows up here as a
* tail_aux current far below the operating points above.
destroy all
alter Vvin dc = 0
dc Vvin 0 1.98 0.01
let tail_sweep = -1e6 * i(Vaux)
meas dc sweep_aux_1v62 find tail_sweep at=1.62
meas dc sweep_aux_1v8 find tail_sweep at=1.8
meas dc sweep_aux_1v98 find tail_sweep at=1.98
let sweep_ratio = tail_sweep / sweep_aux_1v62
meas dc vin_90pct when sweep_ratio = 0.9 rise=1
.endc
.end
