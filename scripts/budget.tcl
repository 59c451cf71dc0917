#!/usr/bin/env tclsh
# ============================================================================
# budget.tcl              quiescent budget table and metered-copy check
# ============================================================================

source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval budget {
    variable corners {tt ss_cold ff_hot}

    # Table rows: label and the figures that add up to it, in the order of
    # the top level
    variable rows {
        {{`bias` (`xbias`), from VIN}                                      bias_ua}
        {{`aux_ldo` (`xaux`), from VIN less its output to VOUT}            aux_own_ua}
        {{`power_on_reset` (`xpor`), from VIN}                             por_ua}
        {{`comparator` (`xcomp`), from VIN}                                comp_ua}
        {{`array_bias` (`xbias_array`), from VIN}                          bias_array_ua}
        {{`power_array` (`xarray`), from VIN less its output to VOUT}      array_own_ua}
        {{`release_clamp` (`xclamp`), from VIN}                            clamp_ua}
        {{`release_clamp` (`xclamp`), from VOUT}                           clamp_vout_ua}
        {{`undershoot_clamp` (`xlift`), from VIN}                          lift_ua}
        {{`undershoot_clamp` (`xlift`), from VOUT}                         lift_vout_ua}
        {{`output_discharge` (`xdischarge`), from VIN}                     discharge_ua}
        {{`output_discharge` (`xdischarge`), from VOUT}                    discharge_vout_ua}
        {{`output_sink` (`xsink`), from VIN}                               sink_ua}
        {{`output_sink` (`xsink`), from VOUT}                              sink_vout_ua}
        {{`aux_boost` (`xboost`), from VIN}                                boost_ua}
        {{`gate_limit` (`xlimit`), from VIN}                               limit_ua}
        {{Sum of the blocks}                                               sum_ua}
        {{`gyre_ctrl` (`xctrl`), from the flow bench's power}              controller_ua}
        {{Board capacitors, charge gained over the window, left out}       capacitors_ua}
        {{Supply less load, as `steady` computes it (`iq_ua`)}             iq_ua}
        {{Reference input current, into the `vref` pin}                    vref_ua}
        {{Regulator consumption, `iq_ua` plus the reference input}         {iq_ua vref_ua}}
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Figures printed as "name = number" in a deck's log. Each one that is asked
# for must be printed exactly once, as a number.
proc budget::figures {path names} {
    set found [figures::parse [figures::text $path] $names $path]
    foreach name $names {
        if {![dict exists $found $name]} {error "$name not printed in $path"}
    }
    return $found
}

# Markdown table of every row at every corner, from CORNER=LOG pairs.
proc budget::table {pairs} {
    variable corners
    variable rows
    set names [lsort -unique [concat {*}[lmap row $rows {lindex $row 1}]]]

    set runs [dict create]
    foreach pair $pairs {
        if {![regexp {^([^=]+)=(.+)$} $pair -> corner log]} {error "'$pair' is not CORNER=LOG"}
        if {$corner ni $corners} {error "unknown corner $corner"}
        dict set runs $corner [figures $log $names]
    }
    foreach corner $corners {
        if {![dict exists $runs $corner]} {error "no run at $corner"}
    }

    set lines {}
    lappend lines "| Block | [join $corners { | }] |"
    lappend lines "|---[string repeat |--: [llength $corners]]|"
    foreach row $rows {
        lassign $row label terms
        set cells {}
        foreach corner $corners {
            set total 0.0
            foreach name $terms {set total [expr {$total + [dict get $runs $corner $name]}]}
            lappend cells [format %.3f $total]
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Metered copy
# ----------------------------------------------------------------------------

# Ports and element lines of one subcircuit, continuation lines joined and
# comments dropped.
proc budget::subcircuit {path name} {
    if {![file readable $path]} {error "no netlist $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line]} {
            if {![llength $cards]} {error "continuation without a card in $path"}
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }

    set ports {}
    set elements {}
    set inside 0
    foreach card $cards {
        if {$card eq "" || [string match {\**} $card]} continue
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$inside && $keyword eq ".ends"} {
            return [list $ports $elements]
        } elseif {$inside} {
            lappend elements $words
        }
    }
    error "no subcircuit $name in $path"
}

# Element lines with every 0 V source taken out and the nets on either side
# of it merged under one name: a port where the group holds one, else the
# first name in sort order.
proc budget::unmetered {ports elements} {
    set group [dict create]
    set kept {}
    foreach words $elements {
        if {[string match -nocase v* [lindex $words 0]] && [llength $words] == 4
                && [lindex $words 3] in {0 0v 0V}} {
            lassign $words -> plus minus
            set members [lsort -unique [concat \
                [expr {[dict exists $group $plus] ? [dict get $group $plus] : [list $plus]}] \
                [expr {[dict exists $group $minus] ? [dict get $group $minus] : [list $minus]}]]]
            foreach member $members {dict set group $member $members}
        } else {
            lappend kept $words
        }
    }

    set names [dict create]
    dict for {net members} $group {
        set chosen [lindex $members 0]
        foreach member $members {
            if {$member in $ports} {
                set chosen $member
                break
            }
        }
        dict set names $net $chosen
    }

    set result {}
    foreach words $kept {
        set renamed [list [lindex $words 0]]
        foreach word [lrange $words 1 end] {
            lappend renamed [expr {[dict exists $names $word] ? [dict get $names $word] : $word}]
        }
        lappend result $renamed
    }
    return [lsort $result]
}

# Differences between the top level and its metered copy; empty when they
# wire the same elements to the same nets.
proc budget::wiring {top copy} {
    lassign [subcircuit $top gyre] top_ports top_elements
    lassign [subcircuit $copy gyre_metered] copy_ports copy_elements
    set differences {}
    if {$top_ports ne $copy_ports} {
        lappend differences "ports: gyre has '$top_ports', gyre_metered '$copy_ports'"
    }
    set expected [unmetered $top_ports $top_elements]
    set found [unmetered $copy_ports $copy_elements]
    foreach words $expected {
        if {$words ni $found} {lappend differences "missing from gyre_metered: $words"}
    }
    foreach words $found {
        if {$words ni $expected} {lappend differences "not in gyre: $words"}
    }
    return $differences
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc budget::main {argv} {
    set arguments [lassign $argv command]
    switch -- $command {
        table {
            set pairs [lassign $arguments output]
            if {$output eq "" || ![llength $pairs]} {error "usage: budget.tcl table OUTPUT CORNER=LOG ..."}
            set text [table $pairs]
            set handle [open $output w]
            puts $handle $text
            close $handle
            puts $text
        }
        wiring {
            if {[llength $arguments] != 2} {error "usage: budget.tcl wiring TOP DECK"}
            set differences [wiring {*}$arguments]
            if {[llength $differences]} {error "metered copy differs:\n[join $differences \n]"}
            puts "gyre_metered wires every block as gyre does"
        }
        default {error "usage: budget.tcl table|wiring ..."}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {budget::main $argv} message]} {
        puts stderr "budget: $message"
        exit 1
    }
}
