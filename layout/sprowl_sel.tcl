# sprowl_sel layout from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sprowl_sel.tcl
#
# Nothing here is matched, so there is no common centroid and no dummy.

set out build/layout
file mkdir $out

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc device {name generator overrides} {
    cellname create $name
    load $name
    set parameters [dict merge [sky130::${generator}_defaults] $overrides]
    sky130::${generator}_draw $parameters
}

proc place {name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $name $orientation child 0 0 parent ${x}um ${y}um
}

# Device cells, gate contact on top, no guard ring
device sel_switch sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 guard 0 topc 1 botc 0}
device sel_invn sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 guard 0 topc 1 botc 0}
device sel_invp sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 guard 0 topc 1 botc 0}

cellname create sprowl_sel_placed
load sprowl_sel_placed

# Floorplan (um). The inverters share one n-well on the left, each beside the
# tree row that it drives, and every code line runs on metal2 above its row.
# Device origins sit 0.155 above the channel centre; a switch's source and drain
# pads are 0.22 either side of its gate, an inverter's 0.395.
set ntap_x 0.40
set pmos_x 1.40
set nmos_x 3.05
set ptap_x 4.00
set tree_x 4.80
set row_y {1.10 3.30 5.50}
set pair_pitch 2.06
set pair_gap 1.02
set low_line 0.80
set high_line 1.36

# PMOS drawn 20 nm low so that both gate pads of an inverter line up
set pmos_dy -0.02

# Row positions of the tree
set y1 [lindex $row_y 0]
set y2 [lindex $row_y 1]
set y3 [lindex $row_y 2]
for {set k 0} {$k < 4} {incr k} {
    set xa($k) [expr {$tree_x + $k * $pair_pitch}]
    set xb($k) [expr {$xa($k) + $pair_gap}]
    set tap($k) [expr {$xa($k) + 0.51}]
}
for {set m 0} {$m < 2} {incr m} {
    set pair($m) [expr {$tap([expr {2 * $m}]) + 1.03}]
}
set xc(0) [expr {$tap(0) + 0.22}]
set xc(1) [expr {$tap(1) - 0.22}]
set xc(2) [expr {$tap(2) + 0.22}]
set xc(3) [expr {$tap(3) - 0.22}]
set xd(0) [expr {$pair(0) + 0.22}]
set xd(1) [expr {$pair(1) - 0.22}]

set bottom_tap_y [expr {$y1 - 0.75}]
set input_end_y [expr {$bottom_tap_y - 0.35}]
set right_tap_x [expr {$xb(3) + 0.75}]

# Inverters
foreach y $row_y {
    place sel_invp $pmos_x [expr {$y + $pmos_dy}] h
    place sel_invn $nmos_x $y
}

# Level 1 switches, drains of a pair facing each other
for {set k 0} {$k < 4} {incr k} {
    place sel_switch $xa($k) $y1 h
    place sel_switch $xb($k) $y1
}

# Levels 2 and 3
foreach j {0 1 2 3} orientation {h 0 h 0} {
    place sel_switch $xc($j) $y2 $orientation
}
place sel_switch $xd(0) $y3 h
place sel_switch $xd(1) $y3

# Wires below this point are painted straight into the top cell
proc riser {x y1 y2} {
    rect m1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc gate_to_line {x y line} {
    riser $x [expr {$y + 0.3}] [expr {$y + $line + 0.13}]
    via1 $x [expr {$y + $line}]
}

proc code_line {x1 x2 y} {
    rect m2 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}]
}

# Inverters: gates joined on local interconnect, output up to the low line,
# input up to the high line
set out_x [expr {($pmos_x + $nmos_x) / 2}]
foreach y $row_y {
    rect li $pmos_x [expr {$y + 0.245}] $nmos_x [expr {$y + 0.415}]
    rect m1 [expr {$pmos_x + 0.28}] [expr {$y - 0.365}] [expr {$nmos_x - 0.28}] [expr {$y + 0.01}]
    riser $out_x [expr {$y - 0.1}] [expr {$y + $low_line + 0.13}]
    via1 $out_x [expr {$y + $low_line}]
    gate_to_line $pmos_x $y $high_line
    rect m1 $ntap_x [expr {$y - 0.365}] [expr {$pmos_x - 0.28}] [expr {$y + 0.01}]
    rect m1 [expr {$nmos_x + 0.28}] [expr {$y - 0.365}] $ptap_x [expr {$y + 0.055}]
}

# Level 1: code0b on the left switch of each pair, code0 on the right one
for {set k 0} {$k < 4} {incr k} {
    gate_to_line $xa($k) $y1 $low_line
    gate_to_line $xb($k) $y1 $high_line
    rect m1 [expr {$xa($k) + 0.105}] [expr {$y1 - 0.365}] [expr {$xb($k) - 0.105}] [expr {$y1 + 0.055}]
    riser $tap($k) [expr {$y1 - 0.1}] [expr {$y2 - 0.1}]
}
code_line $out_x $xa(3) [expr {$y1 + $low_line}]
code_line $pmos_x $xb(3) [expr {$y1 + $high_line}]

# Inputs leave downwards, away from the code lines
for {set k 0} {$k < 4} {incr k} {
    rect m1 [expr {$xa($k) - 0.335}] $input_end_y [expr {$xa($k) - 0.105}] $y1
    rect m1 [expr {$xb($k) + 0.105}] $input_end_y [expr {$xb($k) + 0.335}] $y1
}

# Level 2
foreach j {0 1 2 3} line [list $low_line $high_line $low_line $high_line] {
    gate_to_line $xc($j) $y2 $line
}
for {set m 0} {$m < 2} {incr m} {
    set left $xc([expr {2 * $m}])
    set right $xc([expr {2 * $m + 1}])
    rect m1 [expr {$left + 0.105}] [expr {$y2 - 0.365}] [expr {$right - 0.105}] [expr {$y2 + 0.055}]
    riser $pair($m) [expr {$y2 - 0.1}] [expr {$y3 - 0.1}]
}
code_line $out_x $xc(2) [expr {$y2 + $low_line}]
code_line $pmos_x $xc(3) [expr {$y2 + $high_line}]

# Level 3
gate_to_line $xd(0) $y3 $low_line
gate_to_line $xd(1) $y3 $high_line
rect m1 [expr {$xd(0) + 0.105}] [expr {$y3 - 0.365}] [expr {$xd(1) - 0.105}] [expr {$y3 + 0.055}]
code_line $out_x $xd(0) [expr {$y3 + $low_line}]
code_line $pmos_x $xd(1) [expr {$y3 + $high_line}]

# N-well and its tap column under vdd
set tap_low [expr {$y1 - 0.30}]
set tap_high [expr {$y3 - 0.10}]
rect nsc [expr {$ntap_x - 0.085}] $tap_low [expr {$ntap_x + 0.085}] $tap_high
rect li [expr {$ntap_x - 0.085}] [expr {$tap_low - 0.08}] [expr {$ntap_x + 0.085}] [expr {$tap_high + 0.08}]
rect nsd [expr {$ntap_x - 0.085}] [expr {$tap_low - 0.12}] [expr {$ntap_x + 0.085}] [expr {$tap_high + 0.12}]
box values [expr {$ntap_x - 0.085}]um ${tap_low}um [expr {$ntap_x + 0.085}]um ${tap_high}um
sky130::mcon_draw vert
rect m1 [expr {$ntap_x - 0.15}] [expr {$y1 - 0.6}] [expr {$ntap_x + 0.15}] [expr {$y3 + 0.4}]
set well_x1 [expr {$ntap_x - 0.30}]
set well_y1 [expr {$y1 - 0.72}]
set well_x2 [expr {$pmos_x + 0.72}]
set well_y2 [expr {$y3 + 0.52}]
rect nwell $well_x1 $well_y1 $well_x2 $well_y2

# Substrate taps: a column under vss, a row under the inputs, a column on the right
proc ptap {x1 y1 x2 y2} {
    rect psc $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        rect psd [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    } else {
        rect li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
        rect psd $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
    }
}
set ptap_top [expr {$y3 + 0.30}]
ptap [expr {$ptap_x - 0.085}] [expr {$bottom_tap_y - 0.085}] [expr {$ptap_x + 0.085}] $ptap_top
ptap [expr {$ptap_x - 0.085}] [expr {$bottom_tap_y - 0.085}] [expr {$right_tap_x + 0.085}] [expr {$bottom_tap_y + 0.085}]
ptap [expr {$right_tap_x - 0.085}] [expr {$bottom_tap_y - 0.085}] [expr {$right_tap_x + 0.085}] $ptap_top
box values [expr {$ptap_x - 0.085}]um [expr {$bottom_tap_y + 0.2}]um [expr {$ptap_x + 0.085}]um ${ptap_top}um
sky130::mcon_draw vert
rect m1 [expr {$ptap_x - 0.15}] [expr {$bottom_tap_y - 0.2}] [expr {$ptap_x + 0.15}] [expr {$ptap_top + 0.14}]

# One flat cell, so the .mag and GDS stand alone
flatten sprowl_sel
load sprowl_sel

# Ports, named and ordered as in the schematic's .subckt line
set source [open spice/sprowl_sel.spice r]
set schematic [read $source]
close $source
regexp -line {^\.subckt\s+sprowl_sel\s+(.*)$} $schematic -> port_list
set ports [regexp -all -inline {\S+} [string tolower $port_list]]
if {[llength $ports] != 14 || [lrange $ports 0 4] ne {vdd vss code2 code1 code0}} {
    error "unexpected ports of sprowl_sel: $ports"
}

proc port_label {index layer x1 y1 x2 y2} {
    global ports
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label [lindex $ports [expr {$index - 1}]] c $layer
    port make $index
}
port_label 1 m1 [expr {$ntap_x - 0.15}] [expr {$y1 - 0.6}] [expr {$ntap_x + 0.15}] [expr {$y1 - 0.3}]
port_label 2 m1 [expr {$ptap_x - 0.15}] [expr {$bottom_tap_y - 0.2}] [expr {$ptap_x + 0.15}] [expr {$bottom_tap_y + 0.1}]
foreach index {3 4 5} y [list $y3 $y2 $y1] {
    set line_y [expr {$y + $high_line}]
    port_label $index m2 [expr {$pmos_x - 0.13}] [expr {$line_y - 0.13}] [expr {$pmos_x + 0.13}] [expr {$line_y + 0.13}]
}
for {set k 0} {$k < 4} {incr k} {
    port_label [expr {6 + 2 * $k}] m1 [expr {$xa($k) - 0.335}] $input_end_y [expr {$xa($k) - 0.105}] [expr {$input_end_y + 0.23}]
    port_label [expr {7 + 2 * $k}] m1 [expr {$xb($k) + 0.105}] $input_end_y [expr {$xb($k) + 0.335}] [expr {$input_end_y + 0.23}]
}
set middle [expr {($xd(0) + $xd(1)) / 2}]
port_label 14 m1 [expr {$middle - 0.1}] [expr {$y3 - 0.365}] [expr {$middle + 0.1}] [expr {$y3 + 0.055}]

# GDS first: saving under a path renames the cell
gds write $out/sprowl_sel.gds
save $out/sprowl_sel.mag

# Well junctions, which Magic does not extract, measured on the n-well as saved.
# Magic stores a layer as tiles that do not overlap, so their areas add up.
set well_area 0.0
set well_box {}
set source [open $out/sprowl_sel.mag r]
set layer {}
foreach line [split [read $source] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {$layer eq "nwell" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
        set well_area [expr {$well_area + ($x2 - $x1) * ($y2 - $y1) * 0.005 * 0.005}]
        lappend well_box [list $x1 $y1 $x2 $y2]
    }
}
close $source
if {[llength $well_box] != 1} {
    error "the n-well is not one rectangle: $well_box"
}
lassign [lindex $well_box 0] x1 y1 x2 y2
set well_perimeter [expr {2 * ($x2 - $x1 + $y2 - $y1) * 0.005}]
# The junction sits in spice/sprowl.spice, which must carry these figures
set wells [open $out/sprowl_sel.wells w]
puts $wells [format "xsel_nwell vss vdd sky130_fd_pr__model__parasitic__diode_pd2nw %.3f %.3f" $well_area $well_perimeter]
close $wells

quit -noprompt
