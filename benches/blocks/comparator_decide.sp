GYRE comparator decisions through the auxiliary LDO sense and tap networks
* ============================================================================
* comparator_decide.sp    decisions, kickback and supply current at 1 MHz
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/comparator.spice
.options num_threads=1
.param vdd=1.8

* Input levels, set from an operating point in the control section
.param rsense=50k vtap0=0.3
.param ineg10={(vtap0-10m)/rsense} ipos1={(vtap0+1m)/rsense}
.param ineg1={(vtap0-1m)/rsense}   ipos10={(vtap0+10m)/rsense}

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

vsupply vin_src 0   {vdd}
vmeter  vin_src vin 0
vclock  clk_src 0   pulse({vdd} 0 0.5u 2n 2n 0.498u 1u)
rclock  clk_src clk 2k

* ----------------------------------------------------------------------------
* Reference tap, as in aux_ldo
* ----------------------------------------------------------------------------

* 1.2 V from 300 ohm, eight 50 kOhm units, tap two units up
vref_src vref_src 0 1.2
rref     vref_src vref 300
xr11 divider_1 vref      0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xr12 divider_2 divider_1 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xr13 divider_3 divider_2 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xr14 divider_4 divider_3 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xr15 divider_5 divider_4 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xr16 vtap      divider_5 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xr17 divider_6 vtap      0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xr18 0         divider_6 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xc2  vtap 0 sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 mf=1

* ----------------------------------------------------------------------------
* Sense network, as in aux_ldo
* ----------------------------------------------------------------------------

* The cascoded 1:100 copy is a current source of several MOhm, so the bench
* drives the sense resistor with a current. Each decision cycle gets its
* level 20 ns after the rising edge, over six time constants before the
* falling edge.
*                     cycle 0  cycle 1  cycle 2  cycle 3  cycle 4
*                     -10 mV   +1 mV    -1 mV    +10 mV   -10 mV
isense 0 sense_top pwl(0 {ineg10} 1.02u {ineg10} 1.021u {ipos1} 2.02u {ipos1}
+ 2.021u {ineg1} 3.02u {ineg1} 3.021u {ipos10} 4.02u {ipos10} 4.021u {ineg10})
xr10 0      sense_top 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xr19 vsense sense_top 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xr20 vsense sense_top 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xc1  vsense 0 sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 mf=1

* ----------------------------------------------------------------------------
* Unloaded copies of both networks
* ----------------------------------------------------------------------------

* Each input's kick is its difference from a copy with no comparator.
rref_copy vref_src vref_copy 300
xq11 copy_1 vref_copy 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xq12 copy_2 copy_1    0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xq13 copy_3 copy_2    0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xq14 copy_4 copy_3    0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xq15 copy_5 copy_4    0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xq16 vtap_copy copy_5 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xq17 copy_6 vtap_copy 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xq18 0      copy_6    0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xd2  vtap_copy 0 sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 mf=1
isense_copy 0 sense_copy pwl(0 {ineg10} 1.02u {ineg10} 1.021u {ipos1} 2.02u {ipos1}
+ 2.021u {ineg1} 3.02u {ineg1} 3.021u {ipos10} 4.02u {ipos10} 4.021u {ineg10})
xq10 0           sense_copy 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xq19 vsense_copy sense_copy 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xq20 vsense_copy sense_copy 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1
xd1  vsense_copy 0 sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 mf=1

* spare unit for the resistance at the corner
iprobe 0 probe 6u
xprobe 0 probe 0 sky130_fd_pr__res_high_po_0p69 l=105 mult=1

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------

xdut  clk vsense vtap more vin 0 comparator
cmore more 0 5f

.control

* ----------------------------------------------------------------------------
* Input levels
* ----------------------------------------------------------------------------

* The unit resistance and the tap level move with the corner, so the sense
* currents are set from an operating point of a spare unit at 6 uA.
op
let unit = v(probe) / 6u
let tap = v(vtap)
alterparam rsense = $&unit
alterparam vtap0 = $&tap
reset
print unit tap

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------

save v(clk) v(more) v(vsense) v(vtap) v(vsense_copy) v(vtap_copy) i(vmeter)
tran 0.2n 5.2u 0 0.2n

* level in cycles 1 to 4, checked against the copy
let level = v(vsense_copy) - v(vtap_copy)
meas tran level_1 find level at=1.45u
meas tran level_2 find level at=2.45u
meas tran level_3 find level at=3.45u
meas tran level_4 find level at=4.45u
let level_1_mv = 1e3 * level_1
let level_2_mv = 1e3 * level_2
let level_3_mv = 1e3 * level_3
let level_4_mv = 1e3 * level_4

* decision after each falling edge, held across the next rising edge
meas tran more_1 find v(more) at=1.95u
meas tran more_2 find v(more) at=2.95u
meas tran more_3 find v(more) at=3.95u
meas tran more_4 find v(more) at=4.95u
meas tran hold_1 find v(more) at=2.10u
meas tran hold_2 find v(more) at=3.10u
meas tran hold_3 find v(more) at=4.10u
meas tran hold_4 find v(more) at=5.10u

* falling clk at half swing to more at half swing
meas tran t_decide_1 trig v(clk) val=0.9 fall=2 targ v(more) val=0.9 rise=1 td=1.4u
meas tran t_decide_2 trig v(clk) val=0.9 fall=3 targ v(more) val=0.9 fall=1 td=2.4u
meas tran t_decide_3 trig v(clk) val=0.9 fall=4 targ v(more) val=0.9 rise=1 td=3.4u
meas tran t_decide_4 trig v(clk) val=0.9 fall=5 targ v(more) val=0.9 fall=1 td=4.4u

* ----------------------------------------------------------------------------
* Kickback
* ----------------------------------------------------------------------------

let kick_sense = v(vsense) - v(vsense_copy)
let kick_tap = v(vtap) - v(vtap_copy)
let kick_diff = kick_sense - kick_tap
meas tran kick_sense_max max kick_sense from=1.45u to=5.2u
meas tran kick_sense_min min kick_sense from=1.45u to=5.2u
meas tran kick_tap_max   max kick_tap   from=1.45u to=5.2u
meas tran kick_tap_min   min kick_tap   from=1.45u to=5.2u
meas tran kick_diff_max  max kick_diff  from=1.45u to=5.2u
meas tran kick_diff_min  min kick_diff  from=1.45u to=5.2u

* Before `more` moves, both inputs carry the same kick. The differential
* peak comes from the regenerating latch, after the decision.
meas tran kick_edge_1 find kick_diff at=1.5015u
meas tran kick_edge_2 find kick_diff at=2.5015u
meas tran kick_edge_3 find kick_diff at=3.5015u
meas tran kick_edge_4 find kick_diff at=4.5015u

* residue at the next decision, 1 us after the kick
meas tran residue_sense find kick_sense at=2.49u
meas tran residue_tap   find kick_tap   at=2.49u

meas tran i_avg avg i(vmeter) from=1u to=5u

let decide_1_ns = t_decide_1 * 1e9
let decide_2_ns = t_decide_2 * 1e9
let decide_3_ns = t_decide_3 * 1e9
let decide_4_ns = t_decide_4 * 1e9
let kick_sense_mv = 1e3 * max(abs(kick_sense_max), abs(kick_sense_min))
let kick_tap_mv = 1e3 * max(abs(kick_tap_max), abs(kick_tap_min))
let kick_ratio = kick_sense_mv / kick_tap_mv
let kick_diff_mv = 1e3 * max(abs(kick_diff_max), abs(kick_diff_min))
let kick_edge_mv = 1e3 * max(max(abs(kick_edge_1), abs(kick_edge_2)), max(abs(kick_edge_3), abs(kick_edge_4)))
let residue_uv = 1e6 * max(abs(residue_sense), abs(residue_tap))
let supply_ua = 1e6 * i_avg
print level_1_mv level_2_mv level_3_mv level_4_mv
print decide_1_ns decide_2_ns decide_3_ns decide_4_ns
print kick_sense_mv kick_tap_mv kick_ratio kick_diff_mv kick_edge_mv residue_uv supply_ua
.endc
.end
