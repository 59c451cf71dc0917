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
# Sleep level
# ----------------------------------------------------------------------------

# Output at a time inside the rows, linear between samples.
proc measure::value_at {rows time} {
    set previous ""
    foreach row $rows {
        lassign $row t v
        if {$t >= $time} {
            if {$previous eq "" || $t == $time} {return $v}
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous $row
    }
    return [lindex $rows end 1]
}

# Samples within [from, to], with the output interpolated onto both ends.
proc measure::clip {rows from to} {
    set kept [list [list $from [value_at $rows $from]]]
    foreach row $rows {
        set time [lindex $row 0]
        if {$time > $from && $time < $to} {lappend kept $row}
    }
    lappend kept [list $to [value_at $rows $to]]
    return $kept
}

# Linear segments {t0 v0 t1 v1} of the output over [from, to].
proc measure::segments {rows from to} {
    set pieces {}
    set previous ""
    foreach row [clip $rows $from $to] {
        if {$previous ne ""} {lappend pieces [concat $previous $row]}
        set previous $row
    }
    return $pieces
}

# Time average of the piecewise-linear output over [from, to].
proc measure::mean {rows from to} {
    set area 0.0
    foreach piece [segments $rows $from $to] {
        lassign $piece t0 v0 t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($to - $from)}]
}

# Settled level of a first-order approach seen over [from, to], from the
# means V1, V2 and V3 of its thirds: their ratio r = (V3 - V2) / (V2 - V1)
# gives the time constant, which is held to at most tau, because the output
# cannot approach its final value more slowly than the load's RC. Returns the
# final value, the time constant used (0 where the output is taken as
# settled at V3), the larger of the worst |VOUT - nominal| in the window and
# |final - nominal|, and the case that set the final value.
proc measure::sleep {rows from to tau {nominal 1.2}} {
    # Below 5 uV between the first two thirds the ratio is set by the clock
    # ripple left in the means, so the output is taken as settled at V3. At
    # tau = 1.2 ms over a 60 us window that leaves out at most 0.3 mV.
    set floor 5e-6

    if {$tau <= 0} {error "the time constant must be positive, not $tau"}
    if {$to <= $from} {error "empty window $from to $to"}
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set slack [expr {1e-6 * ($to - $from)}]
    if {$from < $first - $slack || $to > $last + $slack} {
        error "window $from to $to lies outside the data, $first to $last"
    }
    set inside 0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $from && $time <= $to} {incr inside}
    }
    if {$inside == 0} {error "no sample between $from and $to"}

    set worst 0.0
    foreach row [clip $rows $from $to] {
        set deviation [expr {abs([lindex $row 1] - $nominal)}]
        if {$deviation > $worst} {set worst $deviation}
    }

    set third [expr {($to - $from) / 3.0}]
    set v1 [mean $rows $from [expr {$from + $third}]]
    set v2 [mean $rows [expr {$from + $third}] [expr {$from + 2 * $third}]]
    set v3 [mean $rows [expr {$from + 2 * $third}] $to]
    set rise [expr {$v2 - $v1}]
    set late [expr {$v3 - $v2}]

    if {abs($rise) < $floor} {
        return [list $v3 0.0 [expr {max($worst, abs($v3 - $nominal))}] settled]
    }
    set ratio [expr {$late / $rise}]
    if {$ratio <= 0} {
        return [list $v3 0.0 [expr {max($worst, abs($v3 - $nominal))}] ringing]
    }

    # A ratio of 1 or more is a drift that does not slow within the window,
    # so it is carried on with tau as the slowest approach there can be.
    set used $tau
    if {$ratio < 1} {
        set fitted [expr {-$third / log($ratio)}]
        if {$fitted < $tau} {set used $fitted}
    }
    set step [expr {exp(-$third / $used)}]
    set final [expr {$v3 + $late * $step / (1 - $step)}]
    return [list $final $used [expr {max($worst, abs($final - $nominal))}] approach]
}

# Time below level on one linear segment
proc measure::below {t0 v0 t1 v1 level} {
    if {$v0 < $level && $v1 < $level} {return [expr {$t1 - $t0}]}
    if {$v0 >= $level && $v1 >= $level} {return 0.0}
    set crossing [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
    if {$v0 < $level} {return [expr {$crossing - $t0}]}
    return [expr {$t1 - $crossing}]
}

# Total time within [from, to] that the piecewise-linear output spends
# outside the band [low, high]
proc measure::outside {rows from to low high} {
    if {$low >= $high} {error "empty band $low to $high"}
    if {$to <= $from} {error "empty window $from to $to"}
    if {$from < [lindex $rows 0 0] || $to > [lindex $rows end 0]} {
        error "window $from to $to lies outside the data"
    }
    set total 0.0
    foreach piece [segments $rows $from $to] {
        lassign $piece t0 v0 t1 v1
        set total [expr {$total + [below $t0 $v0 $t1 $v1 $low]
                         + [below $t0 [expr {-$v0}] $t1 [expr {-$v1}] [expr {-$high}]]}]
    }
    return $total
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
        sleep {
            if {[llength $rest] != 3} {error "usage: measure.tcl sleep FILE FROM TO TAU"}
            foreach word $rest {
                if {![string is double -strict $word]} {error "'$word' is not a number"}
            }
            lassign $rest from to tau
            lassign [sleep [read_table $path 2] $from $to $tau] final used figure reason
            if {$reason ne "approach"} {
                puts "note: the output is $reason within the window, so its final value is the mean of the last third"
            }
            puts [format "sleep_final_v = %.6f" $final]
            puts [format "sleep_tau_us = %.3f" [expr {$used * 1e6}]]
            puts [format "sleep_error_mv = %.4f" [expr {$figure * 1e3}]]
        }
        outside {
            if {[llength $rest] != 4} {error "usage: measure.tcl outside FILE FROM TO LOW HIGH"}
            foreach word $rest {
                if {![string is double -strict $word]} {error "'$word' is not a number"}
            }
            lassign $rest from to low high
            set rows [read_table $path 2]
            set time [outside $rows $from $to $low $high]
            puts [format "outside_us = %.4f" [expr {$time * 1e6}]]
            set entry [settle [clip $rows $from $to] $low $high]
            if {$entry eq ""} {
                puts "note: the output ends outside $low to $high V, so no last entry"
            } else {
                puts [format "last_entry_us = %.4f" [expr {($entry - $from) * 1e6}]]
            }
        }
        default {
            error "unknown command '$command': settle, ready, margin, codes, min_step, sleep or outside"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}
