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

Every figure below comes from the CI run of `signoff run` on a fresh clone (commit 0259d1c,
8 cores, `.ci/run` with an empty HOME), over the four corners (tt; slow: ss, 1.71 V,
125 C; fast: ff, 1.89 V, -40 C; slow_cold: ss, 1.71 V, -40 C). The first integrator
(ota1 and sc1) is drawn in Magic and every bench of `signoff/adc.toml` simulates its
extracted netlist (capacitance only); the other six blocks are schematics with estimated
wire capacitance. No figure comes from the model, which is not built yet.

| row | limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| code error at +0.5 Vref (convert.err_lsb) | within 12 LSB | 0 | 0 | +1 | 0 |
| reset memory, second of -0.6 / +0.6 Vref (alternate.err2_lsb) | within 12 LSB | +0.2 | | | |
| analog power, master bias included (convert.power_mw) | at most 0.7 mW | 0.296 | | | |
| first-integrator offset, 20 seeds, mean -+ 3 sigma (offset.vos_mv) | within 5 mV | -2.23 / +2.08 | | | |
| OTA1 phase margin (loop1.pm_deg) | at least 55 deg | 74.6 | 76.0 | 72.0 | 75.7 |
| OTA1 common-mode phase margin (loop1.cm_pm_deg) | at least 45 deg | 81.0 | 81.0 | 81.3 | 79.8 |
| OTA2 phase margin (loop2.pm_deg) | at least 55 deg | 75.0 | 76.5 | 72.3 | 76.9 |
| OTA2 common-mode phase margin (loop2.cm_pm_deg) | at least 45 deg | 74.1 | 74.5 | 73.8 | 74.1 |
| settling error 400 ns into p2, largest step (settle.err_pct) | at most 0.02% | | 0.0004 | | |
| output common-mode error 20 us after a 1 us supply ramp (startup.cm_err_mv) | at most 50 mV | 1.3 | 1.1 | 2.7 | 2.6 |
| shift at 0.6 V input common mode (incm.shift_low_lsb, project row) | within 1 LSB | +0.54 | +0.53 | +0.79 | +0.52 |
| shift at 1.2 V input common mode (incm.shift_high_lsb, project row) | within 1 LSB | -0.61 | -0.48 | -0.58 | -0.43 |
| V1 at the start of clock 0, each of 20 seeds (offset.v1_first_mv, project row) | within 20 mV | -2.56 to +1.32 | | | |
| non-overlap of the phases (clocks.nonoverlap_ns, project row) | at least 5 ns | 7.9 | 11.6 | 5.8 | 8.8 |
| strobe to the end of p1 (clocks.strobe_to_p1_fall_ns, project row) | at least 10 ns | 20.7 | 31.4 | 14.6 | 23.6 |
| rst after the last reset p2d (clocks.rst_after_p2d_ns, project row) | at least 2 ns | 8.3 | 12.0 | 6.2 | 9.1 |
| model agreement, INL, noise, 192 clocks | see the specification | not built | | | |
| logic bench against the model, ORFS flow | see the specification | not built | | | |

Empty cells are corners that the row does not name. signoff's own table (in
`build/signoff/adc/spec/table.md`) labels these rows "schematic", because six of the eight
cells are schematics; its note names the six, and ota1 and sc1 are simulated extracted. At
+0.5 Vref the code is 1024 at tt, and the alternate bench reads -1228 and then 1229 for
-0.6 and +0.6 Vref (ideal -1228.8 and 1228.8). The loop benches' operating points all
converge without ngspice's transient fallback and sit within 1 mV of the settled transient
(op_dev_p1_mv and op_dev_p2_mv in their logs).

The settling row is also held on the drawn integrator alone by `signoff run
signoff/integ1.toml`, which adds DRC (the kit's KLayout deck and Magic's full rules) and LVS
of both cells. Its last line is SIGNOFF PASS: DRC and LVS clean for both cells, settling
0.0004% at slow on the extracted integrator, and the planted layout fault caught by LVS.
`signoff run signoff/adc.toml` ends SIGNOFF OPEN, with only the rows of the pending list
failing, and catches its planted circuit fault on the settling row.

Outside CI, `make crossings` (recorded in the design notes, first integrator extracted)
converts +0.5 Vref at 0.6 V and 1.2 V input common mode at every corner, where the code
moves by at most 1 LSB from its value at 0.9 V, and runs every block's shortest bench and a
conversion at three crossings of the specification's ranges (fast transistors at 125 C and
1.71 V, slow transistors with low passives, fast transistors with high passives), where no
row is missed and the code error is 0 to +1 LSB.

Rows that are not met, and every part that is not built yet, are listed with their reasons
in `signoff/pending`, which CI prints.

## Set-up

The machine needs ngspice 45 with its d_cosim Icarus library, Icarus Verilog, Magic with the
sky130A kit under PDK_ROOT, Python 3 and the `signoff` command, which is this project's
sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list.

```
make sim     # one conversion of +0.5 Vref at typical on transistors; prints the code
make test    # what CI runs: logic benches, unit tests, the layout, then signoff run on both configurations
```

`make layout` draws the first integrator into build/layout, `make pictures` redraws the
layout pictures in doc/, and `make crossings` runs the crossings and the common-mode ends
(outside CI; its one whole run took 76 minutes and 4.7 core-hours of CPU on 8 cores, with the
settle, loop and incm benches still at their earlier 20 to 25 us lengths, so it now costs a
little more).

`.ci/run` installs pytest and calls `make test`, and prints its wall and CPU time. The CI
run above took 2,355 s of wall time and 10,750 s of CPU (user + sys, 2.99 core-hours), so a
2-core machine needs about 90 minutes by CPU time alone, inside CI's 120 minutes. The
wall time is set by the alternate bench, one serial run of two conversions at the default
tolerances. Each bench's share, summed from the wall time of its runs in their run folders
(every ngspice run holds one thread, and signoff ran eight at a time on 8 cores):

| bench | runs | seconds | longest run |
|---|---|---|---|
| convert | 4 | 4,930 | 1,300 |
| alternate | 1 | 2,207 | 2,207 |
| incm | 4 | 1,219 | 575 |
| offset | 20 | 970 | 58 |
| loop2 | 4 | 386 | 188 |
| loop1 | 4 | 379 | 181 |
| startup | 4 | 363 | 96 |
| settle (adc, integ1, planted fault) | 3 | 197 | 72 |
| clocks | 4 | 71 | 35 |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block (ota1, sc1, ota2, sc2, summer, comp, clkgen, bias) and the wiring levels integ1, integ2 and adc_core |
| `rtl/` | adc_seq, adc_coi, adc_digital and the d_cosim wrapper adc_cosim |
| `benches/` | ngspice decks, one for each bench of `signoff/adc.toml`, and `codes.py`, which reads the code words that a deck writes |
| `signoff/` | the two configurations (the converter, and the drawn first integrator alone), the locked limits and the pending list |
| `layout/` | the Magic script that draws ota1 and sc1, and the script that draws their pictures |
| `crossings/` | configurations for `make crossings`, kept out of signoff/ because CI runs every configuration there |
| `tests/` | Icarus benches of the logic (`tests/rtl`), unit tests of `codes.py` and their inputs (`tests/cases`), and the planted faults (`tests/faults`) |
| `doc/` | the design notes, the design review table and the design failures |
