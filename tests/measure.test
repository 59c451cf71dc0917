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

cleanupTests
