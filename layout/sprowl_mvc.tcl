# sprowl_mvc layout: ladder, copier column, cascode and ratio MIMs, from the kit's generators
#
# Matching. The ladder units and the column units are each placed in order in one row,
# with a dummy at both ends, and follower k sits straight above ladder unit k. Every unit
# has a p-well of its own tied to its own source, and those sources are all different
# nodes, so units cannot share a well and interdigitation or a common centroid would only
# add well breaks and crossings. Every unit therefore sees the same neighbours instead.

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/layout_mvc
set out $root/build/layout
file mkdir $work $out
foreach stale [glob -nocomplain $work/*.mag] {file delete $stale}
cd $work

drc off
snap internal

# units and painting, all in um

proc u {x} {return [expr {round($x * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via {kind x y} {
    switch $kind {
        mcon {square li $x $y 0.17; square m1 $x $y 0.29; square mcon $x $y 0.17}
        via1 {square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26}
        via1h {
            rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
            square via1 $x $y 0.26
        }
        via2 {square m2 $x $y 0.38; square m3 $x $y 0.38; square via2 $x $y 0.28}
        via3 {square m3 $x $y 0.38; square m4 $x $y 0.38; square via3 $x $y 0.32}
    }
}

# ports in the order of the schematic's .subckt line
set source [open $root/spice/sprowl_mvc.spice]
regexp -line {^\.subckt\s+sprowl_mvc\s+(.*)$} [read $source] -> port_list
close $source
set ports [regexp -all -inline {\S+} $port_list]

proc name_label {text layer x y} {
    global ports
    box values [u [expr {$x - 0.05}]] [u [expr {$y - 0.05}]] [u [expr {$x + 0.05}]] [u [expr {$y + 0.05}]]
    label $text center $layer
    set index [lsearch -exact $ports $text]
    if {$index >= 0} {port make [expr {$index + 1}]}
}

# One kit device drawn into a cell of its own; returns the cell's outline (its p-well).
proc device {cell generator settings} {
    load $cell -silent
    box values 0 0 0 0
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $settings {dict set parameters $key $value}
    sky130::${generator}_draw $parameters
    select top cell
    set outline [box values]
    return [lmap v $outline {expr {$v / 200.0}}]
}

proc place {cell x y} {
    load sprowl_mvc_work -silent
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
}

# device cells and their local ties
#
# The ties are placed on the geometry that the kit's generator draws for each size, in um
# from the device's centre, so a change of size needs them checked again.
#
# Ladder unit, W 32 L 2, gate contact on top only. Drain (left strip) is tied to the gate,
# source (right strip) to the guard ring, which is the p-well tap.

set ladder_well [device mvc_ladder sky130_fd_pr__nfet_01v8_lvt {w 32 l 2 nf 1 guard 1 topc 1 botc 0}]
rect m1 -1.26 15.70 -0.90 16.235
rect li 1.06 -16.60 1.23 -16.00

device mvc_ladder_dummy sky130_fd_pr__nfet_01v8_lvt {w 32 l 2 nf 1 guard 1 topc 1 botc 0}
rect m1 -1.26 15.70 -0.90 16.235
rect li 1.06 -16.60 1.23 -16.00
rect li -1.23 -16.60 -1.06 -16.00

# Follower, 4 x W 10 L 0.5, gate contacts at the bottom joined by one bar. The outer
# strips (0, 2, 4) are the source and go to the ring; the inner two are the drain.

proc follower_ties {} {
    foreach x {-1.58 0 1.58} {rect li [expr {$x - 0.085}] 5.0 [expr {$x + 0.085}] 5.60}
    rect m1 -1.415 -5.45 1.415 -5.005
}

set follower_well [device mvc_follower sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.5 nf 4 guard 1 topc 0 botc 1}]
follower_ties
rect m1 -0.905 5.0 -0.675 5.62
rect m1 0.675 5.0 0.905 5.62
rect m1 -0.905 5.32 0.905 5.62

# setter: gate on its own source
device mvc_setter sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.5 nf 4 guard 1 topc 0 botc 1}
follower_ties
rect m1 -0.905 5.0 -0.675 5.62
rect m1 0.675 5.0 0.905 5.62
rect m1 -0.905 5.32 0.905 5.62
rect m1 -1.695 -5.45 -1.415 -4.80

device mvc_follower_dummy sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.5 nf 4 guard 1 topc 0 botc 1}
follower_ties
foreach x {-0.79 0.79} {rect li [expr {$x - 0.085}] 5.0 [expr {$x + 0.085}] 5.60}
rect m1 -1.695 -5.45 -1.415 -4.80

# top follower, 2 x W 11 L 0.5: outer strips source, centre strip drain (d18)
set top_well [device mvc_top sky130_fd_pr__nfet_01v8_lvt {w 11 l 0.5 nf 2 guard 1 topc 0 botc 1}]
foreach x {-0.79 0.79} {rect li [expr {$x - 0.085}] 5.5 [expr {$x + 0.085}] 6.10}
rect m1 -0.625 -5.95 0.625 -5.505
rect m1 -0.115 5.5 0.115 6.90

# native cascode, body on the substrate
device mvc_cascode sky130_fd_pr__nfet_03v3_nvt {w 2 l 0.9 nf 1 guard 1}

# ratio capacitors, one cell each, sizes from the schematic rounded to the 10 nm grid

set mims {}
set netlist [open $root/spice/sprowl_mvc.spice]
foreach line [split [read $netlist] "\n"] {
    if {[regexp {^(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)} $line -> name top bottom width]} {
        set width [expr {round($width * 100.0) / 100.0}]
        lappend mims [list $name $top $bottom $width]
        device mvc_$name sky130_fd_pr__cap_mim_m3_1 [list w $width l $width]
    }
}
close $netlist

# placement

set pitch 5.7
set ladder_y 0.0
set column_y 24.2
proc slot {p} {return [expr {(20 - $p) * $::pitch}]}

load sprowl_mvc_work -silent

# column: dummy, setter xm0, followers xm1..xm17, top follower xm18, dummy
place mvc_follower_dummy [slot 0] $column_y
place mvc_setter [slot 1] $column_y
for {set k 1} {$k <= 17} {incr k} {place mvc_follower [slot [expr {$k + 1}]] $column_y}
place mvc_top [slot 19] $column_y
place mvc_follower_dummy [slot 20] $column_y

# ladder: xl_k under follower k, dummies at both ends
place mvc_ladder_dummy [slot 1] $ladder_y
for {set k 1} {$k <= 18} {incr k} {place mvc_ladder [slot [expr {$k + 1}]] $ladder_y}
place mvc_ladder_dummy [slot 20] $ladder_y

load sprowl_mvc_work -silent

# wells
#
# One deep n-well under both rows. The n-well fills every gap between the p-well islands,
# so each island is exactly the p-well that its generator painted.

set island_left [expr {[slot 20] - 2.415}]
set island_right [expr {[slot 0] + 2.415}]
set island_bottom [expr {$ladder_y - [lindex $ladder_well 3]}]
set island_top [expr {$column_y + [lindex $top_well 3]}]
set dnw [list [expr {$island_left - 1.5}] [expr {$island_bottom - 1.5}] \
             [expr {$island_right + 1.5}] [expr {$island_top + 1.5}]]
rect dnwell {*}$dnw
rect nwell [expr {[lindex $dnw 0] - 0.4}] [expr {[lindex $dnw 1] - 0.4}] \
    [expr {[lindex $dnw 2] + 0.4}] [expr {[lindex $dnw 3] + 0.4}]

proc erase_well {outline x y} {
    lassign $outline x1 y1 x2 y2
    box values [u [expr {$x + $x1}]] [u [expr {$y + $y1}]] [u [expr {$x + $x2}]] [u [expr {$y + $y2}]]
    erase nwell
}
for {set p 0} {$p <= 20} {incr p} {
    if {$p == 19} {erase_well $top_well [slot $p] $column_y} else {erase_well $follower_well [slot $p] $column_y}
    if {$p >= 1} {erase_well $ladder_well [slot $p] $ladder_y}
}

# n-tap ring on v2b, 0.5 um outside the islands; metal 1 on the two sides only, since
# node wires cross the top and the bottom
set tl [expr {$island_left - 0.91}]
set tr [expr {$island_right + 0.91}]
set tb [expr {$island_bottom - 0.91}]
set tt [expr {$island_top + 0.91}]
set tap_side [list \
    [expr {$tl + 0.205}] [expr {$tb + 0.205}] [expr {$tl + 0.205}] [expr {$tt - 0.205}] \
    [expr {$tr - 0.205}] [expr {$tb + 0.205}] [expr {$tr - 0.205}] [expr {$tt - 0.205}] \
    [expr {$tl + 0.205}] [expr {$tb + 0.205}] [expr {$tr - 0.205}] [expr {$tb + 0.205}] \
    [expr {$tl + 0.205}] [expr {$tt - 0.205}] [expr {$tr - 0.205}] [expr {$tt - 0.205}]]
set side 0
foreach {x1 y1 x2 y2} $tap_side {
    rect nsd [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect nsc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect li [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    if {$side < 2} {
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    }
    incr side
}

# dummies to v2b through the tap ring
rect li $tl [expr {$column_y - 0.5}] [expr {[slot 20] - 2.10}] [expr {$column_y + 0.5}]
rect li [expr {[slot 0] + 2.10}] [expr {$column_y - 0.5}] $tr [expr {$column_y + 0.5}]
rect li $tl [expr {$ladder_y - 0.5}] [expr {[slot 20] - 1.65}] [expr {$ladder_y + 0.5}]
rect li [expr {[slot 1] + 1.65}] [expr {$ladder_y - 0.5}] $tr [expr {$ladder_y + 0.5}]

# ladder: unit k drain to unit k+1 source, and each tap up to its follower's gate
for {set k 1} {$k <= 17} {incr k} {
    set x [slot [expr {$k + 1}]]
    foreach y {-8.0 0.0 8.0} {
        rect m1 [expr {$x - $pitch + 1.03}] [expr {$ladder_y + $y - 0.2}] [expr {$x - 1.03}] [expr {$ladder_y + $y + 0.2}]
    }
}
for {set k 1} {$k <= 18} {incr k} {
    set x [slot [expr {$k + 1}]]
    set bar [expr {$k == 18 ? 5.7 : 5.2}]
    rect m1 [expr {$x - 0.15}] [expr {$ladder_y + 16.0}] [expr {$x + 0.15}] [expr {$column_y - $bar}]
}

# column: drain bar of unit k over to the source strip of unit k+1
for {set k 0} {$k <= 17} {incr k} {
    set x [slot [expr {$k + 1}]]
    if {$k == 17} {
        rect m1 [expr {$x - $pitch + 0.675}] [expr {$column_y + 5.32}] [expr {$x - 0.905}] [expr {$column_y + 5.62}]
    } else {
        rect m1 [expr {$x - $pitch + 1.465}] [expr {$column_y + 5.32}] [expr {$x - 0.905}] [expr {$column_y + 5.62}]
        rect m1 [expr {$x - $pitch + 1.465}] [expr {$column_y + 5.00}] [expr {$x - $pitch + 1.695}] [expr {$column_y + 5.62}]
    }
}

# node wires. Taps leave each follower on metal 2 over its strips; everything runs up to
# the capacitor channels on metal 1.
set copy_names {}
for {set k 1} {$k <= 18} {incr k} {lappend copy_names [expr {$k >= 9 && $k <= 16 ? "s[expr {$k - 9}]" : "c$k"}]}
set riser {}
for {set k 1} {$k <= 17} {incr k} {
    set x [slot [expr {$k + 1}]]
    via via1 [expr {$x + 1.185}] [expr {$column_y - 5.2}]
    rect m2 [expr {$x + 1.05}] [expr {$column_y - 5.2}] [expr {$x + 1.32}] [expr {$column_y + 6.2}]
    via via1 [expr {$x + 1.185}] [expr {$column_y + 6.2}]
    dict set riser t$k [list [expr {$x + 1.185}] [expr {$column_y + 6.2}]]
    dict set riser [lindex $copy_names [expr {$k - 1}]] [list [expr {$x + 2.85}] [expr {$column_y + 5.4}]]
}

# setter and ladder foot on vss, fed from the right
set vss_x [expr {$tr + 2.0}]
set x [slot 2]
via via1 [expr {$x + 1.145}] [expr {$ladder_y + 8.0}]
rect m2 [expr {$x + 1.145}] [expr {$ladder_y + 7.85}] $vss_x [expr {$ladder_y + 8.15}]
via via2 $vss_x [expr {$ladder_y + 8.0}]
set x [slot 1]
via via1 [expr {$x + 1.58}] $column_y
rect m2 [expr {$x + 1.58}] [expr {$column_y - 0.15}] $vss_x [expr {$column_y + 0.15}]
via via2 $vss_x $column_y

# cascode, left of the deep n-well
set cascode_x [expr {[lindex $dnw 0] - 0.4 - 3.0 - 1.59}]
set cascode_y $column_y
place mvc_cascode $cascode_x $cascode_y
load sprowl_mvc_work -silent
set x [slot 19]
via via1 [expr {$x - 0.395}] [expr {$column_y - 5.75}]
rect m2 [expr {$cascode_x - 0.15}] [expr {$column_y - 5.9}] [expr {$x - 0.395}] [expr {$column_y - 5.6}]
rect m2 [expr {$cascode_x - 0.15}] [expr {$column_y - 5.9}] [expr {$cascode_x + 0.15}] [expr {$cascode_y - 1.275}]
via via1h $cascode_x [expr {$cascode_y - 1.275}]
via via1 $x [expr {$column_y + 6.7}]
rect m2 [expr {$cascode_x + 0.445}] [expr {$column_y + 6.55}] $x [expr {$column_y + 6.85}]
rect m2 [expr {$cascode_x + 0.445}] [expr {$cascode_y + 0.3}] [expr {$cascode_x + 0.745}] [expr {$column_y + 6.85}]
via via1 [expr {$cascode_x + 0.595}] [expr {$cascode_y + 0.3}]
rect m1 [expr {$cascode_x - 2.6}] [expr {$cascode_y - 0.15}] [expr {$cascode_x - 0.48}] [expr {$cascode_y + 0.15}]
set cascode_tap_x [expr {$cascode_x + 1.265}]
via mcon $cascode_tap_x $cascode_y
rect m1 $cascode_tap_x [expr {$cascode_y - 0.15}] [expr {$cascode_x + 2.5}] [expr {$cascode_y + 0.15}]
via via1 [expr {$cascode_x + 2.5}] $cascode_y
via via2 [expr {$cascode_x + 2.5}] $cascode_y

# capacitor tiers
#
# The MIMs are packed largest first into tiers as wide as the wells. Tiers come in pairs
# around a channel of metal-2 tracks, one for each node of a tier: the lower tier hangs
# from the channel and the upper one stands on it. Node risers reach the tracks on metal 1
# and plates on metal 3. The hanging tier's tracks lie below the standing tier's, one
# spare track apart, so that their plate stubs never meet. vss (metal 3) and v2b
# (metal 4) run in a band on the far side of each tier, which neighbouring pairs share.
# The first pair's hanging tier, the tallest, sits over the transistors.

set field_left [expr {[lindex $dnw 0] + 1.9}]
set field_right [expr {$tr + 0.5}]
set v2b_x [expr {$tl + 0.205}]
set mims [lsort -real -decreasing -index 3 $mims]

# The ladder's taps also reach down, so a tier of their MIMs can stand over the ladder on
# a channel of its own below the wells. It takes the largest that fit under the band of
# the first hanging tier.
set ladder_floor [expr {$ladder_y - 15.0}]
set first_edge [expr {[lindex $dnw 3] + 1.5 - 2.0}]
set device_band [expr {$first_edge - [lindex $mims 0 3] - 1.6}]
set highest [expr {$device_band - 1.0 - 1.6 - 0.2 - $ladder_floor}]
proc mim_node {mim} {
    lassign $mim name top bottom
    return [expr {$top eq "v2b" ? $bottom : $top}]
}

# Each tier is laid out left to right in the order of its nodes' risers, every MIM as
# near its own riser as the others leave room for, to keep the tracks short.
proc arrange {tier places} {
    global field_left field_right
    set tier [lsort -command [list apply {{places a b} {
        expr {[dict get $places [mim_node $a]] < [dict get $places [mim_node $b]] ? -1 : 1}
    }} $places] $tier]
    set left_over 0.0
    foreach mim $tier {set left_over [expr {$left_over + [lindex $mim 3] + 1.86 + 1.3}]}
    set cursor $field_left
    set placed {}
    foreach mim $tier {
        set span [expr {[lindex $mim 3] + 1.86}]
        set left [expr {max($cursor, [dict get $places [mim_node $mim]] - $span / 2.0)}]
        set left [expr {min($left, $field_right + 1.3 - $left_over)}]
        lappend placed [concat $mim $left]
        set cursor [expr {$left + $span + 1.3}]
        set left_over [expr {$left_over - $span - 1.3}]
    }
    return $placed
}

set under {}
set rest {}
set used 0.0
set below_ladder {}
foreach mim $mims {
    set node [mim_node $mim]
    set span [expr {[lindex $mim 3] + 1.86}]
    if {[string match t* $node] && [lindex $mim 3] <= $highest && $field_left + $used + $span <= $field_right} {
        lappend under $mim
        dict set below_ladder $node [expr {[slot [expr {[string range $node 1 end] + 1}]] - 1.145}]
        set used [expr {$used + $span + 1.3}]
    } else {
        lappend rest $mim
    }
}
set under [arrange $under $below_ladder]

set places {}
dict for {node start} $riser {dict set places $node [lindex $start 0]}
set tiers {}
set tier {}
set used 0.0
foreach mim $rest {
    set span [expr {[lindex $mim 3] + 1.86}]
    if {$tier ne {} && $field_left + $used + $span > $field_right} {
        lappend tiers [arrange $tier $places]
        set tier {}
        set used 0.0
    }
    lappend tier $mim
    set used [expr {$used + $span + 1.3}]
}
lappend tiers [arrange $tier $places]

proc tallest {tier} {
    return [tcl::mathfunc::max {*}[lmap mim $tier {lindex $mim 3}]]
}

proc tier_nodes {tier} {
    set nodes {}
    foreach mim $tier {
        if {[mim_node $mim] ni $nodes} {lappend nodes [mim_node $mim]}
    }
    return $nodes
}

# One tier. edge is the plate edge next to the channel and side is +1 when the tier stands
# above its channel, -1 when it hangs below; tracks maps each node to its track's y and
# band is the far edge of the vss and v2b band. Returns the stubs, node: {x ...}.
proc tier_draw {tier edge side tracks band} {
    set stubs {}
    foreach mim $tier {
        lassign $mim name top bottom width left
        set cx [expr {$left + $width / 2.0 + 0.93}]
        set cy [expr {$edge + $side * ($width / 2.0 + 0.2)}]
        place mvc_$name $cx $cy
        load sprowl_mvc_work -silent
        set plate_x [expr {$cx - 0.73}]
        set near [expr {$cy - $side * ($width / 2.0 - 0.3)}]
        set far [expr {$cy + $side * ($width / 2.0 - 0.3)}]
        if {$top eq "v2b"} {
            set node $bottom
            set stub_x [expr {$left + 0.5}]
            rect m3 [expr {$stub_x - 0.2}] [dict get $tracks $node] [expr {$stub_x + 0.2}] [expr {$edge + $side * 0.1}]
            rect m4 [expr {$plate_x - 0.3}] $far [expr {$plate_x + 0.3}] $band
        } else {
            set node $top
            set stub_x $plate_x
            set turn [expr {$edge - $side * 1.45}]
            rect m4 [expr {$plate_x - 0.3}] $turn [expr {$plate_x + 0.3}] $near
            via via3 $plate_x $turn
            rect m3 [expr {$stub_x - 0.2}] [dict get $tracks $node] [expr {$stub_x + 0.2}] $turn
            rect m3 [expr {$cx - 0.5}] [expr {$cy + $side * $width / 2.0}] [expr {$cx + 0.5}] $band
        }
        dict lappend stubs $node $stub_x
    }
    return $stubs
}

proc band_draw {y1 y2} {
    global field_left field_right vss_x v2b_x
    rect m3 $field_left $y1 [expr {$vss_x + 0.25}] $y2
    rect m4 [expr {$v2b_x - 0.25}] $y1 $field_right $y2
}

set floor [expr {[lindex $dnw 3] + 1.5}]
set band_top {}
set reach {}
for {set pair 0} {$pair < [llength $tiers]} {incr pair 2} {
    set below [lindex $tiers $pair]
    set above [lindex $tiers [expr {$pair + 1}]]
    set tallest_below [tallest $below]
    if {$band_top ne {}} {
        set floor [expr {$band_top + $tallest_below + 1.6 + 2.0}]
    }

    # tracks, the hanging tier's first
    set rows {}
    set track 0
    foreach part [list $below $above] {
        set tracks {}
        foreach node [tier_nodes $part] {
            dict set tracks $node [expr {$floor + 0.45 + 0.6 * $track}]
            incr track
        }
        lappend rows $tracks
        incr track
    }
    set ceiling [expr {$floor + 0.6 * $track}]

    set edge [expr {$floor - 2.0}]
    set near [expr {$edge - $tallest_below - 1.6}]
    if {$band_top eq {}} {band_draw [expr {$near - 1.0}] $near}
    set stubs [list [tier_draw $below $edge -1 [lindex $rows 0] [expr {$near - 1.0}]]]
    if {$above ne {}} {
        set edge [expr {$ceiling + 2.0}]
        set near [expr {$edge + [tallest $above] + 1.6}]
        band_draw $near [expr {$near + 1.0}]
        lappend stubs [tier_draw $above $edge 1 [lindex $rows 1] [expr {$near + 1.0}]]
        set band_top [expr {$near + 1.0}]
    } else {
        set band_top $ceiling
    }

    foreach tracks $rows found $stubs {
        dict for {node y} $tracks {
            lassign [dict get $riser $node] riser_x
            set xs [concat [dict get $found $node] $riser_x]
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
            via via1 $riser_x $y
            foreach x [dict get $found $node] {via via2 $x $y}
            if {![dict exists $reach $node] || [dict get $reach $node] < $y} {dict set reach $node $y}
        }
    }
}
set top_strap $band_top

# the tier over the ladder, on its channel under the wells
set tracks {}
set track 0
foreach node [tier_nodes $under] {
    dict set tracks $node [expr {$ladder_floor - 2.15 - 0.6 * $track}]
    incr track
}
set found [tier_draw $under $ladder_floor 1 $tracks $device_band]
dict for {node y} $tracks {
    set x [dict get $below_ladder $node]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$ladder_y - 16.0}]
    set xs [concat [dict get $found $node] $x]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    via via1 $x $y
    foreach stub [dict get $found $node] {via via2 $stub $y}
}
set lowest [expr {$ladder_floor - 2.15 - 0.6 * $track}]

# risers, each up to its highest track
dict for {node start} $riser {
    lassign $start x y
    # a node whose MIMs all stand over the ladder has no track above; its riser still carries the label
    set top [expr {[dict exists $reach $node] ? [dict get $reach $node] : $y + 1.2}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$top + 0.15}]
}

# vss on metal 3 down the right side and along the bottom to the cascode's tap
set bus_y [expr {min([lindex $dnw 1] - 2.0, $lowest - 0.5)}]
rect m3 [expr {$vss_x - 0.25}] $bus_y [expr {$vss_x + 0.25}] $top_strap
rect m3 [expr {$cascode_x + 2.25}] [expr {$bus_y - 0.25}] [expr {$vss_x + 0.25}] [expr {$bus_y + 0.25}]
rect m3 [expr {$cascode_x + 2.25}] [expr {$bus_y - 0.25}] [expr {$cascode_x + 2.75}] $cascode_y

# v2b on metal 4 down the left side to the tap ring
rect m4 [expr {$v2b_x - 0.25}] [expr {$tb + 0.205}] [expr {$v2b_x + 0.25}] $top_strap
foreach kind {via1 via2 via3} {via $kind $v2b_x [expr {$tb + 0.205}]}
square m3 $v2b_x [expr {$tb + 0.205}] 0.5

# labels, ports where the .subckt line names them
name_label vdd m1 [expr {$cascode_x - 2.4}] $cascode_y
name_label vss m3 $vss_x $bus_y
name_label v2 m1 [slot 19] [expr {$column_y - 6.5}]
name_label v2b m4 $v2b_x [expr {$tb + 2.0}]
for {set code 0} {$code < 8} {incr code} {
    lassign [dict get $riser s$code] x y
    name_label s$code m1 $x [expr {$y + 1.0}]
}
dict for {node start} $riser {
    if {![string match s* $node]} {
        lassign $start x y
        name_label $node m1 $x [expr {$y + 1.0}]
    }
}
name_label c18 m1 [expr {[slot 19] + 2.85}] [expr {$column_y + 5.47}]
name_label d18 m2 [expr {$cascode_x + 0.595}] [expr {$column_y + 3.0}]

# a flat cell, its GDS and the well figures

flatten sprowl_mvc
load sprowl_mvc
select top cell
set outline [lmap v [box values] {expr {$v / 200.0}}]
puts "sprowl_mvc: [format %.2f [expr {[lindex $outline 2] - [lindex $outline 0]}]] x [format %.2f [expr {[lindex $outline 3] - [lindex $outline 1]}]] um"
save $out/sprowl_mvc.mag
gds write $out/sprowl_mvc.gds

# Well figures, which Magic does not extract. spice/sprowl_mvc_wells.spice must carry them,
# and `scripts/mvc_netlist.py --wells` checks that it does.
proc figures {outline} {
    lassign $outline x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    return [format "%.2f %.2f" [expr {$w * $h}] [expr {2.0 * ($w + $h)}]]
}
set kit_pw2dn sky130_fd_pr__model__parasitic__diode_pw2dn
set wells [open $out/sprowl_mvc.wells w]
puts $wells "xwl1 vss v2b $kit_pw2dn [figures $ladder_well]"
puts $wells "xws vss v2b $kit_pw2dn [figures $follower_well]"
for {set k 1} {$k <= 17} {incr k} {puts $wells "xwl[expr {$k + 1}] t$k v2b sprowl_pw2dn [figures $ladder_well]"}
for {set k 1} {$k <= 17} {incr k} {puts $wells "xwc$k [lindex $copy_names [expr {$k - 1}]] v2b sprowl_pw2dn [figures $follower_well]"}
puts $wells "xwc18 c18 v2b sprowl_pw2dn [figures $top_well]"
puts $wells "xdnw vss v2b sky130_fd_pr__model__parasitic__diode_ps2dn [figures $dnw]"
close $wells

quit -noprompt
