# First integrator layout, ota1 and sc1, from the sky130 device generators

# drawing helpers

proc snap5 {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap5 $x0]um [snap5 $y0]um [snap5 $x1]um [snap5 $y1]um
    paint $layer
}

proc cbox {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Via pads carry the extra end-of-line overlap on one axis: m1 along the
# strip it lands on (dir v) or across a gate pad (dir h), m2 always along y.
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {cbox m1 $x $y 0.26 0.32} else {cbox m1 $x $y 0.32 0.26}
    cbox m2 $x $y 0.26 0.32
    cbox via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    cbox m2 $x $y 0.28 0.37
    cbox m3 $x $y 0.34 0.34
    cbox via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    cbox m3 $x $y 0.38 0.38
    cbox m4 $x $y 0.34 0.34
    cbox via3 $x $y 0.32 0.32
}

proc via4 {x y} {
    cbox m4 $x $y 1.3 1.3
    cbox m5 $x $y 1.6 1.6
    cbox via4 $x $y 1.18 1.18
}

proc stack {x y lo hi} {
    for {set k $lo} {$k < $hi} {incr k} {
        via$k $x $y
    }
}

proc vwire {layer x y0 y1 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y0, $y1)}] \
        [expr {$x + $w / 2.0}] [expr {max($y0, $y1)}]
}

proc hwire {layer y x0 x1 w} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $w / 2.0}] \
        [expr {max($x0, $x1)}] [expr {$y + $w / 2.0}]
}

proc pin {name layer x y} {
    box [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    label $name c $layer
    port make
}

# The generators put the cell's bounding box corner at the box, so the new
# instance is moved until its centre (the device origin) sits at x y.
proc place {name model x y args} {
    box [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    move e [expr {round($x / 0.005 - ($x0 + $x1) / 2.0)}]i
    move n [expr {round($y / 0.005 - ($y0 + $y1) / 2.0)}]i
    select clear
}

# Switch bank: gate channel, nfet row, source/drain channel, pfet row, gate
# channel, bottom up. Each net has a met3 track in its channel, reached by
# met2 stubs, and nets in more than one channel are joined by met4 risers
# east of the rows. A device is {name model w l drain gate source}; a
# source or drain on the row's supply goes straight to the guard-ring rail.
# bank_tracks draws the tracks once every x that reaches them is known.
# Track pitch 0.8 um, device pitch 2.3 um, nfet l = 0.15 um only.

proc bank {x0 ysd nrow prow pshift sdnets anets bnets xvss xvdd} {
    set pitch 0.8
    set geo [dict create]

    set ytop_n [expr {$ysd - 1.0}]
    set wmax 0
    foreach dev $nrow {set wmax [expr {max($wmax, [lindex $dev 2])}]}
    set ybot_n [expr {$ytop_n - $wmax - 1.68}]
    set k 0
    foreach net $anets {
        dict set geo a.$net [expr {$ybot_n - 1.0 - $pitch * $k}]
        incr k
    }
    set k 0
    foreach net $sdnets {
        dict set geo sd.$net [expr {$ysd + $pitch * $k}]
        incr k
    }
    set ybot_p [expr {$ysd + $pitch * ([llength $sdnets] - 1) + 1.0}]
    set wmax 0
    foreach dev $prow {set wmax [expr {max($wmax, [lindex $dev 2])}]}
    set ytop_p [expr {$ybot_p + $wmax + 1.84}]
    set k 0
    foreach net $bnets {
        dict set geo b.$net [expr {$ytop_p + 1.0 + $pitch * $k}]
        incr k
    }

    # nfet row, guard rings aligned at the top
    set xc $x0
    foreach dev $nrow {
        lassign $dev name model w l dnet gnet snet
        set x [expr {$xc + 1.0}]
        set y [expr {$ytop_n - $w / 2.0 - 0.84}]
        place $name $model $x $y w $w l $l nf 1 topc 0 botc 1 viagt 100
        set off [expr {$l / 2.0 + 0.145}]
        set yv [expr {$ytop_n - 0.885}]
        foreach xt [list [expr {$x - $off}] [expr {$x + $off}]] net [list $dnet $snet] {
            if {$net eq "vssa"} {
                rect m1 [expr {$xt - 0.115}] [expr {$ytop_n - 0.8}] \
                    [expr {$xt + 0.115}] [expr {$ytop_n - 0.2}]
            } else {
                set yt [dict get $geo sd.$net]
                via1 $xt $yv
                vwire m2 $xt $yv $yt 0.26
                via2 $xt $yt
                dict lappend geo xs.sd.$net $xt
            }
        }
        set yg [expr {$y - $w / 2.0 - 0.12}]
        set yt [dict get $geo a.$gnet]
        via1 $x $yg h
        vwire m2 $x $yg $yt 0.26
        via2 $x $yt
        dict lappend geo xs.a.$gnet $x
        set xc [expr {$xc + 2.3}]
    }
    set xend_n $xc
    rect m1 [expr {$xvss - 0.3}] [expr {$ytop_n - 0.325}] $xend_n [expr {$ytop_n - 0.095}]
    cbox m1 $xvss [expr {$ytop_n - 0.21}] 0.6 0.6
    cbox via1 $xvss [expr {$ytop_n - 0.21}] 0.26 0.26

    # pfet row, guard rings aligned at the bottom, one shared n-well. The
    # pfets sit half a pitch off the nfets, so stubs from the two rows never
    # share an x in the source/drain channel.
    set xc [expr {$x0 + 1.15 + 2.3 * $pshift}]
    foreach dev $prow {
        lassign $dev name model w l dnet gnet snet
        set x [expr {$xc + 1.0}]
        set y [expr {$ybot_p + $w / 2.0 + 0.92}]
        place $name $model $x $y w $w l $l nf 1 topc 1 botc 0 viagb 100
        set off [expr {$l / 2.0 + 0.145}]
        set yv [expr {$ybot_p + 0.94}]
        foreach xt [list [expr {$x - $off}] [expr {$x + $off}]] net [list $dnet $snet] {
            if {$net eq "vdda"} {
                rect m1 [expr {$xt - 0.115}] [expr {$ybot_p + 0.2}] \
                    [expr {$xt + 0.115}] [expr {$ybot_p + 0.8}]
            } else {
                set yt [dict get $geo sd.$net]
                via1 $xt $yv
                vwire m2 $xt $yv $yt 0.26
                via2 $xt $yt
                dict lappend geo xs.sd.$net $xt
            }
        }
        set yg [expr {$y + $w / 2.0 + 0.14}]
        set yt [dict get $geo b.$gnet]
        via1 $x $yg h
        vwire m2 $x $yg $yt 0.26
        via2 $x $yt
        dict lappend geo xs.b.$gnet $x
        set xc [expr {$xc + 2.3}]
    }
    set xend_p $xc
    rect nwell [expr {$x0 + 1.15 + 2.3 * $pshift - 0.16}] $ybot_p [expr {$xend_p + 0.16}] $ytop_p
    rect m1 [expr {$xvdd - 0.3}] [expr {$ybot_p + 0.15}] $xend_p [expr {$ybot_p + 0.38}]
    cbox m1 $xvdd [expr {$ybot_p + 0.265}] 0.6 0.6
    cbox via1 $xvdd [expr {$ybot_p + 0.265}] 0.26 0.26

    # risers for nets found in more than one channel
    set xr [expr {max($xend_n, $xend_p) + 1.0}]
    set nets [lsort -unique [concat $sdnets $anets $bnets]]
    foreach net $nets {
        set ys {}
        foreach ch {sd a b} {
            if {[dict exists $geo $ch.$net]} {lappend ys [dict get $geo $ch.$net]}
        }
        if {[llength $ys] < 2} continue
        vwire m4 $xr [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
        foreach yt $ys {via3 $xr $yt}
        foreach ch {sd a b} {
            if {[dict exists $geo $ch.$net]} {dict lappend geo xs.$ch.$net $xr}
        }
        set xr [expr {$xr + 0.8}]
    }
    dict set geo nets.sd $sdnets
    dict set geo nets.a $anets
    dict set geo nets.b $bnets

    dict set geo xfree $xr
    dict set geo ybot [expr {$ybot_n - 1.0 - $pitch * [llength $anets]}]
    dict set geo ytop [expr {$ytop_p + 1.0 + $pitch * [llength $bnets]}]
    return $geo
}

# Height of a bank above its lowest source/drain track
proc bank_rise {sdnets prow bnets} {
    set wmax 0
    foreach dev $prow {set wmax [expr {max($wmax, [lindex $dev 2])}]}
    return [expr {0.8 * ([llength $sdnets] - 1) + 1.0 + $wmax + 1.84 + 1.0 \
        + 0.8 * [llength $bnets]}]
}

# Depth of a bank below its lowest source/drain track
proc bank_drop {nrow anets} {
    set wmax 0
    foreach dev $nrow {set wmax [expr {max($wmax, [lindex $dev 2])}]}
    return [expr {1.0 + $wmax + 1.68 + 1.0 + 0.8 * [llength $anets]}]
}

# Each track runs from the first to the last x that reaches it.
proc bank_tracks {geo} {
    foreach ch {sd a b} {
        foreach net [dict get $geo nets.$ch] {
            set xs [dict get $geo xs.$ch.$net]
            hwire m3 [dict get $geo $ch.$net] [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] 0.4
        }
    }
}

# MIM capacitor edges, from the generator's placement point: bottom of the
# top-plate met4, and the bottom-plate met4 strip on the east side
proc mim_geo {x y w l} {
    set hb [expr {($w + 1.86) / 2.0}]
    return [dict create \
        top_y0 [expr {$y - $l / 2.0 + 0.195}] \
        strip_x [expr {$x + $hb - 0.26}] \
        strip_y0 [expr {$y - $l / 2.0 - 0.14}]]
}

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

proc draw_sc1 {} {
    load sc1
    drc off

    # supply straps on the west edge
    set xvss 1.5
    set xvdd 3.5
    set x0 6.0

    # top-plate, reset and CMFB switches under the middle of the array,
    # p and n halves mirrored. The output reset switch is drawn as two
    # halves, which keeps both rows low.
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set south_n [list \
        [list XMc5n $nlvt 1 0.15 vcm p2 crpl] \
        [list XMc1n $nlvt 1 0.15 outp p1 crpl] \
        [list XMc3n $nlvt 1 0.15 cmfb p1 crpr] \
        [list XMc7n $nlvt 1 0.15 vbcm p2 crpr] \
        [list XMzp  $nfet 1 0.15 vgp rst vcmi] \
        [list XMsp  $nfet 2 0.15 vgp p2 tp] \
        [list XMon1 $nlvt 2 0.15 outp rst outn] \
        [list XMts  $nfet 2 0.15 tp p1 tn] \
        [list XMon2 $nlvt 2 0.15 outn rst outp] \
        [list XMsn  $nfet 2 0.15 tn p2 vgn] \
        [list XMzn  $nfet 1 0.15 vcmi rst vgn] \
        [list XMc8n $nlvt 1 0.15 crnr p2 vbcm] \
        [list XMc4n $nlvt 1 0.15 crnr p1 cmfb] \
        [list XMc2n $nlvt 1 0.15 crnl p1 outn] \
        [list XMc6n $nlvt 1 0.15 crnl p2 vcm]]
    set south_p [list \
        [list XMc5p $plvt 2 0.35 vcm p2b crpl] \
        [list XMc1p $plvt 2 0.35 outp p1b crpl] \
        [list XMc3p $plvt 2 0.35 cmfb p1b crpr] \
        [list XMc7p $plvt 2 0.35 vbcm p2b crpr] \
        [list XMop1 $plvt 4 0.35 outp rstb outn] \
        [list XMop2 $plvt 4 0.35 outn rstb outp] \
        [list XMc8p $plvt 2 0.35 crnr p2b vbcm] \
        [list XMc4p $plvt 2 0.35 crnr p1b cmfb] \
        [list XMc2p $plvt 2 0.35 crnl p1b outn] \
        [list XMc6p $plvt 2 0.35 crnl p2b vcm]]
    # p and n nets see matching neighbours (vcm and vbcm are quiet)
    set south_sd {crpr crpl outp cmfb outn crnl crnr vcm vgp tp vcmi tn vgn vbcm}
    set south_a {p1 p2 rst}
    set south_b {p1b p2b rstb}

    # reference and input transmission gates west of the array, with the
    # two reference selectors in a bank of their own above them
    set tg_n [list \
        [list XMinp $nlvt 8 0.15 vinp p1d bp] \
        [list XMrpn1 $nlvt 4 0.15 refp selhi bp] \
        [list XMrpn2 $nlvt 4 0.15 refn sello bp] \
        [list XMrnn2 $nlvt 4 0.15 bn sello refp] \
        [list XMrnn1 $nlvt 4 0.15 bn selhi refn] \
        [list XMinn $nlvt 8 0.15 bn p1d vinn]]
    set tg_p [list \
        [list XMipp $plvt 16 0.35 vinp p1db bp] \
        [list XMrpp1 $plvt 8 0.35 refp nah1 bp] \
        [list XMrpp2 $plvt 8 0.35 refn nal1 bp] \
        [list XMrnp2 $plvt 8 0.35 bn nal1 refp] \
        [list XMrnp1 $plvt 8 0.35 bn nah1 refn] \
        [list XMipn $plvt 16 0.35 bn p1db vinn]]
    set tg_sd {vinp bp refp refn bn vinn}
    set sel_n [list \
        [list XMah5 $nfet 1 0.15 sah1 d vssa] \
        [list XMah4 $nfet 1 0.15 nah1 p2d sah1] \
        [list XMah8 $nfet 1 0.15 selhi nah1 vssa] \
        [list XMal8 $nfet 1 0.15 sello nal1 vssa] \
        [list XMal4 $nfet 1 0.15 nal1 p2d sal1] \
        [list XMal5 $nfet 1 0.15 sal1 db vssa]]
    set sel_p [list \
        [list XMah2 $pfet 1 0.15 nah1 d vdda] \
        [list XMah1 $pfet 1 0.15 nah1 p2d vdda] \
        [list XMah7 $pfet 2 0.15 selhi nah1 vdda] \
        [list XMal7 $pfet 2 0.15 sello nal1 vdda] \
        [list XMal1 $pfet 1 0.15 nal1 p2d vdda] \
        [list XMal2 $pfet 1 0.15 nal1 db vdda]]
    set sel_sd {sah1 nah1 selhi sello nal1 sal1}
    set sel_b {d p2d nah1 nal1 db}

    # Array pitch: bottom plates 1.34 um apart across (capm.11, and the
    # 1.2 um bottom-plate spacing of the KLayout deck), rows further apart
    # for the bottom-plate channels. The array sits just above the switch
    # bank under it.
    set xpitch 19.0
    set ypitch 20.0
    set ysd_s [expr {2.0 + [bank_drop $south_n $south_a]}]
    set ytop_s [expr {$ysd_s + [bank_rise $south_sd $south_p $south_b]}]
    set ay [expr {ceil(($ytop_s + 1.5 + 8.1) * 10) / 10.0}]

    # Bottom-plate tracks in the channels between array rows, as offsets
    # from the row below. Channel 2 carries bp and bn west; the others carry
    # outp and outn east. A met3 tab must end 1.34 um from the capacitor it
    # passes, so channels fed from above (0, 1) sit high, channels fed from
    # below (3, 4) sit low, and outp and outn stay as far apart as that allows.
    set chy [dict create 2.bp 9.55 2.bn 10.45 \
        0.outp 9.5 0.outn 11.2  1.outp 9.5 1.outn 11.2 \
        3.outp 8.75 3.outn 10.5  4.outp 8.75 4.outn 10.5]
    set ybp [expr {$ay + 2 * $ypitch + [dict get $chy 2.bp]}]
    set ybn [expr {$ay + 2 * $ypitch + [dict get $chy 2.bn]}]

    set ysd [expr {$ybp - 1.5 - 0.8 * ([llength $tg_sd] - 1)}]
    set tg [bank $x0 $ysd $tg_n $tg_p 0 $tg_sd {p1d selhi sello} {p1db nah1 nal1} \
        $xvss $xvdd]
    set ysd [expr {[dict get $tg ytop] + 1.0 + [bank_drop $sel_n $sel_b]}]
    set sel [bank $x0 $ysd $sel_n $sel_p 0 $sel_sd $sel_b $sel_b $xvss $xvdd]

    # selector outputs up to the gate tracks of the transmission gates
    set xr [dict get $sel xfree]
    foreach {net ch} {selhi a sello a nah1 b nal1 b} {
        set y0 [dict get $sel sd.$net]
        set y1 [dict get $tg $ch.$net]
        vwire m4 $xr $y0 $y1 0.4
        via3 $xr $y0
        via3 $xr $y1
        dict lappend sel xs.sd.$net $xr
        dict lappend tg xs.$ch.$net $xr
        set xr [expr {$xr + 0.8}]
    }

    # bp and bn drop from the array channel onto the gate bank's tracks; bn
    # turns first so that the two met4 jogs never cross
    set xjbn [expr {$xr + 0.2}]
    set xjbp [expr {$xjbn + 0.8}]
    foreach net {bp bn} xj [list $xjbp $xjbn] ya [list $ybp $ybn] {
        set yt [dict get $tg sd.$net]
        vwire m4 $xj $yt [expr {$ya + 0.2}] 0.4
        via3 $xj $yt
        dict lappend tg xs.sd.$net $xj
    }

    # array west edge 2.5 um past the jogs (capm.11 from the track ends). The
    # met5 output buses run over the east dummy column, clear of its met4.
    set ax [expr {round(($xjbp + 2.5 + 8.83) * 10) / 10.0}]
    set xe1 [expr {$ax + 5 * $xpitch - 4.0}]
    set xe2 [expr {$xe1 + 3.2}]
    set xeast [expr {$ax + 5 * $xpitch + 9.3}]

    set xsouth [expr {$ax + 2.5 * $xpitch - 2.3 * [llength $south_n] / 2.0}]
    set south [bank $xsouth $ysd_s $south_n $south_p 2 $south_sd $south_a $south_b \
        $xvss $xvdd]

    # Cs1/Ci1 array: 4 x 4 core of 0.5 pF units in a ring of dummies.
    # Rows bottom up; I/S = Ci1/Cs1, p/n = side. Each side's Cs1 and Ci1
    # units are point-symmetric about the centre, and the n side is the
    # p side mirrored about the vertical axis.
    set core {
        {Ip In Ip In}
        {In Sp Sn Ip}
        {Ip Sn Sp In}
        {In Ip In Ip}
    }
    set plates {Ip {vgp outp} In {vgn outn} Sp {tp bp} Sn {tn bn}}
    # A via4 must not sit on the capacitor contact, so the contact is kept to
    # the east 5% of each unit and a met4 bar across the middle of every
    # unit carries the via4 landings. Plain met4 over the plate extracts as
    # top-to-bottom coupling that the capm layer in fact shields, so the bar
    # is kept small and the same in every unit.
    set unit 15.8
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            set x [expr {$ax + $xpitch * $i}]
            set y [expr {$ay + $ypitch * $j}]
            place XC${i}${j} sky130_fd_pr__cap_mim_m3_1 $x $y w $unit l $unit ccov -5
            rect m4 [expr {$x - 7.1}] [expr {$y - 0.65}] [expr {$x + 6.4}] [expr {$y + 0.65}]
            if {$i == 0 || $i == 5 || $j == 0 || $j == 5} {
                # dummy: top plate shorted to the bottom-plate strip
                rect m4 [expr {$x + 6.9}] [expr {$y - 7.0}] [expr {$x + 8.4}] [expr {$y + 7.0}]
            }
        }
    }

    # dummy ring bottom plates joined in met3, and tied to vssa
    for {set k 0} {$k < 5} {incr k} {
        foreach j {0 5} {
            set x [expr {$ax + $xpitch * $k}]
            set y [expr {$ay + $ypitch * $j}]
            rect m3 [expr {$x + 8.7}] [expr {$y - 3.0}] [expr {$x + $xpitch - 8.7}] [expr {$y + 3.0}]
        }
        foreach i {0 5} {
            set x [expr {$ax + $xpitch * $i}]
            set y [expr {$ay + $ypitch * $k}]
            rect m3 [expr {$x - 3.0}] [expr {$y + 8.0}] [expr {$x + 3.0}] [expr {$y + $ypitch - 8.0}]
        }
    }
    hwire m3 [expr {$ay + $ypitch}] [expr {$xvss - 0.5}] [expr {$ax - 8.5}] 1.0
    via2 $xvss [expr {$ay + $ypitch}]

    # bottom plates: met3 tabs into the channels, met4 tracks. Channel k
    # lies above core row k-1 (rows counted from 0). Tabs from below sit
    # 4 um left of the unit centre, tabs from above 2 um right, so they
    # never overlap.
    set reach {
        {down down down down}
        {down up up down}
        {up down down up}
        {up up up up}
    }
    set xmin [dict create]
    set xmax [dict create]
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 4} {incr c} {
            set kind [lindex $core $r $c]
            set net [lindex [dict get $plates $kind] 1]
            set x [expr {$ax + $xpitch * ($c + 1)}]
            set y [expr {$ay + $ypitch * ($r + 1)}]
            set ch [expr {[lindex $reach $r $c] eq "up" ? $r + 1 : $r}]
            set yt [expr {$ay + $ypitch * $ch + [dict get $chy $ch.$net]}]
            if {[lindex $reach $r $c] eq "up"} {
                set xt [expr {$x - 4.0}]
                vwire m3 $xt [expr {$y + 8.0}] [expr {$yt + 0.19}] 0.6
            } else {
                set xt [expr {$x + 2.0}]
                vwire m3 $xt [expr {$y - 8.0}] [expr {$yt - 0.19}] 0.6
            }
            via3 $xt $yt
            set key $ch.$net
            if {![dict exists $xmin $key]} {
                dict set xmin $key $xt
                dict set xmax $key $xt
            }
            dict set xmin $key [expr {min([dict get $xmin $key], $xt)}]
            dict set xmax $key [expr {max([dict get $xmax $key], $xt)}]
        }
    }
    foreach ch {0 1 3 4} {
        set ylo [expr {$ay + $ypitch * $ch + [dict get $chy $ch.outp]}]
        set yhi [expr {$ay + $ypitch * $ch + [dict get $chy $ch.outn]}]
        hwire m4 $ylo [expr {[dict get $xmin $ch.outp] - 0.3}] $xe1 0.4
        via4 $xe1 [expr {$ylo - 0.45}]
        hwire m4 $yhi [expr {[dict get $xmin $ch.outn] - 0.3}] $xe2 0.4
        via4 $xe2 [expr {$yhi + 0.45}]
    }
    hwire m4 $ybp $xjbp [expr {[dict get $xmax 2.bp] + 0.3}] 0.4
    hwire m4 $ybn $xjbn [expr {[dict get $xmax 2.bn] + 0.3}] 0.4

    # output buses from the top channel down to the switch tracks
    set ysp [dict get $south sd.outp]
    set ysn [dict get $south sd.outn]
    vwire m5 $xe1 [expr {$ysp - 0.8}] [expr {$ay + 4 * $ypitch + [dict get $chy 4.outp] + 0.35}] 1.6
    vwire m5 $xe2 [expr {$ysn - 0.8}] [expr {$ay + 4 * $ypitch + [dict get $chy 4.outn] + 1.25}] 1.6
    stack $xe1 $ysp 3 5
    stack $xe2 $ysn 3 5
    dict lappend south xs.sd.outp $xe1
    dict lappend south xs.sd.outn $xe2

    # top plates: one met5 track per net over each column, via4 onto the
    # plates, landing on the switch tracks below the array
    for {set c 0} {$c < 4} {incr c} {
        set x [expr {$ax + $xpitch * ($c + 1)}]
        set nets {}
        for {set r 0} {$r < 4} {incr r} {
            set net [lindex [dict get $plates [lindex $core $r $c]] 0]
            if {$net ni $nets} {lappend nets $net}
        }
        set k 0
        foreach net $nets {
            set xt [expr {$x - 6.4 + 3.2 * $k}]
            set ytop 0
            for {set r 0} {$r < 4} {incr r} {
                if {[lindex [dict get $plates [lindex $core $r $c]] 0] ne $net} continue
                set y [expr {$ay + $ypitch * ($r + 1)}]
                via4 $xt $y
                set ytop $y
            }
            set yl [dict get $south sd.$net]
            vwire m5 $xt [expr {$yl - 0.8}] [expr {$ytop + 0.8}] 1.6
            stack $xt $yl 3 5
            dict lappend south xs.sd.$net $xt
            incr k
        }
    }

    # CMFB capacitors west of the array, above the switch tracks they use:
    # p on the left, n on the right, Cr under Cc. The Cc risers pass beside
    # the narrower Cr.
    set colw 11.86
    set xleft [expr {$x0 + $colw / 2.0}]
    set xright [expr {$xleft + $colw + 1.5}]
    set ycr [expr {$ysd_s + 0.8 * ([llength $south_sd] - 1) + 2.4 + 7.1 / 2.0}]
    set ycc [expr {$ycr + 7.1 / 2.0 + 0.2 + 1.5 + 0.2 + 5.0}]
    set caps [list \
        [list XCrp $xleft $ycr 7.1 crpl crpr 0.0] \
        [list XCrn $xright $ycr 7.1 crnl crnr 0.0] \
        [list XCcp $xleft $ycc 10 outp cmfb -5.0] \
        [list XCcn $xright $ycc 10 outn cmfb -5.0]]
    foreach cap $caps {
        lassign $cap name x y w tnet bnet dx
        place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $w
        set g [mim_geo $x $y $w $w]
        set yt [dict get $south sd.$tnet]
        vwire m4 [expr {$x + $dx}] [dict get $g top_y0] [expr {$yt - 0.2}] 0.6
        via3 [expr {$x + $dx}] $yt
        dict lappend south xs.sd.$tnet [expr {$x + $dx}]
        set xs [dict get $g strip_x]
        set yt [dict get $south sd.$bnet]
        vwire m4 $xs [dict get $g strip_y0] [expr {$yt - 0.2}] 0.48
        via3 $xs $yt
        dict lappend south xs.sd.$bnet $xs
    }

    # supply straps, bottom to top of the switch banks
    set ybase [expr {[dict get $south ybot] - 0.5}]
    set yroof [expr {[dict get $sel ytop] + 0.5}]
    vwire m2 $xvss $ybase $yroof 1.0
    vwire m2 $xvdd $ybase $yroof 1.0

    # ports: switch inputs on the track ends, the OTA side on the east edge.
    # Tracks go in first, since a label takes the top layer under it.
    foreach net {vgp vgn outp outn cmfb} {
        dict lappend south xs.sd.$net [expr {$xeast + 0.2}]
    }
    set y2 [expr {[dict get $sel b.db] + 0.8}]
    hwire m3 $y2 [expr {$x0 - 1.0}] [expr {$x0 + 1.0}] 0.4
    bank_tracks $tg
    bank_tracks $sel
    bank_tracks $south

    pin vssa m2 $xvss [expr {$ybase + 0.5}]
    pin vdda m2 $xvdd [expr {$ybase + 0.5}]
    foreach {group ch net} {
        tg sd vinp  tg sd vinn  tg sd refp  tg sd refn
        tg a p1d  tg b p1db  sel a d  sel a db  sel a p2d
        south sd vcm  south sd vbcm  south sd vcmi
        south a p1  south a p2  south a rst
        south b p1b  south b p2b  south b rstb
    } {
        set geo [set $group]
        set x [expr {[tcl::mathfunc::min {*}[dict get $geo xs.$ch.$net]] - 0.2}]
        pin $net m3 $x [dict get $geo $ch.$net]
    }
    foreach net {vgp vgn outp outn cmfb} {
        pin $net m3 [expr {$xeast + 0.2}] [dict get $south sd.$net]
    }
    # p2db drives nothing here; it gets a stub of its own to carry the label
    pin p2db m3 [expr {$x0 - 0.8}] $y2
}

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build layout]

draw_ota1
gds write [file join $root build layout ota1.gds]

draw_sc1
gds write [file join $root build layout sc1.gds]
quit -noprompt
