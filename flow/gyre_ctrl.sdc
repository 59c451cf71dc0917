# ============================================================================
# gyre_ctrl.sdc           timing constraints of the array code controller
# ============================================================================

current_design gyre_ctrl

set period 1000.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]

# test is taken by the rising edge of en, so en is a clock for the test_mode
# register alone. Its period only frames the setup and hold of test, because
# en has no phase relation to clk.
create_clock -name en -period $period [get_ports en]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

# clk, en, test and code_in come from logic of the same die. more leaves the
# comparator through an inverter of 0.84/0.42 um and por_n leaves the
# power-on reset through one of similar size, which inv_1 stands for. allow
# leaves the release clamp through its 8/4 um NAND, which buf_2 stands for.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk en test allow code_in[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [get_ports {more por_n}]

# Each therm bit drives the gates of one unit driver (about 10 fF) at the far
# end of a wire across the array. assist_en drives a 2 um PMOS in aux_ldo.
set_load 0.040 [get_ports {therm[*]}]
set_load 0.020 [get_ports assist_en]
set_load 0.020 [get_ports {code_out[*]}]

# ----------------------------------------------------------------------------
# Inputs and outputs of the clk domain
# ----------------------------------------------------------------------------

# more is synchronous to clk. The comparator decides at the falling edge of
# clk (5.6 ns at 1 mV of overdrive, ss_cold) and its SR latch holds the result
# through the rising edge, so it is timed from the falling edge with room for
# a slow decision, and needs no synchroniser.
set_input_delay -clock clk -clock_fall -max 50.0 [get_ports more]
set_input_delay -clock clk -clock_fall -min 1.0  [get_ports more]

set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {code_in[*]}]
set_input_delay -clock clk -min 0.0                    [get_ports {code_in[*]}]

set_input_delay -clock en -max [expr {0.2 * $period}] [get_ports test]
set_input_delay -clock en -min 0.0                    [get_ports test]

# The units and the auxiliary LDO must settle before the comparator decides at
# the falling edge, so the array and assist_en get 50 ns after the rising edge.
# Nothing on the analog side captures them, so there is no hold requirement.
set_output_delay -clock clk -max [expr {$period - 50.0}] [get_ports {therm[*] assist_en}]
set_output_delay -clock clk -min 0.0                     [get_ports {therm[*] assist_en}]

set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {code_out[*]}]
set_output_delay -clock clk -min 0.0                    [get_ports {code_out[*]}]

# ----------------------------------------------------------------------------
# Asynchronous clears
# ----------------------------------------------------------------------------

# por_n and en are asynchronous clears, not inputs of the clk domain. Either
# one low clears every flop at once; the release is taken into the clk domain
# by the two-flop synchroniser, so the clocked flops leave reset only on the
# second clk edge. The release paths, and test_mode into the clk domain, keep
# a bound of a fiftieth of the period instead of a cycle relation, because
# por_n and en move at any time against clk. Hold has no meaning across them.
# por_n takes clk as a reference only, so every input has a start point; the
# bound below replaces its cycle relation.
set_input_delay -clock clk 0.0 [get_ports por_n]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports por_n]
set_false_path -hold -from [get_ports por_n]

set_max_delay 20.0 -ignore_clock_latency -from [get_clocks en] -to [all_registers -clock clk]
set_false_path -hold -from [get_clocks en] -to [all_registers -clock clk]

# allow comes from the continuous-time release clamp at any time against clk.
# It is taken by one flop on the falling edge, which the next rising edge reads
# half a period later, so its input path gets a bound of a fiftieth of the
# period instead of a cycle relation, and no hold requirement.
set_input_delay -clock clk 0.0 [get_ports allow]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports allow]
set_false_path -hold -from [get_ports allow]

# assist_en is running AND NOT test_mode, and running stays low for two clk
# edges after en rises, so a change of test_mode never reaches the port.
set_false_path -from [get_clocks en] -to [get_ports assist_en]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
