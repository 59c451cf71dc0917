#!/usr/bin/env tclsh
# ============================================================================
# flow.tcl                gyre_ctrl through OpenROAD-flow-scripts, timed
# ============================================================================

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable supply 1.8

    # Instance of gyre_ctrl in the power testbench
    variable scope power_tb/dut

    # role    Liberty              RC rules
    variable roles {
        slow    {ss_100C_1v60        max}
        fast    {ff_n40C_1v95        min}
        typical {tt_025C_1v80        nom}
    }
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

proc flow::read_report {path} {
    if {![file readable $path]} {error "no report $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The one number after a pattern. A report that holds the line twice is as
# unreadable as one that lacks it, because it mixes two sessions.
proc flow::figure {text pattern what} {
    set matches [regexp -all -inline -line -- $pattern $text]
    if {[llength $matches] == 0} {error "no $what in the report"}
    if {[llength $matches] != 2} {error "$what given [expr {[llength $matches] / 2}] times in the report"}
    set value [lindex $matches 1]
    if {![string is double -strict $value]} {error "unreadable $what '$value'"}
    return [expr {double($value)}]
}

proc flow::slack {text check} {
    figure $text "^worst slack $check (\\S+)\\s*\$" "$check slack"
}

# Worst over the corners
proc flow::worst_slack {texts check} {
    set worst ""
    foreach text $texts {
        set value [slack $text $check]
        if {$worst eq "" || $value < $worst} {set worst $value}
    }
    if {$worst eq ""} {error "no corner report"}
    return $worst
}

# Electrical checks of one corner and the warnings of check_setup
proc flow::corner_violations {text} {
    set count 0
    foreach check {slew fanout cap} {
        set value [figure $text "^max $check violation count (\\S+)\\s*\$" "max $check violation count"]
        set count [expr {$count + int($value)}]
    }
    foreach {line number} [regexp -all -inline -line {^Warning: There (?:is|are) (\d+) .*$} $text] {
        incr count $number
    }
    return $count
}

proc flow::antennas {text} {
    int [figure $text {^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$} "antenna count"]
}

# Routing DRC markers in the report of drt::check_drc; an empty report is clean.
proc flow::drc {text} {
    set markers [regexp -all -line {^\s*violation type:} $text]
    if {$markers == 0 && [string trim $text] ne ""} {error "unreadable DRC report"}
    return $markers
}

# Total of report_power, in W
proc flow::power {text} {
    set pattern {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)}
    figure $text $pattern "total power"
}

# Pins that took their activity from the VCD. A pin left without one would
# take a propagated or default activity instead, so any such pin fails.
proc flow::annotation {text} {
    set pins [int [figure $text {^vcd\s+(\S+)\s*$} "count of VCD-annotated pins"]]
    set missing [int [figure $text {^unannotated\s+(\S+)\s*$} "count of unannotated pins"]]
    if {$pins == 0} {error "no pin took its activity from the VCD"}
    if {$missing > 0} {error "$missing pins without VCD activity"}
    return $pins
}

# Figures from the two timing corners, the typical power session and the DRC
# report. The slow session also carries the antenna check.
proc flow::summary {slow fast typical drc} {
    set setup [worst_slack [list $slow $fast] max]
    set hold  [worst_slack [list $slow $fast] min]
    set violations [expr {[drc $drc] + [antennas $slow]
                          + [corner_violations $slow] + [corner_violations $fast]}]
    annotation $typical
    set power [power $typical]
    variable supply
    return [dict create \
        violations     $violations \
        setup_slack_ns $setup \
        hold_slack_ns  $hold \
        power_uw       [expr {$power * 1e6}] \
        current_ua     [expr {$power / $supply * 1e6}]]
}

proc flow::int {value} {expr {int($value)}}

# ----------------------------------------------------------------------------
# Gate-level dither
# ----------------------------------------------------------------------------

# Closing line of the power testbench: the two codes, the clocks and the
# length of the dumped window in ns
proc flow::dither {text} {
    set pattern {^dither codes (\S+) (\S+) clocks (\S+) window (\S+) ns\s*$}
    set matches [regexp -all -inline -line -- $pattern $text]
    if {[llength $matches] == 0} {error "no dither line in the simulation log"}
    if {[llength $matches] != 5} {error "dither line given [expr {[llength $matches] / 5}] times in the simulation log"}
    lassign $matches -> low high clocks window
    foreach value [list $low $high $clocks] {
        if {![string is integer -strict $value]} {error "unreadable dither line"}
    }
    if {![string is double -strict $window]} {error "unreadable dither line"}
    if {$high != $low + 1} {error "dither over codes $low and $high is not one unit"}
    if {$clocks <= 0 || $window <= 0} {error "empty dither window"}
    return [dict create low $low high $high clocks $clocks window [expr {$window * 1e-9}]]
}

# Time from the first to the last timestamp of a VCD, in s
proc flow::vcd_span {text} {
    if {![regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> count unit]} {
        error "no timescale in the VCD"
    }
    set body [string first {$enddefinitions} $text]
    if {$body < 0} {error "no end of definitions in the VCD"}
    set times [regexp -all -inline -line {^#(\d+)[ \t\r]*$} [string range $text $body end]]
    if {[llength $times] < 4} {error "no value changes in the VCD"}
    set scale [expr {$count * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    return [expr {([lindex $times end] - [lindex $times 1]) * $scale}]
}

# The routed netlist in the power testbench, with the kit's functional cell
# models. Their only delay is the unit delay of the flops, which keeps every
# clock edge clear of the data it launches.
proc flow::simulate {work results} {
    variable root
    set models $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set log $work/power_tb.log
    set vcd $work/power_tb.vcd
    file delete -force $work/power_tb.vvp $vcd

    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s power_tb -o $work/power_tb.vvp \
                    $models/primitives.v $models/sky130_fd_sc_hd.v $results/6_final.v \
                    $root/flow/power_tb.sv >$log 2>@1}]} {
        error "the power testbench did not build, see $log"
    }
    if {[catch {exec vvp -n $work/power_tb.vvp +vcd=$vcd >>$log 2>@1}]} {
        error "the power simulation failed, see $log"
    }

    set window [dict get [dither [read_report $log]] window]
    if {![file exists $vcd] || [file size $vcd] == 0} {error "the power simulation left no VCD"}
    set span [vcd_span [read_report $vcd]]
    if {abs($span - $window) > 1e-3 * $window} {
        error "the VCD spans [format %.6g $span] s, not the dither window of [format %.6g $window] s"
    }
}

# ----------------------------------------------------------------------------
# Timing session, inside openroad
# ----------------------------------------------------------------------------

# The gate-level netlist leaves out the router's antenna diodes, so the VCD
# holds no pin of theirs. Each diode pin takes the activity of another pin
# of its net instead.
proc flow::diode_activity {} {
    set diodes [get_cells -quiet -filter "ref_name =~ sky130_fd_sc_hd__diode_*" *]
    foreach pin [get_pins -quiet -of_objects $diodes] {
        foreach peer [get_pins -of_objects [get_nets -of_objects $pin]] {
            if {![string match *__diode_* [get_property [get_cells -of_objects $peer] ref_name]]} {
                lassign [get_property $peer activity] density duty
                set_power_activity -pins $pin -density $density -duty $duty
                break
            }
        }
    }
}

proc flow::session {role work results} {
    variable root
    variable roles
    lassign [dict get $roles $role] liberty rules

    read_db $results/6_final.odb
    read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$liberty.lib
    read_sdc $root/flow/gyre_ctrl.sdc
    set_propagated_clock [all_clocks]

    # sky130A's Calibre-derived rules; its spef_extractor sets give about half
    # the capacitance.
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rules.calibre
    write_spef $work/$role.spef
    read_spef $work/$role.spef

    puts "corner $role $liberty $rules"
    check_setup
    report_worst_slack -max -digits 3
    report_worst_slack -min -digits 3
    puts "max slew violation count [sta::max_slew_violation_count]"
    # The fanout count crashes openroad unless the fanout slack was asked first.
    sta::max_fanout_check_slack
    puts "max fanout violation count [sta::max_fanout_violation_count]"
    puts "max cap violation count [sta::max_capacitance_violation_count]"

    if {$role eq "slow"} {check_antennas}

    # Every pin takes its activity from the gate-level dither. en is held high
    # there, so OpenSTA warns that its clock has no transitions.
    if {$role eq "typical"} {
        variable scope
        read_vcd -scope $scope $work/power_tb.vcd
        diode_activity
        report_activity_annotation
        report_power -digits 4
    }
}

# ----------------------------------------------------------------------------
# Flow and report
# ----------------------------------------------------------------------------

proc flow::main {argv} {
    variable root
    variable roles
    set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build flow run]}]]
    if {![info exists ::env(FLOW_HOME)]} {error "FLOW_HOME is not set"}

    # Every run starts from RTL, so a stale stage never stands in for a new one.
    file mkdir $work
    foreach folder {logs objects reports results} {file delete -force [file join $work $folder]}

    # Yosys's abc hangs where TMPDIR is long.
    set ::env(TMPDIR) /tmp
    set ::env(NUM_CORES) 4

    # Started from the project's make, the flow would inherit its flags and
    # command-line variables.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {unset -nocomplain ::env($name)}
    cd $work
    if {[catch {exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
                    WORK_HOME=$work >$work/make.log 2>@1}]} {
        error "the flow failed, see $work/make.log"
    }
    set results [file join $work results sky130hd gyre_ctrl base]
    if {![file exists $results/6_final.odb]} {error "the flow left no 6_final.odb in $results"}
    simulate $work $results

    variable script
    foreach role [dict keys $roles] {
        set ::env(GYRE_FLOW_ROLE)    $role
        set ::env(GYRE_FLOW_WORK)    $work
        set ::env(GYRE_FLOW_RESULTS) $results
        if {[catch {exec openroad -no_init -exit $script >$work/sta_$role.log 2>@1}]} {
            error "the $role timing session failed, see $work/sta_$role.log"
        }
    }

    set figures [summary [read_report $work/sta_slow.log] [read_report $work/sta_fast.log] \
                         [read_report $work/sta_typical.log] \
                         [read_report $work/reports/sky130hd/gyre_ctrl/base/5_route_drc.rpt]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::env(GYRE_FLOW_ROLE)] && [info commands read_db] ne ""} {
    flow::session $::env(GYRE_FLOW_ROLE) $::env(GYRE_FLOW_WORK) $::env(GYRE_FLOW_RESULTS)
} elseif {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
