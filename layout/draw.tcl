# Drawing helpers shared by the first integrator's cells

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
