source [file join [file dirname [info script]] paint.tcl]

# BLOCKS

proc draw_s1_array {} {
    snap internal
    load s1_array -silent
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
    set up_letters {P PN abcxyz P PN abcxyz N}
    array set top_net {P inp N inn a top0p b top1p c top2p x top0n y top1n z top2n}
    array set bottom_net {P v1n a v1n b v1n c v1n N v1p x v1p y v1p z v1p}

    # ARRAY GRID
    # Coordinates are in internal units of 5 nm, about the centre unit.
    set pitch_x 6200
    set channel 6300
    set pitch_y [expr {5090 + $channel}]
    set half_x 2691
    set half_y 2545

    # Right side columns: bottom-plate buses on met3, then the virtual-ground
    # buses on met5, the switches, their control lines and the trim-group buses.
    set array_right [expr {6 * $pitch_x + $half_x}]
    set bus_x [dict create v1n [expr {$array_right + 1000}] v1p [expr {$array_right + 2600}]]
    set bus_width 300
    set series_x [expr {$array_right + 12600}]
    set vertical_x [dict create]
    set shield_x {}
    foreach group {{inp inn} {top2p top1p top0p top0n top1n top2n}} first [list [expr {$array_right + 5800}] [expr {$series_x + 13400}]] {
        set x $first
        foreach net $group {
            lappend shield_x [expr {$x - 1600}]
            dict set vertical_x $net $x
            set x [expr {$x + 3200}]
        }
        lappend shield_x [expr {$x - 1600}]
    }
    set left_bus [expr {6 * $pitch_x + 3091 + 600}]
    set shield_end [expr {$array_right + 4400}]
    set tie_x [expr {$series_x + 1200}]
    set inverter_n_x [expr {$series_x + 2400}]
    set inverter_p_x [expr {$series_x + 3800}]
    set gate_x [dict create trim0 [expr {$series_x + 5000}] trim1 [expr {$series_x + 5800}] trim2 [expr {$series_x + 6600}] \
        clamp [expr {$series_x + 7400}] clampb [expr {$series_x + 8200}]]
    set vss_x [expr {$series_x + 9000}]
    set vdd_x [expr {$series_x + 10600}]
    set right_edge [expr {[lindex $shield_x end] + 2000}]
    set left_edge [expr {-$left_bus - 1400}]
    set bottom_edge [expr {-4 * $pitch_y - $half_y - 7000}]
    set vdd_rail [list [expr {$bottom_edge + 1000}] [expr {$bottom_edge + 3000}]]
    set vss_rail [list [expr {$bottom_edge + 3500}] [expr {$bottom_edge + 5500}]]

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
    set grid [dict create]
    set plate_net [dict create]
    for {set j -4} {$j <= 4} {incr j} {
        for {set i -6} {$i <= 6} {incr i} {
            set letter D
            if {abs($i) <= 5 && abs($j) <= 3} {
                set letter [string index [lindex $map [expr {3 - $j}]] [expr {$i + 5}]]
            }
            dict set grid $i,$j $letter
            set unit_x [expr {$i * $pitch_x}]
            set unit_y [expr {$j * $pitch_y}]
            apply $area [expr {$unit_x - $half_x}] [expr {$unit_y - $half_y}] [expr {$unit_x - $half_x}] [expr {$unit_y - $half_y}]
            # Active units take a contact strip of a fifth of the plate. Magic counts the met4 over a unit's
            # met3 as a capacitance between the plates, 55 fF a unit with the full contact and 14 fF with the strip.
            set coverage [expr {$letter eq "D" ? 100 : 20}]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_[expr {$i + 6}]_[expr {$j + 4}] w 25.05 l 25.05 ccov $coverage

            # Bottom plate is widened on the left to take the taps and via stacks.
            apply $rect m3 [expr {$unit_x - 3091}] [expr {$unit_y - $half_y}] [expr {$unit_x - $half_x}] [expr {$unit_y + $half_y}]
            if {$letter eq "D"} {
                dict set plate_net $i,$j vss
                apply $rect m4 [expr {$unit_x + 2320}] [expr {$unit_y - 1000}] [expr {$unit_x + 2591}] [expr {$unit_y + 1000}]
            } else {
                dict set plate_net $i,$j $bottom_net($letter)
            }
        }
    }

    # BOTTOM-PLATE BRIDGES
    # Neighbouring plates of one net are joined on met3 across the gap, so a run needs one tap.
    for {set j -4} {$j <= 4} {incr j} {
        set unit_y [expr {$j * $pitch_y}]
        for {set i -6} {$i < 6} {incr i} {
            if {[dict get $plate_net $i,$j] ne [dict get $plate_net [expr {$i + 1}],$j]} continue
            apply $rect m3 [expr {$i * $pitch_x + $half_x}] [expr {$unit_y - $half_y}] [expr {($i + 1) * $pitch_x - 3091}] [expr {$unit_y + $half_y}]
        }
    }

    # DUMMY TIES
    apply $rect m3 [expr {-$left_bus - 1000}] [lindex $vss_rail 0] [expr {-$left_bus}] [expr {4 * $pitch_y + $half_y}]
    apply $rect via3 [expr {-$left_bus - 900}] [expr {[lindex $vss_rail 0] + 200}] [expr {-$left_bus - 100}] [expr {[lindex $vss_rail 1] - 200}]
    for {set j -4} {$j <= 4} {incr j} {
        set unit_y [expr {$j * $pitch_y}]
        apply $rect m3 [expr {-$left_bus}] [expr {$unit_y - 500}] [expr {-6 * $pitch_x - 3091}] [expr {$unit_y + 500}]
        apply $via_stack [expr {6 * $pitch_x - 3000}] $unit_y
    }

    # The right column reaches the dummy rows on met1, which passes under the tracks
    # with less coupling than met3 would.
    apply $rect m1 [expr {6 * $pitch_x - 3030}] [expr {-4 * $pitch_y - 130}] [expr {6 * $pitch_x - 2970}] [expr {4 * $pitch_y - 30}]

    # centre dummies of the outer active rows
    foreach lower {3 -4} {
        apply $rect m3 -2941 [expr {$lower * $pitch_y + $half_y}] -2841 [expr {($lower + 1) * $pitch_y - $half_y}]
    }

    # centre dummies of the middle row, under one plate to the left group
    apply $via_stack [expr {-3 * $pitch_x - 3000}] 0
    apply $via_stack [expr {-$pitch_x - 3000}] 0
    apply $rect m1 [expr {-3 * $pitch_x - 3000}] -130 [expr {-$pitch_x - 3000}] -30

    # TOP-PLATE CHANNELS
    # Each unit drops a met4 stub to a track in the channel above or below it.
    # Reading a row from the right, every run of one net takes the next track
    # away from the row, so no stub crosses a track. A VSS shield separates
    # every pair of neighbouring tracks, because a virtual-ground strap beside
    # an off group's strap would add to C1.
    set track_list {}
    set track_spans {}
    set connections [dict create]
    for {set j 4} {$j > -4} {incr j -1} {
        set channel_top [expr {($j - 1) * $pitch_y + $half_y + $channel}]
        set channel_bottom [expr {($j - 1) * $pitch_y + $half_y}]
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
        if {[llength $items] == 0} continue

        set cursor [expr {$channel_top - 250}]
        foreach item $items {
            if {[lindex $item 0] eq "shield"} {
                set columns [lindex $item 1]
                if {[llength $columns]} {
                    set x_start [expr {[tcl::mathfunc::min {*}$columns] * $pitch_x - 346}]
                } else {
                    set x_start [expr {-6 * $pitch_x}]
                }
                # The shield reaches the left VSS bus through a met3 strip beneath it.
                apply $rect m4 $x_start [expr {$cursor - 160}] $shield_end $cursor
                apply $rect m3 [expr {-$left_bus - 100}] [expr {$cursor - 160}] [expr {$x_start + 160}] $cursor
                apply $rect via3 [expr {$x_start + 40}] [expr {$cursor - 120}] [expr {$x_start + 120}] [expr {$cursor - 40}]
                set cursor [expr {$cursor - 260}]
                continue
            }

            # track, its via to the vertical and the unit stubs
            lassign $item kind block row direction
            lassign $block net columns
            set x_start [expr {[tcl::mathfunc::min {*}$columns] * $pitch_x - 346}]
            set vertical_left [dict get $vertical_x $net]
            set y_low [expr {$cursor - 400}]
            apply $rect m4 $x_start $y_low [expr {$vertical_left + 800}] $cursor
            apply $rect via4 [expr {$vertical_left + 100}] [expr {$y_low + 50}] [expr {$vertical_left + 700}] [expr {$cursor - 50}]
            dict lappend connections $net [expr {$y_low + 200}]
            lappend track_list [list [expr {$y_low - 100}] [expr {$cursor + 100}] [expr {$vertical_left + 900}]]
            lappend track_spans [list $x_start $y_low $cursor]
            foreach i $columns {
                set unit_x [expr {$i * $pitch_x}]
                set unit_y [expr {$row * $pitch_y}]
                if {$direction eq "down"} {
                    apply $rect m4 [expr {$unit_x - 346}] $y_low [expr {$unit_x + 54}] [expr {$unit_y - 2400}]
                } else {
                    apply $rect m4 [expr {$unit_x - 346}] [expr {$unit_y + 2400}] [expr {$unit_x + 54}] $cursor
                }
            }
            set cursor [expr {$cursor - 500}]
        }
    }

    # BOTTOM-PLATE STRAPS
    # The V1N and V1P straps of a row run in the lower part of the channel above it,
    # which the tracks leave free, so that no strap lies under a plate of the other net.
    # Rows 1 and -2 face only full channels: each run drops through the tracks below
    # it to the straps of the next row, where the drop crosses the fewest tracks.
    set strap_rows [dict create 3 {3} 2 {2} 0 {0 1} -1 {-1} -3 {-3 -2}]
    set strap_list {}
    set bus_reach [dict create v1n {} v1p {}]
    dict for {row sources} $strap_rows {
        set base [expr {$row * $pitch_y + $half_y}]
        set strap_y [dict create v1n [expr {$base + 800}] v1p [expr {$base + 2800}]]
        set strap_start [dict create v1n {} v1p {}]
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
                    set x [expr {[lindex $columns end] * $pitch_x - 2800}]
                    apply $rect m3 [expr {$x - 50}] $base [expr {$x + 50}] [expr {$y + 50}]
                    apply $rect via2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
                    dict lappend strap_start $net $x
                    continue
                }

                # drop from the plate edge through the tracks
                set edge [expr {$source * $pitch_y - $half_y}]
                set best {}
                foreach i $columns {
                    set x [expr {$i * $pitch_x - 3000}]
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
                if {$net eq "v1p"} {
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

        foreach net {v1n v1p} {
            set y [dict get $strap_y $net]
            set bus_right [expr {[dict get $bus_x $net] + $bus_width}]
            apply $rect m2 [expr {[tcl::mathfunc::min {*}[dict get $strap_start $net]] - 100}] [expr {$y - 50}] $bus_right [expr {$y + 50}]
            apply $rect via2 [expr {$bus_right - 250}] [expr {$y - 30}] [expr {$bus_right - 50}] [expr {$y + 30}]
            lappend strap_list [list [expr {$y - 50}] [expr {$y + 50}] $bus_right]
            dict lappend bus_reach $net $y
        }
    }

    # SWITCH CLUSTERS
    # Each cluster is a series switch, a tie switch and an inverter in one row;
    # the clamp gates reuse the layout with a PMOS in the tie position, and the
    # second gate takes its inverted control from the first.
    # The second column is the height of the cluster row. Gate1 stays this low,
    # because higher up its gate lines run under the top2n tracks and couple CLAMP into them.
    set clusters {
        {top2p 13680 nfet_03v3_nvt 20 nfet_03v3_nvt 1 1 inp top2p v1n trim2 local}
        {top1p 6180 nfet_03v3_nvt 10 nfet_03v3_nvt 1 1 inp top1p v1n trim1 local}
        {top0p 2230 nfet_03v3_nvt 5 nfet_03v3_nvt 1 1 inp top0p v1n trim0 local}
        {top0n -1720 nfet_03v3_nvt 5 nfet_03v3_nvt 1 1 inn top0n v1p trim0 local}
        {top1n -6170 nfet_03v3_nvt 10 nfet_03v3_nvt 1 1 inn top1n v1p trim1 local}
        {top2n -11620 nfet_03v3_nvt 20 nfet_03v3_nvt 1 1 inn top2n v1p trim2 local}
        {gate1 -21820 nfet_03v3_nvt 18 pfet_01v8 20 2 inp v1n inp clamp clampb}
        {gate2 -27970 nfet_03v3_nvt 18 pfet_01v8 20 0 inn v1p inn clamp clampb}
    }
    array set half_width {nfet_03v3_nvt 223 pfet_01v8 158 nfet_01v8 158}
    array set half_extra {nfet_03v3_nvt 193 pfet_01v8 166 nfet_01v8 157}
    array set strip_inner {nfet_03v3_nvt 66 pfet_01v8 21 nfet_01v8 21}

    set gate_reach [dict create]
    set vdd_top 0
    set vss_top 0
    foreach cluster $clusters {
        lassign $cluster name yc s_type s_width t_type t_width inverter_width vg_net mid_net out_net gate_net gate_b_net
        set series_half [expr {$s_width * 100}]
        set tie_half [expr {$t_width * 100}]
        set half_max [expr {max($series_half, $tie_half)}]

        # A cluster slides down from its row if its via stacks would hit a track
        # or its bottom-plate lines a strap.
        set lines [list 0 $vg_net -1700 $mid_net -1200 $out_net]
        while 1 {
            set clear 1
            foreach {offset net} $lines {
                set y [expr {$yc + $offset}]
                if {[dict exists $bus_x $net]} {
                    set bus_left [dict get $bus_x $net]
                    foreach strap $strap_list {
                        lassign $strap y1 y2 x2
                        if {$x2 > $bus_left && $y1 < $y + 275 && $y2 > $y - 275} { set clear 0 }
                    }
                } else {
                    set vertical_left [dict get $vertical_x $net]
                    foreach track $track_list {
                        lassign $track y1 y2 x2
                        if {$x2 > $vertical_left - 800 && $y1 < $y + 350 && $y2 > $y - 350} { set clear 0 }
                    }
                }
            }
            if {$clear} break
            set yc [expr {$yc - 100}]
        }

        # devices
        apply $area [expr {$series_x - $half_width($s_type)}] [expr {$yc - $series_half - $half_extra($s_type)}] [expr {$series_x - $half_width($s_type)}] [expr {$yc - $series_half - $half_extra($s_type)}]
        magic::gencell sky130::sky130_fd_pr__$s_type ${name}_series w $s_width l 0.6 nf 1 viagb 0
        set t_length [expr {$t_type eq "pfet_01v8" ? 0.15 : 0.6}]
        apply $area [expr {$tie_x - $half_width($t_type)}] [expr {$yc - $tie_half - $half_extra($t_type)}] [expr {$tie_x - $half_width($t_type)}] [expr {$yc - $tie_half - $half_extra($t_type)}]
        if {$t_type eq "pfet_01v8"} {
            magic::gencell sky130::sky130_fd_pr__$t_type ${name}_pmos w $t_width l $t_length nf 1 viagb 100
        } else {
            magic::gencell sky130::sky130_fd_pr__$t_type ${name}_tie w $t_width l $t_length nf 1 viagb 0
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
                set x_start [expr {min([lindex $via_span 0] - 50, $vertical_left - 1400)}]
                apply $rect m2 $x_start [expr {$y - 125}] [expr {max($x_end, $vertical_left - 900)}] [expr {$y + 125}]
                apply $rect via2 [expr {$vertical_left - 1300}] [expr {$y - 100}] [expr {$vertical_left - 900}] [expr {$y + 100}]
                apply $rect m3 [expr {$vertical_left - 1400}] [expr {$y - 250}] [expr {$vertical_left - 100}] [expr {$y + 250}]
                apply $rect via3 [expr {$vertical_left - 600}] [expr {$y - 150}] [expr {$vertical_left - 200}] [expr {$y + 150}]
                apply $rect m4 [expr {$vertical_left - 700}] [expr {$y - 250}] [expr {$vertical_left + 800}] [expr {$y + 250}]
                apply $rect via4 [expr {$vertical_left + 100}] [expr {$y - 150}] [expr {$vertical_left + 700}] [expr {$y + 150}]
                dict lappend connections $net $y
            }
        }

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
            apply $rect m2 [expr {$tie_x - 153}] $y1 [expr {$vdd_x + 1000}] [expr {$y1 + 300}]
            apply $rect via2 [expr {$vdd_x + 550}] [expr {$y1 + 50}] [expr {$vdd_x + 900}] [expr {$y1 + 250}]
            set vdd_top [expr {max($vdd_top, $y1 + 300)}]
        } else {
            apply $rect m1 [expr {$tie_x - 56}] [expr {$yc - 300}] [expr {$tie_x + 56}] [expr {$yc - 132}]
            apply $rect m1 [expr {$tie_x - 150}] [expr {$yc - 600}] [expr {$tie_x + 150}] [expr {$yc - 250}]
            apply $rect via1 [expr {$tie_x - 130}] [expr {$yc - 580}] [expr {$tie_x + 130}] [expr {$yc - 320}]
            apply $rect m2 [expr {$tie_x - 150}] [expr {$yc - 600}] [expr {$inverter_p_x - 200}] [expr {$yc - 300}]
        }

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
            apply $rect m2 [expr {$inverter_n_x + 400}] [expr {$yc - 1150}] [expr {$vss_x + 1000}] [expr {$yc - 850}]
            apply $rect via2 [expr {$vss_x + 550}] [expr {$yc - 1100}] [expr {$vss_x + 900}] [expr {$yc - 900}]
            set vss_top [expr {max($vss_top, $yc - 850)}]

            apply $rect m1 [expr {$inverter_p_x + 21}] [expr {$yc - 100}] [expr {$vdd_x + 1000}] [expr {$yc + 100}]
            apply $rect m1 $vdd_x [expr {$yc - 200}] [expr {$vdd_x + 1000}] [expr {$yc + 200}]
            apply $rect via1 [expr {$vdd_x + 100}] [expr {$yc - 150}] [expr {$vdd_x + 400}] [expr {$yc + 150}]
            apply $rect m2 $vdd_x [expr {$yc - 200}] [expr {$vdd_x + 1000}] [expr {$yc + 200}]
            apply $rect via2 [expr {$vdd_x + 550}] [expr {$yc - 150}] [expr {$vdd_x + 900}] [expr {$yc + 150}]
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
    apply $rect m3 $vss_x [lindex $vss_rail 0] [expr {$vss_x + 1000}] [expr {$vss_top + 200}]
    apply $rect via3 [expr {$vss_x + 100}] [expr {[lindex $vss_rail 0] + 200}] [expr {$vss_x + 900}] [expr {[lindex $vss_rail 1] - 200}]
    apply $rect m3 $vdd_x [lindex $vdd_rail 0] [expr {$vdd_x + 1000}] [expr {$vdd_top + 200}]
    apply $rect via3 [expr {$vdd_x + 100}] [expr {[lindex $vdd_rail 0] + 200}] [expr {$vdd_x + 900}] [expr {[lindex $vdd_rail 1] - 200}]
    apply $rect m4 $left_edge [lindex $vss_rail 0] $right_edge [lindex $vss_rail 1]
    apply $rect m4 $left_edge [lindex $vdd_rail 0] $right_edge [lindex $vdd_rail 1]

    # PORT LINES
    set port_y [dict create inp [expr {3 * $pitch_y + 600}] inn [expr {3 * $pitch_y - 1600}] \
        v1n [expr {2 * $pitch_y + 600}] v1p [expr {2 * $pitch_y - 1600}]]
    foreach net {inp inn} {
        set vertical_left [dict get $vertical_x $net]
        set y [dict get $port_y $net]
        apply $rect m4 $vertical_left $y $right_edge [expr {$y + 1000}]
        apply $rect via4 [expr {$vertical_left + 100}] [expr {$y + 200}] [expr {$vertical_left + 700}] [expr {$y + 800}]
        dict lappend connections $net [expr {$y + 500}]
    }

    # The output lines are narrow up to the port pads, since all their area loads the first op amp.
    foreach net {v1n v1p} layer {m4 m3} {
        set y [dict get $port_y $net]
        apply $rect $layer [dict get $bus_x $net] [expr {$y + 400}] $right_edge [expr {$y + 600}]
        apply $rect $layer [expr {$right_edge - 1000}] $y $right_edge [expr {$y + 1000}]
    }
    set bus_left [dict get $bus_x v1n]
    set y [dict get $port_y v1n]
    apply $rect via3 [expr {$bus_left + 50}] [expr {$y + 420}] [expr {$bus_left + 250}] [expr {$y + 580}]

    # bottom-plate buses, only as long as their connections need
    foreach net {v1n v1p} {
        set reach [concat [dict get $bus_reach $net] [dict get $port_y $net] [expr {[dict get $port_y $net] + 1000}]]
        set bus_left [dict get $bus_x $net]
        apply $rect m3 $bus_left [expr {[tcl::mathfunc::min {*}$reach] - 300}] [expr {$bus_left + $bus_width}] [expr {[tcl::mathfunc::max {*}$reach] + 300}]
    }

    # TOP-PLATE VERTICALS
    set shield_top 0
    dict for {net x} $vertical_x {
        set reach [dict get $connections $net]
        set y2 [expr {[tcl::mathfunc::max {*}$reach] + 500}]
        apply $rect m5 $x [expr {[tcl::mathfunc::min {*}$reach] - 500}] [expr {$x + 800}] $y2
        set shield_top [expr {max($shield_top, $y2)}]
    }

    # VSS shields between the verticals, tied down to the VSS rail
    foreach x $shield_x {
        apply $rect m5 $x [lindex $vss_rail 0] [expr {$x + 800}] $shield_top
        apply $rect via4 [expr {$x + 100}] [expr {[lindex $vss_rail 0] + 300}] [expr {$x + 700}] [expr {[lindex $vss_rail 1] - 300}]
    }

    # PORTS
    foreach {name layer x1 y1 x2 y2} [list \
        INP m4 [expr {$right_edge - 1000}] [dict get $port_y inp] $right_edge [expr {[dict get $port_y inp] + 1000}] \
        INN m4 [expr {$right_edge - 1000}] [dict get $port_y inn] $right_edge [expr {[dict get $port_y inn] + 1000}] \
        V1N m4 [expr {$right_edge - 1000}] [dict get $port_y v1n] $right_edge [expr {[dict get $port_y v1n] + 1000}] \
        V1P m3 [expr {$right_edge - 1000}] [dict get $port_y v1p] $right_edge [expr {[dict get $port_y v1p] + 1000}] \
        TRIM0 m3 [dict get $gate_x trim0] $bottom_edge [expr {[dict get $gate_x trim0] + 400}] [expr {$bottom_edge + 1000}] \
        TRIM1 m3 [dict get $gate_x trim1] $bottom_edge [expr {[dict get $gate_x trim1] + 400}] [expr {$bottom_edge + 1000}] \
        TRIM2 m3 [dict get $gate_x trim2] $bottom_edge [expr {[dict get $gate_x trim2] + 400}] [expr {$bottom_edge + 1000}] \
        CLAMP m3 [dict get $gate_x clamp] $bottom_edge [expr {[dict get $gate_x clamp] + 400}] [expr {$bottom_edge + 1000}] \
        VSS m4 $left_edge [lindex $vss_rail 0] $right_edge [lindex $vss_rail 1] \
        VDD m4 $left_edge [lindex $vdd_rail 0] $right_edge [lindex $vdd_rail 1]] {
        apply $area $x1 $y1 $x2 $y2
        label $name center $layer
    }

    box values 0 0 0 0
}

proc draw_s1_ota {} {
    load s1_ota -silent
    box values 0 0 0 0

    # DRAWING PRIMITIVES
    set at {{v} {format %.3fum [expr {round($v * 200.0) / 200.0}]}}
    set rect {{layer x1 y1 x2 y2} {
        upvar 1 at at
        box [apply $at $x1] [apply $at $y1] [apply $at $x2] [apply $at $y2]
        paint $layer
    }}
    set via1 {{x y} {
        upvar 1 at at rect rect
        apply $rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        apply $rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        apply $rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }}
    set via2 {{x y hw hh} {
        upvar 1 at at rect rect
        apply $rect metal2 [expr {$x - $hw - 0.08}] [expr {$y - $hh - 0.08}] [expr {$x + $hw + 0.08}] [expr {$y + $hh + 0.08}]
        apply $rect metal3 [expr {$x - $hw - 0.08}] [expr {$y - $hh - 0.08}] [expr {$x + $hw + 0.08}] [expr {$y + $hh + 0.08}]
        apply $rect via2 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    }}
    set via3 {{x y} {
        upvar 1 at at rect rect
        apply $rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        apply $rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        apply $rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }}

    # DEVICE TYPES
    # Offsets are those of the kit's generator with botc 0: diffusion bottom,
    # gate pad bottom and cell bottom relative to the device origin.
    # name: model w l pitch diff_bottom pad_bottom cell_left cell_bottom
    set types {
        p4  {sky130_fd_pr__pfet_01v8     4   0.5 0.79 -2.18  2.025 0.325 -2.49}
        l4  {sky130_fd_pr__pfet_01v8_lvt 4   0.5 0.79 -2.18  2.025 0.325 -2.49}
        p1  {sky130_fd_pr__pfet_01v8     1   1   1.29 -0.68  0.525 0.325 -0.99}
        n2  {sky130_fd_pr__nfet_01v8     2   0.5 0.79 -1.155 1.005 0.145 -1.285}
        s4  {sky130_fd_pr__nfet_01v8     4   2   2.29 -2.155 2.005 0.145 -2.285}
        n05 {sky130_fd_pr__nfet_01v8     0.5 1   1.29 -0.405 0.255 0.145 -0.535}
        t4  {sky130_fd_pr__nfet_01v8     4   1   1.29 -2.155 2.005 0.145 -2.285}
        n10 {sky130_fd_pr__nfet_01v8     10  0.5 0.79 -5.155 5.005 0.145 -5.285}
        v10 {sky130_fd_pr__nfet_03v3_nvt 10  0.6 0.89 -5.155 5.005 0.145 -5.285}
    }

    # STRIPE AND GATE PATTERNS
    set outa {VDD}
    set outb {VDD}
    for {set i 0} {$i < 30} {incr i} {
        lappend outa [lindex {OUTP OUTN} [expr {$i % 2}]] VDD
        lappend outb [lindex {OUTN OUTP} [expr {$i % 2}]] VDD
    }
    set fold {VDD}
    foreach net {FN FP FN FP FN FP PR NR NCD NT} { lappend fold $net VDD }
    set cmfb {VDD}
    for {set i 0} {$i < 16} {incr i} { lappend cmfb [lindex {FN FP} [expr {$i % 2}]] VDD }
    set pair {}
    set pairgates {}
    for {set i 0} {$i < 3} {incr i} {
        lappend pair FN TAIL FP TAIL
        lappend pairgates INP INN INN INP
    }
    lappend pair FN
    set tail {PCD VSS}
    for {set i 0} {$i < 5} {incr i} { lappend tail TAIL VSS }
    lappend tail NT
    set sink {VSS}
    foreach net {XN XP XN XP XN XP XN XP NS} { lappend sink $net VSS }
    set drive {VSS}
    set drivegates {}
    for {set i 0} {$i < 3} {incr i} {
        lappend drive OUTP VSS OUTN VSS
        lappend drivegates O1N O1N O1P O1P
    }

    # ROWS, BOTTOM TO TOP
    # name rail ring {gate buses} {source-drain buses, nearest first} {type nf gate stripes}...
    set rows [list \
        [list drive VSS p {O1N O1P} {VSS OUTP OUTN} \
            {n10 1 VSS {VSS VSS}} [list n10 12 $drivegates $drive] {n10 1 VSS {VSS VSS}}] \
        [list cascn VSS p {NCD} {VSS XN XP O1N O1P NS NR} \
            {n2 1 VSS {VSS VSS}} {n2 2 NCD {XN O1N XN}} {n2 2 NCD {XP O1P XP}} \
            {n2 2 NCD {XP O1P XP}} {n2 2 NCD {XN O1N XN}} {n2 1 VSS {VSS VSS}} \
            {n2 1 NCD {NS NR}} {n2 1 VSS {VSS VSS}}] \
        [list sink VSS p {NR} {VSS XN XP NS} \
            {s4 1 VSS {VSS VSS}} [list s4 18 NR $sink] {s4 1 VSS {VSS VSS}}] \
        [list tail VSS p {NT NCD} {VSS TAIL PCD NT NCD} \
            {t4 1 VSS {VSS VSS}} [list t4 12 NT $tail] {t4 1 VSS {VSS VSS}} \
            {n05 1 NCD {NCD VSS}} {n05 1 VSS {VSS VSS}}] \
        [list pair VSS mv {INP INN} {VSS FN FP TAIL} \
            {v10 1 VSS {VSS VSS}} [list v10 12 $pairgates $pair] {v10 1 VSS {VSS VSS}}] \
        [list cascp VDD n {PCD} {VDD FN FP O1N O1P PR IB PCD} \
            {p4 1 VDD {VDD VDD}} {p4 2 PCD {FN O1N FN}} {p4 2 PCD {FP O1P FP}} \
            {p4 2 PCD {FP O1P FP}} {p4 2 PCD {FN O1N FN}} {p4 1 VDD {VDD VDD}} \
            {p4 1 PCD {PR IB}} {p1 1 PCD {VDD PCD}} {p4 1 VDD {VDD VDD}}] \
        [list cmfb VDD n {CMC} {VDD FN FP} \
            {l4 1 VDD {VDD VDD}} [list l4 32 CMC $cmfb] {l4 1 VDD {VDD VDD}}] \
        [list fold VDD n {IB} {VDD FN FP PR NR NCD NT} \
            {p4 1 VDD {VDD VDD}} [list p4 20 IB $fold] {p4 1 VDD {VDD VDD}}] \
        [list outb VDD n {IB} {VDD OUTN OUTP} \
            {p4 1 VDD {VDD VDD}} [list p4 60 IB $outb] {p4 1 VDD {VDD VDD}}] \
        [list outa VDD n {IB} {VDD OUTP OUTN} \
            {p4 1 VDD {VDD VDD}} [list p4 60 IB $outa] {p4 1 VDD {VDD VDD}}] \
    ]

    set widths {OUTP 2.0 OUTN 2.0 VDD 1.0 VSS 1.0}
    set rail_height 3.0
    set row_left 1.5
    set ring_margin 0.5
    set segment_gap 0.4
    set bus_gap 0.5

    # Widest row sets the right end of every bus
    set bus_right 0
    foreach row $rows {
        set x [expr {$row_left + $ring_margin}]
        foreach segment [lrange $row 5 end] {
            lassign $segment type nf
            set pitch [lindex [dict get $types $type] 3]
            set x [expr {$x + $nf * $pitch + 0.29 + $segment_gap}]
        }
        set right [expr {$x - $segment_gap + $ring_margin}]
        if {$right > $bus_right} { set bus_right $right }
    }
    set bus_right [expr {$bus_right + 0.5}]
    set bus_left [expr {$row_left - 0.5}]

    # ROW PLACEMENT AND LOCAL WIRING
    # buses: net -> list of {row y width}
    set buses [dict create]
    set y [expr {$rail_height + 0.7}]
    foreach row $rows {
        set segments [lassign $row name rail ring gate_nets sd_nets]

        # Source-drain channel, farthest bus lowest
        set sd_y [dict create]
        foreach net [lreverse $sd_nets] {
            set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.5}]
            dict set sd_y $net [expr {$y + $width / 2.0}]
            dict lappend buses $net [list $name [expr {$y + $width / 2.0}] $width]
            set y [expr {$y + $width + $bus_gap}]
        }
        set ring_bottom [expr {$y + 0.1}]
        set diff_bottom [expr {$ring_bottom + $ring_margin + 0.13}]

        # Devices, all diffusions bottom aligned
        set x [expr {$row_left + $ring_margin}]
        set ring_top 0
        set index 0
        foreach segment $segments {
            lassign $segment type nf gate stripes
            lassign [dict get $types $type] model w l pitch dbot pbot xm cbot
            set origin_x [expr {$x + 0.145 + $nf * $pitch / 2.0}]
            set origin_y [expr {$diff_bottom - $dbot}]
            set pad_bottom [expr {$origin_y + $pbot}]
            set pad_top [expr {$pad_bottom + 0.23}]
            set pad_half [expr {$l / 2.0 - 0.02}]
            if {$pad_top + $ring_margin > $ring_top} { set ring_top [expr {$pad_top + $ring_margin}] }

            box [apply $at [expr {$origin_x - $nf * $pitch / 2.0 - $xm}]] [apply $at [expr {$origin_y + $cbot}]] \
                [apply $at [expr {$origin_x - $nf * $pitch / 2.0 - $xm}]] [apply $at [expr {$origin_y + $cbot}]]
            magic::gencell sky130::$model ${name}_$index w $w l $l nf $nf guard 0 botc 0
            incr index

            set dummy [expr {$gate eq $rail && [lsort -unique $stripes] eq $rail}]
            for {set i 0} {$i <= $nf} {incr i} {
                set sx [expr {$origin_x + ($i - $nf / 2.0) * $pitch}]
                set bus [dict get $sd_y [lindex $stripes $i]]
                apply $rect metal1 [expr {$sx - 0.115}] [expr {$bus - 0.19}] [expr {$sx + 0.115}] [expr {$diff_bottom + 0.3}]
                apply $via1 $sx $bus
            }
            if {$dummy} {
                set left [expr {$origin_x - $nf * $pitch / 2.0 - 0.115}]
                set right [expr {$origin_x + $nf * $pitch / 2.0 + 0.115}]
                apply $rect metal1 $left [expr {$pad_bottom - 0.4}] $right $pad_top
            } elseif {[llength $gate] == 1} {
                set first [expr {$origin_x - ($nf - 1) * $pitch / 2.0}]
                set last [expr {$origin_x + ($nf - 1) * $pitch / 2.0}]
                apply $rect metal1 [expr {$first - $pad_half}] $pad_bottom [expr {$last + $pad_half}] $pad_top
            }
            set segment_gates($index) [list $origin_x $pitch $nf $gate $pad_bottom $dummy]
            set x [expr {$x + $nf * $pitch + 0.29 + $segment_gap}]
        }
        set ring_right [expr {$x - $segment_gap + $ring_margin}]

        # Gate channel above the ring
        set y [expr {$ring_top + 0.6}]
        set gate_y [dict create]
        foreach net $gate_nets {
            set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.5}]
            dict set gate_y $net [expr {$y + $width / 2.0}]
            dict lappend buses $net [list $name [expr {$y + $width / 2.0}] $width]
            set y [expr {$y + $width + $bus_gap}]
        }

        # Gate jumpers
        foreach index [lsort -integer [array names segment_gates]] {
            lassign $segment_gates($index) origin_x pitch nf gate pad_bottom dummy
            if {$dummy} continue
            for {set j 0} {$j < $nf} {incr j} {
                set net [lindex $gate [expr {[llength $gate] == 1 ? 0 : $j}]]
                if {[llength $gate] == 1 && $j % 8 != 0 && $j != $nf - 1} continue
                set fx [expr {$origin_x + ($j - ($nf - 1) / 2.0) * $pitch}]
                set bus [dict get $gate_y $net]
                apply $rect metal1 [expr {$fx - 0.115}] $pad_bottom [expr {$fx + 0.115}] $bus
                apply $via1 $fx $bus
            }
        }
        array unset segment_gates

        # Tie ring, strapped to the rail at both sides
        box [apply $at $row_left] [apply $at $ring_bottom] [apply $at $ring_right] [apply $at $ring_top]
        switch $ring {
            n  { sky130::nwell_draw }
            p  { sky130::subconn_guard_draw }
            mv { sky130::mvsubconn_guard_draw }
        }
        set rail_y [dict get $sd_y $rail]
        foreach side [list $row_left $ring_right] {
            apply $rect mcon [expr {$side - 0.085}] [expr {$ring_bottom + 0.4}] [expr {$side + 0.085}] [expr {$ring_top - 0.4}]
            apply $rect metal1 [expr {$side - 0.145}] [expr {$rail_y - 0.19}] [expr {$side + 0.145}] [expr {$ring_top - 0.35}]
            apply $via1 $side $rail_y
        }
        set y [expr {$y + 0.2}]
    }
    set rail_bottom [expr {$y + 0.1}]
    set height [expr {$rail_bottom + $rail_height}]

    # COMPENSATION
    # Resistors hang below their buses in the PMOS cascode channel, each
    # Miller cap is reached on metal4 from the resistor and on metal3 from
    # the output.
    set outp_trunk [expr {$bus_right + 1.5}]
    set zp_x [expr {$outp_trunk + 3.5}]
    set zn_x [expr {$zp_x + 3.5}]
    set cap_left [expr {$zn_x + 2.5}]
    set width [expr {$cap_left + 33.36 + 0.5}]
    foreach entry [dict get $buses O1N] { if {[lindex $entry 0] eq "cascp"} { set o1n_y [lindex $entry 1] } }
    foreach entry [dict get $buses O1P] { if {[lindex $entry 0] eq "cascp"} { set o1p_y [lindex $entry 1] } }
    foreach entry [dict get $buses OUTP] { if {[lindex $entry 0] eq "outa"} { set outp_y [lindex $entry 1] } }
    foreach entry [dict get $buses OUTN] { if {[lindex $entry 0] eq "outa"} { set outn_y [lindex $entry 1] } }
    set zp_y [expr {$o1n_y - 4.5}]
    set zn_y [expr {$o1p_y - 4.5}]
    set zp_route [expr {$zp_y - 4.25}]
    set ccn_bottom [expr {$height - 1.0 - 31.9}]
    set ccp_top [expr {min($ccn_bottom - 1.5, $zp_route + 16.0)}]
    set ccp_bottom [expr {$ccp_top - 31.9}]
    set outp_hop [expr {$ccp_top - 3.0}]
    set zn_route [expr {$ccn_bottom + 3.0}]

    box [apply $at $cap_left] [apply $at $ccn_bottom] [apply $at $cap_left] [apply $at $ccn_bottom]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ccn w 31.5 l 31.5 wmax 31.5 lmax 31.5
    box [apply $at $cap_left] [apply $at $ccp_bottom] [apply $at $cap_left] [apply $at $ccp_bottom]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ccp w 31.5 l 31.5 wmax 31.5 lmax 31.5

    foreach {name rx ry bus_y} [list rzp $zp_x $zp_y $o1n_y rzn $zn_x $zn_y $o1p_y] {
        box [apply $at [expr {$rx - 0.345}]] [apply $at [expr {$ry - 2.83}]] [apply $at [expr {$rx - 0.345}]] [apply $at [expr {$ry - 2.83}]]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l 1.9 guard 0
        apply $rect metal1 [expr {$rx - 0.3}] [expr {$ry + 2.0}] [expr {$rx + 0.3}] [expr {$bus_y + 0.19}]
        apply $via1 $rx $bus_y
        apply $via1 $rx [expr {$ry - 1.75}]
        apply $via2 $rx [expr {$ry - 1.75}] 0.14 0.14
        apply $via3 $rx [expr {$ry - 1.75}]
    }
    apply $rect metal4 [expr {$zp_x - 0.3}] [expr {$zp_route - 0.3}] [expr {$zp_x + 0.3}] [expr {$zp_y - 1.75}]
    apply $rect metal4 [expr {$zp_x - 0.3}] [expr {$zp_route - 0.3}] [expr {$cap_left + 2.0}] [expr {$zp_route + 0.3}]
    apply $rect metal4 [expr {$zn_x - 0.3}] [expr {$zn_y - 1.75}] [expr {$zn_x + 0.3}] [expr {$zn_route + 0.3}]
    apply $rect metal4 [expr {$zn_x - 0.3}] [expr {$zn_route - 0.3}] [expr {$cap_left + 2.0}] [expr {$zn_route + 0.3}]

    apply $rect metal3 [expr {$outp_trunk - 1.0}] [expr {$outp_hop - 1.0}] [expr {$outp_trunk + 1.0}] [expr {$outp_y + 1.0}]
    apply $rect metal3 [expr {$outp_trunk - 1.0}] [expr {$outp_hop - 1.0}] [expr {$cap_left + 2.0}] [expr {$outp_hop + 1.0}]
    apply $via2 $outp_trunk $outp_y 0.84 0.84
    apply $rect metal3 [expr {$cap_left - 1.6}] [expr {$outn_y - 1.0}] [expr {$cap_left + 0.5}] [expr {$outn_y + 1.0}]
    apply $via2 [expr {$cap_left - 0.9}] $outn_y 0.6 0.84

    # BUSES
    foreach net [dict keys $buses] {
        foreach entry [dict get $buses $net] {
            lassign $entry row bus_y bus_width
            set x1 $bus_left
            set x2 $bus_right
            if {$net in {INP INN} || ($net in {OUTP OUTN} && $row eq "drive")} { set x1 0 }
            switch -- "$row $net" {
                "outa OUTP" { set x2 [expr {$outp_trunk + 1.0}] }
                "outa OUTN" { set x2 [expr {$cap_left - 0.2}] }
                "cascp O1N" { set x2 [expr {$zp_x + 0.19}] }
                "cascp O1P" { set x2 [expr {$zn_x + 0.19}] }
            }
            apply $rect metal2 $x1 [expr {$bus_y - $bus_width / 2.0}] $x2 [expr {$bus_y + $bus_width / 2.0}]
        }
    }

    # SUPPLY RAILS
    apply $rect metal2 0 0 $width $rail_height
    apply $rect metal2 0 $rail_bottom $width $height
    dict lappend buses VSS [list rail [expr {$rail_height / 2.0}] $rail_height]
    dict lappend buses VDD [list rail [expr {$rail_bottom + $rail_height / 2.0}] $rail_height]

    # TRUNKS
    set trunks {VDD 2.0 OUTP 2.0 OUTN 2.0 IB 0.6 CMC 0.6 FN 0.6 FP 0.6 PR 0.6 NR 0.6 NCD 0.6 NT 0.6
                PCD 0.6 O1N 0.6 O1P 0.6 XN 0.6 XP 0.6 NS 0.6 TAIL 0.6 VSS 2.0}
    set x [expr {$row_left + 0.5}]
    set placed {}
    foreach {net trunk_width} $trunks {
        set x [expr {$x + $trunk_width / 2.0}]
        lappend placed $net $x $trunk_width
        set x [expr {$x + $trunk_width / 2.0 + 0.6}]
    }
    lappend placed VDD [expr {$bus_right - 2.0}] 2.0 VSS [expr {$bus_right - 4.6}] 2.0
    foreach {net tx trunk_width} $placed {
        set low 1e9
        set high -1e9
        foreach entry [dict get $buses $net] {
            lassign $entry row bus_y bus_width
            set low [expr {min($low, $bus_y - $bus_width / 2.0)}]
            set high [expr {max($high, $bus_y + $bus_width / 2.0)}]
            set half_x [expr {$trunk_width / 2.0 - 0.08}]
            set half_y [expr {min($bus_width, 2.0) / 2.0 - 0.08}]
            apply $via2 $tx $bus_y $half_x $half_y
        }
        if {$net in {IB CMC}} { set high $height }
        apply $rect metal3 [expr {$tx - $trunk_width / 2.0}] $low [expr {$tx + $trunk_width / 2.0}] $high
        set trunk_x($net) $tx
    }

    # PORTS
    foreach net {INP INN} {
        foreach entry [dict get $buses $net] { set bus_y [lindex $entry 1] }
        box 0um [apply $at [expr {$bus_y - 0.25}]] 1um [apply $at [expr {$bus_y + 0.25}]]
        label $net center metal2
    }
    foreach net {OUTP OUTN} {
        foreach entry [dict get $buses $net] { if {[lindex $entry 0] eq "drive"} { set bus_y [lindex $entry 1] } }
        box 0um [apply $at [expr {$bus_y - 1.0}]] 1um [apply $at [expr {$bus_y + 1.0}]]
        label $net center metal2
    }
    foreach net {IB CMC} {
        set tx $trunk_x($net)
        box [apply $at [expr {$tx - 0.3}]] [apply $at [expr {$height - 1.0}]] [apply $at [expr {$tx + 0.3}]] [apply $at $height]
        label $net center metal3
    }
    box 0um [apply $at $rail_bottom] [apply $at $width] [apply $at $height]
    label VDD center metal2
    box 0um 0um [apply $at $width] [apply $at $rail_height]
    label VSS center metal2
}

proc draw_s1_cmfb {} {
    load s1_cmfb
    snap internal
    box 0 0 0 0

    # All coordinates are in internal units (5 nm), origin at the lower left.
    # Offsets from a device centre follow the geometry that its generator draws.
    set rect {{layer x1 y1 x2 y2} {
        box $x1 $y1 $x2 $y2
        paint $layer
    }}
    set via {{layer x y {size 60}} {
        set half [expr {$size / 2}]
        box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint $layer
    }}
    set pad {{layer x y} {
        box [expr {$x - 30}] [expr {$y - 50}] [expr {$x + 30}] [expr {$y + 50}]
        paint $layer
    }}
    set place {{name cx cy halfwidth halfheight} {
        select cell $name
        move to [expr {$cx - $halfwidth}] [expr {$cy - $halfheight}]
        select clear
    }}
    set width 9800
    set height 6600

    # SENSE RESISTORS
    # One generated row of ten segments: dummy, P N N P P N N P, dummy.
    set rx 1288
    set ry 3307
    box $rx $ry $rx $ry
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 XRS l 25.41 nx 10 guard 1
    apply $place XRS $rx $ry 1288 3123
    for {set k 0} {$k < 10} {incr k} {
        set xr($k) [expr {$rx - 1053 + 234 * $k}]
    }
    set top_high [expr {$ry + 2951}]
    set bottom_low [expr {$ry - 2951}]

    # Dummy ends to the guard ring
    foreach k {0 9} {
        apply $rect locali [expr {$xr($k) - 50}] [expr {$ry + 2900}] [expr {$xr($k) + 50}] [expr {$ry + 3087}]
        apply $rect locali [expr {$xr($k) - 50}] [expr {$ry - 3087}] [expr {$xr($k) + 50}] [expr {$ry - 2900}]
    }

    # Bottom links: sp1 and sp3 on met2, sn1 and sn3 on met1
    foreach {a b} {2 3 6 7} {
        apply $rect metal1 [expr {$xr($a) - 59}] $bottom_low [expr {$xr($b) + 59}] [expr {$bottom_low + 164}]
    }
    foreach {a b} {1 4 5 8} {
        apply $via via1 $xr($a) 700
        apply $via via1 $xr($b) 700
        apply $rect metal2 [expr {$xr($a) - 40}] 670 [expr {$xr($b) + 40}] 730
    }

    # Top links: sp2 and SENSE on met1, sn2 on met2
    foreach {a b} {4 5 7 8} {
        apply $rect metal1 [expr {$xr($a) - 59}] [expr {$top_high - 158}] [expr {$xr($b) + 59}] $top_high
    }
    apply $via via1 $xr(3) 5900
    apply $via via1 $xr(6) 5900
    apply $rect metal2 [expr {$xr(3) - 40}] 5870 [expr {$xr(6) + 40}] 5930

    # BYPASS CAPACITORS
    # The bottom plates (SENSE) touch through a met3 bridge between the two caps.
    set cx 4147
    set cn 1625
    set cp 3875
    box $cx $cn $cx $cn
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCSN w 9.85 l 9.85
    apply $place XCSN $cx $cn 1171 1025
    box $cx $cp $cx $cp
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCSP w 9.85 l 9.85
    apply $place XCSP $cx $cp 1171 1025
    apply $rect metal3 [expr {$cx - 1171}] [expr {$cn + 1000}] [expr {$cx + 1171}] [expr {$cp - 1000}]

    # OUTP and OUTN
    # Unrelated met3 keeps 1.34 um from a MIM (capm.11), so the OUTP and OUTN
    # tracks end above the caps and reach the top plates on met4.
    apply $via via1 $xr(1) 6190
    apply $pad metal2 $xr(1) 6190
    apply $via via2 $xr(1) 6190
    apply $rect metal3 0 6150 4050 6230
    apply $via via3 4000 6190 64
    apply $rect metal4 3960 [expr {$cp + 920}] 4040 6240

    apply $via via1 $xr(2) 5940
    apply $pad metal2 $xr(2) 5940
    apply $via via2 $xr(2) 5940
    apply $rect metal3 0 5900 2790 5980
    apply $via via3 2750 5940 64
    apply $rect metal4 2710 [expr {$cn - 65}] 2790 5990
    apply $rect metal4 2710 [expr {$cn - 65}] [expr {$cx - 1000}] [expr {$cn + 65}]

    # SENSE from the resistors to the cap plates
    apply $via via1 $xr(8) 6190
    apply $rect metal2 [expr {$xr(8) - 40}] 6160 4630 6220
    apply $rect metal2 4570 4980 4630 6220
    apply $pad metal2 4600 5010
    apply $rect metal3 4560 [expr {$cp + 1000}] 4640 5060
    apply $via via2 4600 5010

    # ERROR PAIR
    # Six nvt devices in one tie ring: dummy, XM1, XM2, XM2, XM1, dummy. A tie
    # between neighbours would split HVNTM into pieces closer than hvntm.2 allows,
    # so the ring goes round the whole row only.
    set vy 649
    for {set k 0} {$k < 6} {incr k} {
        set xv($k) [expr {7670 + 320 * $k}]
        box $xv($k) $vy $xv($k) $vy
        magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt XPAIR$k w 2.5 l 0.6 nf 1 botc 0 guard 0
        apply $place XPAIR$k $xv($k) $vy 118 307
    }
    set left [expr {$xv(0) - 252}]
    set right [expr {$xv(5) + 252}]
    foreach {x1 y1 x2 y2} [list \
            $left [expr {$vy - 441}] $right [expr {$vy - 383}] \
            $left [expr {$vy + 383}] $right [expr {$vy + 441}] \
            $left [expr {$vy - 441}] [expr {$left + 58}] [expr {$vy + 441}] \
            [expr {$right - 58}] [expr {$vy - 441}] $right [expr {$vy + 441}]] {
        apply $rect mvpsubdiff $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list \
            [expr {$left + 108}] [expr {$vy - 429}] [expr {$right - 108}] [expr {$vy - 395}] \
            [expr {$left + 108}] [expr {$vy + 395}] [expr {$right - 108}] [expr {$vy + 429}] \
            [expr {$left + 12}] [expr {$vy - 333}] [expr {$left + 46}] [expr {$vy + 333}] \
            [expr {$right - 46}] [expr {$vy - 333}] [expr {$right - 12}] [expr {$vy + 333}]] {
        apply $rect mvpsubdiffcont $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list \
            [expr {$left + 12}] [expr {$vy - 429}] [expr {$right - 12}] [expr {$vy - 395}] \
            [expr {$left + 12}] [expr {$vy + 395}] [expr {$right - 12}] [expr {$vy + 429}] \
            [expr {$left + 12}] [expr {$vy - 429}] [expr {$left + 46}] [expr {$vy + 429}] \
            [expr {$right - 46}] [expr {$vy - 429}] [expr {$right - 12}] [expr {$vy + 429}]] {
        apply $rect locali $x1 $y1 $x2 $y2
    }
    apply $rect locali [expr {$left + 12}] [expr {$vy - 429}] [expr {$xv(0) + 110}] [expr {$vy + 429}]
    apply $rect locali [expr {$xv(5) - 110}] [expr {$vy - 429}] [expr {$right - 12}] [expr {$vy + 429}]
    foreach k {1 2 3 4} {
        apply $rect metal1 [expr {$xv($k) - 56}] [expr {$vy + 251}] [expr {$xv($k) + 56}] [expr {$vy + 341}]
        apply $via via1 $xv($k) [expr {$vy + 296}]
        apply $pad metal2 $xv($k) [expr {$vy + 296}]
        apply $pad metal1 [expr {$xv($k) - 89}] 499
        apply $via via1 [expr {$xv($k) - 89}] 499
        apply $pad metal1 [expr {$xv($k) + 89}] 700
        apply $via via1 [expr {$xv($k) + 89}] 700
    }

    # BIAS NMOS
    set ny 763
    set xmnd 6014
    set xmt 6629
    box $xmnd $ny $xmnd $ny
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMND w 4 l 1 nf 1 botc 0
    apply $place XMND $xmnd $ny 296 579
    box $xmt $ny $xmt $ny
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMT w 4 l 1 nf 2 botc 0
    apply $place XMT $xmt $ny 425 579

    # NBD: diode drain, both gates and the XMT gates on one met1 bar
    apply $rect metal1 [expr {$xmnd + 106}] [expr {$ny + 357}] [expr {$xmnd + 152}] [expr {$ny + 447}]
    apply $rect metal1 [expr {$xmnd - 96}] [expr {$ny + 401}] [expr {$xmt + 225}] [expr {$ny + 447}]
    apply $rect metal1 [expr {$xmnd - 40}] [expr {$ny + 394}] [expr {$xmnd + 40}] [expr {$ny + 454}]
    apply $via via1 $xmnd [expr {$ny + 424}]
    apply $rect metal2 [expr {$xmnd - 40}] [expr {$ny + 394}] [expr {$xmnd + 40}] [expr {$ny + 454}]

    # Sources to the VSS rail
    foreach x [list [expr {$xmnd - 129}] [expr {$xmt - 258}] [expr {$xmt + 258}]] {
        apply $rect metal1 [expr {$x - 23}] 250 [expr {$x + 23}] [expr {$ny - 400}]
    }

    # TAIL from the XMT drain to the pair sources
    apply $pad metal1 $xmt 499
    apply $via via1 $xmt 499
    apply $rect metal2 [expr {$xmt - 40}] 469 [expr {$xv(4) - 49}] 529

    # LOADS AND TAIL BIAS PMOS
    # One row with shared well ties, flipped so that the gates face the channel:
    # XMPD, XMPM, dummy, XM3, XM4, dummy.
    set py 5866
    set names {XMPD XMPM XPD0 XM3 XM4 XPD1}
    set kinds {pfet_01v8 pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt}
    for {set k 0} {$k < 6} {incr k} {
        set xp($k) [expr {6043 + 544 * $k}]
        set name [lindex $names $k]
        box $xp($k) $py $xp($k) $py
        magic::gencell sky130::sky130_fd_pr__[lindex $kinds $k] $name w 4 l 0.5 nf 2 botc 0
        select cell $name
        upsidedown
        apply $place $name $xp($k) $py 325 584
    }
    foreach k {2 5} {
        apply $rect locali [expr {$xp($k) - 289}] [expr {$py - 548}] [expr {$xp($k) + 289}] [expr {$py + 548}]
    }

    # Gate bars, diode drains and sources to the VDD rail
    apply $rect metal1 [expr {$xp(0) - 125}] [expr {$py - 451}] [expr {$xp(1) + 125}] [expr {$py - 405}]
    foreach k {3 4} {
        apply $rect metal1 [expr {$xp($k) - 125}] [expr {$py - 451}] [expr {$xp($k) + 125}] [expr {$py - 405}]
    }
    foreach k {0 3 4} {
        apply $rect metal1 [expr {$xp($k) - 23}] [expr {$py - 420}] [expr {$xp($k) + 23}] [expr {$py - 350}]
    }
    foreach k {0 1 3 4} {
        foreach side {-158 158} {
            set x [expr {$xp($k) + $side}]
            apply $rect metal1 [expr {$x - 23}] [expr {$py + 400}] [expr {$x + 23}] 6400
        }
    }

    # Gate and drain taps for the channel
    set ptap [expr {$py - 428}]
    foreach x [list 6300 $xp(3) $xp(4)] {
        apply $rect metal1 [expr {$x - 40}] [expr {$ptap - 30}] [expr {$x + 40}] [expr {$ptap + 30}]
        apply $via via1 $x $ptap
        apply $rect metal2 [expr {$x - 40}] [expr {$ptap - 30}] [expr {$x + 40}] [expr {$ptap + 30}]
    }
    apply $pad metal1 $xp(1) 5900
    apply $via via1 $xp(1) 5900

    # CHANNEL
    # Horizontal met3 tracks between the rows, met2 drops from the devices.
    set track(CMC) 1500
    set track(DUMP) 1660
    set track(SENSE) 1820
    set track(VCM) 1980
    set track(NBD) 2140
    set track(IB) 2300
    set drops [list \
        CMC [expr {$xv(1) + 89}] 700 CMC [expr {$xv(4) + 89}] 700 CMC $xp(3) $ptap \
        DUMP [expr {$xv(2) + 89}] 700 DUMP [expr {$xv(3) + 89}] 700 DUMP $xp(4) $ptap \
        SENSE $xv(1) [expr {$vy + 296}] SENSE $xv(4) [expr {$vy + 296}] \
        VCM $xv(2) [expr {$vy + 296}] VCM $xv(3) [expr {$vy + 296}] \
        NBD $xmnd [expr {$ny + 424}] NBD $xp(1) 5900 \
        IB 6300 $ptap]
    foreach {net x y} $drops {
        set t $track($net)
        apply $pad metal2 $x $y
        apply $rect metal2 [expr {$x - 20}] [expr {min($y, $t)}] [expr {$x + 20}] [expr {max($y, $t)}]
        apply $pad metal2 $x $t
        apply $via via2 $x $t
    }
    foreach {net x1 x2} [list \
        CMC 7200 [expr {$xv(4) + 129}] \
        DUMP [expr {$xp(4) - 40}] [expr {$xv(3) + 129}] \
        SENSE [expr {$cx + 1100}] [expr {$xv(4) + 40}] \
        VCM [expr {$xv(2) - 40}] $width \
        NBD [expr {$xmnd - 40}] [expr {$xp(1) + 40}] \
        IB 6260 $width] {
        apply $rect metal3 $x1 [expr {$track($net) - 40}] $x2 [expr {$track($net) + 40}]
    }
    apply $rect metal3 7200 0 7300 $track(CMC)

    # RAILS
    apply $rect metal1 0 0 $width 300
    foreach {x1 x2} [list [expr {$rx - 1150}] [expr {$rx + 1150}] \
            [expr {$xmnd - 226}] [expr {$xmt + 355}] \
            [expr {$xv(0) - 206}] [expr {$xv(5) + 206}]] {
        apply $rect mcon $x1 220 $x2 254
    }
    apply $rect metal1 0 6340 $width $height
    apply $rect mcon [expr {$xp(0) - 255}] [expr {$py + 514}] [expr {$xp(5) + 255}] [expr {$py + 548}]

    # PORTS
    box 0 6150 100 6230
    label OUTP c metal3
    box 0 5900 100 5980
    label OUTN c metal3
    box 7200 0 7300 100
    label CMC c metal3
    box [expr {$width - 100}] [expr {$track(VCM) - 40}] $width [expr {$track(VCM) + 40}]
    label VCM c metal3
    box [expr {$width - 100}] [expr {$track(IB) - 40}] $width [expr {$track(IB) + 40}]
    label IB c metal3
    box 0 6340 $width $height
    label VDD c metal1
    box 0 0 $width 300
    label VSS c metal1

    select clear
    box 0 0 0 0
}

proc draw_s1_rfb {} {
    load s1_rfb
    snap internal
    box 0 0 0 0

    # Coordinates below are in internal units (5 nm) relative to the centre
    # of the resistor row, which sits at (cx, cy).
    set cx 2116
    set cy 2960
    set rect {{layer x1 y1 x2 y2} {
        upvar cx cx cy cy
        box [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]
        paint $layer
    }}
    set pin {{name layer x1 y1 x2 y2} {
        upvar cx cx cy cy
        box [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]
        label $name c $layer
    }}

    # RESISTOR ROW
    # Six segments in one generated row: dummy, P1, N1, N2, P2, dummy.
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 XRFB l 20.66 nx 6 guard 1
    select cell XRFB
    move to 0 [expr {$cy - 2648}]
    select clear
    set pitch 666
    for {set k 0} {$k < 6} {incr k} {
        set x($k) [expr {-1665 + $pitch * $k}]
    }

    # Dummy ends to the guard ring
    foreach k {0 5} {
        apply $rect locali [expr {$x($k) - 100}] 2400 [expr {$x($k) + 100}] 2612
        apply $rect locali [expr {$x($k) - 100}] -2612 [expr {$x($k) + 100}] -2400
    }

    # Midpoints
    apply $rect metal1 [expr {$x(2) - 281}] -2470 [expr {$x(3) + 281}] -2261
    foreach k {1 4} {
        apply $rect via1 [expr {$x($k) - 40}] -2306 [expr {$x($k) + 40}] -2226
    }
    apply $rect metal2 [expr {$x(1) - 100}] -2326 [expr {$x(4) + 100}] -2206

    # END TERMINALS
    # Tracks on met2 above the row: OUTP and OUTN run right, INN and INP left.
    set track(1) 2800
    set track(2) 3040
    set track(3) 3280
    set track(4) 3520
    foreach k {1 2 3 4} {
        apply $rect metal1 [expr {$x($k) - 100}] 2300 [expr {$x($k) + 100}] [expr {$track($k) + 100}]
        apply $rect via1 [expr {$x($k) - 40}] [expr {$track($k) - 40}] [expr {$x($k) + 40}] [expr {$track($k) + 40}]
    }
    apply $rect metal2 [expr {$x(1) - 100}] [expr {$track(1) - 60}] 2116 [expr {$track(1) + 60}]
    apply $rect metal2 [expr {$x(2) - 100}] [expr {$track(2) - 60}] 2116 [expr {$track(2) + 60}]
    apply $rect metal2 -2116 [expr {$track(3) - 60}] [expr {$x(3) + 100}] [expr {$track(3) + 60}]
    apply $rect metal2 -2116 [expr {$track(4) - 60}] [expr {$x(4) + 100}] [expr {$track(4) + 60}]

    # VSS RAIL
    apply $rect locali -2080 -2780 2080 -2578
    apply $rect mcon -2000 -2750 2000 -2640
    apply $rect metal1 -2116 -2960 2116 -2540
    apply $rect via1 -2040 -2900 2040 -2600
    apply $rect metal2 -2116 -2960 2116 -2540

    # PORTS
    apply $pin OUTP metal2 1916 [expr {$track(1) - 60}] 2116 [expr {$track(1) + 60}]
    apply $pin OUTN metal2 1916 [expr {$track(2) - 60}] 2116 [expr {$track(2) + 60}]
    apply $pin INN metal2 -2116 [expr {$track(3) - 60}] -1916 [expr {$track(3) + 60}]
    apply $pin INP metal2 -2116 [expr {$track(4) - 60}] -1916 [expr {$track(4) + 60}]
    apply $pin VSS metal2 -2116 -2960 2116 -2540

    select clear
    box 0 0 0 0
}

proc draw_stage1 {} {
    load stage1 -silent
    snap internal
    box values 0 0 0 0

    # FLOORPLAN
    # The array on the left, the op amp to its right with the CMFB and the RFB pair above it.
    # The gap between them carries the virtual-ground and V1 trunks on met3.
    set ota_x 700.0
    set ota_y 340.0
    set cmfb_y 510.0
    set rfb_y 560.0
    place_cell s1_array 0 0
    place_cell s1_ota $ota_x $ota_y
    place_cell s1_cmfb $ota_x $cmfb_y
    place_cell s1_rfb $ota_x $rfb_y

    # TRUNKS
    set inp_x 645.0
    set inn_x 651.0
    set v1p_x 665.0
    set v1n_x 670.0
    set inp_ota [expr {$ota_y + 80.35}]
    set inn_ota [expr {$ota_y + 81.35}]
    set inp_rfb [expr {$rfb_y + 32.4}]
    set inn_rfb [expr {$rfb_y + 31.2}]
    set v1p_cmfb [expr {$cmfb_y + 30.95}]
    set v1n_cmfb [expr {$cmfb_y + 29.7}]

    # VIRTUAL GROUND
    # The array's INP and INN leave on met4 and drop to their trunks, which feed the op amp's
    # inputs and the RFB pair on met2.
    paint_box metal4 638.91 449.375 [expr {$inp_x + 2}] 454.375
    paint_via via3 metal3 metal4 [expr {$inp_x + 0.2}] 449.575 [expr {$inp_x + 1.8}] 454.175
    paint_box metal4 638.91 438.375 [expr {$inn_x + 2}] 443.375
    paint_via via3 metal3 metal4 [expr {$inn_x + 0.2}] 438.575 [expr {$inn_x + 1.8}] 443.175
    paint_box metal3 $inp_x [expr {$inp_ota - 0.4}] [expr {$inp_x + 2}] [expr {$inp_rfb + 0.4}]
    paint_box metal3 $inn_x [expr {$inn_ota - 0.4}] [expr {$inn_x + 2}] [expr {$inn_rfb + 0.4}]
    foreach {x y} [list $inp_x $inp_ota $inn_x $inn_ota $inp_x $inp_rfb $inn_x $inn_rfb] {
        paint_box metal2 [expr {$x + 0.5}] [expr {$y - 0.25}] [expr {$ota_x + 1}] [expr {$y + 0.25}]
        paint_via via2 metal2 metal3 [expr {$x + 0.83}] [expr {$y - 0.17}] [expr {$x + 1.17}] [expr {$y + 0.17}]
    }
    paint_pin INP metal3 $inp_x [expr {$inp_ota + 5}] [expr {$inp_x + 2}] [expr {$inp_ota + 7}]
    paint_pin INN metal3 $inn_x [expr {$inn_ota + 5}] [expr {$inn_x + 2}] [expr {$inn_ota + 7}]

    # V1
    paint_box metal3 638.91 381.425 [expr {$v1p_x + 2}] 386.425
    paint_box metal4 638.91 392.425 [expr {$v1n_x + 2}] 397.425
    paint_via via3 metal3 metal4 [expr {$v1n_x + 0.2}] 392.625 [expr {$v1n_x + 1.8}] 397.225
    paint_box metal3 $v1p_x 381.425 [expr {$v1p_x + 2}] [expr {$v1p_cmfb + 0.2}]
    paint_box metal3 $v1n_x 392.425 [expr {$v1n_x + 2}] [expr {$v1n_cmfb + 0.2}]
    paint_box metal3 $v1p_x [expr {$v1p_cmfb - 0.2}] [expr {$ota_x + 0.5}] [expr {$v1p_cmfb + 0.2}]
    paint_box metal3 $v1n_x [expr {$v1n_cmfb - 0.2}] [expr {$ota_x + 0.5}] [expr {$v1n_cmfb + 0.2}]
    paint_pin V1P metal3 $v1p_x 420 [expr {$v1p_x + 2}] 422
    paint_pin V1N metal3 $v1n_x 420 [expr {$v1n_x + 2}] 422

    # OP AMP OUTPUTS
    paint_pin OA1P metal2 [expr {$ota_x - 10}] [expr {$ota_y + 6.2}] [expr {$ota_x + 1}] [expr {$ota_y + 8.2}]
    paint_pin OA1N metal2 [expr {$ota_x - 10}] [expr {$ota_y + 3.7}] [expr {$ota_x + 1}] [expr {$ota_y + 5.7}]

    # BIAS AND CM CONTROL
    set top [expr {$ota_y + 155.225}]
    paint_pin IB_OA metal3 [expr {$ota_x + 9.8}] [expr {$top - 1}] [expr {$ota_x + 10.4}] [expr {$top + 6}]
    paint_box metal3 [expr {$ota_x + 11}] [expr {$top - 1}] [expr {$ota_x + 11.6}] [expr {$top + 9.6}]
    paint_box metal3 [expr {$ota_x + 11}] [expr {$top + 9}] [expr {$ota_x + 36.5}] [expr {$top + 9.6}]
    paint_box metal3 [expr {$ota_x + 36}] [expr {$top + 9}] [expr {$ota_x + 36.5}] [expr {$cmfb_y + 0.5}]
    paint_pin VCM metal3 [expr {$ota_x + 48.5}] [expr {$cmfb_y + 9.7}] [expr {$ota_x + 60}] [expr {$cmfb_y + 10.1}]
    paint_pin IB_CM metal3 [expr {$ota_x + 48.5}] [expr {$cmfb_y + 11.3}] [expr {$ota_x + 60}] [expr {$cmfb_y + 11.7}]

    # FILTER OUTPUTS
    paint_pin OUTP metal2 [expr {$ota_x + 20.16}] [expr {$rfb_y + 28.5}] [expr {$ota_x + 30}] [expr {$rfb_y + 29.1}]
    paint_pin OUTN metal2 [expr {$ota_x + 20.16}] [expr {$rfb_y + 29.7}] [expr {$ota_x + 30}] [expr {$rfb_y + 30.3}]

    # TRIM AND CLAMP
    foreach {name x} {TRIM0 498.91 TRIM1 502.91 TRIM2 506.91 CLAMP 510.91} {
        paint_pin $name metal3 $x 0 [expr {$x + 2}] 5
    }

    # SUPPLIES
    # Two met3 trunks right of the op amp collect every rail.
    set vss_x 805.0
    set vdd_x 815.0
    set trunk_top [expr {$rfb_y + 3}]
    paint_box metal3 $vss_x 17.5 [expr {$vss_x + 5}] $trunk_top
    paint_box metal3 $vdd_x 5 [expr {$vdd_x + 5}] $trunk_top
    paint_box metal4 638.91 17.5 [expr {$vss_x + 5}] 27.5
    paint_via via3 metal3 metal4 [expr {$vss_x + 0.3}] 17.8 [expr {$vss_x + 4.7}] 27.2
    paint_box metal4 638.91 5 [expr {$vdd_x + 5}] 15
    paint_via via3 metal3 metal4 [expr {$vdd_x + 0.3}] 5.3 [expr {$vdd_x + 4.7}] 14.7
    paint_box metal2 [expr {$ota_x + 98}] $ota_y [expr {$vss_x + 5}] [expr {$ota_y + 3}]
    paint_via via2 metal2 metal3 [expr {$vss_x + 0.3}] [expr {$ota_y + 0.3}] [expr {$vss_x + 4.7}] [expr {$ota_y + 2.7}]
    paint_box metal2 [expr {$ota_x + 98}] [expr {$top - 3}] [expr {$vdd_x + 5}] $top
    paint_via via2 metal2 metal3 [expr {$vdd_x + 0.3}] [expr {$top - 2.7}] [expr {$vdd_x + 4.7}] [expr {$top - 0.3}]
    paint_box metal1 [expr {$ota_x + 48}] $cmfb_y [expr {$vss_x + 5}] [expr {$cmfb_y + 1.5}]
    paint_box metal2 $vss_x $cmfb_y [expr {$vss_x + 5}] [expr {$cmfb_y + 1.5}]
    paint_via via1 metal1 metal2 [expr {$vss_x + 0.3}] [expr {$cmfb_y + 0.3}] [expr {$vss_x + 2.2}] [expr {$cmfb_y + 1.2}]
    paint_via via2 metal2 metal3 [expr {$vss_x + 2.8}] [expr {$cmfb_y + 0.3}] [expr {$vss_x + 4.7}] [expr {$cmfb_y + 1.2}]
    paint_box metal1 [expr {$ota_x + 48}] [expr {$cmfb_y + 31.7}] [expr {$vdd_x + 5}] [expr {$cmfb_y + 33}]
    paint_box metal2 $vdd_x [expr {$cmfb_y + 31.7}] [expr {$vdd_x + 5}] [expr {$cmfb_y + 33}]
    paint_via via1 metal1 metal2 [expr {$vdd_x + 0.3}] [expr {$cmfb_y + 32}] [expr {$vdd_x + 2.2}] [expr {$cmfb_y + 32.7}]
    paint_via via2 metal2 metal3 [expr {$vdd_x + 2.8}] [expr {$cmfb_y + 32}] [expr {$vdd_x + 4.7}] [expr {$cmfb_y + 32.7}]
    paint_box metal2 [expr {$ota_x + 20}] $rfb_y [expr {$vss_x + 5}] [expr {$rfb_y + 2.1}]
    paint_via via2 metal2 metal3 [expr {$vss_x + 0.3}] [expr {$rfb_y + 0.3}] [expr {$vss_x + 4.7}] [expr {$rfb_y + 1.8}]
    paint_pin VSS metal4 0 17.5 10 27.5
    paint_pin VDD metal4 0 5 10 15
}

# BUILD
draw_s1_array
draw_s1_ota
draw_s1_cmfb
draw_s1_rfb
draw_stage1
select top cell
gds write stage1.gds
quit -noprompt
