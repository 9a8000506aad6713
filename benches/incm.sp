incm: first integrator's input-referred shift with the input common mode at 0.6 and 1.2 V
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

* Three 16-clock runs in one transient, at 0.9, 0.6 and 1.2 V input common mode, each from
* its own reset. The first reset lasts 30 us, because from the operating point the SC-CMFB
* takes up to 25 us (fast, hot, 1.71 V) to bring the output common mode to vcm. The later
* ones last three clocks: the common mode steps in p2 of the clock after a run, while the
* input switches are open, and the first reset p2 gives the top plates back their charge.
Vrstl rst_l 0 pwl(0 {vdd} 30.003u {vdd} 30.004u 0
+ 47.003u 0 47.004u {vdd} 50.003u {vdd} 50.004u 0
+ 67.003u 0 67.004u {vdd} 70.003u {vdd} 70.004u 0)
Ven en_l 0 0

* +0.5 Vref about the common mode, 1 kohm a leg
Vicm icm 0 pwl(0 0.9 46.7u 0.9 46.71u 0.6 66.7u 0.6 66.71u 1.2)
Vinp inp_s icm {0.25*vref}
Rinp inp_s vinp 1k
Vinn inn_s icm {-0.25*vref}
Rinn inn_s vinn 1k

* d = +1, +1, +1, -1, ... from each clock 0, so that V1 comes back to zero every fourth clock
* at +0.5 Vref; each bit changes 10 ns after its strobe time. The runs start 20 us apart, five
* periods of the pattern.
Vdn dn 0 pulse(0 {vdd} 32.51u 1n 1n 999n 4u)
Vdbn dbn 0 pulse({vdd} 0 32.51u 1n 1n 999n 4u)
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

.csparam vref_cs = {vref}
* Gear: the trapezoidal rule's ringing at the clock edges flipped clkgen's reset latch
.options method=gear
.tran 2n 86.4u 0 10n
.save v(vdd) v(o1p) v(o1n) v(xint1.vgp) v(xint1.vgn) v(vcmi) v(rst) v(p1)

.control
run
let v1 = v(o1p) - v(o1n)
let vg = (v(xint1.vgp) + v(xint1.vgn))/2 - v(vcmi)

* V1 in p1 of clock 16 against clock 0 of each run, over 16 b
meas tran v1_first_mid find v1 at=30.3u
meas tran v1_last_mid find v1 at=46.3u
meas tran v1_first_low find v1 at=50.3u
meas tran v1_last_low find v1 at=66.3u
meas tran v1_first_high find v1 at=70.3u
meas tran v1_last_high find v1 at=86.3u
meas tran vg_mid find vg at=46.3u
meas tran vg_low find vg at=66.3u
meas tran vg_high find vg at=86.3u
let u_mid = (v1_last_mid - v1_first_mid)*3/16
let u_low = (v1_last_low - v1_first_low)*3/16
let u_high = (v1_last_high - v1_first_high)*3/16

* one LSB is 2 Vref/4096
let lsb = 2*vref_cs/4096
let err_mid_lsb = u_mid/lsb
let shift_low_lsb = (u_low - u_mid)/lsb
let shift_high_lsb = (u_high - u_mid)/lsb
let sum_cm_mid_mv = 1000*vg_mid
let sum_cm_low_mv = 1000*vg_low
let sum_cm_high_mv = 1000*vg_high
echo "err_mid_lsb = $&err_mid_lsb"
echo "sum_cm_mid_mv = $&sum_cm_mid_mv"
echo "sum_cm_low_mv = $&sum_cm_low_mv"
echo "sum_cm_high_mv = $&sum_cm_high_mv"
echo "shift_low_lsb = $&shift_low_lsb"
echo "shift_high_lsb = $&shift_high_lsb"

* rst and p1 for the reset check after the run
set wr_singlescale
set wr_vecnames
wrdata rst.txt v(rst) v(p1) v(vdd)
.endc
.end
