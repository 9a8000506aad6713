characterise_step: step transient of the first integrator, for the real-number model
* model/model_bench.py fills in the header and the netlist and reads what this deck writes.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/benches/drivers.inc

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
* references through 10 ohm, a reference buffer's output impedance, as in the settle and offset benches
Vrefp refp_s 0 {0.9 + vref/2}
Rrefp refp_s refp 10
Vrefn refn_s 0 {0.9 - vref/2}
Rrefn refn_s refn 10

* cmfb of both integrators starts where the OTA deck found it with the outputs at vcm, so a
* few reset clocks settle the common mode; from the operating point alone the SC-CMFB needs
* up to 25 us. Clock 0 starts after the reset.
$CMFB_IC
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Rclk clk_s clk 50
Ven en_l 0 0

* A few steps after the reset. rst_l, d and the input follow the schedule of one step run,
* which model/characterise.py writes here. d changes 3 ns after each strobe, through copies
* of the comparator's output inverters, and the input moves in p2 while Cs1 sits on the
* references.
$SCHEDULE
Xdd dn d vdd 0 dbit
Xddb dbn db vdd 0 dbit

* the input through 1 kohm on each side, the same source impedance as the convert deck
Rinp inp_s vinp 1k
Rinn inn_s vinn 1k

Xbias ibias ib1 ib2 vbpc vbnc vcm vcmi vbcm vdd 0 bias
Xclk clk rst_l en_l p1 p1b p1d p1db p2 p2b p2d p2db strobe rst rstb vdd 0 clkgen
Xint1 vinp vinn refp refn vcm vcmi vbcm d db rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ o1p o1n ib1 vbpc vbnc vdd 0 integ1
Xint2 o1p o1n vcm vcmi vbcm rst rstb p1 p1b p1d p1db p2 p2b p2d p2db
+ o2p o2n ib2 vbpc vbnc vdd 0 integ2
Xsum o1p o1n o2p o2n yp yn vcm p1 p1b p2 p2b vdd 0 summer
Xcomp yp yn strobe rst dc dcb vdd 0 comp

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(o1p) v(o1n) v(o2p) v(o2n) v(rst) v(vdd) v(vinp) v(vinn) v(refp) v(refn)
* Gear integration: with the trapezoidal rule the held outputs ring by tens of microvolts
* from one time point to the next, and at slow the ringing flipped clkgen's rst latch when
* p1 fell in clock 3.
option method=gear
tran 1n $STOP 0 20n
wrdata $OUTPUT v(o1p) v(o1n) v(o2p) v(o2n) v(rst) v(vdd) v(vinp) v(vinn) v(refp) v(refn)
echo "characterise: done"
.endc
.end
