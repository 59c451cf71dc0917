#!/usr/bin/env tclsh
# ============================================================================
# all.tcl                 runs the project's own tests
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests] -singleproc 1 -verbose e
set passed 0
set failed 0

proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

runAllTests

# The closing line that CI reads.
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
