# Start-up pull-up outside the valid model bin at ss, -20 C

## 1. Failure

The start-up pull-up was first a stack of eight pfet_01v8 devices of W = 0.42 um and L = 20 um. `bias_dc.sp` run at ss, 1.62 V and -20 C (a corner copy of the deck, schematic simulation) aborted before the first operating point with a BSIM4 fatal error in model bin 41 (`Pclm = -0.00102 is not positive`). The same deck ran at tt and ff at 85 C.

## 2. Cause

The ss parameter set moves PCLM of the 0.42 um by 20 um bin below zero at -20 C, and BSIM4 refuses the model. Separate operating points at ss, -20 C ran for W = 0.42 um at L = 8, 10 and 15 um and for W = 0.55 um and 1 um at L = 20 um.

## 3. Fix

The eight pull-up devices are now W = 0.42 um and L = 15 um. The stack draws 5.6 nA at tt and 1.8 V, 0.2 nA at ss_cold and 26 nA at ff_hot once the bias runs (`bias_dc.sp`, schematic simulation), and it still starts the core from the dead state in 2.0 us at ss_cold (`bias_start.sp`).
