alternate: -0.6 Vref then +0.6 Vref on back-to-back conversions
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/adc_core.spice
.include $ROOT/benches/converter.inc

Vdd vdd 0 {vdd}

* start over 21 us and again over the 279 us done edge; the second conversion is done at 537 us
Vstart start 0 pwl(0 0 20.3u 0 20.301u {vdd} 21.3u {vdd} 21.301u 0
+ 278.3u 0 278.301u {vdd} 279.3u {vdd} 279.301u 0)

* -0.6 Vref, stepped to +0.6 Vref during the second conversion's reset clocks
Vinp inp_s 0 pwl(0 {0.9 - 0.3*vref} 279.2u {0.9 - 0.3*vref} 279.21u {0.9 + 0.3*vref})
Rinp inp_s vinp 1k
Vinn inn_s 0 pwl(0 {0.9 + 0.3*vref} 279.2u {0.9 + 0.3*vref} 279.21u {0.9 - 0.3*vref})
Rinn inn_s vinn 1k

* ngspice's default tolerances: at reltol = 5e-3 the code moved by 5 LSB
* The trapezoidal rule, for CI's CPU budget: Gear costs a quarter more here. The reset
* check after the run shows a flip of clkgen's reset latch, which the rule's ringing caused
* in shorter benches.
.tran 2n 537.6u 0 50n
.save v(done) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0) v(vdd) v(xcore.rst) v(xcore.p1)

.control
run
* rst and p1 for the reset check after the run
set wr_singlescale
set wr_vecnames
wrdata rst.txt v(xcore.rst) v(xcore.p1) v(vdd)
wrdata codes.txt v(done) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
