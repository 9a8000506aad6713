# Design failures

Each entry is a failure met while building the converter, with its cause and the fix that
went in.

## Bias input node ran away in the supply ramp

The startup bench stopped at 0.76 us with "timestep too small" at the bias block's 2 uA
sink. The master diode was cascoded, with the cascode gate on vbnc. While the supply ramps,
vbnc is still near zero, so the cascode is off and the 10 uA master source has nowhere to
go: the ibias node climbed to about 100 V across the bench's 10 Mohm. The master input is
now a plain diode, which conducts from the first millivolts, and the mirror outputs keep
their cascodes. The Vds difference between the master diode and the cascoded copies costs
1 to 3% of current: a DC operating point of the bias block loaded by both OTAs gives ib1 =
5.86 to 6.00 uA over the four corners, against 6.05 to 6.08 uA with the cascoded diode,
still inside the 10% that the bias budget allows.

## Common-mode operating point of the loop benches railed

The first loop1 deck held each cmfb node at its settled transient value through 1 Gohm. In
the .ac operating point the output common mode then sat 0.77 V away from vcm, because the
cascoded output has such a high common-mode gain that microvolts on cmfb move it by tenths
of a volt, and the open-loop currents never balance exactly. The fixture now closes the
common-mode loop at DC the way the SC-CMFB does: 1 Gohm from each output to cmfb, in series
with the settled offset between the output common mode and cmfb. The operating point then
lands within about 20 mV of the settled transient at typical.

## Comparator decided wrongly on 1 mV

In the first cut of the comparator one latch node drove an inverter and the other a NOR
gate. That load difference alone gave more than 1 mV of offset, so +1 mV came out as -1.
Both latch nodes now drive the same NOR gate.

## Model bin that stops ngspice

An nfet_01v8 of 6 um total width at L = 0.5 um falls into a model bin that stops ngspice
with a negative Pclm. The kit's models are also binned on total width, so a 3 um device
carries 11 to 19% less current per um than a wide multi-finger one. Every ratioed device in
the OTAs and the bias tree is therefore 7 um or wider, and ratios are set by whole fingers.

## Reset latch flipped by charge sharing

In 2 of the 20 mismatch samples of the offset bench, V1 started clock 0 at -300 mV. The
reset latch in clkgen had gone to the wrong state, so rst followed p1 instead of holding,
and the reference switches closed in every reset p2. Its clocked keeper had the data
devices at the rails and the clock devices at the output. The stack node between them held
a full rail from the last time the latch stored the other value, and when p1 fell it was
shared onto the latch node and flipped it. Once wrong, the latch recharged that node every
clock, so the fault persisted. The same hazard would strike at the end of every conversion,
when rst_l rises and the latch must hold 1 through the first p2. The keeper now has its
clock devices at the rails and its data devices at the output, and sample 8, which failed
before, starts clock 0 at -1.9 mV.

## Loop-bench operating point railed at the fast corner

With the clock frozen in p1 at the fast corner, the .ac operating point of loop1 put both
outputs near vdda, so no crossover was found. About 1 nA reaches cmfb and the summing nodes
in that state, and through the 1 Gohm fixtures that is a volt. A second cause was the bench
itself: the reset source was a PWL with a separate DC value, and under the simulator mode
that signoff sets the operating point took the PWL's value, so the integrator stayed in
reset. rst now comes from a behavioural source that follows the bench's mode, and the
fixtures are 10 Mohm, which moves the loop gains only below about 100 kHz.

## Loop-bench operating point fell through to the transient operating point

At fast, the frozen-p1 operating point of the loop benches failed Newton and gmin stepping
in the clock generator's p1 state. Source stepping failed as well, because the behavioural
clock and reset sources were switched by a mode input and jumped by a full vdd partway
through the ramp. ngspice's transient operating point then stopped short of the settled
state (output common mode 98 mV against 16 mV, 44 mV differential). The benches now use
independent sources, with d, db, rst and rstb through copies of the converter's output
inverters, so source stepping completes. Each summing node is tied to its own output
through the settled offset, because fixed summing-node voltages left the differential output
to the open-loop gain. Each bench prints how far its operating points sit from the settled
transient.

## Loose simulator tolerances moved the code by 5 LSB

convert and alternate ran at reltol = 5e-3 to save time. After the change to sc1's top
plates, convert at tt gave code 1019 with those tolerances and 1024 with ngspice's defaults,
and the defaults gave 1024 at slow and fast too. The loose tolerances had hidden an error of
several LSB that moved with small changes of the circuit. Both benches now run at the default
tolerances, which roughly doubles their CPU time (11 to 14 minutes a conversion).

## Summing nodes followed the outputs out of a slow common-mode start

The first run of the incm bench at fast, hot and 1.71 V put the summing nodes 0.45 V below
vcmi and gave a shift of 38 LSB at 0.6 V input common mode. The bench released reset at
15 us, while the SC-CMFB was still pulling the outputs down from 1.7 V, where the operating
point had left them. With Cs1's top plates floating, nothing brings the summing nodes back
to vcmi after reset, so they followed the outputs down through Ci1, and at 0.6 V the shorted
top node went below ground. Run with a 35 us reset (schematic, a copy of the deck outside the
project's benches), the same bench kept the summing nodes within 1 mV of vcmi over its 16
clocks. settle and incm now reset for 30 us and the loop
benches clock for 30 us before they freeze, which covers the slowest case found (about 25 us
at fast, hot and 1.71 V), and settle prints the output common mode at its step. From a supply
ramp the common mode comes up faster (the startup bench finds it within 17 mV of vcm after
20 us even at fast, hot and 1.71 V); the slow case is the operating point that ngspice finds
with cmfb floating.

## Drawn OTA failed settle at slow

With ota1 extracted, settle at slow gave no step at all in some runs and 0.014 to 0.049% in
others. The outputs were still 0.35 V above vcm at the step, for the same reason as above,
and the result then hung on the stray capacitance on cmfb (scaling it by 0.8 or 1.2 flipped
the outcome). In one of the runs without a step, rst also rose again right after p1 of
clock 0, which we could not explain and have not seen since. The reset now lasts 30 us,
after which the output common mode is within about 2 mV of vcm and the drawn integrator
settles to 0.0004%, and the bench prints rst at its check time (rst_at_check_v), so a repeat
of that reset would show.

## MIM contact under a via4

Magic's hierarchical DRC refuses a via4 on top of the capacitor's top-plate contact, which
the generator draws over the whole unit. The layout keeps that contact to the east 5% of each
unit and lands the via4s on a small met4 bar that is the same in every unit. The extraction
still counts about 8 fF a unit of coupling from that met4 to the bottom plate, which the
capacitor layer really shields, so Cs1 and Ci1 each extract about 1.6% large while their
ratio stays put.

## Negative over-range went unflagged

An input below about -0.98 Vref read -2016 with ovr low, while the positive side clipped at
+2047 with ovr high. The forced first bit d[0] = +1 keeps D at 2(N - 1) - C(N,2) or above,
so the scaled code never reaches -2048 and the clip that raised ovr never happened on that
side. A housekeeping channel would have taken such a reading for a valid one. ovr is now
also raised when D is at or below that floor, and tb_digital checks it at the floor, one
step above it and at -1.05 Vref for N = 256 and 192.

## Reset latch flipped in the model's step transient

The first step transient of the model's characterisation ran with the trapezoidal rule and
a 20 ns step limit. At slow, rst rose again when p1 fell in clock 3: clkgen's reset latch
went from holding 0 to 1, and both integrators were cleared in the middle of the steps. The
held outputs of the same run rang by about 20 uV and the input by about 3 mV from one time
point to the next, the trapezoidal rule's ringing. With Gear integration the same deck holds
rst low through clock 4 and the outputs are flat, so the step deck now runs with Gear and
refuses its figures if rst rises after clock 0. The convert and alternate benches still
use the trapezoidal rule with a 50 ns limit, and whether the latch holds there at every
step size has not been checked.

## Characterisation refused an OTA whose common mode the fixture could not hold

The DC fixture that measures each OTA's gain against swing first required the output
common mode within 10 mV over the whole sweep of -1 to +1 V. With a weakened bias the
servo lost the common mode at the ends of the sweep, and the bench stopped with no figure.
The cmfb servo's gain is now 100, and the gain table keeps the stretch around zero output
where the common mode holds, which must still cover 0.85 V of differential swing (V2
reaches about 0.82 V).

## Characterisation at slow_cold refused with 10 reset clocks

The first whole CI run with the model inside convert failed at slow_cold: the step transient
of the characterisation started clock 0 after 10 reset clocks, and the output common mode
was still moving by 8.6 mV over the last two of them, so both the model bench and the
convert command at slow_cold refused their figures (and with them that corner's err_lsb and
power_mw, as design review C4 expects). The cmfb start from the operating point is furthest
off at slow_cold (0.39 V high) and decays by a factor of e in about two clocks. The step
transient now runs 16 reset clocks; the model bench at slow_cold then gives inl 0.126 LSB,
noise 13.0 uV and err192 1.38 LSB, and its common-mode check passes.

## Reset latch flipped by the trapezoidal rule in incm and by its damped form in settle

Once every bench printed rst after its release, incm at tt showed rst high for about 1 ns at
p1 of clock 3 in its 1.2 V run, which cleared both integrators and moved that run's shift to
-13.5 LSB. The latch had just been redrawn so that it is driven at every instant. In the
saved waveforms the whole latch loop (rst_x, rst_y and rst) sits at its other state one 1 ns
time step after a quiet point, with nothing but the first millivolts of a p1 edge in
between, while rst had been ringing by a few millivolts from step to step. It is the
trapezoidal rule's ringing pushing a bistable loop over, and the same deck under Gear holds.
Damping the rule (xmu = 0.4) held in incm but flipped the latch in settle at slow. offset,
settle, incm and clocks now integrate with Gear, and the latch's keeper data devices were
lengthened to L = 0.5 um so that the input path wins the short overlap of the two clock
pairs. convert and alternate stay on the trapezoidal rule, because with Gear CI needed 4.07
core-hours against its 3.5, and their rst rows show whether the latch held.

## rst watched past the end of the conversion

The first rst watch in convert and alternate ran to 279.5 us and 537.5 us and read 100% of
vdd in every run: the sequencer raises rst_l after the last clock and clkgen passes it at
the next p1, about 20 ns after the done edge. The windows now end at the clock edge of the
last conversion clock, 279 us and 537 us.

## Magic lost a cell placed on an identical one

The first redrawing of ota1's top-source row placed its two halves as copies of one cell at
the same point before moving them into place, and Magic dropped the second instance, so the
east half of the top sources vanished. Each half is now placed apart and then moved.

## licon.2 at a cascode's ring sides

XM2 in the middle of the PMOS cascode row has no bottom gate contacts, so its guard ring was
shorter than its neighbours' and their side contacts did not line up. XM2 is drawn without
side contacts and shares its neighbours'.

## A layout proc named switch

A helper proc in the sc1 script called `switch` replaced Tcl's own command inside Magic, and
the run stopped with "can't use empty string as operand". The layout scripts share one
interpreter with Magic, so helpers now carry names that no Tcl or Magic command uses.

## Clock risers through the switch bank

The first mirrored sc1 brought p1b, p2b and rstb up through the middle of the switch bank,
over the top-plate and summing tracks and the tp/tn stubs. The couplings were balanced but
110 to 200 aF each, and risers 2.6 um from the first column's vgp track gave p1b 110 aF more
into vgp than into vgn. The feeds now run west under the grounded sheet and drop on risers
12 um clear of the array, where only the CMFB tracks lie.

## End devices of the pfet row coupled p2b into vgn

vgn's track is one below the top of the bank's source/drain channel, and the vbcm track above
it did not reach the row ends, so each end device coupled about 7 aF from p2b into vgn (14.5
aF between vgn and vgp). vbcm now runs under the whole row.

## cmfb shorted to outp in LVS

cmfb's jog down to its pin ended in a via pad that touched outp's met2 run at outp's pin
height. cmfb now jogs first, westmost.

## A port label in the wrong place

Magic's findlabel left the box where it was when it did not find a label, so a port would
have been labelled at the previous one's place. The script now sets the box to a sentinel
first and stops if it has not moved. signoff also refused labels of integ1 that lay only on
the leaves' metal, so each label in the top cell has a small pad of the same metal.

## An input kick read as the integrator's offset

The model's vos,1 + qinj,1 came from a +Vref step started at V1 = 0 and a -Vref step started
at V1 = +0.3 V, and the step deck moved the input during p2 of that second step. At the next
p1 the bottom plates swung onto the new input while the summing nodes floated. In the drawn
array each bottom plate couples 0.23 fF more to the opposite summing node than to its own
(bp to vgn 1.955 fF, bp to vgp 1.724 fF, and the mirror on the n side), so the swing kicked V1
by about 0.23 fF / 3.05 pF x 0.594 V = 45 uV. The offset formula read that as 59 to 72 uV of
offset, and a later reading took it for an error growing with V1 squared. Setting those four
couplings to their mean in a copy of the netlist removed the kick. The offset now comes from
a +Vref and a -Vref step taken from the same reset state at zero input, and the step during
which the input moves is left out of every fit.

## Stacked channel tracks could not mirror an x mirror

After the first reorder of sc1's switch channel the worst gated coupling difference was still
94 aF. The channel's tracks are stacked in y, so a p track and its n twin lie at different
heights and their stubs and top-plate drops differ in length. Grounded met2 posts between the
summing and CMFB stubs, a met4 shield over the whole channel with an opening round each
top-plate via, equal-length drops and mirrored neighbours brought it to 3.6 aF.

## Input common-mode shift from tp and tn's capacitance to quiet nets

tp and tn float at the input common mode in p1, so any difference between their capacitance
to quiet nets turns the common mode into a differential charge. Two intermediate channel
orders left them 0.60 fF and 0.27 fF apart, and incm moved to -0.27/+0.38 LSB and
+0.28/-0.18 LSB at tt (-0.34/+0.34 and +0.28/-0.30 at fast), about 0.63 LSB per fF. tp and tn
now sit in the middle of the summing group, 0.10 fF apart.

## outn shorted to the summing nodes in LVS

The first order of sc1's east jogs let outn's run to its pin cross vgp's jog. The jogs now go
in the only order in which no pin run crosses a later jog.

## Wide-metal spacing at the shield's openings

The met4 shield over the channel is wide metal, so its openings round the top-plate vias broke
the wide-metal spacing rules (m4.5ab, met4.5a and b) and left a 0.05 um sliver (m4.1). Every
opening now clears the via by 0.4 um and is closed all round.

## cmfb dropped at the shield's edge

cmfb's drop to its run east sat at the edge of the channel shield, and put 11 aF more into vgn
than into vgp. It now drops 3 um past the end of the switch bank.

## Unmirrored output reset switches

The second pair of output reset switches (XMon2, XMop2) in the landed sc1 were copies of the
first pair, not mirror images. They are now mirrored.

## The offset bench released reset with its common mode unsettled

The offset bench reset for 8 us from the operating point, and released with the output common
mode 134 to 141 mV off vcm, while the summing nodes drifted 85 to 175 mV off vcmi over its 16
clocks. A 30 us reset settled both within 6 mV but cost 2,141 s for the 20 samples. The bench
now starts both integrators' common-mode loops from an initial condition at their settled
level (outputs at vdd/2, cmfb at 0.777 V, from a nominal tt run) and prints the output common
mode against vcm late in the last reset p2 (offset_start_cm row). vos_mv came out the same
either way (-1.80/+2.14 mV), so the unsettled start had not moved it.

## rst windows that followed an early release

Each rst window started 10 ns after the first fall of rst, so a latch that let go one p1 edge
early moved the window with it and passed (the old meas lines printed 0.075% on such a
waveform). benches/resets.py now counts the expected release from the bench's own start or
rst_l edge, and judges the release time, rst through the reset and rst after it. Its first
version ended the hold window at p1's own crossing, where rst is already falling, and read
49% on a correct waveform; the window now ends 5 ns before the expected release.

## convert timed out on a loaded machine

A clean-clone CI run on a machine with other decks beside it (load about 14 on 8 cores) ran
convert at tt past its 38 minutes, and the adc configuration failed four rows. The minutes
were 1.5 times the slow corner's time. A bench's minutes are now at least three times its
time in the last CI run, with that time written beside them.
