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

* reset until the 30 us edge, then clock 0 starts; no strobe
* From the operating point the SC-CMFB takes up to 25 us (fast, hot, 1.71 V) to bring the
* output common mode to vcm.
Vrstl rst_l 0 pwl(0 {vdd} 30.003u {vdd} 30.004u 0)
Ven en_l 0 0

* +0.5 Vref about the common mode vicm, 1 kohm a leg
Vicm icm 0 dc 0.9
Vinp inp_s icm {0.25*vref}
Rinp inp_s vinp 1k
Vinn inn_s icm {-0.25*vref}
Rinn inn_s vinn 1k

* d = +1, +1, +1, -1, ... from clock 0, so that V1 comes back to zero every fourth clock
* at +0.5 Vref; each bit changes 10 ns after its strobe time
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
.csparam vdd_cs = {vdd}
.tran 2n 46.4u 0 10n
.save v(o1p) v(o1n) v(xint1.vgp) v(xint1.vgn) v(vcmi) v(rst)

.control
* one transient at each common mode; V1 in p1 of clock 16 against clock 0, over 16 b
let lsb = 2*vref_cs/4096
set lsb = $&lsb
let half = vdd_cs/2
let rst_peak_pct = 0
foreach cm 0.9 0.6 1.2
  alter vicm dc = $cm
  run
  let v1 = v(o1p) - v(o1n)
  let vg = (v(xint1.vgp) + v(xint1.vgn))/2 - v(vcmi)
  meas tran v1_first find v1 at=30.3u
  meas tran v1_last find v1 at=46.3u
  meas tran vg_cm find vg at=46.3u
  let u_err = (v1_last - v1_first)*3/16
  let vg_mv = 1000*vg_cm

  * rst must stay low from its release to the end of the run
  meas tran t_release when v(rst)=$&half fall=1
  let t_watch = t_release + 10n
  meas tran rst_peak max v(rst) from=$&t_watch to=46.4u
  if 100*rst_peak/vdd_cs > rst_peak_pct
    let rst_peak_pct = 100*rst_peak/vdd_cs
  end
  if $cm = 0.9
    set u_mid = $&u_err
    set vg_mid = $&vg_mv
  end
  if $cm = 0.6
    set u_low = $&u_err
    set vg_low = $&vg_mv
  end
  if $cm = 1.2
    set u_high = $&u_err
    set vg_high = $&vg_mv
  end
end

* one LSB is 2 Vref/4096
let err_mid_lsb = $u_mid/$lsb
let shift_low_lsb = ($u_low - $u_mid)/$lsb
let shift_high_lsb = ($u_high - $u_mid)/$lsb
echo "err_mid_lsb = $&err_mid_lsb"
echo "sum_cm_mid_mv = $vg_mid"
echo "sum_cm_low_mv = $vg_low"
echo "sum_cm_high_mv = $vg_high"
echo "shift_low_lsb = $&shift_low_lsb"
echo "shift_high_lsb = $&shift_high_lsb"
echo "rst_peak_pct = $&rst_peak_pct"
.endc
.end
