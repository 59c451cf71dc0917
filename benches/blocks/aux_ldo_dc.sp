* aux_ldo_dc.sp  auxiliary LDO regulation, sense levels and quiescent current
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/aux_ldo.spice
.options num_threads=1
.param vdd=1.8
.param iaux=0.6m

* ------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------
Vvin    vin        0          {vdd}
Vref    vref_src   0          1.2
Rref    vref_src   vref       300

* bias block stand-in, NMOS mirror outputs
Itail   vin        tail_ref   14u
XMtr    tail_ref   tail_ref   0   0  sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
XMt     tail       tail_ref   0   0  sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
Icasc   vin        casc_ref   1u
XMcr    casc_ref   casc_ref   0   0  sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1
XMc     casc       casc_ref   0   0  sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1

* standard-cell drive of assist_en
Ven     en_drv     0          {vdd}
Ren     en_drv     assist_en  2k

* ------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------
Vfb     vout       fb         0
Xldo    vref fb vout vsense vtap tail casc assist_en vin 0 aux_ldo
Iload   vout       0          {iaux}
Cout    vout       esr        10n
Resr    esr        0          20m

* comparator input stand-in
Csense  vsense     0          10f
Ctap    vtap       0          10f

.control

* ------------------------------------------------------------------
* Output error against load, VIN 1.8 V and 1.62 V
* ------------------------------------------------------------------
alter vvin dc = 1.8
alter ven dc = 1.8
dc iload 0.1m 3m 0.05m
let err = 1000*(v(vout) - v(vref))
meas dc error_mv_1v80_0p1ma find err at=0.1m
meas dc error_mv_1v80_0p6ma find err at=0.6m
meas dc error_mv_1v80_0p9ma find err at=0.9m
meas dc error_mv_1v80_3ma   find err at=3m

* sense and tap
meas dc vsense_v_0p1ma find v(vsense) at=0.1m
meas dc vsense_v_0p6ma find v(vsense) at=0.6m
meas dc vsense_v_0p9ma find v(vsense) at=0.9m
meas dc vtap_v         find v(vtap)   at=0.6m
meas dc itarget_a when v(vsense)=v(vtap)
let itarget_ma = 1000*itarget_a
echo itarget_ma = $&itarget_ma

alter vvin dc = 1.62
alter ven dc = 1.62
dc iload 0.1m 3m 0.05m
let err = 1000*(v(vout) - v(vref))
meas dc error_mv_1v62_0p1ma find err at=0.1m
meas dc error_mv_1v62_0p6ma find err at=0.6m
meas dc error_mv_1v62_0p9ma find err at=0.9m
meas dc error_mv_1v62_3ma   find err at=3m

* ------------------------------------------------------------------
* Quiescent branches at 0.6 mA, VIN 1.8 V
* ------------------------------------------------------------------
alter vvin dc = 1.8
alter ven dc = 1.8
alter iload dc = 0.6m
op
let iq_ota_ua   = 1e6*@m.xmt.msky130_fd_pr__nfet_01v8[id]
let iq_sense_ua = 1e6*@m.xldo.xm7.msky130_fd_pr__pfet_01v8[id]
let iq_casc_ua  = 1e6*@m.xmc.msky130_fd_pr__nfet_01v8[id]
let iq_tap_ua   = -1e6*i(vref)
echo iq_ota_ua = $&iq_ota_ua
echo iq_sense_ua = $&iq_sense_ua
echo iq_casc_ua = $&iq_casc_ua
echo iq_tap_ua = $&iq_tap_ua
echo pass_gate_v = $&v(xldo.pass_gate)
echo mirror_v = $&v(xldo.mirror)
echo tail_v = $&v(tail)
echo sense_drain_v = $&v(xldo.sense_drain)
.endc
.end
