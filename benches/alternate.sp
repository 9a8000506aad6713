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
* The trapezoidal rule, for CI's CPU budget: Gear costs a quarter more here. rst_peak_pct
* shows a flip of clkgen's reset latch, which the rule's ringing caused in shorter benches.
.tran 2n 537.6u 0 50n
.save v(done) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0) v(vdd) v(xcore.rst)

.control
run
meas tran vsup find v(vdd) at=1u
let half = vsup/2

* rst must stay low from each release to the end of that conversion; the sequencer raises it
* again after each last clock, at 279 and 537 us
meas tran t_release1 when v(xcore.rst)=$&half fall=1
meas tran t_release2 when v(xcore.rst)=$&half fall=2
let t_watch1 = t_release1 + 10n
let t_watch2 = t_release2 + 10n
meas tran rst_peak1 max v(xcore.rst) from=$&t_watch1 to=279u
meas tran rst_peak2 max v(xcore.rst) from=$&t_watch2 to=537u
let rst_peak_pct = 100*rst_peak1/vsup
if rst_peak2 > rst_peak1
  let rst_peak_pct = 100*rst_peak2/vsup
end
echo "rst_peak_pct = $&rst_peak_pct"
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(done) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
