# A straight met3 stub from a pin up or down to a met4 track, with its via at the track
proc stub_to_track {pin track_y} {
    lassign $pin layer x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set stub_y [expr {$track_y < $y1 ? $y1 : $y2}]
    paint_box metal3 $x1 [expr {min($stub_y, $track_y)}] $x2 [expr {max($stub_y, $track_y + 1.0)}]
    paint_stack 3 4 [expr {$cx - 0.4}] [expr {$track_y + 0.1}] [expr {$cx + 0.4}] [expr {$track_y + 0.9}]
    return $cx
}

# A met4 track one micron tall over the x range of its stubs and any extra x
proc draw_track {track_y xs} {
    paint_box metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] $track_y [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$track_y + 1.0}]
}

# A met2 port carried sideways on met2 to a met3 vertical at x, which runs to a met4 track
proc side_to_track {pin x track_y} {
    lassign $pin layer x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2.0}]
    paint_box metal2 [expr {min($x1, $x)}] $y1 [expr {max($x2, $x)}] $y2
    bias_via2 $x $cy
    paint_box metal3 [expr {$x - 0.3}] [expr {$cy - 0.25}] [expr {$x + 0.3}] [expr {$track_y + 1.0}]
    paint_stack 3 4 [expr {$x - 0.3}] [expr {$track_y + 0.1}] [expr {$x + 0.3}] [expr {$track_y + 0.9}]
    return $x
}

# x of a label's centre in the routed sequencer, in um
proc sequencer_pin_x {name} {
    load sequencer -silent
    snap internal
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 400.0}]
}

# Every port of a placed block, in the parent
proc placed {block x y} {
    dict map {net box} [dict get $block ports] { block_port $block $net $x $y }
}

proc draw_siklo_macro {cell} {
    global env

    # BLOCKS
    # The routed sequencer comes from the flow's GDS, read as it is so that its cells keep
    # their layers and boundary.
    gds readonly true
    gds read $env(SEQUENCER_GDS)
    set sequencer_pins {}
    foreach net {clamp rst_n en clk ready bias_on} {
        lappend sequencer_pins $net [sequencer_pin_x $net]
    }
    set stage1 [draw_stage1 stage1 {IB_OA IB_OA1 IB_CM IB_CM1}]
    set stage2 [draw_stage2 stage2 {IB_OA IB_OA2 IB_CM IB_CM2}]
    set bias [draw_bias bias]
    load $cell -silent
    snap internal
    box values 0 0 0 0

    # FLOORPLAN
    # Stage1 on the left beside the DAC pins, stage2 beside the outputs, then a gap for the
    # supply straps and a column with the bias block above and the sequencer below, the
    # corner farthest from the virtual grounds. Analog nets cross in the channel above the
    # stages on met4 tracks; trim and clamp cross in the channel below on met2.
    set bottom 12.0
    set s1_x 0.0
    set s2_x [expr {[dict get $stage1 width] + 4.0}]
    set gap_x [expr {$s2_x + [dict get $stage2 width]}]
    set vdd_x [expr {$gap_x + 3.0}]
    set vss_x [expr {$gap_x + 8.0}]
    set column_x [expr {$gap_x + 15.0}]
    set channel_y [expr {$bottom + max([dict get $stage1 height], [dict get $stage2 height])}]
    set height [expr {$channel_y + 20.0}]
    set bias_y [expr {$channel_y - [dict get $bias height] - 1.0}]
    set sequencer_y $bottom
    set width [expr {$column_x + 64.5}]
    place_cell stage1 $s1_x $bottom
    place_cell stage2 $s2_x $bottom
    place_cell bias $column_x $bias_y
    place_cell sequencer $column_x $sequencer_y
    set p1 [placed $stage1 $s1_x $bottom]
    set p2 [placed $stage2 $s2_x $bottom]
    set pb [placed $bias $column_x $bias_y]
    for {set k 0} {$k < 9} {incr k} {
        set track($k) [expr {$channel_y + 1.5 + 2.0 * $k}]
    }

    # SEQUENCER PINS
    # flow/seqflow/pins.tcl puts BIAS_ON on the top edge and the rest on the bottom edge.
    dict for {net x} $sequencer_pins {
        dict set sequencer_pins $net [expr {$column_x + $x}]
    }
    set sequencer_top [expr {$sequencer_y + 60.0}]

    # VIRTUAL GROUNDS TO THE LEFT EDGE
    foreach net {INP INN} k {0 1} {
        set x [stub_to_track [dict get $p1 $net] $track($k)]
        draw_track $track($k) [list 0.5 $x]
        paint_pin $net metal4 0 $track($k) 1.0 [expr {$track($k) + 1.0}]
    }

    # STAGE TO STAGE AND TO THE OUTPUTS
    foreach {k pins1 pins2 label} {
        2 {OA1N V1N} {V1N} {}
        3 {OA1P V1P} {V1P} {}
        4 {OUTP} {OUTP OA2P} OUTP
        5 {OUTN} {OUTN OA2N} OUTN
    } {
        set xs {}
        foreach pin $pins1 { lappend xs [stub_to_track [dict get $p1 $pin] $track($k)] }
        foreach pin $pins2 { lappend xs [stub_to_track [dict get $p2 $pin] $track($k)] }
        if {$label ne ""} {
            lappend xs [expr {$width - 0.5}]
            paint_pin $label metal4 [expr {$width - 1.0}] $track($k) $width [expr {$track($k) + 1.0}]
        }
        draw_track $track($k) $xs
    }

    # BIAS OUTPUTS
    # Stage1's currents leave the bias block on its left into the strap gap, stage2's and VCM
    # on its right.
    set right_x [expr {$column_x + [dict get $bias width]}]
    foreach {net stage k x} [list \
        IB_CM2 $p2 0 [expr {$right_x + 2.45}] \
        IB_OA2 $p2 1 [expr {$right_x + 1.05}] \
        VCM {} 6 [expr {$right_x + 3.85}] \
        IB_CM1 $p1 7 [expr {$gap_x + 12.3}] \
        IB_OA1 $p1 8 [expr {$gap_x + 13.7}]] {
        set xs [list [side_to_track [dict get $pb $net] $x $track($k)]]
        if {$net eq "VCM"} {
            lappend xs [stub_to_track [dict get $p1 VCM] $track($k)] [stub_to_track [dict get $p2 VCM] $track($k)]
        } else {
            lappend xs [stub_to_track [dict get $stage $net] $track($k)]
        }
        draw_track $track($k) $xs
    }

    # REFERENCE AND BIAS ENABLE
    # IREF drops below the bias block and runs out to the right edge on met3. BIAS_ON drops
    # further, crosses to the sequencer's top pin and lands on it on met2.
    lassign [dict get $pb IREF] layer x1 y1 x2 y2
    set iref_y [expr {$bias_y - 30.0}]
    paint_box metal3 $x1 $iref_y $x2 $y2
    paint_box metal3 $x1 $iref_y $width [expr {$iref_y + 1.0}]
    paint_pin IREF metal3 [expr {$width - 1.0}] $iref_y $width [expr {$iref_y + 1.0}]
    lassign [dict get $pb BIAS_ON] layer x1 y1 x2 y2
    set enable_y [expr {$bias_y - 60.0}]
    set pin_x [dict get $sequencer_pins bias_on]
    paint_box metal3 $x1 $enable_y $x2 $y2
    paint_box metal3 $x1 $enable_y [expr {$pin_x + 0.3}] [expr {$enable_y + 1.0}]
    bias_via2 $pin_x [expr {$enable_y + 0.5}]
    paint_box metal2 [expr {$pin_x - 0.15}] [expr {$sequencer_top - 0.5}] [expr {$pin_x + 0.15}] [expr {$enable_y + 0.5}]

    # TRIM AND CLAMP BELOW THE STAGES
    # met2 tracks; the stage ports drop onto them on met3. The trim pins sit under stage2's
    # op amp, left of the supply pins, and the clamp comes down from the sequencer.
    set trim_x [expr {$gap_x - 16.0}]
    foreach {net y} {TRIM0 2.5 TRIM1 4.5 TRIM2 6.5 CLAMP 8.5} {
        set xs {}
        foreach ports [list $p1 $p2] {
            lassign [dict get $ports $net] layer x1 y1 x2 y2
            set cx [expr {($x1 + $x2) / 2.0}]
            paint_box metal3 [expr {$cx - 0.5}] $y [expr {$cx + 0.5}] $y2
            bias_via2 $cx [expr {$y + 0.3}]
            lappend xs $cx
        }
        if {$net eq "CLAMP"} {
            set cx [dict get $sequencer_pins clamp]
            paint_box metal2 [expr {$cx - 0.15}] $y [expr {$cx + 0.15}] [expr {$sequencer_y + 0.5}]
        } else {
            set cx $trim_x
            paint_box metal3 [expr {$cx - 0.5}] 0 [expr {$cx + 0.5}] [expr {$y + 0.6}]
            bias_via2 $cx [expr {$y + 0.3}]
            paint_pin $net metal3 [expr {$cx - 0.5}] 0 [expr {$cx + 0.5}] 1.0
            set trim_x [expr {$trim_x + 4.0}]
        }
        lappend xs $cx
        paint_box metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + 0.6}]
    }

    # LOGIC PINS
    foreach net {rst_n en clk ready} {
        set cx [dict get $sequencer_pins $net]
        paint_box metal2 [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] [expr {$sequencer_y + 0.5}]
        paint_pin [string toupper $net] metal2 [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] 1.0
    }

    # ANALOG SUPPLY STRAPS
    # The stages' met4 rails meet across the gap between them and run on to the straps, VSS
    # over a met5 bridge across the VDD strap. The straps rise to the bias block.
    set vdd_rail [dict get $p1 VDD]
    set vss_rail [dict get $p1 VSS]
    foreach rail [list $vdd_rail $vss_rail] {
        lassign $rail layer x1 y1 x2 y2
        paint_box metal4 $x2 $y1 $s2_x $y2
    }
    lassign $vdd_rail layer x1 y1 x2 y2
    paint_box metal4 $gap_x $y1 [expr {$vdd_x + 3.0}] $y2
    lassign $vss_rail layer x1 y1 x2 y2
    paint_box metal4 $gap_x $y1 [expr {$gap_x + 1.6}] $y2
    paint_box metal5 $gap_x $y1 [expr {$vss_x + 3.0}] $y2
    foreach x [list [expr {$gap_x + 0.2}] [expr {$vss_x + 0.9}]] {
        paint_box via4 $x [expr {$y1 + 0.4}] [expr {$x + 1.2}] [expr {$y2 - 0.4}]
    }
    lassign [dict get $pb VDD] layer bx1 vdd_y1 bx2 vdd_y2
    lassign [dict get $pb VSS] layer bx1 vss_y1 bx2 vss_y2
    paint_box metal4 $vdd_x 0 [expr {$vdd_x + 3.0}] $vdd_y2
    paint_box metal4 $vss_x 0 [expr {$vss_x + 3.0}] $vss_y2
    paint_box metal2 [expr {$vdd_x + 0.5}] $vdd_y1 $bx2 $vdd_y2
    paint_stack 2 4 [expr {$vdd_x + 0.6}] [expr {$vdd_y1 + 0.2}] [expr {$vdd_x + 2.4}] [expr {$vdd_y2 - 0.2}]
    paint_box metal2 [expr {$vss_x + 0.5}] $vss_y1 $bx2 $vss_y2
    paint_stack 2 4 [expr {$vss_x + 0.6}] [expr {$vss_y1 + 0.2}] [expr {$vss_x + 2.4}] [expr {$vss_y2 - 0.2}]

    # DIGITAL SUPPLY STRAPS
    # The sequencer's grid has met4 stripes at the core's left edge (5.52 um) plus the
    # platform's 13.57 um offset, VSS first and VDD half a pitch on. They run down below the
    # sequencer: VSS across to its pin on met4, VDD on a met5 strap over the VSS strap to its
    # own. Analog and digital meet only inside the pin boxes.
    set x [expr {$column_x + 19.09}]
    paint_box metal4 [expr {$x - 0.8}] 0 [expr {$x + 0.8}] [expr {$sequencer_y + 6.0}]
    paint_box metal4 $vss_x 0 [expr {$x + 0.8}] 3.0
    set x [expr {$column_x + 32.66}]
    paint_box metal4 [expr {$x - 0.8}] 5.0 [expr {$x + 0.8}] [expr {$sequencer_y + 9.0}]
    paint_box metal5 [expr {$vdd_x + 0.2}] 5.0 [expr {$x + 0.8}] 8.0
    foreach via_x [list [expr {$vdd_x + 0.9}] [expr {$x - 0.6}]] {
        paint_box via4 $via_x 5.9 [expr {$via_x + 1.2}] 7.1
    }
    paint_pin VDD metal4 $vdd_x 0 [expr {$vdd_x + 3.0}] 8.0
    paint_pin VSS metal4 $vss_x 0 [expr {$vss_x + 3.0}] 3.0

    # PORTS AND OUTLINE
    select top cell
    port makeall
    foreach {net class use} {
        VDD inout power  VSS inout ground
        INP input signal  INN input signal  IREF input signal
        OUTP output signal  OUTN output signal
        TRIM0 input signal  TRIM1 input signal  TRIM2 input signal
        EN input signal  CLK input signal  RST_N input signal  READY output signal
    } {
        box values 0 0 0 0
        findlabel $net
        port class $class
        port use $use
    }
    property FIXED_BBOX "0 0 [grid_units $width] [grid_units $height]"
    select clear
    box values 0 0 0 0
    return [dict create width $width height $height]
}
