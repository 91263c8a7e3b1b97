# cp, bias and lf: design failures

## Kit model bins broke scaled current sources
Cause: nf or a wider w moves nfet_01v8 and pfet_01v8 to another model bin. A w=32, nf=32 device gave a current per finger up to 30% away from the w=1 unit, and some combinations (w=4, nf=4 at l=1) stop ngspice with negative Dsub or Vsat.
Fix: every matched device repeats one unit with m and mult. The pull-up in the bias start-up moved from l=20 to l=15, because pfet_01v8 w=0.42 l=20 has a negative Pclm at ss.

## Up switch ran out of headroom
Cause: a single lvt NMOS steering switch had 0.76 V of gate drive at vctrl 0.95 V and vdd 1.71 V. nup rose to 1.32 V and the up current fell by half at 1.0 V.
Fix: every steering switch is an lvt transmission gate.

## Break-before-make steering left nup and ndn floating
Cause: with a NAND and NOR pair per side, the out switch turned off before the dummy switch turned on. The cascode nodes floated for tens of ps and the net charge was -0.9 fC a cycle at 0.75 V, changing with vctrl.
Fix: cross-coupled NAND (NMOS gates) and NOR (PMOS gates) pairs, so the switch being turned on always leads.

## Follower offset became residue
Cause: the 5-transistor follower (lvt PMOS pair at 30 uS) sat 4.5 mV above out at 0.55 V and 4.6 mV below at 0.95 V. Each mV moves about 0.1 fC a cycle through the charge on nup and ndn, so the residue swung from +0.5 to -0.7 fC. Compensation device sizes and a 10 times larger dummy capacitor made no difference.
Fix: folded-cascode follower with an 8 uA tail and 16 um input devices. Offset 0.2 mV, residue 0.03 fC at tt.

## Divider on res_xhigh_po reached a false operating point
Cause: with cal high and hold 2, the operating point settled with the taps near -0.76 V (vhold2 -0.13 V). The res_xhigh_po model has voltage-dependent terms.
Fix: the divider is 24 res_high_po units (w 0.35, l 50), 1.4 uA.

## Idle leg switches leaked into code 1
Cause: the leg switches were l=0.15. At ss, 125 C the 62 idle up units leaked about 70 nA, so code 1 up was 16% above down.
Fix: leg switches and their copies in the references are l=0.5.

## Dummy node railed in the static current test
Cause: with one side held on, the other side's current has nowhere to go but the follower, which could move 2 to 4 uA. dummy went to within 70 mV of vdd and the idle lvt PMOS switches leaked about 0.9 uA from dummy and nup into out and ndn. At ff, 125 C, 1.71 V, down read 10.5% below up (4% with the bias block's larger current).
Fix: an earlier version of this note named an lvt source-follower clamp on each side of dummy, gated from taps 8/24 and 13/24 of vdd, and a mismatch of 0.05% with it. The clamp was never in the netlist (taps dv8 and dv13 are plain divider nodes), so no run stands behind that figure. The clamp is not built. The follower now carries the idle side's whole current itself (next section).

## Follower out of headroom and current with one side on
Cause: the follower was a folded cascode with one lvt PMOS input pair. At ss, -40 C, 1.71 V and vctrl 0.95 V its tail PMOS had 68 mV and the offset was -1.13 mV, and its output could move only its 2 uA load or the 4 uA left in each fold, against up to 31.5 uA (code 63) when one side alone conducts (Design review, row L8).
Fix: complementary inputs and a class AB output. An lvt NMOS pair (4 uA tail) folds into the PMOS loads and takes over near the top of the window, where the PMOS pair starves. The folded cascode's output branch drives Mon and Mop through a floating NMOS and PMOS pair (Mabn, Mabp) whose gates sit on two-diode stacks, so Mon and Mop idle at about 3 uA and either can carry several times Icp at code 63. Mon and Mop are Miller compensated with 1 pF each onto dummy.

| figure | before | after | run |
|---|---|---|---|
| hold step settling (tap 0 to tap 2, 2 mV) | 7.14 us | 0.22 us | cp block bench, tt (first class AB version) |
| residue | 0.026 fC | 0.004 fC | cp block bench, tt (first class AB version) |
| pump supply current, idle | 45.2 uA | 51.6 uA | cp block bench, tt (first class AB version) |

With the final sizes (attempt 2 below) the cp block bench runs its one-side-on test at code 63 over the window at 1.71 V and the opposite temperature of its corner (`signoff sim benches/blocks/blocks.toml cp --corner tt`, `--corner ss` and `--corner ff`, schematic):

| crossing | follower offset, idle | tail headroom of the working pair (worst over the window) | dummy to out, one side on | up to down, one side on | current the follower carries |
|---|---|---|---|---|---|
| tt, 27 C, 1.71 V | 0.30 mV | 480 mV | 0.77 mV | 0.056% | 29.8 uA |
| ss, -40 C, 1.71 V | 0.51 mV | 345 mV | 1.55 mV | 0.12% | 27.2 uA |
| ff, 125 C, 1.71 V | 0.31 mV | 654 mV | 0.61 mV | 0.047% | 32.8 uA |

At the corners themselves the same runs give up to down within 0.071% over the window at code 30, a unit of 0.500 uA at tt (0.404 at ss, 0.622 at ff) and a residue of 0.011 fC at tt, 0.26 fC at ss and 0.13 fC at ff. The hold step takes longer with the final sizes: 2.57 us at tt, 4.0 us at ss and 1.55 us at ff, against 0.22 us with the first class AB version. The cause is not found.

## Detector started with up asserted in the static phase error bench
Cause: with mismatch (tt, seed 1) the operating point latched the detector with up high, so the pump started with one side on. With the old follower dummy then sat 420 mV below out, and the next four cycles read -34 to -57 fC each instead of a few tenths of a fC. Setting the detector's state nodes idle with .ic, the same seed read -0.09 fC and +0.29 fC a cycle at -40 and +40 ps (schematic, old follower), so the start state is shown to be the cause.
Fix: the bench starts the detector idle, as it is between edges in lock.
Open: from the same one-side-on start, the class AB follower let dummy drift up to 50 mV from out over 140 ns while the gate of Mop slewed through its 1 pF Miller capacitor. Recovery after a long one-side-on pulse (acquisition, hops) has not been measured further.

## Static phase error set by the follower's offset
The pfdcp bench reads the charge a cycle from the filter's capacitor voltages at -40 and +40 ps feedback offset and interpolates to zero charge. In the first run with the class AB follower (`signoff sim signoff/smitick.toml pfdcp --corner tt --samples 20`, schematic) the row missed: mean -21.2 ps, sigma 53.0 ps, mean - 3 sigma -180.1 ps. Each sample's error followed the follower's offset (dummy minus out at the operating point) at about 14 ps a mV, from -161.5 ps at -7.1 mV to +68.8 ps at +5.6 mV, so the input pairs and the fold devices were enlarged.

| attempt | change | offset sigma (20 seeds, op at 0.73 V, tt) | static phase error at tt (20 samples) |
|---|---|---|---|
| before | first class AB follower | not run (the old single-pair follower gives 5.19 mV in the same check) | mean -21.2, sigma 53.0, -180.1 to +137.8 ps: missed |
| 1 | input pairs 4 times the area (PMOS m=4 of w=16, NMOS m=8 of w=8, l=1) | 1.92 mV | not run |
| 2 | PMOS pair m=16, NMOS pair m=32, fold sinks and loads 4 times the area at the same W/L | 1.07 mV | mean -21.4, sigma 20.2, -82.1 to +39.2 ps: met |

The offset check is an operating point of bias and cp with the kit's mismatch, seeds 1 to 20, in a scratch deck; the phase error figures are the pfdcp bench at tt (schematic). With attempt 2 the slope of charge against offset fell from 4.8 to 5.8 uA to 3.1 to 3.6 uA at code 10 (5 uA). The cause is not found.

At the other corners (same command with `--corner ss` and `--corner ff`, 20 samples each, schematic, code 10 and vctrl 0.75 V) attempt 2 gives mean -11.6 ps and sigma 14.3 ps at ff (-54.5 to +31.4 ps, met) and mean -7.3 ps and sigma 37.1 ps at ss (-118.7 to +104.0 ps, missed). At ss the unit current is 0.40 uA, so code 10 gives about 4 uA and each mV of offset is worth more picoseconds. The code at ss comes from the tt gain, and the ring bench's gain at ss, which sets the real code there, is not recorded yet.

On the single-pair follower that the pump went back to (below), a fourth look at ss,
where the row misses most. The CI run of commit b1d8c55 gives mean 38.5 ps and sigma
106.6 ps over its 20 samples (-281.2 to +358.2 ps at 3 sigma). Two changes to the
follower alone, each run with `signoff sim signoff/smitick.toml pfdcp --corner ss
--samples 20` on a scratch copy of that commit (schematic, code 20, vctrl 0.689 V):

| attempt | change | sigma | 3 sigma about the mean |
|---|---|---|---|
| 3 | input pair four times the area (m=4 of w=16 l=1), which by estimate (not simulated) adds about 0.4 pF of gate on the sense node, and so on vctrl | 85.4 ps | -229.2 to +283.3 ps: missed |
| 4 | as 3, with the fold sinks and loads four times the area at the same W/L (w=2 l=8, w=4 l=8) | 83.6 ps | -231.7 to +269.9 ps: missed |

Four times the pair's area, a quarter of its mismatch variance, took about a third of the variance away, and the fold
devices almost none, so about half the spread at ss comes from elsewhere: the source
is not found (the detector's two paths, the pump's unit legs and its switches were
not run one at a time). Neither change was kept: each misses the row, and attempt 3
loads vctrl. The row stays listed with its best figure, -231.7 to +269.9 ps at ss.

## Class AB follower broke the loop
Cause: with the class AB follower of the two sections above, the settling run at tt
(transistor pfd, cp, lf, vwin and bias around the behavioural oscillator, from band 6,
code 10 and vctrl 0.730 V with the feedback 2.05 ns late) never locked: the phase
swung by up to 5.8 ns a cycle for 100 reference cycles and vctrl ended at 0.707 V.
With cp.spice alone swapped back to the single-pair folded-cascode follower, the same
run settled in 1.08 us and held 5.2 ps over its last 20 cycles (`settle.py` beside the
loop bench's settling deck, run through `signoff sim` at tt, both copies of the same
commit). In the loop's check run the class AB pump also gave a net charge of -2.7 fC
over ten cycles started 246 ps late. The mechanism inside the follower is not found.
Fix: the pump is back on the single-pair follower, so the loop locks. The review's
headroom and one-side-on findings for it (Design review, row L8) stand open in
signoff/pending, with the static phase error that its offset sets.

## cp block bench left on the class AB follower's nodes
Cause: after the pump went back to its single-pair follower, the block bench still
read v(xcp.fntail), a node of the class AB follower only, so `make crossings` (commit
a456ab8) stopped the cp bench at every crossing with "RHS v(xcp.fntail) invalid".
Its one-side-on test also chose its temperature from vdd (-40 C below 1.75 V), so at
the fast and hot crossing (ff, 1.71 V, 125 C) it ran at -40 C.
Fix: the headroom is read from the single-pair follower's tail alone, and the
one-side test runs at the run's own temperature, so the slow-cold and fast-hot
crossings are the two cases it is meant for (commit 986dcf6; figures in
doc/crossings.md and signoff/pending).

## A code write pulls the dummy node away from vctrl
Cause: when the pump code is written, the legs that turn on pull the dummy node off
vctrl for about ten reference cycles, and at each switch event the up and down
sources' drain nodes carry that difference onto vctrl. In a scratch deck of the
pfdcp bench's circuit (bias, pfd, cp, lf, nominal ss models, vctrl 0.689 V, ref and
fb aligned, commit c3f836f), writing code 20 from 0 at 10 ns sent dummy 12.6 mV above
vctrl in the first cycle and then 19.9 mV below it by the fifth, with a net charge of
-3.3 fC a cycle there; dummy came back within 1 mV after 20 cycles (400 ns). With the
code set from the start, the same deck holds dummy within 0.1 mV and a feedback 250
ps late gives +1.6 fC a cycle, the right sign. The same dip, 21 mV at the fifth cycle,
was seen in the loop's ss check run, whose code was written 14 ns before the late check.
Fix: none in the pump yet. A hop writes a new code, so it meets the same transient;
the loop's check run now writes the code from the start. Listed as pump-code-write.

## Spread before the revision
Between pulses nup and ndn sit on dummy, and each pulse swaps them onto out (vctrl)
and back. Whatever the follower leaves between dummy and out is then carried onto the
filter as charge every cycle, so the static phase error moves with the follower's
offset. The pfdcp bench now prints that offset and the two node capacitances with
each sample:

| figure | definition |
|---|---|
| offset_mv | v(xcp.dummy) - v(vctrl), time average over 0.5 to 2.5 ns of the bench's transient. That is before the first reference edge, where the circuit still sits at its operating point with the detector idle, so it is the between-pulse state without pulse recovery in it. |
| c_nup_ff, c_ndn_ff | imag(Y)/omega of the node at 20 GHz, in a copy of the pump taken from the netlist signoff gives, renamed, with nup and ndn brought out, biased at the lock point with the detector idle and vctrl held. The reading at 10 GHz must agree within 3% (the switch path to dummy would make it fall with frequency) and a 50 fF capacitor added on the node must read within 3%, or the bench fails. On a passive stand-in (60 fF behind 900 or 450 ohms to 2 pF) the method reads 60.04 and 60.16 fF. The copy draws its own mismatch, so its devices need not match xcp's. |

`make pfdcp-spread CORNER=tt` (and ss, ff) runs the bench's 20 mismatch samples and
then the spread report. The figures below are from commit b151130, whose pump is that
of 5aa4817, on the schematic, at the lock points of the committed model parameters.
The static phase error figures are the same as before the two new figures were added.

| figure | tt | ss | ff |
|---|---|---|---|
| lock point (vctrl, code) | 0.724 V, 18 | 0.689 V, 20 | 0.708 V, 16 |
| static phase error, mean | 24.8 ps | 38.5 ps | 20.9 ps |
| static phase error, sigma | 88.0 ps | 106.6 ps | 68.5 ps |
| mean - 3 sigma to mean + 3 sigma | -239.4 to +288.9 ps | -281.2 to +358.2 ps | -184.5 to +226.2 ps |
| correlation with offset_mv | 0.980 | 0.972 | 0.979 |
| slope of the fit | 12.9 ps/mV | 18.2 ps/mV | 10.3 ps/mV |
| residual sigma after the fit | 18.1 ps | 25.6 ps | 14.5 ps |
| offset, mean and sigma | 2.71, 6.69 mV | 2.16, 5.71 mV | 2.84, 6.50 mV |
| c_nup_ff, mean | 61.5 fF | 67.1 fF | 55.3 fF |
| c_ndn_ff, mean | 56.3 fF | 121.9 fF | 48.7 fF |
| c_nup_ff and c_ndn_ff, sigma | 0.07, 1.3 fF | 0.07, 4.7 fF | 0.08, 0.08 fF |

The fit leaves 4% of the variance at tt and ff and 5.5% at ss. To show the cause we
took the same 60 decks from those runs and added one ideal voltage-controlled source
that holds xcp.dummy at v(vctrl), with its current drawn from ground (scratch copy,
not the bench). The decks run unchanged again gave the bench's figures exactly.

| with dummy held at vctrl | tt | ss | ff |
|---|---|---|---|
| static phase error, sigma | 20.9 ps | 29.3 ps | 15.5 ps |
| mean - 3 sigma to mean + 3 sigma | -66.3 to +58.9 ps | -79.8 to +95.7 ps | -48.3 to +44.9 ps |
| change per mV of offset (held against free, same sample) | 11.4 ps/mV | 16.2 ps/mV | 9.2 ps/mV |
| (c_nup + c_ndn) / bench's slope_ua, mean | 12.2 ps/mV | 21.6 ps/mV | 9.6 ps/mV |

So at all three corners the follower offset sets the spread: removed, sigma falls by a
factor of 4.2 at tt, 3.6 at ss and 4.4 at ff, and restored, it comes back. The change
follows the offset with a correlation of 0.999 at each corner. At tt and ff the node
capacitances predict that change within 7%. At ss they predict 33% more than is seen,
and the cause is not found.

Two things remain unexplained. The spread left with dummy held (20.9, 29.3 and 15.5 ps
sigma) does not follow c_ndn_ff or slope_ua at tt and ss (correlation 0.08 and below);
at ff it follows them weakly (0.48, 0.39). Its source is not found. And at ss ndn
carries twice its tt capacitance, with a strong dependence on its bias: on ss sample 1
scratch runs of the bench's probe deck read 120 fF at code 20 and 0.689 V, 89 fF at
0.75 V and 139 fF at code 0, where tt sample 1 stays between 54.5 and 57.0 fF over codes
0 to 20 and vctrl up to 0.75 V. Which device adds it is not found.

## Shared cascodes against the static phase error
The pump now has one cascode a side. Each leg is a source and its code switch, the
switches of all six legs join on a summing node (usum, dsum), and one cascode per side
(Muc, Mdc) carries the sum to nup or ndn. The replica and the down reference repeat
that structure with their own single cascodes, sized to the legs' cascode density at
code 16 (10 of 16 for the replica, equal for the reference). nup and ndn now carry the
cascode's drain and the steering switches alone:

| figure | before (5aa4817) | after (63dcb94) | run |
|---|---|---|---|
| c_nup_ff, mean of 20 samples | 61.5 fF | 9.32 fF (tt), 9.83 fF (ss) | pfdcp bench |
| c_ndn_ff, mean of 20 samples | 56.3 fF | 9.13 fF (tt), 9.63 fF (ss) | pfdcp bench |

The before column is the spread section's run of b151130 at tt. The probe fails at ff
on the new pump (see the last part of this section).

### Attempts
Every figure below is the pfdcp bench with 20 mismatch samples on the schematic, at the
lock points of the model parameters (tt 0.724 V and code 18, ss 0.689 V and code 20, ff
0.708 V and code 16, unchanged by the revision). Attempts without a commit ran on a
working copy of the pump, A and B on top of 5aa4817 and D to F on top of 82e32a3.

| attempt | change | corner | mean, sigma | mean - 3 sigma to mean + 3 sigma |
|---|---|---|---|---|
| A | shared cascodes, up pfet_01v8_lvt w=4 l=0.35, down nfet_01v8 w=2 l=0.5; down reference of 4 units and follower as before | tt | 34.7, 31.7 ps | -60.5 to +129.8 ps: missed |
| B | as A, with both cascodes w=6 (down l=0.15), which brings the down current at code 30 back from 2.6% low | tt | 26.6, 34.7 ps | -77.5 to +130.8 ps: missed |
| C (82e32a3) | down cascode lvt w=3 l=0.15, up w=5; down reference 16 units (8 uA); follower tail 16 uA with two pair devices in parallel and 10 uA fold sinks; steering switches 1.5 um | tt | 10.0, 16.9 ps | -40.8 to +60.9 ps: met |
| | | ss | 16.6, 25.1 ps | -58.7 to +91.8 ps: met |
| | | ff | 12.0, 11.3 ps | -21.9 to +45.9 ps: met (run before the 3 fF wire loads on usum and dsum were added) |
| D | cascodes of two fingers on one drain, up w=8 | ss | 17.5, 25.0 ps | -57.6 to +92.5 ps: met |
| E | as D, steering NAND and NOR gates 4 times their widths | ss | -24.0, 19.9 ps | -83.7 to +35.7 ps: met |
| F | as D, gates twice their widths | tt | -19.6, 14.2 ps | -62.3 to +23.0 ps: met |
| | | ss | -14.3, 18.8 ps | -70.7 to +42.1 ps: met |
| | | ff | -15.1, 10.5 ps | -46.6 to +16.5 ps: met |
| G (d8c19f6) | as D, gates 1.5 times their widths | tt | -10.1, 14.4 ps | -53.2 to +33.1 ps: met |
| | | ss | -2.4, 18.7 ps | -58.5 to +53.7 ps: met |
| | | ff | -6.3, 10.5 ps | -38.0 to +25.3 ps: met |
| H (63dcb94, final) | as G, follower pair devices w=18, steering switches 1.4 um; model parameters regenerated (3a565e1) | tt | -11.2, 14.5 ps | -54.7 to +32.4 ps: met |
| | | ss | -4.0, 18.5 ps | -59.4 to +51.5 ps: met |
| | | ff | -6.7, 9.7 ps | -35.6 to +22.3 ps: met |

The final ff figure comes from the pfdcp bench of 5aa4817 (the same static phase error
calculation, without the offset and capacitance probe) run on a copy with the pump and
the model parameters of 3a565e1, because the probe stops the current bench at ff.

### What the runs showed
After B, the 20 decks at tt were run again to their operating point (scratch copies
that stop before the first reference edge) for the follower offset and the up and down
cascode currents. A fit of the static phase error on both gave 2.38 ps/mV of offset and
0.082 ps/nA of up to down imbalance, with 17.3 ps sigma left. The imbalance had 229 nA
sigma (2.5% of the pump current), and the offset followed it at 0.020 mV/nA (the
follower's gm, about 50 uS) with 3.6 mV sigma of its own. By estimate (not simulated)
the down reference, which mirrored only four units, gave most of the imbalance, so C
gave it sixteen units a side and the follower twice the current. With C the imbalance at ss fell to 55 nA
(0.69%) and the offset to 2.50 mV sigma, and the static phase error no longer followed
the offset (correlation -0.18 at ss).

What was left at ss was split with scratch copies of the 20 decks of D, in which the
devices of one part used copies of the kit's fet models with the mismatch switch set
to 0. All parts nominal gave 18.3 ps on every sample.

| part without mismatch | sigma at ss |
|---|---|
| none (D as run) | 25.0 ps |
| the bench's clock drivers | 25.0 ps |
| the bias block | 25.1 ps |
| the pump's legs, references and cascode bias | 24.1 ps |
| the pump's follower and tap select | 28.4 ps |
| the pump's steering switches | 25.9 ps |
| the pump's steering gates (the NAND and NOR pairs and their input gates) | 19.5 ps |
| the whole pump | 19.5 ps |
| the detector | 23.1 ps |
| the steering gates and switches, and the detector | 9.7 ps |

With 20 samples each sigma is known to about 16%.

So the timing mismatch of the steering gates and of the detector sets most of the
spread that remains. Wider gates cut it (E, F, G), and also move the mean: 4 times the
width took it from +17.5 to -24.0 ps at ss, so G takes 1.5 times. The detector is
not part of the pump, and its share was not worked on.

With H the bench's own figures are:

| figure | tt | ss |
|---|---|---|
| offset_mv, mean and sigma | -0.25, 2.47 mV | -0.11, 2.37 mV |
| correlation of the static phase error with offset_mv | 0.11 | 0.01 |
| residual sigma after the fit | 14.8 ps | 19.0 ps |

The offset stays above 2.2 mV sigma, but it no longer sets the spread.

### Pump figures before and after
cp block bench (`signoff sim benches/blocks/blocks.toml cp --corner tt`, schematic)
and its crossings (`signoff sim benches/blocks/crossings.toml cp --corner slow_cold`
and `fast_hot`, both at 1.71 V). Before is 5aa4817, after is 63dcb94.

| figure | tt before | tt after | slow-cold before | slow-cold after | fast-hot after |
|---|---|---|---|---|---|
| unit (code 1) | 0.5001 uA | 0.5028 uA | 0.4328 uA | 0.4361 uA | 0.5244 uA |
| up and down at code 30 | 14.998, 14.996 uA | 14.980, 14.966 uA | 12.979, 12.980 uA | 12.957, 12.916 uA | 15.595, 15.536 uA |
| up to down over the window | 0.047% | 0.27% | 0.10% | 0.65% | 0.67% |
| residue | 0.026 fC | 0.026 fC | 0.29 fC | 0.15 fC | 0.050 fC |
| follower offset, idle, code 63 | 0.57 mV | 1.44 mV | 1.57 mV | 5.11 mV | 0.94 mV |
| follower tail headroom | 244 mV | 253 mV | 78.8 mV | 83.1 mV | 460 mV |
| one side on, up to down | 0.046% | 0.50% | 0.12% | 1.66% | 1.64% |
| hold step settling | 7.14 us | 5.06 us | 12.35 us | 9.95 us | 3.75 us |
| pump supply, idle | 45.2 uA | 59.0 uA | 35.0 uA | 45.4 uA | 76.9 uA |

The fast-hot crossing of 5aa4817 was not run again. The figures of the pending list
for it, 4.0% up to down at code 30 and 4.25% with one side on (commit 986dcf6), came
down to 0.67% and 1.64%. The model bench's pump tables (63dcb94 against 5aa4817) keep
their gain: the up current at codes 16 to 30 moved by +0.01 to +0.09% at every
corner, down by +0.04 to +0.22%, and code 1 by up to +0.8%. The hold follower's gm in
the model went from 40.7 to 67.4 uS at tt.

The idle offset at code 63, slow and cold, rose from 1.6 to 5.1 mV. In scratch
operating points at ss, -40 C and 1.71 V, usum rises by about 40 mV from the bottom to
the top of the window at code 63, against 7 mV on the sources' drains with a cascode in
every leg, and with both sides on the up current ends about 0.3% below down at 0.95 V.
Whether that sets the offset was not run, so its cause is not found. Code 63 is not a
lock point.

### Probe of the node capacitance at ff
With nup and ndn near 9 fF, the pfdcp bench's capacitance probe reads them 3.5 to 3.9%
apart at 10 and 20 GHz at ff (sample 1: 9.09 against 8.77 fF on the final pump, 9.39
against 9.03 fF on d8c19f6), over its 3% tolerance, so every ff sample stops before the
static phase error is printed and the row reads 'not measured' at ff. Which element
makes the reading move with frequency is not found.

The bench now probes at 40 GHz (commit 3444117), where a part
falling as 1/f^2, as the series path through the switches to dummy's 2 pF would, is a
quarter of its size at 20 GHz. The pfdcp bench at ff with 20 samples on the final pump
then runs every sample: c_nup_ff 8.65 and c_ndn_ff 8.52 fF in the mean, and the static
phase error -6.7 ps mean, 9.7 ps sigma, -35.6 to +22.3 ps, the same to the last digit
as the bench without the probe (scratch copy of the pump branch at 57d453c with the new
bench, schematic). Its spread report gives a correlation of 0.21 with the offset, 0.80
ps/mV, 9.71 ps residual sigma and an offset of -0.15 mV mean and 2.51 mV sigma.

| after the revision (make pfdcp-spread) | tt | ss | ff |
|---|---|---|---|
| mean, sigma | -11.2, 14.5 ps | -4.0, 18.5 ps | -6.7, 9.7 ps |
| mean - 3 sigma to mean + 3 sigma | -54.7 to +32.4 ps | -59.4 to +51.5 ps | -35.6 to +22.3 ps |
| correlation with offset_mv, slope | 0.11, 0.67 ps/mV | 0.01, 0.07 ps/mV | 0.21, 0.80 ps/mV |
| residual sigma | 14.8 ps | 19.0 ps | 9.7 ps |
| offset, mean and sigma | -0.25, 2.47 mV | -0.11, 2.37 mV | -0.15, 2.51 mV |
| c_nup_ff, c_ndn_ff, mean | 9.32, 9.13 fF | 9.83, 9.63 fF | 8.65, 8.52 fF |

The tt and ss columns are H above (probe at 20 GHz), ff the run just described
(probe at 40 GHz). The CI run of commit c84a6f5 gave the same static phase error
figures at all three corners.

### Loop on the revised pump
The model bench at tt on 63dcb94 (the run that generated the parameters of 3a565e1)
meets every row: bandwidth 2.015 to 2.130 MHz, phase margin 63.1 deg, longest hop
1.78 us, jitter 10.67 ps rms, detector reset 281 ps. At ss the longest hop takes
3.62 us, against the 2 us row that was already listed for ss.

The loop bench at tt (`signoff sim signoff/smitick.toml loop --corner tt -j 2`, pump of
63dcb94 with the parameters of 3a565e1) locks: 28.3 ps largest edge offset over the
last 20 cycles, settled in 0.88 us, power 2.65 mW, model agreement 3.3%, reference
spur 35.97 dB below the carrier. Its frequency error, 0.667 ppm, is not taken by the
two lock frequency rows, which read 'not measured' because signoff takes a figure that
small against 1000 ppm for one printed in other units. The loop bench of 5aa4817 was
not run with the same settings, so the lock figure has no before to compare with.

## Revision for the hop preset
The hold taps, their select gates and the cal hold are gone: the preset leaf now
drives C1's plate during a hop, so the follower's only task is to keep dummy at out,
and its input sits on out directly. The supply divider stays whole because its 10 of 24
tap is vmid for the replica. For the acquisition mode each code leg has a boost leg of
three times its units, switched by the code bit and boost together, on both sides and
on the same unit devices, summing node and cascode, so boost gives four times the current
with the same biases. The filter's R is now four of the replica's 10 kohm units, two in
parallel on each side of a middle node, and acq shorts the half on nr's side.

The figures below are from commit 322457f (schematic). The cp block bench is
`signoff sim benches/blocks/blocks.toml cp --corner X` and its crossings
`signoff sim benches/blocks/crossings.toml cp --corner X`; the before column is 63dcb94
from the section above.

| figure | tt before | tt | ss | ff | slow-cold | fast-hot |
|---|---|---|---|---|---|---|
| unit (code 1) | 0.5028 uA | 0.5029 uA | 0.4082 uA | 0.6256 uA | 0.4362 uA | 0.5291 uA |
| up and down at code 30 | 14.980, 14.966 uA | 14.980, 14.966 uA | 12.041, 12.034 uA | 18.632, 18.615 uA | 12.957, 12.916 uA | 15.597, 15.552 uA |
| up to down over the window | 0.27% | 0.27% | 0.19% | 0.36% | 0.65% | 0.56% |
| up and down at code 30 with boost | | 59.09, 59.11 uA | 47.76, 47.67 uA | 73.18, 73.36 uA | 50.18, 49.48 uA | 61.93, 61.48 uA |
| up to down over the window with boost | | 1.23% | 1.51% | 1.43% | 3.89% | 1.29% |
| boost ratio at code 30 | | 3.947 | 3.964 | 3.934 | 3.852 | 3.962 |
| residue | 0.026 fC | 0.023 fC | 0.23 fC | 0.13 fC | 0.15 fC | 0.032 fC |
| what reaches out with cal high and both sides on | | 15.6 pA | 971 pA | 15.2 pA | 16.6 pA | 970 pA |
| follower offset, idle, code 63 | 1.44 mV | 1.44 mV | 1.10 mV | 1.85 mV | 5.11 mV | 0.90 mV |
| follower tail headroom | 253 mV | 253 mV | 325 mV | 220 mV | 83.1 mV | 460 mV |
| one side on, up to down | 0.50% | 0.50% | 0.43% | 0.62% | 1.66% | 1.41% |
| pump supply, idle | 59.0 uA | 59.0 uA | 54.9 uA | 66.7 uA | 45.4 uA | 77.1 uA |

So the normal mode is as before. With cal high the leakage into out equals the idle
pump's, since the out switches are held off in both cases.

The pump_legs bench (`signoff sim signoff/smitick.toml pump_legs --corner X`) gives
the boost ratio at codes 8, 16 and 32, up and down, at vctrl 0.75 V, and the filter's R
with acq high over the window:

| figure | tt | ss | ff |
|---|---|---|---|
| boost ratio, codes 8, 16, 32 (up; down) | 3.990, 3.981, 3.935; 3.978, 3.970, 3.945 | 3.989, 3.985, 3.961; 3.975, 3.971, 3.960 | 3.989, 3.977, 3.914; 3.978, 3.967, 3.936 |
| largest departure from 4 (row pump_boost_ratio, at most 10%) | 1.62% | 1.00% | 2.14% |
| up to down over the window at boosted code 32 | 1.68% | 2.20% | 1.87% |
| R, acq low, 0.75 V | 10.00 kohm | 11.87 kohm | 8.43 kohm |
| R, acq high, 0.55 and 0.95 V | 5029, 5104 ohm | 5984, 6263 ohm | 4235, 4258 ohm |
| largest departure from R/2 (row filter_acq_resistance, at most 10%) | 2.06% | 5.49% | 0.97% |
| charge left on the filter as acq falls, 0.75 V | -55.2 fC | | |

The R and release figures in this table are of the first switch, an lvt NMOS alone;
the next section replaces it.

The pfdcp bench (`signoff sim signoff/smitick.toml pfdcp --corner X --samples 20`) at
the same lock points as before keeps the static phase error. The figures are from
commit 75d856a, with the filter of the next section; on 322457f they were within 1.3 ps
of these.

| figure | tt | ss | ff |
|---|---|---|---|
| mean, sigma | -8.8, 14.5 ps | -2.6, 19.9 ps | -6.1, 10.8 ps |
| mean - 3 sigma to mean + 3 sigma | -52.3 to +34.8 ps | -62.3 to +57.0 ps | -38.5 to +26.4 ps |
| offset_mv, mean and sigma | -0.36, 2.35 mV | -0.22, 2.29 mV | -0.27, 2.36 mV |
| correlation of the static phase error with offset_mv | 0.65 | 0.57 | 0.65 |

The spread is that of 63dcb94 (14.5, 18.5 and 9.7 ps sigma), but the static phase
error now follows the follower's offset more closely than there (0.11 and 0.01 at tt
and ss). The cause is not found.

A code write was run again in a scratch copy of the pfdcp bench at ss (nominal models,
vctrl 0.689 V, ref and fb aligned, code 20 written from 0 at 10 ns, as in the earlier
note). Dummy went 19.9 and 21.2 mV above vctrl in the first two cycles, then 2.5 mV
below by the fifth, and came within 1 mV after 17 cycles. The charge was +1.0 fC in the
first cycle and -0.38 to -0.10 fC a cycle afterwards, against -3.3 fC at the fifth
cycle before. The change was not split between the follower's direct input and the
other parts of the revision, so its cause is not found.

## Acquisition switch too weak slow and cold, and its release charge
Cause: lf has no supply pin, so the switch across half of R is an lvt NMOS with its
gate on acq alone. At the top of the window it has vdd - 0.95 V of gate drive, less
its body effect. With 40 um, R with acq high is within 2.06%, 5.49% and 0.97% of R/2 at
tt, ss and ff, but slow and cold (ss, 1.71 V, -40 C) it reaches 16.7% at 0.95 V.
Widening the switch brings it down, which shows that the switch's resistance sets the
error. The charge that the switch leaves on the filter as acq falls, its channel and
overlap charge, grows with the width in the same ratio. Runs: `signoff sim
signoff/smitick.toml pump_legs --corner ss --at temp=-40` on scratch copies of commit
322457f with only the switch's m changed (schematic).

| switch | R with acq high, departure from R/2 | charge as acq falls |
|---|---|---|
| 40 um (m=8 of w=5) | 16.7% | -40.6 fC |
| 80 um | 9.07% | -81.2 fC |
| 120 um | 6.22% | -121.6 fC |

Fix: lf gains a vdd pin, and the switch becomes a transmission gate (lvt NMOS of 30 um
on acq, lvt PMOS of 60 um on its complement from a local inverter), each device with
half-size dummies, source and drain shorted, on both of its sides and driven by the
opposite phase. The PMOS carries the top of the window when the NMOS runs out of gate
drive, and the dummies take back the channel and overlap charge. Same bench and
command, commit ae87670 (schematic):

| figure | tt | ss | ff | slow-cold (ss, -40 C) |
|---|---|---|---|---|
| R with acq high, 0.55 and 0.95 V | 5038, 5085 ohm | 5998, 6096 ohm | 4241, 4259 ohm | |
| departure from R/2 (row filter_acq_resistance, at most 10%) | 1.68% | 2.68% | 0.98% | 4.91% |
| charge as acq falls | +0.035 fC | -0.128 fC | +0.017 fC | +0.003 fC |

With acq low at ss (125 C, 1.71 V) the filter draws 0.70 to 0.72 nA from nr and 0.23
to 0.24 nA from vctrl over the window, against 0.67 to 0.68 and 0.22 to 0.23 nA with
the NMOS switch alone (scratch operating points of the filter, schematic), so the
transmission gate and its dummies add 20 to 40 pA.

## Unit current from the bias current
The pump's unit was vmid / R_rep with vmid a res_high_po divider of vdd, so Icp x R held
against the resistor corner but followed vdd (11.1% from 1.71 to 1.89 V) and had no
useful temperature coefficient, while the preset's step comes from the bias block's
current. The replica now forces its ten up units through R_rep onto vref, which a
one-to-one copy of ib_cp makes across Ra, 15 units of R_rep's own kind and size. So the
unit is ib times a resistor ratio, as the DAC's step will be, and the calibrated
bandwidth goes as R / R_dac. A diode-connected pnp, fed 1 uA, adds about one part in
eleven of its Vbe through Rb (29 units of w=0.35 res_high_po), for the reason below.
The old ib diode stays as a local diode (pb) for the replica amplifier and the
follower, fed 5 uA through vcn.

### Coefficient of ib x res_high_po
Measured first on the cells of commit 39931f2 with a scratch deck (bias block with its
users' diodes, cp at code 30 with up on and out at 0.75 V, and an ideal copy of ib_cp
into 15 units of w=0.69 l=20.12 res_high_po; schematic, vdd 1.8 V, one-thread ngspice):

| corner | ib_cp at -40, 27, 125 C | ib x 15 units at -40, 27, 125 C | ln ratio / dT, -40 to 27, 27 to 125, -40 to 125 C |
|---|---|---|---|
| tt | 4.143, 5.032, 6.268 uA | 0.6046, 0.7549, 0.9958 V | +3315, +2825, +3024 ppm/K |
| ss | 3.536, 4.301, 5.354 uA | 0.5779, 0.7227, 0.9528 V | +3338, +2820, +3030 ppm/K |
| ff | 5.051, 6.142, 7.674 uA | 0.6391, 0.7989, 1.0569 V | +3332, +2856, +3049 ppm/K |

The beta multiplier sits in moderate inversion (ib x Rs is about 72 mV), and its current
times res_high_po rises about 3030 ppm/K over the full range, some 400 ppm/K more than
the 2496 to 2703 ppm/K mean that the model bench asks for (tracking_tempco, in the
model's failure notes). A copy of ib alone would leave a stored code 5 to 7% off in
bandwidth at the other temperature extreme, so vref takes a share of the pnp's Vbe,
which is 0.742 V at 27 C and falls 1.59 mV/K, within 3 mV over tt, ss and ff (scratch
deck above on 250c27e). The share was set by hand from these figures and not
searched. Changing the bias block was not needed, since the mix sits inside cp.

### Mirror that copies ib
The error between XMib and XMref scales every code. With the old diode's size
(w=2 l=2 m=5) on both, 40 mismatch seeds at tt (scratch, the two devices alone, 5 uA)
gave 2.37% sigma. Larger sizes at the same seeds:

| XMib and XMref | sigma of the copy | Vsg at 5 uA, tt, one sample |
|---|---|---|
| w=2 l=2 m=5 | 2.37% | 1.15 V |
| w=4 l=8 m=4 | 0.64% | 1.30 V |
| w=8 l=8 m=5 | 0.60% | 1.20 V |
| w=10 l=10 m=5 | 0.48% | 1.20 V |
| w=14 l=8 m=5 (chosen) | 0.54% | 1.15 V |

The diode's Vsg must stay that of the preset's own w=2 l=2 m=5 diode, because the bias
block's outputs are plain single devices: ib_cp moves about 1% for each 0.1 V on its drain
(scratch dc sweep, ss, -40 C, 1.71 V), so ib_cp and ib_buf only match while they sit at
the same drain voltage. The longer candidates raise it by 50 to 150 mV.

Over 20 seeds at tt (scratch, bias and cp together, code 30) the unit spreads 1.19%
sigma against ib_cp on 250c27e, while ib_cp against ib_buf spreads 2.57%: the two
outputs of the bias block, single w=4 l=2 devices, are now the larger term in the
ratio of the pump's unit to the DAC's step. A 4 times larger replica amplifier pair
only took the unit's share from 1.19 to 1.11%, so most of it is the ten replica units
against the legs.

### Results
pump_legs bench (`signoff sim signoff/smitick.toml pump_legs --corner X`, schematic)
on 39931f2 cells with the bench of a52abcb, and on a52abcb. Unit x R is from -40 to
125 C at the corner's process and vdd, and the supply change at the corner's
temperature.

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| unit at -40, 27, 125 C (uA) | 0.511, 0.499, 0.475 | 0.426, 0.500, 0.601 | 0.431, 0.422, 0.401 | 0.354, 0.418, 0.505 | 0.621, 0.606, 0.580 | 0.529, 0.621, 0.745 |
| unit x R coefficient | +81 ppm/K | +2614 ppm/K | +84 ppm/K | +2671 ppm/K | +102 ppm/K | +2591 ppm/K |
| unit from 1.71 to 1.89 V | +11.13% | +4.98% | +11.11% | +4.13% | +11.18% | +5.77% |
| up unit at the corner | 0.4998 uA | 0.5005 uA | 0.4016 uA | 0.5052 uA | 0.6217 uA | 0.5301 uA |
| pump_leg_weight (at most 10%) | 0.83% | 0.84% | 0.79% | 0.83% | 0.84% | 0.81% |
| pump_boost_ratio (at most 10%) | 1.62% | 1.66% | 1.00% | 2.27% | 2.14% | 1.25% |
| filter_acq_resistance (at most 10%) | 1.68% | 1.68% | 2.68% | 2.68% | 0.98% | 0.98% |
| up to down over the window, boosted code 32 | 1.68% | 1.75% | 2.20% | 9.41% | 1.87% | 0.88% |
| CPU | 13.2 s | 18.3 s | 10.7 s | 16.8 s | 14.0 s | 23.3 s |

The unit still moves about 5% with vdd, of which ib_cp itself moves 4.25% at tt
(scratch deck above). The DAC's step will carry the same share, so it cancels in the
calibrated bandwidth at the calibration supply.

cp block bench (`signoff sim benches/blocks/blocks.toml cp --corner X` and
`benches/blocks/crossings.toml`, schematic), 39931f2 against 250c27e (same cp as
a52abcb):

| figure | tt before | tt | ss before | ss | ff before | ff | slow-cold before | slow-cold | fast-hot before | fast-hot |
|---|---|---|---|---|---|---|---|---|---|---|
| unit (code 1) | 0.5029 uA | 0.5036 uA | 0.4082 uA | 0.5126 uA | 0.6256 uA | 0.5332 uA | 0.4362 uA | 0.3575 uA | 0.5291 uA | 0.7302 uA |
| up and down at code 30 | 14.98, 14.97 uA | 15.00, 14.99 uA | 12.04, 12.03 uA | 15.14, 15.13 uA | 18.63, 18.62 uA | 15.89, 15.88 uA | 12.96, 12.92 uA | 10.63, 10.60 uA | 15.60, 15.55 uA | 21.58, 21.46 uA |
| up to down over the window | 0.27% | 0.27% | 0.19% | 0.23% | 0.36% | 0.33% | 0.65% | 0.53% | 0.56% | 0.91% |
| same, with boost | 1.23% | 1.28% | 1.51% | 7.16% | 1.43% | 0.87% | 3.89% | 2.83% | 1.29% | 6.67% |
| boost ratio at code 30 | 3.947 | 3.946 | 3.964 | 3.937 | 3.934 | 3.955 | 3.852 | 3.912 | 3.962 | 3.934 |
| residue | 0.023 fC | 0.025 fC | 0.23 fC | 0.18 fC | 0.13 fC | 0.14 fC | 0.15 fC | 0.12 fC | 0.031 fC | 0.013 fC |
| follower offset, idle, code 63 | 1.44 mV | 1.57 mV | 1.10 mV | 1.50 mV | 1.85 mV | 1.64 mV | 5.11 mV | 3.32 mV | 0.90 mV | 2.25 mV |
| follower tail headroom | 253 mV | 254 mV | 325 mV | 327 mV | 220 mV | 221 mV | 83.1 mV | 84.2 mV | 460 mV | 463 mV |
| one side on, up to down | 0.50% | 0.52% | 0.43% | 0.46% | 0.62% | 0.60% | 1.66% | 1.27% | 1.41% | 1.27% |
| pump supply, idle | 59.0 uA | 68.1 uA | 54.9 uA | 70.4 uA | 66.7 uA | 70.7 uA | 45.4 uA | 46.7 uA | 77.1 uA | 102.5 uA |
| CPU | 136 s | 162 s | 121 s | 137 s | 144 s | 162 s | 76 s | 151 s | 104 s | 123 s |

The same bench at tt with `--at vdd=1.71,1.89` gives a code-1 unit of 0.4764 and 0.5294 uA
before (+11.1%) and 0.4913 and 0.5157 uA after (+4.97%), up to down over the window
0.27% at both supplies, and with boost 3.05% at 1.71 V and 0.71% at 1.89 V (2.44% and
0.79% before). Its follower and one-side figures are taken at 1.71 V in every run. CPU
216 s before, 279 s after (two decks each).

### Static phase error
pfdcp bench (`signoff sim signoff/smitick.toml pfdcp --corner X --samples 20`, schematic,
lock points of the model parameters in the tree), 39931f2 against 250c27e:

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| mean, sigma | -8.8, 14.5 ps | -15.1, 18.2 ps | -4.2, 21.1 ps | -11.8, 23.5 ps | -4.9, 10.4 ps | -9.4, 14.8 ps |
| mean - 3 sigma to mean + 3 sigma (at most 100 ps) | -52.3 to +34.8 ps | -69.8 to +39.6 ps | -67.6 to +59.1 ps | -82.3 to +58.8 ps | -35.9 to +26.2 ps | -53.7 to +34.9 ps |
| offset_mv, mean and sigma | -0.36, 2.35 mV | -0.41, 2.98 mV | -0.33, 2.33 mV | -0.40, 2.93 mV | -0.33, 2.46 mV | -0.37, 3.03 mV |
| slope_ua, mean and sigma | 9.42, 0.23 uA | 9.43, 0.65 uA | 7.54, 0.27 uA | 9.42, 0.51 uA | 12.83, 0.58 uA | 10.99, 0.71 uA |
| correlation with slope_ua | 0.11 | 0.66 | -0.30 | 0.50 | -0.18 | 0.57 |
| CPU, all samples | 159 s | 118 s | 163 s | 100 s | 158 s | 116 s |

The row is met at every corner, with less margin. The nominal deck (`--samples 0`) gives
-10.80 ps before and -11.00 ps after at tt, so the change lies in the samples. Every
device added near the top of cp moves the mismatch draws of all that follow: the old
cp with one idle pfet at its top gave -14.1 ps mean and 15.2 ps sigma at tt (scratch
copy of 39931f2, same bench). The slope now carries the bias current's own 5.7% spread
over mismatch, since the unit follows ib_cp while the bench holds the code, and the
static phase error follows it. Whether the spread beyond the draw test comes from that
was not run, so its cause is not found. In the loop, calibration would scale the code
against the same spread.

## Boosted up current short at the window top when hot
With the unit rising 2100 ppm/K, a fixed boosted code carries more current hot: code 30
with boost is 59.5 uA at ss and 84.3 uA at the fast-hot crossing, against 47.8 and 61.9
uA before. At vctrl 0.95 V the up side then falls short: up to down over the window
with boost reaches 7.16% at ss and 6.67% fast-hot in the cp bench, and 9.41% at ss at
boosted code 32 in the pump_legs bench (tables above). An operating point of the
pump_legs boost deck at ss (code 32, boost, up on, out at 0.95 V) puts nup at 1.334 V,
0.38 V over out, with usum at 1.551 V, so the up steering switch drops enough to push
the shared cascode and the up sources out of saturation. No row reads this figure, and
the boost ratio at vctrl 0.75 V holds (pump_boost_ratio 2.27% at ss).

| attempt | pump_legs, boosted code 32 over the window, ss | static phase error, mean - 3 sigma to mean + 3 sigma |
|---|---|---|
| 250c27e, up steering PMOS 1.4 um | 9.41% | tt -69.8 to +39.6 ps, ss -82.3 to +58.8 ps |
| up steering PMOS (out and dummy) 2.8 um, its dummy 1.4 um (scratch copy of a52abcb) | 3.06% | tt -86.4 to +38.3 ps, ss -94.5 to +49.8 ps |
| boost legs on a cascode and switches of their own (85df8d9, below) | 0.48% | tt -32.8 to +36.9 ps, ss -39.7 to +46.2 ps |

The wider switch brings the window back but eats most of the static phase error's
margin at ss (ff: -66.4 to +36.9 ps), so it was not kept, and the failure stays open.
By estimate, not run, the codes that calibration sets fall as the unit rises, so the
boosted current at a lock point stays near that of the old pump, and a boosted code of
30 at 125 C lies above them.

### Boost path of its own
The boost legs now end on their own summing nodes (busum, bdsum) and reach out through
three copies of the code path's cascode and steering switches (XMbuc, XMbdc, XMbuon to
XMbddp, m=3 mult=3), so each path drops what the code path drops at the same code. The
boost switches take their gates from the code path's eight steering nets through a
NAND or NOR with boost and an inverter. While boost is low, bnup and bndn sit on dummy
and the boost switches to out stay off, so the locked pump sees only one minimum gate
input more on each steering net, on both sides. The new devices are placed last in the
subcircuit, so that every device above keeps its mismatch draws.

pump_legs bench (`signoff sim signoff/smitick.toml pump_legs --corner X`, schematic),
ebf19df against 85df8d9 (bias block of 8e4ca31 in both of the latter's runs):

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| up to down over the window, boosted code 32 | 1.75% | 0.31% | 9.41% | 0.48% | 0.88% | 0.35% |
| pump_boost_ratio (at most 10%) | 1.66% | 0.03% | 2.27% | 0.26% | 1.25% | 0.01% |
| pump_leg_weight (at most 10%) | 0.84% | 0.85% | 0.83% | 0.86% | 0.81% | 0.81% |
| filter_acq_resistance (at most 10%) | 1.68% | 1.68% | 2.68% | 2.68% | 0.98% | 0.98% |
| unit at -40, 27, 125 C (uA) | 0.426, 0.500, 0.601 | 0.429, 0.501, 0.598 | 0.354, 0.418, 0.505 | 0.359, 0.421, 0.504 | 0.529, 0.621, 0.745 | 0.531, 0.620, 0.737 |
| unit x R coefficient | +2614 ppm/K | +2537 ppm/K | +2671 ppm/K | +2581 ppm/K | +2591 ppm/K | +2505 ppm/K |
| unit from 1.71 to 1.89 V | +4.98% | +4.17% | +4.13% | +3.49% | +5.77% | +4.78% |
| CPU | 20.3 s | 27.2 s | 17.7 s | 23.7 s | 26.8 s | 30.1 s |

The coefficient and the supply change follow the bias block's new outputs (bias
failure notes, "Match between ib_cp and ib_buf").

cp block bench (`signoff sim benches/blocks/blocks.toml cp --corner X`, schematic),
ebf19df against 85df8d9:

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| unit (code 1) | 0.5036 uA | 0.5046 uA | 0.5126 uA | 0.5092 uA | 0.5332 uA | 0.5348 uA |
| up and down at code 30 | 15.00, 14.99 uA | 15.03, 15.02 uA | 15.14, 15.13 uA | 15.14, 15.12 uA | 15.89, 15.88 uA | 15.94, 15.93 uA |
| up to down over the window | 0.27% | 0.27% | 0.23% | 0.27% | 0.33% | 0.33% |
| same, with boost | 1.28% | 0.30% | 7.16% | 0.47% | 0.87% | 0.33% |
| boost ratio at code 30 | 3.946 | 4.000 | 3.937 | 3.997 | 3.955 | 4.000 |
| residue | 0.025 fC | 0.075 fC | 0.18 fC | 0.21 fC | 0.14 fC | 0.057 fC |
| leakage into out, idle | 51 pA | 63 pA | 1023 pA | 1219 pA | 56 pA | 70 pA |
| follower offset, idle, code 63 | 1.57 mV | 1.56 mV | 1.50 mV | 1.50 mV | 1.64 mV | 1.61 mV |
| follower tail headroom | 254 mV | 254 mV | 327 mV | 328 mV | 221 mV | 220 mV |
| one side on, up to down | 0.52% | 0.52% | 0.46% | 0.53% | 0.60% | 0.59% |
| pump supply, idle | 68.1 uA | 68.2 uA | 70.4 uA | 70.4 uA | 70.7 uA | 70.9 uA |
| CPU | 159 s | 199 s | 124 s | 196 s | 159 s | 211 s |

The extra 0.2 nA of leakage at ss and 125 C is worth about 0.3 ps of static phase
error at 15 uA. Its source was not run apart, so its cause is not found.

At the crossings (`signoff sim benches/blocks/crossings.toml cp --corner X`, schematic),
ebf19df against 85df8d9:

| figure | slow-cold before | slow-cold | fast-hot before | fast-hot |
|---|---|---|---|---|
| up and down at code 30 | 10.63, 10.60 uA | 10.78, 10.75 uA | 21.58, 21.46 uA | 21.58, 21.27 uA |
| up to down over the window | 0.53% | 0.52% | 0.91% | 1.95% |
| same, with boost | 2.83% | 0.52% | 6.67% | 4.77% |
| boost ratio at code 30 | 3.912 | 4.000 | 3.934 | 3.950 |
| one side on, up to down | 1.27% | 1.24% | 1.27% | 2.75% |
| residue | 0.12 fC | 0.087 fC | 0.013 fC | 0.073 fC |
| CPU | 155 s | 180 s | 127 s | 159 s |

Fast and hot, down now reads short. The bench holds one side on, so the idle side's
current goes through dummy, which the follower cannot hold: at vctrl 0.75 V with down
on, dummy stands at 1.535 V, and bndn with it. The boost path's off PMOS switch on the
out side (XMbdop) then leaks from bndn into out, and with it and XMbuop taken out of a
copy of the bench's deck (nominal, fast-hot, down on, boost low) down came back from 21.26 to
21.45 uA, the figure before. With boost high, down on and vctrl 0.95 V, dummy stands at
1.665 V, and the dummy-side PMOS switches, now four times as wide on each side, leak
into out: without XMbddp down rose from 83.43 to 84.39 uA (85.25 uA before). Both
happen only while one side is held on long enough for dummy to leave out, which is the
follower's open case (pump-follower in the pending list), so this is kept open as
pump-boost-fast-hot.

### Static phase error with the new bias outputs and boost path
pfdcp bench (`signoff sim signoff/smitick.toml pfdcp --corner X --samples 20 -j 2`,
schematic), mean - 3 sigma to mean + 3 sigma (limit +-100 ps), with mean and sigma:

| commit | tt | ss | ff |
|---|---|---|---|
| ebf19df | -69.8 to +39.6 ps (-15.1, 18.2) | -82.3 to +58.8 ps (-11.8, 23.5) | -53.7 to +34.9 ps (-9.4, 14.8) |
| 8e4ca31, bias outputs only | -38.5 to +27.7 ps (-5.4, 11.0) | -44.0 to +42.7 ps (-0.7, 14.4) | -32.2 to +25.3 ps (-3.4, 9.6) |
| 85df8d9, with the boost path | -32.8 to +36.9 ps (+2.1, 11.6) | -39.7 to +46.2 ps (+3.2, 14.3) | -23.0 to +34.2 ps (+5.6, 9.5) |
| CPU, all samples, in that order | 122, 111, 124 s | 111, 110, 119 s | 111, 122, 136 s |

The bias block's new devices come before the pump in the netlist, so they move every
pump device's mismatch draws, and the gain at 8e4ca31 is mostly a new draw: with
`--seed 2` at tt the three commits give -63.7 to +42.3 ps (mean -10.7, sigma 17.7),
-66.0 to +42.0 ps (-12.0, 18.0) and -57.5 to +49.9 ps (-3.8, 17.9), CPU 109, 111 and
125 s. At ss and ff with `--seed 2`, ebf19df gives -75.3 to +61.4 ps and
-49.8 to +34.9 ps, and 85df8d9 (run on dffb697, which changes comments only) -69.5
to +61.5 ps and -41.1 to +41.6 ps, CPU 96 and 108 s against 117 and 132 s. The boost path's devices are placed last in the pump, so 8e4ca31 and 85df8d9
share their draws (the offsets match sample for sample), and the boost path moves the
mean by +7.5 ps at tt (+8.2 ps with seed 2), +3.9 ps at ss and +9.0 ps at ff. That shift
comes from the eight gate inputs that the boost gates add to the steering nets: with
those inputs tied to the level that boost low gives, the run at tt returned to -38.5 to
+27.6 ps (scratch copy of 85df8d9, CPU 128 s), while taking the boost legs back onto
usum and dsum left it at -32.8 to +37.3 ps (scratch copy, CPU 123 s). Since the means
were negative, the shift brings every bound nearer zero than at ebf19df, and the row
is met with more margin at every corner.
