# sc1 layout: Cs1/Ci1 array, switches and SC-CMFB of the first integrator

# Array. Units are square MIMs (15.8 um is 0.5 pF) in a 4 x 4 core inside a
# ring of dummies. Core rows bottom up, I/S for Ci1/Cs1 and p/n for the
# side; the core must read the same mirrored left to right with p and n
# swapped. reach sends each core unit's bottom plate to the channel above
# (up) or below (down) it, and chy places each channel's tracks above the
# channel floor.
set sc1_unit 15.8
set sc1_core {
    {Ip In Ip In}
    {In Sp Sn Ip}
    {Ip Sn Sp In}
    {In Ip In Ip}
}
set sc1_reach {
    {down down down down}
    {down up up down}
    {up down down up}
    {up up up up}
}
set sc1_chy {2.bp 1.65 2.bn 2.55 0.outp 1.6 0.outn 3.3 1.outp 1.6 1.outn 3.3
    3.outp 0.85 3.outn 2.6 4.outp 0.85 4.outn 2.6}

# CMFB capacitor sides, and the short side of their dummies, um
set sc1_cc 10
set sc1_cr 7.1
set sc1_cmfb_dummy 5

# Switch w and l, um
set sc1_switch {
    top    {2 0.15}
    zero   {1 0.15}
    shortn {2 0.15}
    shortp {4 0.35}
    cmfbn  {1 0.15}
    cmfbp  {2 0.35}
    inputn {8 0.15}
    inputp {16 0.35}
    refn   {4 0.15}
    refp   {8 0.35}
}

# ota1 abuts sc1's east edge with its origin this far above sc1's (a
# negative value puts it below). Heights of ota1's west-edge pins (m2),
# keyed by the sc1 net that meets each, and of its supply rails (m3), in
# ota1's own y.
set sc1_ota_dy -5.5
set sc1_ota_pins {vgn 36.35 vgp 23.49 outn 19.30 outp 18.30 cmfb 14.05}
set sc1_ota_rails {vssa {0 2.0} vdda {68.73 70.73}}

# Switch bank: gate channel, nfet row, source/drain channel, pfet row, gate
# channel, bottom up. Each net has a met3 track in its channel, reached by
# met2 stubs, and nets in more than one channel are joined by met4 risers
# east of the rows. A device is {name model w l drain gate source}; a
# source or drain on the row's supply goes straight to the guard-ring rail.
# bank_tracks draws the tracks once every x that reaches them is known.
# Track pitch 0.8 um, device pitch 2.3 um, nfet l = 0.15 um only. A "-" in
# a row leaves its slot empty.

proc bank {x0 ysd nrow prow pshift sdnets anets bnets xvss xvdd} {
    set pitch 0.8
    set geo [dict create]

    set ytop_n [expr {$ysd - 1.0}]
    set wmax 0
    foreach dev $nrow {if {$dev ne "-"} {set wmax [expr {max($wmax, [lindex $dev 2])}]}}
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
    foreach dev $prow {if {$dev ne "-"} {set wmax [expr {max($wmax, [lindex $dev 2])}]}}
    set ytop_p [expr {$ybot_p + $wmax + 1.84}]
    set k 0
    foreach net $bnets {
        dict set geo b.$net [expr {$ytop_p + 1.0 + $pitch * $k}]
        incr k
    }

    # nfet row, guard rings aligned at the top
    set xc $x0
    foreach dev $nrow {
        if {$dev eq "-"} {
            set xc [expr {$xc + 2.3}]
            continue
        }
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
        if {$dev eq "-"} {
            set xc [expr {$xc + 2.3}]
            continue
        }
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
    foreach dev $prow {if {$dev ne "-"} {set wmax [expr {max($wmax, [lindex $dev 2])}]}}
    return [expr {0.8 * ([llength $sdnets] - 1) + 1.0 + $wmax + 1.84 + 1.0 \
        + 0.8 * [llength $bnets]}]
}

# Depth of a bank below its lowest source/drain track
proc bank_drop {nrow anets} {
    set wmax 0
    foreach dev $nrow {if {$dev ne "-"} {set wmax [expr {max($wmax, [lindex $dev 2])}]}}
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

# Flip a placed cell left to right about its own centre
proc flip_cell {name} {
    select cell $name
    sideways
    select clear
}

# A rectangle given as x offsets from xc, mirrored when s is -1
proc mrect {layer xc s dx0 y0 dx1 y1} {
    set xa [expr {$xc + $s * $dx0}]
    set xb [expr {$xc + $s * $dx1}]
    rect $layer [expr {min($xa, $xb)}] $y0 [expr {max($xa, $xb)}] $y1
}

# One switch of the given role: {name model w l drain gate source}
proc sized_switch {role name model dnet gnet snet} {
    global sc1_switch
    lassign [dict get $sc1_switch $role] w l
    return [list $name $model $w $l $dnet $gnet $snet]
}

proc draw_sc1 {} {
    global sc1_unit sc1_core sc1_reach sc1_chy sc1_cc sc1_cr sc1_cmfb_dummy
    global sc1_ota_dy sc1_ota_pins sc1_ota_rails
    load sc1
    drc off

    # the core must be its own mirror with p and n swapped
    set swap {Ip In In Ip Sp Sn Sn Sp}
    foreach row $sc1_core {
        set mirror [lmap kind [lreverse $row] {dict get $swap $kind}]
        if {$mirror ne $row} {error "sc1 core row {$row} is not mirrored p to n"}
    }

    # supply straps on the west edge
    set xvss 1.5
    set xvdd 3.5
    set x0 6.0

    # Top-plate, reset and CMFB switches under the middle of the array,
    # p and n halves mirrored. The output reset switch is drawn as two
    # halves, which keeps both rows low. An empty slot each side, and the
    # reset switches' vcmi ends, keep the stubs of the switched CMFB nets
    # away from the summing nodes' stubs.
    set nfet sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set south_n [list \
        [sized_switch cmfbn XMc5n $nlvt vcm p2 crpl] \
        [sized_switch cmfbn XMc1n $nlvt outp p1 crpl] \
        [sized_switch cmfbn XMc3n $nlvt cmfb p1 crpr] \
        [sized_switch cmfbn XMc7n $nlvt vbcm p2 crpr] \
        - \
        [sized_switch zero XMzp $nfet vcmi rst vgp] \
        [sized_switch top XMsp $nfet vgp p2 tp] \
        [sized_switch shortn XMon1 $nlvt outp rst outn] \
        [sized_switch top XMts $nfet tp p1 tn] \
        [sized_switch shortn XMon2 $nlvt outp rst outn] \
        [sized_switch top XMsn $nfet tn p2 vgn] \
        [sized_switch zero XMzn $nfet vgn rst vcmi] \
        - \
        [sized_switch cmfbn XMc8n $nlvt crnr p2 vbcm] \
        [sized_switch cmfbn XMc4n $nlvt crnr p1 cmfb] \
        [sized_switch cmfbn XMc2n $nlvt crnl p1 outn] \
        [sized_switch cmfbn XMc6n $nlvt crnl p2 vcm]]
    set south_p [list \
        [sized_switch cmfbp XMc5p $plvt vcm p2b crpl] \
        [sized_switch cmfbp XMc1p $plvt outp p1b crpl] \
        [sized_switch cmfbp XMc3p $plvt cmfb p1b crpr] \
        [sized_switch cmfbp XMc7p $plvt vbcm p2b crpr] \
        [sized_switch shortp XMop1 $plvt outp rstb outn] \
        [sized_switch shortp XMop2 $plvt outp rstb outn] \
        [sized_switch cmfbp XMc8p $plvt crnr p2b vbcm] \
        [sized_switch cmfbp XMc4p $plvt crnr p1b cmfb] \
        [sized_switch cmfbp XMc2p $plvt crnl p1b outn] \
        [sized_switch cmfbp XMc6p $plvt crnl p2b vcm]]
    # Source/drain tracks bottom up: vcmi, the summing group between two
    # vssa shields, the CMFB group over it, then vcm and vbcm, which XMc5-XMc8
    # switch onto Cr in every p2. Each group reads the same top down with p
    # and n swapped, so every p/n twin has the mirror of its twin's
    # neighbours. A stub's length follows its track's height, and the
    # summing order keeps the two sides' stubs within one pitch of each
    # other in XMsp and XMsn. tp and tn float in p1 at a level that follows
    # the input common mode, so what matters most is that they see the
    # same capacitance to everything that stays put: with tp and tn in the
    # middle that difference is 0.1 fF, against 0.3 to 0.8 fF for the
    # other orders. The n side goes low, so that the east exits (pin heights set by ota1)
    # can jog in m2 without crossing.
    set south_shields {vssa1 vssa2 vssa3}
    set south_sd {vcmi vssa1 vgn tp tn vgp vssa2 crnr crnl outn cmfb outp crpl crpr vssa3
        vcm vbcm}
    set south_a {p1 p2 rst}
    set south_b {p1b p2b rstb}

    # reference and input transmission gates west of the array, with the
    # two reference selectors in a bank of their own above them
    set tg_n [list \
        [sized_switch inputn XMinp $nlvt vinp p1d bp] \
        [sized_switch refn XMrpn1 $nlvt refp selhi bp] \
        [sized_switch refn XMrpn2 $nlvt refn sello bp] \
        [sized_switch refn XMrnn2 $nlvt bn sello refp] \
        [sized_switch refn XMrnn1 $nlvt bn selhi refn] \
        [sized_switch inputn XMinn $nlvt bn p1d vinn]]
    # The pfets straddle the nfets' axis with the middle slot empty, so
    # the two rows mirror about one axis and still sit half a pitch apart.
    set tg_p [list \
        [sized_switch inputp XMipp $plvt vinp p1db bp] \
        [sized_switch refp XMrpp1 $plvt refp nah1 bp] \
        [sized_switch refp XMrpp2 $plvt refn nal1 bp] \
        - \
        [sized_switch refp XMrnp2 $plvt bn nal1 refp] \
        [sized_switch refp XMrnp1 $plvt bn nah1 refn] \
        [sized_switch inputp XMipn $plvt bn p1db vinn]]
    # Supply tracks at both edges of the channel screen the signal tracks,
    # whose heights differ p to n, from the gates of the rows.
    set tg_sd {vssa_t refp vinp bp bn vinn refn vdda_t}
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
    set half [expr {$sc1_unit / 2.0}]
    set edge [expr {$half + 0.93}]
    set xpitch [expr {$sc1_unit + 3.2}]
    set ypitch [expr {$sc1_unit + 4.2}]
    set ncore [llength $sc1_core]
    set nside [expr {$ncore + 2}]
    set ysd_s [expr {2.0 + [bank_drop $south_n $south_a]}]
    set ytop_s [expr {$ysd_s + [bank_rise $south_sd $south_p $south_b]}]
    set ay [expr {ceil(($ytop_s + 1.7 + $half) * 10) / 10.0}]

    # Bottom-plate tracks in the channels between array rows. Channel 2
    # carries bp and bn west; the others carry outp and outn east. A met3
    # tab must end 1.34 um from the capacitor it passes, so channels fed
    # from above (0, 1) sit high, channels fed from below (3, 4) sit low,
    # and outp and outn stay as far apart as that allows.
    set chy [dict create]
    dict for {key offset} $sc1_chy {dict set chy $key [expr {$half + $offset}]}
    set ybp [expr {$ay + 2 * $ypitch + [dict get $chy 2.bp]}]
    set ybn [expr {$ay + 2 * $ypitch + [dict get $chy 2.bn]}]

    set ysd [expr {$ybp - 1.5 - 0.8 * ([llength $tg_sd] - 1)}]
    set tg [bank $x0 $ysd $tg_n $tg_p -1 $tg_sd {vssa_a p1d selhi sello} \
        {p1db nah1 nal1} $xvss $xvdd]
    set ysd [expr {[dict get $tg ytop] + 1.0 + [bank_drop $sel_n $sel_b]}]
    set sel [bank $x0 $ysd $sel_n $sel_p 0 $sel_sd $sel_b $sel_b $xvss $xvdd]

    # Selector outputs up to the gate tracks of the transmission gates, kept
    # clear of the n side's outer input switch
    set xr [expr {[dict get $sel xfree] + 3.0}]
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

    # A grounded met4 screen stands between the selector risers and the bp
    # and bn jogs, which the risers would otherwise see at unequal
    # distances. It hangs from a vssa track in the gate channel.
    set ya [dict get $tg a.vssa_a]
    dict lappend tg xs.a.vssa_a $xvss $xr
    via2 $xvss $ya
    via3 $xr $ya
    vwire m4 $xr $ya [expr {max($ybp, $ybn) + 0.6}] 0.4

    # bp and bn drop from the array channel onto the gate bank's tracks; bn
    # turns first so that the two met4 jogs never cross
    set xjbn [expr {$xr + 1.0}]
    set xjbp [expr {$xjbn + 0.8}]
    foreach net {bp bn} xj [list $xjbp $xjbn] ya [list $ybp $ybn] {
        set yt [dict get $tg sd.$net]
        vwire m4 $xj $yt [expr {$ya + 0.2}] 0.4
        via3 $xj $yt
        dict lappend tg xs.sd.$net $xj
    }
    foreach net {vssa_t vdda_t} xs [list $xvss $xvdd] {
        dict lappend tg xs.sd.$net $xs $xjbp
        via2 $xs [dict get $tg sd.$net]
    }

    # CMFB group columns: dummy, p, n, dummy. Its west edge is the array's
    # west limit too.
    set colw [expr {$sc1_cc + 1.86}]
    set dumw [expr {$sc1_cmfb_dummy + 1.86}]
    set xdw [expr {$x0 + $dumw / 2.0}]
    set xleft [expr {$xdw + $dumw / 2.0 + 1.5 + $colw / 2.0}]
    set xright [expr {$xleft + $colw + 1.5}]
    set xde [expr {$xright + $colw / 2.0 + 1.5 + $dumw / 2.0}]
    set xcmfb [expr {$xde + $dumw / 2.0}]

    # Array west edge 2.5 um past the jogs (capm.11 from the track ends). The
    # met5 output buses run over the east dummy column, clear of its met4.
    # The east edge leaves room for a vdda rail beside the array.
    set ax [expr {round((max($xjbp + 2.5, $xcmfb + 1.5) + $edge) * 10) / 10.0}]
    set xlast [expr {$ax + ($nside - 1) * $xpitch}]
    set axis [expr {$ax + ($nside - 1) * $xpitch / 2.0}]
    set xe1 [expr {$xlast - 4.0}]
    set xe2 [expr {$xe1 + 3.2}]
    set xeast [expr {$xlast + $edge + 2.8}]

    # switch bank centred on the array's axis, so the two halves mirror
    set xsouth [expr {$axis - 1.0 - 2.3 * ([llength $south_n] - 1) / 2.0}]
    set pshift [expr {([llength $south_n] - [llength $south_p] - 1) / 2}]
    set south [bank $xsouth $ysd_s $south_n $south_p $pshift $south_sd $south_a $south_b \
        $xvss $xvdd]

    # A grounded met2 post in each empty slot of the nfet row, from the
    # row's vssa rail up through the summing group, screens the summing
    # stubs from the switched CMFB stubs beside them.
    set k 0
    foreach dev $south_n {
        if {$dev eq "-"} {
            set x [expr {$xsouth + 1.0 + 2.3 * $k}]
            set ybase [expr {$ysd_s - 1.21}]
            via1 $x $ybase
            vwire m2 $x $ybase [dict get $south sd.vssa2] 0.26
            foreach net {vssa1 vssa2} {
                via2 $x [dict get $south sd.$net]
                dict lappend south xs.sd.$net $x
            }
        }
        incr k
    }

    # Cs1/Ci1 array. The east half is the west half mirrored, units flipped
    # too, so every top-plate track has its twin at the same distance from
    # the axis. A via4 must not sit on the capacitor contact, so the
    # contact is kept to the outer 5% of each unit and a met4 bar across the
    # middle of every unit carries the via4 landings. Plain met4 over the
    # plate extracts as top-to-bottom coupling that the capm layer in fact
    # shields, so the bar is kept small and the same in every unit.
    set last [expr {$nside - 1}]
    for {set i 0} {$i < $nside} {incr i} {
        set s [expr {2 * $i < $last ? 1 : -1}]
        for {set j 0} {$j < $nside} {incr j} {
            set x [expr {$ax + $xpitch * $i}]
            set y [expr {$ay + $ypitch * $j}]
            place XC${i}${j} sky130_fd_pr__cap_mim_m3_1 $x $y w $sc1_unit l $sc1_unit ccov -5
            if {$s < 0} {flip_cell XC${i}${j}}
            mrect m4 $x $s [expr {-$half + 0.8}] [expr {$y - 0.65}] [expr {$half - 1.5}] [expr {$y + 0.65}]
            if {$i == 0 || $i == $last || $j == 0 || $j == $last} {
                # dummy: top plate shorted to the bottom-plate strip
                mrect m4 $x $s [expr {$half - 1.0}] [expr {$y - $half + 0.9}] \
                    [expr {$half + 0.5}] [expr {$y + $half - 0.9}]
            }
        }
    }

    # dummy ring bottom plates joined in met3, and tied to vssa
    for {set k 0} {$k < $last} {incr k} {
        foreach j [list 0 $last] {
            set x [expr {$ax + $xpitch * $k}]
            set y [expr {$ay + $ypitch * $j}]
            rect m3 [expr {$x + $half + 0.8}] [expr {$y - 3.0}] \
                [expr {$x + $xpitch - $half - 0.8}] [expr {$y + 3.0}]
        }
        foreach i [list 0 $last] {
            set x [expr {$ax + $xpitch * $i}]
            set y [expr {$ay + $ypitch * $k}]
            rect m3 [expr {$x - 3.0}] [expr {$y + $half + 0.1}] \
                [expr {$x + 3.0}] [expr {$y + $ypitch - $half - 0.1}]
        }
    }
    hwire m3 [expr {$ay + $ypitch}] [expr {$xvss - 0.5}] [expr {$ax - $half - 0.6}] 1.0
    via2 $xvss [expr {$ay + $ypitch}]

    # Bottom plates: met3 tabs into the channels, met4 tracks. Channel k
    # lies above core row k-1 (rows counted from 0). Tabs from below sit
    # 4 um inward of the unit centre, tabs from above 2 um outward, so they
    # never overlap.
    set xmin [dict create]
    set xmax [dict create]
    set plates {Ip {vgp outp} In {vgn outn} Sp {tp bp} Sn {tn bn}}
    for {set r 0} {$r < $ncore} {incr r} {
        for {set c 0} {$c < $ncore} {incr c} {
            set s [expr {2 * $c < $ncore - 1 ? 1 : -1}]
            set kind [lindex $sc1_core $r $c]
            set net [lindex [dict get $plates $kind] 1]
            set x [expr {$ax + $xpitch * ($c + 1)}]
            set y [expr {$ay + $ypitch * ($r + 1)}]
            set up [expr {[lindex $sc1_reach $r $c] eq "up"}]
            set ch [expr {$up ? $r + 1 : $r}]
            set yt [expr {$ay + $ypitch * $ch + [dict get $chy $ch.$net]}]
            if {$up} {
                set xt [expr {$x - 4.0 * $s}]
                vwire m3 $xt [expr {$y + $half + 0.1}] [expr {$yt + 0.19}] 0.6
            } else {
                set xt [expr {$x + 2.0 * $s}]
                vwire m3 $xt [expr {$y - $half - 0.1}] [expr {$yt - 0.19}] 0.6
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
    set ychan [expr {$ay + $ncore * $ypitch}]
    vwire m5 $xe1 [expr {$ysp - 0.8}] [expr {$ychan + [dict get $chy $ncore.outp] + 0.35}] 1.6
    vwire m5 $xe2 [expr {$ysn - 0.8}] [expr {$ychan + [dict get $chy $ncore.outn] + 1.25}] 1.6
    stack $xe1 $ysp 3 5
    stack $xe2 $ysn 3 5
    dict lappend south xs.sd.outp $xe1
    dict lappend south xs.sd.outn $xe2

    # Top plates: one met5 track per net over each column, via4 onto the
    # plates, landing on the switch tracks below the array. West columns
    # take their nets in the order met going up; east columns copy their
    # mirror column with p and n swapped.
    # Every drop runs down to the lowest summing track, whichever track it
    # lands on, so that tp and tn (and vgp and vgn) carry the same length of
    # met5 over the shield.
    set ydrop [expr {min([dict get $south sd.tp], [dict get $south sd.tn], \
        [dict get $south sd.vgp], [dict get $south sd.vgn]) - 0.8}]
    set order [dict create]
    set landings {}
    for {set c 0} {$c < $ncore} {incr c} {
        set nets {}
        if {2 * $c < $ncore - 1} {
            for {set r 0} {$r < $ncore} {incr r} {
                set net [lindex [dict get $plates [lindex $sc1_core $r $c]] 0]
                if {$net ni $nets} {lappend nets $net}
            }
        } else {
            set nets [lmap net [dict get $order [expr {$ncore - 1 - $c}]] \
                {string map {p n n p} $net}]
        }
        dict set order $c $nets
    }
    for {set c 0} {$c < $ncore} {incr c} {
        set s [expr {2 * $c < $ncore - 1 ? 1 : -1}]
        set x [expr {$ax + $xpitch * ($c + 1)}]
        set k 0
        foreach net [dict get $order $c] {
            set xt [expr {$x + $s * (-$half + 1.5 + 3.2 * $k)}]
            set ytop 0
            for {set r 0} {$r < $ncore} {incr r} {
                if {[lindex [dict get $plates [lindex $sc1_core $r $c]] 0] ne $net} continue
                set y [expr {$ay + $ypitch * ($r + 1)}]
                via4 $xt $y
                set ytop $y
            }
            set yl [dict get $south sd.$net]
            vwire m5 $xt $ydrop [expr {$ytop + 0.8}] 1.6
            stack $xt $yl 3 5
            lappend landings $xt $yl
            dict lappend south xs.sd.$net $xt
            incr k
        }
    }

    # vbcm runs the whole width of the pfet row, 1.5 um past the end
    # devices on both sides, and screens their gates from the tracks below
    set xprow [expr {$xsouth + 1.15 + 2.3 * $pshift}]
    dict lappend south xs.sd.vbcm [expr {$xprow - 0.5}] \
        [expr {$xprow + 2.3 * [llength $south_p] + 0.2}]

    # Clock feeds: the pfet gate tracks run on west under the shield, past
    # the first column's top-plate tracks, and drop on met4 risers to the
    # south edge. There they cross only the CMFB tracks. The risers keep
    # 12 um from the first column's vgp track: at 2.6 um, p1b took 110 aF
    # more into vgp than into vgn.
    set xfirst [expr {$ax + $xpitch - $half + 1.5}]
    set k 0
    foreach net $south_b {
        set xr [expr {$xfirst - 12.0 - 0.8 * $k}]
        set yt [dict get $south b.$net]
        vwire m4 $xr [dict get $south ybot] $yt 0.4
        via3 $xr $yt
        dict lappend south xs.b.$net $xr
        dict set south feed.$net $xr
        incr k
    }

    # Shield: grounded met4 over the whole channel, the pfet row and its
    # gate channel, under the top-plate tracks, joined to the bottom
    # dummies' top plates. It keeps the top-plate tracks' drops, whose
    # lengths differ p to n, from the switched stubs that rise through the
    # summing group, and opens only round each drop's via4 (0.4 um, the
    # spacing to wide met4). Every opening is closed all round, the lowest
    # too.
    set ybot_p [expr {[dict get $south sd.[lindex $south_sd end]] + 1.0}]
    set ysh [expr {$ay - $half + 1.0}]
    rect m4 [expr {$xfirst - 11.4}] [expr {$ydrop - 1.0}] \
        [expr {$xsouth + 2.3 * [llength $south_n] + 0.5}] $ysh
    foreach {xt yl} $landings {
        box [snap5 [expr {$xt - 1.05}]]um [snap5 [expr {$yl - 1.05}]]um \
            [snap5 [expr {$xt + 1.05}]]um [snap5 [expr {$yl + 1.05}]]um
        erase m4
        stack $xt $yl 3 5
    }
    set yfloor [dict get $south ybot]

    # CMFB capacitors west of the array, above the switch tracks they use:
    # p on the left, n on the right, Cr under Cc. The Cc risers pass beside
    # the narrower Cr.
    set ycr [expr {$ysd_s + 0.8 * ([llength $south_sd] - 1) + 2.4 + $sc1_cr / 2.0}]
    set ycc [expr {$ycr + $sc1_cr / 2.0 + 1.9 + $sc1_cc / 2.0}]
    # The n column is the p column mirrored, units and risers alike.
    set caps [list \
        [list XCrp $xleft 1 $ycr $sc1_cr crpl crpr 0.0] \
        [list XCrn $xright -1 $ycr $sc1_cr crnl crnr 0.0] \
        [list XCcp $xleft 1 $ycc $sc1_cc outp cmfb [expr {-$sc1_cc / 2.0}]] \
        [list XCcn $xright -1 $ycc $sc1_cc outn cmfb [expr {-$sc1_cc / 2.0}]]]
    foreach cap $caps {
        lassign $cap name x s y w tnet bnet dx
        place $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $w
        if {$s < 0} {flip_cell $name}
        set g [mim_geo $x $y $w $w]
        set yt [dict get $south sd.$tnet]
        set xt [expr {$x + $s * $dx}]
        vwire m4 $xt [dict get $g top_y0] [expr {$yt - 0.2}] 0.6
        via3 $xt $yt
        dict lappend south xs.sd.$tnet $xt
        set xs [expr {$x + $s * ([dict get $g strip_x] - $x)}]
        set yt [dict get $south sd.$bnet]
        vwire m4 $xs [dict get $g strip_y0] [expr {$yt - 0.2}] 0.48
        via3 $xs $yt
        dict lappend south xs.sd.$bnet $xs
    }

    # Dummies west, east and north of the CMFB capacitors, narrow ones, with
    # both plates on vssa; the south side is where the risers leave. The
    # bottom plates are joined in met3 and tied to the vssa strap.
    set d $sc1_cmfb_dummy
    set ytop [expr {$ycc + $sc1_cc / 2.0 + 1.9 + $d / 2.0}]
    set dummies [list \
        [list $xdw $ycr $d $sc1_cr] [list $xdw $ycc $d $sc1_cc] [list $xdw $ytop $d $d] \
        [list $xleft $ytop $sc1_cc $d] [list $xright $ytop $sc1_cc $d] \
        [list $xde $ycr $d $sc1_cr] [list $xde $ycc $d $sc1_cc] [list $xde $ytop $d $d]]
    set k 0
    foreach dummy $dummies {
        lassign $dummy x y w l
        place XCd$k sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l
        rect m4 [expr {$x + $w / 2.0 - 1.0}] [expr {$y - $l / 2.0 + 0.9}] \
            [expr {$x + $w / 2.0 + 0.5}] [expr {$y + $l / 2.0 - 0.9}]
        incr k
    }
    vwire m3 $xdw $ycr $ytop 1.0
    vwire m3 $xde $ycr $ytop 1.0
    hwire m3 $ytop $xdw $xde 1.0
    hwire m3 $ycr [expr {$xvss - 0.5}] $xdw 1.0
    via2 $xvss $ycr

    # Nets shared with ota1 leave on the east edge in met2, at ota1's pin
    # heights. cmfb drops 3 um past the end of the switch bank, clear of
    # the shield's edge, crossing vgp and vgn alike, and runs under the
    # others (11 aF more into vgn than into vgp when it dropped at the
    # edge). Each of the others leaves its
    # track on a met2 jog east of the output buses, in the one order in
    # which no pin run crosses a later jog.
    set xj [expr {[dict get $south xfree] + 3.0}]
    set yc [dict get $south sd.cmfb]
    set yp [expr {$sc1_ota_dy + [dict get $sc1_ota_pins cmfb]}]
    dict lappend south xs.sd.cmfb $xj
    via2 $xj $yc
    vwire m2 $xj $yc $yp 0.3
    hwire m2 $yp [expr {$xj - 0.15}] $xeast 0.3
    dict set south edge.cmfb $yp
    set xcmfb_drop $xj

    set xj [expr {$xe2 + 2.3}]
    foreach net {vgn outp vgp outn} {
        set yc [dict get $south sd.$net]
        set yp [expr {$sc1_ota_dy + [dict get $sc1_ota_pins $net]}]
        dict lappend south xs.sd.$net $xj
        via2 $xj $yc
        vwire m2 $xj $yc $yp 0.3
        hwire m2 $yp [expr {$xj - 0.15}] $xeast 0.3
        dict set south edge.$net $yp
        set xj [expr {$xj + 0.8}]
    }

    # vssa shields from the west strap to the last jog. The lowest one
    # widens over cmfb's run to the edge, which lies nearer vgn's track than
    # vgp's.
    foreach net $south_shields {
        dict lappend south xs.sd.$net $xvss [expr {$xj - 0.8}]
        via2 $xvss [dict get $south sd.$net]
    }
    set yv [dict get $south sd.vssa1]
    rect m3 [expr {$xcmfb_drop + 0.6}] [expr {[dict get $south edge.cmfb] - 0.45}] \
        [expr {$xj - 0.4}] [expr {$yv + 0.2}]

    # Supply rails along the south edge and up the east edge, where they
    # meet ota1's rails
    lassign [dict get $sc1_ota_rails vssa] y0 y1
    set yvss0 [expr {$sc1_ota_dy + $y0}]
    rect m3 [expr {$xvss - 0.5}] $yvss0 $xeast [expr {$sc1_ota_dy + $y1}]
    set yvdd0 [expr {$sc1_ota_dy + $y1 + 0.5}]
    set yvdd1 [expr {min($yvdd0 + 1.0, $yfloor - 0.5)}]
    rect m3 [expr {$xvdd - 0.5}] $yvdd0 [expr {$xeast - 0.3}] $yvdd1
    lassign [dict get $sc1_ota_rails vdda] y0 y1
    rect m3 [expr {$xeast - 1.3}] $yvdd0 [expr {$xeast - 0.3}] [expr {$sc1_ota_dy + $y1}]
    rect m3 [expr {$xeast - 1.3}] [expr {$sc1_ota_dy + $y0}] $xeast [expr {$sc1_ota_dy + $y1}]
    via2 $xvss [expr {$yvss0 + 1.0}]
    via2 $xvdd [expr {($yvdd0 + $yvdd1) / 2.0}]

    # supply straps, bottom to top of the switch banks
    set yroof [expr {[dict get $sel ytop] + 0.5}]
    vwire m2 $xvss [expr {$yvss0 + 0.5}] $yroof 1.0
    vwire m2 $xvdd $yvdd0 $yroof 1.0

    # The n CMFB tracks reach the far end of the bank, so each p track runs
    # on past its last switch to the same length.
    foreach p {crpl crpr} n {crnl crnr} {
        set xs_p [dict get $south xs.sd.$p]
        set xs_n [dict get $south xs.sd.$n]
        set extra [expr {([tcl::mathfunc::max {*}$xs_n] - [tcl::mathfunc::min {*}$xs_n]) \
            - ([tcl::mathfunc::max {*}$xs_p] - [tcl::mathfunc::min {*}$xs_p])}]
        dict lappend south xs.sd.$p [expr {[tcl::mathfunc::max {*}$xs_p] + $extra}]
    }

    # ports: switch inputs on the track ends, the OTA side on the east edge.
    # Tracks go in first, since a label takes the top layer under it.
    set y2 [expr {[dict get $sel b.db] + 0.8}]
    hwire m3 $y2 [expr {$x0 - 1.0}] [expr {$x0 + 1.0}] 0.4
    bank_tracks $tg
    bank_tracks $sel
    bank_tracks $south

    pin vssa m2 $xvss [expr {$yvss0 + 1.0}]
    pin vdda m2 $xvdd [expr {($yvdd0 + $yvdd1) / 2.0}]
    foreach {group ch net} {
        tg sd vinp  tg sd vinn  tg sd refp  tg sd refn
        tg a p1d  tg b p1db  sel a d  sel a db  sel a p2d
        south sd vcm  south sd vbcm  south sd vcmi
        south a p1  south a p2  south a rst
    } {
        set geo [set $group]
        set x [expr {[tcl::mathfunc::min {*}[dict get $geo xs.$ch.$net]] - 0.2}]
        pin $net m3 $x [dict get $geo $ch.$net]
    }
    foreach net $south_b {
        pin $net m4 [dict get $south feed.$net] [expr {[dict get $south ybot] + 0.2}]
    }
    foreach net {vgp vgn outp outn cmfb} {
        pin $net m2 [expr {$xeast - 0.1}] [dict get $south edge.$net]
    }
    # p2db drives nothing here; it gets a stub of its own to carry the label
    pin p2db m3 [expr {$x0 - 0.8}] $y2
    return $xeast
}
