#!/usr/bin/env tclsh
# ============================================================================
# mismatch.tcl            statistics of fixed-seed mismatch runs
# ============================================================================

namespace eval mismatch {}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Values printed as "name = number" in one log. A value that follows the
# name but is no number is an error, so a garbled log never reads as a miss.
proc mismatch::values {path name} {
    if {![file readable $path]} {error "no log $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set found {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> word]} continue
        # nan and inf pass "string is double", so they are refused apart
        if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
            error "unreadable value '$word' for $name in $path"
        }
        lappend found [expr {double($word)}]
    }
    return $found
}

# One figure of one run folder, from its deck's log and its post script's
# log. Empty when neither printed it; two values are an error, because a
# figure printed per load or per code is no single sample.
proc mismatch::sample {folder name} {
    set found {}
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {$log eq "post.log" && ![file exists $path]} continue
        lappend found {*}[values $path $name]
    }
    if {[llength $found] > 1} {error "$name printed [llength $found] times in $folder"}
    return [lindex $found 0]
}

# Sample folders of a signoff run, in sample order, with the nominal run.
proc mismatch::folders {run bench} {
    set base [file join $run spec $bench]
    set samples {}
    foreach folder [glob -nocomplain -type d -directory $base *_sample_*] {
        if {![regexp {_sample_(\d+)$} $folder -> index]} continue
        lappend samples [list $index $folder]
    }
    if {![llength $samples]} {error "no mismatch samples under $base"}
    set nominal {}
    foreach folder [glob -nocomplain -type d -directory $base *] {
        if {![regexp {_sample_\d+$} $folder]} {lappend nominal $folder}
    }
    # A run stopped before its nominal started has none; its row then reads
    # no value and is a miss.
    if {[llength $nominal] > 1} {error "[llength $nominal] nominal runs under $base"}
    set ordered {}
    foreach pair [lsort -integer -index 0 $samples] {lappend ordered [lindex $pair 1]}
    return [list [lindex $nominal 0] $ordered]
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# Mean, sample standard deviation (n - 1), least and greatest value.
proc mismatch::stats {values} {
    set count [llength $values]
    if {$count < 2} {error "$count values, at least 2 are needed"}
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value}]}
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {set squares [expr {$squares + ($value - $mean) ** 2}]}
    set sigma [expr {sqrt($squares / ($count - 1))}]
    set sorted [lsort -real $values]
    return [list $mean $sigma [lindex $sorted 0] [lindex $sorted end]]
}

# Whether mean minus and plus 3 sigma lie within the bounds; an empty bound
# is open.
proc mismatch::within {mean sigma low high} {
    if {$low ne "" && $mean - 3 * $sigma < $low} {return 0}
    if {$high ne "" && $mean + 3 * $sigma > $high} {return 0}
    return 1
}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# A table row for one figure of one run: "run:figure:low:high".
proc mismatch::row {entry} {
    set parts [split $entry :]
    if {[llength $parts] != 4} {error "entry '$entry' is not run:figure:low:high"}
    lassign $parts run figure low high
    set bench [lindex [split $figure .] 0]
    set name [lindex [split $figure .] 1]
    if {$name eq ""} {error "figure '$figure' is not bench.name"}
    lassign [folders $run $bench] nominal samples

    set values {}
    set missing 0
    foreach folder $samples {
        set value [sample $folder $name]
        if {$value eq ""} {incr missing} else {lappend values $value}
    }
    set center [expr {$nominal eq "" ? "" : [sample $nominal $name]}]
    lassign [stats $values] mean sigma least greatest

    set bounds [expr {$low eq "" ? "at most $high" : ($high eq "" ? "at least $low" : "$low to $high")}]
    set met [expr {!$missing && $center ne "" && [within $mean $sigma $low $high]}]
    set verdict [expr {$met ? "met" : "missed"}]
    if {$missing} {append verdict ", $missing without a value"}
    regsub {_sample_\d+$} [file tail [lindex $samples 0]] {} where
    set nominal_text [expr {$center eq "" ? "no value" : [format %.4g $center]}]
    return [format "| `%s` | %s | %d | %s | %.4g | %.3g | %.4g | %.4g | %.4g to %.4g | %s | %s |" \
        $figure $where [llength $samples] $nominal_text $mean $sigma $least $greatest \
        [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}] $bounds $verdict]
}

proc mismatch::main {argv} {
    set entries [lassign $argv output]
    if {![llength $entries]} {error "usage: mismatch.tcl OUTPUT RUN:BENCH.FIGURE:LOW:HIGH ..."}
    set lines {}
    lappend lines "| Figure | Corner | Samples | Nominal | Mean | Sigma | Least | Greatest | Mean -/+ 3 sigma | Target | Verdict |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach entry $entries {lappend lines [row $entry]}
    set handle [open $output w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
}
