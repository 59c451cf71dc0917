#!/usr/bin/env tclsh
# ============================================================================
# load_sweep.tcl          load sweep record, plot data and plot
# ============================================================================

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval load_sweep {
    variable bench load_sweep
    variable corner tt

    # figures of one run: the deck's, then the codes post script's
    variable names {
        iload_mean vout_mean_v ripple_mv efficiency_pct iq_ua aux_min_ma
        aux_mean_ma lower_code upper_code
    }
}

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

# A SPICE number with its scale suffix. The scale is applied as an exponent,
# so 0.1m reads exactly as 1e-4 does.
proc load_sweep::number {text} {
    set exponents {meg 6 t 12 g 9 k 3 m -3 u -6 n -9 p -12 f -15}
    set text [string tolower [string trim $text]]
    if {[string is double -strict $text] && ![regexp {nan|inf} $text]} {return [expr {double($text)}]}
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+)([a-z]+)$} $text -> mantissa suffix]} {
        error "'$text' is no number"
    }
    foreach {prefix exponent} $exponents {
        if {[string match $prefix* $suffix]} {return [expr {double("${mantissa}e$exponent")}]}
    }
    error "'$text' has an unknown scale"
}

# Whether two loads are one, to a part in a million.
proc load_sweep::same {first second} {
    expr {abs($first - $second) <= 1e-6 * max(abs($first), abs($second))}
}

# Run folders of the sweep under RUN/spec/BENCH, as {load folder} pairs in
# order of load. signoff names each one CORNER_iload_VALUE.
proc load_sweep::folders {run} {
    variable bench
    variable corner
    set pairs {}
    foreach folder [glob -nocomplain -type d -directory [file join $run spec $bench] *] {
        if {![regexp "^${corner}_iload_(.+)\$" [file tail $folder] -> text]} {
            error "run folder [file tail $folder] is no $corner run of a load"
        }
        lappend pairs [list [number $text] $folder]
    }
    return [lsort -real -index 0 $pairs]
}

# Blocks that the runs simulated from a layout, from the header that signoff
# writes above each cell in a run's cells.spice. Runs that disagree fail.
proc load_sweep::extracted {folders} {
    set found ""
    foreach folder $folders {
        set path [file join $folder cells.spice]
        if {![file exists $path]} continue
        set handle [open $path r]
        set text [read $handle]
        close $handle
        set cells [lsort [regexp -all -inline -line {^\* \S+(?=, extracted)} $text]]
        set cells [lmap cell $cells {string range $cell 2 end}]
        if {$found ne "" && $cells ne [lindex $found 1]} {
            error "[file tail $folder] extracted '$cells' where [file tail [lindex $found 0]] extracted '[lindex $found 1]'"
        }
        set found [list $folder $cells]
    }
    if {$found eq ""} {return ""}
    return [list [lindex $found 1]]
}

# Words for the netlists, from the answer of extracted.
proc load_sweep::netlists {extracted} {
    if {$extracted eq ""} {return "netlists unknown because no run started"}
    set cells [lindex $extracted 0]
    if {![llength $cells]} {return "every block schematic"}
    if {[llength $cells] == 1} {return "[lindex $cells 0] extracted and the other blocks schematic"}
    return "[join [lrange $cells 0 end-1] {, }] and [lindex $cells end] extracted and the other blocks schematic"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Figures printed as "name = number" in the given logs, and the first error
# that ngspice or the post script reported. A figure printed twice or as no
# number is an error, so a garbled log never reads as a run.
proc load_sweep::figures {logs} {
    variable names
    set found [dict create]
    set problem ""
    foreach path $logs {
        set text [figures::text $path]
        foreach line [split $text \n] {
            set line [string trim $line]
            # A measure that fails prints an error and keeps its old value.
            if {$problem eq "" && ([regexp -nocase {^(error|measure:)} $line]
                    || [regexp -nocase {simulation interrupted|timestep too small|aborted} $line])} {
                set problem $line
                break
            }
        }
        dict for {name value} [figures::parse $text $names $path] {
            if {[dict exists $found $name]} {error "$name printed twice in [file tail $path]"}
            dict set found $name $value
        }
    }
    return [list $found $problem]
}

# Logs of one run folder. The post script runs only after a deck that ran,
# so a missing post.log is read as a run without codes.
proc load_sweep::logs {folder} {
    set logs [list [file join $folder run.log]]
    if {[file exists [file join $folder post.log]]} {lappend logs [file join $folder post.log]}
    return $logs
}

# One run: {status figures reason}, status complete or failed. A run is
# complete only with every figure printed and no error reported.
proc load_sweep::run {logs} {
    variable names
    if {[catch {figures $logs} result]} {
        return [list failed {} $result]
    }
    lassign $result found problem
    if {$problem ne ""} {
        if {[string length $problem] > 100} {set problem "[string range $problem 0 96]..."}
        return [list failed {} $problem]
    }
    set missing {}
    foreach name $names {
        if {![dict exists $found $name]} {lappend missing $name}
    }
    if {[llength $missing] == [llength $names]} {
        return [list failed {} "no figure printed"]
    }
    if {[llength $missing]} {
        return [list failed {} "[join $missing {, }] not printed"]
    }
    return [list complete $found ""]
}

# A complete run whose load current lies more than 5% off the load asked for
# is failed, because the deck's own iload would then have stood in for the
# swept one.
proc load_sweep::check {load outcome} {
    lassign $outcome status found
    if {$status ne "complete"} {return $outcome}
    set measured [dict get $found iload_mean]
    if {abs($measured - $load) > 0.05 * $load} {
        return [list failed {} [format "load current %.4g mA where %.4g mA was set" \
            [expr {$measured * 1e3}] [expr {$load * 1e3}]]]
    }
    return $outcome
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

# Table row of one load in amperes. A failed run shows no figure, because
# ngspice keeps a failed measure's old value.
proc load_sweep::row {load outcome} {
    lassign $outcome status found reason
    set load_ma [format %g [expr {$load * 1e3}]]
    if {$status ne "complete"} {
        return "| $load_ma | | | | | | | | failed: [string map {| \\|} $reason] |"
    }
    set lower [expr {round([dict get $found lower_code])}]
    set upper [expr {round([dict get $found upper_code])}]
    set code [expr {$lower == $upper ? $lower : "$lower to $upper"}]
    return [format "| %s | %.4f | %.2f | %.2f | %s | %.3f | %.3f | %.2f | complete |" \
        $load_ma [dict get $found vout_mean_v] [dict get $found ripple_mv] \
        [dict get $found efficiency_pct] $code [dict get $found aux_mean_ma] \
        [dict get $found aux_min_ma] [dict get $found iq_ua]]
}

proc load_sweep::table {rows} {
    set lines {}
    lappend lines "| Load (mA) | Mean output (V) | Ripple (mV) | Efficiency (%) | Settled code | Auxiliary current, mean (mA) | Auxiliary current, lowest (mA) | Quiescent (uA) | Run |"
    lappend lines "|--:|--:|--:|--:|--:|--:|--:|--:|---|"
    lappend lines {*}$rows
    return [join $lines \n]
}

# Plot data, one complete run a line.
proc load_sweep::data {outcomes} {
    set lines [list "# load_ma ripple_mv lower_code upper_code vout_mean_v efficiency_pct aux_mean_ma aux_min_ma iq_ua"]
    foreach pair $outcomes {
        lassign $pair load outcome
        lassign $outcome status found
        if {$status ne "complete"} continue
        set values [list [format %g [expr {$load * 1e3}]]]
        foreach name {ripple_mv lower_code upper_code vout_mean_v efficiency_pct aux_mean_ma aux_min_ma iq_ua} {
            lappend values [dict get $found $name]
        }
        lappend lines [join $values " "]
    }
    return [join $lines \n]
}

proc load_sweep::plot {data png run} {
    variable corner
    set script [string map [list @DATA@ $data @PNG@ $png @CORNER@ $corner @RUN@ $run] {
set terminal pngcairo noenhanced size 800,500 font ",9"
set output "@PNG@"
set title "load_sweep at @CORNER@, 1.8 V, 27 C, run of @RUN@"
set grid
set logscale x
set xlabel "load (mA)"
set ylabel "ripple (mV)"
set y2label "settled array code"
set yrange [0:*]
set y2range [0:64]
set ytics nomirror
set y2tics 0,8,64
set key top left
plot "@DATA@" using 1:2 axes x1y1 with linespoints pt 7 title "ripple", \
     "@DATA@" using 1:3 axes x1y2 with linespoints pt 6 title "lowest code", \
     "@DATA@" using 1:4 axes x1y2 with linespoints pt 4 title "highest code"
}]
    set path [file rootname $data].gp
    set handle [open $path w]
    puts $handle $script
    close $handle
    if {[catch {exec gnuplot $path 2>@1} message]} {error "gnuplot failed: $message"}
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc load_sweep::main {argv} {
    variable bench
    set loads [lassign $argv run record png]
    if {$png eq "" || ![llength $loads]} {
        error "usage: load_sweep.tcl RUN_FOLDER RECORD.md PLOT.png LOAD ..."
    }

    # every load asked for, and every folder the run left
    set folders [folders $run]
    set outcomes {}
    foreach text $loads {
        set load [number $text]
        set index [lsearch -exact [lmap pair $folders {same [lindex $pair 0] $load}] 1]
        if {$index < 0} {
            lappend outcomes [list $load [list failed {} "no run folder"]]
            continue
        }
        lappend outcomes [list $load [check $load [run [logs [lindex $folders $index 1]]]]]
        set folders [lreplace $folders $index $index]
    }
    if {[llength $folders]} {
        error "run folders of loads not asked for: [lmap pair $folders {file tail [lindex $pair 1]}]"
    }
    set outcomes [lsort -real -index 0 $outcomes]

    set rows [lmap pair $outcomes {row {*}$pair}]
    set failed [llength [lsearch -all -index {1 0} $outcomes failed]]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set source [netlists [extracted [lmap pair [folders $run] {lindex $pair 1}]]]
    set outcome [expr {$failed ? "$failed of [llength $outcomes] runs failed, and each failed run gives its reason in place of its figures." : "Every run is complete."}]

    set text [join [list \
        "Written by `make load-sweep` on $date from `signoff sim benches/extra/load_sweep.toml $bench` at tt, netlists as signoff/gyre.toml gives them, $source." \
        "" \
        "Each run is the `steady` testbench (`benches/extra/load_sweep.sp`, same board and controller current) at 1.8 V and 27 C with a resistive load. It runs for 100 us, so that the code can climb to a 10 mA load, and every figure is taken from 85 to 100 us. The settled code is the lowest and highest array code in that window. The table below gives one run a load. $outcome" \
        "" \
        [table $rows] \
        "" \
        "`$png` plots the ripple and the settled code against load."] \n]

    # record, then plot data and plot
    file mkdir [file dirname $record] [file dirname $png]
    set handle [open $record w]
    puts $handle $text
    close $handle
    puts $text

    set data [file join $run plot.dat]
    set handle [open $data w]
    puts $handle [data $outcomes]
    close $handle

    # An earlier plot would read as this run's.
    file delete -force $png
    if {$failed == [llength $outcomes]} {error "no run is complete, so no plot"}
    plot $data $png "$date, $source"
    puts "load_sweep: $record, $png"
    if {$failed} {error "$failed of [llength $outcomes] runs failed"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {load_sweep::main $argv} message]} {
        puts stderr "load_sweep: $message"
        exit 1
    }
}
