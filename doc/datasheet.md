# ArtIncrementalMonitor datasheet

ArtIncrementalMonitor is a 12-bit one-shot incremental delta-sigma ADC in SKY130 for a
multiplexed housekeeping channel. Every conversion starts from a reset, runs a second-order
cascaded-integrator feed-forward (CIFF) loop with a 1-bit quantizer for 256 clocks at 1 MHz,
and gives a code that depends on nothing converted before. The IP has two parts: the analog
core `adc_core` (SPICE on 1.8 V devices, MIM capacitors and res_high_po resistors) and the
logic `adc_digital` (SystemVerilog), which sequences the conversion and turns the comparator
bits into the code with a cascade-of-integrators (CoI) filter. The loop is the one of "Design
Theory for High-Order Incremental Converters" (Markus, Silva, Temes), Section II.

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

The first integrator (ota1 and sc1) is drawn. The other six blocks (ota2, sc2, summer, comp,
clkgen, bias) are schematics with estimated wire loads, so the figures below come from netlists
that mix the two, as each row says.

## Pins

### Analog core

The subcircuit line is `.subckt adc_core vinp vinn refp refn ibias clk rst_l en_l d db vdda vssa`.

| pin | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | common mode 0.6 to 1.2 V, differential up to +-0.66 Vref (+-0.594 V) | converter input, sampled on the bottom plates of Cs1 (1 pF a side) in p1 |
| refp, refn | in | 1.35 V and 0.45 V (0.9 V +- Vref/2) | reference, switched onto the bottom plates of Cs1 in p2 |
| ibias | in | 10 uA into the pin | master bias current, sunk by an NMOS diode to vssa |
| clk | in | CMOS, 0 to vdda, 1 MHz | conversion clock. p1 follows its high half, the comparator is strobed on its falling edge and p2 follows its low half |
| rst_l | in | CMOS, high = reset | reset request from `adc_digital`. clkgen releases the internal rst at the start of p1 after rst_l falls |
| en_l | in | CMOS, high = strobe enabled | strobe enable from `adc_digital`, low in the reset clocks and in clock 0 |
| d, db | out | CMOS, 0 to vdda | comparator bit (d = 1 is the bit +1) and its complement, held by the SR latch from one strobe to the next |
| vdda | supply | 1.71 to 1.89 V | analog supply |
| vssa | supply | 0 V | analog ground |

sc1 samples only the differential input charge, so the input common mode can move from one
multiplexer tap to the next. It does rely on refp + refn staying at 1.8 V, because the
reference switches return the same common-mode charge to the top plates in every p2. The
benches drive refp and refn through 10 ohm each and every input leg through 1 kohm.

### Logic

`adc_digital` has one parameter, N = 256 conversion clocks. Its word widths follow from N, so
N = 192 builds as well. All its registers run on the rising edge of the same clk as the core.

| port | direction | level | function |
|---|---|---|---|
| clk | in | rising edge | the converter's 1 MHz clock |
| rst_n | in | low = clear, asynchronous | clears the sequencer, the CoI filter and the results to zero |
| start | in | high at one rising edge | begins a conversion, and restarts one that is running |
| d | in | high = +1 | comparator bit from the core, taken at the edge that begins the next clock |
| rst_l | out | high = reset | to the core, high in idle, in the two reset clocks and in the done clock |
| en_l | out | high = strobe enabled | to the core, high from clock 1 to clock 255 |
| done | out | high for one clock | code, sum and ovr have just been registered |
| ovr | out | high = over-range | the code was saturated, registered with code |
| code[11:0] | out | two's complement | conversion result, floor(2048 D / 32640 + 1/2), saturated |
| sum[15:0] | out | two's complement | raw CoI sum D, at most 32640 in magnitude |

In the benches the logic runs in Icarus through ngspice's d_cosim, reads d through an
adc_bridge and drives rst_l and en_l through a dac_bridge swinging 0 to vdda. The logic goes
through the kit's OpenROAD flow on sky130_fd_sc_hd; its slack and router rows are in the
table below.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdda | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | 27 | 125 | C |
| reference Vref = refp - refn, about a common mode of 0.9 V | | 0.9 | | V |
| input, differential | -0.66 | | +0.66 | Vref |
| input common mode | 0.6 | 0.9 | 1.2 | V |
| source resistance, each input leg | | 1 | | kohm |
| master bias current into ibias | | 10 | | uA |
| clock frequency | | 1 | | MHz |

One LSB is 2 Vref / 4096 = 439.45 uV. The benches run clk at 50% duty with 1 ns edges
through 50 ohm.

The characteristics are given over four corners. Passives move with the transistors at the
three outer corners.

| corner | transistors | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow | ss | 1.71 V | 125 C | high |
| fast | ff | 1.89 V | -40 C | low |
| slow_cold | ss | 1.71 V | -40 C | high |

## Electrical characteristics

Each row is one figure of the sign-off. Min and max are taken over the corners at which the
row is run and typ is the tt figure. A row run at one corner only has its figure under typ,
or under min or max where the limit is one-sided. The source column says what was simulated:

- *extracted*: the first integrator (ota1 and sc1) from its extracted layout, capacitance
  only, with the other six blocks as schematics. signoff's own table labels these rows
  "schematic", because six of the eight cells are.
- *schematic*: the block under test is a schematic, driven by the extracted first integrator.
- *model*: the real-number SystemVerilog model of the loop.
- *logic*: the RTL in Icarus, or the logic routed by the OpenROAD flow.

The runs are:

- **CI 9a796ab**: `signoff run signoff/adc.toml` in CI on a fresh clone at commit 9a796ab,
  recorded in the README (Results). That run ended SIGNOFF PASS: every row met, the noise
  stretch printed as missed, and all three planted faults caught. The same CI run of
  `signoff run signoff/integ1.toml` on the drawn integrator alone (settling 0.00012% at slow
  on the flat extraction of integ1, largest p/n coupling difference 3.6 aF) ended SIGNOFF PASS.

| figure (signoff row) | condition | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| code error at +0.5 Vref (code_error) | 256 clocks, untrimmed, nominal devices | 0 | 0 | 0 | LSB | within +-12 | extracted | CI 9a796ab |
| second of two conversions, -0.6 then +0.6 Vref (reset_memory) | tt |  | +0.2 |  | LSB | within +-12 | extracted | CI 9a796ab |
| analog supply power, master bias included (power) | tt, 1.8 V, 1 MHz |  | 0.296 |  | mW | at most 0.7 | extracted | CI 9a796ab |
| first-integrator input offset, mean -+ 3 sigma (offset) | tt, 20 mismatch seeds | -1.84 |  | +2.18 | mV | within +-5 | extracted | CI 9a796ab |
| V1 at the start of clock 0 (reset_start) | tt, each of 20 mismatch seeds | -1.93 |  | +1.57 | mV | within +-20 | extracted | CI 9a796ab |
| OTA1 phase margin (pm_ota1) |  | 72.6 | 75.1 | 76.4 | deg | at least 55 | extracted | CI 9a796ab |
| OTA1 common-mode phase margin (cm_pm_ota1) |  | 80.5 | 81.9 | 82.2 | deg | at least 45 | extracted | CI 9a796ab |
| OTA2 phase margin (pm_ota2) |  | 72.3 | 75.0 | 76.9 | deg | at least 55 | schematic | CI 9a796ab |
| OTA2 common-mode phase margin (cm_pm_ota2) |  | 73.8 | 74.0 | 74.5 | deg | at least 45 | schematic | CI 9a796ab |
| first-integrator settling error 400 ns into p2, largest step (settling) | slow |  |  | 0.00012 | % | at most 0.02 | extracted | CI 9a796ab |
| output common-mode error 20 us after a 1 us supply ramp (startup) |  | 0.9 | 0.9 | 3.2 | mV | at most 50 | extracted | CI 9a796ab |
| input-referred shift at 0.6 V input common mode (input_cm_low) | against 0.9 V, +0.5 Vref | -0.09 | +0.04 | +0.04 | LSB | within +-0.5 | extracted | CI 9a796ab |
| input-referred shift at 1.2 V input common mode (input_cm_high) | against 0.9 V, +0.5 Vref | -0.01 | +0.06 | +0.06 | LSB | within +-0.5 | extracted | CI 9a796ab |
| non-overlap of the phases (nonoverlap) |  | 5.7 | 8.3 | 12.2 | ns | at least 5 | extracted | CI 9a796ab |
| strobe to the end of p1 (strobe_margin) |  | 14.4 | 20.9 | 31.0 | ns | at least 10 | extracted | CI 9a796ab |
| rst falling after the last reset p2d (reset_release) |  | 6.2 | 8.8 | 13.0 | ns | at least 2 | extracted | CI 9a796ab |
| reset latch node off its rail while it holds (latch_hold) |  | 0.81 | 0.81 | 0.99 | % of vdd | at most 10 | extracted | CI 9a796ab |
| largest rst after its release in a conversion (rst_held_convert) |  | 0.52 | 0.69 | 0.86 | % of vdd | at most 10 | extracted | CI 9a796ab |
| largest rst after each release, two conversions (rst_held_alternate) | tt |  | 0.69 |  | % of vdd | at most 10 | extracted | CI 9a796ab |
| largest rst after its release (rst_held_offset) | tt, each of 20 mismatch seeds | 0.48 |  | 0.77 | % of vdd | at most 10 | extracted | CI 9a796ab |
| largest rst after its release (rst_held_settle) | slow |  |  | 0.56 | % of vdd | at most 10 | extracted | CI 9a796ab |
| largest rst after each release (rst_held_incm) | three input common modes | 0.60 | 0.76 | 0.92 | % of vdd | at most 10 | extracted | CI 9a796ab |
| model code minus transistor code at +0.5 Vref (model_agreement) |  | 0 | 0 | 0 | LSB | within +-4 | model and extracted | CI 9a796ab |
| INL over +-0.66 Vref (inl) | slow |  |  | 0.13 | LSB | at most 1 | model | CI 9a796ab |
| input-referred noise per conversion (noise) | slow (125 C) |  |  | 17.5 | uV rms | at most 40 | model estimate | CI 9a796ab |
| input-referred noise per conversion (noise_stretch) | slow (125 C), stretch |  |  | 17.5 (missed) | uV rms | at most 15 | model estimate | CI 9a796ab |
| largest code error over +-0.66 Vref in 192 clocks (clocks192_stretch) | stretch | 0.88 | 0.93 | 0.93 | LSB | at most 1 | model | CI 9a796ab |
| first-integrator systematic offset from one reset state, vos,1 + qinj,1 (integrator_offset) | stretch | +0.4 | +4.2 | +4.2 | uV | within +-50 | model characterisation, extracted | CI 9a796ab |
| first-integrator step error at V1 = +-0.6 V, the larger end (integrator_v1_term) | stretch | -17.3 | -17.1 | +6.3 | uV | within +-50 | model characterisation, extracted | CI 9a796ab |
| output common mode against vcm at release (offset_start_cm) | tt, each of 20 mismatch seeds | -9.81 |  | +4.46 | mV | within +-10 | extracted | CI 9a796ab |
| rst release against p1 of clock 0 (rst_release rows) | convert, alternate, offset, settle, incm | -0.004 |  | +0.97 | ns | within +-5 | extracted | CI 9a796ab |
| lowest rst through each reset (rst_hold rows) | the same benches | 98.32 |  |  | % of vdd | at least 90 | extracted | CI 9a796ab |
| rst rising again against p1 after rst_l returns (reset_return) |  | 0.30 | 0.38 | 0.54 | ns | 0 to 5 | extracted | CI 9a796ab |
| rst after its return (reset_return_hold) |  | 98.84 | 99.02 |  | % of vdd | at least 90 | extracted | CI 9a796ab |
| random inputs checked against the model (logic_cases) |  | 71 |  |  | inputs | at least 64 | logic | CI 9a796ab |
| codes that differ from the model (logic_failures) |  |  |  | 0 | codes | at most 0 | logic | CI 9a796ab |
| unknown output bits after reset (logic_reset) | Icarus |  |  | 0 | bits | at most 0 | logic | CI 9a796ab |
| worst setup slack, slow corner (setup_slow) | routed, 5% derate | 388.70 |  |  | ns | at least 0 | logic | CI 9a796ab |
| worst setup slack, fast corner (setup_fast) | routed, 5% derate | 396.55 |  |  | ns | at least 0 | logic | CI 9a796ab |
| worst hold slack, slow corner (hold_slow) | routed, 5% derate | 0.787 |  |  | ns | at least 0 | logic | CI 9a796ab |
| worst hold slack, fast corner (hold_fast) | routed, 5% derate | 0.246 |  |  | ns | at least 0 | logic | CI 9a796ab |
| violations left by the detailed router (route_violations) |  |  |  | 0 |  | at most 0 | logic | CI 9a796ab |

In CI 9a796ab the code at +0.5 Vref is 1024 at every corner, which is the ideal code, and the
alternating conversions read -1229 and then 1229 (ideal -1228.8 and 1228.8). The noise rows are an
estimate from .noise densities and kT/C carried by the model, not a periodic noise analysis,
because ngspice has none and its devices are silent in transient.

## Conversion timing

A conversion takes 2 reset clocks and 256 conversion clocks, 258 us in all, and a new one can
begin every 258 us (3.88 kS/s). The logic samples start at a rising clk edge (E0 below). It
raises rst_l for the two reset clocks, lets rst_l fall at E0 + 2, where clock 0 begins, and
raises en_l at E0 + 3, so the comparator is not strobed in clock 0 and the forced first bit
d[0] = +1 stands. At E0 + 258, the end of clock 255, code, sum and ovr are registered and done
is high for one clock. The results then hold until the next done, whatever start does in
between.

```
                          E0        E0+1      E0+2      E0+3                E0+257    E0+258    E0+259
                          reset 0   reset 1   clock 0   clock 1             clock 255 done
clk             /‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____   ...    /‾‾‾‾\____/‾‾‾‾\____/‾‾‾‾\____
start           _____/‾‾‾‾‾‾‾‾‾\__________________________________   ...    ______________________________
rst_l           ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________   ...    __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
en_l            ________________________________________/‾‾‾‾‾‾‾‾‾   ...    ‾‾‾‾‾‾‾‾‾‾\___________________
done            __________________________________________________   ...    __________/‾‾‾‾‾‾‾‾‾\_________
code, sum, ovr  = held ===========================================   ...    ==========X= new =============
```

| rising clk edge | rst_l | en_l | done | what happens |
|---|---|---|---|---|
| E0 | 1 | 0 | 0 | start is sampled, the CoI filter is cleared and reset clock 0 begins |
| E0 + 2 | 0 | 0 | 0 | clock 0 begins, and clkgen releases rst at the start of its p1 |
| E0 + 3 | 0 | 1 | 0 | clock 1 begins, and the strobe runs from here on |
| E0 + k + 3 | 0 | 1 | 0 | clock k + 1 begins, and d[k] is taken into the CoI filter (k = 0 to 254) |
| E0 + 258 | 1 | 0 | 1 for one clock | clock 255 ends, and code, sum and ovr are registered |

Inside each clock, p1 (sampling) follows the high half of clk and p2 (integration) the low
half, with non-overlap gaps between them. The comparator decides on the falling clk edge while
p1 still holds the summer's output, so the timing of that edge matters as much as the rising
one. The nonoverlap, strobe_margin and reset_release rows give the margins.

start is taken at every rising edge at which it is high, so it must be a pulse that covers
exactly one rising edge. A start during a conversion throws that conversion away and begins a
new one with a fresh reset, because the multiplexer may have moved. To convert back to back,
raise start in clock 255 so that it is sampled at E0 + 258, the edge that raises done. The done
clock is then reset clock 0 of the next conversion, and conversions follow each other every
258 clocks. The last bit d[255] is not used, so the new conversion loses nothing.

## Reset and over-range

rst_n clears the logic asynchronously and must be held low while the supply and the analog
bias come up. The benches hold it low for the first 20 us, and the startup row shows the output
common mode of both integrators within 3.2 mV of vcm 20 us after a 1 us supply ramp at every
corner. The clock runs from power-up in every bench.

Each conversion resets itself. While rst is high, Ci1 and Ci2 are cleared (summing nodes to
vcmi, outputs shorted), the comparator latch is preset to d = +1 and its strobe is masked. The
phases keep running, so the common-mode feedback keeps refreshing and each reset p2 gives Cs1
back its common-mode charge. Between conversions rst_l stays high, which holds the integrators
in reset. The reset_memory and reset_start rows show that a conversion leaves nothing behind.

The code is floor(2048 D / 32640 + 1/2), where D is the CoI sum of the 255 used bits, each
weighted by the number of clocks left after it. For example, +0.5 Vref gives D near 16320 and
code 1024. sum carries D itself, for a host that wants its own scaling.

Over-range is flagged on both sides, and ovr is registered and held with code and sum.

| input | D | code | ovr |
|---|---|---|---|
| above about +Vref | 32633 or more, where the rounded code would be 2048 (32640 with every bit +1) | +2047 | 1 |
| within the range | above -32130 and below 32633 | floor(2048 D / 32640 + 1/2) | 0 |
| below about -0.98 Vref | -32130, with every bit after the forced d[0] = +1 at -1 | -2016 | 1 |

The forced first bit keeps D from falling below 2(N - 1) - C(N, 2), which is -32130 at
N = 256, so the code never saturates on the negative side. The logic raises ovr when D is at
that floor, and the most negative code is -2016.

## Power

| figure | condition | value | run |
|---|---|---|---|
| analog supply power over a conversion, master bias included | tt, 1.8 V, 1 MHz, +0.5 Vref | 0.296 mW | CI 9a796ab, extracted |
| analog supply current | tt, 1.8 V | 164 uA | from the power row |
| energy per conversion | tt, 258 us | 76 nJ | from the power row |
| logic power | | not estimated | no row measures it |

The analog power is a row at tt only, so it has not been measured at the other corners. The
core has no power-down input and draws its current whenever it is supplied, in idle as well.

## Area

Only the first integrator is drawn, as the cell integ1 that abuts its two leaves ota1 and sc1
with no wire of its own. All three are clean in the kit's KLayout DRC deck and Magic's full
rules and match their schematics in LVS (CI 9a796ab, `signoff run signoff/integ1.toml`). The
sizes below are the areas that run reports, and they match the bounding boxes of the GDS
files that `make layout` draws at this commit.

| cell | size | area | extracted wiring |
|---|---|---|---|
| ota1 | 133.0 x 70.7 um | 9,407 um2 | 1,254 fF |
| sc1 | 163.9 x 156.4 um | 25,639 um2 | 1,151 fF |
| integ1 | 296.9 x 156.4 um | 46,440 um2 | 2,404 fF |

The other six blocks are schematics, so the area of the whole core is not known yet. The
logic, routed by the OpenROAD flow in CI 9a796ab, has 7,383 um2 of standard cells at 47%
utilization on a 131.1 um square die (about 17,190 um2).

![integ1](integ1.png)

ota1 (east) is built in rows. From the top they hold the top sources with the reference diode
among them, the PMOS cascodes, the tail, the input pair (ABBA with end dummies, in an n-well
of its own inside a p+ ring), the NMOS cascodes and two rows of common-centroid folding sinks.
The inputs, outputs and cmfb leave on the west edge into sc1.

sc1 (west) is a 6 x 6 array of 0.5 pF MIM units, with Cs1 as a cross-coupled quad at the
centre, Ci1 around it and a ring of dummies, and its east half is the mirror of its west half.
The switches sit under the array with their clock feeds under a grounded sheet, and the input
and reference gates on its west side.

## Curves

`make datasheet` draws these curves from the last `signoff run signoff/adc.toml` in the
checkout (`doc/plots.py build/signoff/adc`) and prints the run's name on each, taken from
DATASHEET_RUN when the run was made elsewhere. It stops on a missing file or a line it cannot
read. The curves in the repository are drawn from CI 9a796ab.

### Code error over the corners

![code error at +0.5 Vref over the corners](code_error.png)

From CI 9a796ab, extracted.

### Phase margins of both OTAs

![differential and common-mode phase margins of OTA1 and OTA2 over the corners](phase_margin.png)

From CI 9a796ab, extracted for OTA1 and schematic for OTA2.

### Transfer function at slow

![transfer function at slow](transfer.png)

From CI 9a796ab, model at slow.

### INL at slow

![INL at slow](inl.png)

From CI 9a796ab, model at slow.

### Code histogram at mid-scale

![histogram of the unrounded code at mid-scale, slow](noise.png)

From CI 9a796ab, model at slow, one unrounded code a seeded conversion.

## Known limits

- **Six blocks are schematics.** ota2, sc2, summer, comp, clkgen and bias are simulated as
  schematics with estimated wire capacitance between blocks, so their parasitics are
  estimates and the area of the whole core is unknown.
- **Extraction is capacitance only.** The drawn cells carry no extracted resistance, and they
  were checked without antenna or density rules. The MIM extraction counts about 8 fF a unit
  that the capacitor layer really shields, so Cs1 and Ci1 extract about 1.6% large while their
  ratio stays put.
- **Noise is an estimate.** The noise rows come from the model, which takes .noise
  densities and kT/C from block simulations. No periodic noise analysis is run.
- **Noise stretch missed.** The noise per conversion is 17.5 uV rms at slow against the
  15 uV stretch (kT/C of Cs1 alone is 10.0 uV; OTA1's white and flicker noise add the rest).
  The specification's own row (40 uV) is met. The 192-clock stretch is met (0.88 to 0.93 LSB)
  with little room, because the ideal loop alone gives 0.95 LSB there once rounded.
- **Model agreement is one point a corner in CI.** CI compares model and transistors at
  +0.5 Vref only; the comparison at five inputs from -0.6 to +0.6 Vref at slow was run once,
  outside CI, and is recorded in the design notes.
- **No line-frequency rejection.** The third-order sinc decimator option is not built, so the
  only filtering is the CoI's own.
- **Offset is not trimmed.** Nothing trims or calibrates the first integrator's offset (about
  +-2 mV as mean -+ 3 sigma over 20 seeds, roughly +-5 LSB), so it appears in the code.
- **Crossings outside CI.** The CI corners pair slow transistors with high passives and fast
  ones with low passives. Three further crossings (fast transistors hot at 1.71 V, slow
  transistors with low passives, fast transistors with high passives) were run once outside
  CI by `make crossings`, where no row was missed (the design notes, Crossings).
- **Simulated start from the operating point.** From the operating point that ngspice finds
  with cmfb floating, the common-mode feedback needs up to 25 us (fast transistors, 125 C,
  1.71 V) to settle, which is why the settle and incm benches reset for 30 us and the offset bench starts its
  common-mode loops from an initial condition. From a supply
  ramp it settles within 20 us (the design failures).
- **Rows and parts still open** are listed with their reasons in `signoff/pending`, which CI
  prints after every run.
