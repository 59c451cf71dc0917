# ============================================================================
# aux_ldo.tcl             auxiliary LDO drawn in Magic
# ============================================================================

# ----------------------------------------------------------------------------
# Sizes, one finger's width where a device has fingers
# ----------------------------------------------------------------------------

set pair_w       4
set pair_l       1
set pair_nf      4
set load_w       30
set load_l       0.15
set load_nf      2
set pass_w       10
set pass_l       0.15
set pass_nf      100
set assist_w     2
set assist_l     0.15
set cascode_w    2
set cascode_l    0.15
set cascode_nf   6
set diode_w      2
set diode_l      0.15
set res_l        105
set res_bars     17
set filter_cap   17.3
set lag_cap      50
set lag_caps     4
set lag_grid     4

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

proc via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1   [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2   [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    rect metal4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    rect via3   [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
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

# the same in metal3, from a metal2 strap at y0 down to a track
proc drop3 {x y0 channel net {half 40}} {
    global tracks
    set y [dict get $tracks $channel $net]
    reach $channel $net $x
    rect metal3 [expr {$x - $half}] [expr {$y - 40}] [expr {$x + $half}] [expr {$y0 + 40}]
    via2 $x $y0
    via2 $x $y
}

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

proc columns_x {info count} {
    lassign [dict get $info diff] dx0 dy0 dx1 dy1
    set pitch [expr {$count > 1 ? ($dx1 - $dx0 - 34) / ($count - 1) : 0}]
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list [expr {$dx0 + 17 + $k * $pitch}]
    }
    return $list
}

proc ring_tap {info body} {
    lassign [dict get $info tap] tx0 ty0 tx1 ty1
    set x [expr {$tx0 + 17}]
    set y [expr {($ty0 + $ty1) / 2}]
    rect viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    drop $x [expr {$y + 29}] lower $body
}

# ----------------------------------------------------------------------------
# Transistor wiring
# ----------------------------------------------------------------------------

# Contacts on top only: every column drops in metal1 to the channel
# below, and the gates rise to the channel above. gates is one net for
# a bar over every finger, or one net for each finger.
proc hookup {info columns gates body} {
    lassign [dict get $info diff] dx0 dy0 dx1 dy1
    foreach x [columns_x $info [llength $columns]] net $columns {
        drop $x [expr {$dy0 + 20}] lower $net
    }
    lassign [dict get $info gate] gx0 gy0 gx1 gy1
    if {[llength $gates] == 1} {
        rect metal1 [expr {$gx0 - 12}] [expr {$gy0 - 6}] [expr {$gx1 + 12}] [expr {$gy1 + 6}]
        drop [expr {($gx0 + $gx1) / 2}] [expr {$gy0 + 20}] upper $gates
    } else {
        set xs [columns_x $info [expr {[llength $gates] + 1}]]
        foreach net $gates x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
            drop [expr {($x0 + $x1) / 2}] [expr {$gy0 + 20}] upper $net
        }
    }
    ring_tap $info $body
}

# Short fingers take their gate contacts top and bottom in turn, which
# closes the way down. Each column then reaches a metal2 strap across
# the device, at most two nets, and the straps run out past the ends
# to drop in metal3, the first net on the left and the second on the
# right. A metal3 riser joins the bottom gate bar to the top one.
proc strapped {info columns gate body {wide {}}} {
    lassign [dict get $info diff] dx0 dy0 dx1 dy1
    lassign [dict get $info gate] gx0 gy0 gx1 gy1
    set xs [columns_x $info [llength $columns]]
    set first [lindex $xs 0]
    set last  [lindex $xs end]

    set k 0
    foreach net [lsort -unique $columns] {
        set y [expr {$dy0 + [u 0.5] + $k * [u 0.8]}]
        set half [expr {$net in $wide ? 60 : 32}]
        foreach x $xs column $columns {
            if {$column eq $net} {via1 $x $y}
        }
        set at [expr {$k ? $last + [u 0.8] : $first - [u 0.8]}]
        rect metal2 [expr {min($at, $first) - 40}] [expr {$y - $half}] \
            [expr {max($at, $last) + 40}] [expr {$y + $half}]
        drop3 $at $y lower $net [expr {$net in $wide ? 100 : 40}]
        incr k
    }

    # gate bars over the full width, above and below the columns
    set top_y    [expr {$gy1 - 17}]
    set bottom_y [expr {$gy0 + 17}]
    foreach y [list $top_y $bottom_y] {
        rect metal1 [expr {$first - 23}] [expr {$y - 23}] [expr {$last + 23}] [expr {$y + 23}]
    }
    set riser [lindex $xs [expr {[llength $xs] / 2}]]
    set riser [expr {$riser + ([lindex $xs 1] - $first) / 2}]
    via1 $riser $bottom_y
    via1 $riser $top_y
    via2 $riser $bottom_y
    via2 $riser $top_y
    rect metal3 [expr {$riser - 40}] [expr {$bottom_y - 40}] [expr {$riser + 40}] [expr {$top_y + 40}]
    drop $riser [expr {$top_y - 17}] upper $gate
    ring_tap $info $body
}

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

set lower {
    vss vin vout tail mirror pass_gate stack_a1 stack_a2 stack_b1 stack_b2
    sense_drain sense_top vsense casc vtap vref lag
}
set upper {pass_gate mirror casc fb vref assist_en vin vss}
set wide  {vin vout}

load aux_ldo -force
snap internal
drc off

# tallest transistor: the load fingers
set row_top [u [expr {$load_w + 3.0}]]

set tracks {}
set span {}
set y [u -1.4]
foreach net $lower {
    if {$net in $wide} {incr y [u -0.4]}
    dict set tracks lower $net $y
    incr y [expr {$net in $wide ? [u -1.2] : [u -0.8]}]
}
set y [expr {$row_top + [u 1.2]}]
foreach net $upper {
    dict set tracks upper $net $y
    incr y [u 0.8]
}

# ----------------------------------------------------------------------------
# Row of devices
# ----------------------------------------------------------------------------

# resistor array, every unit one bar
set resistor [place resistor sky130_fd_pr__res_high_po_0p69 xpolycontact \
    psubdiffcont [list l $res_l nx $res_bars] 0]
set x [right $resistor 2.0]

# OTA input pair, fb and vref fingers in common centroid A BB AA BB A
set d [nmos pair_dummy_left $pair_w $pair_l 1 $x]
hookup $d {vss vss} vss vss
set x [right $d 0.6]
set pair_fingers [expr {2 * $pair_nf}]
set d [nmos pair $pair_w $pair_l $pair_fingers $x]
set columns {}
set gates {}
for {set k 0} {$k <= $pair_fingers} {incr k} {
    lappend columns [lindex {mirror tail pass_gate tail} [expr {$k % 4}]]
}
for {set k 0} {$k < $pair_fingers} {incr k} {
    lappend gates [lindex {fb vref vref fb} [expr {$k % 4}]]
}
hookup $d $columns $gates vss
set x [right $d 0.6]
set d [nmos pair_dummy_right $pair_w $pair_l 1 $x]
hookup $d {vss vss} vss vss
set x [right $d 2.5]

# links between the channels, before the n-well
set link_x $x
set x [expr {$x + [llength $upper] * [u 0.8] + [u 2.5]}]
set pmos_start $x

# OTA load stacks, the two sides interleaved
foreach {name columns} {
    load_a1 {vin stack_a1 vin}
    load_b1 {vin stack_b1 vin}
    load_a2 {stack_a1 stack_a2 stack_a1}
    load_b2 {stack_b1 stack_b2 stack_b1}
    load_a3 {stack_a2 mirror stack_a2}
    load_b3 {stack_b2 pass_gate stack_b2}
} {
    set d [pmos $name $load_w $load_l $load_nf $x]
    strapped $d $columns mirror vin
    set x [right $d 2.0]
}

# assist switch
set d [pmos assist $assist_w $assist_l 1 $x]
hookup $d {vin pass_gate} assist_en vin
set x [right $d 0.6]

# pass device in two halves, the 1:100 sense finger between them
set half_nf [expr {$pass_nf / 2}]
set pass_columns {}
for {set k 0} {$k <= $half_nf} {incr k} {
    lappend pass_columns [expr {$k % 2 ? "vout" : "vin"}]
}
set d [pmos pass_dummy_left $pass_w $pass_l 1 $x]
hookup $d {vin vin} vin vin
set x [right $d 2.0]
set d [pmos pass_left $pass_w $pass_l $half_nf $x]
strapped $d $pass_columns pass_gate vin $wide
set x [right $d 2.0]
set d [pmos sense $pass_w $pass_l 1 $x]
hookup $d {vin sense_drain} pass_gate vin
set x [right $d 2.0]
set d [pmos pass_right $pass_w $pass_l $half_nf $x]
strapped $d $pass_columns pass_gate vin $wide
set x [right $d 2.0]
set d [pmos pass_dummy_right $pass_w $pass_l 1 $x]
hookup $d {vin vin} vin vin
set x [right $d 2.0]

# sense cascode and the cascode diode
set cascode_columns {}
for {set k 0} {$k <= $cascode_nf} {incr k} {
    lappend cascode_columns [expr {$k % 2 ? "sense_top" : "sense_drain"}]
}
set d [pmos cascode $cascode_w $cascode_l $cascode_nf $x]
strapped $d $cascode_columns casc vin
set x [right $d 2.0]
set d [pmos diode $diode_w $diode_l 1 $x]
hookup $d {vout casc} casc vin
set pmos_end [right $d 0]
set x [right $d 3.0]

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

proc mim {name params x y} {
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select cell $name
    set bb [box values]
    move e [expr {$x - [lindex $bb 0]}]
    move n [expr {$y - [lindex $bb 1]}]
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# metal3 from a via3 down to a track, clear of every plate
proc plate_drop {x y net} {
    global tracks
    via3 $x $y
    set track [dict get $tracks lower $net]
    rect metal3 [expr {$x - 50}] $track [expr {$x + 50}] $y
    via2 $x $track
    reach lower $net $x
}

# C1 and C2, equal squares side by side: bottom plate in metal3 straight
# down to vss, top plate out to the left in metal4. No via2 may come
# within 0.1 um of a plate, and unrelated metal3 keeps 1.34 um from it.
foreach {name net} {sense_cap vsense tap_cap vtap} {
    set x [expr {$x + [u 2.0]}]
    lassign [mim $name [list w $filter_cap l $filter_cap] $x 0] cx0 cy0 cx1 cy1
    lassign [bbox_of mimcapcontact $cx0 $cy0 $cx1 $cy1] px0 py0 px1 py1

    set mid [expr {($cx0 + $cx1) / 2}]
    set y [dict get $tracks lower vss]
    rect metal3 [expr {$mid - 100}] [expr {$y - 40}] [expr {$mid + 100}] [expr {$cy0 + 40}]
    via2 $mid $y
    reach lower vss $mid

    set y [expr {($py0 + $py1) / 2}]
    set out [expr {$cx0 - [u 2.0]}]
    rect metal4 $out [expr {$y - 100}] [expr {$px0 + 400}] [expr {$y + 100}]
    plate_drop $out $y $net
    set x [expr {$cx1 + [u 2.5]}]
}

# C3 to C6 as one array of squares of the same total area, since the
# generator draws at most 30 um. Each column of the array is joined
# inside the cell, with top-plate stubs at the middle of each column
# and bottom-plate stubs at its right edge, both reaching past the
# array. Extended stubs and a metal4 bar join the tops above and the
# bottoms below.
set side [expr {round(sqrt($lag_caps * $lag_cap * $lag_cap / double($lag_grid * $lag_grid)) * 100) / 100.0}]
set x [expr {$x + [u 3.0]}]
set array [mim lag_cap [list w $side l $side nx $lag_grid ny $lag_grid] $x [u 4.0]]
lassign $array ax0 ay0 ax1 ay1
set column_pitch [expr {($ax1 - $ax0 + [u 1.2]) / $lag_grid}]
set tops {}
set bottoms {}
for {set k 0} {$k < $lag_grid} {incr k} {
    set plate_x0 [expr {$ax0 + $k * $column_pitch}]
    lappend tops [expr {$plate_x0 + [u 0.2] + [u $side] / 2}]
    lappend bottoms [expr {$plate_x0 + $column_pitch - [u 1.2] - 52}]
}

set bar_y [expr {$ay1 + [u 0.7]}]
foreach stub $tops {
    rect metal4 [expr {$stub - 52}] [expr {$ay1 - 20}] [expr {$stub + 52}] [expr {$bar_y + 60}]
}
set out [expr {$ax0 - [u 2.5]}]
rect metal4 $out [expr {$bar_y - 60}] [expr {[lindex $tops end] + 52}] [expr {$bar_y + 60}]
plate_drop $out $bar_y lag

set bar_y [expr {$ay0 - [u 0.7]}]
foreach stub $bottoms {
    rect metal4 [expr {$stub - 52}] [expr {$bar_y - 60}] [expr {$stub + 52}] [expr {$ay0 + 20}]
}
set out [expr {$ax1 + [u 2.5]}]
rect metal4 [expr {[lindex $bottoms 0] - 52}] [expr {$bar_y - 60}] $out [expr {$bar_y + 60}]
plate_drop $out $bar_y mirror

# ----------------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------------

# Bars left to right: dummy, R11 to R14, R19 R10 R20, R15 to R18, R1,
# R2, R21, R22, dummy. The three sense resistors sit in the middle of the tap
# divider that they must match.
lassign [dict get $resistor diff] rx0 ry0 rx1 ry1
set bar_w [u 0.69]
set bar_pitch [expr {($rx1 - $rx0 - $bar_w) / ($res_bars - 1)}]
proc bar_x {k} {
    global rx0 bar_pitch bar_w
    expr {$rx0 + $bar_w / 2 + $k * $bar_pitch}
}
proc bar_y {edge} {
    global ry0 ry1
    expr {$edge eq "top" ? $ry1 - [u 0.7] : $ry0 + [u 0.7]}
}

# metal1 between neighbours, metal2 over the bars between
proc jumper {k j edge net} {
    set y [bar_y $edge]
    if {$j == $k + 1} {
        rect metal1 [expr {[bar_x $k] - 50}] [expr {$y - 40}] [expr {[bar_x $j] + 50}] [expr {$y + 40}]
    } else {
        via1 [bar_x $k] $y
        via1 [bar_x $j] $y
        rect metal2 [bar_x $k] [expr {$y - 32}] [bar_x $j] [expr {$y + 32}]
    }
    if {[string match divider_* $net] || $net in {rout_1 rout_2 sense_top}} {
        tag $net metal1 [expr {[bar_x $k] - 50}] [expr {$y - 40}] \
            [expr {[bar_x $k] + 50}] [expr {$y + 40}]
    }
}

foreach {k j edge net} {
    1 2 top divider_1   2 3 bottom divider_2   3 4 top divider_3
    4 8 bottom divider_4   8 9 top divider_5   9 10 bottom vtap
    10 11 top divider_6
    5 6 top sense_top   6 7 top sense_top   12 13 top rout_1
    13 14 bottom rout_2   14 15 bottom rout_2   14 15 top lag
} {
    jumper $k $j $edge $net
}
foreach {k net} {
    1 vref  9 vtap  11 vss
    5 vsense  6 vss  7 vsense
    12 pass_gate
} {
    drop [bar_x $k] [expr {$ry0 + 40}] lower $net
}

# sense_top leaves from the top of the array in metal3
via1 [bar_x 6] [bar_y top]
drop3 [bar_x 6] [bar_y top] lower sense_top

# so does lag, from the tops of R21 and R22
via1 [bar_x 14] [bar_y top]
drop3 [bar_x 14] [bar_y top] lower lag

# dummies: both ends on vss
foreach k [list 0 [expr {$res_bars - 1}]] {
    rect metal1 [expr {[bar_x $k] - 50}] [expr {$ry0 + 20}] \
        [expr {[bar_x $k] + 50}] [expr {$ry1 - 20}]
    drop [bar_x $k] [expr {$ry0 + 40}] lower vss
}
ring_tap $resistor vss

# ----------------------------------------------------------------------------
# Wells, links and tracks
# ----------------------------------------------------------------------------

rect nwell $pmos_start 0 $pmos_end $row_top

set k 0
foreach net $upper {
    if {[dict exists $tracks lower $net]} {
        link [expr {$link_x + $k * [u 0.8] + 23}] $net upper lower
    }
    incr k
}

set ports {vref fb vout vsense vtap tail casc assist_en vin vss pass_gate}
dict for {key extent} $span {
    lassign $key channel net
    lassign $extent x0 x1
    if {$net in $ports} {set x0 0}
    set y [dict get $tracks $channel $net]
    set half [expr {$channel eq "lower" && $net in $wide ? 100 : 32}]
    rect metal2 [expr {$x0 - 60}] [expr {$y - $half}] [expr {$x1 + 60}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Ports and probed nets
# ----------------------------------------------------------------------------

# the pass gate leaves the cell as port gate
set port_names {pass_gate gate}
set index 1
foreach net $ports {
    set channel [expr {[dict exists $span "lower $net"] ? "lower" : "upper"}]
    set y [dict get $tracks $channel $net]
    set name [expr {[dict exists $port_names $net] ? [dict get $port_names $net] : $net}]
    tag $name metal2 -60 [expr {$y - 32}] 140 [expr {$y + 32}]
    port make $index
    incr index
}
foreach net {mirror sense_drain} {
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
gds write build/layout/aux_ldo.gds
quit -noprompt
