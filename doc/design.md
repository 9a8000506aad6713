# Design notes

## Loop

The converter is the second-order CIFF loop of "Design Theory for High-Order Incremental
Converters" (Markus, Silva, Temes), Section II. Both integrators and the CoI filter start
from zero in every conversion:

    y[k]    = a1 V1[k] + a2 V2[k]
    d[k]    = sign(y[k]),  d[0] = +1 forced
    V1[k+1] = V1[k] + b (u - d[k] Vref)
    V2[k+1] = V2[k] + c1 V1[k]
    D       = sum over l = 0..N-1 of sum over k = 0..l-1 of d[k]
    code    = round(2048 D / C(N,2)),  C(256,2) = 32640

We take b = Cs1/Ci1 = 1/3, c1 = Cs2/Ci2 = 1/2 and a1 = a2, which gives the noise transfer
function (1 - z^-1)^2. The bit stream depends only on a1/a2 = 2 c1, so b and c1 set the
swings and not the code. Because one capacitor samples both the input and the reference,
the code is a ratio and linear settling error drops out. What moves the code is leakage
from finite OTA gain, offset, charge injection and the CoI indexing.

The first bit is forced to +1 because y is exactly zero after reset, where a StrongARM
would sit metastable. The comparator's SR latch is preset by rst and its strobe is masked
in clock 0, so the same +1 reaches the reference switches and the CoI.

## Timing

A conversion is 2 reset clocks and 256 conversion clocks at 1 MHz (258 us). The figures
below are from `signoff sim signoff/adc.toml clocks` with the converter's own loads (the
clocks bench on the first-cut schematics, before the first integrator was drawn). With the
drawn integrator extracted and a 0.5 ns step limit, the CI run of a clean clone of 9a796ab
gives a non-overlap of 5.7 to 12.2 ns and a strobe margin of 14.4 to 31.0 ns over the four
corners (README).

| edge | tt | fast | slow_cold | slow |
|---|---|---|---|---|
| p1 rises after clk rises (ns) | 23.6 | 17.0 | 28.8 | 32.7 |
| gap from p2d falling to p1 rising (ns) | 7.6 | 5.8 | 9.7 | 11.3 |
| gap from p1d falling to p2 rising (ns) | 8.7 | 5.8 | 9.6 | 11.7 |
| strobe to the end of p1 (ns) | 20.8 | 14.6 | 23.8 | 30.9 |
| strobe to p2d rising (ns) | 36.7 | 25.4 | 42.4 | 54.0 |
| rst falls after the last reset p2d (ns) | 7.3 | 6.2 | 8.9 | 11.3 |

In p1 the sampling capacitor Cs1 tracks the input on its bottom plate, Cs2 samples V1 and
the summer holds y. The strobe fires on the falling clock edge while p1 still holds, and
the SR latch keeps d to the next strobe. In p2 the bottom plate of Cs1 goes to refp or refn
by d, and Cs2 dumps into Ci2. The top-plate switches (p1, p2) open before the bottom-plate
switches (p1d, p2d).

The logic holds rst_l high in the reset clocks. clkgen passes rst_l through a latch that
is transparent only while p1 is high, so rst falls at the start of p1 of clock 0, after the
last reset p2 has closed. rst clears Ci1 and Ci2 (summing nodes to vcmi and the two outputs
shorted), presets the comparator latch to d = 1 and masks the strobe. Nothing shorts Cs1 or
Cs2, because p1 of clock 0 rewrites them anyway. The phases keep running through the reset,
so the SC-CMFB keeps refreshing and each reset p2 gives Cs1 back its common-mode charge
(below).

### Reset latch

The latch in clkgen that retimes rst_l is a static latch with a clocked keeper. Its input
path (rst_l through two series devices a side, clocked by dp1_b and dp1_t) drives the held
node rst_x while p1 is high, and the keeper (rst_y back through two series devices a side)
holds it while p1 is low. When p1 falls, dp1_b rises one inverter delay before dp1_t falls,
so a keeper clocked by the same two signals as the input path leaves rst_x undriven for
about 0.1 ns on one of its two levels, and the trapezoidal rule flipped it there once. Each
keeper half therefore has two clock devices in parallel, on an early and a late copy of p1
(ph1 and dp1_t for the pull-up, dp1_b and a local inverse dp1_tb of dp1_t for the
pull-down). The keeper turns on before the input path lets go when p1 falls, and turns off
only after the input path has turned on when p1 rises. The keeper's data devices are
L = 0.5 um, which weakens the keeper, but it does not lose at once.

At the release both paths pull on rst_x for a short while. We ran the clocks deck with a
0.05 ns step limit up to the release (`build/release`, outside the project, the earlier
drawing of the integrator as clkgen's load), times against p1 crossing vdd/2:

| event | tt | slow |
|---|---|---|
| input path on (dp1_b falls) | -0.10 ns | -0.13 ns |
| keeper's late pull-down off (dp1_tb falls) | +0.06 ns | +0.09 ns |
| both pull on rst_x | 0.17 ns | 0.22 ns |
| rst_x while both pull | at most 0.23 V | at most 0.30 V |
| rst_x crosses vdd/2 | +0.32 ns | +0.38 ns |
| rst falls through vdd/2 | +0.63 ns | +0.81 ns |

So the input path takes rst_x over only once dp1_tb has turned the keeper off, and rst still
falls within a nanosecond of p1. The same runs, carried on to 3.62 us, show the hand-over when p1 falls, with the gates'
crossings of vdd/2 against p1's (the input path's pull-up goes off with dp1_b, its pull-down
with dp1_t, the keeper's pull-up comes on with ph1 and its pull-down with dp1_b):

| p1 falls, rst_x held | keeper on | input path off | overlap | rst_x off its rail |
|---|---|---|---|---|
| low, in reset, tt | -0.10 ns | -0.00 ns | 0.10 ns | 15.1 mV |
| high, after the release, tt | -0.20 ns | -0.10 ns | 0.10 ns | 24.0 mV |
| low, in reset, slow | -0.13 ns | +0.01 ns | 0.14 ns | 17.1 mV |
| high, after the release, slow | -0.26 ns | -0.13 ns | 0.12 ns | 23.8 mV |

So at a 0.05 ns step the keeper comes on 0.10 to 0.14 ns before the input path lets go on
both levels, and rst_x moves by at most 1.4% of vdd.

The clocks bench runs at a 0.5 ns step limit, because any integration method can step over a
latch's decision with a coarse step (a 5 ns limit under Gear flipped it one step before its
clock edge). It releases rst_l over 3 us, raises it again over 8 us, five clocks later, and
prints how far rst_x moves from its rail while it holds across every p1 edge (latch_hold
row), and when rst rises again against p1 of the clock that takes rst_l (reset_return,
within 5 ns) and that it stays high after (reset_return_hold, at least 90% of vdd).

Every bench that runs clkgen through a reset judges rst from the expected release, p1 of
clock 0, counted in clocks from the bench's own start or rst_l edge (`benches/resets.py`),
never from the edge where rst happened to fall. It prints three figures: the release against
that p1 edge (rst_release rows, within 5 ns), the lowest rst from 10 ns after the request's
first p1 edge until 5 ns before the expected release (rst_hold rows, at least 90% of vdd),
and the highest rst from 10 ns after the expected release to the end of the run or
conversion (rst_held rows, at most 10% of vdd). convert, alternate, offset, settle and incm
have all three. A release one p1 edge early, which the earlier windows followed and passed,
now reads about -550 ns (tests/test_resets.py). The loop benches drive rst from bench
inverters and leave clkgen's own rst unloaded, and startup never releases rst, so they have
no such rows.

In the CI run of a clean clone of 9a796ab the clocks bench gives a latch disturbance of 0.81
to 0.99% of vdd, rst rising again 0.30 to 0.54 ns after p1 of the clock that takes rst_l, and
rst at least 98.8% of vdd after it, over the four corners. Every converter bench released rst
within 1 ns of the expected p1 edge, held it above 98.3% of vdd through the reset and below
0.92% after it (README).

## Ports of the analog core

Supplies vdda and vssa are the last two ports of every subcircuit.

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input up to 0.66 Vref, common mode 0.6 V to 1.2 V, 1 kohm source |
| refp, refn | in | 0.9 V +- Vref/2 |
| ibias | in | master bias, 10 uA into the pin |
| clk | in | 1 MHz clock |
| rst_l, en_l | in | reset request and strobe enable from the logic |
| d, db | out | comparator bit and its complement, to the logic |

The input common mode may lie anywhere from 0.6 V to 1.2 V, because the taps arrive with
their own common mode and a pseudo-differential tap moves it by half the input. sc1 keeps
that common mode away from OTA1 (see the switched-capacitor networks below), so the summing
nodes sit at vcmi whatever the tap does.

## OTAs

Both OTAs are folded cascodes with a pfet_01v8 input pair at its own input common mode
vcmi = vdda/7 and NMOS folding sinks whose gates are the CMFB control. OTA2 is OTA1 at a
third of the fingers and current, so both share vbpc, vbnc and vbcm.

| device | OTA1 W/L (fingers) | OTA1 current | OTA2 W/L |
|---|---|---|---|
| reference diode and cascode | 24/4 (3), 9/0.5 | 6 uA | 8/4, 3/0.5 |
| tail | 192/4 (24) | 48 uA | 64/4 |
| input pair, each | 400/0.5 (40) | 24 uA | 130/0.5 |
| sinks (gate cmfb), each | 42/6 (12) | 48 uA | 14/6 |
| NMOS cascodes | 48/1 (12) | 24 uA | 16/1 |
| top sources | 96/4 (12) | 24 uA | 32/4 |
| PMOS cascodes | 36/0.5 (12) | 24 uA | 12/0.5 |

The sinks load cmfb with about 2.9 pF, which the SC-CMFB sees as a fixed divider. The
input pair adds about 0.7 pF to each summing node, so the feedback factor in p2 is about
0.64.

Operating points at slow_cold (ss, 1.71 V, -40 C), with the integrator frozen in p2 and
the outputs at their common mode. The Vds columns are printed by `signoff sim
signoff/adc.toml loop1 --corner slow_cold` and `loop2` (OTA1 drawn and extracted, OTA2
schematic). The Vdsat columns come from the same benches on the first-cut schematics, before
the drawn OTA1's extracted devices lost the names that the bench probed; the OTA netlists
have not changed since.

| device | OTA1 abs(Vds) | OTA1 Vdsat | OTA2 abs(Vds) | OTA2 Vdsat |
|---|---|---|---|---|
| tail | 0.410 | 0.136 | 0.410 | 0.136 |
| input pair | 1.019 | 0.045 | 1.019 | 0.045 |
| sink | 0.280 | 0.170 | 0.281 | 0.169 |
| NMOS cascode | 0.591 | 0.060 | 0.577 | 0.060 |
| top source | 0.235 | 0.136 | 0.236 | 0.136 |
| PMOS cascode | 0.604 | 0.097 | 0.616 | 0.097 |

At a full swing of 0.45 V a side at slow_cold the NMOS cascode keeps 0.12 V against a Vdsat
of 0.06 V and the PMOS cascode 0.18 V against 0.10 V. The open-loop gain there drops to
about 69 dB, against 78 dB at the common mode. These two figures, the noise (about
20 nV/rtHz at 100 kHz at tt, mostly the sinks' flicker noise) and the offset sigma of
0.83 mV over 60 seeds come from characterisation decks of the OTA alone, which are not
part of the project.

## Bias

The master current lands in a plain diode. A cascoded diode left the input node with no
path while vbnc was still low in a supply ramp (see the design failures). Cascoded NMOS
mirrors sink 6 uA from OTA1's reference diode and 2 uA from OTA2's. vbnc and vbpc come
from cascode copies over weak triode devices. vbcm is the gate voltage of two OTA sink
fingers at the OTA's current density, with their drain held at the OTA's Vds by a cascode
copy. vcm and vcmi are taps at 7 and 2 of 14 equal res_high_po units, decoupled by 3.2 pF
MIM capacitors. A DC operating point of the bias block loaded by both OTAs (a check outside
the project's benches) gives 27.2 uA from vdda at tt, the master current included, and
ib1 = 5.86 to 6.00 uA and ib2 = 1.94 to 1.99 uA over the four corners.

## Switched-capacitor networks

| element | sc1 | sc2 |
|---|---|---|
| sampling capacitor Cs, a side | 1.0 pF (2 units of 0.5 pF) | 0.25 pF |
| integrating capacitor Ci, a side | 3.0 pF (6 units) | 0.5 pF (2 units) |
| CMFB sense Cc / refresh Cr | 0.2 pF / 0.1 pF | 0.1 pF / 0.05 pF |
| bottom-plate switches | lvt transmission gates, 1 kohm at slow_cold | lvt transmission gates |
| top-plate switches in p1 | one nfet_01v8 2/0.15 between the two top plates | nfet_01v8 1/0.15 to vcmi |

In p1 the two top plates of Cs1 are shorted to each other and to nothing else. Only the
differential input charge is then sampled, and the shorted node floats to vcmi + Vin,cm -
0.9 V (from -0.06 V at 0.6 V and 1.71 V to 0.57 V at 1.2 V and 1.89 V), while the summing
nodes stay where reset left them. The common-mode charge of the top plates is conserved
from clock to clock, because in every p2 the bottom plates go to refp and refn, whose sum is
always 1.8 V. Reset restores it: a reset p2 runs like any other, with d preset to 1 and the
summing nodes held at vcmi, so the top plates leave it with exactly the charge that they carry
in operation. One capacitor still samples both the input and the reference, so the code stays
a ratio and OTA1's offset counts once.

The summing nodes of OTA1 have no common-mode path of their own after reset, so they follow
any later change of the output common mode through Ci1. In steady state this is small, but
from the operating point that ngspice finds with cmfb floating, the SC-CMFB needs up to 25 us
(fast, hot, 1.71 V) to pull the outputs down to vcm, and a reset released before then leaves
the summing nodes off vcmi (see the design failures). From a supply ramp the common mode
settles faster, within 17 mV of vcm after 20 us at that crossing. The benches that measure
the first integrator alone (settle, incm, loop1, loop2) therefore run 30 clocks before they
measure.

What the shorted top plates do not reject is a difference between the parasitic
capacitances of tp and tn. The floating node moves with the input common mode in p1 and
comes back to the summing nodes in p2, so a difference dC puts dC (Vin,cm - 0.9 V) of
differential charge into OTA1 every clock, an input-referred shift of dC/Cs times the
common-mode step. One femtofarad against Cs1 = 1 pF over 0.3 V is 0.3 mV, or 0.7 LSB. The
first drawing of sc1 extracted tp at 60.2 fF and tn at 59.4 fF, because the met5 top-plate
tracks of the right half of the array were not the mirror image of the left half, and the
incm bench saw shifts of 0.4 to 0.8 LSB at the common-mode ends. The same asymmetry let the
clocks couple unequally into tp/tn and the summing nodes, which made nearly all of the
integrator's systematic offset (below). sc1 is now mirrored p to n (Layout of the first
integrator), tp and tn extract within 0.3 fF of each other, and the incm rows are held to
0.5 LSB.

The reference switches of sc1 are driven by p2d AND d (and p2d AND db), made of static CMOS
gates. The refresh capacitors sit between vcm and vbcm in p2 and across the outputs and cmfb
in p1, which is the OTAs' hold phase, so they add no load to the integration step.

The summer connects four equal 0.1 pF capacitors from V1 and V2 to the comparator inputs
in p1 and resets every plate to vcm in p2, so y = (V1 + V2) Cu / (2 Cu + Cp) at the strobe.

## Layout of the first integrator

ota1 and sc1 are drawn in Magic from the kit's device generators, with wires painted at
explicit coordinates, by one Tcl script a cell (`layout/ota1.tcl`, `layout/sc1.tcl`).
`layout/integ1.tcl` runs both and then abuts them in the cell integ1, and `make layout` writes
the three GDS files into build/layout. All three are clean in the kit's KLayout deck and Magic's
full rules and match their schematics in LVS (`signoff run signoff/integ1.toml`). The sizes
below are read from the GDS that `make layout` writes at 9a796ab.

| cell | size | area | extracted wiring (CI 9a796ab) |
|---|---|---|---|
| ota1 | 133.0 x 70.7 um | 9,407 um2 | 1,254 fF |
| sc1 | 163.9 x 156.4 um | 25,639 um2 | 1,151 fF |
| integ1 | 296.9 x 156.4 um | 46,440 um2 | 2,404 fF |

![ota1](ota1.png)

ota1 is built in rows, from the top: the vdda rail, the top sources with the reference diode
among them, the PMOS cascodes, the tail, the input pair, the NMOS cascodes, two rows of
folding sinks and the vssa rail. The input pair is one row of 40 two-finger units, 20 a side,
in ABBA order around a shared tail source, with a shorted dummy at each end, in an n-well of
its own tapped on the tail, and a p+ ring on vssa closes round it, so the switched cell that
abuts the west edge sees a grounded guard between its switches and the pair. The folding
sinks are common centroid over their two rows (ABBA above, BAAB below) with dummies at the
row ends, and the two rows swap their drain rails, so foldn and foldp each have the upper rail
in one row and meet the same neighbours (10.45 and 10.40 fF to vssa, where the first drawing
gave 7.6 and 16.6 fF). The cascode pairs are interleaved ABBA and every cascode row ends in a
dummy shorted to its ring's rail. The reference diode XM1 sits in the middle of the
top-source row between the two halves of XM10/XM11 (`n p p n p n | XM1 | p n n p n p`), and
its cascode XM2 in the middle of the PMOS cascode row. XM1's own diffusion has no end dummies,
because the row would then be wider than the cell. The reference diode, tail and top sources
share L = 4 um and one finger width, so their ratios are finger counts, and `layout/ota1.tcl`
checks that at its head, where every device's W, L, fingers and unit order are set. The
inputs, outputs and cmfb leave on the west edge, towards sc1.

![sc1](sc1.png)

sc1 is a 6 x 6 array of 0.5 pF MIM units whose 4 x 4 core holds Cs1 and Ci1 and whose outer
ring is dummies with both plates on vssa. Reading the core rows from the bottom, the units are
`Ip In Ip In / In Sp Sn Ip / Ip Sn Sp In / In Ip In Ip` (I for Ci1, S for Cs1, p and n for the
side), so Cs1 is a cross-coupled quad at the centre and each side's Cs1 and Ci1 share the
array's centre as their centroid. The unit size, the core and the switch sizes are set at the
head of `layout/sc1.tcl`, and the pitches follow the unit.

The east half of sc1 is the west half mirrored with p and n swapped. The east units are flipped
too, and each east column takes its met5 top-plate tracks in the mirrored order of its twin, so
every track to tp, tn, vgp or vgn has its twin at the same distance from the axis. The switch
channel under the array (top-plate, reset and CMFB switches) is centred on that axis and
mirrored as well, because a track that is quiet at the summing node's level can still switch:
vcm and vbcm reach the CMFB capacitors through XMc5 to XMc8 in every p2. Bottom up, its
tracks are

    vcmi | vssa vgn tp tn vgp vssa | crnr crnl outn cmfb outp crpl crpr | vssa vcm vbcm

so the summing group lies between two vssa tracks, tp and tn sit in its middle with the same
neighbours, and each group reads the same top down with p and n swapped. The tracks are
stacked in y, so a p track and its n twin lie at different heights. To keep their stubs and
drops alike, every top-plate drop runs to the same depth, grounded met2 posts stand in empty
slots between the summing and CMFB stubs, and a met4 shield covers the whole channel, open
only round each top-plate via and clear of it by 0.4 um. The clocks reach the channel
without meeting a top-plate track:

- The pfet gate tracks (p1b, p2b, rstb) run west under the shield and drop on met4 risers to
  the south edge, west of the first column, where they cross only the CMFB tracks.
- The nfet gate channel (p1, p2, rst) is the bank's lowest, so its feeds come from the south.
- cmfb leaves 3 um past the east end of the bank and runs to ota1 under a vssa met3 plate.

Bottom plates are collected by met4 tracks in the channels between rows. The input and
reference transmission gates and their selectors sit on the west side where bp and bn leave
the array, in a bank mirrored about its own axis with the tracks `vssa refp vinp bp bn vinn
refn vdda`, so bp and bn are in the middle. A vssa gate track and a met4 screen keep the
selector risers off the bp and bn jogs. The CMFB capacitors sit in the south-west corner, the
n column a mirror image of the p column with its risers, with narrow dummies on their west,
east and north sides, both plates on vssa. Their south side stays open, because every Cr and
Cc takes a top-plate riser and a bottom-plate strip out through it.

ota1's input side is even about the pair: the p+ guard ring's top edge is as far from the pair
as its bottom edge, and grounded met1 and met2 run beside both gate bars from the west edge.

The coupling row reads the flat extraction of integ1 through a mirror map of every net
(`python3 layout/couplings.py NETLIST`, a command bench of signoff/integ1.toml). Each p net maps
to its n twin, and a net that acts on both sides maps to itself: the clocks, the supplies and
references of the common mode, cmfb, and also d, db and the selector nets, because each of
those drives one switch on each side. A net the map does not know fails the run. Every
coupling from a switching net (the clocks, d, db and the selectors, vcm, vbcm, cmfb and the
CMFB plates) into a sensitive node (vinp, vinn, bp, bn, tp, tn, vgp, vgn) must lie within 10 aF
of its mirror's, and every other coupling of a p net is printed against its mirror's. The same
check reads 3,282 aF on the first mirrored drawing (vcm into vgp against vgn).
On this drawing the largest gated difference is 3.6 aF (crnr into vgp, 95.2 aF, against crpr
into vgn, 91.6 aF), where vcm now couples 103 aF into each summing node. The largest printed
difference is outp against outn to vssa (76.6 and 79.2 fF), and the next one is in the array,
outn to vgp against outp to vgn (8.4 and 10.4 fF), which the mirroring of the channel did not
touch (CI run of a clean clone of 9a796ab, flat extraction of integ1).

![integ1](integ1.png)

In integ1, ota1 abuts sc1's east edge with its outline 5.5 um below sc1's origin (`sc1_ota_dy`
in `layout/sc1.tcl`). sc1 brings each shared net to the edge in met2 at the height of ota1's pin,
and its vssa and vdda in met3 rails that meet ota1's own, so the top cell holds no wire, only
the port labels on small pads over the leaves' metal.

| net | sc1 | ota1 pin | height in sc1 |
|---|---|---|---|
| vgn | summing node, n | inp | 30.85 um |
| vgp | summing node, p | inn | 17.99 um |
| outn | output, n | outn | 13.80 um |
| outp | output, p | outp | 12.80 um |
| cmfb | CMFB output | cmfb | 8.55 um |
| vdda | east rail | top rail | 63.23 to 65.23 um |
| vssa | south rail | bottom rail | -5.5 to -3.5 um |

The summing nodes leave the p2 switches on their channel tracks and turn up to their pins on
met2 jogs east of the array. vgp's horizontal run is 9.64 um longer, vgn's jog 9.66 um longer,
so the two runs from switch to edge are equal within 0.02 um. ota1 and sc1 stay the listed,
simulated cells, and the settling row runs on the flat extraction of integ1.

The layout is drawn for DRC and LVS without antenna or density checks, which signoff does
not run on these cells.

## Crossings

The CI corners pair slow transistors with high resistors and capacitors at 125 C and -40 C,
and fast ones with low passives at -40 C. `make crossings` runs each block's shortest bench
once at three more crossings of the specification's ranges, with the first integrator
extracted: fast transistors at 125 C and 1.71 V (fast_hot_low), slow transistors with low
passives at 1.71 V and 125 C (ss_low_rc), and fast transistors with high passives at 1.89 V
and -40 C (ff_high_rc). The figures are from `signoff sim crossings/crossings.toml BENCH`
with the benches as they are now, except convert, which ran with a 10 ns step limit in place
of today's 50 ns (at tt both gave code 1024).

| bench, figure | limit | fast_hot_low | ss_low_rc | ff_high_rc |
|---|---|---|---|---|
| clocks, non-overlap (ns) | at least 5 | 8.8 | 11.4 | 5.7 |
| clocks, strobe to the end of p1 (ns) | at least 10 | 23.0 | 31.0 | 14.0 |
| clocks, rst after the last reset p2d (ns) | at least 2 | 8.2 | 12.0 | 6.2 |
| startup, output common-mode error (mV) | at most 50 | 16.5 | 2.6 | 4.3 |
| settle, error 400 ns into p2 (%) | at most 0.02 | 0.0028 | 0.0006 | 0.0005 |
| loop1, phase margin / common-mode (deg) | 55 / 45 | 73.7 / 81.8 | 74.4 / 81.6 | 73.3 / 80.5 |
| loop2, phase margin / common-mode (deg) | 55 / 45 | 74.0 / 74.6 | 74.8 / 74.9 | 73.8 / 73.2 |
| incm, shift at 0.6 V input common mode (LSB) | within 1 | +0.70 | +0.67 | +0.59 |
| incm, shift at 1.2 V input common mode (LSB) | within 1 | -0.57 | -0.57 | -0.51 |
| convert, code error at +0.5 Vref (LSB) | within 12 | 0 | 0 | +1 |

Whole conversions of +0.5 Vref at both ends of the input common-mode range, at every CI
corner (`signoff sim crossings/cm_ends.toml convert`, first integrator extracted), against
the code at 0.9 V from `signoff run signoff/adc.toml` on the same netlists:

| input common mode | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| 0.6 V | 1025 | 1025 | 1026 | 1025 |
| 0.9 V | 1024 | 1024 | 1025 | 1024 |
| 1.2 V | 1024 | 1024 | 1024 | 1024 |

The code moves by at most 1 LSB across the range, which is the specification's limit, so
the margin is the rounding of the code. The incm rows see the same shift before rounding
(about +0.6 LSB at 0.6 V and -0.6 LSB at 1.2 V), and it came from the tp/tn parasitic
mismatch of the first drawing of sc1, described under the switched-capacitor networks. The
mirrored sc1 gives -0.15 to +0.12 LSB in the incm rows (CI run 9b2a047); the crossings have
not been rerun with it.

Two failures turned up on the way and are in the design failures: at fast_hot_low the
SC-CMFB needs about 25 us to bring the outputs down from the operating point, which first
left the loop benches' operating point and the incm bench unsettled, and the loop benches
could not probe the drawn OTA's devices by name. Both were bench problems and are mended.
No block missed a row at a crossing.

## Simulator settings

convert and alternate ran at reltol = 5e-3 in the first landing. We ran convert once with
ngspice's default tolerances at tt, slow and fast (a copy of the deck without its .options
line, schematic netlists with sc1's shorted top plates, before the layout):

| corner | code, reltol = 5e-3 | code, default tolerances |
|---|---|---|
| tt | 1019 | 1024 |
| slow | not run | 1024 |
| fast | not run | 1024 |

The first landing's CI had given 1025, 1029 and 1026 at reltol = 5e-3 with the first-cut sc1.
A 5 LSB difference is far more than the 1 LSB we allow the simulator, so both benches now run
at the default tolerances. The time step is limited to 50 ns, not 10 ns: at tt that gave the
same code (1024) with 12% fewer time points (140k against 158k for a conversion, about 550
a clock, nearly all at the clock edges).

offset, settle, incm and clocks integrate with Gear, and convert and alternate with the
trapezoidal rule. We ran one conversion of +0.5 Vref at tt and slow under each method at two
step limits (`make method`, `crossings/method.toml`). The trapezoidal and Gear runs are from
commit 1185461, with the first drawing of sc1, and the damped run from 314b149, with the
mirrored one; both had the keeper's data devices at L = 0.15 um. Time points and CPU are for
the whole 279.6 us transient, one core each:

| method, step limit | code, tt | code, slow | time points a clock, tt / slow | CPU, tt / slow |
|---|---|---|---|---|
| trapezoidal, 50 ns | 1025 | 1024 | 500 / 475 | 1,094 / 1,030 s |
| trapezoidal, 20 ns | 1024 | 1024 | 523 / 497 | 1,115 / 1,097 s |
| Gear, 50 ns | 1024 | 1024 | 690 / 661 | 1,401 / 1,294 s |
| Gear, 20 ns | 1024 | 1024 | 712 / 682 | 1,354 / 1,354 s |
| trapezoidal damped (xmu = 0.4), 50 ns | 1024 | 1024 | 502 / 481 | 1,144 / 1,098 s |

The codes agree within 1 LSB, and the trapezoidal rule is the cheapest by about a fifth. It
is not safe everywhere, though. With rst watched after its release, incm at tt under the
trapezoidal rule showed rst high for about 1 ns at p1 of clock 3 of its 1.2 V run: the whole
latch loop jumped to its other state within one 1 ns time step with nothing driving it,
while rst rang by a few millivolts from step to step before it. A rst pulse there clears
both integrators and moved that run's shift to -13.5 LSB. The damped rule (xmu = 0.4) held in
that run but flipped the latch in settle at slow. Gear held in every run we made. The rst
figures of the first eight runs are not given, because their window ran past the last clock
into the sequencer's own reset.

With Gear in every bench, CI took 14,661 s of CPU on 8 cores (commit 4fd766a), 4.07
core-hours against the 3.5 that a 2-core machine can run in CI's 120 minutes. Convert and
alternate were 65% of it. We looked for a cheaper Gear first. A truncation-error tolerance
(trtol) of 14 or 28 in place of 7 gave the same time points to the last one (Gear, 50 ns, tt
and slow, codes 1024), and so did 50 Newton iterations a time point (itl4) on the first 33 us
of a conversion. What sets the step is the event-driven part: on the first 20 us of a
conversion, the same netlist takes 12,947 accepted time points with the adc_bridge that
feeds the logic and 5,486 without any XSPICE element, and with the adc_bridge alone (no
d_cosim, no dac_bridge) it takes 12,957, whatever its inputs are. So convert and alternate
run the trapezoidal rule, and their rst rows would show a flip of the latch. ngspice is
deterministic for a given netlist and deck, so a CI run in which those rows hold also holds
for the same commit with the same ngspice build, but a changed netlist must show it again.

Those runs were narrower than the choice needs: tt and slow only, with the keeper's data
devices at L = 0.15 um. We therefore reran the comparison on the latch that landed and the
drawn integrator of 9a796ab (`make method`, commit 5027251 for the transients, whose decks
and netlists are those of 9a796ab), convert at all four corners under both methods and
alternate under Gear at tt beside CI's trapezoidal run:

| run | code | rst release | lowest rst in reset | highest rst after | CPU |
|---|---|---|---|---|---|
| convert tt, trapezoidal / Gear | 1024 / 1024 | 0.63 / 0.62 ns | 98.79 / 98.79% | 0.69 / 0.69% | 1,187 / 1,457 s |
| convert slow | 1024 / 1024 | 0.82 / 0.82 ns | 98.91 / 98.91% | 0.86 / 0.85% | 1,139 / 1,402 s |
| convert fast | 1024 / 1024 | 0.48 / 0.48 ns | 98.72 / 98.73% | 0.59 / 0.59% | 1,276 / 1,570 s |
| convert slow_cold | 1024 / 1024 | 0.94 / 0.93 ns | 98.69 / 98.70% | 0.52 / 0.52% | 1,212 / 1,528 s |
| alternate tt (two codes) | -1229, 1229 / -1229, 1229 | 0.63 / 0.62 ns | 98.79 / 98.79% | 0.69 / 0.69% | |

The codes agree exactly and rst within hundredths, so convert and alternate keep the
trapezoidal rule, and their rst rows would show a flip of the latch in any later netlist.

## Model

The real-number model (`model/adc_loop.sv`) runs the loop of the first section clock by
clock, with the non-idealities that the block characterisation measures at the same corner.
Verilator builds it for the benches (`make model`), and Icarus runs the same sources. For
clock k, with u and V in volts:

    y[k]    = g (a1 V1[k] + a2 V2[k]) + vos,c
    d[k]    = sign(y[k]),  d[0] = +1 forced
    x1[k]   = u + vos,1 + qinj,1 + e1 V1[k] + e2 V1[k]^2 + f1 + n1[k] - d[k] Vref
    Q1[k+1] = Q1[k] - b V1[k] / A1(V1[k]) + t1 b (1 + s1 |x1[k]|) x1[k]
    V1[k]   = Q1[k] + h1 Q1[k]^3
    x2[k]   = V1[k] + vos,2 + f2 + n2[k]
    V2[k+1] = V2[k] - c1 V2[k] / A2(V2[k]) + t2 c1 x2[k]

The leakage term is the summing-node error that holds the output, V / A(V), times the
charge ratio, so the gain may fall with the swing. t1 and s1 are the charge-transfer gain
of the first integrator and its dependence on the step, which is where incomplete settling
and slewing show. e1 and e2 are the input-referred step error against V1 at the start of the
step, which adds up over a conversion. Q1 is the charge on Ci1 in volts, and h1 compresses V1
as the output shows it to the summer and the second integrator; its share cancels from one
step to the next. D, the code and ovr come from the bits exactly as in adc_digital.

| parameter | source at each corner |
|---|---|
| b = Cs1/Ci1, c1 = Cs2/Ci2, a1, a2 | MIM units of sc1, sc2 and the summer, found in the netlist by their nodes; each unit size is measured by a one-point .ac at the corner |
| A1(V), A2(V) | DC sweep of each OTA's differential output from -1 V to +1 V with its own bias block, held by a noiseless servo through 1 Gohm (a fixture), secant gain V / (vid(V) - vid(0)) |
| vos,1, vos,2 | the same sweeps, vid at zero output |
| qinj,1 | step transient of integ1 with its real switches, clocks, second integrator, summer and comparator: a +Vref and a -Vref step at u = 0, each the first step after the same reset |
| e1, e2, h1 | the same transients: each walks V1 through +-0.3 and +-0.6 V at u = 0 and back |
| t1, s1 | the same transients, with the V1 term taken out, and a last step of +1.66 Vref |
| t2, V1[0], V2[0] | the same transient |
| n1, n2 | per clock: 2 kT/Cs in p1 and again in p2, plus the OTA's white density over the noise bandwidth of its summing node |
| f1, f2 | one draw a conversion: flicker above the white floor from 1 Hz, through the CoI weights |
| vos,c, g | not characterised: the nominal comparator is symmetric, so its offset is zero, and g only scales y against vos,c |

The offset from the transient counts the OTA's offset and the charge injection of the
switches together, and qinj,1 is what is left once the OTA's own offset is taken out. A
comparator offset only moves y, so the loop carries it in V2 and D moves by a small fraction
of an LSB: in the model 20 mV (about 3 sigma of the comparator) moves D by at most 2 of
32640, or 0.13 LSB, over 41 inputs from -0.6 to +0.6 Vref.

The offset is taken from two steps that start from the same state, because a step carries
whatever the clock before it left behind. An earlier version took it from a +Vref step at
V1 = 0 and a -Vref step at V1 = +0.3 V, after the deck had moved the input, and read the
input's kick through the array's couplings as 59 to 72 uV of offset (Systematic offset,
below). The step with a moving input is now left out of every fit.

The characterisation lives in two decks, `benches/characterise_ota.sp` (the OTAs in their
p2 feedback networks, DC and .noise) and `benches/characterise_step.sp` (the step
transients, two runs of one deck). `model/model_bench.py` writes both into the run folder with the corner's header
and netlist, so ota1 and sc1 come from the extracted layout. The OTA deck runs first and
also finds each OTA's cmfb voltage with its outputs at vcm. The step transients start both
cmfb nodes there (.ic), which lets 12 reset clocks do what 30 do from the plain operating
point. The start is not exact (at slow_cold the output common mode begins 0.39 V high), but
it decays within about two clocks per factor of e, against the slow start of the SC-CMFB
from the plain operating point. Every figure is refused unless the output common mode of
both integrators moves by less than 2 mV over the last two reset clocks and stays within
10 mV of vdd/2 through the steps, and unless rst stays low from clock 0 on. The V1 fit is
refused when it leaves more than 150 uV on any step, because at the default tolerances a
single step strays by up to 130 uV with the time step (with reltol = 1e-4 the same fit
leaves 0.3 to 1.8 uV, for more than twice the CPU time). At slow, a
10-clock start with .ic and a 30-clock start without it gave offsets within 22 uV of each
other and the same transfer gains to 3e-5. The step deck runs with Gear integration (see
the design failures). The OTA noise is taken with the default sparse solver, and the OTA deck refuses its figures
unless a lone res_high_po unit of the bias divider shows its 4kTR in .noise (it does, to
1e-6). A zero-volt
source in series with one OTA input gives the input-referred density, and the summing
node's own noise over that density gives the noise bandwidth. The feedback networks load
each OTA with Cc only, not with its extracted wiring, so the bandwidth and with it the
OTA's share of the noise are somewhat high.

### Figures

The model bench is `signoff sim signoff/adc.toml model`. It prints inl_lsb, the largest
INL over -0.66 to +0.66 Vref from code transition levels (code density on a grid of 1/64
LSB, noise off) against a least-squares line, noise_uv, the spread of 2000 seeded
conversions at mid-scale, and err192_lsb, the largest code error over the same grid in 192
clocks. The noise is taken on the estimate before rounding, 2048 (D/C + V2[N] / (c1 b Vref
C)) with C = C(N,2), because D alone moves in steps of about 55 uV at the input, more than
the noise itself. In the ideal loop this estimate equals u exactly. The run folder keeps
transfer.txt (code, transition level in Vref, INL) and noise.txt (one estimate in LSB per
conversion). The figures in the two tables below come from one run of `signoff sim signoff/adc.toml
model` over the four corners with the first drawing of sc1 and the earlier characterisation
(kept because the parameter table has not been taken again); the paragraph after them gives
the figures of the CI run of 9a796ab. Separate runs of one corner gave the same figures except at fast, where the
INL was 0.157 and err192 1.45, because the step transient there lands on slightly different
time points and the code-density INL moves by a few hundredths of an LSB with it.

| figure | limit | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| inl_lsb | at most 1 at slow | 0.126 | 0.114 | 0.138 | 0.126 |
| noise_uv | at most 40 at slow (stretch 15) | 15.8 | 17.3 | 14.1 | 13.0 |
| err192_lsb | stretch, at most 1 | 1.46 | 1.48 | 1.59 | 1.38 |

The characterised parameters behind them:

| parameter | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| Cs1 (pF) | 1.018 | 1.148 | 0.895 | 1.148 |
| A1 at zero and at 0.5 V differential | 6131, 5935 | 5358, 4748 | 6200, 6100 | 6847, 6664 |
| offset and injection of integ1, vos,1 + qinj,1 (uV) | 247 | 219 | 295 | 212 |
| step dependence s1 (per volt) | 7.5e-5 | -4.3e-5 | 1.8e-4 | 6.5e-5 |
| OTA1 white noise per clock (uV) and noise bandwidth (MHz) | 149, 62 | 169, 55 | 128, 72 | 116, 64 |
| OTA1 flicker per conversion (uV) | 6.9 | 7.1 | 6.1 | 6.2 |

These figures are from the first drawing of sc1 and the earlier characterisation, which took
the offset from two steps that did not start from the same state. The CI run of a clean clone
of 9a796ab, with the drawing that landed and the offset from one state, gives inl_lsb 0.12 to
0.14, noise_uv 16.0, 17.5, 14.3 and 13.1 (tt, slow, fast, slow_cold) and the offset, V1 term and
192-clock figures of Systematic offset, below. The model code is 1024 at every corner, equal
to the transistor code.

The INL stays near 0.1 LSB at every corner, well inside the 1 LSB row. It is not set by
the OTA gain. With OTA1's gain cut to about 400 at 0.5 V of swing (a test with a weakened
vbnc reference) the INL barely moved, because leakage acts almost like a gain error. What
does move it is a charge transfer that depends on the step: an s1 of -0.2% per volt already
gives 0.5 LSB, and -1% per volt gives 2.2 LSB. The characterised s1 is at most 0.02% per volt
at every corner. The 192-clock error misses its 1 LSB stretch at every corner. The ideal
loop already gives 0.95 LSB there once rounded, and the integrator's offset (0.21 to 0.29 mV
with the first drawing, 58 to 72 uV now) adds to it.

### Systematic offset

The model bench prints the first integrator's systematic offset, vos,1 + qinj,1, taken from a
+Vref and a -Vref step that start from the same reset state at zero input (offset_uv), and the
step error that depends on V1 (v1_term_uv, the part that adds up over a conversion, e1 V1 +
e2 V1^2, at V1 = +-0.6 V, the larger end). Both are stretch rows within 50 uV
(integrator_offset, integrator_v1_term), because the ideal loop meets the 192-clock stretch
only without them. v1_term_uv is a stretch row and not a gating one because the INL and
192-clock rows already judge its effect, and the fit scatters by about 20 uV at the default
tolerances.

The figure that these rows replace, 58 to 72 uV over the corners, was not an offset. It came
from a +Vref step at V1 = 0 and a -Vref step at V1 = +0.3 V, and the deck moved the input
(to +0.66 Vref) in p2 of that second step. At the next p1 the bottom plates swing onto the
new input while the summing nodes float, and in the drawn array each bottom plate couples
0.23 fF more to the opposite summing node than to its own:

| coupling | extracted integ1 |
|---|---|
| bp to vgn, bn to vgp | 1.955 fF, 1.954 fF |
| bp to vgp, bn to vgn | 1.724 fF, 1.724 fF |

The swing therefore kicks V1 by about 0.23 fF / 3.05 pF x 0.594 V = 45 uV, and the old
offset formula turned that into 59 uV at tt. These couplings are mirrored p to n, so the
mirror check passes them; what differs is the cross against the direct coupling, which a
differential input sees. The runs that show it (characterisation alone, tt, at commit
6e2f69a with the earlier drawing of sc1; the kick is the extra V1 step after the input moves):

| netlists at tt | same-state offset | kick of the input |
|---|---|---|
| both schematics | 0.00 uV | -1.1 uV |
| ota1 extracted, sc1 schematic | +0.45 uV | +12.0 uV |
| sc1 extracted, ota1 schematic | +0.86 uV | +44.6 uV |
| both extracted | -1.10 uV | +45.7 uV |
| both extracted, the four couplings above set to their mean (1.839 fF) | | -1.4 uV |
| both extracted, vgp, vgn, tp and tn's couplings to vcm, vbcm and vcmi moved to ground | | +45.3 uV |

The earlier search in these notes, which moved the couplings among tp, tn, vgp, vgn, bp and
bn to ground and saw the offset vanish, had found the same couplings without seeing which
of them mattered. In a conversion the input holds still, so the kick becomes b' (u - d[k-1]
Vref) every clock, with b' = 0.23 fF / Ci1, a gain of 2.3e-4 against Cs1 on the input and the
reference alike. The code is their ratio, so by hand it moves by far less than an LSB, and the
model does not carry it.

With the step error fitted against V1 from steps started at V1 = +-0.3 and +-0.6 V, no term
even in V1 is left. At the default tolerances the fit gives e1 of -21 to -4 uV/V and e2 of -13
to +0.3 uV/V^2 with residuals of 3 to 17 uV (characterisation at commit cde1d02, earlier drawing
of sc1); with reltol = 1e-4 the residuals fall to 0.3 to 1.8 uV, e2 to at most 1.5 uV at 0.6 V,
and e1 settles at -15 to -17 uV/V at tt, slow and fast. So the step error is a small odd term
of about -10 uV at 0.6 V, which acts much like a gain error of the first integrator.

On the drawing that landed, the CI run of a clean clone of 9a796ab gives (model on the
extracted first integrator):

| figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| offset_uv, same state | 4.2 | 1.9 | 1.5 | 0.4 |
| v1_term_uv | -17.1 | -8.9 | -17.3 | 6.3 |
| err192_lsb | 0.93 | 0.91 | 0.88 | 0.93 |

The 192-clock stretch is met, but the ideal loop alone gives 0.95 LSB there once rounded, so
the figure rests on how the characterised gain and V1 term move the worst input windows, and
it stays listed in `signoff/pending`.

### Noise budget

The hand estimate for kT/C alone at 125 C, with Cs1 = 1.148 pF at slow: 2 kT/Cs1 is 97.8
uV rms differential per sampling, twice per clock gives 138 uV, and the CoI weights (N - 1 -
k) reduce a white sequence by sqrt(sum w^2) / sum w = 0.0722 at N = 256, which leaves 10.0
uV per conversion. At slow the model adds OTA1's white noise (22.8 nV/rtHz over a 55 MHz
noise bandwidth, 169 uV per clock, 12.2 uV per conversion) and its flicker noise (7.1 uV a
conversion), for 17.3 uV in all. That meets the 40 uV row and misses the 15 uV stretch.
OTA2 and Cs2 add almost nothing, because their noise reaches the input through the first
integrator's shaping.

### Cost

The CPU times are user plus system of the whole command, from the bench's own record
(model_cpu.txt in the run folder). The characterisation decks take nearly all of it, and the
model's three sweeps (about 350,000 conversions) take about 9 s.

| run | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| model bench, one corner at a time (s) | 79 | 80 | 107 | 77 |
| model bench, all four corners two at a time (s) | 100 | 103 | 127 | 89 |
| `model_bench.py code --input 0.5` (s) | | 77 | | |

The code entry point runs the same characterisation and one conversion. All of these ran
while other simulations shared the machine, and the run of all four corners shared it with
two transistor conversions, which is why the same work cost up to a fifth more there. Less the
model's 9 s, the characterisation alone takes 68 to 98 s one corner at a time and at most
118 s (fast) under that load, inside the 2 core-minutes that a corner's characterisation
may take.

### Against the transistors

`make model-sweep` converts -0.6, -0.3, 0, +0.3 and +0.6 Vref on transistors at slow
(crossings/model_sweep.toml, the first integrator extracted, about 18 minutes of one core
each). The model's codes use the parameters of the slow model bench above.

| input (Vref) | transistors | model | model estimate | difference |
|---|---|---|---|---|
| -0.6 | -1228 | -1228 | -1228.27 | 0 |
| -0.3 | -614 | -614 | -613.88 | 0 |
| 0 | 0 | 1 | 0.50 | +1 |
| +0.3 | 615 | 615 | 614.87 | 0 |
| +0.6 | 1229 | 1229 | 1229.26 | 0 |

The model agrees within 1 LSB over the range, against the 4 LSB that the specification
allows at +0.5 Vref. At zero input the estimate sits on the rounding edge, where the offset
of about 0.5 LSB decides the code.

## Comparator

A StrongARM latch with an NMOS input pair (4/0.5) precharges while strobe is low. Each
latch node drives an equal NOR gate into a NOR SR latch, which rst presets to d = 1. A
characterisation with its own strobe gave a decision for 1 mV within 1.6 ns at slow_cold,
an offset sigma of 4.4 mV over 20 seeds and about 0.1 uA average (decks of the comparator
alone, not part of the project).

## Logic

adc_seq sequences the conversion, adc_coi is the cascade of integrators and adc_digital
scales D to the code. The analog core sees the logic only through clkgen's buffers on
rst_l and en_l, and the logic reads d through an adc_bridge.

| clk edge | rst_l | en_l | done | results |
|---|---|---|---|---|
| start sampled (E0) | 1 | 0 | 0 | |
| E0 + 2, begins clock 0 | 0 | 0 | 0 | |
| E0 + 3, begins clock 1 | 0 | 1 | 0 | |
| E0 + 258, ends clock 255 | 1 | 0 | 1 for one clock | code, sum and ovr registered and held to the next done |

The bit d[k] is registered at the edge that begins clock k+1, so
D = sum over k = 0..254 of (255 - k)(2 d[k] - 1) and d[255] is not used. The code is
floor(2048 D / 32640 + 1/2), saturated at +2047 with ovr raised. A start while a
conversion runs restarts it with a fresh reset, because the host may have switched the
multiplexer. A start on the done clock begins the next conversion at once, which gives
3.88 kS/s back to back.

Over-range is flagged on both sides. Above about +Vref every bit is +1, D reaches 32640
and the code clips at +2047. Below about -0.98 Vref every bit after the forced d[0] = +1 is
-1, and D stops at its floor 2(N - 1) - C(N,2), which is -32130 (code -2016) at N = 256 and
-17954 (code -2005) at N = 192. The code never clips on that side, so ovr is also raised
when D is at or below the floor. In full, ovr = (code clipped at +2047) or
(D <= 2(N - 1) - C(N,2)), registered at done and held with code and sum. The model's
decimation uses the same rule, because the logic bench compares ovr with it.

### Place and route

`flow/run.sh` takes adc_digital through the kit's stock ORFS flow on sky130hd, with
repair at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a
hold margin of 0.25 ns. The SDC in `flow/constraint.sdc` sets the 1 MHz clock, a 5% derate
early and late, and 0.2 ns of clock uncertainty. d is given an input delay of 450 to
600 ns, because the comparator's latch changes it about 500 ns after the rising edge. rst_l
and en_l must settle within half a period, before clkgen uses them in p1 and at the
falling-edge strobe. The script then times the routed design with OpenSTA, one corner's
Liberty loaded at a time, on the flow's extracted parasitics.

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 388.70 | 396.55 |
| worst hold slack (ns) | 0.787 | 0.246 |

The die is 131.1 um square (17,191 um2) and holds 756 standard cells besides taps and fill
(68 flip-flops, 499 gates, 46 inverters, 127 repair buffers and 16 clock-tree cells). The
detailed router leaves no violation (`signoff sim signoff/adc.toml flow`). The setup slack
is large because the only long path is the CoI adder and the scaling, which have most of a
microsecond. The worst hold path at fast is a register that feeds itself (acc1 in the CoI),
where the 0.2 ns of clock uncertainty takes most of the margin. The run takes 2 minutes
43 s of wall time and 4.0 minutes of CPU on two threads.

### Logic bench

`benches/logic.py` runs adc_digital in Icarus twice, as RTL and as a sky130_fd_sc_hd
netlist that Yosys maps with the typical Liberty (the kit's functional cell models at unit
delay). It feeds both the model's bit streams for 64 random inputs from -0.66 to +0.66 Vref
(fixed seed) and for 0, +-0.66, +-1.0 and +-1.05 Vref. The testbench plays the comparator
latch: d is preset to +1 while rst_l is high and takes the next bit 2 ns after each falling
edge with en_l high, so d[0] is never taken from the stream. Each sum, code and ovr is
compared with the model's own decimation. From the release of rst_n on, every output bit
is sampled in the middle of each clock phase, and any bit ever seen as X or Z counts once
in unknown_after_reset, for the RTL and the netlist each. cases is the number of inputs
checked on both, and failures counts the mismatches of both.

With the model's decimation on the same ovr rule, the bench checks 71 cases with no failure
and no unknown output, RTL and netlist alike (`signoff sim signoff/adc.toml logic`). Before
the model took the rule, the -1.0 and -1.05 Vref inputs failed on ovr alone, on both. The
planted fault coi_weight_off_by_one, in which the second integrator adds the first one's old
value, fails all 71 cases on both (142 failures).
