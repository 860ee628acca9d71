# pseudoresistor and reset switch sizes
set pseudo_w 0.42
set pseudo_l 15
set pseudo_pairs 1
set switch_w 0.42
set switch_l 0.5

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

# Device cells from the kit's generators, which expect the default units. A long device has its gate
# contact on the bus side only, since the other poly head would add field capacitance to the gate.
set device_cells [dict create]
proc device_cell {kind w l side} {
    global device_cells default_units
    if {$l < 1} { set side 0 }
    set key "$kind $w $l $side"
    if {![dict exists $device_cells $key]} {
        units {*}$default_units
        dict set device_cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf 1 m 1 \
            guard 0 topc [expr {$side >= 0}] botc [expr {$side <= 0}]]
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
# -1, -2, ... below it, and every transistor terminal drops to its bus on met2. An optional fifth
# entry sets the pitch below the row.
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
    lassign $row y above below name pitch
    if {$level > 0} {
        return [expr {$y + $above + ($level - 1) * 1.2}]
    }
    if {$pitch eq ""} { set pitch 1.2 }
    return [expr {$y - $below + ($level + 1) * $pitch}]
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
    set side [expr {[dict get $levels $gate] > 0 ? 1 : -1}]
    place [device_cell $kind $w $l $side] $x $y
    set sd [expr {$l / 2.0 + 0.145}]
    set gy [expr {$w / 2.0 + ([string match p* $kind] ? 0.32 : 0.275)}]
    foreach {net sign} [list $left -1 $right 1] {
        set xv [expr {$x + $sign * ($sd + 0.4)}]
        rect metal1 [expr {min($x + $sign * $sd, $xv - 0.2)}] [expr {$y - 0.2}] \
            [expr {max($x + $sign * $sd, $xv + 0.2)}] [expr {$y + 0.2}]
        drop $row [dict get $levels $net] $net $xv $y
    }

    set yg [expr {$y + $side * ($gy + 0.4)}]
    set yc [expr {$y + $side * ($gy - 0.115)}]
    rect metal1 [expr {$x - 0.2}] [expr {min($yc, $yg - 0.2)}] [expr {$x + 0.2}] [expr {max($yc, $yg + 0.2)}]
    drop $row [dict get $levels $gate] $gate $x $yg

    # the unused gate contact of a short device is below the minimum metal area
    if {$l < 1} { centred metal1 $x [expr {$y - $side * $gy}] 0.4 0.23 }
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
# transistors. VSS lines separate the gate buses, and the bias buses (level -1) keep the reset clock
# and outputs away from GNP.
# the lowest gate bus (level -8) lies 4.1 um above the dummy row, clear of its MIM (capm.11)
set gate_pitch 1.8
set y_core [expr {$top_y + 6.7 + 7 * $gate_pitch}]
set core [list $y_core 3.2 2.6 core $gate_pitch]
set core_levels [dict create VBN -1 VBP -1 GNP -2 GNM -4 GPP -6 GPM -8 VSS 1 IOP 2 IOM 3 VGRST 4 VGRST_B 5]
set shield_levels [dict create core {-3 -5 -7} input {-2}]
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

# From the bias contact outward: the reset switch, the gate node's contact, then the pseudoresistor
# pairs. Each item is {gate w l net} or {contact net}.
proc chain {node bias} {
    global pseudo_w pseudo_l pseudo_pairs switch_w switch_l
    set items [list [list gate $switch_w $switch_l VGRST] [list contact G$node]]
    for {set k 1} {$k <= $pseudo_pairs} {incr k} {
        set middle R${node}$k
        set to [expr {$k == $pseudo_pairs ? $bias : "X${node}$k"}]
        lappend items [list gate $pseudo_w $pseudo_l $middle] [list contact $middle] \
            [list gate $pseudo_w $pseudo_l $middle] [list contact $to]
    }
    return $items
}

# internal units per micron, for the mask hints
box values 0 0 1 1
units internal
set internal_per_um [lindex [box values] 2]
units microns

# One thick-oxide diffusion strip, left to right. Contacts between two gates sit at the minimum
# licon to gate spacing, which keeps the gate node's shared drain at its smallest.
set gate_space 0.055
set end_space 0.06
set contact 0.17

proc strip {x y items {draw 1} {type n}} {
    global gate_space end_space contact
    set contacts {}
    set gates {}
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] eq "gate"} {
            lassign $item - w l net
            set y1 [expr {$y - $w / 2.0}]
            set y2 [expr {$y + $w / 2.0}]
            if {$draw} {
                rect mv${type}fet $x $y1 [expr {$x + $l}] $y2
                rect poly $x [expr {$y1 - 0.13}] [expr {$x + $l}] $y1
                rect poly $x $y2 [expr {$x + $l}] [expr {$y2 + 0.13}]
            }
            lappend gates [list $net $x [expr {$x + $l}] $w]
            set x [expr {$x + $l}]
            continue
        }
        set w 0
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j >= 0 && $j < $count} { set w [expr {max($w, [lindex $items $j 1])}] }
        }
        set xc [expr {$x + ($i == 0 ? $end_space : $gate_space) + $contact / 2.0}]
        set x2 [expr {$xc + $contact / 2.0 + ($i == $count - 1 ? $end_space : $gate_space)}]
        if {$draw} {
            rect mv${type}diff $x [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
            centred mv${type}diffc $xc $y $contact $contact
        }
        lappend contacts [list [lindex $item 1] $xc $w]
        set x $x2
    }
    return [list $x $contacts $gates]
}

proc block_items {type bias} {
    concat [lreverse [chain ${type}P $bias]] [list [list contact $bias]] [chain ${type}M $bias]
}

proc block_width {type bias} {
    set items [block_items $type $bias]
    expr {[lindex [strip 0 0 $items 0] 0] + 7.7}
}

# One deep n-well for each bias holds the strip of both sides, P on the left and M on the right, with
# the reset switches on a shared bias contact in the middle. The isolated p-well is tapped by a ring on
# the bias and the n-well ring around it sits on VDD. Returns the x of the n-well ring's tap on each side.
proc isolated_block {x0 type bias} {
    global core core_levels y_core contact internal_per_um
    set items [block_items $type $bias]
    set x1 [expr {$x0 + 2.85}]
    set xs [expr {$x1 + 1.0}]
    set yb [expr {$y_core - 2.0}]
    set yt [expr {$y_core + 2.0}]

    # The strip sits in a subcell of its own, whose mask hint draws the thick-oxide marker over the
    # strip and its poly. Magic keeps only the first rectangle of a cell's hint, hence one cell a block.
    set thick frontend_thick_[string tolower $type]
    cellname create $thick
    load $thick
    lassign [strip $xs $y_core $items] xe contacts gates
    set hint {}
    foreach v [list [expr {$xs - 0.5}] [expr {$yb + 0.45}] [expr {$xe + 0.5}] [expr {$yt - 0.45}]] {
        lappend hint [expr {round($v * $internal_per_um)}]
    }
    units internal
    property MASKHINTS_HVI $hint
    units microns
    load frontend
    place $thick 0 0
    set x2 [expr {$xe + 1.0}]
    set y_reset [expr {$y_core + 1.1}]

    set last [expr {[llength $contacts] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lindex $contacts $i] net xc w
        set top [expr {$y_core + $w / 2.0}]
        set y_pc [expr {$top + 0.275}]

        # a contact between two gates of one net carries their poly bridge and contact
        set bridged 0
        if {$i > 0 && $i < $last} {
            lassign [lindex $gates [expr {$i - 1}]] left_net - left_x2
            lassign [lindex $gates $i] right_net right_x1
            if {$left_net eq $right_net} {
                set bridged 1
                set gate_net $left_net
                rect poly [expr {$left_x2 - 0.3}] [expr {$top + 0.08}] [expr {$right_x1 + 0.3}] [expr {$top + 0.45}]
                centred polycont $xc $y_pc $contact $contact
            }
        }

        if {$bridged && $gate_net eq $net} {
            rect locali [expr {$xc - 0.085}] [expr {$y_core - 0.165}] [expr {$xc + 0.085}] [expr {$y_pc + 0.165}]
            continue
        }
        rect locali [expr {$xc - 0.165}] [expr {$y_core - 0.085}] [expr {$xc + 0.165}] [expr {$y_core + 0.085}]
        if {$bridged} {
            rect locali [expr {$xc - 0.085}] [expr {$y_pc - 0.165}] [expr {$xc + 0.085}] [expr {$y_reset + 0.165}]
            centred viali $xc $y_reset $contact $contact
            drop $core [dict get $core_levels $gate_net] $gate_net $xc $y_reset
        }
        if {[string match X* $net]} { continue }
        centred viali $xc $y_core $contact $contact
        if {$i == 0} {
            rect metal1 [expr {$x1 - 0.2}] [expr {$y_core - 0.2}] [expr {$xc + 0.2}] [expr {$y_core + 0.2}]
        } elseif {$i == $last} {
            rect metal1 [expr {$xc - 0.2}] [expr {$y_core - 0.2}] [expr {$x2 + 0.2}] [expr {$y_core + 0.2}]
        } else {
            drop $core [dict get $core_levels $net] $net $xc $y_core
        }
    }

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

# The pMOS halves of the p-gate reset switches share one strip, GPP | VGRST_B | VBP | VGRST_B | GPM, in
# an n-well of their own on VBP. The well sits outside the deep n-well blocks, 4.5 um from the nearer
# one (nwell.7), and its thick-oxide marker comes from the well itself. Returns the well's right edge.
proc switch_well {x0} {
    global core core_levels y_core contact switch_w switch_l
    set items [list [list contact GPP] [list gate $switch_w $switch_l VGRST_B] [list contact VBP] \
        [list gate $switch_w $switch_l VGRST_B] [list contact GPM]]
    set xs [expr {$x0 + 0.5}]
    lassign [strip $xs $y_core $items 1 p] xe contacts gates
    set x2 [expr {$xe + 0.5}]
    set y_tap [expr {$y_core - 1.1}]
    set y_reset [expr {$y_core + 1.1}]

    # poly contacts keep 0.235 um from p diffusion
    set top [expr {$y_core + $switch_w / 2.0}]
    set y_pc [expr {$top + 0.32}]
    lassign [lindex $gates 0] - - left_x2
    lassign [lindex $gates 1] - right_x1
    lassign [lindex $contacts 1] - x_bias
    rect poly [expr {$left_x2 - 0.3}] [expr {$top + 0.08}] [expr {$right_x1 + 0.3}] [expr {$top + 0.5}]
    centred polycont $x_bias $y_pc $contact $contact
    rect locali [expr {$x_bias - 0.085}] [expr {$y_pc - 0.165}] [expr {$x_bias + 0.085}] [expr {$y_reset + 0.165}]
    centred viali $x_bias $y_reset $contact $contact
    drop $core [dict get $core_levels VGRST_B] VGRST_B $x_bias $y_reset

    foreach item $contacts {
        lassign $item net xc
        rect locali [expr {$xc - 0.165}] [expr {$y_core - 0.085}] [expr {$xc + 0.165}] [expr {$y_core + 0.085}]
        centred viali $xc $y_core $contact $contact
        drop $core [dict get $core_levels $net] $net $xc $y_core
    }

    rect nwell $x0 [expr {$y_core - 1.9}] $x2 [expr {$y_core + 0.8}]
    tap mvnsub $xs $xe $y_tap
    stack $x_bias $y_tap 1 2
    return $x2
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
# the P block's deep n-well starts 0.5 um inside its origin
set switch_x2 [switch_well [expr {$n_x2 + 1.5}]]
set vbp_taps [isolated_block [expr {$switch_x2 + 4.2}] P VBP]

# Gm pMOS inputs in their own n-well on TAIL, P and M interdigitated
set y_input [expr {$y_core + 16.6}]
set input_row [list $y_input 3.2 2.6 input $gate_pitch]
set input_levels [dict create GPP -1 GPM -3 TAIL 1 IOP 2 IOM 3]
set input_devices {}
foreach side [lrepeat 8 P M M P] {
    lappend input_devices [list 1 4 TAIL GP$side IO$side]
}
set p_x1 [expr {$centre_x - [row_width $input_devices] / 2.0}]
set p_x2 [transistor_row $input_row $input_levels pfet_01v8_lvt $p_x1 $input_devices]

# shared tail above them on VDD
set y_tail [expr {$y_input + 11.0}]
set tail_row [list $y_tail 3.2 2.6 tail]
set tail_levels [dict create VDD 1 TAIL -1 VBT -2]
set tail_devices [lrepeat 15 {2 4 VDD VBT TAIL}]
set t_x1 [expr {$centre_x - [row_width $tail_devices] / 2.0}]
set t_x2 [transistor_row $tail_row $tail_levels pfet_01v8 $t_x1 $tail_devices]

foreach {row net half x1 x2} [list $input_row TAIL 0.5 $p_x1 $p_x2 $tail_row VDD 1.0 $t_x1 $t_x2] {
    set y_device [lindex $row 0]
    set y_strip [expr {$y_device + 2.0}]
    rect nwell [expr {$x1 - 1.5}] [expr {$y_device - $half - 0.8}] [expr {$x2 + 1.5}] [expr {$y_strip + 0.65}]
    tap nsub [expr {$x1 - 1.0}] [expr {$x2 + 1.0}] $y_strip
    foreach x [list [expr {$x1 - 0.6}] [expr {$x2 + 0.6}]] {
        set y [bus_y $row 1]
        rect metal1 [expr {$x - 0.2}] $y_strip [expr {$x + 0.2}] $y
        stack $x $y 1 3
        bus_touch [lindex $row 3] $net $x
    }
}

# met4 trunks between the rows' buses, midway between two straps
set rows_by_name [dict create core $core input $input_row tail $tail_row]
set trunks {
    GPP core -6 input -1 10
    IOP core 2 input 2 11
    TAIL input 1 tail -1 12
    IOM core 3 input 3 13
    GPM core -8 input -3 14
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

# VSS lines between the gate buses, as long as the longest of them, with two met4 trunks that tie them
# to the core's VSS bus and the dummy ring
set gate_nets [dict create core {GNP GNM GPP GPM} input {GPP GPM}]
set y_shield_top [bus_y $input_row [tcl::mathfunc::max {*}[dict get $shield_levels input]]]
foreach gap {9 15} {
    set x [expr {($gap + 0.5) * $pitch_x - 0.73}]
    rect metal4 [expr {$x - 0.3}] [expr {$top_y - 0.5}] [expr {$x + 0.3}] [expr {$y_shield_top + 0.25}]
    stack $x [bus_y $core 1] 3 4
    bus_touch core VSS $x
    dict for {name levels} $shield_levels {
        foreach level $levels { stack $x [bus_y [dict get $rows_by_name $name] $level] 3 4 }
    }
}
dict for {name levels} $shield_levels {
    set x1 {}
    set x2 {}
    foreach net [dict get $gate_nets $name] {
        lassign [dict get $bus_span [list $name $net]] a b
        lappend x1 $a
        lappend x2 $b
    }
    set x1 [tcl::mathfunc::min {*}$x1]
    set x2 [tcl::mathfunc::max {*}$x2]
    foreach level $levels {
        set y [bus_y [dict get $rows_by_name $name] $level]
        rect metal3 [expr {$x1 - 0.5}] [expr {$y - 0.3}] [expr {$x2 + 0.5}] [expr {$y + 0.3}]
    }
}

# buses
set levels_by_name [dict create core $core_levels input $input_levels tail $tail_levels]
dict for {key span} $bus_span {
    lassign $key name net
    set level [dict get $levels_by_name $name $net]
    lassign $span x1 x2
    set y [bus_y [dict get $rows_by_name $name] $level]
    # gate buses at the minimum width
    set half [expr {[string match G?? $net] ? 0.15 : 0.3}]
    rect metal3 [expr {$x1 - 0.5}] [expr {$y - $half}] [expr {$x2 + 0.5}] [expr {$y + $half}]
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
