# ============================================================================
# bias.tcl                beta-multiplier bias drawn in Magic
# ============================================================================

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# every coordinate is in internal units of 5 nm
proc u {microns} {expr {int(round($microns * 200.0))}}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc bbox_of {layer x0 y0 x1 y1} {
    select clear
    box values $x0 $y0 $x1 $y1
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# Place a kit device with its lower-left corner at (x, y) and return
# where its contacts landed.
proc place {name generator diffc tapc params x {y 0}} {
    box values $x $y $x $y
    magic::gencell sky130::$generator $name {*}$params
    select cell $name
    set bb [box values]
    move e [expr {$x - [lindex $bb 0]}]
    move n [expr {$y - [lindex $bb 1]}]
    select cell $name
    set bb [box values]
    select clear
    dict set info bbox $bb
    dict set info diff [bbox_of $diffc {*}$bb]
    dict set info tap  [bbox_of $tapc {*}$bb]
    if {$diffc ne "xpolycontact"} {
        dict set info gate [bbox_of polycont {*}$bb]
    }
    return $info
}

proc nmos {name w l nf x {y 0}} {
    place $name sky130_fd_pr__nfet_01v8 ndiffc psubdiffcont \
        [list w $w l $l nf $nf topc 1 botc 0] $x $y
}

proc pmos {name w l nf x {y 0}} {
    place $name sky130_fd_pr__pfet_01v8 pdiffc nsubdiffcont \
        [list w $w l $l nf $nf topc 1 botc 0] $x $y
}

proc right {info gap} {
    expr {[lindex [dict get $info bbox] 2] + [u $gap]}
}

# via1 with its metal1 and metal2 pads at centre (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1   [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# x extent of every track, so that each stops at its last via
proc reach {channel net x} {
    global span
    set key "$channel $net"
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] x0 x1
        dict set span $key [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}

# vertical metal1 from y0 to the net's track in a channel, via on the track
proc drop {x y0 channel net} {
    global tracks
    set y [dict get $tracks $channel $net]
    reach $channel $net $x
    if {$y < $y0} {
        rect metal1 [expr {$x - 23}] [expr {$y - 49}] [expr {$x + 23}] $y0
    } else {
        rect metal1 [expr {$x - 23}] $y0 [expr {$x + 23}] [expr {$y + 49}]
    }
    via1 $x $y
}

# metal1 link between the tracks of one net in two channels
proc link {x net from to} {
    global tracks
    set y0 [dict get $tracks $from $net]
    set y1 [dict get $tracks $to $net]
    rect metal1 [expr {$x - 23}] [expr {min($y0, $y1) - 32}] \
        [expr {$x + 23}] [expr {max($y0, $y1) + 32}]
    via1 $x $y0
    via1 $x $y1
    reach $from $net $x
    reach $to $net $x
}

proc tag {net layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $net c $layer
}

# Wire one transistor: columns holds the net of each source or drain
# column, left to right. A net with no track in its channel is only
# labelled.
proc hookup {info columns gate body {below lower} {above upper}} {
    global tracks
    lassign [dict get $info diff] dx0 dy0 dx1 dy1
    set count [llength $columns]
    set pitch [expr {$count > 1 ? ($dx1 - $dx0 - 34) / ($count - 1) : 0}]
    set index 0
    foreach net $columns {
        set x [expr {$dx0 + 17 + $index * $pitch}]
        if {[dict exists $tracks $below $net]} {
            drop $x [expr {$dy0 + 20}] $below $net
        } else {
            tag $net metal1 [expr {$x - 23}] $dy0 [expr {$x + 23}] $dy1
        }
        incr index
    }

    # one gate bar over every finger, then up to its track
    lassign [dict get $info gate] gx0 gy0 gx1 gy1
    rect metal1 [expr {$gx0 - 12}] [expr {$gy0 - 6}] [expr {$gx1 + 12}] [expr {$gy1 + 6}]
    drop [expr {($gx0 + $gx1) / 2}] [expr {$gy0 + 20}] $above $gate

    # guard ring tapped on its left side
    lassign [dict get $info tap] tx0 ty0 tx1 ty1
    set x [expr {$tx0 + 17}]
    set y [expr {($ty0 + $ty1) / 2}]
    rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    drop $x [expr {$y + 29}] $below $body
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

# Source and drain channel below the row, gate channel above it. The
# gate channel is also the source and drain channel of the start-up
# stack above it, so its pitch leaves room for stubs that meet end to
# end from both sides.
set lower      {vss vin pg nb rs su tail_aux tail_rep casc tail_clamp}
set upper      {nb pg vss su vin}
set row_top    [u 6.2]

load bias -force
snap internal
drc off

set tracks {}
set span {}
set y [u -1.2]
foreach net $lower {
    dict set tracks lower $net $y
    incr y [u -0.6]
}
set y [expr {$row_top + [u 1.2]}]
foreach net $upper {
    dict set tracks upper $net $y
    incr y [u 0.8]
}
set stack_y [expr {$y + [u 0.6]}]

# ----------------------------------------------------------------------------
# Row of devices
# ----------------------------------------------------------------------------

set devices {}

# resistor array: dummy, R1 to R4, dummy
set resistor [place resistor sky130_fd_pr__res_high_po_0p35 xpolycontact \
    psubdiffcont {l 16.3 nx 6} 0]
set x [right $resistor 2.0]

# Mp1 and Mp2 side by side on one shared source, dummies outside
set pmos_start $x
set d [pmos mp_dummy_left 4 2 1 $x]
dict set devices mp_dummy_left [list $d {vin vin} vin vin]
set x [right $d 0.4]
set d [pmos mp 4 2 2 $x]
dict set devices mp [list $d {pg vin nb} pg vin]
set x [right $d 0.4]
set d [pmos mp_dummy_right 4 2 1 $x]
dict set devices mp_dummy_right [list $d {vin vin} vin vin]
set pmos_end [right $d 0]
set x [right $d 2.0]

# channel links, in the gap between the wells
set link_x $x
set x [expr {$x + [u 5.0]}]

# start-up detector and injection
set nmos_start $x
set d [nmos msd 1 2 1 $x]
dict set devices msd [list $d {su vss} nb vss]
set x [right $d 0.6]
set d [nmos msi 0.42 1 1 $x]
dict set devices msi [list $d {pg nb} su vss]
set x [right $d 0.6]

# K = 4 core in common centroid: D a b Mn1 c d D
foreach {name columns gate} {
    mn_dummy_left  {vss vss} vss
    mn2a           {rs pg}   nb
    mn2b           {pg rs}   nb
    mn1            {nb vss}  nb
    mn2c           {rs pg}   nb
    mn2d           {pg rs}   nb
    mn_dummy_right {vss vss} vss
} {
    set d [nmos $name 1 2 1 $x]
    dict set devices $name [list $d $columns $gate vss]
    set x [right $d 0.6]
}

# output mirrors beside their diode
foreach {name nf drain} {
    mcasc   1  casc
    mtclamp 2  tail_clamp
    mtrep   2  tail_rep
    mtaux   14 tail_aux
} {
    set d [nmos $name 1 2 $nf $x]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$k % 2 ? $drain : "vss"}]
    }
    dict set devices $name [list $d $columns nb vss]
    set x [right $d 0.6]
}

# ----------------------------------------------------------------------------
# Start-up stack above the gate channel
# ----------------------------------------------------------------------------

# Eight devices in series on one diffusion. The stack stays clear of
# the p-channel group, whose gate stubs reach the top of the channel.
set stack [pmos stack 0.42 15 8 $nmos_start $stack_y]
set stack_top [lindex [dict get $stack bbox] 3]
dict set tracks over nb [expr {$stack_top + [u 0.8]}]
hookup $stack {vin su1 su2 su3 su4 su5 su6 su7 su} nb vin upper over
link [right $stack 1.0] nb over upper

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

dict for {name entry} $devices {
    lassign $entry info columns gate body
    hookup $info $columns $gate $body
}

set k 0
foreach net $upper {
    link [expr {$link_x + $k * [u 0.8] + 23}] $net upper lower
    incr k
}

# resistor terminals, top and bottom of each bar
lassign [dict get $resistor diff] rx0 ry0 rx1 ry1
set bar_pitch [expr {($rx1 - $rx0 - 70) / 5}]
proc bar_x {k} {
    global rx0 bar_pitch
    expr {$rx0 + 35 + $k * $bar_pitch}
}

# series chain rs - R1 - r1 - R2 - r2 - R3 - r3 - R4 - vss
foreach {k j edge net} {1 2 top r1  2 3 bottom r2  3 4 top r3} {
    if {$edge eq "top"} {
        set y0 [expr {$ry1 - [u 0.6]}]
    } else {
        set y0 [expr {$ry0 + [u 0.3]}]
    }
    set y1 [expr {$y0 + [u 0.3]}]
    rect metal1 [expr {[bar_x $k] - 25}] $y0 [expr {[bar_x $j] + 25}] $y1
    tag $net metal1 [expr {[bar_x $k] - 25}] $y0 [expr {[bar_x $j] + 25}] $y1
}
drop [bar_x 1] [expr {$ry0 + 40}] lower rs
drop [bar_x 4] [expr {$ry0 + 40}] lower vss

# dummies: both ends on vss
foreach k {0 5} {
    rect metal1 [expr {[bar_x $k] - 25}] [expr {$ry0 + 20}] \
        [expr {[bar_x $k] + 25}] [expr {$ry1 - 20}]
    drop [bar_x $k] [expr {$ry0 + 40}] lower vss
}

# resistor guard ring, tapped on its left side
lassign [dict get $resistor tap] tx0 ty0 tx1 ty1
set tap_x [expr {$tx0 + 17}]
set tap_y [expr {($ty0 + $ty1) / 2}]
rect viali [expr {$tap_x - 17}] [expr {$tap_y - 17}] [expr {$tap_x + 17}] [expr {$tap_y + 17}]
drop $tap_x [expr {$tap_y + 29}] lower vss

# one n-well over the p-channel group
rect nwell $pmos_start 0 $pmos_end $row_top

# tracks, ports reaching the left edge
set ports {vin vss tail_aux tail_rep casc tail_clamp}
dict for {key extent} $span {
    lassign $key channel net
    lassign $extent x0 x1
    if {$channel eq "lower" && $net in $ports} {set x0 0}
    set y [dict get $tracks $channel $net]
    rect metal2 [expr {$x0 - 60}] [expr {$y - 32}] [expr {$x1 + 60}] [expr {$y + 32}]
}

# ----------------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------------

set index 1
foreach net $ports {
    set y [dict get $tracks lower $net]
    tag $net metal2 -60 [expr {$y - 32}] 140 [expr {$y + 32}]
    port make $index
    incr index
}
foreach net {pg nb rs su} {
    set y [dict get $tracks lower $net]
    set x [lindex [dict get $span "lower $net"] 0]
    tag $net metal2 $x [expr {$y - 32}] [expr {$x + 60}] [expr {$y + 32}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# Write the GDS once only: a second write in one session drops the
# resistor's RPM layer, and the resistors then extract as generic poly.
select top cell
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
