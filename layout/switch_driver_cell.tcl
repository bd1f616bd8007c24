# Rail switch driver drawing

# Every device is drawn by the kit's generator with its own tap ring. The row
# sits below a channel of metal3 tracks, one a net, and each stripe, gate and
# ring reaches its track through a vertical metal2 strap, so no wire crosses
# another on its own layer.

proc um_box {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {kind x y} {
    set half [dict get {mcon 0.085 1 0.13 2 0.14 3 0.16} $kind]
    um_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$kind eq "mcon"} {
        sky130::mcon_draw
    } else {
        sky130::via${kind}_draw
    }
}

# generate one device cell, return its ring's centre lines
proc generate {name type params} {
    set drawn [dict merge [sky130::${type}_defaults] $params]
    cellname create $name
    pushstack $name
    sky130::${type}_draw $drawn
    set ring [property FIXED_BBOX]
    popstack
    return [lmap value $ring {expr {$value / 200.0}}]
}

# place a cell with its origin at x, y
proc place {name x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $name child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name $orient child 0 0 parent ${x}um ${y}um
    }
}

# record where a strap to the net's track starts
proc tap_net {net x y} {
    global feet
    dict lappend feet $net [list $x $y]
}

proc draw_switch_driver {cell shot_segment shot_segments} {
    global feet
    set feet [dict create]

    puts "drawing $cell"
    load $cell -quiet
    snap internal

    # devices: name, type, finger width, length, fingers, gate, even stripes, odd stripes, body
    # The wide drivers are split into 5 to 6 um fingers to keep the row short.
    set devices {
        xp_clear_arm  p 2   0.5 1 arm      rail_3v6 latch_b  rail_3v6
        xp_clear_sel  p 2   0.5 1 sel      rail_3v6 latch_b  rail_3v6
        xp_keep       p 1   2   1 latch    rail_3v6 latch_b  rail_3v6
        xn_set_out    n 4   0.5 1 out      latch_b  set_out  vss
        xn_set_dir_b  n 6   0.5 1 dir_b    set_out  set_sel  vss
        xn_set_outb   n 4   0.5 1 outb     latch_b  set_outb vss
        xn_set_dir    n 6   0.5 1 dir      set_outb set_sel  vss
        xn_set_sel    n 5   0.5 2 sel      arm_b    set_sel  vss
        xn_keep       n 1   1   1 latch    latch_b  set_sel  vss
        xp_latch      p 4   0.5 2 latch_b  rail_3v6 latch    rail_3v6
        xn_latch      n 6   0.5 1 latch_b  vss      latch    vss
        xr_shot       r 0   0   0 {}       latch_b  fresh    vss
        xp_on_latch   p 5   0.5 2 latch    rail_3v6 gate_n_b rail_3v6
        xp_on_fresh   p 1   2   1 fresh    rail_3v6 gate_n_b rail_3v6
        xn_on_latch   n 5   0.5 2 latch    on_x     gate_n_b vss
        xn_on_fresh   n 5   0.5 6 fresh    vss      on_x     vss
        xp_gate_n     p 5   0.5 8 gate_n_b rail_3v6 gate_n   rail_3v6
        xn_gate_n     n 6   0.5 2 gate_n_b vss      gate_n   vss
        xn_gate_p     n 6   0.5 4 latch    on_x     gate_p   vss
        xn_first      n 5   0.5 4 gate_n_b gate_p   rail_3v6 vss
        xn_hand_on    n 0.5 4   1 gate_p   hand     vss      vss
        xp_hand_off   p 1   1   1 gate_n_b vmax     hand     vmax
        xp_hand       p 5   0.5 2 hand     vmax     gate_p   vmax
    }

    # place the row with every ring's top edge at y = -1
    # Rings stand 4 um apart, so that wells on different supplies and the
    # neighbouring substrate rings keep their spacing.
    set gap 4.0
    set x 0.0
    set row_bottom 0.0
    foreach {name kind width length fingers gate even odd body} $devices {
        set sub ${cell}_$name

        # fold the one-shot resistor, flipped so that both heads face the channel
        # The segments are a little longer than an equal share of the
        # schematic's length, so that Magic's length through the bends matches it.
        if {$kind eq "r"} {
            set ring [generate $sub sky130_fd_pr__res_high_po_0p35 \
                [list l $shot_segment nx $shot_segments snake 1 hv_guard 1]]
            lassign $ring rx1 ry1 rx2 ry2
            set cx [expr {$x - $rx1 + 1.2}]
            set cy [expr {-1.0 - $ry2}]
            place $sub $cx $cy v
            set row_bottom [expr {min($row_bottom, $cy + $ry1)}]
            set head_x [expr {($shot_segments / 2.0 - 0.5) * 0.83}]
            set head_top [expr {$cy + $shot_segment / 2.0}]
            foreach hx [list [expr {$cx - $head_x}] [expr {$cx + $head_x}]] net [list $even $odd] {
                um_box [expr {$hx - 0.085}] [expr {$head_top - 1.9}] [expr {$hx + 0.085}] [expr {$head_top - 0.3}]
                sky130::mcon_draw vert
                via 1 $hx [expr {$head_top - 0.5}]
                tap_net $net $hx [expr {$head_top - 0.5}]
            }
            via mcon [expr {$cx + $rx2}] [expr {$cy + $ry2}]
            via 1 [expr {$cx + $rx2}] [expr {$cy + $ry2}]
            tap_net $body [expr {$cx + $rx2}] [expr {$cy + $ry2}]
            set x [expr {$cx + $rx2 + $gap}]
            continue
        }

        set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_g5v0d10v5" : "sky130_fd_pr__pfet_g5v0d10v5"}]
        set ring [generate $sub $type [list w $width l $length nf $fingers]]
        lassign $ring rx1 ry1 rx2 ry2
        set cx [expr {$x - $rx1 + 1.2}]
        set cy [expr {-1.0 - $ry2}]
        place $sub $cx $cy
        set row_bottom [expr {min($row_bottom, $cy + $ry1)}]

        # strap every source and drain stripe from its top end
        set pitch [expr {$length + 0.29}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set sx [expr {$cx + ($i - $fingers / 2.0) * $pitch}]
            set sy [expr {$cy + $width / 2.0 - 0.18}]
            via 1 $sx $sy
            tap_net [expr {$i % 2 ? $odd : $even}] $sx $sy
        }

        # join the gate pads and lead them out left of the ring
        set gy [expr {$cy + $width / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
        set gx [expr {$cx + $rx1 - 0.7}]
        set last [expr {$cx + ($fingers - 1) / 2.0 * $pitch}]
        rect m1 [expr {$gx - 0.18}] [expr {$gy - 0.115}] [expr {$last + 0.1}] [expr {$gy + 0.115}]
        via 1 $gx $gy
        tap_net $gate $gx $gy

        # take the body from the ring's top right corner
        via mcon [expr {$cx + $rx2}] [expr {$cy + $ry2}]
        via 1 [expr {$cx + $rx2}] [expr {$cy + $ry2}]
        tap_net $body [expr {$cx + $rx2}] [expr {$cy + $ry2}]

        set x [expr {$cx + $rx2 + $gap}]
    }
    set row_right $x
    puts "placed [expr {[llength $devices] / 9}] devices, row [format %.1f $row_right] um long"

    # stack the tracks (net and width) from the row upwards
    # gate_n and gate_p carry the rail switch's gate charge (10 pF in about
    # 2 ns), so their tracks are the widest.
    set tracks {
        vss 2.0  rail_3v6 2.0  vmax 1.0  gate_n 3.0  gate_p 3.0  gate_n_b 1.0  on_x 1.0
        latch 0.6  latch_b 0.6  set_sel 0.6  set_out 0.6  set_outb 0.6  fresh 0.6  hand 0.6
        arm 0.6  arm_b 0.6  sel 0.6  dir 0.6  dir_b 0.6  out 0.6  outb 0.6
    }
    set spacing 0.6
    set y 1.0
    set track_y [dict create]
    foreach {net width} $tracks {
        set ty [expr {$y + $width / 2.0}]
        dict set track_y $net [list $ty $width]
        set y [expr {$y + $width + $spacing}]
    }
    set channel_top $y

    # place the capacitor right of the channel
    set cap ${cell}_xc_shot
    generate $cap sky130_fd_pr__cap_mim_m3_1 {w 42 l 42}
    set cap_x [expr {$row_right + 22.0}]
    set cap_y [expr {$channel_top - 21.2}]
    place $cap $cap_x $cap_y
    set cap_left [expr {$cap_x - 21.93}]

    # run every strap up to its track
    set spans [dict create]
    dict for {net points} $feet {
        lassign [dict get $track_y $net] ty width
        set xs {}
        foreach point $points {
            lassign $point px py
            rect m2 [expr {$px - 0.15}] $py [expr {$px + 0.15}] [expr {$ty + 0.19}]
            via 2 $px $ty
            lappend xs $px
        }
        dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    # draw the tracks, vss on into the capacitor's bottom plate and out to the left
    set vss_left -3.5
    set right_end [dict create vss [expr {$cap_x}] fresh [expr {$cap_left - 2.0}]]
    foreach {net width} $tracks {
        lassign [dict get $track_y $net] ty width
        lassign [dict get $spans $net] x1 x2
        set x1 [expr {$net eq "vss" ? $vss_left : $x1 - 0.5}]
        if {[dict exists $right_end $net]} {set x2 [dict get $right_end $net]}
        rect m3 $x1 [expr {$ty - $width / 2.0}] [expr {$x2 + 0.5}] [expr {$ty + $width / 2.0}]
        dict set spans $net [list $x1 $x2]
    }

    # join the top plate to fresh through metal4
    lassign [dict get $track_y fresh] fresh_y
    set fresh_x [expr {$cap_left - 2.0}]
    via 3 $fresh_x $fresh_y
    rect m4 [expr {$fresh_x - 0.5}] [expr {$fresh_y - 0.5}] [expr {$cap_x - 15.0}] [expr {$fresh_y + 0.5}]

    # draw the substrate ring round the block and tie its left side to vss
    set ring_x1 [expr {$vss_left - 2.0}]
    set ring_x2 [expr {$cap_x + 21.93 + 2.5}]
    set ring_y1 [expr {min($row_bottom, $cap_y - 21.2) - 3.0}]
    set ring_y2 [expr {$channel_top + 2.5}]
    set params [dict merge $sky130::ruleset {
        plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub diff_surround 0.06
        full_metal 1 viagl 100
    }]
    um_box [expr {($ring_x1 + $ring_x2) / 2.0}] [expr {($ring_y1 + $ring_y2) / 2.0}] \
        [expr {($ring_x1 + $ring_x2) / 2.0}] [expr {($ring_y1 + $ring_y2) / 2.0}]
    sky130::guard_ring [expr {$ring_x2 - $ring_x1}] [expr {$ring_y2 - $ring_y1}] $params
    lassign [dict get $track_y vss] vss_y vss_width
    rect m3 $ring_x1 [expr {$vss_y - $vss_width / 2.0}] $vss_left [expr {$vss_y + $vss_width / 2.0}]
    via 1 $ring_x1 $vss_y
    via 2 $ring_x1 $vss_y

    # label the ports on their tracks, in the subcircuit's order
    set index 1
    foreach net {arm arm_b sel dir dir_b out outb gate_n gate_p vmax rail_3v6 vss} {
        lassign [dict get $track_y $net] ty width
        lassign [dict get $spans $net] x1 x2
        um_box [expr {$x1 + 0.2}] [expr {$ty - 0.1}] [expr {$x1 + 0.4}] [expr {$ty + 0.1}]
        label $net c metal3
        port make $index
        incr index
    }

    # write the GDS
    select clear
    gds write $cell.gds
    puts "wrote $cell.gds"
}
