# Coordinates in um, snapped to the 5 nm grid.
proc grid_units {value} { return [expr {round($value * 200.0)}] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid_units $x1] [grid_units $y1] [grid_units $x2] [grid_units $y2]
    paint $layer
}

proc paint_pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name center $layer
}

# A via over a box, with 0.1 um of both metals around it.
proc paint_via {cut lower upper x1 y1 x2 y2} {
    paint_box $lower [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    paint_box $upper [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    paint_box $cut $x1 $y1 $x2 $y2
}

proc place_cell {cell x y} {
    box values [grid_units $x] [grid_units $y] [grid_units $x] [grid_units $y]
    getcell $cell
    select clear
}
