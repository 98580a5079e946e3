proc draw_stage1 {cell {names {}}} {
    set ib_oa [pin_name $names IB_OA]
    set ib_cm [pin_name $names IB_CM]
    set array [draw_array ${cell}_array INP V1N INN V1P]
    set ota [draw_ota ${cell}_ota \
        [list inp INP inn INN outp OA1P outn OA1N sensep V1P sensen V1N vcm VCM ib_oa $ib_oa ib_cm $ib_cm] \
        {pair_w 60 pair_l 0.6 pair_nf 6 rz_w 0.69 rz_l 1.9}]
    set rfb [draw_resistor_pair ${cell}_rfb 2.85 20.66 {a_p OUTP mid_p rfbp b_p INP a_n OUTN mid_n rfbn b_n INN}]
    load $cell -silent
    snap internal
    box values 0 0 0 0

    # FLOORPLAN
    # The array on the left, then a channel of met3 trunks, then OA1 with the RFB pair on it.
    set pitch 2.0
    set rails_top [expr {max([lindex [dict get $array ports VSS] 4], [lindex [dict get $array ports VDD] 4])}]
    set channel_x [expr {[dict get $array width] + 2.0}]
    set ota_x [expr {$channel_x + 6 * $pitch + 1.5}]
    set ota_y [expr {$rails_top + 2.0}]
    set rfb_x [expr {$ota_x + 2.0}]
    set rfb_y [expr {$ota_y + [dict get $ota height] + 3.0}]
    set top [expr {max([dict get $array height], $rfb_y + [dict get $rfb height] + 3.0)}]
    set right [expr {$ota_x + [dict get $ota width]}]
    place_cell ${cell}_array 0 0
    place_cell ${cell}_ota $ota_x $ota_y
    place_cell ${cell}_rfb $rfb_x $rfb_y

    # CHANNEL
    # OA1N INP INN OA1P, so each virtual ground has the other and one amplifier output beside
    # it, and each output adds to the bank that it already drives (OA1N to C1P, OA1P to C1N).
    # The V1 trunks stand next to the op amp, so only V1N has to climb to met4 to pass one.
    set landing [expr {$ota_x - 1.0}]
    set pins [draw_channel $channel_x $pitch $top [list \
        OA1N [list [block_port $ota OA1N $ota_x $ota_y] {}] 1 \
        INP [list [block_port $array INP 0 0] {} [block_port $ota INP $ota_x $ota_y] {} [block_port $rfb b_p $rfb_x $rfb_y] {}] 1 \
        INN [list [block_port $array INN 0 0] {} [block_port $ota INN $ota_x $ota_y] {} [block_port $rfb b_n $rfb_x $rfb_y] {}] 1 \
        OA1P [list [block_port $ota OA1P $ota_x $ota_y] {}] 1 \
        V1N [list [block_port $array V1N 0 0] {} [block_port $ota V1N $ota_x $ota_y] $landing] 1 \
        V1P [list [block_port $array V1P 0 0] {} [block_port $ota V1P $ota_x $ota_y] {}] 1]]

    # PINS ABOVE THE OP AMP
    dict set pins OUTP [pin_up OUTP [block_port $rfb a_p $rfb_x $rfb_y] $top]
    dict set pins OUTN [pin_up OUTN [block_port $rfb a_n $rfb_x $rfb_y] $top [expr {2.0 + $pitch}]]
    foreach net [list VCM $ib_oa $ib_cm] {
        dict set pins $net [pin_up $net [block_port $ota $net $ota_x $ota_y] $top]
    }

    # SUPPLIES, LID, TRIM AND CLAMP
    set pins [dict merge $pins [join_supplies $array $ota $ota_x $ota_y $right [list $rfb $rfb_x $rfb_y]]]
    draw_channel_lid [expr {$channel_x - 1.0}] [expr {$channel_x + 6 * $pitch}] [dict get $array ports VSS] $top
    foreach net {TRIM0 TRIM1 TRIM2 CLAMP} {
        lassign [block_port $array $net 0 0] level x1 y1 x2 y2
        dict set pins $net [paint_pin $net metal$level $x1 $y1 $x2 $y2]
    }
    select clear
    box values 0 0 0 0
    return [dict create width $right height $top ports $pins]
}
