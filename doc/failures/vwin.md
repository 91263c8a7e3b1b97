# vwin: design failures

## Offset bench over its CPU budget
Cause: the first vwin bench searched the above comparator's trip at three vctrl
points (0.55, 0.75 and 0.95 V) over +-50 mV in 11 halvings, each a 14 ns transient at
10 ps steps from its own operating point. One sample took 8.3 to 12.5 s of ngspice CPU
at tt, about 3.5 CPU minutes for the 20 samples against 1.5 (`signoff sim
signoff/smitick.toml vwin --corner tt -j 3`, schematic).
Fix: one point (0.75 V), +-40 mV in 10 halvings and 20 ps steps. A sample then takes
1.5 to 2.7 s of ngspice CPU, and a corner's 20 samples 41 to 59 s of CPU in all
(signoff included). Over the same 20 samples at tt the sigma stayed at 3.39 mV.

## Above comparator offset
The above comparator is the hi comparator's StrongARM latch with an input pair of
eight times the area (lvt, w=4 l=1 against w=1 l=0.5), because the hi pair alone
spreads about 10.9 mV sigma (design review, row P1). Over 20 mismatch samples (`signoff sim
signoff/smitick.toml vwin --corner X`, commit 322457f, schematic), with vctrl - vset
at the trip as the offset:

| figure | tt | ss | ff |
|---|---|---|---|
| mean | -1.84 mV | -1.86 mV | -2.11 mV |
| sigma (row above_offset_sigma, at most 6 mV) | 3.39 mV | 3.51 mV | 3.43 mV |
| range | -8.09 to +5.20 mV | -8.95 to +5.59 mV | -8.24 to +4.73 mV |

## Above trip misread on the block bench's ramp
Cause: the vwin block bench ramps vctrl through the window over 12 us at the default
tolerances. Its above comparator, against vset = 0.7375 V, flipped at vctrl = 0.7285 V
on the way up, 9.0 mV early, while the offset bench gives -0.20 mV with nominal models
(`signoff sim signoff/smitick.toml vwin --corner tt --samples 0`). In a scratch copy
of the ramp deck that ramps to 0.729 V at 7.2 us and holds there, the comparator
flipped at 0.7284 V; with reltol = 1e-5 and 20 ps steps the same deck never flipped in
9 us, and a ramp from 0.72 to 0.76 V over 2 us at the default tolerances flipped at
0.7401 V against vset 0.74 V. So it is the integration error of the long run (tt,
commit 322457f, schematic).
Fix: the block bench no longer reads the above trip; the vwin bench measures it with a
short run a decision.

## Kick of the above comparator on vctrl
Cause: the above pair has eight times the gate area of hi's. On the block bench's
50 pF node behind 10 kohm, vctrl moved 271 uV peak to peak in a reference cycle at tt,
against 61 uV with hi and lo alone, and vset, given the same source in a scratch copy,
moved 207 uV. With vwin on vctrl the loop bench at tt (`signoff sim signoff/smitick.toml
loop --corner tt`, commit 8497936 with an ideal stand-in for the preset leaf that leaks nothing,
schematic apart from the extracted ring) read the reference spur at
23.3 dB below the carrier, against 36.49 dB in the CI run of commit 8d551b9, and the
stretch row asks 35 dB. 20 log of the kick's ratio, 13.0 dB, matches the 13.2 dB lost.
Fix: smitick_analog connects vwin's vctrl input to nr, C1's plate, where the kick lands
on 50 pF. Between pump pulses nr and vctrl agree. With that, the filter's transmission
gate and the preset leaf's first cut, the loop bench at tt reads the spur at 61.77 dB
(commit 75d856a, same command), the hi and lo comparators' kick having left vctrl too.

## Kick of the above comparator on the DAC's vset
The vwin bench now takes vset from the preset leaf itself: the bias block feeds the
preset's ib, the preset holds level 16 with drive low, and its nr is the comparator's
vctrl input, held by a source as C1 holds it. The search runs against vset's operating
point with nr at vset. Over 20 mismatch samples (`signoff sim signoff/smitick.toml vwin
--corner X --samples 20 -j 1`, commit 967f6af, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| mean (row above_offset_mean, within 12.5 mV) | -66.9 mV | -79.6 mV | -60.5 mV |
| sigma (row above_offset_sigma, at most 6 mV) | 7.88 mV | 8.71 mV | 7.11 mV |
| range | -83.7 to -50.7 mV | -97.6 to -62.4 mV | -75.3 to -45.6 mV |
| vset at level 16, mean and sigma | 0.737 V, 22.7 mV | 0.721 V, 22.2 mV | 0.750 V, 23.6 mV |
| correlation of offset with vset | -0.76 | -0.79 | -0.76 |
| bench CPU, 20 samples | 77.7 s | 68.9 s | 114.6 s |

Cause: when the clock rises, the above pair's tail falls and the pair's channel charge
is drawn from its gates. vctrl sits on 50 pF, but vset is the DAC's resistor node. In a
transient of tt sample 1's deck with vctrl at vset (scratch copy of the bench deck),
vset fell from 0.7246 V to 0.6363 V 0.24 ns after the clock edge and was still 51 mV
low at 13 ns, when above is read, so the comparator decides against a level 50 to 90 mV
under the static one. With vset on an ideal source the same comparator spread 3.39 mV
at tt around a mean of -1.84 mV (the table in "Above comparator offset"). The search's
span had to grow from 40 to 200 mV to bracket the trip.

Not fixed. Both rows miss at every corner. The trip code's search covers 16 half codes
either side, about 100 mV at the DAC's nominal step, so the worst sample at ss (-97.6 mV) lies at its end. A
smaller kick needs vset buffered or held on a larger capacitance at the comparator, or
a smaller pair with its larger offset; any of them changes vwin or the preset leaf.

## Kick on the DAC's vset removed by a preamplifier
On the netlist of the merge commit 641e7f4 the offset on the preset's own vset had grown
further. Over 20 mismatch samples (`signoff sim signoff/smitick.toml vwin --corner X
--samples 20 -j 2`, schematic) it read -102.1, -101.6 and -103.4 mV mean and 4.80, 4.62
and 4.86 mV sigma at tt, ss and ff, so the mean sat at the end of the trip code's reach.
In a scratch transient of ff sample 1 with nr at vset, vset fell from 0.747 to 0.610 V
1.1 ns after the clock edge, rose 34 mV over its level after the falling edge and in the
periodic state stood 60 mV low at each read. The latch decides within the first
nanosecond, so it is the dip at the edge that counts, not what is left when above is read.

Three ways of keeping the kick off the DAC's node were weighed.

| attempt | run | figure |
|---|---|---|
| compare nr with the idle driver's vdrv (on its 20 kohm and 5 pF) | scratch copy of the bench deck, ff sample 1, preset with vdrv as a port | vdrv falls 54 mV 0.22 ns after the edge; the offset against the DAC's vset is -45.4 mV, against -101.1 mV on vset |
| sampling capacitor held from vset during the decision | not run | vset would have to charge it through 205 kohm every cycle: 1 pF is a 205 ns time constant, longer than a refresh hold of 120 ns |
| preamplifier, ideal 1 uA tail, latch pair of hi's size | same scratch deck, ff sample 1 | vset moves 0.5 mV at the edge; offset +14.7 mV, the preamplifier's outputs at 0.55 V |
| preamplifier on the kit's tail and reference, lvt loads, pair w=4 l=1, latch pair w=2 l=1 | 20 samples, tt and ss (netlist of commit 6c66094 with that pair) | mean +0.19 and +0.25 mV, sigma 5.14 and 5.28 mV |
| the same with the pair at w=8 l=1 (kept) | 20 samples, commit 6c66094 | mean +0.51, +0.52 and +0.59 mV, sigma 3.88, 4.05 and 3.87 mV |

The driver's output is no refuge. The trip code is found with nr left where the driver
set it and the test codes on the idle driver, so reading vdrv in both the search and the
refresh would cancel the idle driver's offset as the logic intends. But vdrv is a small
node too, since its 5 pF sits behind 20 kohm, and it would have needed a new port on
the preset leaf.

With the preamplifier the sigma is its own pair's. Operating points of 8 ss samples gave
the preamplifier alone 5.0 mV rms of offset at w=4 l=1 and 3.7 mV at w=8 l=1, while
loads of four times the area gave 4.9 mV (no sample moved by more than 1.1 mV). The wider pair
loads vset more. After a level step (16 to 15, ss sample 1, clock running) vset was
28.4, 14.7, 7.0, 3.1 and 1.1% of the step from its final value 20, 40, 60, 80 and 100 ns
later, against 19.1, 8.4, 3.3, 1.0 and 0% with w=4 l=1. So the wide pair costs about one
reference cycle, and a refresh hold of six cycles still ends within 0.2% of a step. The
first decision from an operating point, which the bench judges, and the fifth of five
periodic ones differ by 1.0 mV (tt sample 1, w=4 l=1) and 1.2 mV (ff sample 2, w=8 l=1),
in the same direction. The trip code is searched under the same periodic clock, so this
shift cancels too. Over the window the offset hardly moves: ss sample 1 reads -4.79,
-4.79 and -4.98 mV at levels 0, 16 and 31 (vset 0.477, 0.726 and 0.958 V), and ff sample 1
-4.41 mV at levels 0, 2 and 29 (0.576 to 0.887 V), in scratch copies of the bench deck at
those levels on the kept netlist.

Fix: a differential pair (lvt, w=8 l=1) with long lvt diode loads ahead of the above
latch, whose own pair is now w=2 l=1 on the preamplifier's outputs. The tail is twice a
reference diode that draws about 0.5 uA through 300 um of res_xhigh_po, and en switches
the reference. The gain is 4.8 to 5.7 with the inputs from 0.48 to 0.95 V at tt, ss and
ff (nominal operating points). vwin's ports, the hi and lo comparators and
smitick_analog are unchanged. The vwin bench's span is back to +-40 mV in 10 halvings.

| figure | before (commit 641e7f4) | after (commit c6b2d36) |
|---|---|---|
| above_offset_mean, tt, ss, ff | -102.1, -101.6, -103.4 mV | +0.48, +0.50, +0.61 mV |
| above_offset_sigma, tt, ss, ff | 4.80, 4.62, 4.86 mV | 3.87, 4.02, 3.88 mV |
| offset range, tt | -110.6 to -95.2 mV | -4.80 to +6.99 mV |
| vwin bench CPU, 20 samples with signoff, tt, ss, ff | 71.5, 64.4, 108.5 s | 98.4, 82.1, 121.0 s |
| block bench at tt: vhi, vlo | 0.92174, 0.58015 V | 0.92186, 0.58021 V |
| block bench at tt: kick on the 50 pF node | 272.3 uV | 69.3 uV |
| block bench at tt: supply current with the clock running, and with en low | 10.54 uA, 3.13 nA | 11.41 uA, 3.59 nA |
| block bench CPU at tt | 68.5 s | 75.6 s |
| static current, clock stopped, inputs at 0.75 V, tt, ss, ff | 2.04, 1.74, 2.51 uA | 3.66, 3.15, 4.47 uA |
| kit devices, wire loads | 95, 8 | 103, 12 |

The offset figures come from `signoff sim signoff/smitick.toml vwin --corner X --samples
20 -j 2`, the block bench figures from `signoff sim benches/blocks/blocks.toml vwin
--corner tt` (after on commit 6c66094, whose netlist is the same but for comments), and the
static currents from scratch operating points on nominal models, all on the schematic.
The bench CPU is the user time of the whole signoff command. The loop bench at tt (`signoff
sim signoff/smitick.toml loop --corner tt`, commit 3a906ad, schematic apart from the
extracted ring) reads the reference spur at 68.77 dB below the carrier, lock at 11.36 ps and
5.56 ppm and 2.688 mW, in 1050.5 s of user CPU (920 s of wall time). The loop bench was not
run before the change on this machine, nor at ss and ff.
