# ============================================================================
# figures.tcl             figures that a deck prints as "name = number"
# ============================================================================

# Sourced by budget.tcl and load_sweep.tcl, which read the figures of their
# runs' logs by the same rules.

namespace eval figures {}

# Text of a log, which must exist.
proc figures::text {path} {
    if {![file readable $path]} {error "no log $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The figures among names that the text prints as "name = number", as a dict.
# A figure printed as no number or printed twice fails, so a garbled log
# never reads as a run; where names the log in the message.
proc figures::parse {text names where} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S*)} $line -> name word]} continue
        if {$name ni $names} continue
        # nan and inf pass "string is double", so they are refused apart
        if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
            error "unreadable value '$word' for $name in $where"
        }
        if {[dict exists $found $name]} {error "$name printed twice in $where"}
        dict set found $name [expr {double($word)}]
    }
    return $found
}
