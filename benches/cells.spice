* ============================================================================
* cells.spice             leaf cells as netlisted by make
* ============================================================================

* signoff replaces these with its own copies of the listed cells.
.include ../build/netlist/power_unit.spice
.include ../build/netlist/power_unit_lift.spice
.include ../build/netlist/array_bias.spice
.include ../build/netlist/aux_ldo.spice
.include ../build/netlist/aux_boost.spice
.include ../build/netlist/gate_limit.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/release_clamp.spice
.include ../build/netlist/undershoot_clamp.spice
.include ../build/netlist/output_discharge.spice
.include ../build/netlist/power_on_reset.spice
.include ../build/netlist/output_sink.spice
