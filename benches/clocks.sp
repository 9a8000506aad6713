clocks: phase timing of clkgen under the converter's own loads
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/adc_core.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
Vrefp refp_s 0 {0.9 + vref/2}
Rrefp refp_s refp 10
Vrefn refn_s 0 {0.9 - vref/2}
Rrefn refn_s refn 10
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Rclk clk_s clk 50
Vinp inp_s 0 {0.9 + 0.25*vref}
Rinp inp_s vinp 1k
Vinn inn_s 0 {0.9 - 0.25*vref}
Rinn inn_s vinn 1k

* Reset released over the 3 us edge and strobes from clock 4 on, as the logic drives them.
* After five conversion clocks rst_l and en_l return over the 8 us edge, as they do after a
* conversion's last clock, so rst rises again with p1 of that clock.
Vrstl rst_l 0 pwl(0 {vdd} 3.003u {vdd} 3.004u 0 8.003u 0 8.004u {vdd})
Venl en_l 0 pwl(0 0 4.003u 0 4.004u {vdd} 8.003u {vdd} 8.004u 0)
Xcore vinp vinn refp refn ibias clk rst_l en_l d db vdd 0 adc_core
Cdload d 0 5f

* Gear: the trapezoidal rule's ringing at the clock edges flipped clkgen's reset latch.
* The step limit is 0.5 ns throughout, because every p1 edge decides the latch: at 5 ns it
* flipped one step before its clock edge.
.options method=gear
.tran 0.1n 10.6u 0 0.5n
.save v(vdd) v(xcore.p1) v(xcore.p1d) v(xcore.p2) v(xcore.p2d) v(xcore.strobe) v(xcore.rst)
+ v(xcore.xclk.rst_x)

.control
run
meas tran vsup find v(vdd) at=1u
let half = vsup/2

* rst must fall after the last reset p2 has closed
meas tran t_p2d_fall3 when v(xcore.p2d)=$&half fall=1 from=3u
meas tran t_rst_fall when v(xcore.rst)=$&half fall=1 from=2.9u

* clock 5: both non-overlaps, strobe against the end of p1 and the start of p2d
meas tran t_p2d_fall when v(xcore.p2d)=$&half fall=1 from=5u
meas tran t_p1_rise when v(xcore.p1)=$&half rise=1 from=5u
meas tran t_p1_fall when v(xcore.p1)=$&half fall=1 from=5u
meas tran t_p1d_fall when v(xcore.p1d)=$&half fall=1 from=5u
meas tran t_p2_rise when v(xcore.p2)=$&half rise=1 from=5u
meas tran t_p2d_rise when v(xcore.p2d)=$&half rise=1 from=5u
meas tran t_strobe when v(xcore.strobe)=$&half rise=1 from=5u

let gap_p2_p1 = 1e9*(t_p1_rise - t_p2d_fall)
let gap_p1_p2 = 1e9*(t_p2_rise - t_p1d_fall)
let nonoverlap_ns = gap_p2_p1
if gap_p1_p2 < gap_p2_p1
  let nonoverlap_ns = gap_p1_p2
end
let strobe_to_p1_fall_ns = 1e9*(t_p1_fall - t_strobe)
let strobe_to_p2d_ns = 1e9*(t_p2d_rise - t_strobe)
let rst_after_p2d_ns = 1e9*(t_rst_fall - t_p2d_fall3)
let p1_delay_ns = 1e9*(t_p1_rise - 5u)
echo "p1_delay_ns = $&p1_delay_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1"
echo "gap_p1_p2_ns = $&gap_p1_p2"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "strobe_to_p1_fall_ns = $&strobe_to_p1_fall_ns"
echo "strobe_to_p2d_ns = $&strobe_to_p2d_ns"
echo "rst_after_p2d_ns = $&rst_after_p2d_ns"

* reset latch: how far its held node moves from the rail, low through each reset and high
* between them, across every p1 edge
meas tran held_low_max max v(xcore.xclk.rst_x) from=1u to=3u
meas tran held_high_min min v(xcore.xclk.rst_x) from=3.1u to=8u
meas tran held_again_max max v(xcore.xclk.rst_x) from=8.1u to=10.6u
if held_again_max > held_low_max
  let held_low_max = held_again_max
end
let latch_low_mv = 1000*held_low_max
let latch_high_mv = 1000*(vsup - held_high_min)
let latch_disturb_pct = 100*held_low_max/vsup
if held_low_max < vsup - held_high_min
  let latch_disturb_pct = 100*(vsup - held_high_min)/vsup
end
echo "latch_low_mv = $&latch_low_mv"
echo "latch_high_mv = $&latch_high_mv"
echo "latch_disturb_pct = $&latch_disturb_pct"

* return to reset: rst rises with p1 of the 8 us clock and holds to the end
meas tran t_p1_return when v(xcore.p1)=$&half rise=1 from=8u
meas tran t_rst_return when v(xcore.rst)=$&half rise=1 from=3.1u
let hold_from = t_p1_return + 10n
meas tran rst_return_min min v(xcore.rst) from=$&hold_from to=10.6u
let rst_return_ns = 1e9*(t_rst_return - t_p1_return)
let rst_return_hold_pct = 100*rst_return_min/vsup
echo "rst_return_ns = $&rst_return_ns"
echo "rst_return_hold_pct = $&rst_return_hold_pct"
.endc
.end
