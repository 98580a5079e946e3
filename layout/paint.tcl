# Coordinates in um, snapped to the 5 nm grid.
proc grid_units {value} { return [expr {round($value * 200.0)}] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid_units $x1] [grid_units $y1] [grid_units $x2] [grid_units $y2]
    paint $layer
}

proc paint_pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name center $layer
    return [list $layer $x1 $y1 $x2 $y2]
}

# A pin's label in the cell: its entry in names, or the net itself
proc pin_name {names net} {
    if {[dict exists $names $net]} {
        return [dict get $names $net]
    }
    return $net
}

# A via over a box, with 0.1 um of both metals around it.
proc paint_via {cut lower upper x1 y1 x2 y2} {
    paint_box $lower [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    paint_box $upper [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    paint_box $cut $x1 $y1 $x2 $y2
}

# Places a cell by its origin, since a cell whose geometry reaches below zero would otherwise
# be placed by its bounding box and shift with its ports.
proc place_cell {cell x y} {
    box values [grid_units $x] [grid_units $y] [grid_units $x] [grid_units $y]
    getcell $cell child 0 0 parent [grid_units $x] [grid_units $y]
    select clear
}

# Vias between two metal levels over a box
proc paint_stack {from to x1 y1 x2 y2} {
    for {set level [expr {min($from, $to)}]} {$level < max($from, $to)} {incr level} {
        paint_via via$level metal$level metal[expr {$level + 1}] $x1 $y1 $x2 $y2
    }
}

# A placed block's port: its metal level and box in the parent, from the dict its proc returned
proc block_port {block name x y} {
    lassign [dict get $block ports $name] layer x1 y1 x2 y2
    return [list [string index $layer end] [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

# A straight wire on a port's own metal from the port to a vertical met3 trunk, with vias at the trunk.
# With a landing x, the wire climbs to met4 there, so it can pass other met3 trunks.
proc join_trunk {port trunk_x1 trunk_x2 {width 0.6} {landing {}}} {
    lassign $port level x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set half [expr {$width / 2.0}]
    set from [expr {$trunk_x2 < $x1 ? $x1 : $x2}]
    set to [expr {$trunk_x2 < $x1 ? $trunk_x1 : $trunk_x2}]
    if {$landing ne ""} {
        paint_box metal$level [expr {min($from, $landing)}] [expr {$y - $half}] [expr {max($from, $landing)}] [expr {$y + $half}]
        paint_stack $level 4 [expr {$landing - 0.4}] [expr {$y - $half + 0.1}] [expr {$landing + 0.4}] [expr {$y + $half - 0.1}]
        set from $landing
        set level 4
    }
    paint_box metal$level [expr {min($from, $to)}] [expr {$y - $half}] [expr {max($from, $to)}] [expr {$y + $half}]
    if {$level != 3} {
        paint_stack $level 3 [expr {$trunk_x1 + 0.1}] [expr {$y - $half + 0.1}] [expr {$trunk_x2 - 0.1}] [expr {$y + $half - 0.1}]
    }
}

# A channel of met3 trunks, one a net, each joined to its ports (port and landing x pairs).
# A net with a pin runs up to the top edge and is labelled there. Returns the pins.
proc draw_channel {x pitch top nets} {
    set pins [dict create]
    foreach {net joins pin} $nets {
        set low $top
        set high 0
        foreach {port landing} $joins {
            set width [expr {[lindex $port 0] == 4 ? 2.0 : 0.6}]
            join_trunk $port $x [expr {$x + 1.0}] $width $landing
            set low [expr {min($low, [lindex $port 2] - 1.0)}]
            set high [expr {max($high, [lindex $port 4] + 1.0)}]
        }
        if {$pin} {
            set high $top
            dict set pins $net [paint_pin $net metal3 $x [expr {$top - 1.0}] [expr {$x + 1.0}] $top]
        }
        paint_box metal3 $x $low [expr {$x + 1.0}] $high
        set x [expr {$x + $pitch}]
    }
    return $pins
}

# A port carried straight up on met3 to the top edge and labelled there, from a trunk
# at offset beyond the port where the port is not on met3
proc pin_up {net port top {offset 2.0}} {
    lassign $port level x1 y1 x2 y2
    if {$level != 3} {
        set x [expr {$x2 + $offset}]
        join_trunk $port $x [expr {$x + 1.0}]
        set x1 $x
        set x2 [expr {$x + 1.0}]
        set y1 [expr {$y1 - 1.0}]
    }
    paint_box metal3 $x1 $y1 $x2 $top
    return [paint_pin $net metal3 $x1 [expr {$top - 1.0}] $x2 $top]
}

# Supplies of a stage: the array's met4 rails run on to the right edge, and the op amp's
# met3 trunks drop onto them and rise to each resistor pair's met2 VSS rail. Returns the pins.
proc join_supplies {array ota ota_x ota_y right pairs} {
    set pins [dict create]
    foreach net {VSS VDD} {
        lassign [block_port $array $net 0 0] level x1 y1 x2 y2
        paint_box metal4 $x2 $y1 $right $y2
        dict set pins $net [paint_pin $net metal4 [expr {$right - 2.0}] $y1 $right $y2]
        lassign [block_port $ota $net $ota_x $ota_y] level tx1 ty1 tx2 ty2
        paint_box metal3 $tx1 $y1 $tx2 $ota_y
        paint_stack 3 4 [expr {$tx1 + 0.2}] [expr {$y1 + 0.2}] [expr {$tx2 - 0.2}] [expr {$y2 - 0.2}]
    }
    lassign [block_port $ota VSS $ota_x $ota_y] level vss_x1 vss_y1 vss_x2 vss_y2
    foreach {pair x y} $pairs {
        lassign [block_port $pair VSS $x $y] level x1 y1 x2 y2
        paint_box metal3 $vss_x1 $vss_y2 $vss_x2 $y2
        paint_box metal2 $x2 $y1 $vss_x2 $y2
        paint_stack 2 3 [expr {$vss_x1 + 0.2}] [expr {$y1 + 0.1}] [expr {$vss_x2 - 0.2}] [expr {$y2 - 0.1}]
    }
    return $pins
}

# VSS lid on met5 over a channel of trunks, from the stage's met4 VSS rail to its top, so the
# virtual-ground trunks see the same quiet plane above them as the array's top-plate tracks.
proc draw_channel_lid {x1 x2 rail top} {
    lassign $rail level rx1 ry1 rx2 ry2
    paint_box metal5 $x1 $ry1 $x2 $top
    for {set x [expr {$x1 + 0.6}]} {$x + 1.2 <= $x2 - 0.6} {set x [expr {$x + 2.4}]} {
        paint_box via4 $x [expr {$ry1 + 0.4}] [expr {$x + 1.2}] [expr {$ry2 - 0.4}]
    }
}
