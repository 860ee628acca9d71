# pseudoresistor and reset switch sizes
set pseudo_w 0.42
set pseudo_l 15
set pseudo_pairs 1
set switch_w 0.42
set switch_l 0.15

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

drc off
snap internal
locking disable
set default_units [units]
units microns

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# via stack from metal index "from" to "to" (1 is met1, 5 is met5)
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 { centred metal1 $x $y 0.4 0.4; centred via1 $x $y 0.26 0.26; centred metal2 $x $y 0.4 0.4 }
            2 { centred metal2 $x $y 0.44 0.44; centred via2 $x $y 0.3 0.3; centred metal3 $x $y 0.44 0.44 }
            3 { centred metal3 $x $y 0.5 0.5; centred via3 $x $y 0.34 0.34; centred metal4 $x $y 0.5 0.5 }
            4 { centred metal4 $x $y 1.5 1.5; centred via4 $x $y 1.2 1.2; centred metal5 $x $y 1.7 1.7 }
        }
    }
}

# substrate and well taps, strapped on met1
proc tap {kind x1 x2 y} {
    rect ${kind}diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

proc tap_vertical {kind x y1 y2} {
    rect ${kind}diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect ${kind}diffcont [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect locali [expr {$x - 0.17}] [expr {$y1 + 0.1}] [expr {$x + 0.17}] [expr {$y2 - 0.1}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
}

proc tap_ring {kind x1 y1 x2 y2} {
    tap $kind [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $y1
    tap $kind [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $y2
    tap_vertical $kind $x1 [expr {$y1 - 0.25}] [expr {$y2 + 0.25}]
    tap_vertical $kind $x2 [expr {$y1 - 0.25}] [expr {$y2 + 0.25}]
}

# device cells from the kit's generators, which expect the default units
set device_cells [dict create]
proc device_cell {kind w l} {
    global device_cells default_units
    set key "$kind $w $l"
    if {![dict exists $device_cells $key]} {
        units {*}$default_units
        dict set device_cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf 1 m 1 guard 0]
        units microns
    }
    return [dict get $device_cells $key]
}

# getcell centres a cell's fixed bounding box, so the instance is moved until its origin sits at x, y
proc place {cell x y} {
    load $cell
    select top cell
    lassign [box values] cell_x1 cell_y1
    load frontend
    box values $x $y $x $y
    set instance [getcell $cell child 0 0 parent $x $y]
    select cell $instance
    lassign [box values] placed_x1 placed_y1
    set dx [expr {$x + $cell_x1 - $placed_x1}]
    set dy [expr {$y + $cell_y1 - $placed_y1}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    return $instance
}

# A row is {y above below name}. Its buses are met3 tracks at levels 1, 2, ... above the row and
# -1, -2, ... below it, and every transistor terminal drops to its bus on met2.
set bus_span [dict create]
proc bus_touch {name net x} {
    global bus_span
    set key [list $name $net]
    if {[dict exists $bus_span $key]} {
        lassign [dict get $bus_span $key] x1 x2
        dict set bus_span $key [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set bus_span $key [list $x $x]
    }
}

proc bus_y {row level} {
    lassign $row y above below
    if {$level > 0} {
        return [expr {$y + $above + ($level - 1) * 1.2}]
    }
    return [expr {$y - $below + ($level + 1) * 1.2}]
}

proc drop {row level net x y} {
    set target [bus_y $row $level]
    stack $x $y 1 2
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $target)}] [expr {$x + 0.15}] [expr {max($y, $target)}]
    stack $x $target 2 3
    bus_touch [lindex $row 3] $net $x
}

proc transistor {row levels kind w l x left gate right} {
    set y [lindex $row 0]
    place [device_cell $kind $w $l] $x $y
    set sd [expr {$l / 2.0 + 0.145}]
    set gy [expr {$w / 2.0 + ([string match p* $kind] ? 0.32 : 0.275)}]
    foreach {net sign} [list $left -1 $right 1] {
        set xv [expr {$x + $sign * ($sd + 0.4)}]
        rect metal1 [expr {min($x + $sign * $sd, $xv - 0.2)}] [expr {$y - 0.2}] \
            [expr {max($x + $sign * $sd, $xv + 0.2)}] [expr {$y + 0.2}]
        drop $row [dict get $levels $net] $net $xv $y
    }

    set side [expr {[dict get $levels $gate] > 0 ? 1 : -1}]
    set yg [expr {$y + $side * ($gy + 0.4)}]
    set yc [expr {$y + $side * ($gy - 0.115)}]
    rect metal1 [expr {$x - 0.2}] [expr {min($yc, $yg - 0.2)}] [expr {$x + 0.2}] [expr {max($yc, $yg + 0.2)}]
    drop $row [dict get $levels $gate] $gate $x $yg

    # the unused gate contact of a short device is below the minimum metal area
    centred metal1 $x [expr {$y - $side * $gy}] 0.4 0.23
}

proc device_pitch {l} { expr {max($l + 1.8, 2.4)} }

proc row_width {devices} {
    set width 0
    foreach device $devices { set width [expr {$width + [device_pitch [lindex $device 1]]}] }
    return $width
}

proc transistor_row {row levels kind x devices} {
    foreach device $devices {
        lassign $device w l left gate right
        set p [device_pitch $l]
        transistor $row $levels $kind $w $l [expr {$x + $p / 2.0}] $left $gate $right
        set x [expr {$x + $p}]
    }
    return $x
}

cellname delete frontend
cellname create frontend
load frontend

# capacitor array: 9 rows of 24 units and a ring of dummies
set pitch_x 7.2
set pitch_y 5.7
set columns 24
set rows 9
units {*}$default_units
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4 l 4]
units microns

set group {GNP GPP GNM GPM GPM GNM GPP GNP}
set column_node {}
for {set c 0} {$c < $columns} {incr c} {
    lappend column_node [lindex $group [expr {$c % 8}]]
}

# Each gate node holds six columns, in three pairs mirrored about the centre. In every row one pair of
# each node carries the DAC (rows 1 to 7, slice = row - 1) or recentring units (rows 0 and 8), A or R
# with the lower index on the left for side P and on the right for side M.
set pairs [dict create GNP {{0 23} {7 16} {8 15}} GPP {{1 22} {6 17} {9 14}} \
    GNM {{2 21} {5 18} {10 13}} GPM {{3 20} {4 19} {11 12}}]

set plate [dict create]
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set node [lindex $column_node $c]
        dict set plate "$r $c" [expr {[string index $node 2] eq "P" ? "INP" : "INM"}]
    }
    foreach node {GNP GPP GNM GPM} {
        lassign [lindex [dict get $pairs $node] [expr {$r % 3}]] left right
        set side [string index $node 2]
        if {$r == 0 || $r == $rows - 1} {
            set k [expr {$r == 0 ? 0 : 2}]
            set nets [list R_${side}$k R_${side}[expr {$k + 1}]]
        } else {
            set k [expr {$r - 1}]
            set nets [list A_${side}$k B_${side}$k]
        }
        if {$side eq "M"} { set nets [lreverse $nets] }
        dict set plate "$r $left" [lindex $nets 0]
        dict set plate "$r $right" [lindex $nets 1]
    }
}

# Bottom plates drop to met2 tracks under their own row, where the plates shield them from the gate
# nodes above. Side P leaves on the left and side M on the right.
set track_y {-1.75 -1.05 -0.35 0.35 1.05 1.75}
set left_edge -5.0
set right_edge [expr {($columns + 1) * $pitch_x + 5.0}]
set pin_left [expr {$left_edge - 2.4}]
set pin_right [expr {$right_edge + 2.4}]

for {set r 0} {$r < $rows} {incr r} {
    set yc [expr {($r + 1) * $pitch_y}]
    set slots [dict create INP 0 INM 5]
    set reach [dict create]
    for {set c 0} {$c < $columns} {incr c} {
        set net [dict get $plate "$r $c"]
        set xc [expr {($c + 1) * $pitch_x}]
        place $unit $xc $yc
        if {![dict exists $slots $net]} {
            set used [llength [dict keys $slots "?_[string index $net 2]*"]]
            dict set slots $net [expr {[string index $net 2] eq "P" ? 1 + $used : 4 - $used}]
        }
        set y [expr {$yc + [lindex $track_y [dict get $slots $net]]}]
        stack [expr {$xc + 1.85}] $y 2 3
        if {[string match *P* $net]} {
            dict set reach $net [list $y [expr {$xc + 2.1}]]
        } elseif {![dict exists $reach $net]} {
            dict set reach $net [list $y [expr {$xc + 1.6}]]
        }
    }
    dict for {net span} $reach {
        lassign $span y x
        if {$net eq "INP"} {
            rect metal2 [expr {$left_edge - 0.3}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
            stack $left_edge $y 2 3
        } elseif {$net eq "INM"} {
            rect metal2 $x [expr {$y - 0.15}] [expr {$right_edge + 0.3}] [expr {$y + 0.15}]
            stack $right_edge $y 2 3
        } elseif {[string index $net 2] eq "P"} {
            rect metal2 $pin_left [expr {$y - 0.15}] $x [expr {$y + 0.15}]
            pin $net metal2 [expr {$pin_left + 0.3}] $y
        } else {
            rect metal2 $x [expr {$y - 0.15}] $pin_right [expr {$y + 0.15}]
            pin $net metal2 [expr {$pin_right - 0.3}] $y
        }
    }
}

set y_first [expr {$pitch_y + [lindex $track_y 0]}]
set y_last [expr {$rows * $pitch_y + [lindex $track_y end]}]
foreach {net x} [list INP $left_edge INM $right_edge] {
    rect metal3 [expr {$x - 0.4}] [expr {$y_first - 0.3}] [expr {$x + 0.4}] [expr {$y_last + 0.3}]
    pin $net metal3 $x [expr {($y_first + $y_last) / 2.0}]
}

# dummy ring, each unit shorted across its plates and tied to VSS through a substrate tap
set top_y [expr {($rows + 1) * $pitch_y}]
set far_x [expr {($columns + 1) * $pitch_x}]
for {set q 0} {$q < $rows + 2} {incr q} {
    for {set g 0} {$g < $columns + 2} {incr g} {
        if {$q > 0 && $q <= $rows && $g > 0 && $g <= $columns} { continue }
        set xc [expr {$g * $pitch_x}]
        set yc [expr {$q * $pitch_y}]
        place $unit $xc $yc
        rect metal4 [expr {$xc + 0.9}] [expr {$yc - 0.6}] [expr {$xc + 2.6}] [expr {$yc + 0.6}]
    }
}
foreach y [list 0 $top_y] {
    rect metal4 -1.0 [expr {$y - 0.5}] [expr {$far_x + 2.6}] [expr {$y + 0.5}]
}
foreach x [list 0 $far_x] {
    rect metal4 [expr {$x - 1.0}] 0 [expr {$x - 0.4}] $top_y
}
rect metal4 -6.4 [expr {$top_y - 0.5}] -1.0 [expr {$top_y + 0.5}]
tap psub -7.0 -5.0 $top_y
stack -6.0 $top_y 1 4

# Gate nodes: a met5 strap over each column lands on its node's met3 bus between the array and the
# transistors. The bias buses (level -1) keep the reset clock and outputs away from GNP.
set y_core [expr {$top_y + 11.5}]
set core [list $y_core 3.2 2.6 core]
set core_levels [dict create VBN -1 VBP -1 GNP -2 GNM -3 GPP -4 GPM -5 VSS 1 IOP 2 IOM 3 VGRST 4 VGRST_B 5]
for {set c 0} {$c < $columns} {incr c} {
    set node [lindex $column_node $c]
    set x [expr {($c + 1) * $pitch_x - 0.73}]
    set y [bus_y $core [dict get $core_levels $node]]
    for {set r 0} {$r < $rows} {incr r} {
        centred via4 $x [expr {($r + 1) * $pitch_y}] 1.2 1.2
    }
    rect metal5 [expr {$x - 1.0}] [expr {$pitch_y - 1.0}] [expr {$x + 1.0}] [expr {$y + 0.85}]
    stack $x $y 3 5
    bus_touch core $node $x
}
foreach node {GNP GNM GPP GPM} {
    bus_touch core $node [expr {$pitch_x - 2.0}]
    bus_touch core $node [expr {$columns * $pitch_x + 2.0}]
}

# pseudoresistor pairs in series from the gate node to its bias, then the reset switch
proc chain {node bias} {
    global pseudo_w pseudo_l pseudo_pairs switch_w switch_l
    set devices {}
    set from G$node
    for {set k 1} {$k <= $pseudo_pairs} {incr k} {
        set middle R${node}$k
        set to [expr {$k == $pseudo_pairs ? $bias : "X${node}$k"}]
        lappend devices [list $pseudo_w $pseudo_l $from $middle $middle] [list $pseudo_w $pseudo_l $middle $middle $to]
        set from $to
    }
    lappend devices [list $switch_w $switch_l G$node VGRST $bias]
    return $devices
}

proc mirrored {devices} {
    set out {}
    foreach device [lreverse $devices] {
        lassign $device w l left gate right
        lappend out [list $w $l $right $gate $left]
    }
    return $out
}

# One deep n-well for each bias: the isolated p-well is tapped by a ring on the bias, the n-well ring
# around it sits on VDD. Returns the x of the n-well ring's tap on each side.
proc isolated_block {x0 type bias} {
    global core core_levels y_core
    set devices [concat [chain ${type}P $bias] [mirrored [chain ${type}M $bias]]]
    set levels $core_levels
    foreach device $devices {
        foreach net [lrange $device 2 4] {
            if {[string match R* $net]} { dict set levels $net 1 }
            if {[string match X* $net]} { dict set levels $net 2 }
        }
    }
    set x1 [expr {$x0 + 2.85}]
    set x2 [expr {[transistor_row $core $levels nfet_01v8 [expr {$x1 + 1.0}] $devices] + 1.0}]

    set yb [expr {$y_core - 2.0}]
    set yt [expr {$y_core + 2.0}]
    rect pwell [expr {$x1 - 0.85}] [expr {$yb - 0.85}] [expr {$x2 + 0.85}] [expr {$yt + 0.85}]
    rect nwell [expr {$x1 - 2.85}] [expr {$yb - 2.85}] [expr {$x2 + 2.85}] [expr {$yb - 0.85}]
    rect nwell [expr {$x1 - 2.85}] [expr {$yt + 0.85}] [expr {$x2 + 2.85}] [expr {$yt + 2.85}]
    rect nwell [expr {$x1 - 2.85}] [expr {$yb - 2.85}] [expr {$x1 - 0.85}] [expr {$yt + 2.85}]
    rect nwell [expr {$x2 + 0.85}] [expr {$yb - 2.85}] [expr {$x2 + 2.85}] [expr {$yt + 2.85}]
    rect dnwell [expr {$x1 - 2.35}] [expr {$yb - 2.35}] [expr {$x2 + 2.35}] [expr {$yt + 2.35}]
    tap_ring psub $x1 $yb $x2 $yt
    tap_ring nsub [expr {$x1 - 1.85}] [expr {$yb - 1.85}] [expr {$x2 + 1.85}] [expr {$yt + 1.85}]

    set x [expr {$x1 + 0.5}]
    set y [bus_y $core -1]
    rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $yb
    stack $x $y 1 3
    bus_touch core $bias $x
    return [list [expr {$x1 - 1.85}] [expr {$x2 + 1.85}]]
}

proc block_width {type bias} {
    expr {[row_width [concat [chain ${type}P $bias] [chain ${type}M $bias]]] + 7.7}
}

# Gm nMOS pairs common centroid between the two wells, with the dummy at the end
set centre_x [expr {($columns + 1) * $pitch_x / 2.0}]
set n_devices {
    {1.5 6 VSS GNP IOP} {1.5 6 IOM GNM VSS} {1.5 6 VSS GNM IOM} {1.5 6 IOP GNP VSS} {0.42 0.15 VSS VGRST_B VSS}
}
set n_x1 [expr {$centre_x - [row_width $n_devices] / 2.0}]
set n_x2 [transistor_row $core $core_levels nfet_01v8 $n_x1 $n_devices]
set y_tap [expr {$y_core + 2.0}]
tap psub [expr {$n_x1 - 1.0}] [expr {$n_x2 + 1.0}] $y_tap
foreach x [list [expr {$n_x1 - 0.6}] [expr {$n_x2 + 0.6}]] {
    set y [bus_y $core 1]
    rect metal1 [expr {$x - 0.2}] $y_tap [expr {$x + 0.2}] $y
    stack $x $y 1 3
    bus_touch core VSS $x
}

set block_gap 6.0
set vbn_taps [isolated_block [expr {$n_x1 - $block_gap - [block_width N VBN]}] N VBN]
set vbp_taps [isolated_block [expr {$n_x2 + $block_gap}] P VBP]

# Gm pMOS inputs in their own n-well on TAIL, P and M interdigitated
set y_input [expr {$y_core + 13.5}]
set input_row [list $y_input 3.2 2.6 input]
set input_levels [dict create GPP -1 GPM -2 TAIL 1 IOP 2 IOM 3]
set input_devices {}
foreach side {P M M P P M M P P M M P P M M P} {
    lappend input_devices [list 1 4 TAIL GP$side IO$side]
}
set p_x1 [expr {$centre_x - [row_width $input_devices] / 2.0}]
set p_x2 [transistor_row $input_row $input_levels pfet_01v8_lvt $p_x1 $input_devices]

# shared tail above them on VDD
set y_tail [expr {$y_input + 11.0}]
set tail_row [list $y_tail 3.2 2.6 tail]
set tail_levels [dict create VDD 1 TAIL -1 VBT -2]
transistor_row $tail_row $tail_levels pfet_01v8 $p_x1 [lrepeat 16 {2 4 VDD VBT TAIL}]

foreach {row net half} [list $input_row TAIL 0.5 $tail_row VDD 1.0] {
    set y_device [lindex $row 0]
    set y_strip [expr {$y_device + 2.0}]
    rect nwell [expr {$p_x1 - 1.5}] [expr {$y_device - $half - 0.8}] [expr {$p_x2 + 1.5}] [expr {$y_strip + 0.65}]
    tap nsub [expr {$p_x1 - 1.0}] [expr {$p_x2 + 1.0}] $y_strip
    foreach x [list [expr {$p_x1 - 0.6}] [expr {$p_x2 + 0.6}]] {
        set y [bus_y $row 1]
        rect metal1 [expr {$x - 0.2}] $y_strip [expr {$x + 0.2}] $y
        stack $x $y 1 3
        bus_touch [lindex $row 3] $net $x
    }
}

# met4 trunks between the rows' buses, midway between two straps
set rows_by_name [dict create core $core input $input_row tail $tail_row]
set trunks {
    GPP core -4 input -1 10
    IOP core 2 input 2 11
    TAIL input 1 tail -1 12
    IOM core 3 input 3 13
    GPM core -5 input -2 14
}
foreach {net name1 level1 name2 level2 gap} $trunks {
    set x [expr {($gap + 0.5) * $pitch_x - 0.73}]
    set y1 [bus_y [dict get $rows_by_name $name1] $level1]
    set y2 [bus_y [dict get $rows_by_name $name2] $level2]
    rect metal4 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.25}]
    stack $x $y1 3 4
    stack $x $y2 3 4
    bus_touch $name1 $net $x
    bus_touch $name2 $net $x
}

# VDD down to both n-well rings
set y_vdd [bus_y $tail_row 1]
foreach x [list [lindex $vbn_taps 0] [lindex $vbp_taps 1]] {
    stack $x $y_core 1 4
    rect metal4 [expr {$x - 0.3}] [expr {$y_core - 0.25}] [expr {$x + 0.3}] [expr {$y_vdd + 0.25}]
    stack $x $y_vdd 3 4
    bus_touch tail VDD $x
}

# buses, the chain's inner nodes on level 1 (R) and 2 (X)
set levels_by_name [dict create core $core_levels input $input_levels tail $tail_levels]
dict for {key span} $bus_span {
    lassign $key name net
    set levels [dict get $levels_by_name $name]
    if {[dict exists $levels $net]} {
        set level [dict get $levels $net]
    } else {
        set level [expr {[string match R* $net] ? 1 : 2}]
    }
    lassign $span x1 x2
    set y [bus_y [dict get $rows_by_name $name] $level]
    rect metal3 [expr {$x1 - 0.5}] [expr {$y - 0.3}] [expr {$x2 + 0.5}] [expr {$y + 0.3}]
}

foreach {net name} {VSS core IOP core IOM core VGRST core VGRST_B core VBN core VBP core VDD tail VBT tail} {
    lassign [dict get $bus_span [list $name $net]] x1 x2
    set level [dict get [dict get $levels_by_name $name] $net]
    pin $net metal3 [expr {$x1 - 0.3}] [bus_y [dict get $rows_by_name $name] $level]
}

select top cell
puts "frontend: [box values] um"
gds write $out/frontend.gds
save $out/frontend.mag
quit -noprompt
