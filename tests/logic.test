# ============================================================================
# logic.test              tests of the logic bench figures
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts logic.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    file join $::cases $name
}

# ----------------------------------------------------------------------------
# Failed checks
# ----------------------------------------------------------------------------

test failures-known {two FAIL lines of five checks give 2} -body {
    logic::failures [case logic_checks.log] gyre_ctrl_tb
} -result 2

test failures-other-bench {the closing line of another bench does not count} -body {
    logic::failures [case logic_checks.log] gyre_model_tb
} -returnCodes error -match glob -result {gyre_model_tb stopped early*}

test failures-stopped {a bench stopped by its watchdog fails} -body {
    logic::failures [case logic_stopped.log] gyre_ctrl_tb
} -returnCodes error -match glob -result {gyre_ctrl_tb stopped early*}

test failures-garbled {a count that is no number fails} -body {
    logic::failures [case logic_garbled.log] gyre_ctrl_tb
} -returnCodes error -match glob -result {unreadable failures 'one'*}

test failures-disagree {a count that disagrees with the FAIL lines fails} -body {
    logic::failures [case logic_disagree.log] gyre_ctrl_tb
} -returnCodes error -match glob -result {*1 failed, but prints 1 PASS and 2 FAIL*}

test failures-twice {a bench closed twice fails} -body {
    logic::failures [case logic_twice.log] gyre_ctrl_tb
} -returnCodes error -match glob -result {gyre_ctrl_tb closed 2 times*}

test failures-missing {a missing log fails} -body {
    logic::failures [case logic_none.log] gyre_ctrl_tb
} -returnCodes error -match glob -result {no log*}

# ----------------------------------------------------------------------------
# Unknown outputs
# ----------------------------------------------------------------------------

test unknowns-rising {cases of 0, 3 and 4 unknown bits give 7} -body {
    logic::unknowns [case logic_reset_rising.log] gyre_reset_tb
} -result 7

test unknowns-falling {the same counts in the other order give 7} -body {
    logic::unknowns [case logic_reset_falling.log] gyre_reset_tb
} -result 7

test unknowns-stopped {a reset test without its closing line fails} -body {
    logic::unknowns [case logic_reset_stopped.log] gyre_reset_tb
} -returnCodes error -match glob -result {gyre_reset_tb stopped early*}

test unknowns-garbled {a total that is no number fails} -body {
    logic::unknowns [case logic_reset_garbled.log] gyre_reset_tb
} -returnCodes error -match glob -result {unreadable unknown_outputs 'x'*}

test unknowns-short {fewer case lines than the closing line names fail} -body {
    logic::unknowns [case logic_reset_short.log] gyre_reset_tb
} -returnCodes error -match glob -result {*32 cases and 0 unknown, but prints 2 cases*}

# ----------------------------------------------------------------------------
# Compiling and running
# ----------------------------------------------------------------------------

test run-known {a small bench runs and gives its one failure} -setup {
    set folder [file join [temporaryDirectory] logic_known]
    file mkdir $folder
} -body {
    logic::failures [logic::run $folder logic_known {tests/cases/logic_known.sv}] logic_known
} -cleanup {
    file delete -force $folder
} -result 1

test run-broken {a source that does not compile fails} -setup {
    set folder [file join [temporaryDirectory] logic_broken]
    file mkdir $folder
} -body {
    logic::run $folder logic_broken {tests/cases/logic_broken.sv}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {logic_broken does not compile*}

test run-fatal {a bench that stops with an error fails} -setup {
    set folder [file join [temporaryDirectory] logic_fatal]
    file mkdir $folder
} -body {
    logic::run $folder logic_fatal {tests/cases/logic_fatal.sv}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {logic_fatal stopped with an error*}

test run-absent {a source that is not there fails} -setup {
    set folder [file join [temporaryDirectory] logic_absent]
    file mkdir $folder
} -body {
    logic::run $folder logic_absent {tests/cases/logic_absent.sv}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {logic_absent does not compile*}

cleanupTests
