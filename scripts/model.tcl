#!/usr/bin/env tclsh
# ============================================================================
# model.tcl               model characterisation, runs and figures
# ============================================================================

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $model::root scripts figures.tcl]

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# A wrdata or model file: a header of names, then rows of numbers. Returns a
# dict of columns by name. Any other line is an error, so a cut or garbled
# file never reads as a shorter run.
proc model::read_data {path {least 1}} {
    if {![file readable $path]} {error "no data file $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set names {}
    set columns {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$names eq ""} {
            if {[string is double -strict [lindex $line 0]]} {error "no header in $path"}
            set names $line
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "row of [llength $line] values where [llength $names] were expected in $path"
        }
        foreach name $names word $line {
            if {![string is double -strict $word]} {error "unreadable value '$word' in $path"}
            dict lappend columns $name [expr {double($word)}]
        }
    }
    if {$names eq ""} {error "empty data file $path"}
    set rows [llength [dict get $columns [lindex $names 0]]]
    if {$rows < $least} {error "$rows rows in $path where $least were expected"}
    return $columns
}

proc model::column {data name} {
    if {![dict exists $data $name]} {error "no column $name"}
    return [dict get $data $name]
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

# Linear interpolation of ys at x; xs must rise.
proc model::interpolate {xs ys x} {
    set count [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {error "$x outside the data"}
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {set low $middle} else {set high $middle}
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    if {$x1 == $x0} {return [lindex $ys $low]}
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Time average over [from, to] by trapezoids, for uneven time steps.
proc model::average {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "window $from to $to outside the data"
    }
    set area 0.0
    set previous_time $from
    set previous_value [interpolate $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [interpolate $times $values $to]
    set area [expr {$area + 0.5 * ($last + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

proc model::minimum {times values from to} {
    set least ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$least eq "" || $value < $least} {set least $value}
    }
    if {$least eq ""} {error "no sample from $from to $to"}
    return $least
}

# Undershoot of a load step at step_time, in volts: the mean over the 5 us
# before the step less the lowest value up to end_time.
proc model::undershoot {times values step_time end_time} {
    set before [average $times $values [expr {$step_time - 5e-6}] $step_time]
    return [expr {$before - [minimum $times $values $step_time $end_time]}]
}

# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

proc model::linear_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {error "linear fit needs two points or more"}
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {error "linear fit on one abscissa"}
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# i = PASS_IS * ln(1 + exp((vsg - vt) / slope)) ** 2, which runs from weak
# to strong inversion. For each trial vt and slope the scale is the mean of
# the log error; a coarse grid is refined once. Returns {is vt slope}.
proc model::inversion_fit {vsgs currents} {
    foreach current $currents {
        if {$current <= 0} {error "pass fit needs positive currents"}
    }
    if {[llength $vsgs] < 3 || [llength $vsgs] != [llength $currents]} {
        error "pass fit needs three points or more"
    }
    set logs {}
    foreach current $currents {lappend logs [expr {log($current)}]}

    set best ""
    set vt_range    {0.2 1.2 0.02}
    set slope_range {0.02 0.2 0.01}
    foreach pass {coarse fine finest} {
        lassign $vt_range vt_low vt_high vt_step
        lassign $slope_range slope_low slope_high slope_step
        for {set vt $vt_low} {$vt <= $vt_high} {set vt [expr {$vt + $vt_step}]} {
            for {set slope $slope_low} {$slope <= $slope_high} {set slope [expr {$slope + $slope_step}]} {
                set shapes {}
                set sum 0.0
                foreach vsg $vsgs log $logs {
                    set shape [expr {2 * log([softplus [expr {($vsg - $vt) / $slope}]])}]
                    lappend shapes $shape
                    set sum [expr {$sum + $log - $shape}]
                }
                set scale [expr {$sum / [llength $vsgs]}]
                set error 0.0
                foreach shape $shapes log $logs {
                    set error [expr {$error + ($scale + $shape - $log) ** 2}]
                }
                if {$best eq "" || $error < [lindex $best 0]} {
                    set best [list $error [expr {exp($scale)}] $vt $slope]
                }
            }
        }
        lassign $best error scale vt slope
        set vt_range    [list [expr {$vt - 2 * $vt_step}] [expr {$vt + 2 * $vt_step}] [expr {$vt_step / 8}]]
        set slope_range [list [expr {max($slope - 2 * $slope_step, 0.005)}] [expr {$slope + 2 * $slope_step}] [expr {$slope_step / 8}]]
    }
    return [lrange $best 1 end]
}

# ln(1 + exp(x)) without underflow
proc model::softplus {x} {
    if {$x > 30} {return $x}
    if {$x < -30} {return [expr {exp($x)}]}
    return [expr {log(1 + exp($x))}]
}

proc model::inversion_current {is vt slope vsg} {
    return [expr {$is * log(1 + exp(($vsg - $vt) / $slope)) ** 2}]
}

# dI/dVSG of the same law
proc model::inversion_gm {is vt slope vsg} {
    set x [expr {($vsg - $vt) / $slope}]
    return [expr {2 * $is * log(1 + exp($x)) / (1 + exp(-$x)) / $slope}]
}

# Gate network from the impedance seen at the pass gate. Y = 1/ro + jwCg +
# 1/(Rlag + 1/(jwClag)): ro from the lowest frequency, Cg and Rlag from
# f_high, where the lag capacitor is a short, Clag from f_middle.
proc model::gate_network {frequencies z_re z_im f_middle f_high} {
    set pi [expr {acos(-1)}]
    lassign [admittance $frequencies $z_re $z_im [lindex $frequencies 0]] g0
    if {$g0 <= 0} {error "no output resistance at the gate"}
    set ro [expr {1.0 / $g0}]

    lassign [admittance $frequencies $z_re $z_im $f_high] g_high b_high
    set omega [expr {2 * $pi * $f_high}]
    set gate_c [expr {$b_high / $omega}]
    set g_lag [expr {$g_high - $g0}]
    if {$gate_c <= 0 || $g_lag <= 0} {error "gate network does not fit"}
    set lag_r [expr {1.0 / $g_lag}]

    lassign [admittance $frequencies $z_re $z_im $f_middle] g_middle b_middle
    set omega [expr {2 * $pi * $f_middle}]
    set branch_re [expr {$g_middle - $g0}]
    set branch_im [expr {$b_middle - $omega * $gate_c}]
    set magnitude [expr {$branch_re ** 2 + $branch_im ** 2}]
    set branch_x [expr {-$branch_im / $magnitude}]
    if {$branch_x >= 0} {error "lag branch is not capacitive"}
    set lag_c [expr {-1.0 / ($omega * $branch_x)}]
    return [list $ro $gate_c $lag_r $lag_c]
}

proc model::admittance {frequencies z_re z_im frequency} {
    set re [interpolate $frequencies $z_re $frequency]
    set im [interpolate $frequencies $z_im $frequency]
    set magnitude [expr {$re * $re + $im * $im}]
    if {$magnitude == 0} {error "zero impedance at $frequency Hz"}
    return [list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]]
}

# First-order time constant from a response H at frequency.
proc model::time_constant {re im frequency} {
    if {$re <= 0} {error "response has turned over at $frequency Hz"}
    return [expr {-$im / $re / (2 * acos(-1) * $frequency)}]
}

# ----------------------------------------------------------------------------
# Comparator and array
# ----------------------------------------------------------------------------

# Threshold of a clocked comparator from a slow ramp: the decision is read
# 10 ns before each rising edge (period, first rising edge at one period)
# and belongs to the input at the falling edge half a period earlier. The
# threshold is the midpoint between the highest input decided low and the
# lowest decided high.
proc model::threshold {times differences decisions period} {
    set highest_low ""
    set lowest_high ""
    set end [lindex $times end]
    for {set edge 1} {$edge * $period <= $end} {incr edge} {
        set decision [interpolate $times $decisions [expr {$edge * $period - 10e-9}]]
        set input [interpolate $times $differences [expr {($edge - 0.5) * $period}]]
        if {$decision > 0.5} {
            if {$lowest_high eq "" || $input < $lowest_high} {set lowest_high $input}
        } else {
            if {$highest_low eq "" || $input > $highest_low} {set highest_low $input}
        }
    }
    if {$highest_low eq "" || $lowest_high eq ""} {error "the ramp never crossed the threshold"}
    return [expr {0.5 * ($highest_low + $lowest_high)}]
}

# On-level kick of the array. Rows of total unit current (magnitude) against
# time, a unit turned on at edge with units_on already on. Returns the
# current lost per unit on, 5 ns after the edge, and the time constant that
# carries the same charge.
proc model::kick {times currents edge units_on} {
    set final [lindex $currents end]
    set start [interpolate $times $currents [expr {$edge + 5e-9}]]
    set deficit [expr {$final - $start}]
    if {$deficit <= 0} {return [list 0.0 1e-9]}
    set charge 0.0
    set previous_time ""
    foreach time $times current $currents {
        if {$time < $edge + 5e-9} continue
        set lost [expr {$final - $current}]
        if {$previous_time ne ""} {
            set charge [expr {$charge + 0.5 * ($lost + $previous_lost) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_lost $lost
    }
    return [list [expr {$deficit / $units_on}] [expr {max($charge / $deficit, 1e-9)}]]
}

# ----------------------------------------------------------------------------
# Undershoot clamp
# ----------------------------------------------------------------------------

# First time from start at which values cross level, rising (direction 1)
# or falling (-1), interpolated between samples. Empty if they never do.
proc model::crossing {times values level direction start} {
    set previous_time ""
    foreach time $times value $values {
        if {$time < $start} continue
        set after [expr {$direction * ($value - $level)}]
        if {$previous_time ne "" && $before < 0 && $after >= 0} {
            return [expr {$previous_time + ($time - $previous_time) * $before / double($before - $after)}]
        }
        set previous_time $time
        set before $after
    }
    return ""
}

# Trip and release levels and the delay of the undershoot clamp, from rows
# of VOUT less VREF (error) and lift over VIN (decision). Before fall_time
# the slow triangle gives the levels at the crossings of lift through half
# the rail. After it the fast fall gives the delay, from the trip level to
# lift at half the rail. Returns {trip release delay} in V, V and s.
proc model::clamp_levels {path fall_time} {
    set data      [read_data $path 10]
    set times     [column $data time]
    set errors    [column $data error]
    set decisions [column $data decision]
    set start     [lindex $times 0]
    if {[lindex $decisions 0] >= 0.5} {error "lift high at the start of $path"}
    if {$fall_time >= [lindex $times end] || [interpolate $times $decisions $fall_time] >= 0.5} {
        error "lift not low before the fall in $path"
    }

    # levels on the triangle
    set rise [crossing $times $decisions 0.5 1 $start]
    if {$rise eq "" || $rise >= $fall_time} {error "lift never rose on the ramp in $path"}
    set fall [crossing $times $decisions 0.5 -1 $rise]
    if {$fall eq "" || $fall >= $fall_time} {error "lift never fell on the ramp in $path"}
    set trip    [interpolate $times $errors $rise]
    set release [interpolate $times $errors $fall]
    if {$trip >= 0 || $release <= $trip} {
        error "trip at [format %.4g $trip] V and release at [format %.4g $release] V of VREF in $path"
    }

    # delay on the fall
    set crossed [crossing $times $errors $trip -1 $fall_time]
    set lifted  [crossing $times $decisions 0.5 1 $fall_time]
    if {$crossed eq "" || $lifted eq ""} {error "no trip on the fall in $path"}
    if {$lifted < $crossed} {error "lift rose above the trip level on the fall in $path"}
    return [list $trip $release [expr {$lifted - $crossed}]]
}

# ----------------------------------------------------------------------------
# Output sink
# ----------------------------------------------------------------------------

# Trip and stop levels, current and delays of the output sink, from rows of
# VOUT less VREF (error), the switch drive over VIN (decision) and the
# current drawn from VOUT (current). Before rise_time the slow triangle gives
# the levels at the crossings of the drive through half the rail, and the
# current at its top. The fast rise from rise_time gives the delay from the
# trip level to the drive at half the rail, and the fall from fall_time that
# from the stop level. Returns {trip stop current on_delay off_delay} in V,
# V, A, s and s.
proc model::sink_levels {path rise_time fall_time} {
    set data      [read_data $path 10]
    set times     [column $data time]
    set errors    [column $data error]
    set decisions [column $data decision]
    set currents  [column $data current]
    set start     [lindex $times 0]
    if {$fall_time <= $rise_time || $fall_time >= [lindex $times end]} {
        error "fall at $fall_time s outside the rise and the end of $path"
    }
    if {[lindex $decisions 0] >= 0.5} {error "sink on at the start of $path"}
    if {[interpolate $times $decisions $rise_time] >= 0.5} {
        error "sink not off before the rise in $path"
    }

    # levels and current on the triangle
    set on [crossing $times $decisions 0.5 1 $start]
    if {$on eq "" || $on >= $rise_time} {error "sink never turned on on the ramp in $path"}
    set off [crossing $times $decisions 0.5 -1 $on]
    if {$off eq "" || $off >= $rise_time} {error "sink never turned off on the ramp in $path"}
    set trip [interpolate $times $errors $on]
    set stop [interpolate $times $errors $off]
    if {$stop <= 0 || $stop > $trip} {
        error "trip at [format %.4g $trip] V and stop at [format %.4g $stop] V of VREF in $path"
    }
    set top ""
    foreach time $times value $errors current $currents {
        if {$time >= $rise_time} break
        if {$top eq "" || $value > $top} {
            set top $value
            set top_current $current
        }
    }
    if {$top_current <= 0} {error "sink current of [format %.4g $top_current] A at the top in $path"}

    # delays on the rise and on the fall
    set crossed [crossing $times $errors $trip 1 $rise_time]
    set turned  [crossing $times $decisions 0.5 1 $rise_time]
    if {$crossed eq "" || $turned eq "" || $turned >= $fall_time} {error "no trip on the rise in $path"}
    if {$turned < $crossed} {error "sink on below the trip level on the rise in $path"}
    set dropped [crossing $times $errors $stop -1 $fall_time]
    set released [crossing $times $decisions 0.5 -1 $fall_time]
    if {$dropped eq "" || $released eq ""} {error "no stop on the fall in $path"}
    if {$released < $dropped} {error "sink off above the stop level on the fall in $path"}
    return [list $trip $stop $top_current [expr {$turned - $crossed}] [expr {$released - $dropped}]]
}

# ----------------------------------------------------------------------------
# Auxiliary OTA boost and pass gate limit
# ----------------------------------------------------------------------------

# Extra tail of the boost against VREF less VOUT, as a line clipped at zero
# and at its largest value: the largest extra of the sweep, and the line
# through the points from 10 to 60 % of it. Returns {onset gain largest} in
# V, A/V and A.
proc model::boost_law {errors extras} {
    if {[llength $errors] != [llength $extras]} {error "boost sweep columns differ in length"}
    set largest [tcl::mathfunc::max {*}$extras]
    if {$largest <= 0} {error "the boost never draws current"}
    set xs {}
    set ys {}
    foreach error $errors extra $extras {
        if {$error <= 0 && $extra >= 0.1 * $largest} {
            error "the boost draws [format %.3g $extra] A at an error of [format %.3g $error] V"
        }
        if {$extra >= 0.1 * $largest && $extra <= 0.6 * $largest} {
            lappend xs $error
            lappend ys $extra
        }
    }
    if {[llength $xs] < 3} {error "too few points on the boost's rise"}
    lassign [linear_fit $xs $ys] gain intercept
    if {$gain <= 0} {error "the boost falls as the error grows"}
    return [list [expr {-$intercept / $gain}] $gain $largest]
}

# Exponent of the OTA's transconductance on its tail. The OTA's current is
# taken as I_t tanh(gm (I_t / I_0)^p e / I_t), with I_t = I_0 + extra. gm is
# the slope of the current without the boost within 5 mV of zero, and p the
# value from 0 to 1.5 that best fits the current with the boost wherever the
# boost draws 5 % of its largest current or more.
proc model::boost_exponent {errors with_boost without_boost extras tail} {
    set xs {}
    set ys {}
    foreach error $errors current $without_boost {
        if {abs($error) <= 5e-3} {
            lappend xs $error
            lappend ys $current
        }
    }
    lassign [linear_fit $xs $ys] gm
    if {$gm <= 0} {error "OTA current falls as the error grows"}
    set largest [tcl::mathfunc::max {*}$extras]
    set best ""
    for {set step 0} {$step <= 150} {incr step} {
        set exponent [expr {$step / 100.0}]
        set sum 0.0
        set count 0
        foreach error $errors current $with_boost extra $extras {
            if {$extra < 0.05 * $largest} continue
            set total [expr {$tail + $extra}]
            set law [expr {$total * tanh($gm * ($total / $tail) ** $exponent * $error / $total)}]
            set sum [expr {$sum + ($law - $current) ** 2}]
            incr count
        }
        if {!$count} {error "no point with the boost on"}
        if {$best eq "" || $sum < [lindex $best 0]} {set best [list $sum $exponent]}
    }
    return [lindex $best 1]
}

# Delays of the boost from rows of error and extra tail through one step of
# the error up and back, against level, the extra tail of the DC law at the
# step's error. The boost can oscillate while the error is held, so the delay
# on is taken to the first time the extra reaches half the level, and the
# delay off to the last time it is above half the level, or none if that
# comes before the error falls. Both are counted from the error's edges at
# their midpoints. Returns {on off} in s.
proc model::boost_delays {times errors extras level} {
    if {$level <= 0} {error "no extra tail at the step's error"}
    set low [lindex $errors 0]
    set high [tcl::mathfunc::max {*}$errors]
    if {$high - $low < 1e-3} {error "no step of the error"}
    set middle [expr {0.5 * ($low + $high)}]
    set rise [crossing $times $errors $middle 1 [lindex $times 0]]
    set fall [crossing $times $errors $middle -1 $rise]
    if {$fall eq ""} {error "the error never steps back"}
    set half [expr {0.5 * $level}]
    if {[interpolate $times $extras $rise] >= $half} {error "extra tail already on before the step"}
    set on [crossing $times $extras $half 1 $rise]
    if {$on eq "" || $on > $fall} {error "extra tail never rose during the step"}
    set last ""
    for {set index 0} {$index < [llength $times]} {incr index} {
        if {[lindex $extras $index] >= $half} {set last $index}
    }
    if {$last == [llength $times] - 1} {error "extra tail never fell after the step"}
    set above [lindex $extras $last]
    set below [lindex $extras $last+1]
    set start [lindex $times $last]
    set off [expr {$start + ([lindex $times $last+1] - $start) * ($above - $half) / ($above - $below)}]
    return [list [expr {$on - $rise}] [expr {max(0.0, $off - $fall)}]]
}

# Floor on the pass VSG that the gate limit sets: the gate at which the
# limit draws the OTA's whole tail, below VIN. The OTA can pull the gate no
# higher, so the model holds VSG at or above it.
proc model::limit_floor {gates supplies currents tail} {
    if {[lindex $currents 0] >= $tail} {error "the limit draws the tail at the lowest gate"}
    set level [crossing $gates $currents $tail 1 [lindex $gates 0]]
    if {$level eq ""} {error "the limit never draws the tail"}
    return [expr {[interpolate $gates $supplies $level] - $level}]
}

# Units of the array netlist that are power_unit_lift cells, whose lift port
# must be on lift. The model turns them on from the bottom of the code, so
# they must be its lowest units.
proc model::lifted_units {path} {
    if {![file readable $path]} {error "no array netlist $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set units {}
    foreach line [split $text \n] {
        if {[regexp {^xunit_(\d+)\s+(\S+)\s+\S+\s+(\S+)\s.*\spower_unit_lift\s*$} $line -> unit on lift]} {
            if {$lift ne "lift"} {error "unit $unit has its lift port on $lift in $path"}
            if {$on ne "therm_$unit"} {error "unit $unit on lift is switched by $on in $path"}
            lappend units $unit
        }
    }
    if {![llength $units]} {error "no unit on lift in $path"}
    set expected 0
    foreach unit [lsort -integer $units] {
        if {$unit != $expected} {error "unit $unit on lift is not among the lowest in $path"}
        incr expected
    }
    return [llength $units]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Text of a SPICE file with every .include inlined, relative paths taken
# from the including file, and $ROOT set to the project root.
proc model::flatten {path} {
    variable root
    if {![file readable $path]} {error "no SPICE file $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {set name [file join $folder $name]}
            lappend lines "* from $name" [flatten $name]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines \n]
}

# A deck of benches/model completed for one corner: title, header, netlist,
# extra text, then the deck's own lines with its includes inlined.
proc model::complete {deck target header netlist {extra ""}} {
    set text [flatten $deck]
    set lines [split $text \n]
    set out [open $target w]
    puts $out [lindex $lines 0]
    puts $out ".include $header"
    puts $out ".include $netlist"
    if {$extra ne ""} {puts $out $extra}
    puts $out [join [lrange $lines 1 end] \n]
    close $out
}

proc model::spice {deck folder log} {
    set status [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {error "ngspice failed on $deck: $message"}
    foreach pattern {{^Error} {[Ff]atal} {simulation interrupted} {Timestep too small}} {
        if {[regexp -line $pattern $text line]} {error "ngspice on $deck: $line"}
    }
}

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

# Parameters of gyre_model from the block decks, as a dict of name and value.
proc model::characterise {folder header netlist} {
    variable root
    set decks [file join $root benches model]
    foreach name {aux_open aux_limit aux_boost gate_limit array_step comparator_offset undershoot_clamp output_sink} {
        complete [file join $decks $name.sp] [file join $folder $name.sp] $header $netlist
        spice $name.sp $folder $name.log
    }

    # working point at 0.6 mA
    set point [read_data point.dat 1]
    set vsg0   [lindex [column $point vsg_v] 0]
    set vout0  [lindex [column $point vout_v] 0]
    set vref0  [lindex [column $point vref_v] 0]
    set vtap0  [lindex [column $point vtap_v] 0]
    set tail   [expr {abs([lindex [column $point tail_a] 0])}]

    # gate network and OTA
    set gate [read_data gate.dat 10]
    set frequency [column $gate frequency]
    lassign [gate_network $frequency [column $gate z_re] [column $gate z_im] 50e3 10e6] \
        ro gate_c lag_r lag_c
    set ota [read_data ota.dat 10]
    set a0 [lindex [column $ota a_re] 0]
    set gm [expr {$a0 / $ro}]
    set rest [expr {$vsg0 - $a0 * ($vref0 - $vout0)}]

    # pass device, fitted over 0.2 to 3.4 mA
    set pass [read_data pass.dat 10]
    set vsgs {}
    set currents {}
    set sense_i {}
    set sense_v {}
    foreach vsg [column $pass vsg] current [column $pass pass] vsense [column $pass vsense] {
        if {$current >= 0.19e-3 && $current <= 3.41e-3} {
            lappend vsgs $vsg
            lappend currents $current
        }
        if {$current >= 0.29e-3 && $current <= 1.21e-3} {
            lappend sense_i $current
            lappend sense_v $vsense
        }
    }
    lassign [inversion_fit $vsgs $currents] pass_is vt slope
    lassign [linear_fit $sense_i $sense_v] sense_r sense_v0
    set sense_tau [time_constant [interpolate $frequency [column $gate sense_re] 1e6] \
                       [interpolate $frequency [column $gate sense_im] 1e6] 1e6]
    set gm_pass [inversion_gm $pass_is $vt $slope $vsg0]

    # boost and gate limit
    set with_boost [read_data boost_on.dat 10]
    set without_boost [read_data boost_off.dat 10]
    set boost_errors [column $with_boost error]
    if {$boost_errors ne [column $without_boost error]} {error "boost sweeps differ"}
    set extras [column $with_boost extra]
    lassign [boost_law $boost_errors $extras] boost_onset boost_gain boost_max
    set boost_exp [boost_exponent $boost_errors [column $with_boost ota] [column $without_boost ota] \
                       $extras $tail]
    set boost_step [read_data boost_step.dat 100]
    set step_error [tcl::mathfunc::max {*}[column $boost_step error]]
    set step_level [expr {min($boost_max, $boost_gain * ($step_error - $boost_onset))}]
    lassign [boost_delays [column $boost_step time] [column $boost_step error] \
                 [column $boost_step extra] $step_level] boost_on boost_off
    set gate_limit [read_data gate_limit.dat 10]
    set vsg_floor [limit_floor [column $gate_limit v-sweep] [column $gate_limit supply] \
                       [column $gate_limit current] $tail]

    set limit [read_data limit.dat 1]
    set vsg_max [lindex [column $limit vsg_v] 0]
    set pass_limit [lindex [column $limit limit_a] 0]

    # tap
    set tap [read_data tap.dat 10]
    set tap_frequency [column $tap frequency]
    set tap_ratio [lindex [column $tap tap_re] 0]
    set tap_tau [time_constant [interpolate $tap_frequency [column $tap tap_re] 1e6] \
                     [interpolate $tap_frequency [column $tap tap_im] 1e6] 1e6]

    # array units
    set unit [read_data unit.dat 1]
    set unit_i [expr {-[lindex [column $unit op1.unit_a] 0]}]
    set unit_vsd [lindex [column $unit op1.vsd_v] 0]
    set unit_r [expr {0.1 / ([lindex [column $unit op3.high_a] 0] - [lindex [column $unit op2.low_a] 0])}]
    if {$unit_r <= 0} {error "unit output resistance is not positive"}
    set step [read_data step.dat 100]
    set total {}
    foreach rest_a [column $step rest_a] step_a [column $step step_a] {
        lappend total [expr {-($rest_a + $step_a)}]
    }
    lassign [kick [column $step time] $total 1e-6 15] array_kick kick_tau

    # comparator
    set comparator [read_data comparator.dat 100]
    set offset [threshold [column $comparator time] [column $comparator difference] \
                    [column $comparator decision] 1e-6]

    # undershoot clamp, the deck's fast fall at 270 us, and the units it lifts
    lassign [clamp_levels undershoot_clamp.dat 270e-6] lift_trip lift_release lift_delay
    set lift_units [lifted_units [file join $root spice power_array.spice]]

    # output sink, the deck's fast rise at 130 us and its fall at 132 us
    lassign [sink_levels output_sink.dat 130e-6 132e-6] sink_trip sink_stop sink_i sink_on sink_off

    return [dict create \
        OTA_GM $gm OTA_RO $ro OTA_TAIL $tail OTA_OFFSET 0.0 VSG_REST $rest \
        GATE_C $gate_c LAG_R $lag_r LAG_C $lag_c \
        BOOST_ONSET $boost_onset BOOST_GAIN $boost_gain BOOST_MAX $boost_max BOOST_EXP $boost_exp \
        BOOST_ON_DELAY $boost_on BOOST_OFF_DELAY $boost_off VSG_FLOOR $vsg_floor \
        PASS_IS $pass_is PASS_VT $vt PASS_SLOPE $slope PASS_LIMIT $pass_limit VSG_MAX $vsg_max \
        SENSE_R $sense_r SENSE_V0 $sense_v0 SENSE_TAU $sense_tau \
        TAP_RATIO $tap_ratio TAP_TAU $tap_tau COMP_OFFSET $offset \
        UNIT_I $unit_i UNIT_R $unit_r UNIT_VSD $unit_vsd ARRAY_KICK $array_kick KICK_TAU $kick_tau \
        LIFT_TRIP $lift_trip LIFT_RELEASE $lift_release LIFT_DELAY $lift_delay LIFT_UNITS $lift_units \
        SINK_TRIP $sink_trip SINK_STOP $sink_stop SINK_I $sink_i \
        SINK_ON_DELAY $sink_on SINK_OFF_DELAY $sink_off \
        _gm_pass $gm_pass _a0 $a0 _vtap $vtap0]
}

proc model::write_parameters {parameters path} {
    set items {}
    dict for {name value} $parameters {
        if {[string match _* $name]} continue
        if {[string is integer -strict $value]} {
            lappend items [format "  .%-12s (%d)" $name $value]
        } else {
            lappend items [format "  .%-12s (%.6e)" $name $value]
        }
    }
    set handle [open $path w]
    puts $handle [join $items ",\n"]
    close $handle
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

# Compiles and runs the testbench with the parameters in folder, with extra
# plusargs. Returns the data file.
proc model::run_model {folder sequence vdd stop_us every_ns {name ""} {extra {}}} {
    variable root
    if {$name eq ""} {set name model_$sequence}
    set image [file join $folder gyre_model_tb.vvp]
    exec iverilog -g2012 -I $folder -o $image \
        [file join $root benches model gyre_model_tb.sv] \
        [file join $root rtl gyre_model.sv] [file join $root rtl gyre_ctrl.sv] 2>@1
    set data [file join $folder $name.dat]
    file delete $data
    exec vvp -n $image +record=$sequence +data=$data +vdd=$vdd +stop_us=$stop_us \
        +every_ns=$every_ns {*}$extra >[file join $folder $name.log] 2>@1
    if {![file exists $data]} {error "model run $sequence wrote no data"}
    return $data
}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

# Radix-2 FFT of a real list whose length is a power of two. Returns the
# complex bins as a flat list of re im pairs.
proc model::fft {values} {
    set count [llength $values]
    if {$count < 2 || ($count & ($count - 1)) != 0} {error "FFT length $count is not a power of two"}
    set bits 0
    while {(1 << $bits) < $count} {incr bits}
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$index & (1 << $bit)} {set reversed [expr {$reversed | (1 << ($bits - 1 - $bit))}]}
        }
        lset re $reversed [expr {double([lindex $values $index])}]
    }
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2 * $pi / $size}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set offset 0} {$offset < $half} {incr offset} {
                set wr [expr {cos($angle * $offset)}]
                set wi [expr {sin($angle * $offset)}]
                set top [expr {$start + $offset}]
                set bottom [expr {$top + $half}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }
    set bins {}
    foreach r $re i $im {lappend bins $r $i}
    return $bins
}

# One-sided amplitude spectrum of a uniformly sampled waveform, mean removed
# and Hann windowed, so a sine of amplitude A reads A at its bin. Returns
# rows {frequency amplitude} up to half the sample rate.
proc model::spectrum {values step} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set pi [expr {acos(-1)}]
    set windowed {}
    set index 0
    foreach value $values {
        lappend windowed [expr {($value - $mean) * 0.5 * (1 - cos(2 * $pi * $index / $count))}]
        incr index
    }
    set bins [fft $windowed]
    set rows {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set r [lindex $bins [expr {2 * $bin}]]
        set i [lindex $bins [expr {2 * $bin + 1}]]
        lappend rows [list [expr {$bin / ($count * $step)}] [expr {4.0 * hypot($r, $i) / $count}]]
    }
    return $rows
}

# Largest tones of a spectrum: local peaks, largest first.
proc model::tones {rows count} {
    set peaks {}
    for {set index 1} {$index < [llength $rows] - 1} {incr index} {
        set value [lindex $rows $index 1]
        if {$value > [lindex $rows [expr {$index - 1}] 1] && $value >= [lindex $rows [expr {$index + 1}] 1]} {
            lappend peaks [lindex $rows $index]
        }
    }
    if {![llength $peaks]} {error "spectrum has no peak"}
    return [lrange [lsort -real -decreasing -index 1 $peaks] 0 [expr {$count - 1}]]
}

# Samples of values at a uniform step from start, count of them.
proc model::resample {times values start step count} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        lappend samples [interpolate $times $values [expr {$start + $index * $step}]]
    }
    return $samples
}

# Lowest and highest value, and the mean, of each window {from to}.
proc model::windows {times values windows} {
    set result {}
    foreach window $windows {
        lassign $window from to
        set low [minimum $times $values $from $to]
        set negated {}
        foreach value $values {lappend negated [expr {-$value}]}
        set high [expr {-[minimum $times $negated $from $to]}]
        lappend result [list $low $high [average $times $values $from $to]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Long records
# ----------------------------------------------------------------------------

proc model::plot {data png title columns ylabel {xrange ""}} {
    set script "set terminal pngcairo size 900,420 font ',10'
set output '$png'
set title \"$title\"
set xlabel 'time (us)'
set ylabel '$ylabel'
set grid
set key off
"
    if {$xrange ne ""} {append script "set xrange \[$xrange\]\n"}
    append script "plot '$data' using (\$1*1e6):$columns with lines lw 1\n"
    exec gnuplot << $script
}

# Undershoot of a wake at wake_time against the 5 us before it, the highest
# VOUT against 1.2 V, the time lift is high and the number of its rises, up
# to end_time. Returns them in mV, mV, us and a count. A lift still high at
# end_time would cut the time short, so it fails.
proc model::wake {data wake_time end_time} {
    set times [column $data time]
    set vout  [column $data vout]
    set lift  [column $data lift]
    if {[interpolate $times $lift $end_time] != 0} {error "lift still high at the end of the wake"}
    lassign [lindex [windows $times $vout [list [list $wake_time $end_time]]] 0] - highest
    set lift_time [expr {[average $times $lift $wake_time $end_time] * ($end_time - $wake_time)}]
    set rises 0
    set time $wake_time
    while {[set time [crossing $times $lift 0.5 1 $time]] ne "" && $time <= $end_time} {
        incr rises
    }
    return [list [expr {1e3 * [undershoot $times $vout $wake_time $end_time]}] \
                 [expr {1e3 * ($highest - 1.2)}] [expr {1e6 * $lift_time}] $rises]
}

# Table rows of a parameter file written by write_parameters
proc model::parameter_rows {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {\.(\w+)\s+\(([^)]+)\)} $line -> name value]} {
            lappend rows [format "| %s | %.4g |" $name $value]
        }
    }
    if {![llength $rows]} {error "no parameters in $path"}
    return [join $rows \n]
}

# Runs the load, supply and ripple records with the parameters in folder,
# and writes the record page and its plots.
proc model::records {folder page plots run} {
    variable root
    set svh [file join $folder gyre_model_params.svh]
    if {![file readable $svh]} {error "no model parameters in $folder"}
    file mkdir $plots

    # load sequence: 0.1, 3.4 and 10 mA, 100 us each, ten cycles
    set data [run_model $folder load 1.8 3060 20 record_load]
    set load [read_data $data 1000]
    set times [column $load time]
    set vout [column $load vout]
    set load_rows {}
    foreach {name level from} {0.1 0.1e-3 0 3.4 3.4e-3 100e-6 10 10e-3 200e-6} {
        set worst_low ""
        set worst_high ""
        set means {}
        for {set cycle 1} {$cycle < 10} {incr cycle} {
            set start [expr {60e-6 + $cycle * 300e-6 + $from}]
            lassign [lindex [windows $times $vout [list [list $start [expr {$start + 100e-6}]]]] 0] low high mean
            if {$worst_low eq "" || $low < $worst_low} {set worst_low $low}
            if {$worst_high eq "" || $high > $worst_high} {set worst_high $high}
            lassign [lindex [windows $times $vout [list [list [expr {$start + 50e-6}] [expr {$start + 100e-6}]]]] 0] - - settled
            lappend means $settled
        }
        lappend load_rows [list $name [expr {1e3 * ($worst_low - 1.2)}] [expr {1e3 * ($worst_high - 1.2)}] \
                               [expr {1e3 * ([tcl::mathfunc::min {*}$means] - 1.2)}] [expr {1e3 * ([tcl::mathfunc::max {*}$means] - 1.2)}]]
    }
    plot $data [file join $plots model_load.png] "Model, load sequence 0.1, 3.4 and 10 mA at tt (make model-records)" \
        2 "VOUT (V)" "600:1500"

    # wake: 10 uA sleep from 60 us, 3.4 mA at 160 us
    set data [run_model $folder wake 1.8 200 2 record_wake]
    lassign [wake [read_data $data 1000] 160e-6 200e-6] wake_mv wake_peak_mv lift_us lift_rises
    puts [format "wake undershoot %.2f mV, lift high %.2f us, rising edges of lift %d (model, tt)" $wake_mv $lift_us $lift_rises]
    set pulsing ""
    if {$lift_rises > 1} {
        set pulsing "The release of \`lift\` removes more current than the clamp's hysteresis spans, so VOUT falls back past the trip level and \`lift\` pulses again while the code is still 0. "
    }
    plot $data [file join $plots model_wake.png] "Model, wake from 10 uA to 3.4 mA at tt (make model-records)" \
        2 "VOUT (V)" "150:200"

    # supply sequence
    set data [run_model $folder supply 1.8 2800 20 record_supply]
    set supply [read_data $data 1000]
    set times [column $supply time]
    set vout [column $supply vout]
    set supply_rows {}
    foreach {name from to} {
        "1.8 to 1.9 V step, 1 us edge"  100e-6 300e-6
        "1.9 to 1.8 V step, 1 us edge"  300e-6 400e-6
        "1.8 to 1.7 V step, 1 us edge"  400e-6 500e-6
        "1.7 to 1.8 V step, 1 us edge"  500e-6 550e-6
        "1.8 to 1.62 V step, 1 us edge" 550e-6 600e-6
        "ramp 1.62 to 1.98 V over 2 ms" 620e-6 2600e-6
    } {
        set before [average $times $vout [expr {$from - 20e-6}] $from]
        lassign [lindex [windows $times $vout [list [list $from $to]]] 0] low high
        lappend supply_rows [list $name [expr {1e3 * ($low - $before)}] [expr {1e3 * ($high - $before)}]]
    }
    plot $data [file join $plots model_supply.png] "Model, supply steps and ramp at 3.4 mA, tt (make model-records)" \
        2 "VOUT (V)"

    # ripple spectrum at 3.4 mA, 16384 samples of 50 ns after 200 us
    set data [run_model $folder ripple 1.8 1030 10 record_ripple]
    set ripple [read_data $data 1000]
    set samples [resample [column $ripple time] [column $ripple vout] 200e-6 50e-9 16384]
    set rows [spectrum $samples 50e-9]
    set handle [open [file join $folder ripple_spectrum.dat] w]
    puts $handle "frequency amplitude"
    foreach row $rows {puts $handle [join $row " "]}
    close $handle
    set peak_to_peak [expr {1e3 * ([tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples])}]
    set tones [tones $rows 5]
    exec gnuplot << "set terminal pngcairo size 900,420 font ',10'
set output '[file join $plots model_ripple.png]'
set title 'Model, VOUT spectrum at 3.4 mA, tt (make model-records)'
set xlabel 'frequency (MHz)'
set ylabel 'amplitude (mV)'
set logscale y
set xrange \[0:3\]
set grid
set key off
plot '[file join $folder ripple_spectrum.dat]' using (\$1*1e-6):(\$2*1e3) every ::1 with lines lw 1
"

    # record page
    set handle [open $page w]
    puts $handle "# GYRE real-number model records

Written by \`make model-runs\` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from the model (\`rtl/gyre_model.sv\`, \`benches/model/gyre_model_tb.sv\`) with the tt parameters of $run. Every figure on this page comes from the model, not from a transistor simulation.

## 1. Model

The model integrates the regulator's equations at a fixed 1 ns step around the controller \`rtl/gyre_ctrl.sv\` itself, so the controller's own rules, the faster count-down while the release clamp holds included, act in every record. The OTA drives the pass gate with I_t tanh(gm (I_t / I_tail)^p (VREF - VOUT) / I_t) against its output resistance, the gate capacitance and the lag branch, where I_t is its tail, OTA_TAIL, plus the boost's extra tail. The boost turns on BOOST_ON_DELAY after VREF - VOUT exceeds BOOST_ONSET and off BOOST_OFF_DELAY after it falls below, and while on draws BOOST_GAIN (VREF - VOUT - BOOST_ONSET), at most BOOST_MAX. The gate limit holds VSG at or above VSG_FLOOR while \`assist_en\` is high. The pass current follows I_s ln(1 + exp((VSG - V_t) / S))^2 up to the current limit. Each array unit is a current source with its output resistance, less the on-level kick of units that turn on. The undershoot clamp compares VOUT less VREF with its trip and release levels and raises \`lift\` after its delay while \`assist_en\` is high and the code is 0. \`lift\` turns the lowest LIFT_UNITS units of the array on together with the code's units. The output sink's comparator turns on SINK_ON_DELAY after VOUT less VREF exceeds SINK_TRIP and off SINK_OFF_DELAY after it falls below SINK_STOP, and while \`assist_en\` is high and the code is 0 the sink draws SINK_I, which the switch sets from VIN. The sense voltage and the tap each pass a first-order filter, and the comparator decides at the falling clock edge with its offset. The output node carries 10 nF with 20 mOhm in series. The table below gives the parameters of this run in SI units (A, V, Ohm, F, s), characterised at tt by the model bench from the block decks in \`benches/model/\`. The release clamp trip (1.05 and 1.04 of VREF) and the discharge resistance are design values, not characterised. The undershoot clamp's levels (LIFT_TRIP and LIFT_RELEASE, VOUT less VREF) and its delay on a fall of 0.34 mV/ns (LIFT_DELAY) come from \`benches/model/undershoot_clamp.sp\`, and LIFT_UNITS is counted in \`spice/power_array.spice\`. The sink's levels, current and delays (a rise of 0.34 mV/ns and a fall of 40 mV/us) come from \`benches/model/output_sink.sp\`. The boost's line is fitted from 10 to 60 % of its largest extra tail over a sweep of the error up to 60 mV, p from the OTA's current with the boost over the same sweep, and its delays from a 20 mV step of the error to half the extra tail (\`benches/model/aux_boost.sp\`). VSG_FLOOR is VIN less the gate at which the limit draws OTA_TAIL (\`benches/model/gate_limit.sp\`).

| Parameter | Value |
|---|---|
[parameter_rows $svh]

## 2. Load sequence

The load cycles through 0.1, 3.4 and 10 mA, 100 us at each level with 100 ns edges, ten times at 1.8 V. The table below gives, for each level, the extremes of VOUT against 1.2 V over the nine last cycles and the range of the mean over the second half of each level (\`doc/plots/model_load.png\`).

| Level (mA) | Lowest (mV) | Highest (mV) | Settled mean, least (mV) | Settled mean, greatest (mV) |
|---|---|---|---|---|"
    foreach row $load_rows {
        lassign $row name low high least greatest
        puts $handle [format "| %s | %.2f | %.2f | %.2f | %.2f |" $name $low $high $least $greatest]
    }
    puts $handle [format "
## 3. Wake from sleep

The load sleeps at 10 uA from 60 us and wakes to 3.4 mA at 160 us with a 100 ns edge, at 1.8 V, the sleep and wake of the \`wake\` bench, which runs them 30 us earlier after a 10 us reference ramp instead of the 40 us soft start of the model's sequences (\`doc/plots/model_wake.png\`). The table below gives the undershoot against the mean of the 5 us before the wake, the highest VOUT against 1.2 V, and the time that \`lift\` is high with the number of its pulses, each from 160 to 200 us.

| Figure | Value |
|---|---|
| Undershoot | %.2f mV |
| Highest VOUT | %.2f mV |
| \`lift\` high | %.2f us |
| \`lift\` pulses | %d |

%sThe model's array takes the on-level kick only of units turned on beside units already on, so the units that \`lift\` turns on from sleep take none. The model's wake through the \`wake\` bench's own sequence is compared with the transistors in section 7." $wake_mv $wake_peak_mv $lift_us $lift_rises $pulsing]
    puts $handle "
## 4. Supply sequence

At 3.4 mA the supply steps by 100 mV with 1 us edges around 1.8 V and then ramps from 1.62 to 1.98 V over 2 ms. The table below gives the excursion of VOUT against its mean over the 20 us before each event (\`doc/plots/model_supply.png\`).

| Event | Lowest (mV) | Highest (mV) |
|---|---|---|"
    foreach row $supply_rows {
        lassign $row name low high
        puts $handle [format "| %s | %.2f | %.2f |" $name $low $high]
    }
    puts $handle "
The model holds the pass device's current against its VSG alone, with no output conductance, so its supply rejection comes from the units' output resistance and the loop. It is an upper bound on rejection, not a line-regulation figure.

## 5. Ripple spectrum

VOUT at 3.4 mA and 1.8 V is sampled every 50 ns for 819 us after 200 us, Hann windowed, and transformed (\`doc/plots/model_ripple.png\`). The peak-to-peak ripple over the window is [format %.2f $peak_to_peak] mV. The largest tones are listed below.

| Frequency (kHz) | Amplitude (mV) |
|---|---|"
    foreach tone $tones {
        puts $handle [format "| %.1f | %.3f |" [expr {1e-3 * [lindex $tone 0]}] [expr {1e3 * [lindex $tone 1]}]]
    }
    puts $handle "
The model settles into a dither whose fundamental is the largest tone above. The transistor circuit can dither over three codes, because a unit that turns on kicks \`vgon\` and the sense settles late. The model's first-order kick does not always reproduce that dither, so its ripple does not stand in for the \`ripple\` row. Section 7 compares the two at three corners."
    close $handle
}

# ----------------------------------------------------------------------------
# Output noise estimate
# ----------------------------------------------------------------------------

# Runs benches/model/aux_noise.sp in folder and writes the noise section.
proc model::noise {folder page} {
    variable root
    file mkdir $folder
    set deck [file join $folder aux_noise.sp]
    set handle [open $deck w]
    puts $handle [flatten [file join $root benches model aux_noise.sp]]
    close $handle
    set here [pwd]
    cd $folder
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] .spiceinit
    spice aux_noise.sp $folder aux_noise.log
    set spectrum [read_data noise_spectrum.dat 10]
    set total [lindex [column [read_data noise_total.dat 1] onoise_total] 0]
    cd $here

    set frequencies [column $spectrum frequency]
    set densities [column $spectrum density]
    set at_100k [interpolate $frequencies $densities 100e3]
    set at_10k [interpolate $frequencies $densities 10e3]
    set handle [open $page w]
    puts $handle "## 6. Output noise estimate

ngspice has no periodic noise analysis, so the output noise is estimated with \`.noise\` on the auxiliary loop at its working point (\`benches/model/aux_noise.sp\`, \`make model-noise\`, schematic netlists at tt): the auxiliary LDO with its bias and comparator load, 3.4 mA of load of which the array's 2.8 mA is its DC current, and the 10 nF output capacitor with 20 mOhm. The clocked comparator and the dither make no noise in this analysis, and the reference source is taken as noiseless behind its 300 Ohm. The table below gives the estimate.

| Figure | Value |
|---|---|
| Integrated output noise, 10 Hz to 1 MHz | [format %.1f [expr {1e6 * $total}]] uV rms |
| Density at 100 kHz | [format %.1f [expr {1e9 * $at_100k}]] nV/sqrt(Hz) |
| Density at 10 kHz | [format %.1f [expr {1e9 * $at_10k}]] nV/sqrt(Hz) |

These are estimates from \`.noise\` of a schematic simulation, not measurements of the clocked circuit."
    close $handle
}

# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

# Values within 1e-9 of zero are rounding residue of a midpoint and print as 0.
proc model::figure {name value} {
    if {abs($value) < 1e-9} {set value 0.0}
    puts [format "%s = %.6g" $name $value]
}

proc model::bench {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {error "$name is not set"}
    }
    set folder $::env(SIGNOFF_DIR)
    file mkdir $folder
    cd $folder
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] .spiceinit

    set parameters [characterise $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    write_parameters $parameters [file join $folder gyre_model_params.svh]

    # transistor load step, whole circuit with the controller in d_cosim
    complete [file join $root benches model load_step.sp] load_step.sp \
        $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
    spice load_step.sp $folder load_step.log
    set circuit [read_data load_step.dat 100]
    set circuit_mv [expr {1e3 * [undershoot [column $circuit time] [column $circuit v(vout)] 55e-6 70e-6]}]

    # model through the same step
    set data [read_data [run_model $folder step $::env(SIGNOFF_VDD) 70 5] 100]
    set model_mv [expr {1e3 * [undershoot [column $data time] [column $data vout] 55e-6 70e-6]}]

    puts "transistor undershoot [format %.3f $circuit_mv] mV (load_step.sp in this folder)"
    figure undershoot_error_mv        [expr {abs($model_mv - $circuit_mv)}]
    figure model_undershoot_mv        $model_mv
    figure model_ota_gm_us            [expr {1e6 * [dict get $parameters OTA_GM]}]
    figure model_ota_gain             [dict get $parameters _a0]
    figure model_gate_c_pf            [expr {1e12 * [dict get $parameters GATE_C]}]
    figure model_pass_gm_ms           [expr {1e3 * [dict get $parameters _gm_pass]}]
    figure model_pass_limit_ma        [expr {1e3 * [dict get $parameters PASS_LIMIT]}]
    figure model_tail_ua              [expr {1e6 * [dict get $parameters OTA_TAIL]}]
    figure model_unit_ua              [expr {1e6 * [dict get $parameters UNIT_I]}]
    figure model_unit_r_kohm          [expr {1e-3 * [dict get $parameters UNIT_R]}]
    figure model_comparator_offset_mv [expr {1e3 * [dict get $parameters COMP_OFFSET]}]
    figure model_lift_trip_mv         [expr {1e3 * [dict get $parameters LIFT_TRIP]}]
    figure model_lift_release_mv      [expr {1e3 * [dict get $parameters LIFT_RELEASE]}]
    figure model_lift_delay_ns        [expr {1e9 * [dict get $parameters LIFT_DELAY]}]
    figure model_lift_units           [dict get $parameters LIFT_UNITS]
    figure model_boost_onset_mv       [expr {1e3 * [dict get $parameters BOOST_ONSET]}]
    figure model_boost_max_ua         [expr {1e6 * [dict get $parameters BOOST_MAX]}]
    figure model_boost_exponent       [dict get $parameters BOOST_EXP]
    figure model_boost_on_delay_ns    [expr {1e9 * [dict get $parameters BOOST_ON_DELAY]}]
    figure model_vsg_floor_mv         [expr {1e3 * [dict get $parameters VSG_FLOOR]}]
    figure model_sink_trip_mv         [expr {1e3 * [dict get $parameters SINK_TRIP]}]
    figure model_sink_stop_mv         [expr {1e3 * [dict get $parameters SINK_STOP]}]
    figure model_sink_ua              [expr {1e6 * [dict get $parameters SINK_I]}]
    figure model_sink_on_delay_ns     [expr {1e9 * [dict get $parameters SINK_ON_DELAY]}]
    figure model_sink_off_delay_ns    [expr {1e9 * [dict get $parameters SINK_OFF_DELAY]}]
}

# ----------------------------------------------------------------------------
# Agreement with the transistors
# ----------------------------------------------------------------------------

variable model::corners {tt ss_cold ff_hot}

# Rail of a corner header written by signoff, from its ".param vdd=" line.
proc model::corner_vdd {path} {
    if {![file readable $path]} {error "no corner header $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [regexp -all -inline -line {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $text]
    if {[llength $found] != 2} {error "no single vdd in $path"}
    set vdd [lindex $found 1]
    if {![string is double -strict $vdd] || $vdd <= 0} {error "unreadable vdd '$vdd' in $path"}
    return [expr {double($vdd)}]
}

# One figure printed as "name = number" in the log of a run.
proc model::printed {path name} {
    set found [figures::parse [figures::text $path] [list $name] $path]
    if {![dict exists $found $name]} {error "$name not printed in $path"}
    return [dict get $found $name]
}

# Peak-to-peak value over [from, to]
proc model::peak_to_peak {times values from to} {
    lassign [lindex [windows $times $values [list [list $from $to]]] 0] low high
    return [expr {$high - $low}]
}

# The model with the parameters in folder through the wake and steady
# benches' sequences at vdd: 10 us reference ramp, sleep at 30 us and wake
# at 130 us read from 125 to 150 us, and the 3.4 mA ripple from 30 to 60 us.
# Returns {undershoot ripple lowest highest}: mV, mV and the range of the
# array code over the ripple's window.
proc model::bench_figures {folder vdd} {
    set data [read_data [run_model $folder wake $vdd 150 2 bench_wake \
                             {+ramp_us=10 +sleep_us=30 +wake_us=130}] 1000]
    set wake_mv [expr {1e3 * [undershoot [column $data time] [column $data vout] 130e-6 150e-6]}]
    set data [read_data [run_model $folder steady $vdd 60 2 bench_steady {+ramp_us=10}] 1000]
    set times [column $data time]
    set ripple_mv [expr {1e3 * [peak_to_peak $times [column $data vout] 30e-6 60e-6]}]
    lassign [lindex [windows $times [column $data code] {{30e-6 60e-6}}] 0] lowest highest
    return [list $wake_mv $ripple_mv [expr {int($lowest)}] [expr {int($highest)}]]
}

# Agreement page from the runs in folder: model_C (the model bench), wake_C
# and steady_C (the transistor benches) at each corner C, made with config.
proc model::agreement {folder config page} {
    variable corners
    set wake_rows {}
    set ripple_rows {}
    set misses {}
    set wider {}
    set widest 0.0
    set stopped {}
    foreach corner $corners {
        set parameters [file join $folder model_$corner spec model $corner]
        set wake [printed [file join $folder wake_$corner spec wake $corner run.log] undershoot_mv]
        set steady [file join $folder steady_$corner spec steady $corner]
        set ripple [printed [file join $steady run.log] ripple_mv]
        set low [expr {int([printed [file join $steady post.log] lower_code])}]
        set high [expr {int([printed [file join $steady post.log] upper_code])}]
        set model_run "`signoff sim $config model --corner $corner`"

        # a model bench that stopped leaves its reason and no parameters
        if {![file exists [file join $parameters gyre_model_params.svh]]} {
            set reason [string trim [figures::text [file join $parameters command.log]]]
            if {$reason eq ""} {error "model bench at $corner left neither parameters nor a reason"}
            lappend stopped [list $corner $reason]
            lappend misses $corner
            lappend wake_rows [format "| %s | %.2f | none | | missed, no model | `signoff sim %s wake --corner %s --samples 0` | %s |" \
                                   $corner $wake $config $corner $model_run]
            lappend ripple_rows [format "| %s | %.2f | %d to %d | none | | | `signoff sim %s steady --corner %s --samples 0` | %s |" \
                                     $corner $ripple $low $high $config $corner $model_run]
            puts "$corner: wake [format %.2f $wake] mV, ripple [format %.2f $ripple] mV, no model ($reason)"
            continue
        }
        set vdd [corner_vdd [file join $parameters header.spice]]
        lassign [bench_figures $parameters $vdd] model_wake model_ripple model_low model_high
        set difference [expr {$model_wake - $wake}]
        if {abs($difference) <= 5.0} {
            set verdict met
        } else {
            set verdict missed
            lappend misses $corner
        }
        lappend wake_rows [format "| %s | %.2f | %.2f | %+.2f | %s | `signoff sim %s wake --corner %s --samples 0` | %s |" \
                               $corner $wake $model_wake $difference $verdict $config $corner $model_run]
        set difference [expr {$model_ripple - $ripple}]
        if {abs($difference) > abs($widest)} {set widest $difference}
        if {$high - $low > $model_high - $model_low} {lappend wider $corner}
        lappend ripple_rows [format "| %s | %.2f | %d to %d | %.2f | %d to %d | %+.2f | `signoff sim %s steady --corner %s --samples 0` | %s |" \
                                 $corner $ripple $low $high $model_ripple $model_low $model_high $difference \
                                 $config $corner $model_run]
        puts [format "%s: wake %.2f mV (model %.2f mV), ripple %.2f mV (model %.2f mV)" \
                  $corner $wake $model_wake $ripple $model_ripple]
    }
    if {[llength $wider]} {
        set dither_note "The circuit dithers over more codes than the model at [join $wider { and }]."
    } else {
        set dither_note "The model dithers over as many codes as the circuit at every corner."
    }
    if {[llength $misses]} {
        set wake_verdict "The model misses the 5 mV target at [join $misses { and }]."
    } else {
        set wake_verdict "The model meets the 5 mV target at every corner."
    }
    foreach item $stopped {
        lassign $item corner reason
        regsub {^model\.tcl: } $reason {} reason
        append wake_verdict " At $corner the model bench stopped in its characterisation (\"$reason\"), so there is no model to compare."
    }

    set handle [open $page w]
    puts $handle "## 7. Agreement with the transistors

The model is run through the sequences of the \`wake\` and \`steady\` benches with the parameters that the model bench characterised at the same corner and rail. The transistor figures are \`undershoot_mv\` and \`ripple_mv\` of those benches, run nominal with aux_ldo and bias extracted and the other blocks as schematics. Every run named below was made by \`make model-runs\` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] into \`$folder\`.

The wake sleeps at 10 uA from 30 us after a 10 us reference ramp and wakes to 3.4 mA at 130 us with a 100 ns edge. The undershoot is taken against the mean of the 5 us before the wake, and the design target is the model within 5 mV of the transistors. The table below gives the figures.

| Corner | Transistors (mV) | Model (mV) | Model less transistors (mV) | Within 5 mV | Transistor run | Model parameters |
|---|---|---|---|---|---|---|
[join $wake_rows \n]

$wake_verdict

The ripple is the peak-to-peak VOUT at 3.4 mA from 30 to 60 us, with no target. The table below gives it with the range of the array code over the same window (\`lower_code\` and \`upper_code\` of the \`steady\` bench).

| Corner | Transistors (mV) | Codes | Model (mV) | Codes | Model less transistors (mV) | Transistor run | Model parameters |
|---|---|---|---|---|---|---|---|
[join $ripple_rows \n]

The model's ripple is at most [format %.2f [expr {abs($widest)}]] mV from the transistors'[expr {[llength $stopped] ? " at the corners with a model" : ""}]. $dither_note"
    close $handle
}

if {[info script] eq $::argv0} {
    if {[catch {
        switch -- [lindex $argv 0] {
            bench   {model::bench}
            records {model::records {*}[lrange $argv 1 end]}
            noise   {model::noise {*}[lrange $argv 1 end]}
            agreement {model::agreement {*}[lrange $argv 1 end]}
            default {error "usage: model.tcl bench | records FOLDER PAGE PLOTS RUN | noise FOLDER PAGE | agreement FOLDER CONFIG PAGE"}
        }
    } message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
