# First integrator layout: ota1 and sc1 from the sky130 device generators,
# and integ1, the two abutted

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build layout]

source [file join $here draw.tcl]
source [file join $here ota1.tcl]
source [file join $here sc1.tcl]

# ota1's outline starts here, in its own x
set ota_west -66.5

# Layer and place (um) of a port label in a drawn cell
proc port_spot {cell name} {
    load $cell
    select top cell
    box -1 -1 -1 -1
    findlabel $name
    set unit [cif scale out]
    lassign [box values] x y
    select area label
    set layer [lindex [setlabel layer] 0]
    select clear
    if {$layer eq "" || $x == -1} {error "no port $name in $cell"}
    return [list $layer [expr {$x * $unit}] [expr {$y * $unit}]]
}

# Place a cell so that its point (x y) of its own lands on (xp yp) in the edit cell
proc place_cell {cell x y xp yp} {
    set unit [cif scale out]
    load $cell
    select top cell
    lassign [select bbox] x0 y0
    select clear
    load integ1
    set bx [expr {$xp + $x0 * $unit - $x}]
    set by [expr {$yp + $y0 * $unit - $y}]
    box [snap5 $bx]um [snap5 $by]um [snap5 $bx]um [snap5 $by]um
    getcell $cell
}

draw_ota1
gds write [file join $root build layout ota1.gds]

set xeast [draw_sc1]
gds write [file join $root build layout sc1.gds]

# integ1: sc1 at the origin, ota1 abutting its east edge. The facing pins
# and rails meet on the edge, so the top cell holds no wire.
set spots {}
foreach name {vinp vinn refp refn vcm vcmi vbcm d db rst rstb p1 p1b p1d p1db
        p2 p2b p2d p2db outp outn vdda vssa} {
    lappend spots $name [port_spot sc1 $name]
}
foreach name {ib1 vbpc vbnc} {
    lassign [port_spot ota1 $name] layer x y
    lappend spots $name [list $layer [expr {$x - $ota_west + $xeast}] [expr {$y + $sc1_ota_dy}]]
}

load integ1
drc off
place_cell sc1 0 0 0 0
place_cell ota1 $ota_west 0 $xeast $sc1_ota_dy
# A label must sit on paint of the top cell: a pad on the leaf's own wire
foreach {name spot} $spots {
    lassign $spot layer x y
    cbox $layer $x $y 0.3 0.3
    pin $name $layer $x $y
}
gds write [file join $root build layout integ1.gds]
quit -noprompt
