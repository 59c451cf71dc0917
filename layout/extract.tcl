# ============================================================================
# extract.tcl             simulation netlist of a drawn block
# ============================================================================

# Run in Magic with the block's name in the environment (CELL). Reads
# build/layout/CELL.gds and writes build/extract/CELL.spice, with the ports
# in the order of the schematic build/netlist/CELL.spice.

set cell   $env(CELL)
set gds    build/layout/$cell.gds
set folder build/extract/$cell
set raw    $folder/flat.spice
set result build/extract/$cell.spice

# ----------------------------------------------------------------------------
# Extraction of the flattened cell, capacitance only
# ----------------------------------------------------------------------------

crashbackups stop
drc off
file delete -force $folder
file mkdir $folder
cd $folder
gds read ../../../$gds
load $cell
select top cell
expand
flatten flat
load flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o flat.spice
cd ../../..

# ----------------------------------------------------------------------------
# Ports in the schematic's order
# ----------------------------------------------------------------------------

proc subckt_ports {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $name} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt $name in $path"
}

set ports [subckt_ports build/netlist/$cell.spice $cell]
set drawn [subckt_ports $raw flat]
if {[lsort $ports] ne [lsort $drawn]} {
    error "ports differ: schematic {$ports}, layout {$drawn}"
}

# ----------------------------------------------------------------------------
# Netlist for ngspice
# ----------------------------------------------------------------------------

# A device whose every terminal lies on one net (the dummies at the ends of
# the rows, tied to their rail) carries no current and has no capacitance to
# any other net, so it is left out. The four such transistors of bias alone
# double ngspice's Newton iterations over a whole-circuit run.
set handle [open $raw r]
set lines [split [read $handle] \n]
close $handle

set out [open $result w]
puts $out "* $cell, extracted by Magic from $gds (layout/extract.tcl)"
set dropped 0
foreach line $lines {
    if {[lindex $line 0] eq ".subckt"} {
        puts $out ".subckt $cell $ports"
        continue
    }
    if {[string match {X*} $line]} {
        set nodes {}
        foreach field [lrange $line 1 end] {
            if {[string match sky130_fd_pr__* $field]} break
            lappend nodes $field
        }
        if {[llength $nodes] > 1 && [llength [lsort -unique $nodes]] == 1} {
            incr dropped
            continue
        }
    }
    puts $out $line
}
close $out
puts "extract.tcl: $cell, $dropped devices with every terminal on one net left out"
quit -noprompt
