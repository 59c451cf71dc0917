* comparator_decide : StrongARM decisions at 1 MHz, +-1 and +-10 mV
* ------------------------------------------------------------------
* comparator_decide.sp : clocked decisions, kickback and supply current
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/comparator.spice
.options num_threads=1
.param vdd=1.8

* ---------------- supply and clock --------------------------------
Vvin    vin_src 0   {vdd}
Vmeter  vin_src vin 0
Vclk    clk_src 0   PULSE({vdd} 0 0.5u 2n 2n 0.498u 1u)
Rclk    clk_src clk 2k

* ---------------- inputs ------------------------------------------
* Each decision cycle gets its differential 20 ns after the rising
* edge, about 6 time constants before it is sampled.
*                 cycle 0   cycle 1    cycle 2     cycle 3    cycle 4
*                 -10 mV    +1 mV      -1 mV       +10 mV     -10 mV
Vinp inp_src 0 PWL(0 0.295   1.02u 0.295 1.021u 0.3005 2.02u 0.3005 2.021u 0.2995
+                  3.02u 0.2995 3.021u 0.305 4.02u 0.305 4.021u 0.295)
Vinn inn_src 0 PWL(0 0.305   1.02u 0.305 1.021u 0.2995 2.02u 0.2995 2.021u 0.3005
+                  3.02u 0.3005 3.021u 0.295 4.02u 0.295 4.021u 0.305)
Rinp    inp_src inp 50k
Rinn    inn_src inn 50k
Cinp    inp     0   1.5p
Cinn    inn     0   1.5p

* ---------------- device and load ---------------------------------
Xdut    clk inp inn more vin 0 comparator
Cload   more 0 5f

.tran 0.2n 5.2u 0 0.2n

.control
run

* decision after each falling edge, 1 to 4
meas tran more_1 find v(more) at=1.95u
meas tran more_2 find v(more) at=2.95u
meas tran more_3 find v(more) at=3.95u
meas tran more_4 find v(more) at=4.95u

* held across the next rising edge
meas tran hold_1 find v(more) at=2.10u
meas tran hold_2 find v(more) at=3.10u
meas tran hold_3 find v(more) at=4.10u
meas tran hold_4 find v(more) at=5.10u
meas tran more_min_1 min v(more) from=1.6u to=2.45u
meas tran more_max_2 max v(more) from=2.6u to=3.45u
meas tran more_min_3 min v(more) from=3.6u to=4.45u
meas tran more_max_4 max v(more) from=4.6u to=5.2u

* decision time from clk at half swing to more at half swing
meas tran t_decide_1 trig v(clk) val=0.9 fall=2 targ v(more) val=0.9 rise=1 td=1.4u
meas tran t_decide_2 trig v(clk) val=0.9 fall=3 targ v(more) val=0.9 fall=1 td=2.4u
meas tran t_decide_3 trig v(clk) val=0.9 fall=4 targ v(more) val=0.9 rise=1 td=3.4u
meas tran t_decide_4 trig v(clk) val=0.9 fall=5 targ v(more) val=0.9 fall=1 td=4.4u

* kickback, input node against its source
* The mask blanks 15 ns to 450 ns after each rising edge, where the
* input sources step and settle.
let phase = time * 1e6 - floor(time * 1e6)
let mask = (phase gt 0.45) + (phase lt 0.015)
let kick_p = abs(v(inp) - v(inp_src)) * mask
let kick_d = abs(v(inp) - v(inp_src) - v(inn) + v(inn_src)) * mask
meas tran kick_p_max max kick_p from=1.45u to=5.015u
meas tran kick_d_max max kick_d from=1.45u to=5.015u

* supply current over four full cycles
meas tran i_avg avg i(Vmeter) from=1u to=5u

let decide_1_ns = t_decide_1 * 1e9
let decide_2_ns = t_decide_2 * 1e9
let decide_3_ns = t_decide_3 * 1e9
let decide_4_ns = t_decide_4 * 1e9
let kick_cm_mv = 1e3 * kick_p_max
let kick_diff_mv = 1e3 * kick_d_max
let supply_ua = 1e6 * i_avg
print decide_1_ns decide_2_ns decide_3_ns decide_4_ns
print kick_cm_mv kick_diff_mv supply_ua
.endc
.end
