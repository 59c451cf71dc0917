# gyre_ctrl: d_cosim vector width

## 1. Failure

The controller first reached ngspice through one 70-bit output vector. vlnggen failed to compile its shim, and a 64-bit vector compiled but scrambled the thermometer code in a d_cosim run: the upper 32 nodes showed the lower bits one clock late.

## 2. Cause

The shim that vlnggen builds reads Verilator's port members by width. It has no case for ports wider than 64 bits, and its 64-bit case does not keep the bit order. vlnggen also orders the ports by their width class, not by their declaration.

## 3. Fix

The wrapper `rtl/gyre_ctrl_cosim.v` passes one input vector, now of 12 bits with `allow`, and three output vectors of at most 32 bits. The SPICE wrapper `spice/gyre_ctrl.spice`, written by `spice/controller.tcl`, lists the nodes in the order that the shim uses: `code_out[5:0]`, then `therm[31:0]`, then `assist_en` with `therm[62:32]`, most significant bit first. A ramp of the code in `steady` at tt shows the array code and `code_out` in step (`doc/plots/steady_tt.png`).
