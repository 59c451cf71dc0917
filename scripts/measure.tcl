#!/usr/bin/env tclsh
# ============================================================================
# measure.tcl             figures from ngspice wrdata files
# ============================================================================

namespace eval measure {}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Rows of numbers from a wrdata file written with wr_singlescale and
# wr_vecnames. Any other line is an error, so a garbled file never reads as
# a shorter run.
proc measure::read_table {path {columns 0}} {
    if {![file readable $path]} {error "no data file $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set header 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {!$header && ![string is double -strict [lindex $line 0]]} {
            set header 1
            continue
        }
        set row {}
        foreach word $line {
            if {![string is double -strict $word]} {
                error "unreadable value '$word' in $path"
            }
            lappend row [expr {double($word)}]
        }
        if {$columns && [llength $row] != $columns} {
            error "row of [llength $row] values where $columns were expected in $path"
        }
        if {[llength $rows] && [llength $row] != [llength [lindex $rows 0]]} {
            error "ragged row in $path"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {error "too few rows in $path"}
    return $rows
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# Last entry into the band [low, high]: the time of the last sample outside
# the band, interpolated onto the edge it crossed. Empty when the waveform
# ends outside the band, so no settling time is claimed.
proc measure::settle {rows low high} {
    set last_outside -1
    for {set index 0} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows $index] time value
        if {$value < $low || $value > $high} {set last_outside $index}
    }
    if {$last_outside == [llength $rows] - 1} {return ""}
    if {$last_outside < 0} {return [lindex $rows 0 0]}

    lassign [lindex $rows $last_outside] time0 value0
    lassign [lindex $rows [expr {$last_outside + 1}]] time1 value1
    set edge [expr {$value0 < $low ? $low : $high}]
    return [expr {$time0 + ($edge - $value0) / ($value1 - $value0) * ($time1 - $time0)}]
}

# Ready time of a bias: rows {time rail ratio}, where ratio is the current
# over its working-state value. Time counts from the first sample at which the
# rail reaches the given level; the current must then end within 10%.
proc measure::ready {rows rail} {
    set kept {}
    set start ""
    foreach row $rows {
        lassign $row time level ratio
        if {$start eq "" && $level >= $rail} {set start $time}
        if {$start ne ""} {lappend kept [list $time $ratio]}
    }
    if {$start eq ""} {error "the rail never reaches $rail V"}
    set entry [settle $kept 0.9 1.1]
    if {$entry eq ""} {return ""}
    return [expr {$entry - $start}]
}

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

# Phase margin from rows {frequency real imaginary} of the loop gain T: the
# first fall of |T| through 1, interpolated on a log frequency scale, and
# 180 degrees plus the phase of T there, unwrapped from low frequency.
proc measure::margin {rows} {
    set pi [expr {acos(-1)}]
    set previous ""
    set unwrapped 0.0
    set offset 0.0
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
        if {$previous ne ""} {
            lassign $previous f0 m0 p0
            while {$phase + $offset - $p0 > 180} {set offset [expr {$offset - 360}]}
            while {$phase + $offset - $p0 < -180} {set offset [expr {$offset + 360}]}
        }
        set phase [expr {$phase + $offset}]
        if {$previous ne "" && $m0 >= 1 && $magnitude < 1} {
            set share [expr {log($m0) / (log($m0) - log($magnitude))}]
            set crossing [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
            set at [expr {$p0 + $share * ($phase - $p0)}]
            return [list $crossing [expr {180 + $at}]]
        }
        set previous [list $frequency $magnitude $phase]
    }
    return ""
}

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

# A code from logic levels, most significant bit first.
proc measure::binary {levels threshold} {
    set code 0
    foreach level $levels {set code [expr {2 * $code + ($level > $threshold)}]}
    return $code
}

# A thermometer code: the number of levels above the threshold.
proc measure::count {levels threshold} {
    set code 0
    foreach level $levels {incr code [expr {$level > $threshold}]}
    return $code
}

# Rows {time code_out[5..0] therm[0..62]} within [from, to]: how often code_out
# changed, its last value, and the lowest and highest array codes.
proc measure::codes {rows from to threshold} {
    set changes 0
    set last ""
    set lowest ""
    set highest ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $from || $time > $to} continue
        set code_out [binary [lrange $row 1 6] $threshold]
        set code [count [lrange $row 7 end] $threshold]
        if {$last ne "" && $code_out != $last} {incr changes}
        set last $code_out
        if {$lowest eq "" || $code < $lowest} {set lowest $code}
        if {$highest eq "" || $code > $highest} {set highest $code}
    }
    if {$last eq ""} {error "no sample between $from and $to"}
    return [list $changes $last $lowest $highest]
}

# ----------------------------------------------------------------------------
# Test mode
# ----------------------------------------------------------------------------

# Rows {code output}: the smallest rise between consecutive codes, negative
# when the output falls anywhere.
proc measure::min_step {rows} {
    set smallest ""
    set previous ""
    foreach row [lsort -real -index 0 $rows] {
        lassign $row code value
        if {$previous ne ""} {
            if {$code != [lindex $previous 0] + 1} {error "code [expr {int($code)}] does not follow [expr {int([lindex $previous 0])}]"}
            set step [expr {$value - [lindex $previous 1]}]
            if {$smallest eq "" || $step < $smallest} {set smallest $step}
        }
        set previous $row
    }
    return $smallest
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc measure::main {argv} {
    set rest [lassign $argv command path]
    if {$command eq "ready"} {set rest [lrange $argv 1 end]}
    switch -- $command {
        settle {
            lassign $rest low high
            set time [settle [read_table $path 2] $low $high]
            if {$time eq ""} {
                puts "note: the output ends outside $low to $high V, so no settling time"
            } else {
                puts [format "settle_us = %.4f" [expr {$time * 1e6}]]
            }
        }
        ready {
            # one or more runs; the figure is the slowest
            set worst ""
            foreach file [lrange $rest 0 end-1] {
                set time [ready [read_table $file 3] [lindex $rest end]]
                if {$time eq ""} {
                    puts "note: the bias current in $file ends outside 10% of its working value"
                    return
                }
                if {$worst eq "" || $time > $worst} {set worst $time}
            }
            if {$worst eq ""} {error "no run for ready"}
            puts [format "ready_us = %.4f" [expr {$worst * 1e6}]]
        }
        margin {
            set found [margin [read_table $path 3]]
            if {$found eq ""} {error "the loop gain never falls through 1 in $path"}
            lassign $found crossing degrees
            puts [format "unity_gain_mhz = %.4f" [expr {$crossing / 1e6}]]
            puts [format "phase_margin_deg = %.3f" $degrees]
        }
        codes {
            lassign $rest from to threshold
            lassign [codes [read_table $path 70] $from $to $threshold] changes last lowest highest
            puts "code_out_changes = $changes"
            puts "code_out_final = $last"
            puts "lower_code = $lowest"
            puts "upper_code = $highest"
            puts "spare_units = [expr {63 - $highest}]"
        }
        min_step {
            # rows {time code output}; samples before the first code are dropped
            set rows {}
            foreach row [read_table $path 3] {
                lassign $row time code value
                if {$code >= 0} {lappend rows [list [expr {round($code)}] $value]}
            }
            set step [min_step $rows]
            if {$step eq ""} {error "fewer than two codes in $path"}
            puts [format "min_step_mv = %.5f" [expr {$step * 1e3}]]
        }
        default {
            error "unknown command '$command': settle, ready, margin, codes or min_step"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}
