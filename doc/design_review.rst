Design review
=============

The plan was broken before any circuit was drawn, by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's sequences, the
CPU time of the longest run). A second reading of the plan added the cases S1 and S2, and
the review of the plan's second revision (input common mode, the model inside convert, the
drawn integrator, the CI budget) added C1 to C5. P1 to P5 are repairs found after the first
converter ran. L1 to L6 were found in a reading of the landed converter, latch, layout and
benches, and D5 comes from the review of the plan's third revision. M1 to M8 were found in
a reading of the assembled integrator by extraction, reruns of the step characterisation and
the latch at a fine time step. Each row below names the failing case, how bad it is, what was done, and the test or run
that now covers it. A run named ``signoff sim BENCH`` means ``signoff sim signoff/adc.toml
BENCH`` at the stated corner. Rows marked *open* stand in ``signoff/pending`` as well.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A pfet_01v8 input pair with its gates at vdda/2 needs about 2.07 V on its source at
       slow_cold (Vth near -1.2 V), so no transistor row can pass on a 1.71 V supply.
     - serious
     - The pair sits at its own input common mode vcmi = vdda/7. Top plates go to vcmi
       through plain NMOS switches and the outputs stay at vdda/2.
     - Operating-point tables at slow_cold in the design notes, printed by loop1 and loop2
       at slow_cold; loop1, loop2, startup and convert at slow_cold in ``signoff run``.
   * - R2
     - Reset that shorts Cs1 and Ci1 while p2 and the preset bit keep refp connected pulls
       about 125 uA out of OTA1, so V1 starts clock 0 saturated (4 to 12 LSB).
     - serious
     - rst clears Ci1 and Ci2 only (summing nodes to vcmi, outputs shorted) and nothing
       shorts Cs1, so refp reaches the reset integrator only as charge into clamped summing
       nodes. The phases keep running and clkgen releases rst at the start of p1 of clock 0.
       The first cut also gated the reference switches off in reset; since C1 a reset p2
       runs with d = +1, so that it restores the top plates' common-mode charge.
     - convert prints v1_start_mv and v2_start_mv; alternate (the reset_memory row); the
       clocks bench's reset_release row; the offset bench's reset_start row.
   * - R3
     - With only clk and d into d_cosim, Icarus starts the sequencer at X and rst_l and
       en_l reach clkgen at an undefined level.
     - serious
     - The logic takes {clk, rst_n, start, d}; rst_n is an asynchronous clear held low for
       the first 20 us of every bench.
     - ``tests/rtl/tb_digital.sv`` (no unknown output after rst_n); every converter deck
       starts from rst_n; the logic bench's reset test on the RTL and the netlist (the
       logic_reset row).
   * - R4
     - An SC-CMFB referred to vcm alone settles the output common mode where the
       controlled device balances, 0.15 to 0.35 V away from vcm.
     - serious
     - sc1 and sc2 refresh their CMFB capacitors between vcm and vbcm, and vbcm comes from
       a replica of the OTA's controlled sink in the bias block.
     - startup row at every corner; loop1 and loop2 print the settled common mode.
   * - R5
     - A plain .ac of a switched integrator leaves cmfb and the summing nodes without a DC
       path, so the operating point is meaningless.
     - moderate
     - loop1 and loop2 settle the circuit in a clocked transient, hold the clock in each
       phase, and then hold the floating nodes at the settled values. The fixtures are
       10 Mohm, not 1 Gohm, because about 1 nA of leakage at the fast corner railed the
       operating point through 1 Gohm (see the design failures). cmfb is held at the
       output common mode less the settled offset, as the SC-CMFB holds it at DC.
     - loop1, loop2 (they print the settled and the operating-point common mode). The
       operating points now converge without ngspice's transient fallback (P1).
   * - R6
     - Above +Vref every bit is +1 and D = 32640, so the code 2048 wraps to -2048.
     - moderate
     - The code saturates at +2047 and raises ovr. Because d[0] = +1 is forced, D can't
       fall below -32130 (code -2016), so ovr is also raised when D reaches that floor,
       and negative over-range is flagged too. The model's decimation follows the same
       rule.
     - ``tests/rtl/tb_digital.sv`` over-range cases at +-0.8 and +-1.05 Vref and at the
       floor of D; the logic bench's over-range inputs against the model.
   * - R7
     - The plan's quantization error came from a coarse grid. A fine sweep gives 0.32 LSB
       at 256 clocks and 0.56 LSB at 192, before rounding.
     - moderate
     - Figures restated. INL is taken from transition levels against a fitted line.
     - inl row (model bench at slow) and the clocks192_stretch row at every corner.
   * - R8
     - At 70 dB the static error of 1/(A beta) is 0.05% of the step, more than the 0.02%
       settling row.
     - moderate
     - The row measures against the settled value. The bench prints both errors.
     - settle (err_pct and static_err_pct).
   * - R9
     - An offset sigma of 1.2 mV fails the fixed 20-seed mean plus 3 sigma of 5 mV in 2 to
       10% of seed sets.
     - moderate
     - OTA1 is sized for 1.0 mV sigma.
     - offset row (20 seeds at typical).
   * - R10
     - The strobe had no stated source, so nothing tied it to the end of p1.
     - moderate
     - The strobe fires on the falling clock edge and p1 ends about 20 ns later.
     - clocks bench at every corner, with the project's rows nonoverlap, strobe_margin and
       reset_release.
   * - R11
     - The CI budget of about 18 conversion-equivalents fits 30 minutes only with corners
       in parallel.
     - moderate
     - Coarse time step between edges, faults aimed at short rows, CI wall time recorded.
     - CI log; README.
   * - S1
     - The summing nodes settle to vcmi + 0.9 V - Vin,cm. A tap whose common mode is 0.70 V
       lifts OTA1's inputs by 0.2 V and leaves its tail about 60 mV at slow_cold.
     - serious
     - Fixed as C1: the input common mode may lie from 0.6 V to 1.2 V, and sc1 samples only
       the differential charge, so the summing nodes stay at vcmi.
     - The input_cm_low and input_cm_high rows (incm bench, every corner); whole conversions
       at 0.6 V and 1.2 V at every corner in ``make crossings``.
   * - S2
     - How long the code stays valid and what start does during a conversion were
       undefined.
     - moderate
     - code, sum and ovr are registered at done and held until the next done. A start while
       busy restarts the conversion with a fresh reset; a start on the done clock gives
       back-to-back conversions.
     - ``tests/rtl/tb_digital.sv`` (held result, restart, back-to-back).
   * - C1
     - A common-mode-insensitive sc1 with a separate reference capacitor puts OTA1's offset
       on the summing nodes twice, 2.0 mV sigma against the 1.0 mV budget, and mean plus
       3 sigma near 6.3 mV against the 5 mV row.
     - serious
     - One capacitor samples the input and the reference. In p1 the two top plates of Cs1
       are shorted to each other and to nothing else, and a reset p2 (d = +1, summing nodes
       at vcmi) restores their common-mode charge.
     - offset row (20 seeds at typical); input_cm_low and input_cm_high rows;
       ``make crossings``.
   * - C2
     - A separate reference capacitor makes the code depend on Cs/Cr, 1 LSB per 0.1% of
       mismatch at 0.5 Vref, and raises the noise to 17 to 19 uV at 125 C.
     - moderate
     - As C1, so the code stays a ratio of one capacitor's charges.
     - code_error, model_agreement and noise rows.
   * - C3
     - The CI budget with characterisation in two benches, the flow, layout checks, faults
       and extracted netlists reaches 3.7 to 5.2 core-hours, over 120 minutes on 2 cores. A
       model fault on a conversion row adds 85 to 130 core-minutes.
     - serious
     - Every fault sits on a cheap row: the circuit fault bias_cascode_gate on settle at
       slow, the layout fault ci_row_unconnected on integ1's LVS, the model fault
       clkgen_phase_swap on inl at slow (model bench, about 2 core-minutes), the logic fault
       coi_weight_off_by_one on the logic bench (about 20 s). No fault reruns a conversion.
       The README records the whole run's wall and CPU time and each bench's share.
     - ``faults`` in ``signoff run signoff/adc.toml`` and ``signoff/integ1.toml``; the CI
       log's time line; the README's time table.
   * - C4
     - With the model inside the convert command, a failing characterisation voids err_lsb
       and power_mw at that corner.
     - moderate
     - The model bench was run at every corner (tt, slow, fast, slow_cold) before convert
       took the characterisation on. Convert prints its figures only at the end, so a
       failing characterisation leaves the corner with no figure and the row fails, never
       passes. Its time limit, 38 minutes, is the slow corner's measured 21 minutes alone,
       about 25 under CI's load, times 1.5. The first whole CI run with the model inside
       convert did fail this way at slow_cold (common mode still moving after 10 reset
       clocks); the step transient now runs 16 (see the design failures).
     - model bench at every corner; code_error, power and model_agreement rows in
       ``signoff run signoff/adc.toml``; tests/test_convert.py.
   * - C5
     - signoff/integ1.toml lists only ota1 and sc1, so a settle deck that relies on listed
       cells leaves the other six blocks undefined.
     - moderate
     - The settle deck includes the other six schematics itself. Where they are listed
       cells (signoff/adc.toml), signoff uses its own copies.
     - settling row of signoff/integ1.toml, on the extracted integrator.
   * - P1
     - At slow and fast the loop benches' frozen-phase operating points converged only
       through ngspice's transient fallback, so the phase margins rested on an unsettled
       point (118 mV of differential output at fast).
     - moderate
     - Independent sources replace the behavioural clock and reset, so source stepping
       completes. Each summing node is tied to its own output through the settled offset.
       The bench prints how far each operating point sits from the settled transient.
     - loop1 and loop2 at every corner (op_dev_p1_mv, op_dev_p2_mv).
   * - P2
     - offset, settle and the loop benches drove d, db and rst from ideal sources.
     - moderate
     - They now drive them through copies of the comparator's d/db inverters and clkgen's
       rst/rstb inverters.
     - offset, settle, incm, loop1 and loop2.
   * - P3
     - convert and alternate ran at reltol 5e-3. At the default tolerances the codes at tt,
       slow and fast were all 1024, against 1019 at tt with the loose ones, so the loose
       tolerances moved the code by 5 LSB.
     - moderate
     - Both benches run at the default tolerances.
     - convert at every corner; the tolerance runs recorded in the design notes.
   * - P4
     - The keeper fault in clkgen's reset latch showed up only in 2 of 20 mismatch samples,
       so a row at nominal devices cannot see it come back.
     - moderate
     - A row on V1 at the start of clock 0 in each of the offset bench's 20 samples.
     - reset_start row (every sample within 20 mV).
   * - P5
     - With the first integrator drawn, settle at slow found the outputs still 0.35 V above
       vcm at the step, because the SC-CMFB needs 10 to 15 us there to pull them down from
       the operating point, and the result then depended on stray capacitance on cmfb.
     - moderate
     - settle and incm reset for 30 us and the loop benches clock for 30 us before they
       measure, which covers the slowest start found (fast, hot, 1.71 V), and settle prints
       the output common mode at the step.
     - settle (out_cm_err_mv), incm.
   * - P6
     - In the characterisation's step transient at slow, with the trapezoidal rule and a 20 ns
       step limit, clkgen's reset latch flipped when p1 fell in clock 3 and cleared both
       integrators in the middle of the steps.
     - moderate
     - The step deck runs with Gear. The latch's float is mended (L1), offset, settle, incm
       and clocks integrate with Gear (L5), and convert and alternate, whose conversions at
       tt and slow gave codes within 1 LSB under both rules at 50 and 20 ns step limits,
       keep the trapezoidal rule with their rst rows watching the latch.
     - step deck's rst check; the rst_held rows; the method runs in the design notes
       (Simulator settings).
   * - L1
     - When p1 fell, dp1_b rose one inverter delay before dp1_t fell, and the reset latch's
       held node had neither its input pull-up nor its keeper for about 0.1 ns.
     - moderate
     - Each keeper half has two clock devices in parallel on an early and a late copy of p1,
       so the keeper takes over before the input path lets go and lets go only after the
       input path has taken over. The keeper's data devices are longer than the input
       path's, so a new rst_l always wins the overlap.
     - latch_hold row (clocks bench, every corner): at most 1.15% of vdd.
   * - L2
     - No bench that signs the code watched rst after its release, so a latch flip in the
       middle of a run showed only as a wrong figure.
     - moderate
     - convert, alternate, offset, settle and incm print the largest rst from 10 ns after
       each release to the end of the run or conversion. loop1 and loop2 drive rst from
       bench inverters and startup never releases it, so they have no such figure.
     - rst_held_convert, rst_held_alternate, rst_held_offset (20 samples), rst_held_settle
       (both configurations), rst_held_incm, each at most vdd/10.
   * - L3
     - sc1's right half was not the mirror of its left half, so the clocks coupled into tp
       and tn and into vgp and vgn unequally (217 aF at worst, p1b into vgp against vgn). That
       made 0.8 LSB of input common-mode shift at fast and most of the integrator's 0.21 to
       0.29 mV systematic offset.
     - serious
     - sc1 is mirrored p to n, tracks and capacitor cells, and its clock channel runs under
       a grounded met4 sheet and reaches the bank from the south, away from the top-plate
       tracks. The largest p/n difference of a clock's coupling is 1.3 aF. The offset fell
       from 245 to 63 uV at tt; what was left was an input kick read as offset (M1).
     - clock_coupling row (signoff/integ1.toml, at most 10 aF, widened in M3); input_cm_low
       and input_cm_high rows tightened to 0.5 LSB; integrator_offset row (at most 50 uV).
   * - L4
     - ota1 and sc1 met only through ideal wires, and cmfb would have crossed outp between
       them.
     - moderate
     - sc1 brings vgn, vgp, outn, outp and cmfb to its east edge in ota1's pin order and at
       its pin heights, with equal summing-node runs, and the supply rails meet. The cell
       integ1 abuts the two with no wire of its own.
     - DRC and LVS of integ1 in signoff/integ1.toml; its settling row on the flat extraction.
   * - L5
     - With rst watched, incm at tt under the trapezoidal rule showed the reset latch jump
       to its other state within one 1 ns step at p1 of clock 3, although it is driven at
       every instant; the damped rule (xmu = 0.4) did the same in settle at slow.
     - moderate
     - offset, settle, incm and clocks integrate with Gear, and incm runs its three common
       modes in one transient to pay for it. In convert and alternate Gear costs a quarter
       more CPU, which took CI to 4.07 core-hours, so they keep the trapezoidal rule; their
       rst rows show a flip, and a run that holds on a netlist holds on every rerun of it.
     - rst_held rows, each bench's method in the design notes (Simulator settings); the
       four-corner method runs of M5, where both methods agree.
   * - L6
     - ota1's fold nodes saw 7.6 and 16.6 fF to vssa from an unmirrored rail order, the
       cascode rows had no end dummies, the reference diode sat at one end of its row, and
       nothing guarded the input pair from the switched cell.
     - minor
     - The sink rows swap their drain rails, the cascode rows end in dummies, XM1 sits in
       the middle of the top-source row and XM2 in the middle of the cascode row, and a p+
       ring on vssa surrounds the pair. XM1's own diffusion still has no end dummies, and
       the CMFB capacitors of sc1 have dummies on three sides only; both stay open.
     - LVS of ota1; loop1 at slow_cold and fast (75.8 and 72.1 deg); *open*:
       ota1_reference_dummies, sc1_cmfb_dummies.
   * - D5
     - Drawing integ1 as one cell and extracting it flat removes the ports where loop1
       breaks the loop and where the characterisation finds ota1 and Cs1.
     - moderate
     - integ1 is an assembly of the two listed leaves, which stay the simulated cells of
       the converter's configuration.
     - loop1 and loop2 at every corner in signoff/adc.toml; DRC and LVS of integ1.
   * - M1
     - The integrator's systematic offset (58 to 72 uV) came from a +Vref step started at V1 = 0
       and a -Vref step started at V1 = +0.3 V. From one reset state the two steps cancel
       within 0.1 uV, and steps from V1 = +-0.3 V were about 45 uV larger than from 0, so the
       figure looked like an error even in V1 that the model added as a constant.
     - serious
     - The step deck moved the input during the second step, and the drawn array couples each
       bottom plate 0.23 fF more to the opposite summing node than to its own, so the
       bottom plates' swing onto the new input kicked V1 by about 45 uV. The offset now comes
       from a +Vref and a -Vref step taken from the same reset state at zero input. Steps
       started at V1 = +-0.3 and +-0.6 V fit a term in V1 of its own (linear, square and a
       compression of V1 as read), which the model carries as a function of V1, and the step
       with the moving input is left out of every fit. No term even in V1 is left (at most
       1.5 uV at 0.6 V at reltol = 1e-4).
     - model bench at every corner: offset_uv (integrator_offset, stretch, within 50 uV) and
       v1_term_uv (integrator_v1_term, stretch, within 50 uV); err192_lsb and inl_lsb on the
       mended model; tests/test_model.py (same-state offset, a known V1 term recovered, a
       large residual refused).
   * - M2
     - sc1 was mirrored in its array and switches but not in its channel or CMFB group: vcm ran
       beside vgp (3,466 aF against 184 aF to vgn), vbcm beside vgn (2,495 against 144 aF),
       and the CMFB capacitors were shifted copies (crpl 30.34 fF, crnl 32.52 fF). vcm and
       vbcm switch onto the CMFB capacitors in every p2. ota1's input side was not mirrored
       either (inn to vbnc 1,154 aF, inp to vbnc 42 aF).
     - serious
     - The channel reads the same top down with p and n swapped: the summing group
       (vgn, tp, tn, vgp) between two vssa tracks, the CMFB group mirrored about cmfb, vcm and
       vbcm below a third vssa track, under a met4 shield open only round the top-plate vias.
       The n CMFB column is flipped with its risers, the input bank's tracks are mirrored with
       bp and bn in the middle, and ota1's guard ring and grounded tracks beside the gate bars
       are even about the pair. vgp and vgn now see 103 aF each from vcm and 87 aF each from
       vbcm.
     - clock_coupling row (signoff/integ1.toml); input_cm_low and input_cm_high rows; DRC and
       LVS of ota1, sc1 and integ1.
   * - M3
     - The coupling row read only the ten clocks into tp, tn, vgp and vgn, and printed 1.3 aF
       for a drawing whose vcm coupled 3.3 fF more into vgp than into vgn.
     - serious
     - layout/couplings.py holds a mirror map of every net of the integrator, fails on a net
       it cannot map, and compares every coupling from a switching net (clocks, d, db and the
       selectors, vcm, vbcm, cmfb, the CMFB plates) into a sensitive node (vinp, vinn, bp,
       bn, tp, tn, vgp, vgn) with its mirror's. Every other coupling of a p member is printed
       against its mirror's. The landed drawing reads 3,282 aF by this check.
     - clock_coupling row, at most 10 aF (3.6 aF on this drawing); tests/test_couplings.py
       (an unmirrored coupling, a swapped pair, a missing net).
   * - M4
     - Each rst window started 10 ns after the first fall of rst, so a latch that let go one
       p1 edge early moved the window with it and passed, and nothing checked rst through the
       reset clocks of convert and alternate.
     - serious
     - benches/resets.py counts the expected release (p1 of clock 0) from the bench's own start
       or rst_l edge and prints the release against it, the lowest rst through each reset and
       the highest rst after it.
     - rst_release rows (within 5 ns), rst_hold rows (at least 90% of vdd) and rst_held rows
       (at most 10%) for convert, alternate, offset (20 samples), settle (both
       configurations) and incm; tests/test_resets.py, where a release one p1 edge early
       fails.
   * - M5
     - The method runs that let convert and alternate keep the trapezoidal rule ran at tt and
       slow only, with the keeper's data devices at L = 0.15 um, not on the latch that landed.
       With a 5 ns step limit under Gear the latch flipped one time step before its clock
       edge, so any method can step over it. At the release the keeper holds rst_x down for a
       few tenths of a nanosecond, so the input path does not win at once.
     - moderate
     - The method comparison runs convert at all four corners under Gear and the trapezoidal
       rule, and alternate under Gear at tt, on the landed latch and the drawn integrator
       (`make method`); reset_latch_trapezoidal stays in signoff/pending until they agree.
       The clocks bench holds a 0.5 ns step limit, raises rst_l again after five clocks and
       judges the latch's return. clkgen's comment says what happens at the release.
     - reset_return and reset_return_hold rows (clocks, every corner); the method runs in the
       design notes (Simulator settings).
   * - M6
     - The offset bench released reset after 8 us with the output common mode 134 to 141 mV
       off vcm, and the summing nodes drifted 85 to 175 mV off vcmi over its 16 clocks.
     - moderate
     - Both integrators' common-mode loops start from an initial condition at their settled
       level, which costs less than a 30 us reset (1,110 s against 2,141 s for the 20
       samples, the two measured the same way outside CI; 1,486 s in the CI run of 9a796ab
       on a fully loaded machine), and the bench prints the start common mode.
     - offset_start_cm row (within 10 mV, 20 samples).
   * - M7
     - A clean-clone CI run on a loaded machine (load about 14 on 8 cores) ran convert past
       its 38 minutes, which were 1.5 times its time, and four rows failed.
     - moderate
     - Every bench's minutes are at least three times its longest run in the last CI run,
       which is written beside them.
     - signoff/adc.toml and signoff/integ1.toml; the CI time line in the README.
   * - M8
     - The datasheet and design notes kept figures of earlier runs (tp/tn 60.2/59.4 fF, incm
       +0.5 to +0.8 LSB, the 30 us resets, the start-up common mode within 2.7 mV, the model's
       figures table) without naming them, and a known limit that the mirroring had removed.
     - minor
     - The figures are taken again from the CI run named beside them, and the removed limit
       is gone.
     - README, datasheet and design notes.

