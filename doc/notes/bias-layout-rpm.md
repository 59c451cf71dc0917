# Bias resistors extracted as generic poly

## 1. Failure

The first GDS written by `layout/bias.tcl` failed LVS (`signoff extract signoff/bias.toml bias`). The four resistors of the chain and both dummies came back as `sky130_fd_pr__res_generic_po` with two terminals, where the schematic has `sky130_fd_pr__res_high_po_0p35`.

## 2. Cause

The resistor cell in that GDS held poly, the poly resistor marker, PSDM and NPC, but no RPM layer (86/20), so Magic read the bars back as plain poly resistors. The script ran Magic's full DRC before `gds write`. In two trials, a GDS written after a DRC run or after an earlier `gds write` in the same Magic session had no RPM, while the first write of a session held it.

## 3. Fix

The script writes the GDS once, as its last step, and runs no DRC of its own. The sign-off runs both DRC decks on that GDS. The resistors now extract as `sky130_fd_pr__res_high_po_0p35` with L = 16.3 um, and LVS matches.
