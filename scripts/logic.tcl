#!/usr/bin/env tclsh
# ============================================================================
# logic.tcl               Icarus benches of the controller and their figures
# ============================================================================

namespace eval logic {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

    # name, kind of log, sources from the project root
    variable benches {
        gyre_ctrl_tb  checks {tests/logic/gyre_ctrl_tb.sv rtl/gyre_ctrl.sv}
        gyre_model_tb checks {tests/logic/gyre_model_tb.sv rtl/gyre_model.sv rtl/gyre_ctrl.sv}
        gyre_reset_tb reset  {tests/logic/gyre_reset_tb.sv rtl/gyre_ctrl.sv}
    }
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc logic::read_log {path} {
    if {![file readable $path]} {error "no log $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc logic::count {word what path} {
    if {![string is integer -strict $word] || $word < 0} {
        error "unreadable $what '$word' in $path"
    }
    return [expr {$word}]
}

# The one closing line of a bench. None means the bench stopped early.
proc logic::closing {text bench path} {
    set found [regexp -all -inline -line "^END $bench\\M.*$" $text]
    if {[llength $found] == 0} {error "$bench stopped early: no closing line in $path"}
    if {[llength $found] > 1} {error "$bench closed [llength $found] times in $path"}
    return [lindex $found 0]
}

# Failed checks of a self-checking bench, held against its PASS and FAIL lines.
proc logic::failures {path bench} {
    set text [read_log $path]
    set line [closing $text $bench $path]
    if {![regexp "^END $bench checks (\\S+) failed (\\S+)$" $line -> total failed]} {
        error "garbled closing line '$line' in $path"
    }
    set total  [count $total checks $path]
    set failed [count $failed failures $path]

    set passes [llength [regexp -all -inline -line {^PASS \S+$} $text]]
    set fails  [llength [regexp -all -inline -line {^FAIL \S+: .*$} $text]]
    if {$total == 0} {error "$bench ran no check in $path"}
    if {$failed != $fails || $total != $passes + $fails} {
        error "$bench closes with $total checks and $failed failed, but prints $passes PASS and $fails FAIL lines in $path"
    }
    return $failed
}

# Unknown output bits of the reset test, held against its case lines.
proc logic::unknowns {path bench} {
    set text [read_log $path]
    set line [closing $text $bench $path]
    if {![regexp "^END $bench cases (\\S+) unknown_outputs (\\S+)$" $line -> cases total]} {
        error "garbled closing line '$line' in $path"
    }
    set cases [count $cases cases $path]
    set total [count $total unknown_outputs $path]

    set sum 0
    set seen 0
    foreach {-> word} [regexp -all -inline -line {^CASE .* unknown (\S+)$} $text] {
        incr sum [count $word "unknown count" $path]
        incr seen
    }
    if {$cases == 0} {error "$bench ran no case in $path"}
    if {$seen != $cases || $sum != $total} {
        error "$bench closes with $cases cases and $total unknown, but prints $seen cases summing to $sum in $path"
    }
    return $total
}

# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------

# Compile and run one bench; any error of either stops the command.
proc logic::run {folder bench sources} {
    variable root
    set vvp [file join $folder $bench.vvp]
    set compile_log [file join $folder $bench.compile.log]
    set log [file join $folder $bench.log]
    file delete -force $vvp $log

    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -I [file join $root tests logic] -s $bench -o $vvp {*}$paths >& $compile_log}]} {
        error "$bench does not compile:\n[read_log $compile_log]"
    }
    if {[catch {exec vvp -n $vvp >& $log}]} {
        error "$bench stopped with an error:\n[string range [read_log $log] end-2000 end]"
    }
    return $log
}

proc logic::main {argv} {
    variable benches
    if {[llength $argv]} {error "usage: logic.tcl (no arguments; SIGNOFF_DIR names the run folder)"}
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join [pwd] build logic run]
    }
    file mkdir $folder

    set failures 0
    set unknown 0
    foreach {bench kind sources} $benches {
        set log [run $folder $bench $sources]
        foreach line [regexp -all -inline -line {^FAIL .*$} [read_log $log]] {puts "$bench $line"}
        if {$kind eq "checks"} {
            set failed [failures $log $bench]
            incr failures $failed
            puts "$bench: $failed failed checks"
        } else {
            set count [unknowns $log $bench]
            incr unknown $count
            puts "$bench: $count unknown output bits"
        }
    }

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
