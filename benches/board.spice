* ============================================================================
* board.spice             sources and board parts around gyre
* ============================================================================

* Shared by the whole-circuit benches. It reads the parameters vdd (rail),
* vstep (a rail step at tline, back 10 us later), test (1 for test mode) and
* tclock (clock period). The instance parameter enable (default 1) set to 0
* keeps en low for the whole run. tramp (default 40 us) is the reference's
* soft start; the benches that judge a settled state after it use 10 us, so
* that they do not simulate a slow start that startup and power_up judge.

.subckt board vin vss vout vref clk en test params: enable=1 tramp=40u tline=50u

* supply rail, 0.2 ohm and 100 nF on the board
vsupply vsupply vss pwl(0 {vdd} {tline} {vdd} {tline+1u} {vdd+vstep} {tline+10u} {vdd+vstep}
+ {tline+11u} {vdd})
rsupply vsupply vin 0.2
cdecouple vin vss 100n

* reference: soft start over tramp from a buffered source of 300 ohm
vref_src vref_src vss pwl(0 0 1u 0 {1u+tramp} 1.2)
rref vref_src vref 300

* clock and control at rail levels, 1 ns edges through 1 kOhm
vclock clk_src vss pulse(0 {vdd} {tclock/2} 1n 1n {tclock/2-1n} {tclock})
rclock clk_src clk 1k
venable en_src vss pwl(0 0 1u 0 1.001u {vdd*enable})
renable en_src en 1k
vtest test_src vss {test*vdd}
rtest test_src test 1k

* output capacitor, 10 nF with 20 mOhm in series
cout vout cout_esr 10n
resr cout_esr vss 20m

.ends board

* gyre_ctrl runs in d_cosim and draws nothing from vin. Benches that count the
* supply current place this in its stead: 9.691 uW at 1.8 V in the flow
* bench's typical session under a one-unit dither at 1 MHz, as a current that
* scales with the rail.
.subckt controller_supply vin vss
ictrl vin vss {9.691u / 1.8 * vdd / 1.8}
.ends controller_supply
