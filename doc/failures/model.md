# Loop model: design failures

Figures here come from the loop model (`signoff sim signoff/smitick.toml model
--corner X`), whose parameters are the schematic block benches at that corner, unless
a line says otherwise.

## Hop settling missed 2 us with the hold follower

| corner | own tables | tables from the opposite temperature |
|---|---|---|
| tt | 2.06 us (16 to 17) | 1.94 us (10 to 16, tables at 125 C) |
| ss | 3.82 us (18 to 13) | 4.76 us (18 to 13, tables at -40 C) |
| ff | 1.32 us (17 to 18) | 1.30 us (16 to 11, tables at 125 C) |

These are the model bench's runs at commit f87be68, on the pump's single-pair
follower (parameters in `model/params`).
The worst hops at ss stay in band 6 and move vctrl from 0.814 V (N = 18) to 0.700 V
(N = 13), a 28% step in frequency.

Cause, shown by model runs with one block changed and the rest as measured (ss
parameters of commit 4e821d3, when the pump had its class AB follower; all 90 hops
each way, 3.70 and 4.60 us unchanged):

1. The hold preset cannot move C1. The follower drives vctrl, which is the top of
   the filter's R, so C1 follows only through R (R x C1 is 0.50 us at tt and 0.66 us
   at ss). In the four reference cycles of preset C1 moves by a few mV, and when the
   loop closes vctrl falls back toward C1's old level, so the hop starts from the
   old vctrl in the new band. The follower's own limit (3.4 uA at ss and 3.7 uA at
   tt with the single-pair follower, 7.8 and 10.3 uA with the class AB one) is not
   what holds it back: with the limit raised to 100 uA and the
   transconductance to 1 mS the ss hops take 3.60 us (own tables) and 4.54 us
   (tables from -40 C). With C1 and C2 both set to the tap at the start of the
   preset they take 1.98 and 2.18 us.
2. The taps are too coarse. Three taps 75 mV apart leave up to 37 mV between the
   preset and the lock point, 5% of frequency at ss, and the loop's zero (R x C1)
   sets a slow tail from there. With C1 and C2 set to each N's own lock point the
   ss hops take 0.64 and 0.84 us; within 10 mV of it (either sign, the worse taken)
   1.52 and 1.78 us; within 20 mV, 1.82 and 2.02 us.

Attempts within the model's own choices (tt and ss parameters of commit 4e821d3):

| change | corner | own | opposite temperature | bandwidth over N |
|---|---|---|---|---|
| none (hold 4 cycles, k = 1.667e9), class AB follower | tt | 2.10 us | 1.86 us | 1.97 to 2.20 MHz |
| hold 2 cycles | tt | 2.10 us | 1.84 us | same |
| hold 16 cycles | tt | 2.18 us | 1.96 us | same |
| k = 2.0e9 | tt | 1.96 us | 1.80 us | 2.45 to 2.68 MHz |
| k = 2.3e9 | tt | 1.82 us | 1.74 us | 2.93 to 3.18 MHz (misses 3 MHz) |
| k = 2.0e9 | ss | 3.26 us | 4.20 us | 2.38 to 2.60 MHz |

A larger k helps at tt but not enough at ss, and the logic's calibration holds its
own copy of k, so k stays at 1.667e9. The hold length is the logic's; two to four
cycles are equally good because the preset does little either way.

What the loop needs (not changed here; the pump, filter and logic are other
blocks): a preset path onto C1 itself (node nr) that settles within the hold
window, about 100 uA to move 57 pF by 0.15 V in 80 ns, and a preset level within
about 15 mV of each N's stored lock point at ss (taps about 30 mV apart, or a DAC
code stored with the band), instead of three taps.

Fourth look (the CI run of commit b1d8c55, extracted ring): the longest hop takes
3.86 us at ss with tables from -40 C and 2.72 us with its own, 1.76 us at tt and
1.32 us at ff, the figures of commit 6b4e1e2 unchanged. No new run was made on the
cause: the model runs above, each with one block changed, stand as its record (a
hold that cannot move C1, and taps too coarse for each N's lock point). The fix
they point to lies outside the model: a preset path in the pump onto the filter's C1
node that settles within the hold, and a preset level stored with each band (a DAC
code or taps about 30 mV apart), with the logic's table widened to hold it. It is
not built. The row stays listed with its best figure, 3.86 us at ss.

## Hops with the preset onto nr: 25 pump pulses of acquisition were too short

The fix for the hold follower is the preset leaf, which drives C1's plate nr to a
5-bit level stored with each N, and an acquisition mode (pump x4, half of R shorted)
when the loop closes. With the contract's first length of acquisition, 25 pump
pulses, the hops with each corner's own tables took 0.58 us at ss, 0.80 us at tt and
0.80 us at ff, but with tables from the opposite temperature extreme the longest took
2.36 us at ss (17 to 11, tables from -40 C), 1.20 us at tt and 0.82 us at ff. These
were python runs of `model.hop` on the committed parameters of commit 372d0c9, whose
preset, boost and r_acq values were stand-ins (100 uA slew, 400 ohm switch, no offset,
boost 4, R/2); the model bench at ss on the same stand-ins printed 2.36 us too.

Cause, shown by model runs at ss with tables from -40 C (one change each, all 90
hops, same parameters): the stored level of N = 11 is 0.775 V, 103 mV above its lock
point at 125 C (0.672 V in band 5), and when boost and acq drop at 0.75 us C1 still
holds part of that error, which the normal loop (1.14 to 1.34 MHz with the cold codes)
then takes 1.6 us to remove.

| change | longest hop |
|---|---|
| none | 2.36 us (17 to 11) |
| levels set to each N's lock point at 125 C, codes cold | 0.78 us (15 to 12) |
| codes from the 125 C gain, levels cold | 2.18 us (12 to 11) |
| acquisition 35 pump pulses | 2.10 us (17 to 11) |
| acquisition 40 | 1.90 us (17 to 11) |
| acquisition 45 | 1.20 us (15 to 16) |
| acquisition 48 | 1.24 us (15 to 16) |
| acquisition 50 | 1.28 us (15 to 16) |
| acquisition 60 | 1.44 us (17 to 11) |
| acquisition 75 | 1.44 us (17 to 11) |

So the stale level sets the time and the cold code hardly matters. At 48 pulses the
other corners stayed under 1 us on the same stand-ins (tt 0.96 us with tables from
125 C and 0.86 us with its own, ff 0.82 and 0.86 us, ss 0.58 us with its own).

Fix: 48 pump pulses of acquisition (ACQ_CYCLES = 48, 0.96 us), taken by the logic as
well. The model bench with every parameter measured (`signoff sim
signoff/smitick.toml model --corner X`, commit 1e72c38, extracted ring, the other
blocks schematic, the preset leaf of commit de766e8 and the filter's transmission-gate
acquisition switch) gives:

| corner | own tables | tables from the opposite extreme | longest hop's split |
|---|---|---|---|
| tt | 0.92 us (17 to 16) | 0.96 us (10 to 12, from 125 C) | handshake 0.042, band switch 0.022, preset 0.216, tail 0.680 us |
| ss | 0.76 us (11 to 18) | 1.24 us (15 to 16, from -40 C) | handshake 0.040, band switch 0.020, preset 0.220, tail 0.960 us |
| ff | 0.88 us (18 to 9) | 0.82 us (18 to 10, from 125 C) | handshake 0.054, band switch 0.017, preset 0.209, tail 0.600 us |

The preset's measured slew (254 uA at ss, 387 uA at tt, 565 uA at ff) and switch
(259, 171 and 107 ohm) settle nr well inside the preset window, so the tail after the
loop closes holds the whole margin. The acquisition switch's release charge reads
-0.18 fC at ss, +0.05 fC at tt and 0 at ff, at the release deck's resolution of about
0.05 fC (seven printed digits of each plate). An earlier run at commit f8582ba, with
the NMOS-only switch and the preset's first cut, gave 0.94, 1.24 and 0.88 us.
A hop from tables of the opposite extreme starts its preset up to about 100 mV from
the lock point, because the drift refresh keeps only the running entry's level
current.

## Hops on the table that the logic stores

The figures above ran on a table the model built for itself: each entry's band the
one whose crossing lay nearest vmid, its code from the true gain at the lock point and
its level nearest the lock point. The logic calibrates otherwise (band search at DAC
level 16, gain from the counts at levels 10 and 22 over the nominal 0.15 V), and its
cocotb bench on that model found hops into N = 9 at ss with tables from -40 C taking
2.44 to 2.60 us (logic bench, i14-logic f52d472). The model bench now builds both
tables by the logic's rules on the corner's measured DAC (`model.calibration`, see
model/README.md), and a hop presets the target's stored level moved by as many steps
as the drift refresh has moved the running entry (`hop.target_level`), which is the
logic's shared level shift.

On the committed parameters of commit f89e640 (previous DAC, python runs of
`hop.all_hops` and `linear.figures` with the new tables) the longest hops were 0.94 us
at tt (own tables), 1.44 us at ss (18 to 9, tables from -40 C) and 0.86 us at ff. At ss
the stored levels of the cold table sit up to 8 steps above the hot lock points, and
the shift carries that down with the running entry: the hops into N = 9 took 0.64 us
from 10 and 12, 0.94 us from 15 and 1.32 us from 18, whose band drifts least.

The model bench on the current DAC of the preset leaf (i14-preset 30ac547, merged), the
extracted ring and the other blocks schematic (`signoff sim signoff/smitick.toml model
--corner X`, commit c29b6e4, each corner run once) gives:

| corner | DAC step | own tables | tables from the opposite extreme | longest hop's split |
|---|---|---|---|---|
| tt | 12.86 mV | 0.94 us (17 to 13) | 0.92 us (13 to 14, from 125 C) | handshake 0.055, band switch 0.017, preset 0.209, tail 0.660 us |
| ss | 15.56 mV | 0.84 us (13 to 14) | 1.42 us (12 to 17, from -40 C) | handshake 0.040, band switch 0.020, preset 0.200, tail 1.160 us |
| ff | 11.19 mV | 0.86 us (18 to 9) | 0.82 us (9 to 10, from 125 C) | handshake 0.054, band switch 0.017, preset 0.209, tail 0.580 us |

Every entry of every table calibrated without fail. hop_settling is met at each
corner.

## One hop on transistors beside the model

`make hop-whole` runs the whole transistor deck (ring extracted, every other block
schematic) through one hop from N = 18 to N = 13 at ss, with the hop's timing made by
kit flops and two matched delay lines on a bench supply. It ran once, on the tree of
commit 902bbbc (branch state before the calibration's gain constant moved; the preset
leaf with its current DAC). Its entries come from the bench's own ring curves: band 7,
code 20, level 14 for N = 18 and band 5, code 22, level 19 for N = 13.

| | transistors | model, the same entries | model, its own table |
|---|---|---|---|
| band and code switched after the request | 0.076 us | 0.057 us | |
| loop closed after the request | 0.280 us | 0.260 us | |
| frequency error during the preset | +1.06 to +1.14% | +0.28 to +0.34% | |
| largest error after the close | -6.18% | -3.84% | |
| last period outside 0.1% ends | 0.540 us | 0.480 us | 0.520 us |

The model's figures come from `model/params/ss.json` (model bench at commit 22263a3);
its own table holds code 18 and 19 where the bench's entries hold 20 and 22. The
transistor run stayed inside 0.1% from 0.540 us to 0.760 us after the request, when
ngspice stopped with "timestep too small" on the branch of the source that drives acq
(1.1195 us into the run). The acquisition mode was still on then, so the run did not
reach acq's fall, and the bench printed no figures of its own: the trace above was read
from the raw file that ngspice wrote before it stopped. The cause of the time-step
failure is not found. The warm-up and hop decks took about 38 CPU minutes (the
ngspice processes' own times), the ring curves not counted. During the preset the
transistor run holds vctrl 7 mV above nr with the pump on its dummy, where the model
holds them equal; the cause is not found.

The time-step failure is gone since the bench drives every control pin of the analog
level from a kit buffer (sky130_fd_sc_hd__buf_2) fed by the hop's flops and gates, with
the hold and the acquisition mode timed by a ripple counter of kit flops that counts
reference edges from the acknowledge, in place of the sources behind 100 ohm and the two
delay lines. A scratch deck of that timing alone at tt put the close 7.994 reference
periods after the acknowledge and acq's fall 47.498 periods after the close. Which of the
two changes removed the failure is not known, since only the changed bench ran.

`make hop-whole` then ran to its end at ss (commit 81b37ca, the same entries as above, one
ngspice process at a time): 47.6 CPU minutes for the bench, of which the hop deck's 2.36 us
took 2339 s and the warm-up 321 s.

| | transistors (81b37ca) | model, the same entries |
|---|---|---|
| band and code switched after the request | 0.077 us | |
| loop closed after the request | 0.280 us | |
| frequency error during the preset | +0.96 to +1.13% | |
| largest error after the close | -6.12% | |
| last period outside 0.1% before acq falls ends | 0.540 us | |
| acq and boost fall | 1.230 us | |
| error after acq falls | up to +0.224% | |
| last period outside 0.1% ends (hop_us, model_hop_us) | 1.280 us | 0.520 us |

The model's figure comes from `model/params/ss.json` (model bench at commit 22263a3).
The transistor run stays within 0.1% from 0.540 us until the acquisition mode ends.
When acq and boost fall, vctrl steps up by 2.4 mV (0.7719 to 0.7743 V) while nr holds, so
about 3.6 fC lands on C2, and the output runs up to 0.224% fast for three feedback
periods, from 1.240 to 1.280 us after the request. The model's frequency moves by
-0.0075% there. Where the charge comes from is not found: boost and acq fall together, and the pump's
boost release and the filter's acq switch were not run apart.

## Bandwidth at ss with the logic's codes

With the logic's codes the own tables' bandwidth at ss falls to 1.49 to 1.64 MHz
against the 1.5 MHz of bandwidth_min (model bench at ss, commit c29b6e4). tt gives 1.92
to 2.12 MHz and ff 2.35 to 2.59 MHz, margin 62.8, 63.8 and 61.3 deg. The code divides
the count difference over 12 DAC steps by the nominal 0.15 V, so it scales as
12.5 mV over the real step: 20% low at ss, where the step is 15.56 mV, and 12% high at
ff (11.19 mV). The model's own codes (true gain) gave 1.94 to 2.05 MHz at ss on the
previous parameters.

Looks, python on the parameters of that run (`model/params/ss.json`), the DAC moved
about level 16 so that the band search reads the same point:

| change | bandwidth over N at ss |
|---|---|
| none (step 15.56 mV) | 1.490 to 1.644 MHz |
| step 15.30 mV (the previous DAC's) | 1.524 to 1.644 MHz |
| step 15.0 mV | 1.549 to 1.685 MHz |
| step 14.0 mV | 1.685 to 1.867 MHz |
| step 12.5 mV | 1.890 to 2.102 MHz |
| step as measured, codes scaled by 12.5 mV over it | 1.890 to 2.102 MHz |

With a 12.5 mV step the longest hops at ss are 0.72 us (own) and 1.24 us (from -40 C).
The cause is the DAC's step at ss against the logic's nominal span, shown by the runs
above. The lasting fix lies in the preset (a step within about 3% of 12.5 mV at ss)
or in the pump (a unit current that follows the DAC's step, so that the count
difference over the nominal span still gives Icp x Kvco / N). Neither fits the time
this revision had, so the calibration's gain constant k was raised 5%, from 1.667e9 to
1.75e9 (CODE_SCALE from 5 x WINDOW to 21 x WINDOW / 4 in the RTL and in
`model/calibration.py`), which centres the three corners' bands inside 1.5 to 3.0 MHz.
Looks first, python on the parameters of commit c29b6e4 with the stored codes
recomputed from their counts:

| CODE_SCALE | tt | ss | ff | ss hops, own and from -40 C |
|---|---|---|---|---|
| 320 (5 x WINDOW) | 1.918 to 2.120 MHz | 1.490 to 1.644 MHz | 2.354 to 2.595 MHz | |
| 336 | 2.054 to 2.263 MHz | 1.586 to 1.754 MHz | 2.490 to 2.761 MHz | 0.96 and 1.38 us |

The model bench at commit 22263a3 then gave the same rows: 2.054 to 2.263 MHz at tt,
1.586 to 1.754 MHz at ss and 2.490 to 2.761 MHz at ff, margin at least 61.4 deg, and
longest hops of 0.92, 1.38 and 0.82 us. bandwidth_min is met. The opposite-table rows
move the other way at ff (5.10 MHz against 4.68), and stay listed.

## The model departs 26.6% from the whole transistor lock at ss

Against the whole transistor locks of the revised oscillator (`make lock-whole` at commit
7749390, extracted ring; `python3 benches/loop/agree_whole.py` with the parameters of
the loop bench in the CI run of 7749390), the largest difference in phase error over the
90 cycles after the 2 ns step, as a share of the step, is 12.2% at tt, 26.6% at ss and
5.0% at ff, against the 20% of the model_agreement row. CI judges that row against the
settling run, 8.7, 9.7 and 6.4%. At ss the transistors correct more slowly than the
model from the first cycles, and the difference peaks at the eleventh cycle (582 ps
against the model's 65 ps).

The whole run writes the pump code 1 ns after its clearing edge, just before the step,
because the warm-up must hold the code at 0; the settling run has its code from the
start. Looks, both at ss on a scratch copy of commit 7749390:

1. The settling run with its code written at 1 ns, as the whole run writes it: the
   model differs by 18.5%, against 9.67% with the code set from the start (the only
   change). Writing a code pulls the pump's dummy node off vctrl for about ten cycles
   (pump-code-write in signoff/pending), and the model does not carry it.
2. The whole run with the code written nine cycles before the step while the
   reference sat on the warm-up's feedback edges: the feedback drifted from -53 to
   +228 ps late over those nine cycles, and from the step (2.25 ns) the model differed
   by 22.0%, against 26.6%.

So the code write accounts for part of the difference at ss; the rest, between the
settling run's behavioural oscillator and the transistor ring with its regulator, is
not found. Not fixed: the model would carry the code write's charge, or the pump would
stop sharing it (pump-code-write), and the oscillator side needs its own look.

What the model would need to carry the code write. The pump of this revision (one
shared cascode a side, the follower keeping only the dummy at out, the taps gone) has
not had its code write measured, so the 20 mV and ten cycles above belong to the
previous pump. The model would take three things from a short deck of its own at each
corner (bias, pfd, cp, lf, vctrl at the lock point, ref and fb aligned, about 30
reference cycles, well under a CPU minute): the dummy's offset from vctrl after
writing code 0 to 20 and 10 to 20 and 20 to 10, fitted as a step that decays with one
time constant; the charge each pulse carries onto vctrl for a given offset, which is
the nup and ndn capacitance that the pfdcp bench already reports (c_nup_ff,
c_ndn_ff) times that offset; and a check that the per-pulse charge so predicted
matches the deck's net charge within 20%. In the model a code change would then start
the decaying offset, and each pump pulse would add its charge to vctrl. To judge the
result at ss it would need `make lock-whole` at ss (35 CPU minutes) and
`benches/loop/agree_whole.py` against the model with and without the code write; that
run was not made here. In a hop the code is written while cal holds the pump on its
dummy, about ten reference cycles before the loop closes, which is about as long as
the transient lasted on the previous pump.

## Bandwidth with tables from the opposite temperature

Two project rows, bandwidth_opposite_min and bandwidth_opposite_max, judge the
bandwidth with the band, code and level of tables calibrated at the opposite
temperature extreme (review case C2) against the limits of the locked bandwidth
rows. With the tables that the logic stores, the model bench (`signoff sim
signoff/smitick.toml model --corner X`, commit c29b6e4, extracted ring, the other
blocks schematic, current DAC) gives 2.48 to 2.71 MHz at tt (tables from 125 C), 0.92
to 1.09 MHz at ss (tables from -40 C) and 3.97 to 4.68
MHz at ff (tables from 125 C), margin 58.7 deg or more. The stored code holds Icp x
Kvco / N only at its calibration temperature, and the ring's gain falls with
temperature. The DAC step widens the spread (codes 20% low at ss and 12% high at ff,
see above). On the model's own table of commit 1e72c38 (true gain, previous DAC) the
figures were 2.71 to 2.84 MHz at tt, 1.14 to 1.34 MHz at ss and 3.55 to 3.83 MHz at ff.

From the ring curves at both temperatures, at each N's lock point in every band
that either table stores for it, Icp x R would need these coefficients for a code to
hold Icp x Kvco / N at the other extreme (`tracking_tempco_*` of the model bench):

| corner | temperatures | least | mean | largest |
|---|---|---|---|---|
| tt | 27 and 125 C | 2250 ppm/K | 2496 ppm/K | 2664 ppm/K |
| ss | 125 and -40 C | 2333 ppm/K | 2585 ppm/K | 2966 ppm/K |
| ff | -40 and 125 C | 2519 ppm/K | 2703 ppm/K | 2850 ppm/K |

Had the pump carried the corner's mean coefficient, the opposite tables would give
1.88 to 2.03 MHz at tt, 1.40 to 1.70 MHz at ss and 2.34 to 2.69 MHz at ff
(`bw_opposite_tracked_*`, the same runs); ss stays under 1.5 MHz by the DAC step's
share (2.03 to 2.27 MHz on the model's own codes at commit 1e72c38). That figure assumes more than a
coefficient, though. The logic sets code = round(k N / Kvco) from the gain it
measures, so with a unit current that rises 2600 ppm/K the code calibrated at one
temperature carries that temperature's unit current into the loop, and the own
tables' bandwidth would move with the unit current itself (about +29% at 125 C and
-16% at -40 C against 27 C). A circuit would need two things: a unit current of
about vmid / R_rep x (1 + 0.0026 (T - 27 C)), for instance a PTAT part from the bias
block's beta-multiplier mixed into the replica's reference (a pure PTAT current rises
3300 ppm/K at 27 C, so about three quarters PTAT), and a calibration that measures
the gain against the same unit, for example the Kvco count taken across DAC levels
whose step is that current through a resistor of the string's kind. Neither is in the
contract's blocks (the DAC hangs from a reference that does not follow vdd, and k is
a constant in the logic), so the model does not carry the coefficient, and both rows
stay listed in signoff/pending.

## Opposite-temperature tables were calibrated on the wrong DAC

The figures above came from tables of both temperature extremes built on the corner's
own DAC, measured at the corner's temperature. The hardware calibrates on its DAC at
the calibration temperature, and the DAC's step rises with temperature about as fast
as the ring's gain falls, so the count that sets the code (fb edges over levels 10 to
22) nearly holds. The model bench now runs the preset's own model decks at the
opposite temperature too, builds that temperature's table on that DAC, and presets
the stored level (a DAC code) on the corner's own DAC at a hop. The DAC steps it
measured (model bench at commit 6c45baf, schematic, ring extracted):

| corner | own temperature | step | opposite temperature | step |
|---|---|---|---|---|
| tt | 27 C | 12.86 mV | 125 C | 16.16 mV |
| ss | 125 C | 15.56 mV | -40 C | 9.14 mV |
| ff | -40 C | 11.19 mV | 125 C | 17.11 mV |

With the opposite tables on their own DAC the rows are met at every corner:

| corner | bw_opposite_min | bw_opposite_max | before (corner's DAC, commit 22263a3) | pm_opposite_min |
|---|---|---|---|---|
| tt | 2.073 MHz | 2.298 MHz | 2.62 to 2.84 MHz | 62.7 deg |
| ss | 1.638 MHz | 2.035 MHz | 0.963 to 1.16 MHz | 63.2 deg |
| ff | 2.631 MHz | 2.852 MHz | 4.33 to 5.10 MHz | 61.3 deg |

The same runs give bw_min and bw_max of 2.054 and 2.263 MHz at tt, 1.586 and 1.754 MHz
at ss and 2.490 and 2.761 MHz at ff, and hop_max of 0.900, 1.260 and 0.840 us (the
longest with tables from -40 C at ss). The runs took 7.8, 5.2 and 5.5 CPU minutes at
tt, ss and ff. The ff run was repeated at commit 0641cdc (5.3 CPU minutes), where only
comments and the logic bench had changed, and gave the same parameters, which are the
committed ones. The bench's
bw_opposite_tracked figures now put a temperature coefficient on top of codes that
already carry the DAC's, so they no longer stand for a design.

## Bandwidth with the gain span at 3 sigma

The calibration takes Kvco from the count over DAC levels 10 to 22, so the DAC's
mismatch spread of that span enters every code. Two rows judge the corner's own
tables calibrated on a DAC whose span is 4.5% high (3 sigma of the preset's sampled
row's 1.5% limit, the codes low) and 4.5% low (the codes high). The spread is applied
as a step scaled about level 16, so the band search is unchanged. Both rows are met
(model bench at commit 6c45baf):

| corner | bw_span_high_min | bw_span_low_max |
|---|---|---|
| tt | 1.945 MHz | 2.352 MHz |
| ss | 1.507 MHz | 1.786 MHz |
| ff | 2.445 MHz | 2.852 MHz |

The least at ss has 0.4% of margin. It rests on the sampled row holding the span's
sigma at 1.5%, which a separate bench judges. At the spreads the review measured on
the preset of commit c268eca (4.7, 3.6 and 6.0% at tt, ss and ff, 1 sigma) the same
functions on these parameters give 1.396 MHz at ss (span 10.8% high) and 3.551 MHz at
ff (18% low), both missed, and 1.804 to 2.669 MHz at tt (`span_figures` of the model
bench with those spreads on model/params of commit cd7c7fe, model only).

## The tap's settling, and its wobble

The comparator in vwin sees vset, whose DAC output settles through about 211 kohm, so
the model now moves the tap after a code change with a time constant that the model
bench measures: the preset leaf with drive low and nr held at vset, the level stepped
16 to 15 and back (every bit switches). The time constant is taken to the first
crossing of 1 - 1/e of the step: 50.1 ns at tt (32.1 ns at 125 C), 28.7 ns at ss
(43.6 ns at -40 C) and 24.5 ns at ff (18.7 ns at 125 C), commit 6c45baf.

After the change the tap does not settle. With the preset of commit 68eb90f the idle
driver falls into a limit cycle of about 125 ns: vdrv swings 1.14 V peak to peak and
vset 7.6 mV (scratch transient at tt, nominal devices, 2.5 us after a change from 16
to 15, the same with nr on 57 pF or forced at 0.735 V, so nr's load is not its cause).
The bench prints it as vset_wobble_mv: 7.6 mV at tt, 7.3 mV at ss and 8.0 mV at ff,
against a half step of 6.4 mV at tt. The model leaves the wobble out, so the logic
bench's refresh sees a cleaner tap than the circuit gives. The cause inside the
driver is not found.

## No valid agreement figure at tt yet

The loop bench (`python3 benches/model.py --loop`) was run at tt in a copy of the
project that carries the lock runs of `benches/loop.py` from the lock bench's
work in progress, on the pump, detector and regulator now merged. Its settling run did
not lock: the feedback offset went from 2.04 ns to -2.16 ns, then +4.70 ns and
-5.67 ns, and the run's own checks failed. The model from the same preset (band 6,
code 10, 0.730 V) and the same first offset settles, with a 311 ps undershoot at
the twenty-second reference edge. The bench took 26.9 CPU minutes, over its 18, most
of it in the lock runs. The printed agree_pct of 282% therefore compares
the model with a run that is not in lock, and is not a figure of the model's
accuracy. The cause is not found. The model's pump is its DC current per code, so
a pump whose charge per pulse differs from current times width (the follower's
class AB output, say) would show here; no run has separated that yet.

A second run at tt on this branch at commit e70b78e (the lock runs now merged, pump
back on its single-pair follower, 30 CPU minutes of lock runs) stopped inside the lock
runs' own check with "start offset 61 ps is within 100 ps, so no cycle is judged",
which hands back no response, so no agreement figure was printed.

## Jitter misses 15 ps at tt

The estimate at tt is 16.4 ps rms against 15 ps: regulator 14.0 ps (73% of the
power), filter resistor 8.0 ps (24%), ring 2.1 ps, pump 1.9 ps, reference 0.24 ps and
divider 0.03 ps. The regulator's output noise is the largest share; the model only supplies the loop's transfers, and the source
figures come from the jitter estimate (`benches/jitter.py`).

## Pump operating points fall back on gmin stepping

In ngspice's HSPICE compatibility mode (`ngbehavior=hsa`, which every deck runs
with) each operating point of bias plus pump took 0.9 s, because every point of a DC
sweep restarted with gmin stepping. The same sweep without that mode needed two
steppings in 13 points and gave the same currents to nine digits, and no option
tried (itl2, gminsteps, rshunt, klu) changed it. Sweeping all 64 codes would have
taken about 10 minutes. Fix: the bench measures each leg's up and down current at
vmid (seven codes) and code 63 over vctrl, and composes every code from them: 24
operating points, 17 s.

## Ring staircase lag with the revised regulator

With 0.1 V steps the ring bench's settled-curve check stopped the model bench at tt
(vreg 21.1 mV from its DC value at vctrl 0.9 V, against 20 mV), and with 0.05 V steps
at ss (20.4 mV at 0.9 V). At 0.9 V the higher bands draw more than the 0.7 mA load
of the DC transfer, so part of this is load regulation rather than lag; the cause
is not separated. Fix: the model measures 0.6 to 0.85 V in 0.05 V steps at the
corner and 0.65 to 0.85 V at the opposite temperature. Lock points lie between 0.70
and 0.82 V at every corner, and hop transients beyond the measured points use the
end segments' slopes.
Later: with the regulator back on its first cut, the ring bench's own staircase (0.55
to 0.95 V in 0.05 V steps, every band) passed that check at tt, ss and ff in CI
(commit f42ff58), so the model now reads the same staircase at the corner and
shares those runs with the ring bench. The opposite temperature ran 0.65 to 0.85 V
until the logic's calibration entered the tables: its gain count at level 10 falls near
0.63 V on the DAC at ss, so the opposite temperature now runs 0.6 to 0.85 V (commit
c29b6e4), and the model bench ran through with it at tt, ss and ff.

## Hold follower fitted ten times too weak

The first fit took the class AB follower's transconductance from every sample under half its
peak current, and so also from the first nanoseconds after the tap switch, while
the error was the whole step and the current still near zero. It gave 18.7 uS at tt
where the settling tail shows about 200 uS (2 uA at 10 mV), and a tap step that took
10 us in the model against 2.6 us on the pump's block bench. The logic bench's
calibration, run on those parameters, read Kvco before vctrl had reached its taps
and stored codes 50% high (cold start at tt, ss and ff). Fix: the fit uses only the
tail after the current peak, with a unit test that puts the turn-on samples in.

## Regulator response

The first regulator's 20 mV steps fitted a second-order response to 2.6% rms of the
step, with a slow tail the fit leaves out. The revised regulator fits to 0.4%.
