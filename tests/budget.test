# ============================================================================
# budget.test             tests of the quiescent budget table
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts budget.tcl]

# The budget_*.log cases are logs of the budget deck before the undershoot
# clamp, the output sink, the boost and the gate limit. Their lift_*, sink_*,
# boost_ua and limit_ua lines were added to them by hand, so their sum_ua
# lines leave those blocks out.
set cases [file join [file dirname [file normalize [info script]]] cases]
set root [file dirname [file dirname [file normalize [info script]]]]

proc case {corner} {
    return $corner=[file join $::cases budget_$corner.log]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A top level of two blocks, and copies of it with meters
set top {
.subckt gyre vin vss vout
xone vin vss mid one
xtwo mid vout vin vss two
vaux mid vout 0
.ends gyre
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test figures-known {printed figures, not the meas lines around them} -body {
    set found [budget::figures [file join $cases budget_tt.log] {bias_ua iq_ua vref_ua}]
    list [dict get $found bias_ua] [dict get $found iq_ua] [dict get $found vref_ua]
} -result {2.032448 43.375 2.999007}

test figures-missing-log {a missing log fails} -body {
    budget::figures [file join $cases no_such_run.log] {bias_ua}
} -returnCodes error -match glob -result {no log*}

test figures-garbled {a nan value fails} -body {
    budget::figures [file join $cases budget_garbled.log] {bias_ua clamp_ua}
} -returnCodes error -match glob -result {unreadable value 'nan' for clamp_ua*}

test figures-cut {a run stopped before its last figures fails} -body {
    budget::figures [file join $cases budget_cut.log] {bias_ua sum_ua}
} -returnCodes error -match glob -result {sum_ua not printed*}

test figures-twice {a figure printed twice fails} -body {
    set log [makeFile "bias_ua = 2.0\nbias_ua = 2.1" twice.log [temporaryDirectory]]
    budget::figures $log {bias_ua}
} -cleanup {
    removeFile twice.log [temporaryDirectory]
} -returnCodes error -match glob -result {bias_ua printed twice*}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

test table-known {rows at the three corners} -body {
    set lines [split [budget::table [list [case tt] [case ss_cold] [case ff_hot]]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lindex $lines 10] \
        [lindex $lines 18] [lindex $lines 21] [lindex $lines 22] [lindex $lines 23]
} -result [list 24 \
    {| Block | tt | ss_cold | ff_hot |} \
    {| `bias` (`xbias`), from VIN | 2.032 | 1.581 | 2.689 |} \
    {| `undershoot_clamp` (`xlift`), from VIN | 1.669 | 1.341 | 4.222 |} \
    {| Sum of the blocks | 38.084 | 31.545 | 65.206 |} \
    {| Supply less load, as `steady` computes it (`iq_ua`) | 43.375 | 31.727 | 63.599 |} \
    {| Reference input current, into the `vref` pin | 2.999 | 2.734 | 3.350 |} \
    {| Regulator consumption, `iq_ua` plus the reference input | 46.374 | 34.461 | 66.949 |}]

# iq_ua and vref_ua differ in each log, so a total that drops or repeats
# either term, or takes them from another corner, reads differently
test table-consumption {the total adds iq_ua and vref_ua of its own corner} -body {
    set folder [temporaryDirectory]
    set logs {}
    foreach {corner iq vref} {tt 40.0 2.5 ss_cold 30.0 0.25 ff_hot 60.0 25.0} {
        set text [string map [list 4.3375000000e+01 $iq 2.9990070000e+00 $vref] \
            [read_text [file join $cases budget_tt.log]]]
        lappend logs $corner=[makeFile $text consumption_$corner.log $folder]
    }
    lindex [split [budget::table $logs] \n] end
} -cleanup {
    foreach corner {tt ss_cold ff_hot} {removeFile consumption_$corner.log [temporaryDirectory]}
} -result {| Regulator consumption, `iq_ua` plus the reference input | 42.500 | 30.250 | 85.000 |}

test table-no-reference {a run without vref_ua fails the table} -body {
    set text [regsub -line {^vref_ua = .*$} [read_text [file join $cases budget_tt.log]] {}]
    set log [makeFile $text no_reference.log [temporaryDirectory]]
    budget::table [list tt=$log [case ss_cold] [case ff_hot]]
} -cleanup {
    removeFile no_reference.log [temporaryDirectory]
} -returnCodes error -match glob -result {vref_ua not printed*}

test table-corner-order {columns follow the corners, not the arguments} -body {
    lindex [split [budget::table [list [case ff_hot] [case tt] [case ss_cold]]] \n] 2
} -result {| `bias` (`xbias`), from VIN | 2.032 | 1.581 | 2.689 |}

test table-missing-corner {a corner without a run fails} -body {
    budget::table [list [case tt] [case ss_cold]]
} -returnCodes error -result {no run at ff_hot}

test table-unknown-corner {a corner outside the three fails} -body {
    budget::table [list [case tt] [case ss_cold] [case ff_hot] ss_hot=[file join $cases budget_tt.log]]
} -returnCodes error -result {unknown corner ss_hot}

test table-garbled {one garbled run fails the table} -body {
    budget::table [list tt=[file join $cases budget_garbled.log] [case ss_cold] [case ff_hot]]
} -returnCodes error -match glob -result {unreadable value*}

# ----------------------------------------------------------------------------
# Metered copy
# ----------------------------------------------------------------------------

test wiring-repository {the deck's copy wires the blocks as spice/gyre.spice} -body {
    budget::wiring [file join $root spice gyre.spice] [file join $root benches extra budget.sp]
} -result {}

test wiring-meters {meters on either side of a block agree with the top} -body {
    set copy [makeFile "$top
.subckt gyre_metered vin vss vout
vin_one vin in_one 0
vin_two vin in_two 0
xone in_one vss mid one
xtwo mid vout in_two
+ vss two
vaux mid vout 0
.ends gyre_metered" copy.sp [temporaryDirectory]]
    budget::wiring $copy $copy
} -cleanup {
    removeFile copy.sp [temporaryDirectory]
} -result {}

test wiring-moved-pin {a pin on another net is found} -body {
    set copy [makeFile "$top
.subckt gyre_metered vin vss vout
vin_one vin in_one 0
xone in_one vss mid one
xtwo mid vout vss vss two
vaux mid vout 0
.ends gyre_metered" copy.sp [temporaryDirectory]]
    budget::wiring $copy $copy
} -cleanup {
    removeFile copy.sp [temporaryDirectory]
} -result {{missing from gyre_metered: xtwo vout vout vin vss two} {not in gyre: xtwo vout vout vss vss two}}

test wiring-short {a meter across two nets is found} -body {
    set copy [makeFile "$top
.subckt gyre_metered vin vss vout
vshort vin vout 0
xone vin vss mid one
xtwo mid vout vin vss two
vaux mid vout 0
.ends gyre_metered" copy.sp [temporaryDirectory]]
    llength [budget::wiring $copy $copy]
} -cleanup {
    removeFile copy.sp [temporaryDirectory]
} -result 4

test wiring-no-copy {a deck without the copy fails} -body {
    set copy [makeFile $top copy.sp [temporaryDirectory]]
    budget::wiring $copy $copy
} -cleanup {
    removeFile copy.sp [temporaryDirectory]
} -returnCodes error -match glob -result {no subcircuit gyre_metered*}

test wiring-command {the command fails on a difference} -body {
    set copy [makeFile "$top
.subckt gyre_metered vin vss vout
xone vin vss mid one
.ends gyre_metered" copy.sp [temporaryDirectory]]
    budget::main [list wiring $copy $copy]
} -cleanup {
    removeFile copy.sp [temporaryDirectory]
} -returnCodes error -match glob -result {metered copy differs:*xtwo*}

cleanupTests
