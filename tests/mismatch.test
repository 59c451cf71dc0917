# ============================================================================
# mismatch.test           tests of the mismatch statistics
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts mismatch.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set run [file join $cases mismatch]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

test values-meas {a meas line gives its value, not its window} -body {
    mismatch::values [file join $run spec steady tt_sample_1 run.log] vout_mean_v
} -result 1.19

test values-absent {a figure that was never printed gives nothing} -body {
    mismatch::values [file join $run spec steady tt_sample_10 run.log] vout_mean_v
} -result {}

test values-missing-log {a missing log fails} -body {
    mismatch::values [file join $run spec steady no_such_run run.log] vout_mean_v
} -returnCodes error -match glob -result {no log*}

test values-nan {a nan value fails} -body {
    mismatch::values [file join $cases mismatch_garbled.log] vout_mean_v
} -returnCodes error -match glob -result {unreadable value 'nan'*}

test sample-twice {a figure printed twice is no sample} -body {
    set folder [file join [temporaryDirectory] twice]
    file mkdir $folder
    file copy -force [file join $cases mismatch_twice.log] [file join $folder run.log]
    mismatch::sample $folder phase_margin_deg
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {phase_margin_deg printed 2 times*}

test sample-post {a figure of the post script is read from post.log} -body {
    mismatch::sample [file join $run spec steady tt] spare_units
} -result 12.0

test folders-order {samples come in numeric order, the nominal apart} -body {
    lassign [mismatch::folders $run steady] nominal samples
    list [file tail $nominal] [lmap folder $samples {file tail $folder}]
} -result {tt {tt_sample_1 tt_sample_2 tt_sample_3 tt_sample_10}}

test folders-none {a run without samples fails} -body {
    mismatch::folders $run load_step
} -returnCodes error -match glob -result {no mismatch samples*}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# 1 to 5: mean 3, sample sigma sqrt(2.5); a population sigma would be sqrt(2).
test stats-known {mean and sample sigma of 1 to 5} -body {
    lassign [mismatch::stats {1 2 3 4 5}] mean sigma least greatest
    list [near $mean 3 1e-12] [near $sigma 1.5811388 1e-6] $least $greatest
} -result {1 1 1 5}

test stats-order-up {least and greatest of rising values} -body {
    lrange [mismatch::stats {1.2 1.25 1.3}] 2 3
} -result {1.2 1.3}

test stats-order-down {least and greatest of falling values} -body {
    lrange [mismatch::stats {1.3 1.25 1.2}] 2 3
} -result {1.2 1.3}

test stats-one {one value has no sigma} -body {
    mismatch::stats {1.2}
} -returnCodes error -match glob -result {1 values*}

test within-both {mean +/- 3 sigma against both bounds} -body {
    list [mismatch::within 1.2 0.006 1.18 1.22] [mismatch::within 1.2 0.007 1.18 1.22] \
        [mismatch::within 1.21 0.004 1.18 1.22] [mismatch::within 1.19 0.004 1.18 1.22]
} -result {1 0 0 0}

test within-lower {a lower bound alone} -body {
    list [mismatch::within 10 2 4 ""] [mismatch::within 10 2.1 4 ""]
} -result {1 0}

test within-upper {an upper bound alone} -body {
    list [mismatch::within 5 1 "" 8] [mismatch::within 5 1.1 "" 8]
} -result {1 0}

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Samples 1.19, 1.21 and 1.20 give mean 1.2 and sigma 0.01; sample 10 printed
# nothing, which is a miss whatever the spread.
test row-missing-sample {a sample without a value is a miss} -body {
    mismatch::row $run:steady.vout_mean_v:1.1:1.3
} -match glob -result {| `steady.vout_mean_v` | tt | 4 | 1.2 | 1.2 | 0.01 | 1.19 | 1.21 | 1.17 to 1.23 | 1.1 to 1.3 | missed, 1 without a value |}

# Spare units 10, 14 and 12: mean 12, sigma 2, so mean - 3 sigma is 6.
test row-met {a lower bound met by mean - 3 sigma} -body {
    mismatch::row $run:full_load.spare_units:4:
} -result {| `full_load.spare_units` | ss_cold_temp_85.0 | 3 | 12 | 12 | 2 | 10 | 14 | 6 to 18 | at least 4 | met |}

test row-missed {the same spread against a lower bound of 7} -body {
    string match {*| at least 7 | missed |} [mismatch::row $run:full_load.spare_units:7:]
} -result 1

# A run stopped before its nominal: samples 1.202 and 1.204 within the bounds,
# but the missing nominal makes the row a miss.
test row-no-nominal {a run without its nominal is a miss} -body {
    mismatch::row [file join $cases mismatch_stopped]:steady.vout_mean_v:1.18:1.22
} -result {| `steady.vout_mean_v` | ff_hot | 2 | no value | 1.203 | 0.00141 | 1.202 | 1.204 | 1.199 to 1.207 | 1.18 to 1.22 | missed |}

test row-entry {an entry must have four fields} -body {
    mismatch::row $run:steady.vout_mean_v:1.18
} -returnCodes error -match glob -result {entry*}

cleanupTests
