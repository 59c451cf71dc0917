# gate_limit: clamp on at power-up, and a clamp level that moves with the corner

## 1. Failure

In the first whole-circuit run with the limit (`signoff sim signoff/gyre.toml wake --corner tt`), VOUT rose to VIN 3 us into the run and stayed there, so the wake read 206 mV and the sleep error 1017 mV. The clamp's reference sink and the replica's sink were then both long NMOS stacks on VREF.

The reference sink was moved to `assist_en`. A scratch deck with `aux_ldo`, `bias` and the limit at tt, `assist_en` rising at 3 us and VREF ramping from 1 to 11 us, still took the pass gate to 0 V within 40 ns of the edge and VOUT to VIN.

The stacks of 0.42 / 20 um devices then stopped `gate_limit_dc` at ss_cold before its first operating point (BSIM4 `Pclm = -0.0043 is not positive` in bin 41), as the bias block's start-up pull-up once did (note on the start-up pull-up's model bin).

## 2. Cause

With VREF low the replica carries nothing and the reference sink carried nothing either, so the current of M3 from a pass gate near VIN lifted `sense` and M13 pulled the gate down with nothing to stop it. With the sink on `assist_en`, `sense` floated high while `assist_en` was low, and M13 acted at full strength the moment M14 closed, before the sink could discharge `sense`.

## 3. Fix

M7 to M12 hang from VIN, so `sense` is held low whatever VREF and `assist_en` do, and the replica alone decides when M3 carries more than the sink. Every long device is 0.42 / 15 um, which the kit's ss model accepts at -20 C. The same scratch deck then brought VOUT up behind the reference, and the whole-circuit wake at tt read a sleep error of 5.7 mV.

At ff_hot the replica's sink, which follows VREF less a threshold, carries several times its tt current, and with M3 of 2 um the clamp level lay 48 mV below the gate at which the pass device carries 10 uA (`signoff sim benches/extra/blocks.toml gate_limit_dc --corner ff_hot`, schematic). M3 is now 0.5 um, which puts the clamp 53 mV above that rest at ff_hot and 178 mV above it at tt. The clamp level therefore still moves by about 125 mV between the corners, so at tt it holds the gate far less tightly than the replica alone would suggest.
