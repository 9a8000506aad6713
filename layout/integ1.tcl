# First integrator layout: ota1 and sc1 from the sky130 device generators

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build layout]

source [file join $here draw.tcl]
source [file join $here ota1.tcl]
source [file join $here sc1.tcl]

draw_ota1
gds write [file join $root build layout ota1.gds]

draw_sc1
gds write [file join $root build layout sc1.gds]
quit -noprompt
