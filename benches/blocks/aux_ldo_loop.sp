* aux_ldo_loop.sp  auxiliary LDO loop gain by double injection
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

Ven     en_drv     0          {vdd}
Ren     en_drv     assist_en  2k

* ------------------------------------------------------------------
* Loop break between vout and fb
* ------------------------------------------------------------------
Vinj    inj        ret        dc 0 ac 1
Vix     inj        fb         0
Viy     ret        vout       0
Iinj    0          inj        dc 0 ac 0

Xldo    vref fb vout vsense vtap tail casc assist_en vin 0 aux_ldo
Iload   vout       0          {iaux}
Cout    vout       esr        10n
Resr    esr        0          20m

* comparator input stand-in
Csense  vsense     0          10f
Ctap    vtap       0          10f

.control
foreach load 0.1m 0.6m 0.9m
  alter iload dc = $load

  * voltage injection
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(vout)/v(fb)

  * current injection
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 1g
  let ti = -i(viy)/i(vix)

  let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac ugf when tdb=0 fall=1
  meas ac phase_ugf find tph at=ugf
  meas ac dc_gain_db find tdb at=1k
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo iaux $load
  echo ugf_mhz = $&ugf_mhz
  echo phase_margin_deg = $&pm
  echo loop_gain_db = $&dc_gain_db
  destroy all
end
.endc
.end
