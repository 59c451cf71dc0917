# ============================================================================
# flow.test               tests of the flow report parsing
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. flow flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    flow::read_report [file join $::cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

test slack-setup {setup slack of one corner} -body {
    flow::slack [case flow_slow.log] max
} -result 9.408

test slack-hold {hold slack of one corner} -body {
    flow::slack [case flow_slow.log] min
} -result 0.55

test slack-negative {a negative slack keeps its sign} -body {
    flow::slack [case flow_slow_faults.log] max
} -result -0.412

# Setup is worse at the slow corner and hold at the fast one.
test worst-setup-slow-first {worst setup, slow corner given first} -body {
    flow::worst_slack [list [case flow_slow.log] [case flow_fast.log]] max
} -result 9.408

test worst-setup-fast-first {worst setup, fast corner given first} -body {
    flow::worst_slack [list [case flow_fast.log] [case flow_slow.log]] max
} -result 9.408

test worst-hold-slow-first {worst hold, slow corner given first} -body {
    flow::worst_slack [list [case flow_slow.log] [case flow_fast.log]] min
} -result 0.163

test worst-hold-fast-first {worst hold, fast corner given first} -body {
    flow::worst_slack [list [case flow_fast.log] [case flow_slow.log]] min
} -result 0.163

test worst-negative {a negative slack is the worst} -body {
    flow::worst_slack [list [case flow_fast.log] [case flow_slow_faults.log]] max
} -result -0.412

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

test drc-markers {each marker of the DRC report counts} -body {
    flow::drc [case flow_drc.rpt]
} -result 3

test drc-clean {an empty DRC report is clean} -body {
    flow::drc [case flow_drc_clean.rpt]
} -result 0

test corner-clean {a clean corner} -body {
    flow::corner_violations [case flow_fast.log]
} -result 0

# slew 3, cap 1, one input without a delay and two unconstrained endpoints
test corner-faults {electrical checks and check_setup add up} -body {
    flow::corner_violations [case flow_slow_faults.log]
} -result 7

test antennas {antenna nets} -body {
    flow::antennas [case flow_slow_faults.log]
} -result 2

# 3 DRC markers, 2 antenna nets, 7 at the slow corner and none at the fast one
test summary-violations {violations add over the checks} -body {
    dict get [flow::summary [case flow_slow_faults.log] [case flow_fast.log] \
                  [case flow_typical_vcd.log] [case flow_drc.rpt]] violations
} -result 12

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

test power-total {total power, not a group} -body {
    near [flow::power [case flow_typical.log]] 1.7429e-05 1e-12
} -result 1

test annotation {every pin annotated from the VCD} -body {
    flow::annotation [case flow_typical_vcd.log]
} -result 2203

test summary-figures {power and current at 1.8 V} -body {
    set figures [flow::summary [case flow_slow.log] [case flow_fast.log] \
                     [case flow_typical_vcd.log] [case flow_drc_clean.rpt]]
    list [dict get $figures violations] [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] \
         [near [dict get $figures power_uw] 10.583 1e-6] [near [dict get $figures current_ua] 5.87944 1e-4]
} -result {0 9.408 0.163 1 1}

# ----------------------------------------------------------------------------
# Gate-level dither
# ----------------------------------------------------------------------------

test dither-line {codes, clocks and window of the testbench} -body {
    set dither [flow::dither [case flow_power_tb.log]]
    list [dict get $dither low] [dict get $dither high] [dict get $dither clocks] \
         [near [dict get $dither window] 400e-6 1e-15]
} -result {11 12 400 1}

test vcd-span {first to last timestamp of a VCD} -body {
    near [flow::vcd_span [case flow_power.vcd]] 2e-6 1e-15
} -result 1

# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

test missing-report {a missing report fails} -body {
    case flow_no_such.log
} -returnCodes error -match glob -result {no report *}

test garbled-slack {a garbled number fails} -body {
    flow::slack [case flow_garbled.log] max
} -returnCodes error -result {unreadable max slack '9.4o8'}

test cut-session {a session cut short fails} -body {
    flow::summary [case flow_cut.log] [case flow_fast.log] [case flow_typical.log] [case flow_drc_clean.rpt]
} -returnCodes error -result {no min slack in the report}

test twice {a report holding two sessions fails} -body {
    flow::slack [case flow_twice.log] max
} -returnCodes error -result {max slack given 2 times in the report}

test power-cut {a power report without its total fails} -body {
    flow::power [case flow_typical_cut.log]
} -returnCodes error -result {no total power in the report}

test drc-garbled {a DRC report without markers fails} -body {
    flow::drc [case flow_drc_garbled.rpt]
} -returnCodes error -result {unreadable DRC report}

test no-antenna {a slow session without the antenna check fails} -body {
    flow::antennas [case flow_fast.log]
} -returnCodes error -result {no antenna count in the report}

test dither-stopped {a simulation stopped by its own check fails} -body {
    flow::dither [case flow_power_tb_stopped.log]
} -returnCodes error -result {no dither line in the simulation log}

test dither-garbled {a garbled dither line fails} -body {
    flow::dither [case flow_power_tb_garbled.log]
} -returnCodes error -result {unreadable dither line}

test dither-wide {a dither over more than one unit fails} -body {
    flow::dither [case flow_power_tb_wide.log]
} -returnCodes error -result {dither over codes 11 and 13 is not one unit}

test vcd-empty {an empty VCD fails} -body {
    flow::vcd_span {}
} -returnCodes error -result {no timescale in the VCD}

test vcd-cut {a VCD cut within its definitions fails} -body {
    flow::vcd_span [case flow_power_cut.vcd]
} -returnCodes error -result {no end of definitions in the VCD}

test no-annotation {a power session without the VCD fails} -body {
    flow::summary [case flow_slow.log] [case flow_fast.log] [case flow_typical.log] [case flow_drc_clean.rpt]
} -returnCodes error -result {no count of VCD-annotated pins in the report}

test unannotated {pins left without VCD activity fail} -body {
    flow::annotation [case flow_typical_unannotated.log]
} -returnCodes error -result {12 pins without VCD activity}

cleanupTests
