GYRE auxiliary LDO load stack against pass device
* ============================================================================
* aux_ldo_vsg.sp          pfet_01v8 VSG against length, stack against pass
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options num_threads=1
.param vdd=1.8
.param junction=0.29

vsupply vin 0 {vdd}

* ----------------------------------------------------------------------------
* Diodes of equal W/L (26.7) at 1 uA
* ----------------------------------------------------------------------------

xl015 d015 d015 vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=4    nf=1
+ ad={4*junction} as={4*junction} pd={2*(4+junction)} ps={2*(4+junction)}
xl025 d025 d025 vin vin sky130_fd_pr__pfet_01v8 l=0.25 w=6.67 nf=1
+ ad={6.67*junction} as={6.67*junction} pd={2*(6.67+junction)} ps={2*(6.67+junction)}
xl050 d050 d050 vin vin sky130_fd_pr__pfet_01v8 l=0.5  w=13.35 nf=1
+ ad={13.35*junction} as={13.35*junction} pd={2*(13.35+junction)} ps={2*(13.35+junction)}
xl100 d100 d100 vin vin sky130_fd_pr__pfet_01v8 l=1    w=26.7 nf=1
+ ad={26.7*junction} as={26.7*junction} pd={2*(26.7+junction)} ps={2*(26.7+junction)}
xl200 d200 d200 vin vin sky130_fd_pr__pfet_01v8 l=2    w=53.4 nf=1
+ ad={53.4*junction} as={53.4*junction} pd={2*(53.4+junction)} ps={2*(53.4+junction)}
i015 d015 0 1u
i025 d025 0 1u
i050 d050 0 1u
i100 d100 0 1u
i200 d200 0 1u

* ----------------------------------------------------------------------------
* OTA load stack at the 7 uA branch current, as in aux_ldo
* ----------------------------------------------------------------------------

xs1 stack_1 mirror vin     vin sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=2
+ ad={30*junction} as={60*junction} pd={2*(30+junction)} ps={4*(30+junction)}
xs2 stack_2 mirror stack_1 vin sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=2
+ ad={30*junction} as={60*junction} pd={2*(30+junction)} ps={4*(30+junction)}
xs3 mirror  mirror stack_2 vin sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=2
+ ad={30*junction} as={60*junction} pd={2*(30+junction)} ps={4*(30+junction)}
istack mirror 0 7u

* ----------------------------------------------------------------------------
* Pass device with its drain at 1.2 V
* ----------------------------------------------------------------------------

xpass drain gate vin vin sky130_fd_pr__pfet_01v8 l=0.15 w=1000 nf=100
+ ad={500*junction} as={510*junction} pd={100*(10+junction)} ps={102*(10+junction)}
vgate gate  0 1.1
vout  drain 0 1.2

* spare res_high_po unit for the target current at the corner
iprobe 0 probe 6u
xprobe 0 probe 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1

.control
op
let vsg_l015 = v(vin) - v(d015)
let vsg_l025 = v(vin) - v(d025)
let vsg_l050 = v(vin) - v(d050)
let vsg_l100 = v(vin) - v(d100)
let vsg_l200 = v(vin) - v(d200)
let stack_vsg = v(vin) - v(mirror)
print vsg_l015 vsg_l025 vsg_l050 vsg_l100 vsg_l200 stack_vsg

* target 100 x (VREF / 4) / R_sense
let unit = v(probe) / 6u
let itarget = 100 * 0.3 / unit
let itarget_ma = 1e3 * itarget
set itarget = "$&itarget"
print itarget_ma
dc vgate 0.4 1.6 1m
let pass_current = i(vout)
meas dc gate_at_target when pass_current=$itarget cross=1
let pass_vsg = v(vin)[0] - gate_at_target
let difference_mv = 1e3 * (op1.stack_vsg - pass_vsg)
print pass_vsg difference_mv

* gate capacitance of the pass device at the target, drain at 1.2 V
let gate_v = gate_at_target
alter vgate dc = $&gate_v
op
let gate_pf = 1e12 * @m.xpass.msky130_fd_pr__pfet_01v8[cgg]
print gate_pf
.endc
.end
