# ArtIncrementalMonitor

ArtIncrementalMonitor is a 12-bit one-shot incremental delta-sigma ADC in SKY130 for the
housekeeping channel of a power-management chip. Battery-voltage, current-sense and
temperature taps are multiplexed onto it, so every conversion starts from a reset and
stands alone. A second-order cascaded-integrator feed-forward (CIFF) loop with a 1-bit
quantizer runs 256 clocks at 1 MHz after two reset clocks, and a cascade-of-integrators
(CoI) filter in SystemVerilog turns the comparator bits into the code. One LSB is
2 Vref / 4096 = 439 uV with Vref = 0.9 V differential. The input may sit at any common mode
from 0.6 V to 1.2 V, because the first integrator samples only the differential charge.

```
                 refp refn
                    |
  vinp ---+   +-----v------+  V1   +------------+  V2
  vinn ---+-->| sc1 + ota1 |--+--->| sc2 + ota2 |---+
              |  (integ1)  |  |    |  (integ2)  |   |
              +-----^------+  |    +------------+   |
                    | d       +---->  summer  <-----+
                    |                   | y = a1 V1 + a2 V2
                    |              +----v-----+
                    +--------------|   comp   |---- d ----> adc_digital ---> code[11:0], sum[15:0],
                                   | StrongARM|             (adc_seq,         done, ovr
                                   +----^-----+              adc_coi)
  clk ------> clkgen: p1 p1d p2 p2d strobe rst <---- rst_l, en_l ----+
  ibias ----> bias:   ib1 ib2 vbpc vbnc vcm vcmi vbcm
```

## Results

Every figure below comes from the CI run of `signoff run` on a fresh clone (commit 9a796ab,
8 cores, `.ci/run` with an empty HOME), over the four corners (tt; slow: ss, 1.71 V,
125 C; fast: ff, 1.89 V, -40 C; slow_cold: ss, 1.71 V, -40 C). The first integrator
(ota1 and sc1, abutted in the cell integ1) is drawn in Magic and every bench of
`signoff/adc.toml` simulates its two extracted leaves (capacitance only); the other six blocks
are schematics with estimated wire capacitance. The source column says where each figure
comes from: transistors (the extracted first integrator with the six schematics), the model
(the real-number SystemVerilog loop, its parameters characterised on those same netlists at
that corner), or the logic (Icarus, Yosys and the kit's OpenROAD flow). offset, settle,
incm and clocks integrate with Gear, and convert and alternate with the trapezoidal rule,
which gives the same codes and rst figures as Gear at every corner (design notes, Simulator
settings). The datasheet ([doc/datasheet.md](doc/datasheet.md)) gives the rows with min,
typical and max, the pins, timing and curves.

| row | limit | source | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|---|
| code error at +0.5 Vref (convert.err_lsb) | within 12 LSB | transistors | 0 | 0 | 0 | 0 |
| reset memory, second of -0.6 / +0.6 Vref (alternate.err2_lsb) | within 12 LSB | transistors | +0.2 |  |  |  |
| analog power, master bias included (convert.power_mw) | at most 0.7 mW | transistors | 0.296 |  |  |  |
| first-integrator offset, 20 seeds, mean -+ 3 sigma (offset.vos_mv) | within 5 mV | transistors | -1.84 / +2.18 | | | |
| OTA1 phase margin (loop1.pm_deg) | at least 55 deg | transistors | 75.1 | 76.4 | 72.6 | 76.2 |
| OTA1 common-mode phase margin (loop1.cm_pm_deg) | at least 45 deg | transistors | 81.9 | 81.7 | 82.2 | 80.5 |
| OTA2 phase margin (loop2.pm_deg) | at least 55 deg | transistors | 75.0 | 76.5 | 72.3 | 76.9 |
| OTA2 common-mode phase margin (loop2.cm_pm_deg) | at least 45 deg | transistors | 74.0 | 74.5 | 73.8 | 74.1 |
| settling error 400 ns into p2, largest step (settle.err_pct) | at most 0.02% | transistors |  | 0.00012 |  |  |
| output common-mode error 20 us after a 1 us supply ramp (startup.cm_err_mv) | at most 50 mV | transistors | 0.9 | 1.1 | 2.6 | 3.2 |
| model code minus transistor code at +0.5 Vref (convert.model_diff_lsb) | within 4 LSB | model and transistors | 0 | 0 | 0 | 0 |
| INL over -0.66 to +0.66 Vref (model.inl_lsb) | at most 1 LSB | model |  | 0.13 |  |  |
| input-referred noise per conversion (model.noise_uv) | at most 40 uV rms | model |  | 17.5 |  |  |
| stretch: noise per conversion (model.noise_uv) | at most 15 uV rms | model |  | 17.5, missed |  |  |
| stretch: code error in 192 clocks (model.err192_lsb) | at most 1 LSB | model | 0.93 | 0.91 | 0.88 | 0.93 |
| random and edge inputs checked against the model (logic.cases) | at least 64 | logic | 71 |  |  |  |
| codes, sums or ovr that differ from the model (logic.failures) | 0 | logic | 0 |  |  |  |
| output bits X or Z after reset (logic.unknown_after_reset) | 0 | logic | 0 |  |  |  |
| setup slack, routed, 5% derate, slow / fast Liberty (flow) | at least 0 ns | logic | 388.70 / 396.55 | | | |
| hold slack, routed, 5% derate, slow / fast Liberty (flow) | at least 0 ns | logic | 0.787 / 0.246 | | | |
| violations left by the detailed router (flow.drc_violations) | 0 | logic | 0 |  |  |  |
| shift at 0.6 V input common mode (incm.shift_low_lsb, project row) | within 0.5 LSB | transistors | +0.04 | -0.02 | +0.02 | -0.09 |
| shift at 1.2 V input common mode (incm.shift_high_lsb, project row) | within 0.5 LSB | transistors | +0.06 | +0.05 | -0.01 | +0.03 |
| V1 at the start of clock 0, each of 20 seeds (offset.v1_first_mv, project row) | within 20 mV | transistors | -1.93 to +1.57 | | | |
| output common mode at release, 20 seeds (offset.start_cm_mv, project row) | within 10 mV | transistors | -9.81 to +4.46 | | | |
| non-overlap of the phases (clocks.nonoverlap_ns, project row) | at least 5 ns | transistors | 8.3 | 12.2 | 5.7 | 9.8 |
| strobe to the end of p1 (clocks.strobe_to_p1_fall_ns, project row) | at least 10 ns | transistors | 20.9 | 31.0 | 14.4 | 24.7 |
| rst after the last reset p2d (clocks.rst_after_p2d_ns, project row) | at least 2 ns | transistors | 8.8 | 13.0 | 6.2 | 10.7 |
| reset latch node off its rail while it holds, % of vdd (clocks.latch_disturb_pct, project row) | at most 10% | transistors | 0.81 | 0.83 | 0.99 | 0.97 |
| rst rising again against p1 after rst_l returns (clocks.rst_return_ns, project row) | 0 to 5 ns | transistors | 0.38 | 0.54 | 0.30 | 0.50 |
| rst after its return, % of vdd (clocks.rst_return_hold_pct, project row) | at least 90% | transistors | 99.0 | 99.0 | 98.8 | 98.8 |
| rst release against p1 of clock 0 (convert, alternate, offset, settle, incm: rst_release_ns, project rows) | within 5 ns | transistors | -0.004 to +0.67 | -0.001 to +0.86 | +0.48 to +0.50 | +0.94 to +0.97 |
| lowest rst through each reset, % of vdd (the same benches: rst_hold_pct, project rows) | at least 90% | transistors | 98.56 or more | 98.87 or more | 98.32 or more | 98.69 or more |
| highest rst after the release, % of vdd (the same benches: rst_peak_pct, project rows) | at most 10% | transistors | 0.77 or less | 0.92 or less | 0.73 or less | 0.60 or less |
| stretch: integrator offset from one reset state (model.offset_uv, project row) | within 50 uV | model | +4.2 | +1.9 | +1.5 | +0.4 |
| stretch: integrator step error at V1 = +-0.6 V (model.v1_term_uv, project row) | within 50 uV | model | -17.1 | -8.9 | -17.3 | +6.3 |
| coupling p/n difference, every switching net into every sensitive node (couplings.worst_af, signoff/integ1.toml) | at most 10 aF | extracted integ1 | 3.6 | | | |

Empty cells are corners that the row does not name; the logic and flow rows name no analog
corner (signoff files them under tt), and the flow times the logic at its own Liberty
corners (ss 100 C 1.60 V and ff -40 C 1.95 V). signoff's own table (in
`build/signoff/adc/spec/table.md`) labels the transistor and model rows "schematic",
because six of the eight cells are schematics; its note names the six, and ota1 and sc1
are simulated extracted. At +0.5 Vref the transistor code is 1024 at every corner, and the
alternate bench reads -1229 and then 1229 for -0.6 and +0.6 Vref (ideal -1228.8 and 1228.8).
The offset bench's start common mode has the thinnest margin of any row (-9.81 mV against
10 mV, seed 1); it is the CMFB's own mismatch offset, not an unsettled start: with a 30 us reset, on the
earlier drawing and outside CI, the same seed read -8.9 mV.

One stretch row is missed and stands in `signoff/pending`: the noise is 17.5 uV at slow
against 15 (kT/C of Cs1 alone is 10.0 uV by hand, OTA1's white and flicker noise add the
rest). The 192-clock error now meets its stretch (0.88 to 0.93 LSB), but the ideal loop alone
gives 0.95 LSB there once rounded, so it stays listed as met without a design margin. The
integrator's offset, taken from two steps that start from the same reset state, is 0.4 to 4.2
uV; the 58 to 72 uV reported before was an input kick through the array's couplings read as
offset (design notes, Systematic offset).

The drawn integrator has a configuration of its own, `signoff run signoff/integ1.toml`, which
adds DRC (the kit's KLayout deck and Magic's full rules) and LVS of ota1, sc1 and their
assembly integ1, the settling row on the flat extraction of integ1, and the coupling row,
which compares every coupling from a switching net into a sensitive node with its p/n
mirror's. Its last line is SIGNOFF PASS: DRC and LVS clean for the three cells, settling
0.00012% at slow, the largest difference 3.6 aF, and the planted layout fault caught by LVS.
`signoff run signoff/adc.toml` ends SIGNOFF PASS as well (the missed stretch row is printed,
which does not fail the run), and catches its three planted faults: a bias cascode gate tied
wrong (settling row at slow), clkgen's delayed and plain p1 swapped at its ports (INL row at
slow) and a CoI weight off by one (logic bench).

Outside CI, `make method` ran convert at every corner under the trapezoidal rule and Gear and
alternate under Gear at tt on this netlist; the codes agree exactly. `make crossings`
(recorded in the design notes) has not been rerun with the mirrored integrator.

Rows that are not met, and every part that is not built yet, are listed with their reasons
in `signoff/pending`, which CI prints.

## Set-up

The machine needs ngspice 45 with its d_cosim Icarus library, Icarus Verilog, Verilator (the
model), Yosys with read_slang and the kit's sky130_fd_sc_hd cells (the logic bench),
OpenROAD with OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow; the flow
bench), Magic with the sky130A kit under PDK_ROOT, Python 3 and the `signoff` command,
which is this project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make sim     # one conversion of +0.5 Vref at typical on transistors; prints the code
make test    # what CI runs: logic benches, unit tests, the layout, then signoff run on both configurations
```

`make layout` draws the first integrator's two cells and their assembly integ1 into
build/layout, `make pictures` redraws the layout pictures in doc/, `make method` converts
+0.5 Vref at every corner under the trapezoidal rule and Gear, and runs the alternate bench
under Gear at tt (recorded in the design notes, outside CI, 19 to 26 minutes of one core a
conversion), `make datasheet` redraws the datasheet's curves from a finished
`signoff run`, and `make crossings` runs the crossings and the common-mode ends
(outside CI; its one whole run took 76 minutes and 4.7 core-hours of CPU on 8 cores, with the
settle, loop and incm benches still at their earlier 20 to 25 us lengths, so it now costs a
little more).

`.ci/run` installs pytest and calls `make test`, and prints its wall and CPU time. The CI
run above took 2,424 s of wall time and 11,850 s of CPU (user + sys, 3.29 core-hours),
so a 2-core machine needs about 99 minutes by CPU time alone, inside CI's 120 minutes. The
wall time is set by the alternate bench, one serial run of two conversions. Each bench's
share, taken from the file times of its run folders (every ngspice run holds one thread, and
signoff ran eight at a time on 8 cores; convert includes its characterisation and model), and
the minutes that each bench is given, at least three times its longest run:

| bench | runs | seconds | longest run | minutes |
|---|---|---|---|---|
| convert (with its characterisation and model) | 4 | 5,240 | 1,400 | 72 |
| alternate | 1 | 2,226 | 2,226 | 112 |
| offset | 20 | 1,486 | 89 | 5 |
| incm | 4 | 1,016 | 349 | 18 |
| model | 4 | 508 | 171 | 10 |
| clocks | 4 | 391 | 115 | 8 |
| loop1 | 4 | 335 | 158 | 11 |
| startup | 4 | 319 | 83 | 5 |
| loop2 | 4 | 316 | 154 | 9 |
| flow (two threads) | 1 | 169 | 169 | 20 |
| settle (adc and integ1) | 2 | 151 | 78 | 5 |
| logic | 1 | 10 | 10 | 10 |
| couplings (integ1) | 4 | under 1 | | |
| planted faults (three on adc, one on integ1) | 4 | 93 on adc | | |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block (ota1, sc1, ota2, sc2, summer, comp, clkgen, bias) and the wiring levels integ1, integ2 and adc_core |
| `rtl/` | adc_seq, adc_coi, adc_digital and the d_cosim wrapper adc_cosim |
| `model/` | the real-number SystemVerilog loop (adc_loop), its Verilator driver, the characterisation that reads its parameters from block simulations, and the model bench |
| `flow/` | the OpenROAD flow of adc_digital on sky130hd: its settings, SDC, timing script and the figures it prints |
| `benches/` | ngspice decks, one for each bench of `signoff/adc.toml`; `codes.py`, which reads the code words that a deck writes; the convert, logic and characterisation commands |
| `signoff/` | the two configurations (the converter, and the drawn first integrator alone), the locked limits and the pending list |
| `layout/` | the Magic scripts that draw ota1 and sc1 (one a cell, with shared helpers) and abut them in integ1, the clock-coupling check of the extracted integrator, and the script that draws the pictures |
| `crossings/` | configurations for `make crossings`, `make model-sweep` and `make method`, kept out of signoff/ because CI runs every configuration there |
| `tests/` | Icarus benches of the logic (`tests/rtl`), unit tests of the Python scripts and their inputs (`tests/cases`), and the planted faults (`tests/faults`) |
| `doc/` | the datasheet and its curves (drawn by `doc/plots.py`), the design notes, the design review table and the design failures |
