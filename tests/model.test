# ============================================================================
# model.test              tests of the model's measurements and fits
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Gate impedance of ro || Cg || (Rlag + 1/(j w Clag)) at log-spaced frequencies
proc gate_impedance {ro gate_c lag_r lag_c} {
    set frequencies {}
    set z_re {}
    set z_im {}
    for {set index 0} {$index <= 140} {incr index} {
        set frequency [expr {10 * pow(10, $index / 20.0)}]
        set omega [expr {2 * acos(-1) * $frequency}]
        set branch_re $lag_r
        set branch_im [expr {-1.0 / ($omega * $lag_c)}]
        set magnitude [expr {$branch_re ** 2 + $branch_im ** 2}]
        set g [expr {1.0 / $ro + $branch_re / $magnitude}]
        set b [expr {$omega * $gate_c - $branch_im / $magnitude}]
        set magnitude [expr {$g * $g + $b * $b}]
        lappend frequencies $frequency
        lappend z_re [expr {$g / $magnitude}]
        lappend z_im [expr {-$b / $magnitude}]
    }
    return [list $frequencies $z_re $z_im]
}

# Clocked decisions over a ramp: decision at each rising edge k us belongs to
# the input at (k - 0.5) us, and is high above the given threshold.
proc ramp_decisions {threshold {flip ""}} {
    set times {}
    set differences {}
    set decisions {}
    for {set step 0} {$step <= 3300} {incr step} {
        set time [expr {$step * 1e-8}]
        set difference [expr {-3e-3 + 6e-3 * $time / 33e-6}]
        set edge [expr {int(floor($time / 1e-6 - 0.5)) }]
        set input [expr {-3e-3 + 6e-3 * ($edge + 0.5) * 1e-6 / 33e-6}]
        set decision [expr {$edge >= 0 && $input > $threshold}]
        if {$edge == $flip} {set decision [expr {!$decision}]}
        lappend times $time
        lappend differences $difference
        lappend decisions $decision
    }
    return [list $times $differences $decisions]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

test read-columns {columns by name} -body {
    set data [model::read_data [file join $cases model_wave.dat] 4]
    list [model::column $data vout] [llength [model::column $data time]]
} -result {{1.2 1.2 1.19 1.2} 4}

test read-missing {a missing file fails} -body {
    model::read_data [file join $cases model_none.dat]
} -returnCodes error -match glob -result {no data file*}

test read-garbled {a garbled value fails} -body {
    model::read_data [file join $cases model_garbled.dat]
} -returnCodes error -match glob -result {unreadable value '1.2x'*}

test read-cut {a cut row fails} -body {
    model::read_data [file join $cases model_cut.dat]
} -returnCodes error -match glob -result {row of 1 values*}

test read-headless {a file without names fails} -body {
    model::read_data [file join $cases model_headless.dat]
} -returnCodes error -match glob -result {no header*}

test read-short {too few rows fail} -body {
    model::read_data [file join $cases model_wave.dat] 10
} -returnCodes error -match glob -result {4 rows*}

test read-no-column {an absent column fails} -body {
    model::column [model::read_data [file join $cases model_wave.dat]] v(vout)
} -returnCodes error -result {no column v(vout)}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

test interpolate-middle {a value between samples} -body {
    near [model::interpolate {0 1 3} {0 10 -10} 2] 0 1e-12
} -result 1

test interpolate-outside {a point outside the data fails} -body {
    model::interpolate {0 1 3} {0 10 -10} 4
} -returnCodes error -match glob -result {*outside the data}

# A ramp from 0 to 2 on uneven steps averages 1 over its whole length.
test average-uneven {time average on uneven steps} -body {
    near [model::average {0 0.5 1.5 2} {0 0.5 1.5 2} 0 2] 1.0 1e-12
} -result 1

test average-window {an empty window fails} -body {
    model::average {0 1 2} {0 1 2} 1 1
} -returnCodes error -match glob -result {window*}

# Two dips of 10 and 30 mV, in both orders: the deeper one is taken.
test undershoot-deeper-second {deeper dip second} -body {
    set times  {0 4e-6 5e-6 6e-6 7e-6 8e-6 9e-6}
    set values {1.2 1.2 1.2 1.19 1.2 1.17 1.2}
    near [model::undershoot $times $values 5e-6 9e-6] 0.03 1e-12
} -result 1

test undershoot-deeper-first {deeper dip first} -body {
    set times  {0 4e-6 5e-6 6e-6 7e-6 8e-6 9e-6}
    set values {1.2 1.2 1.2 1.17 1.2 1.19 1.2}
    near [model::undershoot $times $values 5e-6 9e-6] 0.03 1e-12
} -result 1

# An output that only rises from 1.19 V reads negative.
test undershoot-sign {a rise reads negative} -body {
    set times  {0 4e-6 5e-6 6e-6 7e-6}
    set values {1.19 1.19 1.21 1.25 1.22}
    expr {[model::undershoot $times $values 5e-6 7e-6] < 0}
} -result 1

test undershoot-file {10 mV dip of the case file} -body {
    set data [model::read_data [file join $cases model_wave.dat]]
    near [model::undershoot [model::column $data time] [model::column $data vout] 5e-6 7e-6] 0.01 1e-12
} -result 1

test undershoot-short {a window before the data fails} -body {
    model::undershoot {0 1e-6 2e-6} {1.2 1.2 1.19} 1e-6 2e-6
} -returnCodes error -match glob -result {window*}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

test linear-fit {slope and intercept} -body {
    lassign [model::linear_fit {1 2 3} {-1 -3 -5}] slope intercept
    list [near $slope -2 1e-12] [near $intercept 1 1e-12]
} -result {1 1}

test linear-fit-one-point {one abscissa fails} -body {
    model::linear_fit {1 1} {2 3}
} -returnCodes error -match glob -result {linear fit on one abscissa}

test inversion-fit {the law is recovered from its own points} -body {
    set vsgs {}
    set currents {}
    for {set index 0} {$index < 30} {incr index} {
        set vsg [expr {0.8 + 0.01 * $index}]
        lappend vsgs $vsg
        lappend currents [model::inversion_current 2e-3 0.85 0.08 $vsg]
    }
    lassign [model::inversion_fit $vsgs $currents] is vt slope
    list [near $is 2e-3 1e-4] [near $vt 0.85 0.002] [near $slope 0.08 0.002]
} -result {1 1 1}

test inversion-gm {slope of the law at a point} -body {
    set step 1e-6
    set numeric [expr {([model::inversion_current 2e-3 0.85 0.08 [expr {0.9 + $step}]] -
                         [model::inversion_current 2e-3 0.85 0.08 [expr {0.9 - $step}]]) / (2 * $step)}]
    near [model::inversion_gm 2e-3 0.85 0.08 0.9] $numeric [expr {1e-6 * $numeric}]
} -result 1

test inversion-fit-negative {a negative current fails} -body {
    model::inversion_fit {0.8 0.9 1.0} {1e-4 -1e-4 1e-3}
} -returnCodes error -match glob -result {pass fit needs positive currents}

test gate-network {network values are recovered} -body {
    lassign [gate_impedance 400e3 1e-12 60e3 40e-12] frequencies z_re z_im
    lassign [model::gate_network $frequencies $z_re $z_im 50e3 10e6] ro gate_c lag_r lag_c
    list [near $ro 400e3 1e3] [near $gate_c 1e-12 0.02e-12] [near $lag_r 60e3 1e3] [near $lag_c 40e-12 1e-12]
} -result {1 1 1 1}

test gate-network-inductive {an impedance that does not fit fails} -body {
    lassign [gate_impedance 400e3 1e-12 60e3 40e-12] frequencies z_re z_im
    set flipped {}
    foreach value $z_im {lappend flipped [expr {-$value}]}
    model::gate_network $frequencies $z_re $flipped 50e3 10e6
} -returnCodes error -match glob -result {*does not fit}

# 1 / (1 + j w tau) with tau = 50 ns
test time-constant {first-order time constant} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    set x [expr {$omega * 50e-9}]
    near [model::time_constant [expr {1 / (1 + $x * $x)}] [expr {-$x / (1 + $x * $x)}] 1e6] 50e-9 1e-12
} -result 1

test time-constant-turned {a response past its turn fails} -body {
    model::time_constant -0.1 -0.5 1e6
} -returnCodes error -match glob -result {*turned over*}

# ----------------------------------------------------------------------------
# Comparator and array
# ----------------------------------------------------------------------------

test threshold-positive {a threshold 1 mV above zero} -body {
    lassign [ramp_decisions 1e-3] times differences decisions
    near [model::threshold $times $differences $decisions 1e-6] 1e-3 0.11e-3
} -result 1

test threshold-negative {a threshold 1 mV below zero} -body {
    lassign [ramp_decisions -1e-3] times differences decisions
    near [model::threshold $times $differences $decisions 1e-6] -1e-3 0.11e-3
} -result 1

# One wrong decision high below the threshold, or low above it: the
# midpoint of the highest low and the lowest high stays within the band.
test threshold-flip-low {a stray high below the threshold} -body {
    lassign [ramp_decisions 0.0 12] times differences decisions
    set value [model::threshold $times $differences $decisions 1e-6]
    expr {$value > -1e-3 && $value < 0.2e-3}
} -result 1

test threshold-flip-high {a stray low above the threshold} -body {
    lassign [ramp_decisions 0.0 20] times differences decisions
    set value [model::threshold $times $differences $decisions 1e-6]
    expr {$value > -0.2e-3 && $value < 1e-3}
} -result 1

test threshold-never {a ramp that never crosses fails} -body {
    lassign [ramp_decisions 5e-3] times differences decisions
    model::threshold $times $differences $decisions 1e-6
} -returnCodes error -match glob -result {*never crossed*}

# Deficit of 150 uA over 15 units, decaying with 100 ns: 10 uA a unit.
test kick-exponential {kick and its time constant} -body {
    set times {}
    set currents {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 1e-9}]
        if {$time < 1e-6} {
            set current 3.6e-3
        } else {
            set current [expr {3.84e-3 - 150e-6 * exp(-($time - 1e-6) / 100e-9)}]
        }
        lappend times $time
        lappend currents $current
    }
    lassign [model::kick $times $currents 1e-6 15] per_unit tau
    list [near $per_unit [expr {150e-6 * exp(-0.05) / 15}] 0.1e-6] [near $tau 100e-9 2e-9]
} -result {1 1}

test kick-none {no deficit, no kick} -body {
    lindex [model::kick {0 1e-6 1.001e-6 3e-6} {1e-3 1e-3 1.2e-3 1.2e-3} 1e-6 4] 0
} -result 0.0

# ----------------------------------------------------------------------------
# Undershoot clamp
# ----------------------------------------------------------------------------

test crossing-rising {a rising crossing between samples} -body {
    near [model::crossing {0 1 2 3} {0 0 4 4} 1 1 0] 1.25 1e-12
} -result 1

test crossing-falling {a falling crossing after the start, not before it} -body {
    near [model::crossing {0 1 2 3 4} {2 0 2 2 0} 1 -1 1.5] 3.5 1e-12
} -result 1

test crossing-none {no crossing in that direction} -body {
    model::crossing {0 1 2} {0 1 2} 1 -1 0
} -result {}

# Trip at 15 mV and release at 5 mV below VREF on the triangle, then a fall
# that crosses the trip level at 131.05 us and raises lift at 131.075 us.
test clamp-levels {trip, release and delay of the case file} -body {
    lassign [model::clamp_levels [file join $cases model_clamp.dat] 130e-6] trip release delay
    list [near $trip -15e-3 1e-9] [near $release -5e-3 1e-9] [near $delay 25e-9 1e-12]
} -result {1 1 1}

test clamp-levels-missing {a missing file fails} -body {
    model::clamp_levels [file join $cases model_clamp_none.dat] 130e-6
} -returnCodes error -match glob -result {no data file*}

test clamp-levels-garbled {a garbled decision fails} -body {
    model::clamp_levels [file join $cases model_clamp_garbled.dat] 130e-6
} -returnCodes error -match glob -result {unreadable value 'O'*}

test clamp-levels-inverted {a lift of the wrong polarity fails} -body {
    model::clamp_levels [file join $cases model_clamp_inverted.dat] 130e-6
} -returnCodes error -match glob -result {lift high at the start*}

test clamp-levels-flipped {VREF less VOUT in place of VOUT less VREF fails} -body {
    model::clamp_levels [file join $cases model_clamp_flipped.dat] 130e-6
} -returnCodes error -match glob -result {trip at 0.015 V and release at 0.005 V*}

test clamp-levels-held {a lift that never releases fails} -body {
    model::clamp_levels [file join $cases model_clamp_held.dat] 130e-6
} -returnCodes error -match glob -result {lift not low before the fall*}

test clamp-levels-early {a lift ahead of the trip level on the fall fails} -body {
    model::clamp_levels [file join $cases model_clamp_early.dat] 130e-6
} -returnCodes error -match glob -result {lift rose above the trip level*}

test lifted-units {the lowest two units on lift} -body {
    model::lifted_units [file join $cases model_array.spice]
} -result 2

test lifted-units-gap {a lifted unit above an unlifted one fails} -body {
    model::lifted_units [file join $cases model_array_gap.spice]
} -returnCodes error -match glob -result {unit 2 on lift is not among the lowest*}

test lifted-units-tied {a lift cell whose lift port is tied low fails} -body {
    model::lifted_units [file join $cases model_array_tied.spice]
} -returnCodes error -match glob -result {unit 1 has its lift port on vss*}

test lifted-units-none {a netlist without lifted units fails} -body {
    model::lifted_units [file join $cases model_cells.spice]
} -returnCodes error -match glob -result {no unit on lift*}

test lifted-units-missing {a missing netlist fails} -body {
    model::lifted_units [file join $cases model_array_none.spice]
} -returnCodes error -match glob -result {no array netlist*}

# ----------------------------------------------------------------------------
# Output sink
# ----------------------------------------------------------------------------

# Trip at 20 mV and stop at 18 mV on the triangle, 0.31 mA at its top, then
# the drive 100 ns after the trip level on the rise at 100 us and 250 ns
# after the stop level on the fall at 102 us.
test sink-levels {levels, current and delays of the case file} -body {
    lassign [model::sink_levels [file join $cases model_sink.dat] 100e-6 102e-6] trip stop current on off
    list [near $trip 20e-3 1e-9] [near $stop 18e-3 1e-9] [near $current 0.31e-3 1e-12] \
        [near $on 100e-9 1e-12] [near $off 250e-9 1e-12]
} -result {1 1 1 1 1}

test sink-levels-missing {a missing file fails} -body {
    model::sink_levels [file join $cases model_sink_none.dat] 100e-6 102e-6
} -returnCodes error -match glob -result {no data file*}

test sink-levels-garbled {a garbled current fails} -body {
    model::sink_levels [file join $cases model_sink_garbled.dat] 100e-6 102e-6
} -returnCodes error -match glob -result {unreadable value 'O.31e-3'*}

test sink-levels-inverted {a drive of the wrong polarity fails} -body {
    model::sink_levels [file join $cases model_sink_inverted.dat] 100e-6 102e-6
} -returnCodes error -match glob -result {sink on at the start*}

test sink-levels-flipped {VREF less VOUT in place of VOUT less VREF fails} -body {
    model::sink_levels [file join $cases model_sink_flipped.dat] 100e-6 102e-6
} -returnCodes error -match glob -result {trip at -0.02 V and stop at -0.018 V*}

test sink-levels-early {a drive ahead of the trip level on the rise fails} -body {
    model::sink_levels [file join $cases model_sink_early.dat] 100e-6 102e-6
} -returnCodes error -match glob -result {sink on below the trip level*}

test sink-levels-order {a fall before the rise fails} -body {
    model::sink_levels [file join $cases model_sink.dat] 102e-6 100e-6
} -returnCodes error -match glob -result {fall at*}

# ----------------------------------------------------------------------------
# OTA boost and gate limit
# ----------------------------------------------------------------------------

# Extra tail of 8 uA/mV from 10 mV, clipped at 160 uA, over a sweep of the
# error from -10 to 60 mV in 1 mV steps
proc boost_sweep {onset gain largest} {
    set errors {}
    set extras {}
    for {set step -10} {$step <= 60} {incr step} {
        set error [expr {$step * 1e-3}]
        lappend errors $error
        lappend extras [expr {min($largest, max(0.0, $gain * ($error - $onset)))}]
    }
    return [list $errors $extras]
}

test boost-law {onset, gain and largest extra} -body {
    lassign [boost_sweep 10e-3 8e-3 160e-6] errors extras
    lassign [model::boost_law $errors $extras] onset gain largest
    list [near $onset 10e-3 1e-9] [near $gain 8e-3 1e-9] [near $largest 160e-6 1e-12]
} -result {1 1 1}

# The sweep of the deck runs from the largest error down.
test boost-law-descending {the same sweep from its other end} -body {
    lassign [boost_sweep 10e-3 8e-3 160e-6] errors extras
    lassign [model::boost_law [lreverse $errors] [lreverse $extras]] onset gain largest
    list [near $onset 10e-3 1e-9] [near $gain 8e-3 1e-9] [near $largest 160e-6 1e-12]
} -result {1 1 1}

test boost-law-flipped {VOUT less VREF in place of VREF less VOUT fails} -body {
    lassign [boost_sweep 10e-3 8e-3 160e-6] errors extras
    model::boost_law [lmap error $errors {expr {-$error}}] $extras
} -returnCodes error -match glob -result {the boost draws * at an error of -*}

# Fully on from 7 mV above VREF, as a boost whose dead zone has closed
test boost-law-on-at-rest {a boost drawing current at a negative error fails} -body {
    lassign [boost_sweep -8e-3 1.0 100e-6] errors extras
    model::boost_law $errors $extras
} -returnCodes error -match glob -result {the boost draws 0.0001 A at an error of -0.007 V}

test boost-law-none {a boost that never draws current fails} -body {
    lassign [boost_sweep 10e-3 0.0 160e-6] errors extras
    model::boost_law $errors $extras
} -returnCodes error -result {the boost never draws current}

test boost-law-columns {columns of unequal length fail} -body {
    lassign [boost_sweep 10e-3 8e-3 160e-6] errors extras
    model::boost_law [lrange $errors 1 end] $extras
} -returnCodes error -result {boost sweep columns differ in length}

# OTA currents of the law with gm 130 uS and a 14 uA tail, exponent given
proc boost_currents {exponent} {
    lassign [boost_sweep 10e-3 8e-3 160e-6] errors extras
    set with {}
    set without {}
    foreach error $errors extra $extras {
        set total [expr {14e-6 + $extra}]
        lappend with [expr {$total * tanh(130e-6 * ($total / 14e-6) ** $exponent * $error / $total)}]
        lappend without [expr {14e-6 * tanh(130e-6 * $error / 14e-6)}]
    }
    return [list $errors $with $without $extras]
}

foreach exponent {0.5 1.0} {
    test boost-exponent-$exponent "exponent $exponent recovered" -body {
        lassign [boost_currents $exponent] errors with without extras
        near [model::boost_exponent $errors $with $without $extras 14e-6] $exponent 0.011
    } -result 1
}

test boost-exponent-inverted {an OTA current of the wrong sign fails} -body {
    lassign [boost_currents 0.5] errors with without extras
    model::boost_exponent $errors $with [lmap current $without {expr {-$current}}] $extras 14e-6
} -returnCodes error -result {OTA current falls as the error grows}

# Error 0 to 20 mV over 1 ns at 2 us and back at 3 us; the extra tail rises
# from 0 to 80 uA over 20 ns from 2.04 us and falls over 10 ns from 3.01 us,
# so against a level of 80 uA it passes 40 uA 50 ns after the midpoint of the
# error's rise and last 15 ns after that of its fall.
proc boost_step {{before 0.0}} {
    dict create \
        time  {0 2e-6 2.001e-6 2.04e-6 2.06e-6 3e-6 3.001e-6 3.01e-6 3.02e-6 4e-6} \
        error {0 0 20e-3 20e-3 20e-3 20e-3 0 0 0 0} \
        extra [list $before $before 0 0 80e-6 80e-6 80e-6 80e-6 0 0]
}

test boost-delays {delays on and off} -body {
    set step [boost_step]
    lassign [model::boost_delays [dict get $step time] [dict get $step error] [dict get $step extra] 80e-6] on off
    list [near $on 49.5e-9 1e-12] [near $off 14.5e-9 1e-12]
} -result {1 1}

# Two pulses of 80 uA during the step, the second over by 2.8 us: the first
# rise and no delay off are read.
test boost-delays-oscillating {an extra tail that pulses while the error is held} -body {
    set times  {0 2e-6 2.001e-6 2.03e-6 2.04e-6 2.05e-6 2.5e-6 2.51e-6 2.52e-6 2.8e-6 3e-6 3.001e-6 4e-6}
    set errors {0 0 20e-3 20e-3 20e-3 20e-3 20e-3 20e-3 20e-3 20e-3 20e-3 0 0}
    set extras {0 0 0 0 80e-6 0 0 80e-6 80e-6 0 0 0 0}
    lassign [model::boost_delays $times $errors $extras 80e-6] on off
    list [near $on 34.5e-9 1e-12] $off
} -result {1 0.0}

test boost-delays-early {an extra tail already on before the step fails} -body {
    set step [boost_step 80e-6]
    model::boost_delays [dict get $step time] [dict get $step error] [dict get $step extra] 80e-6
} -returnCodes error -result {extra tail already on before the step}

test boost-delays-held {an extra tail still on at the end fails} -body {
    set times  {0 1e-6 1.001e-6 1.05e-6 1.06e-6 2e-6 2.001e-6 3e-6}
    set errors {0 0 20e-3 20e-3 20e-3 20e-3 0 0}
    model::boost_delays $times $errors {0 0 0 0 80e-6 80e-6 80e-6 80e-6} 80e-6
} -returnCodes error -result {extra tail never fell after the step}

test boost-delays-flat {an error without a step fails} -body {
    model::boost_delays {0 1e-6 2e-6} {0 0 0} {0 0 0} 80e-6
} -returnCodes error -result {no step of the error}

# Limit current 1 uA exp((gate - 1.55) / 8 mV) at VIN 1.8 V: 14 uA at
# 1.55 + 8 mV ln 14, so the floor is 1.8 V less that.
proc limit_sweep {} {
    set gates {}
    set supplies {}
    set currents {}
    for {set step 0} {$step <= 1400} {incr step} {
        set gate [expr {0.4 + $step * 1e-3}]
        lappend gates $gate
        lappend supplies 1.8
        lappend currents [expr {1e-6 * exp(($gate - 1.55) / 8e-3)}]
    }
    return [list $gates $supplies $currents]
}

test limit-floor {VSG floor at the tail} -body {
    lassign [limit_sweep] gates supplies currents
    near [model::limit_floor $gates $supplies $currents 14e-6] [expr {0.25 - 8e-3 * log(14)}] 0.2e-3
} -result 1

test limit-floor-reversed {a current of the wrong sign never reaches the tail} -body {
    lassign [limit_sweep] gates supplies currents
    model::limit_floor $gates $supplies [lmap current $currents {expr {-$current}}] 14e-6
} -returnCodes error -result {the limit never draws the tail}

test limit-floor-held {a limit that draws the tail from the start fails} -body {
    lassign [limit_sweep] gates supplies currents
    model::limit_floor $gates $supplies [lmap current $currents {expr {$current + 20e-6}}] 14e-6
} -returnCodes error -result {the limit draws the tail at the lowest gate}

# A wake at 10 us: VOUT dips 30 mV below its 1.2 V and rings 5 mV above it,
# and lift crosses half its swing at 10.25 and 12.25 us.
proc wake_record {last_lift} {
    dict create \
        time {0 5e-6 10e-6 10.5e-6 11e-6 12e-6 12.5e-6 14e-6 20e-6} \
        vout {1.2 1.2 1.2 1.18 1.17 1.19 1.205 1.2 1.2} \
        lift [list 0 0 0 1 1 1 0 0 $last_lift]
}

test wake-figures {undershoot, peak, lift time and pulses} -body {
    lassign [model::wake [wake_record 0] 10e-6 20e-6] undershoot peak lift rises
    list [near $undershoot 30 1e-9] [near $peak 5 1e-9] [near $lift 2.0 1e-9] $rises
} -result {1 1 1 1}

# Two pulses of 0.5 us from 11 and 13 us, each edge over 0.1 us
test wake-pulses {two lift pulses counted and timed} -body {
    set record [dict create \
        time {0 5e-6 10e-6 11e-6 11.1e-6 11.5e-6 11.6e-6 13e-6 13.1e-6 13.5e-6 13.6e-6 20e-6} \
        vout {1.2 1.2 1.2 1.18 1.18 1.19 1.19 1.18 1.18 1.19 1.19 1.2} \
        lift {0 0 0 0 1 1 0 0 1 1 0 0}]
    lassign [model::wake $record 10e-6 20e-6] undershoot peak lift rises
    list [near $lift 1.0 1e-9] $rises
} -result {1 2}

test wake-lift-held {a lift still high at the end fails} -body {
    model::wake [wake_record 1] 10e-6 20e-6
} -returnCodes error -match glob -result {lift still high*}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

test flatten-include {includes inlined and the root set} -body {
    set text [model::flatten [file join $cases model_deck.sp]]
    list [string match "*r1 a b 1k*" $text] [string match "*x1 a b $model::root/build/x*" $text]
} -result {1 1}

test flatten-missing {a missing include fails} -body {
    model::flatten [file join $cases model_none.sp]
} -returnCodes error -match glob -result {no SPICE file*}

# ----------------------------------------------------------------------------
# Spectrum and records
# ----------------------------------------------------------------------------

# A 2 mV sine at bin 64 of 1024 samples of 50 ns: 1.25 MHz, read as 2 mV
test spectrum-sine {amplitude and frequency of a sine} -body {
    set samples {}
    for {set index 0} {$index < 1024} {incr index} {
        lappend samples [expr {1.2 + 2e-3 * sin(2 * acos(-1) * 64 * $index / 1024.0)}]
    }
    lassign [lindex [model::tones [model::spectrum $samples 50e-9] 1] 0] frequency amplitude
    list [near $frequency 1.25e6 1] [near $amplitude 2e-3 0.02e-3]
} -result {1 1}

# Tones of 1 and 3 mV at bins 40 and 100, in both orders: the larger first.
foreach {name small large} {larger-high 40 100 larger-low 100 40} {
    test tones-$name "the larger tone first, $name" -body {
        set samples {}
        for {set index 0} {$index < 1024} {incr index} {
            set phase [expr {2 * acos(-1) * $index / 1024.0}]
            lappend samples [expr {1e-3 * sin($small * $phase) + 3e-3 * sin($large * $phase)}]
        }
        set tones [model::tones [model::spectrum $samples 1e-6] 2]
        list [expr {round([lindex $tones 0 0] * 1024e-6)}] [expr {round([lindex $tones 1 0] * 1024e-6)}] \
            [near [lindex $tones 0 1] 3e-3 0.03e-3]
    } -result [list $large $small 1]
}

test fft-length {a length that is no power of two fails} -body {
    model::fft {1 2 3}
} -returnCodes error -match glob -result {FFT length 3*}

test tones-flat {a flat spectrum has no tone} -body {
    model::tones {{0 1} {1 1} {2 1}} 3
} -returnCodes error -result {spectrum has no peak}

# ----------------------------------------------------------------------------
# Agreement with the transistors
# ----------------------------------------------------------------------------

test corner-vdd {rail of a corner header} -body {
    model::corner_vdd [file join $cases model_header.spice]
} -result 1.62

test corner-vdd-none {a header without vdd fails} -body {
    model::corner_vdd [file join $cases model_header_none.spice]
} -returnCodes error -match glob -result {no single vdd*}

test corner-vdd-twice {a header with two vdd lines fails} -body {
    model::corner_vdd [file join $cases model_header_twice.spice]
} -returnCodes error -match glob -result {no single vdd*}

test corner-vdd-garbled {a vdd with a unit fails} -body {
    model::corner_vdd [file join $cases model_header_garbled.spice]
} -returnCodes error -match glob -result {unreadable vdd '1.62V'*}

test corner-vdd-missing {a missing header fails} -body {
    model::corner_vdd [file join $cases model_header_absent.spice]
} -returnCodes error -match glob -result {no corner header*}

test printed {a figure of a run log} -body {
    model::printed [file join $cases model_run.log] undershoot_mv
} -result 36.089

test printed-cut {a figure the log does not print fails} -body {
    model::printed [file join $cases model_run_cut.log] undershoot_mv
} -returnCodes error -match glob -result {undershoot_mv not printed*}

test printed-garbled {a garbled figure fails} -body {
    model::printed [file join $cases model_run_garbled.log] undershoot_mv
} -returnCodes error -match glob -result {unreadable value '3.6O89e+01'*}

test printed-missing {a missing log fails} -body {
    model::printed [file join $cases model_run_none.log] undershoot_mv
} -returnCodes error -match glob -result {no log*}

# A low of 1.19 V and a high of 1.21 V in both orders, and a higher value
# outside the window
foreach {name values} {
    low-first  {1.2 1.19 1.21 1.2 1.3}
    high-first {1.2 1.21 1.19 1.2 1.3}
} {
    test peak-to-peak-$name "peak to peak, $name" -body {
        near [model::peak_to_peak {0 1 2 3 4} $values 0 3] 0.02 1e-12
    } -result 1
}

test peak-to-peak-outside {a window outside the data fails} -body {
    model::peak_to_peak {0 1 2 3 4} {1.2 1.19 1.21 1.2 1.3} 3 5
} -returnCodes error -match glob -result {*outside the data}

test windows-extremes {lowest, highest and mean of a window} -body {
    lassign [lindex [model::windows {0 1 2 3 4} {1.2 1.1 1.3 1.2 1.2} {{0 4}}] 0] low high mean
    list $low $high [near $mean 1.2 1e-12]
} -result {1.1 1.3 1}

test parameter-rows {rows of a parameter file} -body {
    model::parameter_rows [file join $cases model_params.svh]
} -result "| OTA_GM | 0.0001383 |\n| OTA_RO | 3.769e+05 |"

test parameter-rows-empty {a file without parameters fails} -body {
    model::parameter_rows [file join $cases model_params_empty.svh]
} -returnCodes error -match glob -result {no parameters*}

cleanupTests
