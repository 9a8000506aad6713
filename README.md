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

Every figure below comes from the CI run of `signoff run` on a fresh clone (commit 9b2a047,
8 cores, `.ci/run` with an empty HOME), over the four corners (tt; slow: ss, 1.71 V,
125 C; fast: ff, 1.89 V, -40 C; slow_cold: ss, 1.71 V, -40 C). The first integrator
(ota1 and sc1, abutted in the cell integ1) is drawn in Magic and every bench of
`signoff/adc.toml` simulates its two extracted leaves (capacitance only); the other six blocks
are schematics with estimated wire capacitance. The source column says where each figure
comes from: transistors (the extracted first integrator with the six schematics), the model
(the real-number SystemVerilog loop, its parameters characterised on those same netlists at
that corner), or the logic (Icarus, Yosys and the kit's OpenROAD flow). offset, settle,
incm and clocks integrate with Gear, and convert and alternate with the trapezoidal rule,
which Gear would have taken over CI's CPU budget (design notes, Simulator settings). The
datasheet ([doc/datasheet.md](doc/datasheet.md)) gives the same rows with min, typical and
max, the pins, timing and curves.

| row | limit | source | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|---|
| code error at +0.5 Vref (convert.err_lsb) | within 12 LSB | transistors | 0 | 0 | 0 | 0 |
| reset memory, second of -0.6 / +0.6 Vref (alternate.err2_lsb) | within 12 LSB | transistors | +0.2 |  |  |  |
| analog power, master bias included (convert.power_mw) | at most 0.7 mW | transistors | 0.296 |  |  |  |
| first-integrator offset, 20 seeds, mean -+ 3 sigma (offset.vos_mv) | within 5 mV | transistors | -1.79 / +2.14 | | | |
| OTA1 phase margin (loop1.pm_deg) | at least 55 deg | transistors | 74.8 | 76.1 | 72.2 | 75.9 |
| OTA1 common-mode phase margin (loop1.cm_pm_deg) | at least 45 deg | transistors | 81.3 | 81.2 | 81.6 | 80.0 |
| OTA2 phase margin (loop2.pm_deg) | at least 55 deg | transistors | 75.0 | 76.5 | 72.3 | 76.9 |
| OTA2 common-mode phase margin (loop2.cm_pm_deg) | at least 45 deg | transistors | 74.1 | 74.5 | 73.8 | 74.1 |
| settling error 400 ns into p2, largest step (settle.err_pct) | at most 0.02% | transistors |  | 0.00006 |  |  |
| output common-mode error 20 us after a 1 us supply ramp (startup.cm_err_mv) | at most 50 mV | transistors | 1.0 | 1.0 | 2.4 | 2.8 |
| model code minus transistor code at +0.5 Vref (convert.model_diff_lsb) | within 4 LSB | model and transistors | 0 | 0 | 0 | 0 |
| INL over -0.66 to +0.66 Vref (model.inl_lsb) | at most 1 LSB | model |  | 0.13 |  |  |
| input-referred noise per conversion (model.noise_uv) | at most 40 uV rms | model |  | 17.3 |  |  |
| stretch: noise per conversion (model.noise_uv) | at most 15 uV rms | model |  | 17.3, missed |  |  |
| stretch: code error in 192 clocks (model.err192_lsb) | at most 1 LSB | model | 1.01 | 1.05 | 1.01 | 1.04 |
| random and edge inputs checked against the model (logic.cases) | at least 64 | logic | 71 |  |  |  |
| codes, sums or ovr that differ from the model (logic.failures) | 0 | logic | 0 |  |  |  |
| output bits X or Z after reset (logic.unknown_after_reset) | 0 | logic | 0 |  |  |  |
| setup slack, routed, 5% derate, slow / fast Liberty (flow) | at least 0 ns | logic | 388.70 / 396.55 | | | |
| hold slack, routed, 5% derate, slow / fast Liberty (flow) | at least 0 ns | logic | 0.787 / 0.246 | | | |
| violations left by the detailed router (flow.drc_violations) | 0 | logic | 0 |  |  |  |
| shift at 0.6 V input common mode (incm.shift_low_lsb, project row) | within 0.5 LSB | transistors | -0.02 | -0.10 | -0.02 | -0.15 |
| shift at 1.2 V input common mode (incm.shift_high_lsb, project row) | within 0.5 LSB | transistors | +0.12 | +0.11 | +0.05 | +0.09 |
| V1 at the start of clock 0, each of 20 seeds (offset.v1_first_mv, project row) | within 20 mV | transistors | -1.71 to +1.71 | | | |
| non-overlap of the phases (clocks.nonoverlap_ns, project row) | at least 5 ns | transistors | 7.8 | 11.6 | 5.7 | 9.1 |
| strobe to the end of p1 (clocks.strobe_to_p1_fall_ns, project row) | at least 10 ns | transistors | 21.0 | 30.9 | 14.6 | 24.9 |
| rst after the last reset p2d (clocks.rst_after_p2d_ns, project row) | at least 2 ns | transistors | 8.0 | 12.7 | 6.2 | 10.4 |
| reset latch node off its rail while it holds, % of vdd (clocks.latch_disturb_pct, project row) | at most 10% | transistors | 0.80 | 0.65 | 1.15 | 0.89 |
| largest rst after its release, % of vdd (convert.rst_peak_pct, project row) | at most 10% | transistors | 0.73 | 0.91 | 0.62 | 0.55 |
| largest rst after each release, % of vdd (alternate.rst_peak_pct, project row) | at most 10% | transistors | 0.73 |  |  |  |
| largest rst after its release, 20 seeds, % of vdd (offset.rst_peak_pct, project row) | at most 10% | transistors | 0.51 to 0.82 | | | |
| largest rst after its release, % of vdd (settle.rst_peak_pct, project row) | at most 10% | transistors |  | 0.47 |  |  |
| largest rst after each release, % of vdd (incm.rst_peak_pct, project row) | at most 10% | transistors | 0.72 | 0.98 | 0.78 | 0.66 |
| stretch: integrator offset vos,1 + qinj,1 (model.offset_uv, project row) | within 50 uV | model | +59, missed | +60, missed | +72, missed | +58, missed |
| clock coupling, largest p/n difference (couplings.worst_af, signoff/integ1.toml) | at most 10 aF | extracted integ1 | 1.3 | | | |

Empty cells are corners that the row does not name; the logic and flow rows name no analog
corner (signoff files them under tt), and the flow times the logic at its own Liberty
corners (ss 100 C 1.60 V and ff -40 C 1.95 V). signoff's own table (in
`build/signoff/adc/spec/table.md`) labels the transistor and model rows "schematic",
because six of the eight cells are schematics; its note names the six, and ota1 and sc1
are simulated extracted. At +0.5 Vref the transistor code is 1024 at every corner, and the alternate
bench reads -1229 and then 1229 for -0.6 and +0.6 Vref (ideal -1228.8 and 1228.8). The
loop benches' operating points all converge without ngspice's transient fallback and sit
within 1 mV of the settled transient (op_dev_p1_mv and op_dev_p2_mv in their logs).

Three stretch rows are missed and stand in `signoff/pending` with their figures and
attempts. The noise is 17.3 uV at slow against 15 (kT/C of Cs1 alone is 10.0 uV by hand,
OTA1's white and flicker noise add the rest). The first integrator's systematic offset is
58 to 72 uV against the 50 uV that the 192-clock stretch needs (1 uV on the
schematics), and the code error in 192 clocks is 1.01 to 1.05 LSB (the ideal loop
already gives 0.95 LSB there once rounded). Before sc1 was mirrored, the same two figures
were 212 to 295 uV and 1.38 to 1.59 LSB. What is left of the offset comes from the couplings
among the integrator's own plates and summing nodes (design notes, Systematic offset). The
design notes also give the noise budget and, outside CI at slow, the model against the
transistors at five inputs from -0.6 to +0.6 Vref, where the codes agree to within 1 LSB.

The drawn integrator has a configuration of its own, `signoff run signoff/integ1.toml`, which
adds DRC (the kit's KLayout deck and Magic's full rules) and LVS of ota1, sc1 and their
assembly integ1, the settling row on the flat extraction of integ1, and the clock-coupling
row. Its last line is SIGNOFF PASS: DRC and LVS clean for the three cells, settling 0.00006%
at slow, the largest p/n difference of a clock's coupling 1.3 aF, and the planted layout
fault caught by LVS. `signoff run signoff/adc.toml` ends SIGNOFF PASS as well (the stretch
rows are printed as missed, which does not fail the run), and catches its three planted
faults: a bias cascode gate tied wrong (settling row at slow), clkgen's delayed and plain p1
swapped at its ports (INL row at slow, 2.43 LSB) and a CoI weight off by one (logic
bench, 142 failures).

Outside CI, `make crossings` (recorded in the design notes, with the first drawing of the
integrator extracted and the trapezoidal rule) converts +0.5 Vref at 0.6 V and 1.2 V input
common mode at every corner, where the code moves by at most 1 LSB from its value at 0.9 V,
and runs every block's shortest bench and a conversion at three crossings of the
specification's ranges (fast transistors at 125 C and 1.71 V, slow transistors with low
passives, fast transistors with high passives), where no row is missed and the code error is
0 to +1 LSB. It has not been rerun with the mirrored integrator.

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
+0.5 Vref at tt and slow under each integration method (recorded in the design notes,
outside CI, about 25 minutes of one core a run), `make datasheet` redraws the datasheet's curves from a finished
`signoff run`, and `make crossings` runs the crossings and the common-mode ends
(outside CI; its one whole run took 76 minutes and 4.7 core-hours of CPU on 8 cores, with the
settle, loop and incm benches still at their earlier 20 to 25 us lengths, so it now costs a
little more).

`.ci/run` installs pytest and calls `make test`, and prints its wall and CPU time. The CI
run above took 2,293 s of wall time and 11,597 s of CPU (user + sys, 3.22 core-hours),
so a 2-core machine needs about 97 minutes by CPU time alone, inside CI's 120 minutes. The
same CI with Gear in convert and alternate as well (commit 4fd766a) took 2,957 s and
14,661 s (4.07 core-hours), which is why those two benches keep the trapezoidal rule. The
wall time is set by the alternate bench, one serial run of two conversions at the default
tolerances. Each bench's share, summed from the wall time of its runs in their run folders
(every ngspice run holds one thread, and signoff ran eight at a time on 8 cores; convert
includes its characterisation and model; the planted-fault line is signoff's own time for its
faults check):

| bench | runs | seconds | longest run |
|---|---|---|---|
| convert (with its characterisation and model) | 4 | 5,049 | 1,324 |
| alternate | 1 | 2,095 | 2,095 |
| offset | 20 | 1,393 | 86 |
| incm | 4 | 1,014 | 350 |
| loop1 | 4 | 390 | 204 |
| loop2 | 4 | 370 | 175 |
| startup | 4 | 333 | 89 |
| model | 4 | 307 | 102 |
| flow (two threads) | 1 | 172 | 172 |
| settle (adc and integ1) | 2 | 160 | 81 |
| clocks | 4 | 98 | 34 |
| logic | 1 | 9 | 9 |
| couplings (integ1) | 4 | under 1 | |
| planted faults (three on adc, one on integ1) | 4 | 94 | |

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
