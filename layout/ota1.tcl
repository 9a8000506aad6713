# ota1 layout: folded-cascode OTA of the first integrator

# Device sizes
# w is the finger width and nf the fingers of one device, as in the
# schematic.  XM1, XM3 and XM10/XM11 must keep one w and l, because their
# currents then go as their finger counts.
set ota1_size {
    XM1      {w 8 l 4 nf 3}
    XM2      {w 3 l 0.5 nf 3}
    XM3      {w 8 l 4 nf 24}
    pair     {w 10 l 0.5 nf 40}
    sink     {w 3.5 l 6 nf 12}
    ncascode {w 4 l 1 nf 12}
    source   {w 8 l 4 nf 12}
    pcascode {w 3 l 0.5 nf 12}
}

# Unit orders, n for the foldn side (XM4, XM6, XM8, XM10, XM12)
# Pair and top-source units are two fingers, and the pair's order repeats
# along its row.  The first half of the top sources lies west of XM1 and the
# second half east of it.  Their order has a common centroid and puts one n
# and one p unit at the ends of both halves, because the ends next to XM1
# have no dummy.  Each cascode letter is a cell of its own, and XM2 sits at
# the middle of the PMOS cascodes.
set ota1_order {
    pair    {n p p n}
    source  {n p p n p n p n n p n p}
    cascode {n p p n}
}

# Sink rows, top down, as {centre units}
# Their drain rails swap places from row to row, so list an even number.
set ota1_sink_rows {
    11.985 {n p p n n p}
    5.725  {p n n p p n}
}

# Row centres and supply rails
# Guard rings are 1.5 um apart between NMOS rows and 2.5 um apart where an
# n-well takes part, so the rows must be restacked when a w changes.  The
# west pins follow the pair, the NMOS cascodes and the top sink row.
set ota1_rows {
    vssa_top    2.0
    ncascode    18.805
    pair        29.92
    tail        43.08
    pcascode    52.74
    source      62.4
    vdda_bottom 68.73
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

# m3 risers of a p/n pair at -x and x, drawn over the same span so that
# both nets cross the same rails
proc twin_risers {x ys_n ys_p} {
    set ys [lsort -real [concat $ys_n $ys_p]]
    riser -$x $ys_n
    riser $x $ys_p
    foreach side [list -$x $x] {
        vwire m3 $side [expr {[lindex $ys 0] - 0.3}] [expr {[lindex $ys end] + 0.3}] 0.6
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

# Gate bar over the top (or bottom) contacts of fingers first..last, returns
# the y of its vias.  The m1 is widened away from the diffusion, because the
# contact row alone is too narrow for a via1.  With a list of fingers in vias,
# only those get a via1 and the bar stays on m1.
proc gate_bar {fet first last {vias {}} {side top}} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {[dict get $fet y] + $sign * [dict get $fet pad]}]
    set half [dict get $fet pad_half]
    set x1 [expr {[finger_x $fet $first] - $half}]
    set x2 [expr {[finger_x $fet $last] + $half}]
    set inner [expr {$y - $sign * 0.115}]
    set outer [expr {$y + $sign * 0.205}]
    rect m1 $x1 [expr {min($inner, $outer)}] $x2 [expr {max($inner, $outer)}]
    set y [expr {$y + $sign * 0.045}]
    if {$vias eq {}} {
        for {set j $first} {$j <= $last} {incr j} {
            lappend vias $j
        }
        hwire m2 $y $x1 $x2 0.36
    }
    foreach j $vias {
        via1_column [finger_x $fet $j] $y 0.26
    }
    return $y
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

proc device_size {device key} {
    global ota1_size
    return [dict get $ota1_size $device $key]
}

# Generator parameters for a cell of nf fingers of a device's size
proc fingers {device nf args} {
    return [list w [device_size $device w] l [device_size $device l] nf $nf {*}$args]
}

proc count {list item} {
    return [llength [lsearch -all -exact $list $item]]
}

# Stripe nets for nf fingers alternating between a and b
proc alternate {a b nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $b : $a}]
    }
    return $nets
}

# Drain and source rails spread evenly over the finger width, top down
proc rails {nets w} {
    set pitch [expr {double($w) / [llength $nets]}]
    set height [expr {min($pitch - 0.3, 1.4)}]
    set rails {}
    set k 0
    foreach net $nets {
        dict set rails $net [list [expr {$w / 2.0 - $pitch * ($k + 0.5)}] $height]
        incr k
    }
    return $rails
}

proc rail_y {fet rails net} {
    return [expr {[dict get $fet y] + [lindex [dict get $rails $net] 0]}]
}

proc rail_wire {fet rails net x1 x2} {
    lassign [dict get $rails $net] y height
    hwire m2 [expr {[dict get $fet y] + $y}] $x1 $x2 $height
}

# Cells in a row from west to east, sharing their guard ring sides and
# centred on x = 0.  cells alternates names and generator parameters.
# Each cell is first placed apart from the others, because Magic drops an
# instance that lands exactly on an identical one.
proc place_row {device y cells} {
    set fets {}
    set width 0
    set apart 1000
    foreach {name params} $cells {
        set fet [place_fet $name $device $apart $y $params]
        lappend fets $name $fet
        set width [expr {$width + 2 * [dict get $fet ring_x]}]
        incr apart 1000
    }
    set x [expr {-$width / 2.0}]
    set row {}
    foreach {name fet} $fets {
        set ring [dict get $fet ring_x]
        set x [snap5 [expr {$x + $ring}]]
        set shift [expr {$x - [dict get $fet x]}]
        select cell $name
        move e [snap5 $shift]um
        select clear
        dict set fet x $x
        dict set fet x0 [expr {[dict get $fet x0] + $shift}]
        lappend row $fet
        set x [expr {$x + $ring}]
    }
    return $row
}

# One-finger dummy at a row end, gate, source and drain on the ring's rail
# The stripes reach down on m2 from y_via to the rail at y_rail.
proc tie_end_dummy {fet end y_via y_rail} {
    tie_dummy $fet $end
    set y [dict get $fet y]
    foreach k {0 1} {
        via1_column [stripe_x $fet $k] [expr {$y + $y_via}] 0.3
    }
    rect m2 [expr {[stripe_x $fet 0] - 0.13}] [expr {$y + $y_rail}] \
        [expr {[stripe_x $fet 1] + 0.13}] [expr {$y + $y_via + 0.2}]
}

# Outer ring sides of a row of cells down in m1 to a rail at y
proc ring_sides_to_rail {row y} {
    foreach fet [list [lindex $row 0] [lindex $row end]] sign {-1 1} {
        set x [expr {[dict get $fet x] + $sign * [dict get $fet ring_x]}]
        vwire m1 $x [expr {$y - 0.16}] [expr {[dict get $fet y] - [dict get $fet pad]}] 0.23
        via1_column $x $y 0.26
    }
}

# Substrate tap strip with li and m1 over it
proc ptap_strip {x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    sky130::subconn_draw
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    sky130::mcon_draw
}

proc draw_ota1 {} {
    global ota1_order ota1_sink_rows ota1_rows
    load ota1
    drc off

    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    set rows $ota1_rows

    # Block outline, centred on x = 0
    set west -66.5
    set east 66.5
    set strap 65.25

    # Sizes and orders against each other
    foreach device {XM1 XM3} {
        foreach key {w l} {
            if {[device_size $device $key] != [device_size source $key]} {
                error "$device must have the top sources' $key"
            }
        }
    }
    set order [dict get $ota1_order source]
    if {[count $order n] != [device_size source nf] / 2 || [count $order p] != [count $order n]} {
        error "source order does not give [device_size source nf] fingers a side"
    }
    set order [dict get $ota1_order cascode]
    if {[count $order n] != [count $order p]} {
        error "cascode order is unbalanced"
    }
    if {[llength $ota1_sink_rows] % 4} {
        error "sink rows must come in pairs"
    }
    set units {}
    foreach {y row} $ota1_sink_rows {
        lappend units {*}$row
    }
    if {[count $units n] != [device_size sink nf] / 2 || [count $units p] != [count $units n]} {
        error "sink rows do not give [device_size sink nf] fingers a side"
    }

    # Top sources XM10/XM11 either side of the reference XM1
    # XM1 has an odd finger count, so it takes a diffusion of its own between
    # the two halves, and only the row ends carry dummies.
    set y_sources [dict get $rows source]
    set order [dict get $ota1_order source]
    set half [expr {[llength $order] / 2}]
    set west_units [lrange $order 0 [expr {$half - 1}]]
    set east_units [lrange $order $half end]
    set ref_nf [device_size XM1 nf]
    lassign [place_row $pfet $y_sources [list \
        sources_w [fingers source [expr {2 * [llength $west_units] + 1}]] \
        reference [fingers XM1 $ref_nf] \
        sources_e [fingers source [expr {2 * [llength $east_units] + 1}]]]] \
        west_cell reference east_cell

    # vdda takes the middle rails and the drains the outer ones, so that with
    # ib1 bars over and under the row sourcen and sourcep see alike.  Over
    # XM1 the lower middle rail is mirror.
    set rails [rails {sourcen vdda mirror sourcep} [device_size source w]]
    set lower_vdda [list vdda [dict get $rails mirror]]
    set nets {vdda vdda}
    foreach unit $west_units {
        lappend nets source$unit vdda
    }
    set west_nets $nets
    set nets {vdda}
    foreach unit $east_units {
        lappend nets source$unit vdda
    }
    lappend nets vdda
    foreach cell [list $west_cell $east_cell] nets [list $west_nets $nets] {
        tap_stripes $cell $nets $rails
        tap_stripes $cell $nets $lower_vdda
        rail_wire $cell $lower_vdda vdda [expr {[stripe_x $cell 0] - 0.2}] \
            [expr {[stripe_x $cell [dict get $cell nf]] + 0.2}]
    }
    tap_stripes $reference [alternate mirror vdda $ref_nf] $rails
    tie_dummy $west_cell left
    tie_dummy $east_cell right
    set y_vdda [lindex [dict get $rails vdda] 0]
    tap_ring $west_cell $y_vdda left
    tap_ring $east_cell $y_vdda right
    set west_nf [dict get $west_cell nf]
    set east_nf [dict get $east_cell nf]
    set ring_west [expr {[dict get $west_cell x] - [dict get $west_cell ring_x]}]
    rail_wire $west_cell $rails vdda [expr {$ring_west - 0.3}] [expr {$strap + 0.55}]
    foreach net {sourcen sourcep} {
        rail_wire $west_cell $rails $net [stripe_x $west_cell 2] \
            [stripe_x $east_cell [expr {$east_nf - 2}]]
    }
    rail_wire $reference $rails mirror [expr {[stripe_x $reference 0] - 0.3}] \
        [expr {[stripe_x $reference $ref_nf] + 0.3}]
    foreach side {bottom top} {
        set ib1_top [gate_bar $west_cell 1 [expr {$west_nf - 1}] {} $side]
        gate_bar $reference 0 [expr {$ref_nf - 1}] {} $side
        gate_bar $east_cell 0 [expr {$east_nf - 2}] {} $side
        hwire m2 $ib1_top [finger_x $west_cell 1] [finger_x $east_cell [expr {$east_nf - 2}]] 0.36
    }
    via2 $strap [expr {$y_sources + $y_vdda}]
    set source_rails $rails

    # PMOS cascodes XM12/XM13, XM2 at the centre and dummies at the ends
    # XM2 has no bottom gate contacts, so its stripes run down in m1 past its
    # ring to mirror and ib1 rails under the row.  That makes its ring shorter
    # than its neighbours', so it leaves the contacts of the shared sides to
    # them (their rows of contacts would not line up).
    set y_pcasc [dict get $rows pcascode]
    set order [dict get $ota1_order cascode]
    set cell_nf [expr {[device_size pcascode nf] / [count $order n]}]
    set cells [list pcasc_dummy_w [fingers pcascode 1]]
    set k 0
    foreach side $order {
        if {$k == [llength $order] / 2} {
            lappend cells cascode_bias [fingers XM2 [device_size XM2 nf] botc 0 \
                glc 0 grc 0 viagl 0 viagr 0]
        }
        lappend cells pcasc_$k [fingers pcascode $cell_nf]
        incr k
    }
    lappend cells pcasc_dummy_e [fingers pcascode 1]
    set row [place_row $pfet $y_pcasc $cells]
    set rails [rails {sourcen outn outp sourcep} [device_size pcascode w]]
    set middle [expr {[llength $order] / 2 + 1}]
    set bias [lindex $row $middle]
    set ladder [lreplace [lrange $row 1 end-1] $middle-1 $middle-1]
    foreach fet $ladder side $order {
        tap_stripes $fet [alternate source$side out$side $cell_nf] $rails
        gate_bar $fet 0 [expr {$cell_nf - 1}]
        set vbpc_low [gate_bar $fet 0 [expr {$cell_nf - 1}] {} bottom]
    }
    set cell [lindex $ladder 0]
    set last [lindex $ladder end]
    set rail_x1 [expr {[stripe_x $cell 0] - 0.2}]
    set rail_x2 [expr {[stripe_x $last $cell_nf] + 0.2}]
    foreach net {sourcen outn outp sourcep} {
        rail_wire $cell $rails $net $rail_x1 $rail_x2
    }
    set vbpc_y [gate_bar $bias 0 [expr {[dict get $bias nf] - 1}]]
    hwire m2 $vbpc_y [expr {[finger_x $cell 0] - 0.3}] $east 0.36
    hwire m2 $vbpc_low [expr {[finger_x $cell 0] - 0.3}] \
        [expr {[finger_x $last [expr {$cell_nf - 1}]] + 0.3}] 0.36
    set pcasc_rails $rails
    set pcasc_cell $cell

    # vdda, mirror and ib1 rails under the ring
    # As on the NMOS cascodes, bias bars over and under the row and the supply
    # rail below the ring give sourcen and sourcep the same neighbours.
    set below [expr {$y_pcasc - [dict get $cell ring_bottom]}]
    set vdda_low [expr {$below - 0.55}]
    set mirror_low [expr {$below - 1.2}]
    set ib1_low [expr {$below - 1.85}]
    set y_low [lindex [dict get $rails sourcep] 0]
    tie_end_dummy [lindex $row 0] left $y_low [expr {$vdda_low - $y_pcasc}]
    tie_end_dummy [lindex $row end] right $y_low [expr {$vdda_low - $y_pcasc}]
    ring_sides_to_rail $row $vdda_low
    set dummy_left [expr {[dict get [lindex $row 0] x] - [dict get [lindex $row 0] ring_x]}]
    hwire m2 $vdda_low [expr {$dummy_left - 0.3}] [expr {$strap + 0.55}] 0.36
    via2 $strap $vdda_low
    set k 0
    foreach net [alternate mirror ib1 [dict get $bias nf]] {
        set x [stripe_x $bias $k]
        set y [expr {$net eq "mirror" ? $mirror_low : $ib1_low}]
        vwire m1 $x [expr {$y - 0.16}] [expr {$y_pcasc - [dict get $bias half_w] + 0.1}] 0.23
        via1_column $x $y 0.26
        incr k
    }
    set riser_x 4.5
    set last_mirror [expr {[dict get $bias nf] / 2 * 2}]
    hwire m2 $mirror_low [expr {-$riser_x - 0.3}] [expr {[stripe_x $bias $last_mirror] + 0.2}] 0.36
    hwire m2 $ib1_low [expr {[stripe_x $bias 1] - 0.2}] [expr {$riser_x + 0.3}] 0.36

    # Tail XM3 with end dummies
    set y_tail [dict get $rows tail]
    set tail_nf [expr {[device_size XM3 nf] + 2}]
    set fet [lindex [place_row $pfet $y_tail [list tail [fingers XM3 $tail_nf]]] 0]
    set nets {vdda vdda}
    for {set u 0} {$u < [device_size XM3 nf] / 2} {incr u} {
        lappend nets tail vdda
    }
    lappend nets vdda
    set rails [rails {vdda tail} [device_size XM3 w]]
    tap_stripes $fet $nets $rails
    set y_vdda [lindex [dict get $rails vdda] 0]
    tap_ring $fet $y_vdda
    tie_dummy $fet left
    tie_dummy $fet right
    set ring [dict get $fet ring_x]
    rail_wire $fet $rails vdda [expr {-$ring - 0.3}] [expr {$strap + 0.55}]
    rail_wire $fet $rails tail [stripe_x $fet 2] [stripe_x $fet [expr {$tail_nf - 2}]]
    set ib1_y [gate_bar $fet 1 [expr {$tail_nf - 2}]]
    hwire m2 $ib1_y [finger_x $fet [expr {$tail_nf - 2}]] $east 0.36
    via2 $strap [expr {$y_tail + $y_vdda}]
    set tail_rails $rails
    set tail_fet $fet

    # Input pair XM4/XM5 in two-finger units, n-well on tail
    # XM4 gates rise to inp above the ring and XM5 gates drop to inn below,
    # a mirror image that the drain rails follow.
    set y_pair [dict get $rows pair]
    set pair_nf [expr {2 * [device_size pair nf] + 2}]
    set fet [lindex [place_row $pfet $y_pair [list pair [fingers pair $pair_nf]]] 0]
    set order [dict get $ota1_order pair]
    set nets {tail}
    set gate_y [expr {[dict get $fet ring_top] + 0.6}]
    for {set u 0} {$u < [device_size pair nf]} {incr u} {
        set first [expr {1 + 2 * $u}]
        if {[lindex $order [expr {$u % [llength $order]}]] eq "n"} {
            lappend nets tail foldn
            gate_riser $fet top $first [expr {$first + 1}] [expr {$y_pair + $gate_y}]
        } else {
            lappend nets tail foldp
            gate_riser $fet bottom $first [expr {$first + 1}] [expr {$y_pair - $gate_y}]
        }
    }
    lappend nets tail tail
    set rails [rails {foldn tail foldp} [device_size pair w]]
    tap_stripes $fet $nets $rails
    tap_ring $fet [lindex [dict get $rails tail] 0]
    tie_dummy $fet left
    tie_dummy $fet right
    set ring [dict get $fet ring_x]
    rail_wire $fet $rails tail [expr {-$ring - 0.3}] [expr {$ring + 0.3}]
    foreach net {foldn foldp} {
        rail_wire $fet $rails $net [stripe_x $fet 2] [stripe_x $fet [expr {$pair_nf - 2}]]
    }
    set inp_y [expr {$y_pair + $gate_y}]
    set inn_y [expr {$y_pair - $gate_y}]
    hwire m2 $inp_y $west [expr {[finger_x $fet [expr {$pair_nf - 2}]] + 0.3}] 0.5
    hwire m2 $inn_y $west [expr {[finger_x $fet [expr {$pair_nf - 2}]] + 0.3}] 0.5
    set pair_rails $rails
    set pair_fet $fet

    # NMOS cascodes XM8/XM9, dummies at the ends
    set y_ncasc [dict get $rows ncascode]
    set order [dict get $ota1_order cascode]
    set cell_nf [expr {[device_size ncascode nf] / [count $order n]}]
    set cells [list ncasc_dummy_w [fingers ncascode 1]]
    set k 0
    foreach side $order {
        lappend cells ncasc_$k [fingers ncascode $cell_nf]
        incr k
    }
    lappend cells ncasc_dummy_e [fingers ncascode 1]
    set row [place_row $nfet $y_ncasc $cells]
    set ladder [lrange $row 1 end-1]
    set rails [rails {foldn outn outp foldp} [device_size ncascode w]]
    foreach fet $ladder side $order {
        tap_stripes $fet [alternate fold$side out$side $cell_nf] $rails
        set vbnc_y [gate_bar $fet 0 [expr {$cell_nf - 1}]]
        set vbnc_low [gate_bar $fet 0 [expr {$cell_nf - 1}] {} bottom]
    }
    set cell [lindex $ladder 0]
    set last [lindex $ladder end]
    hwire m2 $vbnc_low [expr {[finger_x $cell 0] - 0.3}] \
        [expr {[finger_x $last [expr {$cell_nf - 1}]] + 0.3}] 0.36

    # vssa rail under the ring
    # vbnc has a bar under the row as well as over it, and the vssa rail sits
    # below the ring, so that foldn and foldp have the same neighbours.
    set y_ring [expr {-[dict get $cell ring_bottom] - 0.55}]
    set y_low [lindex [dict get $rails foldp] 0]
    tie_end_dummy [lindex $row 0] left $y_low $y_ring
    tie_end_dummy [lindex $row end] right $y_low $y_ring
    ring_sides_to_rail $row [expr {$y_ncasc + $y_ring}]
    set rail_x1 [expr {[stripe_x $cell 0] - 0.2}]
    set rail_x2 [expr {[stripe_x $last $cell_nf] + 0.2}]
    foreach net {foldn foldp} {
        rail_wire $cell $rails $net $rail_x1 $rail_x2
    }
    # Both outputs run the full width to load them equally
    foreach net {outn outp} {
        rail_wire $cell $rails $net $west 64.0
    }
    hwire m2 $vbnc_y [expr {[finger_x $cell 0] - 0.3}] $east 0.36
    set ncasc_rails $rails
    set ncasc_cell $cell
    set ncasc_vssa [expr {$y_ncasc + $y_ring}]

    # p+ guard ring round the pair, on vssa
    # It sits between the pair's n-well and sc1 on the west.  Its sides run
    # down to the NMOS cascodes' vssa rail, and the signals cross it on m2.
    # Top and bottom lie at the same distance from the pair's ring.
    set x_guard [expr {[dict get $pair_fet ring_x] + 1.25}]
    set guard_top [expr {$y_pair + [dict get $pair_fet ring_top] + 1.15}]
    set guard_bottom [expr {$y_pair - [dict get $pair_fet ring_bottom] - 1.15}]
    foreach x [list -$x_guard $x_guard] {
        ptap_strip [expr {$x - 0.085}] [expr {$ncasc_vssa - 0.15}] \
            [expr {$x + 0.085}] [expr {$guard_top + 0.085}]
        via1_column $x $ncasc_vssa 0.26
    }
    foreach y [list $guard_bottom $guard_top] {
        ptap_strip [expr {-$x_guard - 0.085}] [expr {$y - 0.085}] \
            [expr {$x_guard + 0.085}] [expr {$y + 0.085}]
    }
    hwire m2 $ncasc_vssa [expr {-$x_guard - 0.3}] [expr {$strap + 0.55}] 0.36
    via2 $strap $ncasc_vssa

    # Grounded m2 over the guard's top and bottom, beside the gate bars from
    # the west edge on, so that inp and inn see the same net outside them
    # rather than the tail's ib1 gates over inp and the vbnc bar under inn
    foreach y [list $guard_bottom $guard_top] {
        hwire m2 $y [expr {$west + 0.3}] [expr {$x_guard + 0.13}] 0.3
        hwire m1 $y [expr {$west + 0.3}] [expr {-$x_guard}] 0.23
        via1_column $x_guard $y 0.26
    }

    # Folding sinks XM6/XM7 over the sink rows
    # Their gates carry the switched-capacitor CMFB node, which is kept small:
    # gate contacts on top only, sources down to the bottom of the ring rather
    # than on an m2 rail over the gates, and narrow drain rails low in the
    # row.  foldn takes the upper drain rail in every other row.
    set cmfb_ys {}
    set fold_ys {foldn {} foldp {}}
    set w [device_size sink w]
    set k 0
    foreach {y units} $ota1_sink_rows {
        set sink_nf [expr {2 * [llength $units] + 2}]
        set fet [lindex [place_row $nfet $y [list sinks_$k \
            [fingers sink $sink_nf botc 0 viagb 100 viagl 0 viagr 0]]] 0]
        set nets {vssa}
        foreach unit $units {
            lappend nets vssa fold$unit
        }
        lappend nets vssa vssa
        set upper [expr {$k % 2 ? "foldp" : "foldn"}]
        set lower [expr {$k % 2 ? "foldn" : "foldp"}]
        set rails [list $upper [list [expr {-$w / 2.0 + 1.5}] 0.5] \
                       $lower [list [expr {-$w / 2.0 + 0.6}] 0.5]]
        tap_stripes $fet $nets $rails
        set sources [lsearch -all -exact $nets vssa]
        stripes_to_ring $fet $sources
        tie_dummy $fet left top
        tie_dummy $fet right top
        set bottom [expr {$y - [dict get $fet ring_bottom]}]
        foreach s $sources {
            via1_column [stripe_x $fet $s] $bottom 0.26
        }
        hwire m2 $bottom [expr {[stripe_x $fet 0] - 0.2}] [expr {$strap + 0.55}] 0.36
        via2 $strap $bottom
        foreach net {foldn foldp} {
            rail_wire $fet $rails $net [stripe_x $fet 2] [stripe_x $fet [expr {$sink_nf - 2}]]
            dict lappend fold_ys $net [rail_y $fet $rails $net]
        }
        lappend cmfb_ys [gate_bar $fet 1 [expr {$sink_nf - 2}] 1]
        incr k
    }
    set cmfb_x [expr {[finger_x $fet 1] - 1.0}]
    hwire m2 [lindex $cmfb_ys 0] $west [finger_x $fet 1] 0.36
    foreach y [lrange $cmfb_ys 1 end] {
        hwire m2 $y $cmfb_x [finger_x $fet 1] 0.36
    }

    # ib1 and mirror
    riser $riser_x [list $ib1_top $ib1_low $ib1_y]
    riser -$riser_x [list [rail_y $reference $source_rails mirror] $mirror_low]

    # sourcen and sourcep
    twin_risers 2 [list [rail_y $west_cell $source_rails sourcen] [rail_y $pcasc_cell $pcasc_rails sourcen]] \
        [list [rail_y $west_cell $source_rails sourcep] [rail_y $pcasc_cell $pcasc_rails sourcep]]

    # outn and outp
    twin_risers 7 [list [rail_y $pcasc_cell $pcasc_rails outn] [rail_y $ncasc_cell $ncasc_rails outn]] \
        [list [rail_y $pcasc_cell $pcasc_rails outp] [rail_y $ncasc_cell $ncasc_rails outp]]

    # tail
    riser 0 [list [rail_y $tail_fet $tail_rails tail] [rail_y $pair_fet $pair_rails tail]]

    # foldn and foldp
    twin_risers 12 \
        [list [rail_y $pair_fet $pair_rails foldn] [rail_y $ncasc_cell $ncasc_rails foldn] \
            {*}[dict get $fold_ys foldn]] \
        [list [rail_y $pair_fet $pair_rails foldp] [rail_y $ncasc_cell $ncasc_rails foldp] \
            {*}[dict get $fold_ys foldp]]

    # cmfb
    riser $cmfb_x $cmfb_ys

    # Supply rails and east straps
    set vssa_top [dict get $rows vssa_top]
    set vdda_bottom [dict get $rows vdda_bottom]
    vwire m3 $strap [expr {$y_tail + [lindex [dict get $tail_rails vdda] 0] - 0.8}] $vdda_bottom 1.5
    vwire m3 $strap $vssa_top [expr {$ncasc_vssa + 0.3}] 1.5
    rect m3 $west $vdda_bottom $east [expr {$vdda_bottom + 2.0}]
    rect m3 $west 0 $east $vssa_top

    # Ports, signals on the west edge and bias on the east
    set edge [expr {$west + 0.25}]
    pin inp m2 $edge $inp_y
    pin inn m2 $edge $inn_y
    pin outp m2 $edge [expr {$y_ncasc + [lindex [dict get $ncasc_rails outp] 0]}]
    pin outn m2 $edge [expr {$y_ncasc + [lindex [dict get $ncasc_rails outn] 0]}]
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
