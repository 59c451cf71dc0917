# ============================================================================
# generated.test          committed generated netlists match their scripts
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc contents {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc regenerated {script committed} {
    set fresh [file join [temporaryDirectory] [file tail $committed]]
    exec tclsh [file join $::root $script] $fresh
    set new [contents $fresh]
    file delete $fresh
    expr {$new eq [contents [file join $::root $committed]]}
}

test power-array {power_array.spice is what power_array.tcl writes} -body {
    regenerated spice/power_array.tcl spice/power_array.spice
} -result 1

test controller {gyre_ctrl.spice is what controller.tcl writes} -body {
    regenerated spice/controller.tcl spice/gyre_ctrl.spice
} -result 1

test therm-sources {therm_sources.spice is what therm.tcl writes} -body {
    regenerated benches/therm.tcl benches/therm_sources.spice
} -result 1

test unit-count {the array holds 64 units, unit 64 tied off} -body {
    set text [contents [file join $::root spice power_array.spice]]
    list [regexp -all -line {^xunit_\d+ } $text] [regexp -line {^xunit_63 vss } $text]
} -result {64 1}

cleanupTests
