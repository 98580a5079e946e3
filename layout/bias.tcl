source [file join [file dirname [info script]] resistors.tcl]

proc bias_via1 {x y} {
    paint_box metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    paint_box metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias_via2 {x y} {
    paint_box metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box via2 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# One row of generated MOSFETs inside a tie ring, with its source-drain buses below
# and its gate buses above, all on met2. Each segment is {model w l nf gates stripes}:
# gates is one net or one per finger, stripes one net per diffusion stripe. A finger
# whose gate is the rail net is a dummy, tied to its outer stripe, which is on the rail.
# Returns the top of the row and adds {net y width right} entries to the buses variable.
proc draw_bias_row {name y0 ring rail sd_nets gate_nets segments} {
    upvar buses buses row_right row_right
    set row_buses {}
    set ring_margin 0.5
    set segment_gap 0.4
    set row_left 1.5

    # Source-drain channel, farthest bus lowest
    set y $y0
    foreach net [lreverse $sd_nets] {
        set bus_width [expr {$net eq $rail ? 1.0 : 0.4}]
        set sd_y($net) [expr {$y + $bus_width / 2.0}]
        lappend row_buses [list $net $sd_y($net) $bus_width]
        set y [expr {$y + $bus_width + 0.3}]
    }
    set ring_bottom [expr {$y + 0.1}]
    set diff_bottom [expr {$ring_bottom + $ring_margin + 0.13}]

    # Devices, all diffusions bottom aligned
    set x [expr {$row_left + $ring_margin}]
    set ring_top 0
    set jumpers {}
    set index 0
    foreach segment $segments {
        lassign $segment model w l nf gates stripes
        # Offsets of the kit's generator with botc 0, from the device origin. A pfet's
        # well reaches further down than up, so its bounding box centre sits 0.085 um low.
        set pitch [expr {$l + 0.29}]
        if {[string match *pfet* $model]} {
            set diff_offset 0.18
            set pad_offset 0.025
            set box_offset -0.085
        } else {
            set diff_offset 0.155
            set pad_offset 0.005
            set box_offset 0.0
        }
        set origin_x [expr {$x + 0.145 + $nf * $pitch / 2.0}]
        set origin_y [expr {$diff_bottom + $w / 2.0 + $diff_offset}]
        set diff_top [expr {$diff_bottom + $w}]
        set pad_bottom [expr {$origin_y + $w / 2.0 + $pad_offset}]
        set pad_top [expr {$pad_bottom + 0.23}]
        set ring_top [expr {max($ring_top, $pad_top + $ring_margin)}]

        set instance ${name}_$index
        magic::gencell sky130::$model $instance w $w l $l nf $nf guard 0 botc 0
        place_centred $instance $origin_x [expr {$origin_y + $box_offset}]
        incr index

        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$origin_x + ($i - $nf / 2.0) * $pitch}]
            set bus $sd_y([lindex $stripes $i])
            paint_box metal1 [expr {$sx - 0.115}] [expr {$bus - 0.19}] [expr {$sx + 0.115}] [expr {$diff_bottom + 0.3}]
            # Stripes of a short gate are too close for centred via pads: the end ones move outward.
            set shift [expr {$pitch < 0.6 ? 0.06 * (($i == $nf) - ($i == 0)) : 0}]
            paint_box metal1 [expr {$sx - 0.115 + min($shift, 0)}] [expr {$bus - 0.19}] [expr {$sx + 0.115 + max($shift, 0)}] [expr {$bus + 0.19}]
            bias_via1 [expr {$sx + $shift}] $bus
        }
        set pad_half [expr {max($l / 2.0 - 0.02, 0.145)}]
        for {set j 0} {$j < $nf} {incr j} {
            set gate [lindex $gates [expr {[llength $gates] == 1 ? 0 : $j}]]
            set fx [expr {$origin_x + ($j - ($nf - 1) / 2.0) * $pitch}]
            if {$gate eq $rail} {
                set side [expr {$j == $nf - 1 && $nf > 1 ? 1 : -1}]
                set sx [expr {$fx + $side * $pitch / 2.0}]
                paint_box metal1 [expr {$sx - 0.115}] [expr {$diff_top - 0.3}] [expr {$sx + 0.115}] $pad_top
                paint_box metal1 [expr {min($sx - 0.115, $fx - $pad_half)}] $pad_bottom [expr {max($sx + 0.115, $fx + $pad_half)}] $pad_top
            } else {
                lappend jumpers [list $fx $pad_bottom $gate]
            }
        }
        set x [expr {$x + $nf * $pitch + 0.29 + $segment_gap}]
    }
    set ring_right [expr {$x - $segment_gap + $ring_margin}]
    set row_right [expr {max($row_right, $ring_right)}]

    # Gate channel above the ring
    set y [expr {$ring_top + 0.6}]
    foreach net $gate_nets {
        set gate_y($net) [expr {$y + 0.2}]
        lappend row_buses [list $net $gate_y($net) 0.4]
        set y [expr {$y + 0.7}]
    }
    foreach jumper $jumpers {
        lassign $jumper fx pad_bottom net
        paint_box metal1 [expr {$fx - 0.115}] $pad_bottom [expr {$fx + 0.115}] $gate_y($net)
        bias_via1 $fx $gate_y($net)
    }

    # Tie ring, strapped to the rail bus at both sides
    box values [grid_units $row_left] [grid_units $ring_bottom] [grid_units $ring_right] [grid_units $ring_top]
    if {$ring eq "n"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    foreach side [list $row_left $ring_right] {
        paint_box mcon [expr {$side - 0.085}] [expr {$ring_bottom + 0.4}] [expr {$side + 0.085}] [expr {$ring_top - 0.4}]
        paint_box metal1 [expr {$side - 0.145}] [expr {$sd_y($rail) - 0.19}] [expr {$side + 0.145}] [expr {$ring_top - 0.35}]
        bias_via1 $side $sd_y($rail)
    }
    foreach bus $row_buses {
        lappend buses [concat $bus [expr {$ring_right + 0.5}]]
    }
    return [expr {$y + 0.2}]
}

# Twenty divider units between two dummies, the upper string (T) on the even
# positions 2 to 18 and the lower string (B) on the odd positions and 20. Links of
# the upper string run on met1 outside the ring, those of the lower on met2 over
# the terminals. Returns the VCM and dtop terminals, the ring's left side and the extent.
proc draw_bias_divider {x0 y0} {
    set w 1.41
    set l 42
    set pitch [expr {$w + 0.48}]
    set ring_x [expr {(22 * $w + 21 * 0.48) / 2.0 + 0.565}]
    set ring_y [expr {$l / 2.0 + 2.645}]
    set cx [expr {$x0 + $ring_x + 0.265}]
    set cy [expr {$y0 + $ring_y + 2.0}]
    for {set k 0} {$k < 22} {incr k} {
        set x($k) [expr {$cx + ($k - 10.5) * $pitch}]
    }
    set pad_half [expr {$w / 2.0 - 0.05}]
    set top_pad [expr {$cy + $l / 2.0 + 1.0}]
    set bottom_pad [expr {$cy - $l / 2.0 - 1.0}]
    set top_track [expr {$cy + $ring_y + 0.5}]
    set bottom_track [expr {$cy - $ring_y - 0.5}]
    set vcm_y [expr {$cy + $ring_y + 1.5}]
    set dtop_y [expr {$cy - $ring_y - 1.5}]

    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 XRDIV l $l nx 22 guard 1 viagl 100 viagr 100
    place_centred XRDIV $cx $cy

    # Dummy ends to the guard ring
    foreach k {0 21} {
        paint_box locali [expr {$x($k) - 0.5}] [expr {$cy + $ring_y - 0.975}] [expr {$x($k) + 0.5}] [expr {$cy + $ring_y + 0.085}]
        paint_box locali [expr {$x($k) - 0.5}] [expr {$cy - $ring_y - 0.085}] [expr {$x($k) + 0.5}] [expr {$cy - $ring_y + 0.975}]
    }

    # UPPER STRING LINKS
    foreach {a b pad track} [list 2 4 $top_pad $top_track 6 8 $top_pad $top_track 10 12 $top_pad $top_track \
            14 16 $top_pad $top_track 4 6 $bottom_pad $bottom_track 8 10 $bottom_pad $bottom_track \
            12 14 $bottom_pad $bottom_track 16 18 $bottom_pad $bottom_track] {
        foreach k [list $a $b] {
            paint_box metal1 [expr {$x($k) - 0.15}] [expr {min($pad, $track) - 0.15}] [expr {$x($k) + 0.15}] [expr {max($pad, $track) + 0.15}]
        }
        paint_box metal1 [expr {$x($a) - 0.15}] [expr {$track - 0.15}] [expr {$x($b) + 0.15}] [expr {$track + 0.15}]
    }

    # LOWER STRING LINKS
    foreach {a b pad} [list 1 3 $bottom_pad 5 7 $bottom_pad 9 11 $bottom_pad 13 15 $bottom_pad 17 19 $bottom_pad \
            3 5 $top_pad 7 9 $top_pad 11 13 $top_pad 15 17 $top_pad 19 20 $top_pad] {
        bias_via1 $x($a) $pad
        bias_via1 $x($b) $pad
        paint_box metal2 $x($a) [expr {$pad - 0.2}] $x($b) [expr {$pad + 0.2}]
    }

    # VCM, dtop and the VSS end
    foreach k {1 18} {
        paint_box metal1 [expr {$x($k) - 0.15}] [expr {$top_pad - 0.15}] [expr {$x($k) + 0.15}] $vcm_y
        bias_via1 $x($k) $vcm_y
    }
    paint_box metal1 [expr {$x(2) - 0.15}] $dtop_y [expr {$x(2) + 0.15}] [expr {$bottom_pad + 0.15}]
    bias_via1 $x(2) $dtop_y
    bias_via2 $x(2) $dtop_y
    paint_box metal1 [expr {$x(20) - $pad_half}] [expr {$bottom_pad - 0.4}] [expr {$cx + $ring_x + 0.115}] [expr {$bottom_pad + 0.4}]

    return [dict create vcm_y $vcm_y dtop_x $x(2) dtop_y $dtop_y ring_left [expr {$cx - $ring_x}] \
        right [expr {$cx + $ring_x + 0.265}] top [expr {$vcm_y + 0.5}]]
}

proc draw_bias {cell} {
    load $cell -silent
    snap internal
    box values 0 0 0 0

    # TRANSISTOR ROWS, BOTTOM TO TOP
    # The reference and the four sinks are two drain stripes each, placed symmetrically
    # about the centre of one nf 24 row. The half-width copy takes one stripe at the
    # left end, and a dummy finger closes each end. The cascodes repeat the order above.
    set nmos sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8
    set order {s1 s2 s3 s4 r0 r0 s4 s3 s2 s1}
    array set output {s1 IB_OA1 s2 IB_CM1 s3 IB_OA2 s4 IB_CM2 r0 IREF}

    set mirror_stripes {VSS VSS px VSS s1 VSS s2 VSS s3 VSS s4 VSS r0 VSS r0 VSS s4 VSS s3 VSS s2 VSS s1 VSS VSS}
    set mirror_gates [concat VSS [lrepeat 22 IREF] VSS]

    set cascodes [list [list $nmos 2 1 1 VSS {VSS VSS}]]
    foreach net $order {
        lappend cascodes [list $nmos 2 1 2 vbc [list $net $output($net) $net]]
    }
    lappend cascodes [list $nmos 2 1 1 VSS {VSS VSS}]

    set rows [list \
        [list switches p VSS {VSS IREF vbc VCM on_b} {on_b BIAS_ON vbc} [list \
            [list $nmos 2 0.15 1 on_b {VSS IREF}] \
            [list $nmos 1 0.15 1 on_b {VSS vbc}] \
            [list $nmos 1 0.15 1 on_b {VSS VCM}] \
            [list $nmos 1 0.15 1 BIAS_ON {VSS on_b}] \
            [list $nmos 1 4 1 vbc {VSS vbc}]]] \
        [list mirror p VSS {VSS px s1 s2 s3 s4 r0} {IREF} [list \
            [list $nmos 2 2 24 $mirror_gates $mirror_stripes]]] \
        [list cascode p VSS {VSS s1 s2 s3 s4 r0 IB_OA1 IB_CM1 IB_OA2 IB_CM2 IREF} {vbc} $cascodes] \
        [list pmos n VDD {VDD px vbc on_b dtop} {px BIAS_ON on_b} [list \
            [list $pmos 4 1 2 px {px VDD vbc}] \
            [list $pmos 1 0.15 1 BIAS_ON {VDD px}] \
            [list $pmos 1 0.15 1 BIAS_ON {VDD on_b}] \
            [list $pmos 5 0.5 4 on_b {VDD dtop VDD dtop VDD}]]] \
    ]

    set rail_height 2.0
    set buses {}
    set row_right 0
    set y [expr {$rail_height + 0.7}]
    foreach row $rows {
        set row_bottom([lindex $row 0]) $y
        set y [draw_bias_row {*}[linsert $row 1 $y]]
    }
    set pmos_right [lindex $buses end 3]
    set vdd_bottom [expr {$y + 0.3}]
    set vdd_top [expr {$vdd_bottom + $rail_height}]
    lappend buses [list VDD [expr {($vdd_bottom + $vdd_top) / 2.0}] $rail_height $pmos_right]

    # VCM DIVIDER
    # Beside the PMOS row, over the end of the wider rows below.
    set divider [draw_bias_divider [expr {$pmos_right + 1.0}] $row_bottom(pmos)]
    set width [expr {max([dict get $divider right], $row_right + 1.0) + 0.5}]
    set height [expr {[dict get $divider top] + 0.3}]
    lappend buses [list VSS [expr {$rail_height / 2.0}] $rail_height $width]

    # TRUNKS
    # Vertical met3, the PMOS row's nets leftmost so that they stay clear of the
    # divider. IREF and BIAS_ON run down to the bottom edge, VCM up to the tap track.
    set trunk_nets {VDD px vbc on_b BIAS_ON VSS VCM IREF s1 s2 s3 s4 r0 dtop}
    set x 2.6
    set dtop_x [dict get $divider dtop_x]
    foreach net $trunk_nets {
        if {$net eq "dtop"} {
            set trunk_x($net) $dtop_x
            continue
        }
        if {abs($x - $dtop_x) < 1.2} { set x [expr {$dtop_x + 1.2}] }
        set trunk_x($net) $x
        set x [expr {$x + 1.2}]
    }

    # BUSES
    foreach bus $buses {
        lassign $bus net bus_y bus_width x2
        set x1 1.0
        if {$net in {IB_OA1 IB_CM1} || $bus_width >= $rail_height} { set x1 0 }
        if {$net in {IB_OA2 IB_CM2}} { set x2 $width }
        if {[info exists trunk_x($net)]} { set x2 [expr {max($x2, $trunk_x($net) + 0.3)}] }
        paint_box metal2 $x1 [expr {$bus_y - $bus_width / 2.0}] $x2 [expr {$bus_y + $bus_width / 2.0}]
        dict lappend bus_y_of $net $bus_y
    }

    set strap_y [expr {$vdd_top + 1.0}]
    foreach net $trunk_nets {
        set tx $trunk_x($net)
        set low 1e9
        set high -1e9
        foreach bus_y [dict get $bus_y_of $net] {
            set low [expr {min($low, $bus_y)}]
            set high [expr {max($high, $bus_y)}]
            bias_via2 $tx $bus_y
        }
        switch $net {
            IREF - BIAS_ON { set low 0 }
            VCM { set high [dict get $divider vcm_y] }
            dtop { set high [dict get $divider dtop_y] }
            VSS { set high $strap_y }
        }
        paint_box metal3 [expr {$tx - 0.3}] [expr {$low - 0.25}] [expr {$tx + 0.3}] [expr {$high + 0.25}]
    }
    set vcm_y [dict get $divider vcm_y]
    bias_via2 $trunk_x(VCM) $vcm_y
    paint_box metal2 [expr {$trunk_x(VCM) - 0.25}] [expr {$vcm_y - 0.2}] $width [expr {$vcm_y + 0.2}]

    # Divider ring to the VSS trunk, above the PMOS row
    paint_box metal1 $trunk_x(VSS) [expr {$strap_y - 0.4}] [expr {[dict get $divider ring_left] + 0.115}] [expr {$strap_y + 0.4}]
    bias_via1 $trunk_x(VSS) $strap_y
    bias_via2 $trunk_x(VSS) $strap_y

    # PORTS
    set ports [dict create]
    foreach net {IREF BIAS_ON} {
        dict set ports $net [port_box metal3 [expr {$trunk_x($net) - 0.3}] 0 [expr {$trunk_x($net) + 0.3}] 1.0]
    }
    foreach net {IB_OA1 IB_CM1 IB_OA2 IB_CM2} {
        set bus_y [lindex [dict get $bus_y_of $net] 0]
        if {$net in {IB_OA1 IB_CM1}} { set x1 0 } else { set x1 [expr {$width - 1.0}] }
        dict set ports $net [port_box metal2 $x1 [expr {$bus_y - 0.2}] [expr {$x1 + 1.0}] [expr {$bus_y + 0.2}]]
    }
    dict set ports VCM [port_box metal2 [expr {$width - 1.0}] [expr {$vcm_y - 0.2}] $width [expr {$vcm_y + 0.2}]]
    dict set ports VSS [port_box metal2 0 0 $width $rail_height]
    dict set ports VDD [port_box metal2 0 $vdd_bottom 1.0 $vdd_top]
    foreach net [dict keys $ports] {
        paint_pin $net {*}[dict get $ports $net]
    }

    select clear
    box values 0 0 0 0
    return [dict create width [expr {round($width * 200) / 200.0}] height [expr {round($height * 200) / 200.0}] ports $ports]
}
