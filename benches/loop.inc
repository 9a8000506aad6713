* Loop-gain surroundings shared by loop1 and loop2. The deck breaks its OTA at the outputs with
* Vbrkp/Vbrkn (OTA side xp/xn, OTA instance Xdut) and Ibrkp/Ibrkn into the load side, which it names in loadp/loadn.
* The integrator outputs are o1p/o1n and o2p/o2n in both decks.

.include $ROOT/benches/drivers.inc

.options rshunt=1e12
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Vrefp refp_s 0 {0.9 + vref/2}
Rrefp refp_s refp 10
Vrefn refn_s 0 {0.9 - vref/2}
Rrefn refn_s refn 10
Vinp inp_s 0 0.9
Rinp inp_s vinp 1k
Vinn inn_s 0 0.9
Rinn inn_s vinn 1k
Xbias ibias ib1 ib2 vbpc vbnc vcm vcmi vbcm vdd 0 bias

* Clock runs until 30 us, is held high (p1) to 35.5 us and low (p2) after that. Thirty clocks,
* because from the operating point the SC-CMFB needs up to 25 us (fast, hot, 1.71 V) to bring
* the outputs down to vcm.
* The steps land where the running clock already sits, so the edges stay real.
* For the .ac, Vfreeze sets the clock to p1 (vdd) or p2 (0). We keep every source here
* independent, so that source stepping ramps the clock with the supply. A behavioural source
* switched by a mode input jumps by a full vdd partway through the ramp, which at fast
* leaves the frozen p1 to ngspice's transient operating point.
Vckr ckr 0 pulse(0 {vdd} 0 1n 1n 499n 1u 30)
Vhold hold ckr pwl(0 0 30u 0 30.001u {vdd} 35.5u {vdd} 35.501u 0)
Vfreeze clk_s hold dc 0
Rclk clk_s clk 50
Vrstl rst_l 0 0
Venl en_l 0 0
Xclk clk rst_l en_l p1 p1b p1d p1db p2 p2b p2d p2db strobe clk_rst clk_rstb vdd 0 clkgen

* d, db, rst and rstb through copies of the converter's own output inverters
* The integrators are held in reset through the transient and let go for the .ac.
Vrstn rstn 0 dc 0
Vrstp rstp 0 dc {vdd}
Xrst rstn rst vdd 0 rbuf
Xrstb rstp rstb vdd 0 rbuf
Vdn dn 0 dc 0
Vdbn dbn 0 dc {vdd}
Xd dn d vdd 0 dbit
Xdb dbn db vdd 0 dbit

* Fixtures for the .ac, open (1e15) during the transient. Each cmfb node is held at its output
* common mode less the settled offset, which is what the SC-CMFB does at DC. Each summing
* node is tied to its own output through the settled offset between the two, which closes
* the differential loop at DC. Tied to fixed voltages, the summing nodes left the outputs to
* the open-loop gain, and at fast 10 uV between the two held values moved the differential
* output by 28 mV. The summer outputs float in p1 and are held at their settled values.
* They are 10 Mohm rather than 1 Gohm: at fast about 1 nA of leakage reaches these nodes in
* the frozen p1, and through 1 Gohm the operating point railed the outputs. 10 Mohm moves
* the loop gains only below about 100 kHz.
Rfx1p o1p fx1p 1e15
Vfx1p fx1p cmfb1 dc 0
Rfx1n o1n fx1n 1e15
Vfx1n fx1n cmfb1 dc 0
Rfx2p o2p fx2p 1e15
Vfx2p fx2p cmfb2 dc 0
Rfx2n o2n fx2n 1e15
Vfx2n fx2n cmfb2 dc 0
Rfx3 g1p fx3 1e15
Vfx3 fx3 o1p dc 0
Rfx4 g1n fx4 1e15
Vfx4 fx4 o1n dc 0
Rfx5 g2p fx5 1e15
Vfx5 fx5 o2p dc 0
Rfx6 g2n fx6 1e15
Vfx6 fx6 o2n dc 0
Rfx7 sump fx7 1e15
Vfx7 fx7 0 dc 0
Rfx8 sumn fx8 1e15
Vfx8 fx8 0 dc 0

.tran 2n 40u 0 10n

.control
save all
run
meas tran vsup find v(vdd) at=1u
let out_cm = (v(xp) + v(xn))/2 - vsup/2

* settled values with p1 held (35.4 us) and p2 held (39.9 us)
let cm1 = (v(o1p) + v(o1n))/2
let cm2 = (v(o2p) + v(o2n))/2
let off1 = cm1 - v(cmfb1)
let off2 = cm2 - v(cmfb2)
let dut_cm = (v(xp) + v(xn))/2 - vsup/2
let dut_dm = v(xp) - v(xn)
let sum1p = v(g1p) - v(o1p)
let sum1n = v(g1n) - v(o1n)
let sum2p = v(g2p) - v(o2p)
let sum2n = v(g2n) - v(o2n)
meas tran cm_err_p1 find dut_cm at=35.4u
meas tran dm_p1 find dut_dm at=35.4u
meas tran a1 find off1 at=35.4u
meas tran a2 find off2 at=35.4u
meas tran a3 find v(g1p) at=35.4u
meas tran a4 find v(g1n) at=35.4u
meas tran a5 find v(g2p) at=35.4u
meas tran a6 find v(g2n) at=35.4u
meas tran c3 find sum1p at=35.4u
meas tran c4 find sum1n at=35.4u
meas tran c5 find sum2p at=35.4u
meas tran c6 find sum2n at=35.4u
meas tran c7 find v(sump) at=35.4u
meas tran c8 find v(sumn) at=35.4u
meas tran cm_err_p2 find dut_cm at=39.9u
meas tran dm_p2 find dut_dm at=39.9u
meas tran b1 find off1 at=39.9u
meas tran b2 find off2 at=39.9u
meas tran b3 find v(g1p) at=39.9u
meas tran b4 find v(g1n) at=39.9u
meas tran b5 find v(g2p) at=39.9u
meas tran b6 find v(g2n) at=39.9u
meas tran d3 find sum1p at=39.9u
meas tran d4 find sum1n at=39.9u
meas tran d5 find sum2p at=39.9u
meas tran d6 find sum2n at=39.9u
meas tran d7 find v(sump) at=39.9u
meas tran d8 find v(sumn) at=39.9u
let cm_settled_mv = 1000*cm_err_p1
echo "cm_settled_mv = $&cm_settled_mv"

* nodes that the operating point must share with the settled transient
set watched = ( o1p o1n o2p o2n cmfb1 cmfb2 g1p g1n g2p g2n )
foreach node $watched
  meas tran s1_$node find v($node) at=35.4u
  meas tran s2_$node find v($node) at=39.9u
end
set tran_plot = $curplot
set vsup = $&vsup
set fix_a1 = $&a1
set fix_a2 = $&a2
set fix_c3 = $&c3
set fix_c4 = $&c4
set fix_c5 = $&c5
set fix_c6 = $&c6
set fix_c7 = $&c7
set fix_c8 = $&c8
set fix_b1 = $&b1
set fix_b2 = $&b2
set fix_d3 = $&d3
set fix_d4 = $&d4
set fix_d5 = $&d5
set fix_d6 = $&d6
set fix_d7 = $&d7
set fix_d8 = $&d8

alter rfx1p = 1e7
alter rfx1n = 1e7
alter rfx2p = 1e7
alter rfx2n = 1e7
alter rfx3 = 1e7
alter rfx4 = 1e7
alter rfx5 = 1e7
alter rfx6 = 1e7
alter rfx7 = 1e7
alter rfx8 = 1e7
alter vrstn dc = $vsup
alter vrstp dc = 0

* p1 frozen: ac1 to ac4
alter vfreeze dc = $vsup
alter vfx1p dc = $fix_a1
alter vfx1n dc = $fix_a1
alter vfx2p dc = $fix_a2
alter vfx2n dc = $fix_a2
alter vfx3 dc = $fix_c3
alter vfx4 dc = $fix_c4
alter vfx5 dc = $fix_c5
alter vfx6 dc = $fix_c6
alter vfx7 dc = $fix_c7
alter vfx8 dc = $fix_c8
op
let op_cm_mv = 1000*((v(xp) + v(xn))/2 - $vsup/2)
let op_dm_mv = 1000*(v(xp) - v(xn))
let settled_cm_mv = 1000*{$tran_plot}.cm_err_p1
let settled_dm_mv = 1000*{$tran_plot}.dm_p1
let op_dev_p1_mv = 0
foreach node $watched
  let dev = 1000*abs(v($node) - {$tran_plot}.s1_$node)
  if dev > op_dev_p1_mv
    let op_dev_p1_mv = dev
  end
end
echo "p1 operating point: output cm $&op_cm_mv mV (settled $&settled_cm_mv), dm $&op_dm_mv mV (settled $&settled_dm_mv)"
echo "op_dev_p1_mv = $&op_dev_p1_mv"
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vbrkn[acphase] = 180
ac dec 40 10k 2g
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 1
alter @ibrkn[acmag] = 1
alter @ibrkn[acphase] = 180
ac dec 40 10k 2g
alter @ibrkp[acmag] = 0
alter @ibrkn[acmag] = 0
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vbrkn[acphase] = 0
ac dec 40 10k 2g
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 1
alter @ibrkn[acmag] = 1
alter @ibrkn[acphase] = 0
ac dec 40 10k 2g
alter @ibrkp[acmag] = 0
alter @ibrkn[acmag] = 0

* p2 frozen: ac5 to ac8
alter vfreeze dc = 0
alter vfx1p dc = $fix_b1
alter vfx1n dc = $fix_b1
alter vfx2p dc = $fix_b2
alter vfx2n dc = $fix_b2
alter vfx3 dc = $fix_d3
alter vfx4 dc = $fix_d4
alter vfx5 dc = $fix_d5
alter vfx6 dc = $fix_d6
alter vfx7 dc = $fix_d7
alter vfx8 dc = $fix_d8
op
let op_cm_mv = 1000*((v(xp) + v(xn))/2 - $vsup/2)
let op_dm_mv = 1000*(v(xp) - v(xn))
let settled_cm_mv = 1000*{$tran_plot}.cm_err_p2
let settled_dm_mv = 1000*{$tran_plot}.dm_p2
let op_dev_p2_mv = 0
foreach node $watched
  let dev = 1000*abs(v($node) - {$tran_plot}.s2_$node)
  if dev > op_dev_p2_mv
    let op_dev_p2_mv = dev
  end
end
echo "p2 operating point: output cm $&op_cm_mv mV (settled $&settled_cm_mv), dm $&op_dm_mv mV (settled $&settled_dm_mv)"
echo "op_dev_p2_mv = $&op_dev_p2_mv"

* headroom of the OTA under test, |Vds| of its tail, pair, sinks and cascodes from node
* voltages, because the drawn OTA1's extracted devices carry other names
let op_p = $vsup - v(xdut.tail)
echo "op tail: vds $&op_p V"
let op_p = v(xdut.tail) - v(xdut.foldn)
echo "op input pair: vds $&op_p V"
let op_p = v(xdut.foldn)
echo "op sink: vds $&op_p V"
let op_p = v(xn) - v(xdut.foldn)
echo "op nmos cascode: vds $&op_p V"
let op_p = $vsup - v(xdut.sourcen)
echo "op top source: vds $&op_p V"
let op_p = v(xdut.sourcen) - v(xn)
echo "op pmos cascode: vds $&op_p V"
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vbrkn[acphase] = 180
ac dec 40 10k 2g
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 1
alter @ibrkn[acmag] = 1
alter @ibrkn[acphase] = 180
ac dec 40 10k 2g
alter @ibrkp[acmag] = 0
alter @ibrkn[acmag] = 0
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vbrkn[acphase] = 0
ac dec 40 10k 2g
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 1
alter @ibrkn[acmag] = 1
alter @ibrkn[acphase] = 0
ac dec 40 10k 2g

* Middlebrook's combination of the voltage and current injections, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv1 = -(ac1.v(xp) - ac1.v(xn))/(ac1.v($loadp) - ac1.v($loadn))
let ix1 = -(ac2.vbrkp#branch - ac2.vbrkn#branch)
let ti1 = -ix1/(ix1 + 2)
let dm1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -(ac3.v(xp) + ac3.v(xn))/(ac3.v($loadp) + ac3.v($loadn))
let ix2 = -(ac4.vbrkp#branch + ac4.vbrkn#branch)
let ti2 = -ix2/(ix2 + 2)
let cm1 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv3 = -(ac5.v(xp) - ac5.v(xn))/(ac5.v($loadp) - ac5.v($loadn))
let ix3 = -(ac6.vbrkp#branch - ac6.vbrkn#branch)
let ti3 = -ix3/(ix3 + 2)
let dm2 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let tv4 = -(ac7.v(xp) + ac7.v(xn))/(ac7.v($loadp) + ac7.v($loadn))
let ix4 = -(ac8.vbrkp#branch + ac8.vbrkn#branch)
let ti4 = -ix4/(ix4 + 2)
let cm2 = (tv4*ti4 - 1)/(tv4 + ti4 + 2)

* crossover and phase margin of each loop
let dm1_db = db(dm1)
let dm1_ph = 180/pi*cph(dm1)
let cm1_db = db(cm1)
let cm1_ph = 180/pi*cph(cm1)
let dm2_db = db(dm2)
let dm2_ph = 180/pi*cph(dm2)
let cm2_db = db(cm2)
let cm2_ph = 180/pi*cph(cm2)
meas ac dm1_g10k find dm1_db at=10k
meas ac dm1_fc when dm1_db=0 fall=1
meas ac dm1_phc find dm1_ph at=$&dm1_fc
meas ac cm1_fc when cm1_db=0 fall=1
meas ac cm1_phc find cm1_ph at=$&cm1_fc
meas ac dm2_g10k find dm2_db at=10k
meas ac dm2_fc when dm2_db=0 fall=1
meas ac dm2_phc find dm2_ph at=$&dm2_fc
meas ac cm2_fc when cm2_db=0 fall=1
meas ac cm2_phc find cm2_ph at=$&cm2_fc
let pm_p1 = 180 + dm1_phc
let pm_p2 = 180 + dm2_phc
let cm_pm_p1 = 180 + cm1_phc
let cm_pm_p2 = 180 + cm2_phc
let pm_deg = pm_p1
if pm_p2 < pm_p1
  let pm_deg = pm_p2
end
let cm_pm_deg = cm_pm_p1
if cm_pm_p2 < cm_pm_p1
  let cm_pm_deg = cm_pm_p2
end
let fc_p1_mhz = dm1_fc/1e6
let fc_p2_mhz = dm2_fc/1e6
echo "loop_gain_10k_p1_db = $&dm1_g10k"
echo "loop_gain_10k_p2_db = $&dm2_g10k"
echo "crossover_p1_mhz = $&fc_p1_mhz"
echo "crossover_p2_mhz = $&fc_p2_mhz"
echo "pm_p1_deg = $&pm_p1"
echo "pm_p2_deg = $&pm_p2"
echo "cm_pm_p1_deg = $&cm_pm_p1"
echo "cm_pm_p2_deg = $&cm_pm_p2"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
