# aux_ldo: comparator kickback on vsense and vtap

## 1. Failure

In the first cut the two comparator inputs saw different networks. `vsense` had 0.97 pF behind the 48.7 kOhm sense resistor and `vtap` 1.98 pF behind the 73 kOhm Thevenin resistance of the reference tap. At tt the kicks were 10.5 and 5.4 mV, so the decision threshold moved by about 6 mV, 2% of the 0.3 V target (GYRE design review, section 4, case L9). The comparator bench fed both inputs through equal 50 kOhm and 1.5 pF networks, so it could not show the difference.

## 2. Cause

The kick is mostly common mode. Each input takes nearly the same charge from the StrongARM input pair when the tail turns on, and the voltage it leaves is that charge over the input's capacitance, decaying with the input's own time constant. Unequal capacitors turn an equal charge into a differential voltage during the decision.

## 3. Fix

Both inputs now see the same network. The sense resistor R10 feeds `vsense` through R19 and R20 in parallel (25 kOhm), so `vsense` sees 75 kOhm, exactly the Thevenin resistance of the tap (six units over two). C1 and C2 are equal MIM units of 17.3 x 17.3 um (0.6 pF), which gives both inputs a time constant of 45 ns, close to the first cut's 47 ns on `vsense`, so the sense still settles well before the decision 0.5 us after each code step. R19 and R20 carry no DC current, so the sense level is unchanged. All eleven resistors of the sense and tap are the same res_high_po unit.

`comparator_decide` now drives the comparator through copies of these exact networks, the tap from a 1.2 V source of 300 Ohm and the sense resistor from a current source standing for the cascoded copy. Each input's kick is taken against an unloaded copy of its network. The table below gives the results (schematic simulation).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Kick on `vsense`, peak (mV) | 16.3 | 8.1 | 26.8 |
| Kick on `vtap`, peak (mV) | 15.8 | 7.8 | 26.2 |
| Ratio of the kicks | 1.03 | 1.03 | 1.02 |
| Difference 1.5 ns into the falling clock edge (mV) | 0.21 | 0.003 | 0.25 |
| Differential peak, after the decision (mV) | 3.2 | 2.2 | 4.3 |
| Decisions at +1, -1, +10, -10 mV | correct | correct | correct |

The differential peak comes from the regenerating latch once `more` has started to move, and it has decayed to 15 uV or less by the next decision.
