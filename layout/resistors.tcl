source [file join [file dirname [info script]] paint.tcl]

# Places a generated instance with the centre of its bounding box at x y (um).
proc place_centred {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid_units $x] - ($x2 - $x1) / 2}]i [expr {[grid_units $y] - ($y2 - $y1) / 2}]i
    select clear
}

# A port entry, rounded to the 5 nm grid.
proc port_box {layer x1 y1 x2 y2} {
    return [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200) / 200.0}}]]
}

proc draw_resistor_pair {cell w l nets} {
    load $cell -silent
    snap internal
    box values 0 0 0 0

    # ROW GEOMETRY
    # The kit's generator spaces segments 0.48 um apart and puts the guard ring
    # centre 0.565 um outside the end segments and 2.645 um beyond each body end.
    set pitch [expr {$w + 0.48}]
    set ring_x [expr {(6 * $w + 5 * 0.48) / 2.0 + 0.565}]
    set ring_y [expr {$l / 2.0 + 2.645}]
    set well_x [expr {$ring_x + 0.265}]
    set width [expr {2 * $well_x}]
    set cx $well_x
    set cy [expr {$ring_y + 1.825}]
    set height [expr {$cy + $ring_y + 5.125}]
    for {set k 0} {$k < 6} {incr k} {
        set x($k) [expr {$cx + ($k - 2.5) * $pitch}]
    }
    set top [expr {$cy + $ring_y}]
    set bottom [expr {$cy - $ring_y}]
    set half_pad [expr {$w / 2.0 - 0.02}]

    # RESISTOR ROW
    # Six segments: dummy, P1, N1, N2, P2, dummy.
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    magic::gencell sky130::$device XR l $l nx 6 guard 1
    place_centred XR $cx $cy

    # Dummy ends to the guard ring
    set half_tie [expr {min(0.5, $w / 2.0)}]
    foreach k {0 5} {
        paint_box locali [expr {$x($k) - $half_tie}] [expr {$top - 0.975}] [expr {$x($k) + $half_tie}] [expr {$top + 0.085}]
        paint_box locali [expr {$x($k) - $half_tie}] [expr {$bottom - 0.085}] [expr {$x($k) + $half_tie}] [expr {$bottom + 0.975}]
    }

    # MIDPOINTS
    # N1 and N2 join on met1 at the bottom, P1 and P2 on met2 over it.
    paint_box metal1 [expr {$x(2) - $half_pad}] [expr {$bottom + 0.625}] [expr {$x(3) + $half_pad}] [expr {$bottom + 1.67}]
    foreach k {1 4} {
        paint_box via1 [expr {$x($k) - 0.2}] [expr {$bottom + 1.445}] [expr {$x($k) + 0.2}] [expr {$bottom + 1.845}]
    }
    paint_box metal2 [expr {$x(1) - 0.5}] [expr {$bottom + 1.345}] [expr {$x(4) + 0.5}] [expr {$bottom + 1.945}]

    # END TERMINALS
    # One met2 track each above the ring: P1 and N1 leave right, N2 and P2 left.
    set net(1) [dict get $nets a_p]
    set net(2) [dict get $nets a_n]
    set net(3) [dict get $nets b_n]
    set net(4) [dict get $nets b_p]
    foreach k {1 2 3 4} {
        set track($k) [expr {$top + 1.025 + 1.2 * ($k - 1)}]
        paint_box metal1 [expr {$x($k) - 0.5}] [expr {$top - 1.475}] [expr {$x($k) + 0.5}] [expr {$track($k) + 0.5}]
        paint_box via1 [expr {$x($k) - 0.2}] [expr {$track($k) - 0.2}] [expr {$x($k) + 0.2}] [expr {$track($k) + 0.2}]
    }
    set ports [dict create]
    foreach k {1 2} {
        paint_box metal2 [expr {$x($k) - 0.5}] [expr {$track($k) - 0.3}] $width [expr {$track($k) + 0.3}]
        set pin [port_box metal2 [expr {$width - 1.0}] [expr {$track($k) - 0.3}] $width [expr {$track($k) + 0.3}]]
        paint_pin $net($k) {*}$pin
        dict set ports [lindex {- a_p a_n} $k] $pin
    }
    foreach k {3 4} {
        paint_box metal2 0 [expr {$track($k) - 0.3}] [expr {$x($k) + 0.5}] [expr {$track($k) + 0.3}]
        set pin [port_box metal2 0 [expr {$track($k) - 0.3}] 1.0 [expr {$track($k) + 0.3}]]
        paint_pin $net($k) {*}$pin
        dict set ports [lindex {- - - b_n b_p} $k] $pin
    }

    # VSS RAIL
    # The bottom side of the guard ring is strapped to the rail along its length.
    paint_box locali [expr {$cx - $ring_x - 0.085}] [expr {$bottom - 0.925}] [expr {$cx + $ring_x + 0.085}] [expr {$bottom + 0.085}]
    paint_box mcon [expr {$cx - $ring_x + 0.315}] [expr {$bottom - 0.775}] [expr {$cx + $ring_x - 0.315}] [expr {$bottom - 0.225}]
    paint_box metal1 0 0 $width [expr {$bottom + 0.275}]
    paint_box via1 0.38 0.3 [expr {$width - 0.38}] [expr {$bottom - 0.025}]
    set pin [port_box metal2 0 0 $width [expr {$bottom + 0.275}]]
    paint_pin VSS {*}$pin
    dict set ports VSS $pin

    select clear
    box values 0 0 0 0
    return [dict create width [expr {round($width * 200) / 200.0}] height [expr {round($height * 200) / 200.0}] ports $ports]
}
