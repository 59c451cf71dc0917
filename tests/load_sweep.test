# ============================================================================
# load_sweep.test         tests of the load sweep record
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts load_sweep.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    return [file join $::cases load_sweep_$name.log]
}

# Logs of a run at 3.4 mA whose post script printed the known codes
proc known {run} {
    return [list [case ${run}_run] [case known_post]]
}

# A sweep folder as signoff sim leaves it, with the known logs in each run
proc sweep {folder loads} {
    foreach load $loads {
        set run [file join $folder spec load_sweep tt_iload_$load]
        file mkdir $run
        file copy -force [case known_run] [file join $run run.log]
        file copy -force [case known_post] [file join $run post.log]
        file copy -force [file join $::cases load_sweep_cells.spice] [file join $run cells.spice]
    }
}

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

test number-suffixes {SPICE scale suffixes, meg apart from m} -body {
    lmap text {3.4m 0.1m 10m 100u 2meg 1.5 2.6M} {load_sweep::number $text}
} -result {0.0034 0.0001 0.01 0.0001 2000000.0 1.5 0.0026}

test number-garbled {a load that is no number fails} -body {
    load_sweep::number 3.4x
} -returnCodes error -result {'3.4x' has an unknown scale}

test folders-order {runs come in order of load, not of name} -setup {
    set folder [file join [temporaryDirectory] order]
    sweep $folder {2m 10m 0.4m}
} -body {
    lmap pair [load_sweep::folders $folder] {list [lindex $pair 0] [file tail [lindex $pair 1]]}
} -cleanup {
    file delete -force $folder
} -result {{0.0004 tt_iload_0.4m} {0.002 tt_iload_2m} {0.01 tt_iload_10m}}

test folders-stranger {a folder that is no tt run of a load fails} -setup {
    set folder [file join [temporaryDirectory] stranger]
    sweep $folder {1m}
    file mkdir [file join $folder spec load_sweep ss_cold_iload_1m]
} -body {
    load_sweep::folders $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {run folder ss_cold_iload_1m is no tt run of a load}

test extracted-known {the extracted blocks are read from the runs' cells} -setup {
    set folder [file join [temporaryDirectory] cells]
    sweep $folder {1m 3.4m}
} -body {
    load_sweep::netlists [load_sweep::extracted [lmap pair [load_sweep::folders $folder] {lindex $pair 1}]]
} -cleanup {
    file delete -force $folder
} -result {aux_ldo and bias extracted and the other blocks schematic}

test extracted-disagree {runs on different netlists fail} -setup {
    set folder [file join [temporaryDirectory] disagree]
    sweep $folder {1m 3.4m}
    set path [file join $folder spec load_sweep tt_iload_3.4m cells.spice]
    set handle [open $path w]
    puts $handle "* bias, extracted by the project\n* aux_ldo"
    close $handle
} -body {
    load_sweep::extracted [lmap pair [load_sweep::folders $folder] {lindex $pair 1}]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {tt_iload_3.4m extracted 'bias' where tt_iload_1m extracted 'aux_ldo bias'}

test netlists-words {one, none and no run} -body {
    list [load_sweep::netlists [list bias]] [load_sweep::netlists [list {}]] [load_sweep::netlists {}]
} -result {{bias extracted and the other blocks schematic} {every block schematic} {netlists unknown because no run started}}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test figures-known {every figure from the deck's log and the post script's} -body {
    lassign [load_sweep::figures [known known]] found problem
    list [lmap name $load_sweep::names {dict get $found $name}] $problem
} -result {{0.00339601 1.19932 10.77 98.72 43.96 0.412 0.603 29.0 31.0} {}}

test figures-missing-log {a missing log fails} -body {
    load_sweep::figures [list [case no_such_run]]
} -returnCodes error -match glob -result {no log *load_sweep_no_such_run.log}

test figures-garbled {a garbled figure fails} -body {
    load_sweep::figures [known garbled]
} -returnCodes error -match glob -result {unreadable value '1.07#000e+01' for ripple_mv in *}

test figures-twice {a figure printed twice fails} -body {
    load_sweep::figures [list [case known_run] [case known_run]]
} -returnCodes error -result {vout_mean_v printed twice in load_sweep_known_run.log}

# ----------------------------------------------------------------------------
# Runs and rows
# ----------------------------------------------------------------------------

test row-known {the known run gives its row} -body {
    load_sweep::row 3.4e-3 [load_sweep::check 3.4e-3 [load_sweep::run [known known]]]
} -result {| 3.4 | 1.1993 | 10.77 | 98.72 | 29 to 31 | 0.603 | 0.412 | 43.96 | complete |}

test row-one-code {a code that held still is given once} -body {
    load_sweep::row 1e-4 [list complete [dict create vout_mean_v 1.2 ripple_mv 1 efficiency_pct 70 \
        iq_ua 40 aux_min_ma 0.09 aux_mean_ma 0.1 lower_code 0 upper_code 0] ""]
} -result {| 0.1 | 1.2000 | 1.00 | 70.00 | 0 | 0.100 | 0.090 | 40.00 | complete |}

test row-missing {a figure not printed fails the run, and no figure reads as zero} -body {
    load_sweep::row 3.4e-3 [load_sweep::run [known missing]]
} -result {| 3.4 | | | | | | | | failed: aux_mean_ma not printed |}

test row-garbled {a garbled line fails the run with its reason} -body {
    load_sweep::row 3.4e-3 [load_sweep::run [known garbled]]
} -match glob -result {| 3.4 | | | | | | | | failed: unreadable value '1.07#000e+01' for ripple_mv in * |}

test run-failed-measure {a failed measure fails the run, though its old value was printed} -body {
    load_sweep::run [known error]
} -result {failed {} {Error: measure  aux_mean  (AVG) : out of interval}}

test run-stopped {a transient that stopped fails the run with the simulator's words} -body {
    lindex [load_sweep::run [known stopped]] 2
} -match glob -result {doAnalyses: TRAN:  Timestep too small;*...}

test run-cut {a log that ends before the figures fails as no figure printed} -body {
    load_sweep::run [list [case cut_run]]
} -result {failed {} {no figure printed}}

test run-no-codes {a post script that found no codes fails the run} -body {
    load_sweep::run [list [case known_run] [case codes_post]]
} -result {failed {} {measure: no data file /work/main/build/load_sweep/spec/load_sweep/tt_iload_3.4m/codes.dat}}

test run-no-post {a run without a post log has no codes} -body {
    load_sweep::run [list [case known_run]]
} -result {failed {} {lower_code, upper_code not printed}}

test check-load {a run at another load than the one set fails} -body {
    lindex [load_sweep::check 1e-3 [load_sweep::run [known known]]] 2
} -result {load current 3.396 mA where 1 mA was set}

test check-load-low {a run at half the load set fails} -body {
    lindex [load_sweep::check 6.8e-3 [load_sweep::run [known known]]] 2
} -result {load current 3.396 mA where 6.8 mA was set}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

test data-complete-only {plot data holds complete runs only, in column order} -body {
    set complete [load_sweep::run [known known]]
    split [load_sweep::data [list [list 3.4e-3 $complete] [list 4.5e-3 [load_sweep::run [known missing]]]]] \n
} -result {{# load_ma ripple_mv lower_code upper_code vout_mean_v efficiency_pct aux_mean_ma aux_min_ma iq_ua} {3.4 10.77 29.0 31.0 1.19932 98.72 0.603 0.412 43.96}}

test main-failed-run {a missing run stays in the record and fails the command} -setup {
    set folder [file join [temporaryDirectory] sweep]
    sweep $folder {3.4m}
    set record [file join $folder record.md]
    set png [file join $folder plot.png]
} -body {
    set code [catch {load_sweep::main [list $folder $record $png 1m 3.4m]} message]
    set handle [open $record r]
    set lines [split [read $handle] \n]
    close $handle
    list $code $message [string match {*aux_ldo and bias extracted and the other blocks schematic.} [lindex $lines 0]] \
        [lsearch -all -inline -glob $lines {| [13]*}] [expr {[file size $png] > 0}]
} -cleanup {
    file delete -force $folder
} -output * -match glob -result [list 1 {1 of 2 runs failed} 1 \
    [list {| 1 | | | | | | | | failed: no run folder |} \
          {| 3.4 | 1.1993 | 10.77 | 98.72 | 29 to 31 | 0.603 | 0.412 | 43.96 | complete |}] 1]

test main-extra-folder {a run folder of a load not asked for fails} -setup {
    set folder [file join [temporaryDirectory] extra]
    sweep $folder {1m 3.4m}
} -body {
    load_sweep::main [list $folder [file join $folder record.md] [file join $folder plot.png] 3.4m]
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {run folders of loads not asked for: tt_iload_1m}

cleanupTests
