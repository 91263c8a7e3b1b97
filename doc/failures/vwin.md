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
