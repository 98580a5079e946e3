source [file join [file dirname [info script]] paint.tcl]

proc draw_array {cell vg_p out_p vg_n out_n} {
    snap internal
    load $cell -silent
    box values 0 0 0 0

    # UNIT MAP
    # P and N are the fixed units of each bank, a b c and x y z its trim groups of
    # 2, 4 and 8 units, D an inner dummy. Every group has its centroid on the
    # centre cell; the odd fixed groups are pairs about the centre plus a triangle.
    set map {
        PNPNPDNPNPN
        PPcPcazNzNN
        ccbbNxPyyzz
        DDDPDDDNDDD
        zzyyNxPbbcc
        NNzNzacPcPP
        NPNPNDPNPNP
    }
    # Units listed per row connect to the channel above, all others below.
    set up_letters {P PN abcxyz P PN abcxyz P}
    array set top_net {P vgp N vgn a top0p b top1p c top2p x top0n y top1n z top2n}
    array set bottom_net {P outp a outp b outp c outp N outn x outn y outn z outn}

    # UNIT GRID
    # Internal units of 5 nm, about the centre column; rows stack up from the
    # bottom dummy row. The generated unit's MIM sits off centre in its met3,
    # 0.2 um from the left edge and 1.66 um from the right, so capm.11 sets the
    # pitch on the left side: 13.255 + 1.34 + 13.455 um, rounded up to 28.1 um.
    set pitch_x 5620
    set half_x 2691
    set half_y 2545
    set plate_left 2841         ;# bottom plate widened on the left for vias
    set via_x 2771              ;# via column in the widening, from the unit centre

    set grid [dict create]
    set plate_net [dict create]
    for {set j -4} {$j <= 4} {incr j} {
        for {set i -6} {$i <= 6} {incr i} {
            set letter D
            if {abs($i) <= 5 && abs($j) <= 3} {
                set letter [string index [lindex $map [expr {3 - $j}]] [expr {$i + 5}]]
            }
            dict set grid $i,$j $letter
            dict set plate_net $i,$j [expr {$letter eq "D" ? "vss" : $bottom_net($letter)}]
        }
    }

    # CHANNEL CONTENTS
    # Each unit drops a met4 stub to a track in the channel above or below it.
    # Reading a row from the right, every run of one net takes the next track
    # away from the row, so no stub crosses a track. A VSS shield separates
    # every pair of neighbouring tracks, because a virtual-ground strap beside
    # an off group's strap would add to C1.
    set track_height 160
    set shield_height 120
    set item_gap 70
    set channel_items [dict create]
    for {set j 4} {$j > -4} {incr j -1} {
        set sides {}
        foreach row [list $j [expr {$j - 1}]] direction {down up} {
            set blocks {}
            if {abs($row) <= 3} {
                set ups [lindex $up_letters [expr {3 - $row}]]
                for {set i 5} {$i >= -5} {incr i -1} {
                    set letter [dict get $grid $i,$row]
                    if {$letter eq "D"} continue
                    set goes_up [expr {[string first $letter $ups] >= 0}]
                    if {($direction eq "up") != $goes_up} continue
                    set net $top_net($letter)
                    if {[llength $blocks] == 0 || [lindex $blocks end 0] ne $net} {
                        lappend blocks [list $net {}]
                    }
                    set last [lindex $blocks end]
                    lset blocks end [list $net [concat [lindex $last 1] $i]]
                }
            }
            lappend sides [list $row $blocks]
        }

        set items {}
        lassign [lindex $sides 0] row_above blocks_above
        lassign [lindex $sides 1] row_below blocks_below
        set depth 0
        foreach block $blocks_above {
            if {$depth > 0} { lappend items [list shield [lindex $blocks_above [expr {$depth - 1}] 1]] }
            lappend items [list track $block $row_above down]
            incr depth
        }
        if {[llength $blocks_above] && [llength $blocks_below]} { lappend items [list shield {}] }
        for {set depth [expr {[llength $blocks_below] - 1}]} {$depth >= 0} {incr depth -1} {
            lappend items [list track [lindex $blocks_below $depth] $row_below up]
            if {$depth > 0} { lappend items [list shield [lindex $blocks_below [expr {$depth - 1}] 1]] }
        }
        dict set channel_items $j $items
    }

    # ROW HEIGHTS
    # A channel is as tall as its tracks, plus the strap zone where bottom-plate
    # straps run. The straps of row r run in the channel above it.
    set strap_rows [dict create 3 {3} 2 {2} 0 {0 1} -1 {-1} -3 {-3 -2}]
    set strap_offset [dict create outp 200 outn 550]
    set strap_zone 750
    set edge_margin 100
    set row_y(-4) 0
    for {set j -3} {$j <= 4} {incr j} {
        set height [expr {2 * $edge_margin - $item_gap}]
        foreach item [dict get $channel_items $j] {
            incr height [expr {[lindex $item 0] eq "track" ? $track_height + $item_gap : $shield_height + $item_gap}]
        }
        if {[dict exists $strap_rows [expr {$j - 1}]]} {
            incr height [expr {$strap_zone - $edge_margin}]
        }
        set row_y($j) [expr {$row_y([expr {$j - 1}]) + 2 * $half_y + $height}]
    }
    set array_top [expr {$row_y(4) + $half_y}]
    set array_bottom [expr {$row_y(-4) - $half_y}]

    # RIGHT STRIP
    # Bottom-plate buses on met3, then the top-plate verticals on met3 between
    # VSS shields, then the switch clusters with their control and supply lines.
    set array_right [expr {6 * $pitch_x + $half_x}]
    set bus_width 300
    set bus_x [dict create outp [expr {$array_right + 300}] outn [expr {$array_right + 800}]]
    set vertical_width 200
    set vertical_order {vgp vgn top2p top2n top1p top1n top0p top0n}
    set zone_left [expr {$array_right + 1400}]
    set vertical_x [dict create]
    set shield_x {}
    set x $zone_left
    foreach net $vertical_order {
        lappend shield_x $x
        dict set vertical_x $net [expr {$x + $shield_height + $item_gap}]
        set x [expr {$x + $shield_height + $vertical_width + 2 * $item_gap}]
    }
    lappend shield_x $x
    set zone_right [expr {$x + $shield_height}]

    set series_x [expr {$zone_right + 800}]
    set tie_x [expr {$series_x + 1200}]
    set inverter_n_x [expr {$series_x + 2400}]
    set inverter_p_x [expr {$series_x + 3800}]
    set gate_x [dict create trim0 [expr {$series_x + 5000}] trim1 [expr {$series_x + 5600}] trim2 [expr {$series_x + 6200}] \
        clamp [expr {$series_x + 6800}] clampb [expr {$series_x + 7400}]]
    set supply_width 600
    set vss_x [expr {$series_x + 8000}]
    set vdd_x [expr {$series_x + 8800}]
    set right_edge [expr {$vdd_x + $supply_width + 300}]
    set left_bus [expr {6 * $pitch_x + $plate_left + 300}]
    set left_edge [expr {-$left_bus - 600}]
    set bottom_edge [expr {$array_bottom - 1400}]
    set vdd_rail [list [expr {$bottom_edge + 100}] [expr {$bottom_edge + 500}]]
    set vss_rail [list [expr {$bottom_edge + 600}] [expr {$bottom_edge + 1000}]]

    # Everything is shifted so that the cell starts at 0 0.
    set shift_x [expr {-$left_edge}]
    set shift_y [expr {-$bottom_edge}]
    set area [list {x1 y1 x2 y2} [string map [list @X $shift_x @Y $shift_y] {
        box values [expr {int($x1) + @X}] [expr {int($y1) + @Y}] [expr {int($x2) + @X}] [expr {int($y2) + @Y}]
    }]]
    set rect [list {layer x1 y1 x2 y2} [string map [list @AREA $area] {
        apply {@AREA} $x1 $y1 $x2 $y2
        paint $layer
    }]]

    # met3 to met1 via stack
    set via_stack [list {x y} [string map [list @RECT $rect] {
        apply {@RECT} m2 [expr {$x - 50}] [expr {$y - 150}] [expr {$x + 50}] [expr {$y + 150}]
        apply {@RECT} via2 [expr {$x - 30}] [expr {$y + 50}] [expr {$x + 30}] [expr {$y + 110}]
        apply {@RECT} via1 [expr {$x - 30}] [expr {$y - 110}] [expr {$x + 30}] [expr {$y - 50}]
        apply {@RECT} m1 [expr {$x - 50}] [expr {$y - 150}] [expr {$x + 50}] [expr {$y - 10}]
    }]]

    # MIM UNITS
    for {set j -4} {$j <= 4} {incr j} {
        for {set i -6} {$i <= 6} {incr i} {
            set letter [dict get $grid $i,$j]
            set unit_x [expr {$i * $pitch_x}]
            set unit_y $row_y($j)
            apply $area [expr {$unit_x - $half_x}] [expr {$unit_y - $half_y}] [expr {$unit_x - $half_x}] [expr {$unit_y - $half_y}]
            # Active units take a contact strip of a fifth of the plate. Magic counts the met4 over a unit's
            # met3 as a capacitance between the plates, 55 fF a unit with the full contact and 14 fF with the strip.
            set coverage [expr {$letter eq "D" ? 100 : 20}]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_[expr {$i + 6}]_[expr {$j + 4}] w 25.05 l 25.05 ccov $coverage
            apply $rect m3 [expr {$unit_x - $plate_left}] [expr {$unit_y - $half_y}] [expr {$unit_x - $half_x}] [expr {$unit_y + $half_y}]
            if {$letter eq "D"} {
                apply $rect m4 [expr {$unit_x + 2320}] [expr {$unit_y - 1000}] [expr {$unit_x + 2591}] [expr {$unit_y + 1000}]
            }
        }
    }

    # BOTTOM-PLATE BRIDGES
    # Neighbouring plates of one net are joined on met3 across the gap, so a run needs one tap.
    for {set j -4} {$j <= 4} {incr j} {
        set unit_y $row_y($j)
        for {set i -6} {$i < 6} {incr i} {
            if {[dict get $plate_net $i,$j] ne [dict get $plate_net [expr {$i + 1}],$j]} continue
            apply $rect m3 [expr {$i * $pitch_x + $half_x}] [expr {$unit_y - $half_y}] [expr {($i + 1) * $pitch_x - $plate_left}] [expr {$unit_y + $half_y}]
        }
    }

    # DUMMY TIES
    apply $rect m3 [expr {-$left_bus - 400}] [lindex $vss_rail 0] [expr {-$left_bus}] $array_top
    apply $rect via3 [expr {-$left_bus - 340}] [expr {[lindex $vss_rail 0] + 80}] [expr {-$left_bus - 60}] [expr {[lindex $vss_rail 1] - 80}]
    for {set j -4} {$j <= 4} {incr j} {
        set unit_y $row_y($j)
        apply $rect m3 [expr {-$left_bus}] [expr {$unit_y - 500}] [expr {-6 * $pitch_x - $plate_left}] [expr {$unit_y + 500}]
        apply $via_stack [expr {6 * $pitch_x - $via_x}] $unit_y
    }

    # The right column reaches the dummy rows on met1, which passes under the tracks
    # with less coupling than met3 would.
    apply $rect m1 [expr {6 * $pitch_x - $via_x - 30}] [expr {$row_y(-4) - 130}] [expr {6 * $pitch_x - $via_x + 30}] [expr {$row_y(4) - 30}]

    # centre dummies of the outer active rows
    foreach lower {3 -4} {
        apply $rect m3 [expr {-$plate_left}] [expr {$row_y($lower) + $half_y}] [expr {-$plate_left + 100}] [expr {$row_y([expr {$lower + 1}]) - $half_y}]
    }

    # centre dummies of the middle row, under one plate to the left group
    apply $via_stack [expr {-3 * $pitch_x - $via_x}] $row_y(0)
    apply $via_stack [expr {-$pitch_x - $via_x}] $row_y(0)
    apply $rect m1 [expr {-3 * $pitch_x - $via_x}] [expr {$row_y(0) - 130}] [expr {-$pitch_x - $via_x}] [expr {$row_y(0) - 30}]

    # TOP-PLATE TRACKS
    set track_spans {}
    set connections [dict create]
    for {set j 4} {$j > -4} {incr j -1} {
        set cursor [expr {$row_y($j) - $half_y - $edge_margin}]
        foreach item [dict get $channel_items $j] {
            if {[lindex $item 0] eq "shield"} {
                set columns [lindex $item 1]
                if {[llength $columns]} {
                    set x_start [expr {[tcl::mathfunc::min {*}$columns] * $pitch_x - 346}]
                } else {
                    set x_start [expr {-6 * $pitch_x}]
                }
                # The shield reaches the left VSS bus through a met3 strip beneath it
                # and the first VSS shield of the verticals at its right end.
                set y_low [expr {$cursor - $shield_height}]
                apply $rect m4 $x_start $y_low [expr {[lindex $shield_x 0] + $shield_height}] $cursor
                apply $rect m3 [expr {-$left_bus - 100}] $y_low [expr {$x_start + 120}] $cursor
                apply $rect via3 [expr {$x_start + 20}] [expr {$y_low + 20}] [expr {$x_start + 100}] [expr {$cursor - 20}]
                apply $rect via3 [expr {[lindex $shield_x 0] + 20}] [expr {$y_low + 20}] [expr {[lindex $shield_x 0] + 100}] [expr {$cursor - 20}]
                set cursor [expr {$y_low - $item_gap}]
                continue
            }

            # track, its via to the vertical and the unit stubs
            lassign $item kind block row direction
            lassign $block net columns
            set x_start [expr {[tcl::mathfunc::min {*}$columns] * $pitch_x - 346}]
            set vertical_left [dict get $vertical_x $net]
            set y_low [expr {$cursor - $track_height}]
            apply $rect m4 $x_start $y_low [expr {$vertical_left + $vertical_width}] $cursor
            apply $rect via3 [expr {$vertical_left + 40}] [expr {$y_low + 30}] [expr {$vertical_left + $vertical_width - 40}] [expr {$cursor - 30}]
            dict lappend connections $net $y_low $cursor
            lappend track_spans [list $x_start $y_low $cursor]
            foreach i $columns {
                set unit_x [expr {$i * $pitch_x}]
                set unit_y $row_y($row)
                if {$direction eq "down"} {
                    apply $rect m4 [expr {$unit_x - 346}] $y_low [expr {$unit_x + 54}] [expr {$unit_y - 2400}]
                } else {
                    apply $rect m4 [expr {$unit_x - 346}] [expr {$unit_y + 2400}] [expr {$unit_x + 54}] $cursor
                }
            }
            set cursor [expr {$y_low - $item_gap}]
        }
    }

    # BOTTOM-PLATE STRAPS
    # The straps of a row run in the lower part of the channel above it, under
    # no track and no plate.
    # Rows 1 and -2 face only full channels: each run drops through the tracks below
    # it to the straps of the next row, where the drop crosses the fewest tracks.
    set strap_list {}
    set bus_reach [dict create outp {} outn {}]
    dict for {row sources} $strap_rows {
        set base [expr {$row_y($row) + $half_y}]
        set strap_y [dict create]
        dict for {net offset} $strap_offset { dict set strap_y $net [expr {$base + $offset}] }
        set strap_start [dict create outp {} outn {}]
        foreach source $sources {
            set runs {}
            set previous vss
            for {set i -5} {$i <= 5} {incr i} {
                set net [dict get $plate_net $i,$source]
                if {$net ne "vss" && $net eq $previous} {
                    lset runs end 1 [concat [lindex $runs end 1] $i]
                } elseif {$net ne "vss"} {
                    lappend runs [list $net $i]
                }
                set previous $net
            }

            foreach run $runs {
                lassign $run net columns
                set y [dict get $strap_y $net]
                if {$source == $row} {
                    # tab up from the plate, on met3 over the lower strap
                    set x [expr {[lindex $columns end] * $pitch_x - $via_x}]
                    apply $rect m3 [expr {$x - 50}] $base [expr {$x + 50}] [expr {$y + 50}]
                    apply $rect via2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
                    dict lappend strap_start $net $x
                    continue
                }

                # drop from the plate edge through the tracks
                set edge [expr {$row_y($source) - $half_y}]
                set best {}
                foreach i $columns {
                    set x [expr {$i * $pitch_x - $via_x}]
                    set crossings 0
                    foreach span $track_spans {
                        lassign $span x1 y1 y2
                        if {$x1 < $x && $y1 < $edge && $y2 > $base} { incr crossings }
                    }
                    if {$best eq {} || $crossings <= [lindex $best 1]} { set best [list $x $crossings] }
                }
                set x [lindex $best 0]
                apply $rect m2 [expr {$x - 50}] $edge [expr {$x + 50}] [expr {$edge + 260}]
                apply $rect via2 [expr {$x - 30}] [expr {$edge + 170}] [expr {$x + 30}] [expr {$edge + 230}]
                if {$net eq "outn"} {
                    apply $rect m2 [expr {$x - 30}] [expr {$y - 50}] [expr {$x + 30}] $edge
                } else {
                    # The lower strap is reached on met1, under the upper one.
                    apply $rect via1 [expr {$x - 30}] [expr {$edge + 20}] [expr {$x + 30}] [expr {$edge + 80}]
                    apply $rect m1 [expr {$x - 50}] $edge [expr {$x + 50}] [expr {$edge + 100}]
                    apply $rect m1 [expr {$x - 30}] [expr {$y - 50}] [expr {$x + 30}] $edge
                    apply $rect m1 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
                    apply $rect via1 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
                }
                dict lappend strap_start $net $x
            }
        }

        foreach net {outp outn} {
            set y [dict get $strap_y $net]
            set bus_right [expr {[dict get $bus_x $net] + $bus_width}]
            apply $rect m2 [expr {[tcl::mathfunc::min {*}[dict get $strap_start $net]] - 100}] [expr {$y - 50}] $bus_right [expr {$y + 50}]
            apply $rect via2 [expr {$bus_right - 250}] [expr {$y - 30}] [expr {$bus_right - 50}] [expr {$y + 30}]
            lappend strap_list [list [expr {$y - 50}] [expr {$y + 50}] $bus_right]
            dict lappend bus_reach $net $y
        }
    }

    # PORT BAND
    # The four port lines cross the strip at the height of row 3, where no track runs.
    set port_y [dict create vgp [expr {$row_y(3) + 1900}] vgn [expr {$row_y(3) + 650}] \
        outp [expr {$row_y(3) - 600}] outn [expr {$row_y(3) - 1850}]]
    set cluster_top [expr {$row_y(3) - 2500}]

    # SWITCH CLUSTERS
    # Each cluster is a series switch, a tie switch and an inverter in one row;
    # the clamp gates reuse the layout with a PMOS in the tie position, and the
    # second gate takes its inverted control from the first. Clusters stack down
    # from the port band.
    set clusters {
        {top2p nfet_03v3_nvt 20 nfet_03v3_nvt 1 1 vgp top2p outp trim2 local}
        {top1p nfet_03v3_nvt 10 nfet_03v3_nvt 1 1 vgp top1p outp trim1 local}
        {top0p nfet_03v3_nvt 5 nfet_03v3_nvt 1 1 vgp top0p outp trim0 local}
        {top0n nfet_03v3_nvt 5 nfet_03v3_nvt 1 1 vgn top0n outn trim0 local}
        {top1n nfet_03v3_nvt 10 nfet_03v3_nvt 1 1 vgn top1n outn trim1 local}
        {top2n nfet_03v3_nvt 20 nfet_03v3_nvt 1 1 vgn top2n outn trim2 local}
        {gate1 nfet_03v3_nvt 18 pfet_01v8 20 2 vgp outp vgp clamp clampb}
        {gate2 nfet_03v3_nvt 18 pfet_01v8 20 0 vgn outn vgn clamp clampb}
    }
    array set half_width {nfet_03v3_nvt 223 pfet_01v8 158 nfet_01v8 158}
    array set half_extra {nfet_03v3_nvt 193 pfet_01v8 166 nfet_01v8 157}
    array set strip_inner {nfet_03v3_nvt 66 pfet_01v8 21 nfet_01v8 21}

    set gate_reach [dict create]
    set vdd_top 0
    set vss_top 0
    set next_top $cluster_top
    foreach cluster $clusters {
        lassign $cluster name s_type s_width t_type t_width inverter_width vg_net mid_net out_net gate_net gate_b_net
        set series_half [expr {$s_width * 100}]
        set tie_half [expr {$t_width * 100}]
        set half_max [expr {max($series_half, $tie_half)}]
        set ring_drop [expr {max($series_half, 1900) + 500 + ($t_type eq "pfet_01v8" ? 600 : 0)}]   ;# below the PMOS ring line too
        set yc [expr {$next_top - $half_max - 900}]

        # A cluster slides down if a line to a bottom-plate bus would cross a strap.
        set lines [list 0 $vg_net -1700 $mid_net -1200 $out_net]
        while 1 {
            set clear 1
            foreach {offset net} $lines {
                if {![dict exists $bus_x $net]} continue
                set y [expr {$yc + $offset}]
                set bus_left [dict get $bus_x $net]
                foreach strap $strap_list {
                    lassign $strap y1 y2 x2
                    if {$x2 > $bus_left && $y1 < $y + 275 && $y2 > $y - 275} { set clear 0 }
                }
            }
            if {$clear} break
            set yc [expr {$yc - 100}]
        }
        set next_top [expr {$yc - $ring_drop - 150 - 300}]

        # devices
        # Native rings take contacts on the side that no terminal line crosses:
        # the bottom for the series switch, the top for the tie.
        apply $area [expr {$series_x - $half_width($s_type)}] [expr {$yc - $series_half - $half_extra($s_type)}] [expr {$series_x - $half_width($s_type)}] [expr {$yc - $series_half - $half_extra($s_type)}]
        magic::gencell sky130::sky130_fd_pr__$s_type ${name}_series w $s_width l 0.6 nf 1 viagb 100
        set t_length [expr {$t_type eq "pfet_01v8" ? 0.15 : 0.6}]
        apply $area [expr {$tie_x - $half_width($t_type)}] [expr {$yc - $tie_half - $half_extra($t_type)}] [expr {$tie_x - $half_width($t_type)}] [expr {$yc - $tie_half - $half_extra($t_type)}]
        if {$t_type eq "pfet_01v8"} {
            magic::gencell sky130::sky130_fd_pr__$t_type ${name}_pmos w $t_width l $t_length nf 1 viagb 100
        } else {
            magic::gencell sky130::sky130_fd_pr__$t_type ${name}_tie w $t_width l $t_length nf 1 viagb 0 viagt 100
        }
        if {$inverter_width > 0} {
            set inverter_half [expr {$inverter_width * 100}]
            apply $area [expr {$inverter_n_x - 158}] [expr {$yc - 257}] [expr {$inverter_n_x - 158}] [expr {$yc - 257}]
            magic::gencell sky130::sky130_fd_pr__nfet_01v8 ${name}_inverter_n w 1 l 0.15 nf 1 viagb 0 viagr 100
            apply $area [expr {$inverter_p_x - 158}] [expr {$yc - $inverter_half - 166}] [expr {$inverter_p_x - 158}] [expr {$yc - $inverter_half - 166}]
            magic::gencell sky130::sky130_fd_pr__pfet_01v8 ${name}_inverter_p w $inverter_width l 0.15 nf 1 viagb 0 viagr 100
        }

        # series device outer terminal
        apply $rect m1 [expr {$series_x - 700}] [expr {$yc - 200}] [expr {$series_x - $strip_inner($s_type)}] [expr {$yc + 200}]
        set line_ends [list $vg_net 0 [expr {$series_x - 350}] [list [expr {$series_x - 650}] [expr {$series_x - 400}]]]

        # shared node between the two devices
        apply $rect m1 [expr {$series_x + $strip_inner($s_type)}] [expr {$yc - 100}] [expr {$tie_x - $strip_inner($t_type)}] [expr {$yc + 100}]
        apply $rect m1 [expr {$series_x + 400}] [expr {$yc - 1800}] [expr {$tie_x - 400}] [expr {$yc + 100}]
        lappend line_ends $mid_net -1700 [expr {$tie_x - 400}] [list [expr {$series_x + 450}] [expr {$tie_x - 450}]]

        # tie or PMOS outer terminal
        apply $rect m1 [expr {$tie_x + $strip_inner($t_type)}] [expr {$yc - 100}] [expr {$tie_x + 500}] [expr {$yc + 100}]
        apply $rect m1 [expr {$tie_x + 200}] [expr {$yc - 1400}] [expr {$tie_x + 500}] [expr {$yc + 100}]
        lappend line_ends $out_net -1200 [expr {$tie_x + 500}] [list [expr {$tie_x + 220}] [expr {$tie_x + 480}]]

        foreach {net offset x_end via_span} $line_ends {
            set y [expr {$yc + $offset}]
            apply $rect via1 [lindex $via_span 0] [expr {$y - 125}] [lindex $via_span 1] [expr {$y + 125}]
            if {[dict exists $bus_x $net]} {
                set bus_left [dict get $bus_x $net]
                apply $rect m2 $bus_left [expr {$y - 125}] $x_end [expr {$y + 125}]
                apply $rect via2 [expr {$bus_left + 50}] [expr {$y - 100}] [expr {$bus_left + 250}] [expr {$y + 100}]
                dict lappend bus_reach $net $y
            } else {
                set vertical_left [dict get $vertical_x $net]
                apply $rect m2 $vertical_left [expr {$y - 125}] $x_end [expr {$y + 125}]
                apply $rect via2 [expr {$vertical_left + 40}] [expr {$y - 100}] [expr {$vertical_left + $vertical_width - 40}] [expr {$y + 100}]
                dict lappend connections $net [expr {$y - 125}] [expr {$y + 125}]
            }
        }

        # series ring to VSS, below the cluster
        set y_ring [expr {$yc - $ring_drop}]
        apply $rect m1 [expr {$series_x - 150}] [expr {$y_ring - 150}] [expr {$series_x + 150}] [expr {$yc - $series_half - 170}]
        apply $rect via1 [expr {$series_x - 130}] [expr {$y_ring - 130}] [expr {$series_x + 130}] [expr {$y_ring + 130}]
        apply $rect m2 [expr {$series_x - 150}] [expr {$y_ring - 150}] [expr {$vss_x + $supply_width}] [expr {$y_ring + 150}]
        apply $rect via2 [expr {$vss_x + 150}] [expr {$y_ring - 100}] [expr {$vss_x + 450}] [expr {$y_ring + 100}]

        # gate line of the series device and the inverter input
        set y_gate [expr {$yc + $half_max + 700}]
        set gate_left [dict get $gate_x $gate_net]
        apply $rect m1 [expr {$series_x - 56}] [expr {$yc + $series_half + 32}] [expr {$series_x + 56}] [expr {$y_gate + 200}]
        apply $rect m1 [expr {$series_x - 56}] $y_gate [expr {$gate_left - 40}] [expr {$y_gate + 200}]
        if {$inverter_width > 0} {
            apply $rect m1 [expr {$inverter_n_x - 29}] [expr {$yc + 132}] [expr {$inverter_n_x + 29}] [expr {$y_gate + 200}]
            apply $rect m1 [expr {$inverter_p_x - 29}] [expr {$yc + $inverter_half + 41}] [expr {$inverter_p_x + 29}] [expr {$y_gate + 200}]
        }
        apply $rect m2 [expr {$gate_left - 400}] $y_gate [expr {$gate_left + 400}] [expr {$y_gate + 200}]
        apply $rect via1 [expr {$gate_left - 350}] [expr {$y_gate + 20}] [expr {$gate_left - 90}] [expr {$y_gate + 180}]
        apply $rect via2 [expr {$gate_left + 60}] [expr {$y_gate + 20}] [expr {$gate_left + 340}] [expr {$y_gate + 180}]
        dict lappend gate_reach $gate_net $y_gate

        # gate of the tie switch or PMOS
        if {$t_type eq "pfet_01v8"} {
            set y1 [expr {$yc + $tie_half + 150}]
            apply $rect m1 [expr {$tie_x - 150}] [expr {$yc + $tie_half + 41}] [expr {$tie_x + 150}] [expr {$yc + $tie_half + 450}]
            apply $rect via1 [expr {$tie_x - 130}] [expr {$y1 + 20}] [expr {$tie_x + 130}] [expr {$y1 + 280}]
            set bus_left [dict get $gate_x $gate_b_net]
            apply $rect m2 [expr {$tie_x - 150}] $y1 [expr {$bus_left + 400}] [expr {$y1 + 300}]
            apply $rect via2 [expr {$bus_left + 60}] [expr {$y1 + 50}] [expr {$bus_left + 340}] [expr {$y1 + 250}]
            dict lappend gate_reach $gate_b_net [expr {$y1 + 300}]

            # PMOS well ring to VDD
            set y1 [expr {$yc - $tie_half - 600}]
            apply $rect m1 [expr {$tie_x - 153}] $y1 [expr {$tie_x + 153}] [expr {$yc - $tie_half - 143}]
            apply $rect via1 [expr {$tie_x - 130}] [expr {$y1 + 20}] [expr {$tie_x + 130}] [expr {$y1 + 280}]
            apply $rect m2 [expr {$tie_x - 153}] $y1 [expr {$vdd_x + $supply_width}] [expr {$y1 + 300}]
            apply $rect via2 [expr {$vdd_x + 340}] [expr {$y1 + 50}] [expr {$vdd_x + 560}] [expr {$y1 + 250}]
            set vdd_top [expr {max($vdd_top, $y1 + 300)}]
        } else {
            apply $rect m1 [expr {$tie_x - 56}] [expr {$yc - 300}] [expr {$tie_x + 56}] [expr {$yc - 132}]
            apply $rect m1 [expr {$tie_x - 150}] [expr {$yc - 600}] [expr {$tie_x + 150}] [expr {$yc - 250}]
            apply $rect via1 [expr {$tie_x - 130}] [expr {$yc - 580}] [expr {$tie_x + 130}] [expr {$yc - 320}]
            apply $rect m2 [expr {$tie_x - 150}] [expr {$yc - 600}] [expr {$inverter_p_x - 200}] [expr {$yc - 300}]

            # tie ring to VSS, above the tie
            apply $rect m1 [expr {$tie_x - 150}] [expr {$yc + $tie_half + 170}] [expr {$tie_x + 150}] [expr {$yc + 700}]
            apply $rect via1 [expr {$tie_x - 130}] [expr {$yc + 420}] [expr {$tie_x + 130}] [expr {$yc + 680}]
            apply $rect m2 [expr {$tie_x - 150}] [expr {$yc + 400}] [expr {$vss_x + $supply_width}] [expr {$yc + 700}]
            apply $rect via2 [expr {$vss_x + 150}] [expr {$yc + 450}] [expr {$vss_x + 450}] [expr {$yc + 650}]
            set vss_top [expr {max($vss_top, $yc + 700)}]
        }
        set vss_top [expr {max($vss_top, $y_ring + 150)}]

        # Unused gate pads of the thin devices are below the minimum metal1 area alone.
        if {$t_type eq "pfet_01v8"} {
            apply $rect m1 [expr {$tie_x - 120}] [expr {$yc - $tie_half - 87}] [expr {$tie_x + 120}] [expr {$yc - $tie_half - 41}]
        }
        if {$inverter_width > 0} {
            apply $rect m1 [expr {$inverter_n_x - 29}] [expr {$yc - 350}] [expr {$inverter_n_x + 29}] [expr {$yc - 132}]
            apply $rect m1 [expr {$inverter_p_x - 29}] [expr {$yc - $inverter_half - 350}] [expr {$inverter_p_x + 29}] [expr {$yc - $inverter_half - 41}]
        }

        # inverter
        if {$inverter_width > 0} {
            foreach x [list $inverter_n_x $inverter_p_x] {
                apply $rect m1 [expr {$x - 500}] [expr {$yc - 100}] [expr {$x - 21}] [expr {$yc + 100}]
                apply $rect m1 [expr {$x - 500}] [expr {$yc - 650}] [expr {$x - 200}] [expr {$yc + 100}]
                apply $rect via1 [expr {$x - 480}] [expr {$yc - 580}] [expr {$x - 220}] [expr {$yc - 320}]
            }
            if {$t_type eq "pfet_01v8"} {
                set bus_left [dict get $gate_x $gate_b_net]
                apply $rect m2 [expr {$inverter_n_x - 500}] [expr {$yc - 600}] [expr {$bus_left + 400}] [expr {$yc - 300}]
                apply $rect via2 [expr {$bus_left + 60}] [expr {$yc - 550}] [expr {$bus_left + 340}] [expr {$yc - 350}]
                dict lappend gate_reach $gate_b_net [expr {$yc - 600}]
            }

            # inverter sources and rings
            apply $rect m1 [expr {$inverter_n_x + 21}] [expr {$yc - 100}] [expr {$inverter_n_x + 700}] [expr {$yc + 100}]
            apply $rect m1 [expr {$inverter_n_x + 400}] [expr {$yc - 1150}] [expr {$inverter_n_x + 700}] [expr {$yc + 100}]
            apply $rect via1 [expr {$inverter_n_x + 420}] [expr {$yc - 1130}] [expr {$inverter_n_x + 680}] [expr {$yc - 870}]
            apply $rect m2 [expr {$inverter_n_x + 400}] [expr {$yc - 1150}] [expr {$vss_x + $supply_width}] [expr {$yc - 850}]
            apply $rect via2 [expr {$vss_x + 150}] [expr {$yc - 1100}] [expr {$vss_x + 450}] [expr {$yc - 900}]

            apply $rect m1 [expr {$inverter_p_x + 21}] [expr {$yc - 100}] [expr {$vdd_x + $supply_width}] [expr {$yc + 100}]
            apply $rect m1 $vdd_x [expr {$yc - 200}] [expr {$vdd_x + $supply_width}] [expr {$yc + 200}]
            apply $rect via1 [expr {$vdd_x + 40}] [expr {$yc - 150}] [expr {$vdd_x + 260}] [expr {$yc + 150}]
            apply $rect m2 $vdd_x [expr {$yc - 200}] [expr {$vdd_x + $supply_width}] [expr {$yc + 200}]
            apply $rect via2 [expr {$vdd_x + 340}] [expr {$yc - 150}] [expr {$vdd_x + 560}] [expr {$yc + 150}]
            set vdd_top [expr {max($vdd_top, $yc + 200)}]
        }
    }

    # CONTROL AND SUPPLY VERTICALS
    dict for {net x} $gate_x {
        set reach [dict get $gate_reach $net]
        set y2 [expr {[tcl::mathfunc::max {*}$reach] + 200}]
        set y1 [expr {$net eq "clampb" ? [tcl::mathfunc::min {*}$reach] - 500 : $bottom_edge}]
        apply $rect m3 $x $y1 [expr {$x + 400}] $y2
    }
    apply $rect m3 $vss_x [lindex $vss_rail 0] [expr {$vss_x + $supply_width}] [expr {$vss_top + 200}]
    apply $rect via3 [expr {$vss_x + 100}] [expr {[lindex $vss_rail 0] + 80}] [expr {$vss_x + 500}] [expr {[lindex $vss_rail 1] - 80}]
    apply $rect m3 $vdd_x [lindex $vdd_rail 0] [expr {$vdd_x + $supply_width}] [expr {$vdd_top + 200}]
    apply $rect via3 [expr {$vdd_x + 100}] [expr {[lindex $vdd_rail 0] + 80}] [expr {$vdd_x + 500}] [expr {[lindex $vdd_rail 1] - 80}]
    apply $rect m4 $left_edge [lindex $vss_rail 0] $right_edge [lindex $vss_rail 1]
    apply $rect m4 $left_edge [lindex $vdd_rail 0] $right_edge [lindex $vdd_rail 1]

    # PORT LINES
    foreach net {vgp vgn} {
        set vertical_left [dict get $vertical_x $net]
        set y [dict get $port_y $net]
        apply $rect m4 $vertical_left [expr {$y - 200}] $right_edge [expr {$y + 200}]
        apply $rect m4 [expr {$right_edge - 1000}] [expr {$y - 500}] $right_edge [expr {$y + 500}]
        apply $rect via3 [expr {$vertical_left + 40}] [expr {$y - 160}] [expr {$vertical_left + $vertical_width - 40}] [expr {$y + 160}]
        dict lappend connections $net [expr {$y - 200}] [expr {$y + 200}]
    }

    # The output lines are narrow up to the port pads, since all their area loads the op amp.
    foreach net {outp outn} {
        set y [dict get $port_y $net]
        set bus_left [dict get $bus_x $net]
        apply $rect m4 $bus_left [expr {$y - 100}] $right_edge [expr {$y + 100}]
        apply $rect m4 [expr {$right_edge - 1000}] [expr {$y - 500}] $right_edge [expr {$y + 500}]
        apply $rect via3 [expr {$bus_left + 50}] [expr {$y - 80}] [expr {$bus_left + 250}] [expr {$y + 80}]
        dict lappend bus_reach $net $y
    }

    # bottom-plate buses, only as long as their connections need
    foreach net {outp outn} {
        set reach [dict get $bus_reach $net]
        set bus_left [dict get $bus_x $net]
        apply $rect m3 $bus_left [expr {[tcl::mathfunc::min {*}$reach] - 300}] [expr {$bus_left + $bus_width}] [expr {[tcl::mathfunc::max {*}$reach] + 300}]
    }

    # TOP-PLATE VERTICALS
    dict for {net x} $vertical_x {
        set reach [dict get $connections $net]
        apply $rect m3 $x [tcl::mathfunc::min {*}$reach] [expr {$x + $vertical_width}] [tcl::mathfunc::max {*}$reach]
    }

    # VSS shields between the verticals, tied down to the VSS rail
    foreach x $shield_x {
        apply $rect m3 $x [lindex $vss_rail 0] [expr {$x + $shield_height}] $array_top
        apply $rect via3 [expr {$x + 20}] [expr {[lindex $vss_rail 0] + 80}] [expr {$x + 100}] [expr {[lindex $vss_rail 1] - 80}]
    }

    # VSS LID
    # met5 over every channel and the verticals, so that fill and routing above
    # the macro cannot land on the virtual-ground tracks unevenly.
    set lid_left [expr {-6 * $pitch_x - $half_x}]
    for {set j -3} {$j <= 4} {incr j} {
        apply $rect m5 $lid_left [expr {$row_y([expr {$j - 1}]) + $half_y}] $zone_right [expr {$row_y($j) - $half_y}]
    }
    apply $rect m5 $zone_left [lindex $vss_rail 0] $zone_right $array_top
    for {set x [expr {$zone_left + 200}]} {$x + 440 < $zone_right} {incr x 600} {
        apply $rect via4 $x [expr {[lindex $vss_rail 0] + 80}] [expr {$x + 240}] [expr {[lindex $vss_rail 1] - 80}]
    }

    # PORTS
    set ports [dict create]
    set pad_x [expr {$right_edge - 1000}]
    set port_list [list]
    foreach {name net} [list $vg_p vgp $vg_n vgn $out_p outp $out_n outn] {
        set y [dict get $port_y $net]
        lappend port_list $name m4 $pad_x [expr {$y - 500}] $right_edge [expr {$y + 500}]
    }
    foreach net {TRIM0 TRIM1 TRIM2 CLAMP} {
        set x [dict get $gate_x [string tolower $net]]
        lappend port_list $net m3 $x $bottom_edge [expr {$x + 400}] [expr {$bottom_edge + 400}]
    }
    lappend port_list VSS m4 $left_edge [lindex $vss_rail 0] $right_edge [lindex $vss_rail 1]
    lappend port_list VDD m4 $left_edge [lindex $vdd_rail 0] $right_edge [lindex $vdd_rail 1]
    foreach {name layer x1 y1 x2 y2} $port_list {
        set um [list [expr {($x1 + $shift_x) / 200.0}] [expr {($y1 + $shift_y) / 200.0}] \
            [expr {($x2 + $shift_x) / 200.0}] [expr {($y2 + $shift_y) / 200.0}]]
        paint_pin $name $layer {*}$um
        dict set ports $name [list $layer {*}$um]
    }

    box values 0 0 0 0
    return [dict create width [expr {($right_edge - $left_edge) / 200.0}] \
        height [expr {($array_top - $bottom_edge) / 200.0}] ports $ports]
}
