# ============================================================================
# measure.test            tests of the waveform measurements
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Loop gain K / (j x (1 + j x)) at log-spaced x. With K = sqrt(2) the gain
# crosses 1 at x = 1 with 45 degrees of margin.
proc loop_gain {gain {points 400}} {
    set rows {}
    for {set index 0} {$index <= $points} {incr index} {
        set x [expr {pow(10, -3 + 6.0 * $index / $points)}]
        # 1 / (j x (1 + j x)) = 1 / (-x^2 + j x)
        set denominator [expr {$x * $x * $x * $x + $x * $x}]
        set real [expr {$gain * -$x * $x / $denominator}]
        set imaginary [expr {$gain * -$x / $denominator}]
        lappend rows [list $x $real $imaginary]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

test read-header {a header line is skipped} -body {
    measure::read_table [file join $cases settle_overshoot.dat] 2
} -match glob -result {{0.0 0.0} *}

test read-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {no data file*}

test read-garbled {a garbled value fails} -body {
    measure::read_table [file join $cases garbled.dat] 2
} -returnCodes error -match glob -result {unreadable value*}

test read-short-row {a cut row fails} -body {
    measure::read_table [file join $cases cut_row.dat] 2
} -returnCodes error -match glob -result {row of 1 values*}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# Overshoot above the band, back in at 31.4 us through the upper edge.
test settle-from-above {last entry through the upper edge} -body {
    set time [measure::settle [measure::read_table [file join $cases settle_overshoot.dat] 2] 1.164 1.236]
    near $time 31.4e-6 1e-9
} -result 1

# The same shape mirrored: back in at 30 us through the lower edge.
test settle-from-below {last entry through the lower edge} -body {
    set rows {{0 1.2} {10e-6 1.2} {20e-6 1.100} {40e-6 1.200} {60e-6 1.200}}
    # 1.100 to 1.200 over 20 us crosses 1.164 at 32.8 us
    set time [measure::settle $rows 1.164 1.236]
    near $time 32.8e-6 1e-9
} -result 1

test settle-first-crossing-ignored {a first crossing does not count} -body {
    set rows {{0 0} {10e-6 1.2} {20e-6 1.2} {30e-6 1.3} {40e-6 1.2} {50e-6 1.2}}
    set time [measure::settle $rows 1.164 1.236]
    expr {$time > 30e-6 && $time < 40e-6}
} -result 1

test settle-ends-outside {no value when the output ends outside} -body {
    measure::settle {{0 0} {10e-6 1.2} {20e-6 1.55}} 1.164 1.236
} -result {}

test settle-command-ends-outside {the command prints no figure} -body {
    measure::main [list settle [file join $cases settle_stuck.dat] 1.164 1.236]
} -output "note: the output ends outside 1.164 to 1.236 V, so no settling time\n"

# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

test margin-known {45 degrees at unit crossing} -body {
    lassign [measure::margin [loop_gain [expr {sqrt(2)}]]] crossing degrees
    list [near $crossing 1.0 0.01] [near $degrees 45.0 0.3]
} -result {1 1}

test margin-higher-gain {more gain, less margin} -body {
    # K = 4: crossing where x^4 + x^2 = 16, x = 1.8872, margin = 90 - atan(x)
    lassign [measure::margin [loop_gain 4.0]] crossing degrees
    set x [expr {sqrt((sqrt(65) - 1) / 2)}]
    list [near $crossing $x 0.01] [near $degrees [expr {90 - atan($x) * 180 / acos(-1)}] 0.3]
} -result {1 1}

test margin-inverted-sign {positive feedback reads as no margin} -body {
    set rows {}
    foreach row [loop_gain [expr {sqrt(2)}]] {
        lassign $row x real imaginary
        lappend rows [list $x [expr {-$real}] [expr {-$imaginary}]]
    }
    lassign [measure::margin $rows] crossing degrees
    expr {abs($degrees - 45) > 90}
} -result 1

test margin-no-crossing {no unity crossing gives nothing} -body {
    measure::margin {{1 0.5 0} {10 0.2 0} {100 0.1 0}}
} -result {}

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

proc code_row {time code_out code {level 1.8}} {
    set row [list $time]
    for {set bit 5} {$bit >= 0} {incr bit -1} {lappend row [expr {(($code_out >> $bit) & 1) * $level}]}
    for {set unit 0} {$unit < 63} {incr unit} {lappend row [expr {($unit < $code) * $level}]}
    return $row
}

test codes-dither {changes, last code and the dither's ends} -body {
    set rows [list [code_row 1e-6 0 10] [code_row 2e-6 14 15] [code_row 3e-6 14 14] \
                   [code_row 4e-6 14 15] [code_row 5e-6 20 14] [code_row 6e-6 14 15]]
    measure::codes $rows 2e-6 6e-6 0.8
} -result {2 14 14 15}

test codes-worst-either-order {lowest and highest whatever the order} -body {
    set rising  [list [code_row 1e-6 5 3] [code_row 2e-6 5 9] [code_row 3e-6 5 47]]
    set falling [list [code_row 1e-6 5 47] [code_row 2e-6 5 9] [code_row 3e-6 5 3]]
    list [measure::codes $rising 0 1 0.8] [measure::codes $falling 0 1 0.8]
} -result {{0 5 3 47} {0 5 3 47}}

test codes-msb-first {code_out is read most significant bit first} -body {
    lindex [measure::codes [list [code_row 1e-6 32 0]] 0 1 0.8] 1
} -result 32

test codes-empty-window {a window with no sample fails} -body {
    measure::codes [list [code_row 1e-6 1 1]] 5e-6 6e-6 0.8
} -returnCodes error -match glob -result {no sample*}

# ----------------------------------------------------------------------------
# Test mode
# ----------------------------------------------------------------------------

test min-step-either-order {smallest rise, rows in either order} -body {
    set rows {{0 0.100} {1 0.110} {2 0.1105} {3 0.130}}
    list [format %.4f [measure::min_step $rows]] [format %.4f [measure::min_step [lreverse $rows]]]
} -result {0.0005 0.0005}

test min-step-fall {a falling step is negative} -body {
    format %.4f [measure::min_step {{0 0.100} {1 0.110} {2 0.108} {3 0.130}}]
} -result -0.0020

test min-step-gap {a missing code fails} -body {
    measure::min_step {{0 0.100} {1 0.110} {3 0.130}}
} -returnCodes error -match glob -result {code 3 does not follow 1}

# ----------------------------------------------------------------------------
# Bias ready time
# ----------------------------------------------------------------------------

test ready-zero-state {from a zero state, counted from the first sample} -body {
    # ratio 0 until 3 us, then 0.5 at 4 us, 1.0 at 6 us: enters 0.9 at 5.6 us
    set rows {{0 1.8 0} {3e-6 1.8 0} {4e-6 1.8 0.5} {6e-6 1.8 1.0} {20e-6 1.8 1.0}}
    near [measure::ready $rows 1.62] 5.6e-6 1e-10
} -result 1

test ready-ramp {counted from the rail reaching its lowest level} -body {
    # rail reaches 1.62 V at 900 us; current overshoots to 1.2 and is back at 1.1 at 905 us
    set rows {{0 0 0} {900e-6 1.62 1.2} {905e-6 1.71 1.1} {906e-6 1.72 1.0} {1000e-6 1.8 1.0}}
    near [measure::ready $rows 1.62] 5e-6 1e-10
} -result 1

test ready-already-there {ready as the rail becomes valid} -body {
    measure::ready {{0 0 0} {1e-3 1.62 1.0} {1.1e-3 1.8 1.0}} 1.62
} -result 0.0

test ready-dead {a current that never comes gives nothing} -body {
    measure::ready {{0 1.8 0} {10e-6 1.8 0} {20e-6 1.8 0.01}} 1.62
} -result {}

test ready-slowest {the slower of two runs is the figure} -body {
    set fast [makeFile "time rail ratio\n0 1.8 0\n1e-6 1.8 1\n9e-6 1.8 1" fast.dat [temporaryDirectory]]
    set slow [makeFile "time rail ratio\n0 1.8 0\n4e-6 1.8 0\n5e-6 1.8 1\n9e-6 1.8 1" slow.dat [temporaryDirectory]]
    list [measure::main [list ready $fast $slow 1.62]] [measure::main [list ready $slow $fast 1.62]]
} -cleanup {
    removeFile fast.dat [temporaryDirectory]
    removeFile slow.dat [temporaryDirectory]
} -output "ready_us = 4.9000\nready_us = 4.9000\n" -result {{} {}}

# ----------------------------------------------------------------------------
# Sleep level
# ----------------------------------------------------------------------------

# First-order approach from start to final volts, sampled every step seconds
proc approach {start final tau duration step} {
    set rows {}
    for {set index 0} {$index * $step <= $duration * (1 + 1e-9)} {incr index} {
        set time [expr {$index * $step}]
        lappend rows [list $time [expr {$final + ($start - $final) * exp(-$time / $tau)}]]
    }
    return $rows
}

# Piecewise-linear output through the given {time volts} corners
proc corners {points step} {
    set rows {}
    set previous ""
    foreach point $points {
        if {$previous ne ""} {
            lassign $previous t0 v0
            lassign $point t1 v1
            for {set time $t0} {$time < $t1 - $step / 2} {set time [expr {$time + $step}]} {
                lappend rows [list $time [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]]
            }
        }
        set previous $point
    }
    lappend rows $previous
    return $rows
}

proc sleep_file {name from to {tau 1.2e-3}} {
    measure::main [list sleep [file join $::cases $name] $from $to $tau]
}

test sleep-drift {drift toward 1.215 V with the load's time constant} -body {
    lassign [measure::sleep [measure::read_table [file join $cases sleep_drift.dat] 2] 0 60e-6 1.2e-3] \
        final used figure reason
    list [near $final 1.215 0.5e-3] [near $used 1.2e-3 0.05e-3] [near $figure 15e-3 0.5e-3] $reason
} -result {1 1 1 approach}

test sleep-fall {a downward drift settles below the nominal} -body {
    lassign [measure::sleep [measure::read_table [file join $cases sleep_fall.dat] 2] 0 60e-6 1.2e-3] \
        final used figure
    list [near $final 1.185 0.5e-3] [near $figure 15e-3 0.5e-3]
} -result {1 1}

# 1.26 V at 60 us, back toward 1.201 V with 15 us: at 100 us the output is
# 1 + 59 exp(-40/15) = 5.0995 mV high, and the projection of its slope over
# 1.2 ms would lie hundreds of millivolts low.
test sleep-recovery {a recovering output reads its worst error in the window} -body {
    lassign [measure::sleep [measure::read_table [file join $cases sleep_recovery.dat] 2] 100e-6 160e-6 1.2e-3] \
        final used figure reason
    list [near $final 1.201 0.05e-3] [near $used 15e-6 0.3e-6] [near $figure 5.0995e-3 1e-7] $reason
} -result {1 1 1 approach}

test sleep-flat {a settled output with ripple is its mean} -body {
    sleep_file sleep_flat.dat 0 60e-6
} -output "note: the output is settled within the window, so its final value is the mean of the last third
sleep_final_v = 1.203500
sleep_tau_us = 0.000
sleep_error_mv = 3.5500
"

test sleep-faster-of-two {the faster of the fitted time constant and tau, either way} -body {
    set slow [approach 1.203 1.215 5e-3 60e-6 1e-6]
    set fast [approach 1.203 1.215 1.2e-3 60e-6 1e-6]
    list [format %.0f [expr {[lindex [measure::sleep $slow 0 60e-6 1.2e-3] 1] * 1e6}]] \
         [format %.0f [expr {[lindex [measure::sleep $fast 0 60e-6 2.4e-3] 1] * 1e6}]]
} -result {1200 1200}

# A straight drift gives a ratio of exactly 1, and is carried on with tau
test sleep-straight-drift {a drift that does not slow is carried on with tau} -body {
    set rows [corners {{0 1.200} {60e-6 1.206}} 1e-6]
    lassign [measure::sleep $rows 0 60e-6 1.2e-3] final used
    set step [expr {exp(-20.0 / 1200)}]
    list [near $final [expr {1.205 + 2e-3 * $step / (1 - $step)}] 1e-7] [near $used 1.2e-3 1e-12]
} -result {1 1}

test sleep-ringing-either-order {the worst of a dip and a peak, in both orders} -body {
    set low_first  [corners {{0 1.2} {10e-6 1.192} {20e-6 1.2} {30e-6 1.205} {40e-6 1.2} {60e-6 1.2}} 0.5e-6]
    set high_first [corners {{0 1.2} {10e-6 1.208} {20e-6 1.2} {30e-6 1.195} {40e-6 1.2} {60e-6 1.2}} 0.5e-6]
    set results {}
    foreach rows [list $low_first $high_first] {
        lassign [measure::sleep $rows 0 60e-6 1.2e-3] final used figure reason
        lappend results [format %.3f [expr {$figure * 1e3}]] $reason
    }
    set results
} -result {8.000 ringing 8.000 ringing}

# 3 uV a third is below the floor, where the output is taken as settled
test sleep-noise-floor {a drift of a few microvolts is not projected} -body {
    set rows [corners {{0 1.2030} {60e-6 1.2030090}} 1e-6]
    lassign [measure::sleep $rows 0 60e-6 1.2e-3] final used figure reason
    list [near $final 1.2030075 1e-9] $used $reason
} -result {1 0.0 settled}

test sleep-missing {a missing file fails} -body {
    sleep_file no_such_file.dat 0 60e-6
} -returnCodes error -match glob -result {no data file*}

test sleep-garbled {a garbled line fails} -body {
    sleep_file sleep_garbled.dat 0 3e-6
} -returnCodes error -match glob -result {unreadable value '1.2O3200000'*}

test sleep-empty-window {a window of no length fails} -body {
    sleep_file sleep_drift.dat 40e-6 40e-6
} -returnCodes error -match glob -result {empty window*}

test sleep-window-outside {a window beyond the data fails} -body {
    sleep_file sleep_drift.dat 30e-6 90e-6
} -returnCodes error -match glob -result {window * lies outside the data*}

test sleep-tau {a zero or negative time constant fails} -body {
    list [catch {sleep_file sleep_drift.dat 0 60e-6 0} zero] $zero \
         [catch {sleep_file sleep_drift.dat 0 60e-6 -1.2e-3} negative] $negative
} -result {1 {the time constant must be positive, not 0} 1 {the time constant must be positive, not -1.2e-3}}

test sleep-exit {the command exits non-zero on a missing file} -body {
    set script [file join [file dirname $cases] .. scripts measure.tcl]
    list [catch {exec [info nameofexecutable] $script sleep [file join $cases no_such_file.dat] 0 60e-6 1.2e-3} message] \
        [string match {*no data file*} $message]
} -result {1 1}

# ----------------------------------------------------------------------------
# Time outside a band
# ----------------------------------------------------------------------------

# A wake dip: 1.2 V until 1 us, a straight fall to 1.14 V at 2 us, a straight
# rise back to 1.2 V at 4 us. Below 1.164 V from 1.6 us to 2.8 us, 1.2 us.
set dip {{0 1.2} {1e-6 1.2} {2e-6 1.14} {4e-6 1.2} {6e-6 1.2}}

test outside-dip {a dip below the band, interpolated at both crossings} -body {
    format %.4f [expr {[measure::outside $dip 0 6e-6 1.164 1.236] * 1e6}]
} -result 1.2000

test outside-peak {a peak above the band counts as well, the mirror of the dip} -body {
    set peak {}
    foreach row $dip {lappend peak [list [lindex $row 0] [expr {2.4 - [lindex $row 1]}]]}
    format %.4f [expr {[measure::outside $peak 0 6e-6 1.164 1.236] * 1e6}]
} -result 1.2000

test outside-both {a dip then a peak add up, in either order} -body {
    set rows {{0 1.2} {1e-6 1.14} {2e-6 1.2} {3e-6 1.26} {4e-6 1.2}}
    set mirrored {{0 1.2} {1e-6 1.26} {2e-6 1.2} {3e-6 1.14} {4e-6 1.2}}
    list [format %.4f [expr {[measure::outside $rows 0 4e-6 1.164 1.236] * 1e6}]] \
         [format %.4f [expr {[measure::outside $mirrored 0 4e-6 1.164 1.236] * 1e6}]]
} -result {1.6000 1.6000}

test outside-window {only the window counts} -body {
    format %.4f [expr {[measure::outside $dip 1.8e-6 6e-6 1.164 1.236] * 1e6}]
} -result 1.0000

test outside-inside {an output inside the band reads zero} -body {
    measure::outside {{0 1.2} {1e-6 1.19} {2e-6 1.21}} 0 2e-6 1.164 1.236
} -result 0.0

test outside-command {the command prints the time outside and the last entry} -body {
    set path [file join [tcltest::temporaryDirectory] outside_dip.dat]
    set handle [open $path w]
    puts $handle "time v(vout)"
    foreach row $dip {puts $handle [join $row " "]}
    close $handle
    set output [exec [info nameofexecutable] [file join [file dirname $cases] .. scripts measure.tcl] \
        outside $path 1e-6 6e-6 1.164 1.236]
    file delete $path
    set output
} -result "outside_us = 1.2000\nlast_entry_us = 1.8000"

test outside-band {an empty band fails} -body {
    measure::outside $dip 0 6e-6 1.236 1.164
} -returnCodes error -match glob -result {empty band*}

test outside-beyond {a window beyond the data fails} -body {
    measure::outside $dip 0 9e-6 1.164 1.236
} -returnCodes error -match glob -result {window * lies outside the data}

test outside-missing {a missing file fails} -body {
    measure::main [list outside [file join $cases no_such_file.dat] 0 6e-6 1.164 1.236]
} -returnCodes error -match glob -result {no data file*}

test outside-garbled {a garbled file fails} -body {
    measure::main [list outside [file join $cases sleep_garbled.dat] 0 3e-6 1.164 1.236]
} -returnCodes error -match glob -result {unreadable value*}

cleanupTests
