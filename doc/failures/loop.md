# Loop and lock bench: design failures

## The whole transistor lock runs past 30 minutes
Cause: the deck holds about 1,200 kit transistors (589 of them in the pump's unit
legs) and needs a 20 ps step ceiling. The first lock run at tt (2.3 us, default
solver) was stopped by signoff at 30 minutes. KLU took a quarter off (54 s for 60 ns
against 74 s); a 50 ps ceiling took another third but moved the feedback edge by
150 ps in 50 ns, and device bypass moved the first feedback edge by 2.5 ns, so
neither was kept. Each operating point of the whole deck costs a further 30 to 45 s.
Fix: the two-run method of the specification. The loop bench runs a settling run
with the transistor detector, pump, filter, window comparators and bias around a
behavioural oscillator and divider fitted to the corner's ring bench, then checks on
the whole transistor deck started in lock (next section). The whole transistor lock
stays as `make lock-whole`; it now warms the ring up first and runs 90 reference
cycles after the 2 ns error. It locked at tt (settled 1.04 us after the first
reference edge, 39.5 CPU minutes, commit 5d8a102) and at ss (1.16 us, 42.4 CPU
minutes, commit bec56c2), so neither fits 30 minutes and the two-run method stays.
On the revised oscillator with the extracted ring (commit 7749390, a second machine, the
three corners run at once) it locked at tt, ss and ff in 35.2, 32.4 and 37.5 CPU minutes
a bench (31.8, 29.3 and 33.6 of lock runs), so it still does not fit 30 minutes a
corner, and the two-run method stays (README, How the lock rows are made).

## The ten-cycle check did not start in lock
Cause: the check started the ring from rest with the reference aligned to its first
feedback edge. The ring's start transient moved the phase by up to 6 ns, nothing
judged the count, and the sign test read only the pump switches' channel current,
so in lock it judged no cycle.
Fix: the check run now starts in lock. The deck is warmed up for 80 ns from the
preset with the pump code at 0 (no leg conducts) and the reference held low, so vctrl
and the C1 node keep their preset while the ring and regulator settle. In the
warm-up at tt (`make lock-whole` at tt, commit bec56c2) the output ran 992 MHz in the
first 10 ns and settled to 899.2 MHz by 70 ns at vctrl 0.7301 V. The bench then
moves vctrl by one Newton step, (N x fref - f) / Kvco, and warms up again at the new
value. In the check run a reference edge between the last two warm-up feedback
edges clears the detector (its down side was left set), the pump code is written,
and the reference follows the feedback, first 300 ps early (feedback late) for ten
cycles, then one period 300 ps longer, so the feedback starts early, for 25 cycles.
Each segment fails unless all ten counts are N and the filter's net charge,
C1 x dV(C1) + C2 x dV(vctrl) with C1 = 50 pF and C2 = 1.5 pF, has the correcting
sign (positive when the feedback starts late). A start within 100 ps raises, because
it judges nothing. Power and spur are read over the last 20 cycles of the run, which
must all lie within 100 ps.

## The lock runs take twice their CPU budget
Cause: with the 20 ps ceiling the whole deck costs about 1.1 CPU s a nanosecond and
30 to 45 s an operating point. The check run (140 ns warm-up and 35 reference cycles)
took 17.2 CPU minutes at tt and 16.6 at ss by itself (check decks of `make lock` at
commit ba44fe8, rerun with ngspice after signoff stopped the bench at the loop
bench's 30-minute limit), against 15 minutes for all the lock runs of a corner. The
two warm-ups and the settling run add about ten more.
Fix: none yet. The budget is missed and recorded.

## The power window at tt was not aligned
Cause: in the same tt check run the late check ended 96 ps late, so the early check
started at -216 ps and its offsets were -127 and -107 ps at the fourth and fifth
cycles, inside the 20-cycle window, which must stay within 100 ps.
Attempt: the early check runs three more cycles (28), so the window starts at its
eighth cycle (-61 ps in that run). At ss the window held within 48 ps.

## False operating point in the detector's ramp
Cause: the detector's pulse-length ramp resistor (XR1, res_xhigh_po) lets the
operating point settle on a false solution with the ramp node near +170 V and its
top near -104 V; the state holds through the transient and the detector then draws
4 to 4.8 mW from vdd. Which deck lands on it depends only on the solver's path. The
runs that show it:

| deck and corner | vdd power | ramp node |
|---|---|---|
| warm-up of `make lock-whole`, tt, commit bec56c2 | 4.83 mW | 183.7 V |
| same deck, XR1 changed to res_high_po | 0.076 mW | 1.80 V |
| same deck, ramp capacitor started empty (.ic) | 0.18 mW | 0.05 V |
| old ten-cycle check deck, ss, netlists of commit 0048340 (bias with m=) | 4.07 mW | 165.5 V |
| same, XR1 changed to res_high_po | 0.072 mW | 1.71 V |
| same, bias devices repeated | 0.072 mW | 1.71 V |

These are 0.1 ns runs at the operating point; the first row's warm-up held 4.83 mW
for all of its 80 ns. With one supply a block (`benches/loop/trace.py`, commit
262f5ef, signoff's ss header) and the ramp started in the false state, the detector
alone drew 4.00 mW over 20 ns at ss (4.76 mW at tt) while every other block stayed
at its normal power, and the ring ran.
Fix: the lock decks start the ramp capacitor empty (.ic), which is where the
detector rests with no pump pulse. The netlist keeps res_xhigh_po, so another deck
can land on the same state; changing XR1 to res_high_po, as the pump's divider did,
is for the detector's owner.

## Excess current at ss blamed on m= in the bias block
This note said that the 4.84 mW drawn from vdd in the old check run at ss came from
m= on the bias block's kit devices. That was wrong. Writing a kit device with m= and
mult= or repeating it gives the same currents, and the excess is the false operating
point above: with the netlists of that time, repeating the bias devices only moved
the solver off the false state, and today's netlist with repeated bias devices lands
on it at tt. The clock root on vdd with a stalled ring was also suspected; the trace
shows the excess in the detector with the ring running and the root on its own
supply.

## Operating point of the whole deck
Cause: direct iteration and gmin stepping fail on the whole deck. At tt source
stepping then passes through a singular matrix at the window comparator's tail node
(xvwin.hi_tail), which the run helper rightly treats as a failed run (0.2 ns run of
the lock deck with the preset .ic). With a 1e15 ohm shunt on every node, gmin
stepping completed at tt, but at ff every method failed and ngspice's transient
fallback left the regulator at vreg = 0.42 V with the ring stopped, where it stayed
for the whole 140 ns warm-up (`make lock CORNER=ff`, commit ba44fe8). The same ff
deck without the shunt found vreg = 1.024 V.
Fix: `.options rshunt=1e12`. Dynamic gmin stepping then converges at tt (14 s) and
at ff (9 s, vreg = 1.024 V). The shunt leaks about 1.5 fC a microsecond from the
filter, a few percent of a check's charge. That the regulator holds a state at
0.42 V with the ring stopped is for the regulator's start-up bench.

## Oscillator gain three times the plan
Cause: the unstarved lvt ring changes 2.1 to 2.4 per volt of vreg near vmid, so Kvco
at N = 18 is 2.98 GHz/V referred to vctrl (ring bench, schematic, tt) against the
plan's 1 GHz/V.
Fix (partial): the code formula holds Icp x Kvco / N, so the pump runs at code 10
(5 uA) and the loop's dynamics are as planned. The static phase error per fC of
residue triples; lowering the ring's gain is open.

## Pump current signs in the bench's DC check
Cause: the bench read the pump's up current as -i(vout), but a current into the
node flows through the probe source from plus to minus, so up read -5 uA.
Fix: up is i(vout) and down is -i(vout). The DC check has since left the bench; the
checks above judge the filter's charge instead.

## Repeated pump devices slowed the deck
Cause: the pump's unit legs were first rewritten as repeated kit instances, 589
transistors in all, to keep m= out of the netlist. Its currents were unchanged
(unit 0.5001 uA, mismatch 0.046%), but 60 ns of the whole deck took 113 s against
74 s.
Fix: the pump keeps m= with mult= on kit devices only; no subcircuit of the
project's own carries it.

## Power window not in lock at ff
Cause: the check run read power and spur over the last 20 of the 28 cycles that
followed the early check's 300 ps step. At ff the loop had not settled by then: one
offset in the window was 102 ps against the 100 ps bound and the carrier drifted by
864 ppm, so the bench failed (`signoff sim signoff/smitick.toml loop --corner ff`,
commit f42ff58, schematic; the same run with a 50 ps step ceiling read 89.8 ps and
804 ppm). At tt the same window held 65 ps but drifted 661 ppm, so no spur was read.
First fix, which failed at ss: the check run read power and spur over its first 20
cycles, with the reference on the warm-up's feedback edges, and the late and early
checks followed. From that start the offsets went -43, ..., +148 ps (cycle 11), ...,
+65 ps (cycle 20) at ss, and peaked at 60 ps at tt and 23 ps at ff (`signoff sim
signoff/smitick.toml loop --corner X`, commit a456ab8, schematic); the bench failed at
ss on 148 ps. The cause of that transient is not separated. Two candidates were seen
in the same ss run and not removed one at a time: each reference edge kicks vctrl by
about 1.5 mV (the clearing edge -1.46 mV, its falling edge +1.57 mV), and the preset
warm-up was still drifting (-560 ppm at 120 ns, -686 ppm at 140 ns).
Fix: the late check comes first, the reference keeps its timeline for ten cycles of
recovery, power and spur are read over the next 20, and the early check follows
from lock. The run is 51 cycles against 38.

## A 50 ps step ceiling on the whole deck
Tried to cut the check's CPU. At ff the ring's frequency at the preset moved by
0.31% (-4066 ppm against -934 ppm with 20 ps) and the Newton step landed 851 ppm
off, for 4% less CPU (36.7 against 38.3 CPU minutes of lock runs). The ceiling stays
at 20 ps. A 140 ns warm-up deck at ff took 245 CPU seconds with the defaults, 227
with reltol 2e-3, 230 with reltol 3e-3 and 249 with gear integration (run outside
CI), so the tolerances stay as they are too.

## Check run not in lock at ss with the offset regulator
With the revised oscillator and the extracted ring, the check run at ss started
1077 ppm off and its power window held offsets up to 332 ps, so the bench failed
(`signoff sim signoff/smitick.toml loop --corner ss`, commit 6b4e1e2). At tt it passed,
but the Newton step moved the check's start only from 291 to 274 ppm. The warm-up run
shows why: with vctrl held within 0.3 mV, vreg was still falling at 140 ns (1193.5 mV
at 100 ns, 1192.3 mV at 135 ns at ss) and the output with it (901.19, 900.26 and
899.94 MHz at 100, 120 and 135 ns), a time constant near 35 ns against the first
regulator's 11 ns; at tt it had settled by 120 ns. The frequency the Newton step reads
over the warm-up's last 20 ns was therefore not the free-running one.
Fix: a 250 ns warm-up.
With the 250 ns warm-up the ss check run started 26 ppm off (the Newton step now
lands), but it failed on two other counts: over the late check the feedback drifted
from 247 to 313 ps late while the filter's net charge was -2.94 fC, the wrong sign for
a late feedback, and the power window held offsets up to 143 ps with the carrier
drifting 434 ppm (`signoff sim signoff/smitick.toml loop --corner ss`, commit 721b745).
The settling run at ss, with the same detector, pump and filter, locks to 28.9 ps. The
cause is not found, and the ss lock rows are listed.
A rerun with more nodes saved (commit c3f836f's netlists, same figures) showed the
pump's dummy node falling from 3.3 mV above vctrl to 21 mV below it by the fifth
cycle of the late check and recovering over about 25 cycles, while vctrl's C2 node sat
up to 0.9 mV below the C1 node. The pump code is written 14 ns before the late check,
and a scratch deck of the detector, pump and filter alone showed that a code write
does this by itself (doc/failures/pump.md).
Attempt 2: the check run writes the code at t = 0 and places the reference on every
predicted feedback edge of the warm-up, so the loop runs in lock from the start
(commit 6cd2996). All three corners failed: at tt vctrl rose from 723.9 to 778.8 mV in
the first 40 ns, and the check started 11154 ppm off (ff 47084 ppm low, ss 2595 ppm
low), with the late check starting on the wrong side. The cause is not found; the
detector's and pump's state at an operating point with the code set is suspected.
Attempt 3: the code is written nine cycles before the late check (LEAD_CYCLES), just
after a clearing edge, with the reference on the feedback edges in between (commit
7d45ec2). Every check passed at every corner (`signoff sim signoff/smitick.toml loop
--corner X`): the late check's net charge was +19.2, +18.2 and +19.1 fC at tt, ss and
ff, and the power window held 33.8, 42.9 and 46.4 ps. The code write still shows: the
late check started 444, 555 and 373 ps late instead of 300, and the output was 626,
1532 and 87 ppm low at its start. So the cause is shown in the loop too: with the code
written 14 ns before the check the ss late check had the wrong sign, with nine cycles
in lock between them it has the right one. Fixed; the pump's own transient stays
listed as pump-code-write.

## Reference spur not read at tt and ss
The spur row fits the timing error of the output's rising edges with a sinusoid at
50 MHz and refuses any set of edges whose carrier period drifts by more than 100 ppm,
because a carrier still moving leaks into the sinusoid. Over the whole 20-cycle power
window the carrier drifted 186 ppm at tt and 599 ppm at ss (CI run of commit 34b9291),
so only ff gave a figure.

Fix: the power window stays as it was, and the spur is read over the longest window of
whole reference cycles inside it whose drift is 100 ppm or less, the latest of equally
long ones. Reference edges are counted from the late check's first edge, so the power
window runs from edge 20 to edge 40. A window's drift is the larger of the drift that
the spur fit itself refuses (first against last period of its quadratic trend) and the
spread of the mean output period of its cycles. Each cycle's period is taken over 18
output periods from the first output edge after its reference edge, so the reference
spur cancels in it. The spread catches a carrier that holds and then moves at one end
of the window, which the quadratic trend smooths over. At tt and ff it is the spread
that sets the window (tt, edges 23 to 40: fit 88 ppm, spread 123 ppm; ff, edges 20 to
40: fit 4 ppm, spread 103 ppm). The bench prints the window's first and last edge and
its drift (check_spur_first_cycle, check_spur_last_cycle, check_spur_drift_ppm). With
no settled window it prints the least drift found and where, and no spur figure, so
the row fails.

A window must hold at least ten cycles (200 ns, 180 output periods). The fit then
resolves 5 MHz, and a timing error anywhere from 0.25 to 10 MHz, sized to just pass
the drift limit, reads at least 70 dB below the carrier (worst phase, steady_spur on
synthetic edges), so it moves a 35 dB figure by less than 0.2 dB. That would hold for
shorter windows too. The floor comes from the drift limit instead: over fewer than ten
cycles, 100 ppm would pass a carrier drifting faster than 10 ppm a cycle, twice what
it passes over the full window.

Bench runs of commit 60e9a8e (schematic pump, extracted ring, the other blocks
schematic), `signoff sim signoff/smitick.toml loop --corner X -j 2` with an empty run
cache, on a machine shared with other runs:

| corner | spur | window (reference edges) | drift | power | bench CPU |
|---|---|---|---|---|---|
| tt | 35.78 dB | 24 to 40 (16 cycles) | 94 ppm | 2.618 mW | 18.2 min |
| ss | no figure | none; least 121 ppm over 30 to 40 | - | 2.185 mW | 14.3 min |
| ff | 33.16 dB | 21 to 40 (19 cycles) | 70 ppm | 3.049 mW | 18.8 min |

At ss every other figure equals that of the same bench run at the commit before
(5aa4817), and the tt power is the README's CI figure. Across the windows that end at
edge 40 the fitted spur hardly moves (35.76 to 35.88 dB at tt, 39.4 to 40.0 dB at ss),
so what keeps ss from a figure is the drift and not the reading. The ff figure misses
the row's 35 dB by 1.8 dB, as it did over the whole window in CI (33.2 dB, commit
34b9291).

At ss the check run is too short for a settled window. The carrier falls through the
power window from 900.54 MHz (edge 20) to 900.07 MHz (edge 30) and 899.96 MHz (edge
39), its change falling from about 20 ppm a cycle at edge 31 to 5 ppm at edge 39. The
best ten-cycle window, 30 to 40, drifts 121 ppm; nine cycles (31 to 40) would read 99
ppm, which the ten-cycle floor refuses.

Proposed change: more cycles in lock between the power window and the early check,
which leaves the power window where it is. The ss check deck of the run above with
four such cycles added, run by hand with ngspice (outside the bench), read the same
power (2.1855 mW) and window offsets (42.9 ps), and a spur of 39.49 dB over edges 32
to 44 (12 cycles, 83 ppm). The ten-cycle windows that end at edges 42, 43 and 44 drift
83, 67 and 54 ppm, so two added cycles are the least that gives a figure today and
four leave some margin. The early check then started at -334 ps (against -338),
counted 10 of 10 and carried -14.4 fC, so it still passes. That deck took 11.6 CPU
minutes for 1343 ns, 0.52 CPU s a ns, so four cycles (80 ns) cost about 0.7 CPU
minutes a corner, about 2 over the three corners of CI. The change is not made yet,
because the check run's schedule is pinned by its unit test and described in the
README, which must change with it. Any change to the pump's code-write transient will
move these drifts, so the figures above hold for the pump of commit 60e9a8e only.

## Spur on the revised pump, with four steady cycles

The check run now keeps four in-lock cycles after the power window, which the spur's
window may use (commit a2a2608). The loop bench on the revised pump (`signoff sim
signoff/smitick.toml loop --corner X -j 2`, a scratch worktree of commit 3444117 with
the pump of 63dcb94, extracted ring, the other blocks schematic) gave:

| corner | spur | window | drift | lock phase | power | bench CPU |
|---|---|---|---|---|---|---|
| ss | 39.81 dB | reference edges 20 to 44 | 84 ppm | 24.8 ps | 2.213 mW | 21.6 min |
| ff | no figure | none; the least is 113 ppm, over edges 25 to 39 | - | 16.7 ps | 3.084 mW | 24.9 min |

Both ran at once, with the load near 2 on 8 cores. At ff the cycles' mean periods
(18 output periods each) swing about 100 ppm either side with a period of nine to ten
reference cycles (near 5 MHz), and the swing shrinks from about 200 ppm peak to peak
over edges 20 to 31 to 140 over edges 32 to 44, while the phase offset creeps from -48
to -7 ps. With the pump of 5aa4817 the same bench read 33.16 dB at ff over edges 21 to
40 at 70 ppm. What makes the swing is not found; the spur at ff stays unread
(pending `spur-ff`).

## Power window ahead of the late check

The power window and its four steady cycles now come straight after the nine lead
cycles, on a timeline of whole periods from the last predicted feedback edge. The late
check follows one cycle on, and the early check follows the late one with no recovery
between them. The check run ends 180 ns sooner (1.163 against 1.343 us at tt), because
the ten recovery cycles are gone. An earlier window at the run's start failed at ss with
148 ps (section "Power window not in lock at ff"), but that run wrote the pump code at
t = 0 with no cycles in lock before the window. Here the code is written nine cycles
ahead of it.

The loop bench at each corner (`signoff sim signoff/smitick.toml loop --corner X`,
scratch worktrees of commit 97ae6f3, extracted ring, the other blocks schematic, the
three corners at once beside three runs of the flow), against the CI run of commit
7e9de50:

| corner | window phase | window frequency | spur | spur drift | power | late start, end | early start, end |
|---|---|---|---|---|---|---|---|
| tt | 18.9 ps (28.8) | 2.6 ppm (42.2) | 36.49 dB (35.98) | 70 ppm (61) | 2.6486 mW (2.6483) | +313, +31 ps | -295, -54 ps |
| ss | 18.9 ps (24.0) | 4.2 ppm (25.1) | 40.22 dB (39.81) | 17 ppm (84) | 2.2132 mW (2.2130) | +315, +49 ps | -281, -66 ps |
| ff | 8.3 ps (49.4) | 3.6 ppm (78.6) | 34.00 dB (none) | 69 ppm (113, none read) | 3.0844 mW (3.0844) | +305, +11 ps | -317, -60 ps |

Every count and sign check passed: the late charge read +13.7, +12.3 and +15.3 fC and
the early -18.0, -14.6 and -22.0 fC at tt, ss and ff. The spur is now read over all 24
cycles at every corner. The settling run's figures and the model agreement (3.30, 3.34
and 2.13%) are the same digit for digit, since neither reads the check run. At ff the
spur reads 34.00 dB, under the stretch row's 35 dB, so it is listed (`spur-ff`). The
swing of about 5 MHz that kept the ff spur unread, over the window after the late
step, is not seen in the window ahead of it. What made it is still not found.

## A run mixed two versions of the analog level
Cause: the loop bench's decks include spice/smitick_analog.spice from the worktree when
each deck starts, while signoff copies the leaves into its netlist when the bench
starts. lf gained a port while a loop run at tt was under way, so its check deck met
the new instance line and the old leaf and stopped with "Too many parameters for
subcircuit type lf" (`signoff sim signoff/smitick.toml loop --corner tt`, started at
commit f084ac3).
Fix: none in the bench; the level above is left alone while a loop run is under way.

## Spur at ff after the comparators moved

With the window comparators' input moved from vctrl to C1's plate (nr), where their
kick lands on 50 pF instead of C2's 1.5 pF, the spur reads 61.77 dB at tt, 68.83 dB at ss
and 59.05 dB at ff (loop bench in the CI run of commit 26a45ad). The ff figure is over the
stretch row's 35 dB, so `spur-ff` left the pending list. The move was made for the
larger above comparator (doc/failures/vwin.md); that the earlier 34.00 dB at ff came
from the comparators' kick is likely but was not shown by a run at ff with them removed.

## Whole transistor locks of earlier revisions

These runs were the README's record before the revised oscillator's whole locks.

It ran earlier on the first oscillator (vreg = 1.4 x vctrl, binary bank, schematic
ring) at the commits named below, on an earlier machine: tt and ss on netlists that
also differ in the detector's ramp resistor (res_xhigh_po then, with the ramp started
empty), ff on the netlists of the first oscillator's last revision. It locked at all
three.

| corner (commit) | lock phase, last 20 cycles | frequency error | settled by | counts | power (vdd, vdd_reg, vdd_clk, vdd_mon) | spur below carrier | CPU |
|---|---|---|---|---|---|---|---|
| tt (5d8a102) | 33.3 ps | 48.8 ppm | 1.04 us | 90 of 90 | 2.21 mW (0.176, 1.450, 0.580, 0.00001) | 32.3 dB | 39.5 min |
| ss (bec56c2) | 66.0 ps | 77.4 ppm | 1.16 us | 90 of 90 | 2.34 mW (0.170, 1.634, 0.531, 0.0001) | 36.0 dB | 42.4 min |
| ff (7b148f7) | 17.5 ps | 18.2 ppm | 0.94 us | 90 of 90 | 2.67 mW (0.191, 1.838, 0.638, 0.000002) | 29.0 dB | 55.9 min |

The first oscillator's model against these runs (`python3 benches/loop/agree_whole.py
RUN_FOLDER model/params/CORNER.json`, with the parameters generated at commit 979722f,
outside CI): from each run's preset and first offset, the largest difference in phase error
over its 90 reference cycles, as a share of the 2 ns step, is 14.1% at tt, 20.0% at
ss and 10.0% at ff.

At review the first loop's whole deck (3 us, KLU, 20 ps ceiling) locked at all three
corners: tt 0.64 ps and 7.6 ppm over the last 20 cycles, ss 6.2 ps and 3.7 ppm, ff
16.6 ps and 22 ppm, at 80 to 88 CPU minutes each.

The 4.84 mW excess that the first loop's check run drew from vdd at ss was not `m=` in
the bias block. With one supply a block (`benches/loop/trace.py`, ss) the detector alone
drew 4.0 mW: its ramp resistor on res_xhigh_po let the operating point settle with the
ramp node near +170 V. The resistor is now res_high_po, and the lock decks also start the
ramp empty (`doc/failures/loop.md`, `doc/failures/pfd.md`).
