# ota1 layout: folded-cascode OTA of the first integrator

# Column of via1 cuts, height tall, by the kit's via proc
proc via1_column {x y height} {
    set hh [expr {$height / 2.0}]
    box [snap5 [expr {$x - 0.13}]]um [snap5 [expr {$y - $hh}]]um \
        [snap5 [expr {$x + 0.13}]]um [snap5 [expr {$y + $hh}]]um
    sky130::via1_draw
}

# m3 riser with a via2 at every y listed
proc riser {x ys} {
    set ys [lsort -real $ys]
    vwire m3 $x [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.6
    foreach y $ys {
        via2 $x $y
    }
}

# Generated MOSFET with its diffusion centred on (x, y), guard ring and m1 on
# the ring sides.  The returned dict holds what the wiring needs.  Finger pitch
# and gate contact rows follow the generator's rules (0.145 um from gate to
# diffusion contact, poly contact 0.32 um out on a pfet and 0.275 um on an
# nfet).  Without bottom contacts the generator moves the diffusion down by
# half the saved poly, so the cell is placed that much higher.
proc place_fet {name device x y params} {
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set pitch [expr {$l + 0.29}]
    if {[string match *pfet* $device]} {
        set gate_contact 0.32
    } else {
        set gate_contact 0.275
    }
    set shift 0
    if {[dict exists $params botc] && [dict get $params botc] == 0} {
        set shift [expr {($gate_contact + 0.035) / 2.0}]
    }

    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name guard 1 viagl 100 viagr 100 {*}$params
    set def [instance list celldef $name]
    lassign [cellname property $def FIXED_BBOX] x1 y1 x2 y2
    select cell $name
    move e [snap5 [expr {$x + $x1 * 0.005}]]um
    move n [snap5 [expr {$y + $shift + $y1 * 0.005}]]um
    select clear

    set ring_y [expr {($y2 - $y1) * 0.0025}]
    return [dict create x $x y $y nf $nf pitch $pitch \
        x0 [expr {$x - $nf * $pitch / 2.0}] \
        half_w [expr {$w / 2.0}] \
        pad [expr {$w / 2.0 + $gate_contact}] \
        pad_half [expr {($l - 0.04) / 2.0}] \
        ring_x [expr {($x2 - $x1) * 0.0025}] \
        ring_top [expr {$ring_y + $shift}] \
        ring_bottom [expr {$ring_y - $shift}]]
}

proc stripe_x {fet k} {
    return [expr {[dict get $fet x0] + $k * [dict get $fet pitch]}]
}

proc finger_x {fet j} {
    return [expr {[dict get $fet x0] + ($j + 0.5) * [dict get $fet pitch]}]
}

# Source and drain stripes to m2 rails
# nets names every stripe from the left, and rails gives {y height} of each
# rail about the device centre.  Stripes on nets without a rail stay open.
proc tap_stripes {fet nets rails} {
    set k 0
    foreach net $nets {
        if {[dict exists $rails $net]} {
            lassign [dict get $rails $net] y height
            via1_column [stripe_x $fet $k] [expr {[dict get $fet y] + $y}] \
                [expr {$height - 0.1}]
        }
        incr k
    }
}

# Guard ring sides to the rail at y
proc tap_ring {fet y {sides {left right}}} {
    foreach side $sides {
        set sign [expr {$side eq "left" ? -1 : 1}]
        via1_column [expr {[dict get $fet x] + $sign * [dict get $fet ring_x]}] \
            [expr {[dict get $fet y] + $y}] 0.26
    }
}

# Gate bar over the top contacts of fingers first..last, returns the y of
# its vias.  The m1 is widened towards the ring, because the contact row
# alone is too narrow for a via1.  With a list of fingers in vias, only those
# get a via1 and the bar stays on m1.
proc gate_bar {fet first last {vias {}}} {
    set y [expr {[dict get $fet y] + [dict get $fet pad]}]
    set half [dict get $fet pad_half]
    set x1 [expr {[finger_x $fet $first] - $half}]
    set x2 [expr {[finger_x $fet $last] + $half}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.205}]
    if {$vias eq {}} {
        for {set j $first} {$j <= $last} {incr j} {
            lappend vias $j
        }
        hwire m2 [expr {$y + 0.045}] $x1 $x2 0.36
    }
    foreach j $vias {
        via1_column [finger_x $fet $j] [expr {$y + 0.045}] 0.26
    }
    return [expr {$y + 0.045}]
}

# Gate contacts of fingers first..last out across the ring to a via1 at y
# The ring carries only li on its top and bottom, so the m1 crosses freely.
proc gate_riser {fet side first last y} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set pad [expr {[dict get $fet y] + $sign * [dict get $fet pad]}]
    set half [dict get $fet pad_half]
    set inner [expr {$pad - $sign * 0.115}]
    set outer [expr {$y + $sign * 0.13}]
    rect m1 [expr {[finger_x $fet $first] - $half}] [expr {min($inner, $outer)}] \
        [expr {[finger_x $fet $last] + $half}] [expr {max($inner, $outer)}]
    for {set j $first} {$j <= $last} {incr j} {
        via1_column [finger_x $fet $j] $y 0.26
    }
}

# End dummy shorted to its outer stripe through its top or bottom gate contact
proc tie_dummy {fet end {side bottom}} {
    set nf [dict get $fet nf]
    set y [dict get $fet y]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set pad [expr {$y + $sign * [dict get $fet pad]}]
    set half [dict get $fet pad_half]
    if {$end eq "left"} {
        set xs [stripe_x $fet 0]
        rect m1 [expr {$xs - 0.115}] [expr {$pad - 0.115}] \
            [expr {[finger_x $fet 0] + $half}] [expr {$pad + 0.115}]
    } else {
        set xs [stripe_x $fet $nf]
        rect m1 [expr {[finger_x $fet [expr {$nf - 1}]] - $half}] \
            [expr {$pad - 0.115}] [expr {$xs + 0.115}] [expr {$pad + 0.115}]
    }
    vwire m1 $xs [expr {$pad - $sign * 0.115}] \
        [expr {$y + $sign * ([dict get $fet half_w] - 0.1)}] 0.23
}

# Stripes run down in m1 to the bottom of the guard ring
# Needs the ring's bottom m1 (viagb) and no bottom gate contacts.
proc stripes_to_ring {fet stripes} {
    set y [dict get $fet y]
    set bottom [expr {$y - [dict get $fet ring_bottom]}]
    foreach k $stripes {
        vwire m1 [stripe_x $fet $k] $bottom [expr {$y - [dict get $fet half_w] + 0.1}] 0.23
    }
}

proc draw_ota1 {} {
    load ota1
    drc off

    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8

    # Block outline, centred on x = 0
    set west -66.5
    set east 66.5
    set strap 65.25

    # Row centres, bottom up
    # Guard rings are 1.5 um apart between NMOS rows and 2.5 um apart where an
    # n-well takes part.
    set vssa_top 2.0
    set y_sinks_b 5.725
    set y_sinks_a 11.985
    set y_ncasc 18.805
    set y_pair 29.92
    set y_tail 43.08
    set y_pcasc 52.74
    set y_sources 62.4
    set vdda_bottom 68.73

    # Two-finger units in ABBA order, 1 on the n side
    set abba {1 0 0 1}

    # Top sources XM10/XM11 beside the reference XM1
    # XM1 has an odd finger count, so it sits at the west end where its
    # dummy can be shorted on mirror.
    set fet [place_fet sources $pfet 0 $y_sources {w 8 l 4 nf 29}]
    set nets {mirror mirror vdda mirror vdda}
    for {set u 0} {$u < 12} {incr u} {
        lappend nets [expr {[lindex $abba [expr {$u % 4}]] ? "sourcen" : "sourcep"}] vdda
    }
    lappend nets vdda
    set rails {vdda {2.85 1.2} sourcen {0.95 1.2} sourcep {-0.95 1.2} mirror {-2.85 1.2}}
    tap_stripes $fet $nets $rails
    tap_ring $fet 2.85
    tie_dummy $fet left
    tie_dummy $fet right
    set ring [dict get $fet ring_x]
    hwire m2 [expr {$y_sources + 2.85}] [expr {-$ring - 0.3}] [expr {$strap + 0.55}] 1.2
    hwire m2 [expr {$y_sources + 0.95}] [stripe_x $fet 5] [stripe_x $fet 27] 1.2
    hwire m2 [expr {$y_sources - 0.95}] [stripe_x $fet 5] [stripe_x $fet 27] 1.2
    hwire m2 [expr {$y_sources - 2.85}] [expr {[stripe_x $fet 0] - 0.3}] -17.5 1.2
    set ib1_top [gate_bar $fet 1 27]
    via2 $strap [expr {$y_sources + 2.85}]

    # PMOS cascodes XM12/XM13 as ABBA cells, XM2 to the west
    # The cells share their guard ring sides.  cell_x is half a six-finger
    # cell and 1.755 um half the three-finger XM2.
    set cell_x 2.94
    set ladder {}
    foreach {name x side} [list pcasc_na [expr {-3 * $cell_x}] n pcasc_pa [expr {-$cell_x}] p \
                               pcasc_pb $cell_x p pcasc_nb [expr {3 * $cell_x}] n] {
        set fet [place_fet $name $pfet $x $y_pcasc {w 3 l 0.5 nf 6}]
        tap_stripes $fet [list source$side out$side source$side out$side source$side out$side source$side] \
            {sourcen {1.125 0.5} outn {0.375 0.5} outp {-0.375 0.5} sourcep {-1.125 0.5}}
        gate_bar $fet 0 5
        lappend ladder $fet
    }
    set fet [place_fet cascode_bias $pfet [expr {-4 * $cell_x - 1.755}] $y_pcasc {w 3 l 0.5 nf 3}]
    tap_stripes $fet {mirror ib1 mirror ib1} {mirror {1.125 0.5} ib1 {-1.125 0.5}}
    gate_bar $fet 0 2
    set bias_left [expr {[dict get $fet x] - [dict get $fet ring_x]}]
    tap_ring $fet -1.9 left
    tap_ring [lindex $ladder end] -1.9 right
    set rail_x1 [expr {[stripe_x [lindex $ladder 0] 0] - 0.2}]
    set rail_x2 [expr {[stripe_x [lindex $ladder end] 6] + 0.2}]
    foreach {y} {1.125 0.375 -0.375 -1.125} {
        hwire m2 [expr {$y_pcasc + $y}] $rail_x1 $rail_x2 0.5
    }
    set bias_x2 [expr {[stripe_x $fet 3] + 0.2}]
    hwire m2 [expr {$y_pcasc + 1.125}] -18.3 $bias_x2 0.5
    hwire m2 [expr {$y_pcasc - 1.125}] -20.3 $bias_x2 0.5
    set vbpc_y [expr {$y_pcasc + [dict get $fet pad] + 0.045}]
    hwire m2 $vbpc_y [expr {[finger_x $fet 0] - 0.3}] $east 0.36
    hwire m2 [expr {$y_pcasc - 1.9}] [expr {$bias_left - 0.3}] [expr {$strap + 0.55}] 0.36
    via2 $strap [expr {$y_pcasc - 1.9}]

    # Tail XM3 with end dummies
    set fet [place_fet tail $pfet 0 $y_tail {w 8 l 4 nf 26}]
    set nets {vdda}
    for {set u 0} {$u < 12} {incr u} {
        lappend nets vdda tail
    }
    lappend nets vdda vdda
    tap_stripes $fet $nets {vdda {2.0 1.6} tail {-2.0 1.6}}
    tap_ring $fet 2.0
    tie_dummy $fet left
    tie_dummy $fet right
    set ring [dict get $fet ring_x]
    hwire m2 [expr {$y_tail + 2.0}] [expr {-$ring - 0.3}] [expr {$strap + 0.55}] 1.6
    hwire m2 [expr {$y_tail - 2.0}] [stripe_x $fet 2] [stripe_x $fet 24] 1.6
    set ib1_y [gate_bar $fet 1 24]
    hwire m2 $ib1_y [finger_x $fet 24] $east 0.36
    via2 $strap [expr {$y_tail + 2.0}]

    # Input pair XM4/XM5 in ABBA units, n-well on tail
    # XM4 gates rise to inp above the ring and XM5 gates drop to inn below,
    # a mirror image that the drain rails follow.
    set fet [place_fet pair $pfet 0 $y_pair {w 10 l 0.5 nf 82}]
    set nets {tail}
    set gate_y [expr {[dict get $fet ring_top] + 0.6}]
    for {set u 0} {$u < 40} {incr u} {
        set first [expr {1 + 2 * $u}]
        if {[lindex $abba [expr {$u % 4}]]} {
            lappend nets tail foldn
            gate_riser $fet top $first [expr {$first + 1}] [expr {$y_pair + $gate_y}]
        } else {
            lappend nets tail foldp
            gate_riser $fet bottom $first [expr {$first + 1}] [expr {$y_pair - $gate_y}]
        }
    }
    lappend nets tail tail
    tap_stripes $fet $nets {foldn {2.5 1.4} tail {0 1.4} foldp {-2.5 1.4}}
    tap_ring $fet 0
    tie_dummy $fet left
    tie_dummy $fet right
    set ring [dict get $fet ring_x]
    hwire m2 $y_pair [expr {-$ring - 0.3}] [expr {$ring + 0.3}] 1.4
    hwire m2 [expr {$y_pair + 2.5}] [stripe_x $fet 2] [stripe_x $fet 80] 1.4
    hwire m2 [expr {$y_pair - 2.5}] [stripe_x $fet 2] [stripe_x $fet 80] 1.4
    set inp_y [expr {$y_pair + $gate_y}]
    set inn_y [expr {$y_pair - $gate_y}]
    hwire m2 $inp_y $west [expr {[finger_x $fet 80] + 0.3}] 0.5
    hwire m2 $inn_y $west [expr {[finger_x $fet 80] + 0.3}] 0.5

    # NMOS cascodes XM8/XM9 as ABBA cells
    set cell_x 4.44
    set ladder {}
    foreach {name x side} [list ncasc_na [expr {-3 * $cell_x}] n ncasc_pa [expr {-$cell_x}] p \
                               ncasc_pb $cell_x p ncasc_nb [expr {3 * $cell_x}] n] {
        set fet [place_fet $name $nfet $x $y_ncasc {w 4 l 1 nf 6}]
        tap_stripes $fet [list fold$side out$side fold$side out$side fold$side out$side fold$side] \
            {foldn {1.5 0.7} outn {0.5 0.7} outp {-0.5 0.7} foldp {-1.5 0.7}}
        gate_bar $fet 0 5
        lappend ladder $fet
    }
    tap_ring [lindex $ladder 0] -2.2 left
    tap_ring [lindex $ladder end] -2.2 right
    set rail_x1 [expr {[stripe_x [lindex $ladder 0] 0] - 0.2}]
    set rail_x2 [expr {[stripe_x [lindex $ladder end] 6] + 0.2}]
    hwire m2 [expr {$y_ncasc + 1.5}] $rail_x1 $rail_x2 0.7
    hwire m2 [expr {$y_ncasc - 1.5}] $rail_x1 $rail_x2 0.7
    # Both outputs run the full width to load them equally
    hwire m2 [expr {$y_ncasc + 0.5}] $west 64.0 0.7
    hwire m2 [expr {$y_ncasc - 0.5}] $west 64.0 0.7
    set ring_left [expr {[dict get [lindex $ladder 0] x] - [dict get [lindex $ladder 0] ring_x]}]
    hwire m2 [expr {$y_ncasc - 2.2}] [expr {$ring_left - 0.3}] [expr {$strap + 0.55}] 0.36
    via2 $strap [expr {$y_ncasc - 2.2}]
    set vbnc_y [expr {$y_ncasc + [dict get $fet pad] + 0.045}]
    hwire m2 $vbnc_y [expr {[finger_x [lindex $ladder 0] 0] - 0.3}] $east 0.36

    # Folding sinks XM6/XM7 in two rows, ABBA above and BAAB below
    # Their gates carry the switched-capacitor CMFB node, which is kept small:
    # gate contacts on top only, sources down to the bottom of the ring rather
    # than on an m2 rail over the gates, and narrow drain rails.
    set cmfb_ys {}
    set sources {0 1 3 5 7 9 11 13 14}
    foreach {name y first} [list sinks_a $y_sinks_a 0 sinks_b $y_sinks_b 1] {
        set fet [place_fet $name $nfet 0 $y {w 3.5 l 6 nf 14 botc 0 viagb 100 viagl 0 viagr 0}]
        set nets {vssa}
        for {set u 0} {$u < 6} {incr u} {
            set side [expr {[lindex $abba [expr {$u % 4}]] ^ $first}]
            lappend nets vssa [expr {$side ? "foldn" : "foldp"}]
        }
        lappend nets vssa vssa
        tap_stripes $fet $nets {foldn {-0.25 0.5} foldp {-1.15 0.5}}
        stripes_to_ring $fet $sources
        tie_dummy $fet left top
        tie_dummy $fet right top
        set bottom [expr {$y - [dict get $fet ring_bottom]}]
        foreach k $sources {
            via1_column [stripe_x $fet $k] $bottom 0.26
        }
        hwire m2 $bottom [expr {[stripe_x $fet 0] - 0.2}] [expr {$strap + 0.55}] 0.36
        via2 $strap $bottom
        hwire m2 [expr {$y - 0.25}] [stripe_x $fet 2] [stripe_x $fet 12] 0.5
        hwire m2 [expr {$y - 1.15}] [stripe_x $fet 2] [stripe_x $fet 12] 0.5
        lappend cmfb_ys [gate_bar $fet 1 12 1]
    }
    set cmfb_x [expr {[finger_x $fet 1] - 1.0}]
    hwire m2 [lindex $cmfb_ys 0] $west [finger_x $fet 1] 0.36
    hwire m2 [lindex $cmfb_ys 1] $cmfb_x [finger_x $fet 1] 0.36

    # ib1 and mirror
    riser -20 [list $ib1_top [expr {$y_pcasc - 1.125}] $ib1_y]
    riser -18 [list [expr {$y_sources - 2.85}] [expr {$y_pcasc + 1.125}]]

    # sourcen and sourcep
    riser -2 [list [expr {$y_sources + 0.95}] [expr {$y_pcasc + 1.125}]]
    riser 2 [list [expr {$y_sources - 0.95}] [expr {$y_pcasc - 1.125}]]

    # outn and outp
    riser -7 [list [expr {$y_pcasc + 0.375}] [expr {$y_ncasc + 0.5}]]
    riser 7 [list [expr {$y_pcasc - 0.375}] [expr {$y_ncasc - 0.5}]]

    # tail
    riser 0 [list [expr {$y_tail - 2.0}] $y_pair]

    # foldn and foldp
    riser -12 [list [expr {$y_pair + 2.5}] [expr {$y_ncasc + 1.5}] \
        [expr {$y_sinks_a - 0.25}] [expr {$y_sinks_b - 0.25}]]
    riser 12 [list [expr {$y_pair - 2.5}] [expr {$y_ncasc - 1.5}] \
        [expr {$y_sinks_a - 1.15}] [expr {$y_sinks_b - 1.15}]]

    # cmfb
    riser $cmfb_x $cmfb_ys

    # Supply rails and east straps
    vwire m3 $strap [expr {$y_tail + 1.2}] $vdda_bottom 1.5
    vwire m3 $strap $vssa_top [expr {$y_ncasc - 1.9}] 1.5
    rect m3 $west $vdda_bottom $east [expr {$vdda_bottom + 2.0}]
    rect m3 $west 0 $east $vssa_top

    # Ports, signals on the west edge and bias on the east
    set edge [expr {$west + 0.25}]
    pin inp m2 $edge $inp_y
    pin inn m2 $edge $inn_y
    pin outp m2 $edge [expr {$y_ncasc - 0.5}]
    pin outn m2 $edge [expr {$y_ncasc + 0.5}]
    pin cmfb m2 $edge [lindex $cmfb_ys 0]
    set edge [expr {$east - 0.25}]
    pin ib1 m2 $edge $ib1_y
    pin vbpc m2 $edge $vbpc_y
    pin vbnc m2 $edge $vbnc_y
    pin vdda m3 $edge [expr {$vdda_bottom + 1.0}]
    pin vssa m3 $edge [expr {$vssa_top / 2.0}]

    select clear
    box 0 0 0 0
}

