convert: one conversion of +0.5 Vref after reset
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/adc_core.spice
.include $ROOT/benches/converter.inc

Vdd vdd 0 {vdd}

* start over the 21 us edge: reset clocks at 21 and 22 us, clock 0 at 23 us, done at 279 us
Vstart start 0 pwl(0 0 20.3u 0 20.301u {vdd} 21.3u {vdd} 21.301u 0)

* uin Vref differential about the input common mode, 1 kohm a leg
* vicm is 0.9 V unless a run sets it (the common-mode ends are 0.6 and 1.2 V)
.param vicm = 0.9
.param uin = 0.5
Vinp inp_s 0 {vicm + uin*vref/2}
Rinp inp_s vinp 1k
Vinn inn_s 0 {vicm - uin*vref/2}
Rinn inn_s vinn 1k

* ngspice's default tolerances: at reltol = 5e-3 the code moved by 5 LSB
* The trapezoidal rule, for CI's CPU budget: Gear costs a quarter more here. The reset
* check after the run shows a flip of clkgen's reset latch, which the rule's ringing caused
* in shorter benches.
.tran 2n 279.6u 0 50n
.save v(done) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0) v(vdd) v(xcore.rst) v(xcore.o1p) v(xcore.o1n) v(xcore.o2p) v(xcore.o2n) i(vdd)
+ v(xcore.p1)

.control
run
let v1 = v(xcore.o1p) - v(xcore.o1n)
let v2 = v(xcore.o2p) - v(xcore.o2n)
meas tran vsup find v(vdd) at=1u
let half = vsup/2

* V1 and V2 where rst lets go, at the start of p1 of clock 0
meas tran t_release when v(xcore.rst)=$&half fall=1
let t_probe = t_release + 2n
meas tran v1_start find v1 at=$&t_probe
meas tran v2_start find v2 at=$&t_probe
let v1_start_mv = 1000*v1_start
let v2_start_mv = 1000*v2_start
echo "v1_start_mv = $&v1_start_mv"
echo "v2_start_mv = $&v2_start_mv"

let time_points = length(time)
echo "time_points = $&time_points"

* supply power over the 256 conversion clocks, master bias included
meas tran idd avg i(vdd) from=23u to=279u
let power_mw = -1000*vsup*idd
echo "power_mw = $&power_mw"

* rst and p1 for the reset check after the run
set wr_singlescale
set wr_vecnames
wrdata rst.txt v(xcore.rst) v(xcore.p1) v(vdd)
wrdata codes.txt v(done) v(code11) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
