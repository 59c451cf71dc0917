#!/usr/bin/env tclsh
# ============================================================================
# plot.tcl                VOUT and code plot of a steady run
# ============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

lassign $argv run_folder png
if {$png eq ""} {
    puts stderr "usage: plot.tcl RUN_FOLDER OUT.png"
    exit 1
}

# newest run folder holding both data files
set found {}
foreach path [glob -nocomplain -directory $run_folder -type f -- vout.dat */vout.dat] {
    set folder [file dirname $path]
    if {[file exists [file join $folder codes.dat]]} {lappend found [list [file mtime $path] $folder]}
}
if {![llength $found]} {
    puts stderr "plot: no vout.dat with codes.dat under $run_folder"
    exit 1
}
set folder [lindex [lsort -integer -index 0 $found] end 1]

# array code and code_out, one row a sample
set work [file join [file dirname $png] .plot]
file mkdir $work
set handle [open [file join $work codes.txt] w]
foreach row [measure::read_table [file join $folder codes.dat] 70] {
    set time [expr {[lindex $row 0] * 1e6}]
    puts $handle "$time [measure::count [lrange $row 7 end] 0.8] [measure::binary [lrange $row 1 6] 0.8]"
}
close $handle

set handle [open [file join $work vout.txt] w]
foreach row [measure::read_table [file join $folder vout.dat] 2] {
    puts $handle "[expr {[lindex $row 0] * 1e6}] [lindex $row 1]"
}
close $handle

set script [open [file join $work plot.gp] w]
puts $script [string map [list @PNG@ $png @WORK@ $work @CORNER@ [file tail $folder]] {
set terminal pngcairo size 640,480 font ",9"
set output "@PNG@"
set multiplot layout 2,1
set grid
set key bottom right
set xrange [0:60]
set title "steady, 3.4 mA, aux_ldo and bias extracted: @CORNER@"
set ylabel "VOUT (V)"
set yrange [0:1.4]
plot "@WORK@/vout.txt" using 1:2 with lines lw 1 title "vout"
unset title
set xlabel "time (us)"
set ylabel "code"
set yrange [0:*]
plot "@WORK@/codes.txt" using 1:2 with steps title "array code", \
     "@WORK@/codes.txt" using 1:3 with steps title "code\\_out"
unset multiplot
}]
close $script
if {[catch {exec gnuplot [file join $work plot.gp]} message]} {
    puts stderr "plot: gnuplot failed: $message"
    exit 1
}
file delete -force $work
puts "plot: $png from $folder"
