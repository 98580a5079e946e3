proc draw_stage2 {cell {names {}}} {
    set ib_oa [pin_name $names IB_OA]
    set ib_cm [pin_name $names IB_CM]
    set array [draw_array ${cell}_array BP OUTN BN OUTP]
    set ota [draw_ota ${cell}_ota \
        [list inp BP inn BN outp OA2P outn OA2N sensep OUTP sensen OUTN vcm VCM ib_oa $ib_oa ib_cm $ib_cm] \
        {pair_w 40 pair_l 0.6 pair_nf 4 rz_w 0.69 rz_l 1.9}]
    set rff [draw_resistor_pair ${cell}_rff 2.85 20.66 {a_p V1N mid_p rffp b_p BP a_n V1P mid_n rffn b_n BN}]
    set r1 [draw_resistor_pair ${cell}_r1 2.85 14.26 {a_p OUTN mid_p r1p b_p BP a_n OUTP mid_n r1n b_n BN}]
    load $cell -silent
    snap internal
    box values 0 0 0 0

    # FLOORPLAN
    # As stage1, with RFF and then R1 on the op amp. R1's output ends face away from the
    # channel, so they reach the OUTP and OUTN trunks on met4 over the pair.
    set pitch 2.0
    set rails_top [expr {max([lindex [dict get $array ports VSS] 4], [lindex [dict get $array ports VDD] 4])}]
    set channel_x [expr {[dict get $array width] + 2.0}]
    set ota_x [expr {$channel_x + 6 * $pitch + 1.5}]
    set ota_y [expr {$rails_top + 2.0}]
    set pair_x [expr {$ota_x + 2.0}]
    set rff_y [expr {$ota_y + [dict get $ota height] + 3.0}]
    set r1_y [expr {$rff_y + [dict get $rff height] + 3.0}]
    set hop_y [expr {$r1_y + [dict get $r1 height] + 1.0}]
    set top [expr {max([dict get $array height], $hop_y + 4 * $pitch + 2.0)}]
    set right [expr {$ota_x + [dict get $ota width]}]
    place_cell ${cell}_array 0 0
    place_cell ${cell}_ota $ota_x $ota_y
    place_cell ${cell}_rff $pair_x $rff_y
    place_cell ${cell}_r1 $pair_x $r1_y

    # R1 OUTPUT HOPS
    set hops {}
    set x [expr {$pair_x + [dict get $r1 width] + 2.0}]
    set y $hop_y
    foreach net {OUTN OUTP} role {a_p a_n} {
        lassign [block_port $r1 $role $pair_x $r1_y] level x1 y1 x2 y2
        join_trunk [list $level $x1 $y1 $x2 $y2] $x [expr {$x + 1.0}]
        paint_box metal3 $x [expr {$y1 - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        paint_stack 3 4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 0.9}] [expr {$y + 0.9}]
        dict set hops $net [list 4 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]]
        set x [expr {$x + $pitch}]
        set y [expr {$y + 2 * $pitch}]
    }

    # CHANNEL
    # OA2N BP BN OA2P, as in stage1: each amplifier output adds to the bank that it drives.
    set landing [expr {$ota_x - 1.0}]
    set pins [draw_channel $channel_x $pitch $top [list \
        OA2N [list [block_port $ota OA2N $ota_x $ota_y] {}] 1 \
        BP [list [block_port $array BP 0 0] {} [block_port $ota BP $ota_x $ota_y] {} \
            [block_port $rff b_p $pair_x $rff_y] {} [block_port $r1 b_p $pair_x $r1_y] {}] 0 \
        BN [list [block_port $array BN 0 0] {} [block_port $ota BN $ota_x $ota_y] {} \
            [block_port $rff b_n $pair_x $rff_y] {} [block_port $r1 b_n $pair_x $r1_y] {}] 0 \
        OA2P [list [block_port $ota OA2P $ota_x $ota_y] {}] 1 \
        OUTN [list [block_port $array OUTN 0 0] {} [block_port $ota OUTN $ota_x $ota_y] $landing [dict get $hops OUTN] {}] 1 \
        OUTP [list [block_port $array OUTP 0 0] {} [block_port $ota OUTP $ota_x $ota_y] {} [dict get $hops OUTP] {}] 1]]

    # PINS ABOVE THE OP AMP
    set offset [expr {2.0 + 2 * $pitch}]
    dict set pins V1N [pin_up V1N [block_port $rff a_p $pair_x $rff_y] $top $offset]
    dict set pins V1P [pin_up V1P [block_port $rff a_n $pair_x $rff_y] $top [expr {$offset + $pitch}]]
    foreach net [list VCM $ib_oa $ib_cm] {
        dict set pins $net [pin_up $net [block_port $ota $net $ota_x $ota_y] $top]
    }

    # SUPPLIES, LID, TRIM AND CLAMP
    set pins [dict merge $pins [join_supplies $array $ota $ota_x $ota_y $right \
        [list $rff $pair_x $rff_y $r1 $pair_x $r1_y]]]
    draw_channel_lid [expr {$channel_x - 1.0}] [expr {$channel_x + 6 * $pitch}] [dict get $array ports VSS] $top
    foreach net {TRIM0 TRIM1 TRIM2 CLAMP} {
        lassign [block_port $array $net 0 0] level x1 y1 x2 y2
        dict set pins $net [paint_pin $net metal$level $x1 $y1 $x2 $y2]
    }
    select clear
    box values 0 0 0 0
    return [dict create width $right height $top ports $pins]
}
