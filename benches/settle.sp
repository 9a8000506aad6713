settle: first integrator's largest step, u = +0.66 Vref with d = -1
* The first integrator's own configuration lists only ota1 and sc1, so the deck brings the
* other six blocks itself; where they are listed cells, signoff uses its own copies.
.include $ROOT/spice/bias.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/ota2.spice
.include $ROOT/spice/sc2.spice
.include $ROOT/spice/summer.spice
.include $ROOT/spice/comp.spice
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

* 1 MHz clock whose low half in clock 0 is stretched to 5 us, so p2 reaches its settled value
* Reset lasts 30 clocks, because from the operating point the SC-CMFB needs up to 25 us
* (fast, hot, 1.71 V) to bring the outputs down to vcm.
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u 31)
Rclk clk_s clk 50

Vrstl rst_l 0 pwl(0 {vdd} 30.003u {vdd} 30.004u 0)
Ven en_l 0 0
* d = -1 through copies of the comparator's output inverters
Vdn dn 0 {vdd}
Vdbn dbn 0 0
Xdd dn d vdd 0 dbit
Xddb dbn db vdd 0 dbit

Vinp inp_s 0 {0.9 + 0.33*vref}
Rinp inp_s vinp 1k
Vinn inn_s 0 {0.9 - 0.33*vref}
Rinn inn_s vinn 1k

Xbias ibias ib1 ib2 vbpc vbnc vcm vcmi vbcm vdd 0 bias
Xclk clk rst_l en_l p1 p1b p1d p1db p2 p2b p2d p2db strobe rst rstb vdd 0 clkgen
Xint1 vinp vinn refp refn vcm vcmi vbcm d db rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ o1p o1n ib1 vbpc vbnc vdd 0 integ1
Xint2 o1p o1n vcm vcmi vbcm rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ o2p o2n ib2 vbpc vbnc vdd 0 integ2
Xsum o1p o1n o2p o2n yp yn vcm p1 p1b p2 p2b vdd 0 summer
Xcomp yp yn strobe rst dc dcb vdd 0 comp

* Gear: the trapezoidal rule's ringing at the clock edges flipped clkgen's reset latch
.options method=gear
.tran 1n 35.45u 0 5n
.save v(vdd) v(p1) v(p2) v(rst) v(o1p) v(o1n) v(refp) v(refn) v(vinp) v(vinn)

.control
run
let v1 = v(o1p) - v(o1n)
meas tran vsup find v(vdd) at=1u
let half = vsup/2
meas tran t_open when v(p2)=$&half rise=1 from=30.4u
let t_check = t_open + 400n
meas tran v1_before find v1 at=30.45u
meas tran v1_check find v1 at=$&t_check
meas tran v1_settled find v1 at=35.4u
let step_v = v1_settled - v1_before
let err_pct = 100*abs(v1_check - v1_settled)/abs(step_v)
let vrefd = v(refp) - v(refn)
let ud = v(vinp) - v(vinn)
meas tran vref_bench find vrefd at=30.45u
meas tran u_bench find ud at=30.45u
let ideal_v = (u_bench + vref_bench)/3
let static_pct = 100*abs(step_v - ideal_v)/ideal_v
let step_mv = 1000*step_v
let cm1 = (v(o1p) + v(o1n))/2
meas tran out_cm find cm1 at=30.45u
let out_cm_err_mv = 1000*(out_cm - vsup/2)
echo "out_cm_err_mv = $&out_cm_err_mv"
echo "step_mv = $&step_mv"
echo "static_err_pct = $&static_pct"
echo "err_pct = $&err_pct"

* rst and p1 for the reset check after the run
set wr_singlescale
set wr_vecnames
wrdata rst.txt v(rst) v(p1) v(vdd)
.endc
.end
