source [file join [file dirname [info script]] paint.tcl]

proc draw_ota_amplifier {cell sizes} {
    load $cell -silent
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
    set tie {{x y} {
        upvar 1 at at rect rect
        apply $rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        apply $rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        apply $rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        apply $rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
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
    }
    set pair_finger [expr {double([dict get $sizes pair_w]) / [dict get $sizes pair_nf]}]
    set pair_l [dict get $sizes pair_l]
    dict set types vn [list sky130_fd_pr__nfet_03v3_nvt $pair_finger $pair_l [expr {$pair_l + 0.29}] \
        [expr {-$pair_finger / 2.0 - 0.155}] [expr {$pair_finger / 2.0 + 0.005}] 0.145 [expr {-$pair_finger / 2.0 - 0.285}]]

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
    for {set i 0} {$i < [dict get $sizes pair_nf] / 2} {incr i} {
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
            {vn 1 VSS {VSS VSS}} [list vn [expr {2 * [dict get $sizes pair_nf]}] $pairgates $pair] {vn 1 VSS {VSS VSS}}] \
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
        set stripe_x {}
        set finger_x {}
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
                lappend stripe_x $sx
                if {$i < $nf} { lappend finger_x [expr {$sx + $pitch / 2.0}] }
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
            apply $rect metal1 [expr {$side - 0.145}] [expr {$rail_y - 0.19}] [expr {$side + 0.145}] [expr {$ring_top}]
            apply $via1 $side $rail_y
            apply $via1 $side $ring_top
        }

        # Ties along the row
        # The lower side of the ring takes a contact in every gap between stripes, down to the
        # rail bus, which is widened up to the ring. The upper side takes one over every stripe,
        # between the gate jumpers, on a metal2 strap that joins the side straps.
        apply $rect metal2 $row_left [expr {$rail_y + 0.5}] $ring_right [expr {$ring_bottom + 0.16}]
        foreach fx $finger_x { apply $tie $fx $ring_bottom }
        apply $rect metal2 [expr {$row_left - 0.19}] [expr {$ring_top - 0.16}] [expr {$ring_right + 0.19}] [expr {$ring_top + 0.16}]
        foreach sx $stripe_x { apply $tie $sx $ring_top }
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

    set rz_w [dict get $sizes rz_w]
    set rz_model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rz_w]]
    foreach {name rx ry bus_y} [list rzp $zp_x $zp_y $o1n_y rzn $zn_x $zn_y $o1p_y] {
        box [apply $at [expr {$rx - $rz_w / 2.0}]] [apply $at [expr {$ry - 2.83}]] [apply $at [expr {$rx - $rz_w / 2.0}]] [apply $at [expr {$ry - 2.83}]]
        magic::gencell sky130::$rz_model $name l [dict get $sizes rz_l] guard 0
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
    # CMC stands left of IB, so that the block can take both out of the top without a crossing.
    set trunks {VDD 2.0 OUTP 2.0 OUTN 2.0 CMC 0.6 IB 0.6 FN 0.6 FP 0.6 PR 0.6 NR 0.6 NCD 0.6 NT 0.6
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

    # OUTER TIE RING
    # Wired on metal1 all round and joined to the VSS rail along the bottom.
    set ring_left 0.5
    set ring_right [expr {$width - 0.5}]
    set ring_bottom 1.5
    set ring_top [expr {$height - 1.5}]
    box [apply $at $ring_left] [apply $at $ring_bottom] [apply $at $ring_right] [apply $at $ring_top]
    sky130::subconn_guard_draw
    foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom $ring_right $ring_bottom $ring_left $ring_top $ring_right $ring_top \
            $ring_left $ring_bottom $ring_left $ring_top $ring_right $ring_bottom $ring_right $ring_top] {
        apply $rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        apply $rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    }
    apply $rect metal1 $ring_left [expr {$ring_bottom - 0.5}] $ring_right [expr {$ring_bottom + 0.5}]
    apply $rect via1 [expr {$ring_left + 0.5}] [expr {$ring_bottom - 0.13}] [expr {$ring_right - 0.5}] [expr {$ring_bottom + 0.13}]

    # Port positions for the block
    set ports [dict create]
    foreach net {INP INN} {
        foreach entry [dict get $buses $net] { dict set ports $net [lindex $entry 1] }
    }
    foreach net {OUTP OUTN} {
        foreach entry [dict get $buses $net] { if {[lindex $entry 0] eq "drive"} { dict set ports $net [lindex $entry 1] } }
    }
    dict set ports IB $trunk_x(IB)
    dict set ports CMC $trunk_x(CMC)
    select clear
    box values 0 0 0 0
    return [dict create width $width height $height ports $ports]
}

proc draw_ota_cmfb {cell} {
    load $cell -silent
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
    # The bottom plates take OUTP and OUTN and the top plates SENSE, so the bottom plates' substrate
    # capacitance stays off the CM loop. The two bottom plates are different nets, so the caps
    # stand 1.5 um apart for capm.11.
    set cx 4147
    set cn 1625
    set cp 3975
    box $cx $cn $cx $cn
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCSN w 9.85 l 9.85
    apply $place XCSN $cx $cn 1171 1025
    box $cx $cp $cx $cp
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCSP w 9.85 l 9.85
    apply $place XCSP $cx $cp 1171 1025

    # OUTP and OUTN to the bottom plates
    # OUTN passes XCSP at 1.5 um, clear of capm.11.
    apply $via via1 $xr(1) 6190
    apply $pad metal2 $xr(1) 6190
    apply $via via2 $xr(1) 6190
    apply $rect metal3 0 6150 4050 6230
    apply $rect metal3 3960 [expr {$cp + 900}] 4040 6230

    apply $via via1 $xr(2) 5940
    apply $pad metal2 $xr(2) 5940
    apply $via via2 $xr(2) 5940
    apply $rect metal3 0 5900 2700 5980
    apply $rect metal3 2620 [expr {$cn - 40}] 2700 5980
    apply $rect metal3 2620 [expr {$cn - 40}] [expr {$cx - 1100}] [expr {$cn + 40}]

    # SENSE to the top plates
    # One met4 spine joins both top plates and leaves through the gap between the caps, between
    # the bottom plates' met4 tabs, to the SENSE track.
    apply $via via1 $xr(8) 6190
    apply $rect metal2 [expr {$xr(8) - 40}] 6160 4630 6220
    apply $rect metal2 4570 5370 4630 6220
    apply $pad metal2 4600 5400
    apply $via via2 4600 5400
    apply $rect metal3 4556 5250 4644 5440
    apply $via via3 4600 5290 64
    apply $rect metal4 4560 2400 4640 5330
    apply $rect metal4 4560 2760 5514 2840
    apply $via via3 5470 2800 64
    apply $rect metal3 5430 1780 5510 2844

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
        SENSE 5430 [expr {$xv(4) + 40}] \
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

    select clear
    box 0 0 0 0
}

proc draw_ota {cell nets sizes} {
    set amplifier [draw_ota_amplifier ${cell}_amplifier $sizes]
    draw_ota_cmfb ${cell}_cmfb
    load $cell -silent
    box values 0 0 0 0

    # FLOORPLAN
    # The CMFB stands on the op amp; the channel between them carries CMC and IB_OA on metal3.
    set amp_width [dict get $amplifier width]
    set amp_height [dict get $amplifier height]
    set amp_ports [dict get $amplifier ports]
    set cmfb_y [expr {$amp_height + 4.5}]
    set height [expr {$cmfb_y + 33.0}]
    set vss_x [expr {$amp_width + 1.0}]
    set vdd_x [expr {$amp_width + 5.0}]
    set width [expr {$vdd_x + 3.0}]
    place_cell ${cell}_amplifier 0 0
    place_cell ${cell}_cmfb 0 $cmfb_y

    # CM CONTROL AND OP AMP BIAS
    # IB_OA turns below CMC, so the two cross nowhere.
    set cmc_x [dict get $amp_ports CMC]
    set ib_x [dict get $amp_ports IB]
    set ib_y [expr {$amp_height + 1.6}]
    set cmc_y [expr {$amp_height + 3.2}]
    set ib_cm_x 51.3
    set vcm_x 53.3
    set ib_oa_x 55.3
    paint_box metal3 [expr {$cmc_x - 0.3}] [expr {$amp_height - 1.0}] [expr {$cmc_x + 0.3}] [expr {$cmc_y + 0.3}]
    paint_box metal3 [expr {$cmc_x - 0.3}] [expr {$cmc_y - 0.3}] 36.5 [expr {$cmc_y + 0.3}]
    paint_box metal3 36.0 [expr {$cmc_y - 0.3}] 36.5 [expr {$cmfb_y + 0.5}]
    paint_box metal3 [expr {$ib_x - 0.3}] [expr {$amp_height - 1.0}] [expr {$ib_x + 0.3}] [expr {$ib_y + 0.3}]
    paint_box metal3 [expr {$ib_x - 0.3}] [expr {$ib_y - 0.3}] [expr {$ib_oa_x + 0.3}] [expr {$ib_y + 0.3}]
    paint_box metal3 [expr {$ib_oa_x - 0.3}] [expr {$ib_y - 0.3}] [expr {$ib_oa_x + 0.3}] $height

    # CMFB BIAS AND REFERENCE
    paint_box metal3 48.5 [expr {$cmfb_y + 9.7}] [expr {$vcm_x + 0.3}] [expr {$cmfb_y + 10.1}]
    paint_box metal3 [expr {$vcm_x - 0.3}] [expr {$cmfb_y + 9.7}] [expr {$vcm_x + 0.3}] $height
    paint_box metal3 48.5 [expr {$cmfb_y + 11.3}] [expr {$ib_cm_x + 0.3}] [expr {$cmfb_y + 11.7}]
    paint_box metal3 [expr {$ib_cm_x - 0.3}] [expr {$cmfb_y + 11.3}] [expr {$ib_cm_x + 0.3}] $height

    # SUPPLIES
    # Two metal3 trunks right of the op amp collect the four rails.
    paint_box metal3 $vss_x 0 [expr {$vss_x + 3.0}] $height
    paint_box metal3 $vdd_x 0 [expr {$vdd_x + 3.0}] $height
    foreach {x y} [list $vss_x 0 $vdd_x [expr {$amp_height - 3.0}]] {
        paint_box metal2 [expr {$amp_width - 1.0}] $y [expr {$x + 3.0}] [expr {$y + 3.0}]
        paint_via via2 metal2 metal3 [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + 2.7}] [expr {$y + 2.7}]
    }
    foreach {x y} [list $vss_x $cmfb_y $vdd_x [expr {$height - 1.3}]] {
        paint_box metal1 48.0 $y [expr {$x + 3.0}] [expr {$y + 1.3}]
        paint_box metal2 $x $y [expr {$x + 3.0}] [expr {$y + 1.3}]
        paint_via via1 metal1 metal2 [expr {$x + 0.3}] [expr {$y + 0.3}] [expr {$x + 1.2}] [expr {$y + 1.0}]
        paint_via via2 metal2 metal3 [expr {$x + 1.8}] [expr {$y + 0.3}] [expr {$x + 2.7}] [expr {$y + 1.0}]
    }

    # PORTS
    set ports [dict create]
    set pins {}
    foreach role {inp inn} net {INP INN} {
        set y [dict get $amp_ports $net]
        lappend pins $role metal2 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}]
    }
    foreach role {outp outn} net {OUTP OUTN} {
        set y [dict get $amp_ports $net]
        lappend pins $role metal2 0 [expr {$y - 1.0}] 1.0 [expr {$y + 1.0}]
    }
    lappend pins sensep metal3 0 [expr {$cmfb_y + 30.75}] 0.5 [expr {$cmfb_y + 31.15}]
    lappend pins sensen metal3 0 [expr {$cmfb_y + 29.5}] 0.5 [expr {$cmfb_y + 29.9}]
    foreach role {ib_cm vcm ib_oa} x [list $ib_cm_x $vcm_x $ib_oa_x] {
        lappend pins $role metal3 [expr {$x - 0.3}] [expr {$height - 1.0}] [expr {$x + 0.3}] $height
    }
    lappend pins VSS metal3 $vss_x [expr {$height - 3.0}] [expr {$vss_x + 3.0}] $height
    lappend pins VDD metal3 $vdd_x [expr {$height - 3.0}] $width $height
    set um {{value} {expr {round($value * 200.0) / 200.0}}}
    foreach {role layer x1 y1 x2 y2} $pins {
        set net [expr {$role in {VDD VSS} ? $role : [dict get $nets $role]}]
        paint_pin $net $layer $x1 $y1 $x2 $y2
        dict set ports $net [list $layer [apply $um $x1] [apply $um $y1] [apply $um $x2] [apply $um $y2]]
    }

    select clear
    box values 0 0 0 0
    return [dict create width [apply $um $width] height [apply $um $height] ports $ports]
}
