model_sweep: one whole conversion of uin (in units of Vref) after reset, to set beside the model
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/adc_core.spice
.include $ROOT/benches/converter.inc

Vdd vdd 0 {vdd}

* start over the 21 us edge: reset clocks at 21 and 22 us, clock 0 at 23 us, done at 279 us
Vstart start 0 pwl(0 0 20.3u 0 20.301u {vdd} 21.3u {vdd} 21.301u 0)

* uin differential about 0.9 V, 1 kohm a leg
Vinp inp_s 0 {0.9 + uin*vref/2}
Rinp inp_s vinp 1k
Vinn inn_s 0 {0.9 - uin*vref/2}
Rinn inn_s vinn 1k

* Gear: the trapezoidal rule's ringing at the clock edges flipped clkgen's reset latch
.options method=gear
.tran 2n 279.6u 0 50n
.save v(done) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)

.control
run
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(done) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
