# preset: design failures met

The figures below come from the schematic. "Scratch decks" are ngspice decks on
bias.spice and the preset netlist of the time, outside signoff, with signoff's own
corner headers; the later ones name the bench run and commit.

## A string on a mirrored current alone drifted 50% over temperature
The first DAC was a copy of ib through res_xhigh_po to vss. For a nominal 1.0 V, I x R
read 0.864 V (ff, -40 C), 1.011 V (tt, 27 C) and 1.233 V (ss, 125 C), so no span could
cover 0.60 to 0.90 V at all three corners (scratch decks before commit 0c45c23). The
bias block's current rises by about half from -40 to 125 C. res_xhigh_po (-2470 ppm/K
against +514 for res_high_po) takes out only part of it.
Fix: the string stands on a weak-inversion NMOS diode, whose Vgs falls by about
0.55 mV/K and offsets the rising I x R near the window's middle. The middle then moves
by about -0.1 mV/K and the span widens when hot. Levels 0 and 31 read 0.536 and 0.935 V
at tt, 0.476 and 0.951 V at ss, and 0.576 and 0.925 V at ff (preset bench, commit
bc37439). Outside the sign-off corners the span is tightest with ss devices at -40 C,
0.591 to 0.903 V (preset bench, `--corner ss --at temp=-40`, commit de766e8).

## Miller capacitors made the driver ring for 400 ns
With 0.2 pF from each output gate to the driver's output, the 0.70 to 0.55 V hop rang
and took 390 ns at tt; 1 pF took 391 ns. Without them it took 54 ns (scratch decks
before commit 0c45c23). With C1 behind the switch, the output pole gm/C1 sits near
3 MHz, below the Miller loop's crossover. The switch's resistance in series with C1
instead gives the loop a zero. Loop gain from the output node, with 57 pF behind the
switch, at levels 0, 8, 16, 24 and 31: crossover 8 to 20 MHz, phase margin 47.5 deg (ff,
level 0) to 83.3 deg (ss, level 31) (scratch AC decks on commit 01eac07). The margin is
least at the window's bottom, where the NMOS halves make the switch smallest.

## The 0.80 to 0.95 V hop was slow at the window top
The first cut settled in 170.5 ns at tt (preset bench, commit 0c45c23) and in 336 ns at
ss (scratch deck). At 0.95 V the lvt NMOS halves of the T-switch keep about 0.2 V of
overdrive, so S1 and S2 measured about 780 ohm at ss. Attempts, hop times at ss from
scratch decks with vset already at the target:

| change | low hop | high hop |
|---|---|---|
| every switch device 30 um wide | 249 ns (tt 173 ns, rang) | 186 ns |
| only the switches' PMOS 30 um | 110 ns | 194 ns |
| then input pair 1 x 0.15 um | 105 ns | 244 ns |
| then input pair 2 x 0.25 um | 108 ns | 214 ns |
| PMOS 30 um, RC filter on the string mirror's gate | 111 ns | 189 ns |
| PMOS 60 um, S1's NMOS 20 um, drive bias 1.5 times | 79 ns | 161 ns |
| then 2, 1 and 1 pF on the string's top, middle and foot | 82 ns | 161 ns |
| then transmission gates of 2 um in the tree | 84 ns | 132 ns |

Two further causes showed in the probes:
- As drive rose, the driver's bias legs switching on kicked the shared reference node
  ib up by 23 mV. The string current dipped, and tap 62 fell by 30 mV. With the string
  capacitors the tap held within 1 mV, and the mirror's RC filter was taken out again.
- The tree of minimum lvt NMOS switches measured 30 kohm a switch near 0.96 V at ss
  (0.3 mV across each at 10 nA), 888 kohm from vset at level 30. The driver's input
  charge then held vset 55 to 60 mV low for tens of ns. Transmission gates of 2 um
  brought the hop to 132 ns.

These hops were judged against the run's last 40 ns (preset bench at commit ac9fe35:
85.7, 143.1 and 113.6 ns at tt, ss and ff).

## After a hop, vset crept back over microseconds
Judged against nr's operating point at the target level instead, the ss hop to 0.95 V
ended 4.13 mV short at 400 ns (preset bench at ss on commit ac9fe35 with the new
criterion). A level change shares about 10 fC between the tree's path and the string.
The string is fed from a current source, so the charge only returns through the string
and the 2 pF at its top, over about 400 ns. Without the string capacitors the tree's
1.5 um2 gates hang about 0.8 pF on the string: tap 62 fell by 40 mV and came back with a
140 ns time constant (AC impedance 258 kohm with its corner near 0.8 MHz). Attempts, ss
hop to 0.95 V, against the operating point, preset bench on the working tree after
ac9fe35:

| change | hop | nr's step on release |
|---|---|---|
| minimum gates in the tree's first two levels, 1 um after, no string capacitors, one small drive leg | 198 ns | 1.3 mV |
| 2 um gates, 10 pF of gate oxide on the string's top and middle, one small drive leg | 152.7 ns | 1.3 mV |
| then 1 um gates, and the switches' PMOS 120 um (S1) and 100 um (S2) | 91.5 ns | 3.1 mV |
| the same with S2's PMOS at 60 um | 117.3 ns | 2.3 mV |

The one small drive leg (1.5 x 0.5 um in place of three 2 x 2 um) stops the bias switching
from kicking ib. The loop's phase margin is 51.4 deg (ff, level 0) to 79.3 deg (ss,
level 31) (scratch AC decks on bc37439).

When drive fell, nr stepped by -0.2 to -0.3 mV at the window's bottom and by +2.0 to
+3.1 mV at its top, mostly the 100 um PMOS's channel charge (preset bench, commit
bc37439). A dummy PMOS on nr, gated by drive, took it back: at half width the top step
read 1.3, 2.2 and 1.3 mV at tt, ss and ff; at full width 0.79, 1.04 and 0.63 mV, with
-0.40, -0.55 and -0.49 mV at the bottom. The hold leakage at 125 C rose with the dummy's
width, from 0.027 nA without it to 0.17 nA at half width and 0.30 nA at full width,
against 2 nA; how much of it is gate current and how much junction was not separated. The hops
take 77.0 ns at tt, 92.6 ns at ss and 53.1 ns at ff against 160 (preset bench, commit
579943c).

The driver's current limit is well above the plan's 100 uA (255 uA sinking at ss,
652 uA sinking at ff), because the output pair sees its full gate swing. No row reads
it, and the model takes the measured value.

## Idle above 5 uA fast and hot
With ff devices at 125 C and 1.71 V, a point outside the sign-off corners, the idle
current read 6.75 uA (preset bench, `--corner ff --at temp=125 --at vdd=1.71`, commit
de766e8). The bias block passes 7.55 uA there, so the string carries 3.0 uA, and the
output pair stood at 2.66 uA on a 0.15 uA trickle. Halving the trickle gave 5.86 uA
(commit bc37439). Stacked diodes 1.4 times wider then gave 5.66 uA, but the offset rose
from 2.1 to 3.7 mV at ss and the ss hop from 92.7 to 99.1 ns, so they were put back. At
the sign-off corners the idle current is 2.79 uA (tt), 3.08 uA (ss) and 2.81 uA (ff)
(preset bench, commit bc37439). No row judges the fast and hot point.

## Operating points landed on false solutions
Started from zero, each operating point fell back on gmin stepping. Some of those
landed on false solutions of res_xhigh_po's voltage terms, with the string at -0.4 to
-0.8 V. Others failed with "4.04e+221 out of range" in a resistor's body expression.
Such points gave 22 nA of leakage (tt) and refused a level check at ff (bench runs on
commits 0c45c23 and 6408317). Fix: node guesses for the string, vset, mid and the
driver's output, one operating point a run, and source stepping in place of gmin
stepping. The bench refuses a vset or tap outside 0.3 to 1.3 V.

## The string and its tree doubled the whole deck's CPU
The 65-unit string and the tree of transmission gates (308 MOSFETs and 65 resistors in the
leaf) are evaluated at every time step of the loop bench's whole transistor deck, although
they are static there. On the 50 ns warm hop deck of the whole analog block (tt, one thread,
`time ngspice -b warm.sp`, decks run two at a time), the leaf at commit 5ade636 took
102.6 s of user CPU against 62.2 s with its instance removed (114.2 s against 55.2 s in an
earlier pair). Each of those runs has the same 2516 time points and 10575 to 10595
iterations, so the cost is device evaluation and the operating point, not step control.

Fix: the tree and string are replaced by a current DAC into one resistor. The mirror's
2 uA (XMdac, two reference units as before) feeds a node split that 65 equal static PMOS
units share, two of them into vset and the rest in binary groups (1, 2, 4, 8, 16 and 32
units) that minimum switches steer either into vset or straight to the foot. vset is the
top of one res_xhigh_po of 65 old units (plus 1.2%) standing on the same weak-inversion
foot diode, so vset(h) = foot + R x 2 uA x (2 + h) / 65, the foot always carries 2 uA, the
reference still does not follow vdd and the temperature balance is the old one. The split
units are 2 uA divided by their count, so the weights are exact by construction. The leaf
now has 67 MOSFETs and one resistor. An R-2R ladder between two taps of a short string was
not used: its code-dependent draw on taps of some 100 kohm needs a ladder of tens of
megohms to stay within a tenth of a half step, and would then settle far slower.

The same deck with the new leaf took 66.4 s against 62.2 s without it (paired run), and
52.7 s against 102.6 s for the old leaf (paired run), about 4 s or 7% on that deck. The
warm run completes, with nr at 0.7030 V against 0.7045 V with the old leaf at level 13.

Attempts, preset bench or scratch hops at ss on the bench's own deck (schematic):

| DAC | result |
|---|---|
| separate sources w=0.42, l=20 + 12 from ib, steered by w=0.5 l=1 switches | tt as before, but the narrow long units do not track ib: 0.446 to 0.746 V at ss |
| splitter of hvt units, gates at vss, each unit's gate switched | 229 ns high hop at ss (l=4), 337 ns with l=8: the switched gate area kicks vset by 120 to 400 mV |
| splitter of hvt l=8 units, gates at vss, minimum switches | 337 ns high hop: near the window top the units leave saturation and about 500 fF of their gate appears on vset |
| splitter of lvt units, gates on the foot, l = 8, 4, 2, 1 | high hop 223, 140, 106, 97 ns; at l=1 split sits 65 mV above vset at the top and the last step is 40% long |
| splitter of pfet_01v8 w=0.42 l=1 units, gates on the foot (kept) | 87.4 ns at ss |
| then a 1 pF capacitor on the foot | 92.8 ns at ss |
| then the foot diode at 15/0.5 | 137.6 ns at ss, 56.7 ns at ff |

Figures of the kept DAC against the old string (preset bench, `signoff sim signoff/smitick.toml
preset --corner X` on the working tree of commit 68eb90f, schematic; the old figures from the
same bench on a copy of commit 5ade636):

| figure | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| settle_ns (low, high) | 77.0 (77.0, 55.9) | 88.0 (88.0, 62.0) | 92.6 (86.0, 92.6) | 87.4 (78.5, 87.4) | 53.1 (53.1, 32.5) | 84.9 (84.9, 66.2) |
| leak_nr_na | 0.30 | 0.30 | 0.30 | 0.30 | 0.30 | 0.30 |
| idle_ua | 2.79 | 2.76 | 3.08 | 3.07 | 2.81 | 2.77 |
| DAC levels 0 to 31, V | 0.536 to 0.935 | 0.535 to 0.934 | 0.476 to 0.951 | 0.476 to 0.958 | 0.576 to 0.925 | 0.575 to 0.922 |
| dac_step_error_pct | 0.008 | 0.94 | 0.063 | 2.05 | 0.006 | 0.65 |
| vset_supply_mv | 11.5 | 13.8 | 11.6 | 12.5 | 11.2 | 24.3 |
| offset_mv | 1.45 | 1.45 | 2.07 | 2.07 | 1.44 | 1.44 |

Every row is met, and the worst hop (92.6 ns at ss) is now 88.0 ns at tt, but the hops at tt
and ff are slower. vset is now a node of about 200 kohm, not a tap behind a 10 pF
capacitor, so it settles with a time constant of 15 to 25 ns, and the driver's input pair
and the switches' gate charge disturb it during the hop; at ff the low hop undershoots by
12 mV at 50 ns. The supply figure at ff doubles because split sits 1.61 V up at ff and
-40 C, so at 1.71 V the 2 uA mirror has about 0.1 V across it. With drive low the off
T-switch loads vset through mid: at 125 C an nr held 19 mV from vset pulled the top level
by 2.5 mV (a tenth of the difference), so the bench now reads each level with nr held at
vset, as the refresh holds it. The bench reads every level from one run with one instance
a level in place of the 64 taps; its CPU is 33 to 48 s a corner.

## The DAC's units did not hold under mismatch
The 65 units of the current DAC were pfet_01v8 of 0.42 x 1 um at about 31 nA, in
moderate inversion, on a shared source fed by a 2 uA mirror of ib. With the kit's
threshold mismatch (5.856 mV um for pfet_01v8) each unit spread about 15%, and the
mirror's pair (XMib and XMdac, 20 and 8 um2, gm/Id of 10 to 12 /V) about 2.4% more on the
whole span. The groups also carried m= without mult=, so a mismatch run gave each group one
unit's sigma. With mult= beside every m= (commit a25dc0d), the sweep of the sampled DAC bench
below, run as a scratch copy on that netlist at tt with 20 seeds, gave a worst step of
2.18 LSB (median 0.63), 2 parts of 20 not monotonic and a span from level 10 to 22 that
spread 6.8% against the current into ib (schematic).

Fix: the units copy ib itself. XMib becomes 161 units of 0.42 x 20 um (20 um is the
longest single device the kit's pfet_01v8 bins allow), and the 65 DAC units are the same
device with their sources on vdd and their gates on ib, so the DAC carries ib x 65 / 161
with no mirror of its own. At 31 nA a unit runs at gm/Id of 7 to 10 /V, so it spreads
1.4 to 2.1% (ss at 125 C to ff at -40 C); the span's sigma is about 0.3 of a unit's. A wider
unit of the same length barely helps (1.62% against 1.70% at tt for 0.84 um), and two in
series would double the devices. The resistor becomes one res_high_po of 0.69 x 436 um
(205 kohm). The units now leave about 0.8 V of headroom at the window top, against the
shared source's 0.1 V at ff and 1.71 V.

ib's new Vsg has a smaller temperature coefficient than the old diode's, which moved the
driver's legs on ib 4 to 1 over temperature (XMmd 1.2 uA at ss, -40 C, 5.6 uA at 125 C, from
an ideal 5 uA into the new diode, scratch decks). So the legs moved to a reference of their
own, ibd: a copy of a quarter of the foot's current (0.5 uA) into one 2 x 2 um unit of the old
diode, with XMmd widened to 2.55 um and the trickle legs to 5.4 um to keep their currents
(43 nA trickle at tt). This adds 0.5 uA to the idle current: with ff devices at 125 C and
1.71 V it reads 6.65 uA against 5.86 uA before (preset bench, `--corner ff --at temp=125
--at vdd=1.71`, commit e641527), a point outside the sign-off corners.

Figures, preset bench (`signoff sim signoff/smitick.toml preset --corner X`, schematic),
before at commit 39931f2 and after at commit e641527:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| vset0 (level 0), V | 0.53514 | 0.53633 | 0.47583 | 0.47717 | 0.57545 | 0.57651 |
| step, mV | 12.858 | 12.857 | 15.555 | 15.877 | 11.193 | 11.160 |
| level 31, V | 0.93374 | 0.93490 | 0.95805 | 0.96935 | 0.92242 | 0.92248 |
| dac_step_error_pct | 0.94 | 0.69 | 2.05 | 1.03 | 0.65 | 0.46 |
| vset_supply_mv | 13.8 | 11.6 | 12.5 | 12.3 | 24.3 | 11.3 |
| settle_ns | 88.0 | 90.5 | 87.4 | 100.6 | 84.9 | 63.1 |
| leak_nr_na | 0.303 | 0.303 | 0.302 | 0.302 | 0.303 | 0.303 |
| idle_ua | 2.76 | 3.27 | 3.07 | 3.59 | 2.77 | 3.31 |
| cpu_s | 53.8 | 38.4 | 53.0 | 26.2 | 37.9 | 48.3 |

Sampled DAC bench (`signoff sim signoff/smitick.toml preset_dac --corner X --samples 20`,
commit e641527, schematic):

| corner | worst step, LSB, worst and median | monotonic | span, median | span over ib, sigma/mean | span in mV, sigma/mean |
|---|---|---|---|---|---|
| tt | 0.141, 0.069 | 20 of 20 | 149.2 mV, 30.64 kohm | 0.57% | 6.0% |
| ss | 0.117, 0.058 | 20 of 20 | 185.0 mV, 36.33 kohm | 0.48% | 5.1% |
| ff | 0.173, 0.093 | 20 of 20 | 128.8 mV, 25.85 kohm | 0.70% | 6.5% |

Each corner's 20 samples took 10 to 24 s of ngspice CPU. Outside the sign-off corners the
levels read 0.59113 to 0.88784 V (step 9.571 mV) with ss devices at -40 C and 0.47091 to
1.0381 V (18.298 mV) with ff devices at 125 C, against 0.58637 to 0.86990 V and 0.46860 to
0.99901 V before (preset bench with `--at temp=-40` and `--at temp=125`, same commits). Every
stored level of the model's tables at commit 39931f2 lies between 0.656 and 0.816 V.

The span in mV spreads as much as the bias block's own current (6.0% at tt, 6.6% at ff),
which the pump's unit shares, so the row judges the span per unit of the current into ib.

With drive low, some samples' drivers settle with vdrv near a rail (0.01 V against a vset of
0.565 V, tt, seed 2, scratch operating point on commit e641527; the old DAC at the same seed
shows the same). The off T-switch then pulls vset through mid, and the same sweep with drive
low read a worst step of 0.65 LSB at tt. The bench sweeps with drive high, as the
calibration holds the preset for its counts, and refuses a sweep in which nr leaves vset by
more than 50 mV. The cause of the driver's state is not found.

## The idle driver oscillated, and vset with it
With drive low, the state while the loop is locked and the refresh compares nr with vset,
the driver runs on its trickle and C1 hangs off the open switch, so the zero that the
switch's resistance gives with C1 is gone. The trickle loop was unstable at every corner.
With the loop broken at the gate of XMin_n, the loop gain crossed over at 11.2 to 15.0 MHz
with a phase margin of -33.4 to -39.8 deg at levels 0, 16 and 31 at tt, ss and ff, against
51.6 to 84.0 deg with drive high (scratch AC decks on the netlist of commit 00c1478,
schematic). After a level change the driver fell into a limit cycle of about 125 ns with
vdrv swinging 1.15 V peak to peak, and vset wobbled by 6.9 mV (scratch transient at tt,
level 15 to 16 with nr on 57 pF, 300 to 600 ns after the edge). The preset bench's new
figure gave 6.83, 6.55 and 7.30 mV at tt, ss and ff on the same netlist (bench of commit
cecef94 run on the netlist of commit 00c1478).

Most of the wobble reached vset through the gate of the input pair. With XMin_p's gate on
an ideal copy of vset, vdrv still swung 1.15 V but vset moved only 0.52 mV (1.09 mV from 100
to 300 ns), while with S1 removed vset still moved 10.0 mV (scratch transients at tt). The
path of the remaining half millivolt was not traced.

The railed drivers of the sampled sweep had the same cause. With drive low and nr held at
vset, 14 to 16 of the 32 points of tt seed 2's sweep failed Newton and source stepping, and
ngspice found them by its transient operating point. On the unstable loop that run ends
wherever the limit cycle stands, so vdrv read anything from -0.016 to 1.14 V and the
off T-switch pulled vset (worst step 0.48 LSB). Operating points of the same sample found
by Newton at levels 0, 2, 4, 8 and 16 had vdrv within 10.6 mV of vset, and its loop margin
at level 3 was -36.1 deg (scratch decks, netlist of commit 00c1478). On the same netlist the
bench's drive-low sweep put the driver up to 948 mV from vset in 7 of 20 samples at tt,
with a worst step of 0.60 LSB (`signoff sim signoff/smitick.toml preset_dac --corner tt
--samples 20`, bench of commit cecef94). No second stable state of the class AB loop was
found: once the loop was stable, no sample at any corner left vset by more than 25 mV.

Fix: the idle loop gets its own zero, 20 kohm of res_high_po in series with a 5 pF MIM from
vdrv to vss. With drive high the branch stands beside the switch's 100 to 260 ohm and C1,
and the drive-high margins rose by 0.3 to 0.6 deg (55.0 and 77.4 deg at tt, levels 0 and 31). A second
change was needed for the tail. Compensated, vset still followed a level change with
mid's junctions on its 205 kohm through S3, with a time constant of 37.3, 53.5 and 28.1 ns
at tt, ss and ff, and moved 0.89, 2.31 and 0.34 mV from 100 to 300 ns after the edge. S3 now
holds mid from vdrv, which the idle driver keeps at vset, so vset carries only its wire,
the steering switches and the input gate. Each change was also removed with the other in
place:

| netlist | idle margin, tt ss ff | vset 100 to 300 ns after 15 to 16 | tt seed 2, drive low: farthest vdrv, worst step |
|---|---|---|---|
| commit 00c1478 | -33.4 to -39.8 deg | 5.1 mV, limit cycle (tt) | 713 mV, 0.48 LSB |
| S3 on vdrv, no RC | not run | 5.7 mV, limit cycle (tt) | 769 mV, 1.14 LSB |
| RC, S3 on vset | 47.1 to 53.7 deg (ideal R and C) | 0.89, 2.31, 0.34 mV | 10.6 mV, 0.061 LSB |
| RC, S3 on vdrv (kept) | 42.1 to 53.6 deg | 0.046, 0.055, 0.066 mV | 10.7 mV, 0.060 LSB |

The figures are from scratch decks (AC loop gain at levels 0, 16 and 31, transients with nr
on 57 pF, the bench's drive-low sweep) on the netlists of commits 00c1478 and cecef94 and
edits of them, schematic. Other sizes of the compensation, margins at levels 0 and 31 over
tt, ss and ff with S3 on vdrv and ideal parts, or at tt and level 16 with S3 on vset:

| compensation | idle margin |
|---|---|
| 50 to 400 fF from x to vdd and from y to vss, S3 on vset | -16 to +8.9 deg; the drive-high margin fell from 73.5 to 15 to 40 deg |
| 10 kohm, 2 pF, S3 on vset | 10.6 deg |
| 20 kohm, 2 pF, S3 on vset | 26.9 deg |
| 40 kohm, 1 pF, S3 on vset | 27.1 deg |
| 80 kohm, 1 pF, S3 on vset | 33.2 deg |
| 40 kohm, 2 pF, S3 on vset | 43.9 deg |
| 30 kohm, 2 pF | 30.1 to 37.2 deg |
| 40 kohm, 2 pF | 34.3 to 40.1 deg |
| 50 kohm, 2 pF | 34.6 to 39.2 deg |
| 30 kohm, 3 pF | 40.3 to 46.3 deg |
| 40 kohm, 3 pF | 41.9 to 47.1 deg |
| 20 kohm, 5 pF (kept) | 44.8 to 51.2 deg, 42.1 to 53.6 deg with the kit's parts |

With the kit's parts vset now follows a level change with a time constant of 11.3, 19.7 and
8.3 ns at tt, ss and ff, and the tail of the model bench's tap deck holds within 0.046,
0.037 and 0.058 mV (scratch runs of that deck on commit cecef94). Under mismatch the idle
driver stands up to 24.6 mV from vset (tt, ss and ff, seed 20), so mid faces nr across the
off S2 with that offset. The leakage into nr was not run under mismatch. With nr held at
0.90 or 0.99 V and vset at level 31 (0.969 V, ss, 125 C), vset moved by under 0.01 mV on the
netlists of commits 00c1478 and cecef94 alike (scratch operating points), so the pull through
mid noted in the section on the current DAC no longer shows.

The ff low hop now reads 86.7 ns against 63.1 ns. Its waveform is the same within 1 mV:
at 90 ns it rings 2.0 to 2.1 mV above its final value against 1.9 mV before, so it leaves
the 2 mV band about 20 ns later (scratch hop decks at ff on each of the netlists above).

Figures, preset bench (`signoff sim signoff/smitick.toml preset --corner X`) before at commit
00c1478 and after at commit a59adf1, and sampled DAC bench (`signoff sim signoff/smitick.toml
preset_dac --corner X --samples 20 -j 2`) before at commit 00c1478 and after at commit
a59adf1, schematic:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| vset_idle_wobble_mv | 6.83 | 0.143 | 6.55 | 0.185 | 7.30 | 0.136 |
| settle_ns (low, high) | 90.5 (90.5, 68.4) | 88.3 (88.3, 70.7) | 100.6 (81.1, 100.6) | 103.1 (81.9, 103.1) | 63.1 (63.1, 45.4) | 86.7 (86.7, 47.5) |
| release_low_mv, release_high_mv | -0.40, 0.80 | -0.40, 0.79 | -0.55, 1.08 | -0.55, 1.07 | -0.49, 0.64 | -0.48, 0.63 |
| leak_nr_na | 0.303 | 0.303 | 0.302 | 0.302 | 0.303 | 0.303 |
| idle_ua | 3.27 | 3.27 | 3.59 | 3.59 | 3.31 | 3.31 |
| cpu_s | 41.7 | 38.8 | 24.0 | 25.0 | 50.7 | 48.4 |
| worst step, LSB, drive high | 0.141 | 0.141 | 0.117 | 0.115 | 0.173 | 0.173 |
| worst step, LSB, drive low | 0.605 | 0.141 | | 0.116 | | 0.174 |
| idle_follow_mv, worst sample | 948 (7 of 20 over 50) | 24.5 | | 24.6 | | 23.7 |
| span over ib, sigma/mean | 0.575% | 0.575% | 0.477% | 0.477% | 0.705% | 0.698% |

The old bench had no wobble or drive-low figures, so those before figures come from the
bench of commit cecef94 run on the netlist of commit 00c1478 (ss and ff of the DAC bench were
not run so). The drive-low sweep raises the DAC bench's
ngspice CPU, summed over the 20 samples, from 10.7, 9.9 and 24.3 s to 58.6, 39.1 and
35.9 s at tt, ss and ff, mostly in the samples whose drive-low points fall back on the
transient operating point. The leaf gains one resistor, one MIM and two nodes (comp and the resistor's
inner one), in the whole loop deck as well, whose CPU was not run.
