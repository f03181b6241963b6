# sprowl_ref layout from the PDK device generators, run by Magic in batch
#
# The diode levels are 19-finger devices in a 4 x 16 array of eight row pairs. Pair p holds
# level ((c + p) mod 4) + 1 in column c, a common centroid on both axes, and every row ends in
# a shorted dummy at both sides. The natives sit in three rows of nine with the core, lower and
# upper stacks interdigitated (C L U C L U ...) and a dummy at each row end.

set out build/layout
file mkdir $out
drc off
snap internal

# helpers in um
proc grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# The generators draw at the origin of the edit cell, so every device size gets a cell of
# its own, and the drawing is flattened at the end.
set devices [dict create]

proc devicecell {kind params} {
    global devices
    set key [list $kind $params]
    if {![dict exists $devices $key]} {
        set name sprowl_ref_device[dict size $devices]
        dict set devices $key $name
        load $name
        set base [dict create guard 0 botc 0 topc 1]
        sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $base $params]
        load sprowl_ref_draw
    }
    return [dict get $devices $key]
}

# Devices are placed by the centre of their diffusion. With one gate contact the
# generator centres the drawing 0.155 um off the diffusion, towards the contact.
proc mos {kind x y params} {
    set name [devicecell $kind $params]
    set offset [expr {[dict exists $params botc] && [dict get $params botc] ? -0.155 : 0.155}]
    getcell $name child 0 0 parent [grid $x]um [grid [expr {$y + $offset}]]um
}

# gate contacts below the diffusion
set flipped [dict create topc 0 botc 1]

load sprowl_ref_draw

# x of diffusion region i in a device of nf fingers
proc region {x nf pitch i} { return [expr {$x + ($i - $nf / 2.0) * $pitch}] }

# Tracks are horizontal metal2 lines, trunks vertical metal3 lines. Every use of a track
# records the net and an x, and each net's segment is drawn over its uses at the end.
set tracks [dict create]
set tracky [dict create]
set trunkx [dict create]
set trunky [dict create]

proc track {key y} { global tracky; dict set tracky $key $y }

proc use {key net x} {
    global tracks
    dict lappend tracks $key [list $net $x]
}

proc stubdown {x ytop key net} {
    global tracky
    set y [dict get $tracky $key]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] $ytop
    via1 $x $y
    use $key $net $x
}

proc stubup {x ybot key net} {
    global tracky
    set y [dict get $tracky $key]
    rect metal1 [expr {$x - 0.115}] $ybot [expr {$x + 0.115}] [expr {$y + 0.16}]
    via1 $x $y
    use $key $net $x
}

# substrate tap column, vss on its metal1
proc tapcolumn {x y1 y2} {
    box [grid [expr {$x - 0.085}]]um [grid $y1]um [grid [expr {$x + 0.085}]]um [grid $y2]um
    sky130::subconn_draw
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
}

proc tapvia {x key} {
    global tracky
    via1 $x [dict get $tracky $key]
    use $key vss $x
}

proc trunk {name x} { global trunkx; dict set trunkx $name $x }

proc link {key net name} {
    global tracky trunkx trunky
    set x [dict get $trunkx $name]
    set y [dict get $tracky $key]
    via2 $x $y
    use $key $net $x
    dict lappend trunky $name $y
}

# shorted dummy: every terminal under one metal1 block (side 1 for the gate contact above)
proc dummy {kind x y nf pitch w params {side 1}} {
    global flipped
    if {$side < 0} { set params [dict merge $params $flipped] }
    mos $kind $x $y [dict merge $params [dict create nf $nf]]
    set half [expr {($nf * $pitch + 0.29) / 2.0}]
    rect metal1 [expr {$x - $half + 0.03}] [expr {$y - $side * $w / 2.0}] [expr {$x + $half - 0.03}] [expr {$y + $side * ($w / 2.0 + 0.48)}]
}

# gate strap over the contacts
proc strap {x y nf pitch w {side 1}} {
    set half [expr {($nf * $pitch + 0.29) / 2.0}]
    rect metal1 [expr {$x - $half + 0.03}] [expr {$y + $side * ($w / 2.0 + 0.16)}] [expr {$x + $half - 0.03}] [expr {$y + $side * ($w / 2.0 + 0.48)}]
}

# trunks
set left {core6 lower6 upper6 v1 v2 vb vss}
for {set k 0} {$k < [llength $left]} {incr k} {
    trunk [lindex $left $k] [expr {-1.0 - 0.9 * $k}]
}
# A tap column splits each array in the middle to keep every diffusion within 15 um of a tap.
set tapgap 1.2
set nativewidth [expr {2 * 1.38 + 9 * 4.65 + 10 * 0.6 + $tapgap}]
set right {core3 lower3 upper3 vss_right v1_right v2_right}
for {set k 0} {$k < [llength $right]} {incr k} {
    trunk [lindex $right $k] [expr {$nativewidth + 0.8 + 0.9 * $k}]
}
set sidecolumn [expr {$nativewidth + 0.8 + 0.9 * [llength $right] + 0.5}]
trunk start [expr {$sidecolumn + 7.5}]
trunk vdd [expr {$sidecolumn + 8.6}]

# diode array
set diodepitch 0.59
set diodefingers 19
set diodewidth [expr {$diodefingers * $diodepitch + 0.29}]
set diodedummywidth [expr {2 * $diodepitch + 0.29}]
set gap 0.34
set pairs 8
set channel 3.04
set pairpitch [expr {$channel + 1.06}]
set levelnets {vss diode1 diode2 diode3 vb}
set diode [dict create w 0.42 l 0.3]
set edge 0
set widths [list $diodedummywidth $diodewidth $diodewidth $diodewidth $diodewidth $diodedummywidth]
for {set c 0} {$c < 6} {incr c} {
    set columnx($c) [expr {$edge + [lindex $widths $c] / 2.0}]
    set edge [expr {$edge + [lindex $widths $c] + ($c == 2 ? $gap + $tapgap : $gap)}]
    if {$c == 2} { set diodetapx [expr {$edge - $gap - $tapgap / 2.0}] }
}
set arraywidth [expr {$edge - $gap}]

# Rows come in pairs facing a shared channel of five tracks, the lower row flipped. Each
# stub joins one region of the upper row to the same region of the lower row, which holds
# the same level. The lower row's gate contacts overlap those of the next pair's upper row,
# so one strap and one vb track serve both.
for {set p 0} {$p < $pairs} {incr p} {
    set uppery($p) [expr {-$p * $pairpitch}]
    set lowery($p) [expr {$uppery($p) - $channel}]
    track s$p [expr {$uppery($p) + 0.53}]
    for {set k 0} {$k < 5} {incr k} {
        track d$p,$k [expr {$uppery($p) - 0.56 - 0.48 * $k}]
    }
}
track s$pairs [expr {$lowery([expr {$pairs - 1}]) - 0.53}]

proc strapvias {x key} {
    global diodefingers diodepitch tracky
    for {set i 2} {$i < $diodefingers} {incr i 4} {
        set gate [expr {[region $x $diodefingers $diodepitch $i] + $diodepitch / 2.0}]
        via1 $gate [dict get $tracky $key]
        use $key vb $gate
    }
}

for {set p 0} {$p < $pairs} {incr p} {
    set top $uppery($p)
    set bottom $lowery($p)

    # row-end dummies
    foreach c {0 5} {
        dummy sky130_fd_pr__nfet_01v8 $columnx($c) $top 2 $diodepitch 0.42 $diode 1
        dummy sky130_fd_pr__nfet_01v8 $columnx($c) $bottom 2 $diodepitch 0.42 $diode -1
        set key d$p,0
        rect metal1 [expr {$columnx($c) - 0.115}] [expr {$bottom + 0.21}] [expr {$columnx($c) + 0.115}] [expr {$top - 0.21}]
        via1 $columnx($c) [dict get $tracky $key]
        use $key vss $columnx($c)
    }

    for {set c 1} {$c <= 4} {incr c} {
        set level [expr {(($c - 1 + $p) % 4) + 1}]
        set params [dict merge $diode [dict create nf $diodefingers]]
        mos sky130_fd_pr__nfet_01v8 $columnx($c) $top $params
        mos sky130_fd_pr__nfet_01v8 $columnx($c) $bottom [dict merge $params $flipped]
        strap $columnx($c) $top $diodefingers $diodepitch 0.42 1
        strap $columnx($c) $bottom $diodefingers $diodepitch 0.42 -1
        strapvias $columnx($c) s$p
        if {$p == $pairs - 1} { strapvias $columnx($c) s$pairs }

        for {set i 0} {$i <= $diodefingers} {incr i} {
            set net [lindex $levelnets [expr {$level - 1 + ($i % 2)}]]
            set x [region $columnx($c) $diodefingers $diodepitch $i]
            set key d$p,[lsearch $levelnets $net]
            rect metal1 [expr {$x - 0.115}] [expr {$bottom + 0.21}] [expr {$x + 0.115}] [expr {$top - 0.21}]
            via1 $x [dict get $tracky $key]
            use $key $net $x
        }
    }
}

for {set k 1} {$k <= 3} {incr k} {
    trunk diode$k [expr {$arraywidth + 0.3 + 0.9 * $k}]
}
for {set p 0} {$p <= $pairs} {incr p} {
    link s$p vb vb
    if {$p < $pairs} {
        link d$p,0 vss vss
        link d$p,1 diode1 diode1
        link d$p,2 diode2 diode2
        link d$p,3 diode3 diode3
        link d$p,4 vb vb
    }
}

# substrate taps: middle and right of the diode array, and one column left of both arrays
set tapbottom [expr {$lowery([expr {$pairs - 1}]) - 0.2}]
set lefttapx -0.6
set righttapx [expr {$arraywidth + 0.6}]
tapcolumn $lefttapx $tapbottom 0.2
tapcolumn $diodetapx $tapbottom 0.2
tapcolumn $righttapx $tapbottom 0.2
for {set p 0} {$p < $pairs} {incr p} {
    foreach x [list $lefttapx $diodetapx $righttapx] { tapvia $x d$p,0 }
}

# native array
set nativepitch 1.09
set nativefingers 4
set nativedevicewidth [expr {$nativefingers * $nativepitch + 0.29}]
set nativedummywidth [expr {$nativepitch + 0.29}]
set nativegap 0.6
set native [dict create w 7.5 l 0.8]
set nativerowpitch 12.5
set lowrowy 8.4
set stacknames {core lower upper}
set gatenets {vss vb v1}
set firstnode {vb v1 v2}
set lastnode {v1 v2 vc}

proc node {s j} {
    global stacknames firstnode lastnode
    if {$j == 0} { return [lindex $firstnode $s] }
    if {$j == 9} { return [lindex $lastnode $s] }
    return [lindex $stacknames $s]$j
}

for {set q 0} {$q < 3} {incr q} {
    set rowy($q) [expr {$lowrowy + (2 - $q) * $nativerowpitch}]
    for {set t 0} {$t < 6} {incr t} {
        track n$q,$t [expr {$rowy($q) - 4.1 - 0.48 * $t}]
    }
    for {set g 0} {$g < 4} {incr g} {
        track g$q,$g [expr {$rowy($q) + 4.53 + 0.48 * $g}]
    }
}

for {set q 0} {$q < 3} {incr q} {
    set y $rowy($q)

    # row-end dummies
    foreach x [list [expr {$nativedummywidth / 2.0}] [expr {$nativewidth - $nativedummywidth / 2.0}]] {
        dummy sky130_fd_pr__nfet_03v3_nvt $x $y 1 $nativepitch 7.5 $native
        stubup $x [expr {$y + 4.23}] g$q,0 vss
    }

    for {set p 0} {$p < 9} {incr p} {
        set index [expr {$q % 2 ? 8 - $p : $p}]
        set s [expr {$index % 3}]
        set level [expr {3 * $q + $index / 3 + 1}]
        set x [expr {$nativedummywidth + $nativegap + $nativedevicewidth / 2.0 + $p * ($nativedevicewidth + $nativegap) + ($p > 4 ? $tapgap : 0)}]
        mos sky130_fd_pr__nfet_03v3_nvt $x $y [dict merge $native [dict create nf $nativefingers]]
        strap $x $y $nativefingers $nativepitch 7.5
        stubup $x [expr {$y + 4.23}] g$q,$s [lindex $gatenets $s]
        for {set i 0} {$i <= $nativefingers} {incr i} {
            set j [expr {$level - 1 + ($i % 2)}]
            stubdown [region $x $nativefingers $nativepitch $i] [expr {$y - 3.75}] n$q,[expr {2 * $s + $j % 2}] [node $s $j]
        }
    }
}

# substrate taps: left, middle and right of the native rows
set nativetapx [expr {$nativedummywidth + 5 * $nativedevicewidth + 5 * $nativegap + ($nativegap + $tapgap) / 2.0}]
set nativerighttapx [expr {[dict get $trunkx v2_right] + 0.6}]
set nativetapbottom [expr {$rowy(2) - 6.6}]
set nativetaptop [expr {$rowy(0) + 5.6}]
tapcolumn $lefttapx 0.2 $nativetaptop
tapcolumn $nativetapx $nativetapbottom $nativetaptop
tapcolumn $nativerighttapx $nativetapbottom $nativetaptop
for {set q 0} {$q < 3} {incr q} {
    foreach x [list $lefttapx $nativetapx] { tapvia $x g$q,0 }
}

# stack ends and row-to-row links
for {set s 0} {$s < 3} {incr s} {
    set name [lindex $stacknames $s]
    link n0,[expr {2 * $s}] [node $s 0] [node $s 0]
    link n0,[expr {2 * $s + 1}] ${name}3 ${name}3
    link n1,[expr {2 * $s + 1}] ${name}3 ${name}3
    link n1,[expr {2 * $s}] ${name}6 ${name}6
    link n2,[expr {2 * $s}] ${name}6 ${name}6
}
link n2,1 v1 v1_right
link n2,3 v2 v2_right

# gate tracks
for {set q 0} {$q < 3} {incr q} {
    link g$q,0 vss vss
    link g$q,0 vss vss_right
    link g$q,1 vb vb
    link g$q,2 v1 v1
}
link g0,2 v1 v1_right
link g0,3 v2 v2
link g0,3 v2 v2_right

# substrate tap strip under the natives
set tapy 1.2
box 0um [grid [expr {$tapy - 0.085}]]um [grid $nativewidth]um [grid [expr {$tapy + 0.085}]]um
sky130::subconn_draw
rect mcon 0 [expr {$tapy - 0.085}] $nativewidth [expr {$tapy + 0.085}]
set vssx [dict get $trunkx vss]
rect metal1 [expr {$vssx - 0.16}] [expr {$tapy - 0.16}] [expr {$nativewidth + 0.06}] [expr {$tapy + 0.16}]
via1 $vssx $tapy
via2 $vssx $tapy
dict lappend trunky vss $tapy

# cascode and start-up kick, row 2 of the side column
set cascodex [expr {$sidecolumn + 2.0}]
mos sky130_fd_pr__nfet_03v3_nvt $cascodex $rowy(2) [dict merge $native [dict create nf 3]]
strap $cascodex $rowy(2) 3 $nativepitch 7.5
stubup $cascodex [expr {$rowy(2) + 4.23}] g2,0 v2
for {set i 0} {$i <= 3} {incr i} {
    if {$i % 2} {
        stubdown [region $cascodex 3 $nativepitch $i] [expr {$rowy(2) - 3.75}] n2,0 vdd
    } else {
        stubdown [region $cascodex 3 $nativepitch $i] [expr {$rowy(2) - 3.75}] n2,5 vc
    }
}
link n2,0 vdd vdd
link g2,0 v2 v2_right

set kickx [expr {$sidecolumn + 5.0}]
mos sky130_fd_pr__nfet_03v3_nvt $kickx $rowy(2) [dict create w 0.42 l 0.9 nf 1]
stubdown [region $kickx 1 1.19 0] [expr {$rowy(2) - 0.21}] n2,2 v1
stubdown [region $kickx 1 1.19 1] [expr {$rowy(2) - 0.21}] n2,0 vdd
stubup $kickx [expr {$rowy(2) + 0.6}] g2,1 start
link n2,2 v1 v1_right
link g2,1 start start

# start-up sink, row 1
set sinkx [expr {$sidecolumn + 4.59}]
mos sky130_fd_pr__nfet_01v8 $sinkx $rowy(1) [dict create w 0.42 l 8 nf 1]
stubdown [region $sinkx 1 8.29 0] [expr {$rowy(1) - 0.21}] n1,4 vss
stubdown [region $sinkx 1 8.29 1] [expr {$rowy(1) - 0.21}] n1,1 start
stubup $sinkx [expr {$rowy(1) + 0.6}] g1,2 v2
link n1,4 vss vss_right
tapvia $nativerighttapx n1,4
link n1,1 start start
link g1,2 v2 v2_right

# start-up capacitor, row 0; its metal3 bottom plate takes the start trunk
set capx [expr {[dict get $trunkx start] - 3.0}]
set capy $rowy(0)
load sprowl_ref_mim
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w 5 l 5]]
load sprowl_ref_draw
getcell sprowl_ref_mim child 0 0 parent [grid $capx]um [grid $capy]um
dict lappend trunky start [expr {$capy - 1.0}]
set vddx [dict get $trunkx vdd]
rect metal4 [expr {$capx - 1.0}] [expr {$capy + 2.0}] [expr {$capx + 0.0}] [expr {$capy + 3.8}]
rect metal4 [expr {$capx - 1.0}] [expr {$capy + 3.3}] [expr {$vddx + 0.2}] [expr {$capy + 3.8}]
via3 $vddx [expr {$capy + 3.55}]
dict lappend trunky vdd [expr {$capy + 3.55}]

# draw tracks, one segment a net, and refuse overlaps
dict for {key uses} $tracks {
    set y [dict get $tracky $key]
    set spans [dict create]
    foreach one $uses {
        lassign $one net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set sorted [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
    set previous ""
    foreach one $sorted {
        lassign $one net low high
        if {$previous ne "" && $low - 0.2 - [lindex $previous 2] - 0.2 < 0.14} {
            error "track $key: $net runs into [lindex $previous 0]"
        }
        set previous $one
        rect metal2 [expr {$low - 0.2}] [expr {$y - 0.16}] [expr {$high + 0.2}] [expr {$y + 0.16}]
    }
}

# draw trunks
dict for {name ys} $trunky {
    set x [dict get $trunkx $name]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# flatten, then label the ports
select top cell
flatten sprowl_ref
load sprowl_ref
set ports {vdd vss v2 vb}
for {set k 0} {$k < 4} {incr k} {
    set name [lindex $ports $k]
    set x [dict get $trunkx $name]
    set y [lindex [dict get $trunky $name] 0]
    box [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.2}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $name c metal3
    port make [expr {$k + 1}]
}

# No well is drawn, so there is no junction to add beside the cell.

# GDS first: saving under a path renames the cell
select top cell
gds write $out/sprowl_ref.gds
save $out/sprowl_ref
quit -noprompt
