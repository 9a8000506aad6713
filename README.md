# ArtIncrementalMonitor

ArtIncrementalMonitor is a 12-bit one-shot incremental delta-sigma ADC in SKY130 for the
housekeeping channel of a power-management chip. Battery-voltage, current-sense and
temperature taps are multiplexed onto it, so every conversion starts from a reset and
stands alone. A second-order cascaded-integrator feed-forward (CIFF) loop with a 1-bit
quantizer runs 256 clocks at 1 MHz after two reset clocks, and a cascade-of-integrators
(CoI) filter in SystemVerilog turns the comparator bits into the code. One LSB is
2 Vref / 4096 = 439 uV with Vref = 0.9 V differential.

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

Every figure below comes from the CI run of `signoff run` on a fresh clone (FILL_RUN), over
the four corners (tt; slow: ss, 1.71 V, 125 C; fast: ff, 1.89 V, -40 C; slow_cold: ss,
1.71 V, -40 C). The first integrator (ota1 and sc1) is drawn in Magic and every bench of
`signoff/adc.toml` simulates its extracted netlist (capacitance only); the other six blocks
are schematics with estimated wire capacitance. No figure comes from the model, which is
not built yet.

FILL_TABLE

The settling row is also held on the drawn integrator alone by `signoff run
signoff/integ1.toml`, which adds DRC (the kit's KLayout deck and Magic's full rules) and LVS
of both cells: FILL_INTEG1.

Whole conversions outside CI (`make crossings`, recorded in the design notes) give codes
within FILL_CROSS of the ideal 1024 at 0.6 V and 1.2 V input common mode at every corner and
at the crossings of fast transistors with 125 C and 1.71 V, and of slow or fast transistors
with the opposite passives.

Rows that are not met, and every part that is not built yet, are listed with their reasons
in `signoff/pending`, which CI prints.

## Set-up

The machine needs ngspice 45 with its d_cosim Icarus library, Icarus Verilog, Magic with the
sky130A kit under PDK_ROOT, Python 3 and the `signoff` command, which is this project's
sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list.

```
make sim     # one conversion of +0.5 Vref at typical on transistors; prints the code
make test    # what CI runs: logic benches, unit tests, the layout, then signoff run on signoff/adc.toml and signoff/integ1.toml
```

`make layout` draws the first integrator into build/layout, `make pictures` redraws the
layout pictures in doc/, and `make crossings` runs the crossings and the common-mode ends
(about FILL_CROSSCPU core-hours, outside CI).

`.ci/run` installs pytest and calls `make test`. FILL_CITIME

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
