offset: first integrator's input-referred offset, input at zero, d alternating from the bench
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/benches/drivers.inc

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Vrefp refp_s 0 {0.9 + vref/2}
Rrefp refp_s refp 10
Vrefn refn_s 0 {0.9 - vref/2}
Rrefn refn_s refn 10
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Rclk clk_s clk 50

* reset until the 8 us edge, then clock 0 starts; no strobe
Vrstl rst_l 0 pwl(0 {vdd} 8.003u {vdd} 8.004u 0)
Ven en_l 0 0

* zero input, 1 kohm a leg
Vinp inp_s 0 0.9
Rinp inp_s vinp 1k
Vinn inn_s 0 0.9
Rinn inn_s vinn 1k

* d = +1, -1, +1, ... from clock 0, changing 10 ns after each strobe time, through copies of
* the comparator's output inverters
Vdn dn 0 pulse(0 {vdd} 9.51u 1n 1n 999n 2u)
Vdbn dbn 0 pulse({vdd} 0 9.51u 1n 1n 999n 2u)
Xdd dn d vdd 0 dbit
Xddb dbn db vdd 0 dbit

* first integrator with its real load: second integrator, summer and comparator
Xbias ibias ib1 ib2 vbpc vbnc vcm vcmi vbcm vdd 0 bias
Xclk clk rst_l en_l p1 p1b p1d p1db p2 p2b p2d p2db strobe rst rstb vdd 0 clkgen
Xint1 vinp vinn refp refn vcm vcmi vbcm d db rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ o1p o1n ib1 vbpc vbnc vdd 0 integ1
Xint2 o1p o1n vcm vcmi vbcm rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ o2p o2n ib2 vbpc vbnc vdd 0 integ2
Xsum o1p o1n o2p o2n yp yn vcm p1 p1b p2 p2b vdd 0 summer
Xcomp yp yn strobe rst dc dcb vdd 0 comp

* Both integrators start with their outputs at vcm and their SC-CMFB nodes at the settled
* level of the typical corner. From a plain operating point the SC-CMFB takes about 25 us to
* bring the outputs to vcm: after an 8 us reset they were 134 to 141 mV off, and the summing
* nodes drifted 85 to 175 mV over the 16 clocks. start_cm_mv shows where the start ends up.
.ic v(o1p)={vdd/2} v(o1n)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}
.ic v(xint1.cmfb)=0.777 v(xint2.cmfb)=0.777

* Gear: the trapezoidal rule's ringing at the clock edges flipped clkgen's reset latch
.options method=gear
.tran 2n 24.4u 0 10n
.save v(o1p) v(o1n) v(vdd) v(rst) v(p1) v(vcm) v(vcmi) v(xint1.vgp) v(xint1.vgn)

.control
run
let v1 = v(o1p) - v(o1n)

* V1 in p1 of clock 0 and of clock 16; sixteen alternating bits cancel the references
meas tran v1_first find v1 at=8.3u
meas tran v1_last find v1 at=24.3u
let vos_mv = 1000*(v1_last - v1_first)*3/16
let v1_first_mv = 1000*v1_first
echo "v1_first_mv = $&v1_first_mv"
echo "vos_mv = $&vos_mv"

* output and summing-node common modes late in the last reset p2, clear of its closing edges
let out_cm = (v(o1p) + v(o1n))/2 - v(vcm)
let sum_cm = (v(xint1.vgp) + v(xint1.vgn))/2 - v(vcmi)
meas tran out_cm_start find out_cm at=7.95u
meas tran sum_cm_start find sum_cm at=7.95u
meas tran sum_cm_end find sum_cm at=24.3u
let start_cm_mv = 1000*out_cm_start
let sum_cm_start_mv = 1000*sum_cm_start
let sum_cm_end_mv = 1000*sum_cm_end
echo "start_cm_mv = $&start_cm_mv"
echo "sum_cm_start_mv = $&sum_cm_start_mv"
echo "sum_cm_end_mv = $&sum_cm_end_mv"

* rst and p1 for the reset check after the run
set wr_singlescale
set wr_vecnames
wrdata rst.txt v(rst) v(p1) v(vdd)
.endc
.end
