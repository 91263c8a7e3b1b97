# CI

## CI takes more than 200 CPU minutes

`.ci/run` at commit cc6e0df took 324.6 CPU minutes and 64 minutes wall on the CI
machine, against 200 CPU minutes. On this machine, with the whole of CI or several
benches sharing it, the benches of the same netlists took:

| bench | tt | ss | ff | run |
|---|---|---|---|---|
| loop | 46.5 | about 50 | 52.7 | `signoff sim signoff/smitick.toml loop --corner X`, commit c3f836f |
| monitor | 27.4 | 28.3 | 29.4 | CI run of cc6e0df on this machine, stopped in its loop bench |
| ring | 19.4 | 15.2 | 16.7 | same |
| model | 17.9 | 9.8 | 11.3 | same |
| pfdcp, 20 samples | 5.3 | 5.7 | 7.0 | same |
| ripple | | 4.9 | | `signoff sim signoff/smitick.toml ripple --corner ss`, commit c3f836f |

The loop and monitor benches alone come to about 235 CPU minutes here. Both are set by
rows: the loop bench must show lock on transistors at each corner (ten cycles of the
whole deck started in lock, each way, and an in-lock window), and the monitor's row
fixes 0.5 ps strobe steps over 16 beat edges at four jitter levels at each corner.

Attempts:

1. A 50 ps step ceiling and looser tolerances on the whole loop deck: 4% less CPU,
   and the ring's frequency moved by 0.31% (recorded in loop.md). Not kept.
2. The monitor simulates only the strobes that can toggle, with KLU, and its strobes
   span 3 sigma instead of 4 (monitor.md): about half of that bench's CPU saved. Kept.
3. Device bypass (`.options bypass=1`) on the loop's warm-up deck at tt, 60 ns
   (commit c3f836f's deck, run outside CI): 22% less transient CPU, but vreg came out
   at 0.865 V against 1.189 V without it, and the ring had barely started. The option
   was the only change, so it is the cause. On a 40 ps monitor run it took 48 s
   against 44 s. Not kept.
4. The monitor run's print step (`.tran` 50 ps instead of 10 ps): the same 45375 time
   points and 194831 iterations. Not kept.

The CI run of commit b1d8c55 on this machine (fresh clone, empty HOME, 8 cores) took
66 minutes wall and 373.4 CPU minutes. Each bench's own CPU figure, in minutes:

| bench | tt | ss | ff |
|---|---|---|---|
| loop (check run alone) | 46.2 (34.2) | 44.5 (33.2) | 49.6 (36.0) |
| monitor | 27.6 | 27.0 | 27.6 |
| ring | 11.4 | 10.4 | 12.3 |
| model | 13.6 (jitter estimate 6.2) | 7.3 | 7.8 |
| ripple | 6.5 | 6.1 | 6.5 |
| pfdcp, 20 samples | 4.2 | 4.3 | 4.7 |
| flow | 37.2 | | |
| logic | 4.4 | | |

The check runs' figures come from sampling each ngspice process's CPU time every 15
seconds. In the first 25 minutes every bench and corner ran at once, each with two
ngspice runs, so the load stood at 11 to 15 on 8 cores. The check run is 63,892 time
points for 1.26 us of the whole deck (about 1,070 kit transistors), nearly every step
at its 20 ps ceiling.

5. The ring bench's decks on KLU (commit ebf7267). The staircase of band 0 at tt took
   37.5 CPU seconds against 55.4 (both run beside the CI run of b1d8c55), and the
   whole ring bench at tt printed every frequency, step and lock point within 0.002%
   of that CI run's. Kept.
6. Fewer runs at once (commit ebf7267). Band 0's deck took 55.4 CPU seconds with the
   load at about 15, 38.3 with it near 5, and 36.5 to 43.7 each with five copies run
   together, the load near 8. CI now sets SMITICK_JOBS=1, so each bench runs its decks
   one at a time and signoff's one bench a core fills the machine. Kept.

With 5 and 6 the CI run of commit d8f51b1 (fresh clone, empty HOME, this machine) took
54 minutes wall and 319.7 CPU minutes, against 66 and 373.4 for b1d8c55, the load near
8 to 10 in its first 25 minutes. By bench, in minutes: loop 42.3, 40.7 and 45.3 (check
run 31.6, 30.6 and 32.5), monitor 23.5, 23.4 and 24.2, ring 7.0, 6.9 and 8.2, model
11.5, 5.0 and 5.6, ripple 4.9, 4.6 and 4.8, pfdcp 4.2, 2.9 and 3.2, flow 33.2, logic
4.5. The rows' figures against b1d8c55's (values files of both runs): lock frequency
error 5.40 against 5.14 ppm at tt and 2.94 against 2.11 ppm at ff, lock phase 23.61
against 23.45 ps at ff and 3.49 against 3.48 ps at tt, model agreement 8.71 against
8.59% at tt and 6.39 against 6.44% at ff; every other figure within 0.03%. The ring's
curves, which KLU moved by up to 0.002%, set the settling run's oscillator and preset.

The CI run of commit 34b9291, the same code with documents changed, took 54 minutes
wall and 309.9 CPU minutes, and its values file equals d8f51b1's: loop 39.2, 36.5 and
44.4, monitor 23.1, 23.2 and 23.6, ring 7.5, 7.1 and 8.6, model 10.7, 4.7 and 5.2,
ripple 5.1, 4.7 and 5.4, pfdcp 3.4, 3.2 and 3.8, flow 33.4, logic 4.2.
7. The flow at 30% core utilisation instead of 40 (scratch copy, both run together):
   detailed routing took 1,774 CPU seconds against 1,304, global routing 420 against
   419. Not kept.
8. Looked at and not tried: ending the check run after the early check at ss and ff,
   where no binding row reads its power window, would save about 400 ns of its
   1.26 us there (about 11 CPU minutes a corner), but it would drop the only
   reference spur figure (ff); the power window's 20 cycles are the review's fix for
   power (Design review, row L2).

9. The flow on one thread instead of two (scratch runs side by side at commit 97bf543,
   whose flow files are those of b1d8c55): global routing took 340 CPU seconds against
   379, placement and clock tree a few seconds less. Both runs were stopped in detailed
   routing to free the machine for CI, so the whole flow's figure was not measured.
   Not kept.

10. The monitor's tolerances, on one beat-edge deck of the CI run of b1d8c55 (10 ps,
    edge 0, tt, run beside that CI): 11.8 CPU seconds as it is (reltol 2e-4, trtol 1),
    8.3 with trtol at its default and 7.6 with reltol 1e-3. All three latched the same
    18 toggles, but q's crossings moved by up to 17 ps and 8 ps, and the bench's own
    note gives the reason for its tolerances (the threshold lands 2 ps or more off with
    the defaults, and flickers over 0.3 ps). Not kept.

Nothing found up to here brought CI under 200 CPU minutes on that machine without
changing what the loop and monitor rows measure: the three check runs alone took about
100 CPU minutes there, and the monitor's 0.5 ps steps over 16 beat edges at four levels
about 80.

## The same code on a second machine

The CI run of commit 7749390, whose code is that of 34b9291 and d8f51b1 (only documents
changed), on a second machine of the same kind (8 cores, AMD EPYC under KVM; fresh
clone, empty HOME, bare environment) took 27 minutes wall and 158.7 CPU minutes, under
the 200 allowed, and exited 0. Its 372 unit tests passed, the ring ended `SIGNOFF PASS`
and smitick `SIGNOFF OPEN` with only static_phase_error and hop_settling failing, and
all four faults were reported caught. `doc/results.py` and `doc/datasheet.py` run on its
values file, naming commit 34b9291, rewrote the README table and the datasheet byte for
byte as they were, so every figure that they print equals the run of 34b9291.

The benches' own CPU figures in this run, in minutes at tt, ss and ff, with the run of
34b9291 on the first machine in brackets (there from sampling each process's CPU time):
monitor 12.4, 12.2 and 12.3 (23.1, 23.2, 23.6); ring 4.4, 4.0 and 4.9 (7.5, 7.1, 8.6);
model 5.8, 3.0 and 3.4 (10.7, 4.7, 5.2); ripple 2.7, 2.6 and 2.8 (5.1, 4.7, 5.4); the loop
bench's lock runs (settling, warm-up and check run) 20.1, 18.7 and 21.3. The flow's logs
give 177 CPU seconds for global routing and 621 for detailed routing (about 420 and 1,300
to 1,550 before). A check run at tt on the second machine (a scratch copy with `rusage
all` added, run beside this CI run) took 1,100 CPU seconds, against about 30 minutes on
the first, for 63,892 time points and 270,177 iterations, 833 seconds of them in device
loading; its warm-up run took 196 seconds. So the same decks, giving the same figures,
took 1.5 to 2.5 times less CPU on the second machine. No code changed. Band 0's
staircase deck of the ring bench at tt (commit ebf7267's deck, the same here but for its
include paths), which took 38.3 CPU seconds on the first machine with the load near 5
(attempt 6), took 15.5 on the second with the load near 3, so the machines differ
in speed on one deck by 2.5 times.
During this run the second machine also ran two loop benches at tt and, in its first
minutes, a monitor bench and short deck profiles outside CI, so its figure includes
that sharing.

The CI figure depends on the machine: on the first the same code took 309.9 CPU
minutes.

It also varies on one machine from hour to hour. The CI run of commit 713a90d (the same
code again; fresh clone, empty HOME, nothing else running) took 38 minutes wall and
220.0 CPU minutes, over the 200 allowed, with a values file equal to that of 7749390
line for line. Every bench took more: lock runs 30.6, 31.4 and 32.6 CPU minutes at tt,
ss and ff (20.1, 18.7, 21.3 in the run of 7749390), monitor 16.5, 16.0 and 17.0 (12.4,
12.2, 12.3), ring 5.3, 4.6 and 5.7 (4.4, 4.0, 4.9), model 6.5, 3.6 and 3.9 (5.8, 3.0,
3.4), ripple 3.1, 2.9 and 3.1 (2.7, 2.6, 2.8), the flow's steps 1,282 CPU seconds in all
(871). Band 0's staircase deck, run alone on the idle machine just after, took 21.5 and
20.8 CPU seconds against 15.5 two hours before. The cause lies outside the project (the
same deck, the same machine, no other process of ours running) and is not found further.
The CI run of commit 74992e4, the same code once more with nothing else running, took
36 minutes wall and 203.3 CPU minutes, its values file again equal line for line. So
the CI figure on this machine runs from about 160 to 220 CPU minutes for the same code,
and the item stays listed (ci-cpu) until a run's figure is under 200 with room.

11. A 30 ps step ceiling on the loop's whole deck instead of 20 (a scratch copy, loop
    bench at tt on the second machine, beside the end of the CI run of 7749390 and then
    beside three whole transistor locks): the check run took 42,869 time points and
    202,050 iterations against 63,892 and 270,177, and the lock runs 15.8 CPU minutes
    against 23.7 for the same bench with the 20 ps ceiling, run beside that CI run; the
    loads differed, so the minutes compare only roughly, the counts of points and
    iterations exactly. Every count and sign check passed as before (late charge 19.6
    against 19.2 fC, early -16.1 against -16.5 fC), power read 2.620 against 2.618 mW,
    but the whole deck's frequency at the preset moved from +94 to -829 ppm off the ring
    bench's curve, the trapezoid's own error: on a 40 ns warm-up deck the ring ran
    916.82, 916.23, 915.23 and 913.93 MHz with 10, 20, 30 and 40 ps ceilings, and the
    power window's largest offset read 24.2 against 33.8 ps. Not kept: the check run
    would no longer agree with the ring bench it is set from, and a third off the lock
    runs (about 31 CPU minutes on the figures of the run of 713a90d, above) would leave
    that run near 190, not under 200 with room.

## Without the run cache

Benches share no results, so the run cache is gone (commit a905ad2): every bench
simulates each of its decks, and `spice.run` refuses a folder outside the bench's own
`$SIGNOFF_DIR`. Three things that the cache had hidden now cost CPU. The loop bench
(`benches/model.py --loop`) runs the model's lean block decks and its own staircases,
which it used to read back from the model bench's runs. The model bench runs the ring
staircases at its corner's temperature, which it read back from the ring bench. And a
fault's copy of the project reran every deck of the bench its row names, at every
corner of that row, where before it simulated only the decks that its patch changed.

The figures below are CPU seconds of single benches at one corner (`signoff sim
signoff/smitick.toml BENCH --corner X -j 1`) on this machine, schematic blocks and the
extracted ring, at commit c647d7c. Other work shared the machine, with the load at 3
to 7 on 8 cores throughout. Deck by deck figures come from a scratch copy whose
`spice.run` reads each ngspice process's own CPU time (wait4), with no other change.

| bench, corner | CPU | where it goes |
|---|---|---|
| loop, tt | 18.8 min | check run 793 s, warm-up 142 s, settling run 77 s; lean block decks 144 s (ring staircases of bands 6 and 7, 25 and 29 s, and the regulator's DC transfer deck, 33 s; divider 10 s, pump 5 s, detector 5 s, three regulator steps 7 s, filter 0.2 s) |
| model, tt | 8.0 min | decks 5.4 min, jitter estimate 2.3 min |
| model, ss | 5.9 min | decks 5.6 min; the regulator's DC transfer deck four times, 27 to 35 s each |
| pfd, tt, ss, ff | 5.0, 5.0, 5.1 s | one detector deck |
| pump_legs, tt, ss, ff | 5.4, 4.8, 7.3 s | one pump deck |

The loop bench's lock figures equal those of the CI run of 34b9291 (lock phase
3.49 ps, frequency error 5.40 ppm, power 2.618 mW, model agreement 8.71%), as do the
model bench's bandwidth, margin, hop and jitter figures at tt.

12. The detector and pump faults aimed at short benches (commit c647d7c). Without the
    cache, pump_unit_half (row bandwidth_min) and pfd_reset_removed (row pfd_reset, a
    figure of the model bench) each reran the whole model bench at tt, ss and ff, about
    8.0 and 5.9 CPU minutes at tt and ss by the table above (ff not run). The `pfd`
    bench now runs the model bench's own detector deck, built and read by the same
    code, and the project row pfd_reset reads its figure. The `pump_legs` bench runs the
    model bench's own pump deck and judges each single-bit code's up and down current,
    less code 0's, against its binary weight at vctrl = 0.75 V (project row
    pump_leg_weight, at most 10%). Clean, the rows read 280.8, 394.6 and 202.0 ps and
    0.012, 0.094 and 0.0032% at tt, ss and ff. `signoff run signoff/smitick.toml
    --only faults` on a scratch copy (the logic fault left out) reported both faults
    caught at all three corners: pfd_reset read 0 ps and pump_leg_weight 42.5 to
    42.7%, and the two faults' benches took 32 CPU seconds in all. Locked rows are
    untouched. Kept.
13. The regulator's DC transfer deck once for each temperature in the model bench (a
    scratch copy of c647d7c at tt, run beside the loop bench above). The ring bench's
    `measure_curves` runs the transfer deck each time that it is called, and the model
    bench calls it four times at a corner, twice at each temperature, with the same
    folder and header, so two of the four decks repeat one already run in the same
    bench. Running each once took the decks from 5.44 to 4.52 CPU minutes and the bench
    from 7.97 to 7.12, and all 107 printed lines other than CPU figures were the same,
    digit for digit. Kept (commit ba4480e): the model bench runs the transfer deck
    once a temperature and hands it to each later call. Its model bench at tt (load
    near 3) took 7.10 CPU minutes, printed the same rows (bandwidth 2.014 MHz, margin
    63.11 deg, hop 1.76 us, jitter 10.65 ps) and wrote parameters equal to the
    committed ones within 1e-8 of each value.
14. Looked at and not changed: the ring bench at tt (same scratch copy) took 210 CPU
    seconds, of which the DC transfer deck 33, the eight staircases 15 to 30 each, the
    900 MHz power point 12.2 and the two operating points 1.5. No locked row reads the
    power point or the operating points, but the datasheet prints them, and together
    they are 7% of a bench that is itself small.
15. Looked at and not tried here, because the files belong to the loop bench: at tt
    the check run is 793 of the loop bench's 1,126 CPU seconds, and the lock rows and
    the model agreement read only the settling run. Its power window (ten cycles of
    recovery and twenty in lock, about 600 ns of 1.26 us) is judged by the power row
    at tt alone, but the spur stretch row and the window's 100 ps offset check read it
    at every corner, and the early check comes after it, so ending the run early at ss
    and ff would change what those read (see 8). The loop bench also runs its settling
    run beside its warm-up, and the model bench its block decks two at a time,
    whatever SMITICK_JOBS says; that changes the load, not the work.
16. The check run without its power window (a scratch copy of c647d7c, loop bench at tt,
    the load 1.4 to 4.3 on 8 cores): the late check's ten recovery cycles were kept and
    the early check followed them, with no twenty cycles in lock between. The check run
    took 458 CPU seconds against 793 and the loop bench 13.2 CPU minutes against 18.8.
    The settling run's figures, the late check and the model agreement were the same
    digit for digit. The early check still passed every count and sign check, but it
    moved: it started at -324.9 ps against -319.0, ended at -71.6 against -46.6 ps, and
    its charge read -17.94 against -16.54 fC, since it now starts twenty cycles closer
    to the late step. Power, the spur and the window's own checks were no longer read.
    At ss and ff, where no binding row reads the window, this would save about 5.6 CPU
    minutes a corner at this speed, but it changes the early check and drops the spur
    stretch figure there. Not applied, since the loop bench is not part of this change.

## The first CI run without the cache

`.ci/run` on a fresh clone of commit c84a6f5 with an empty HOME, nothing else running on
the 8 cores, exited 0 in 34 minutes wall and 203.2 CPU minutes, over the 200 allowed.
Its 447 unit tests passed, the ring ended `SIGNOFF PASS` and smitick `SIGNOFF OPEN`
with only hop_settling failing, and every fault was reported caught. The benches'
own figures, in CPU minutes at tt, ss and ff:

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 26.63 | 25.44 | 28.44 |
| monitor | 14.29 | 13.90 | 13.98 |
| model | 9.17 | 6.06 | 6.56 |
| ring | 4.90 | 4.46 | 5.53 |
| pfdcp (20 samples) | 3.53 | 2.80 | 3.87 |
| ripple | 3.14 | 2.96 | 3.35 |
| flow (no corners) | 17.28 | | |
| logic and its fault (no corners) | 1.85, 1.65 | | |
| pfd, pump_legs, ring_drawn and two faults | 0.08 to 0.14 each | | |

They add up to 201.3. Against the runs with the cache, the loop bench now runs the
model's block decks itself (about 2.4 CPU minutes a corner alone), and the two circuit
faults cost 0.5 CPU minutes in all instead of the model bench at three corners.

17. Signoff on half the cores (`.ci/run`, `signoff run -j` with half of `nproc`, two
    at least). Run alone on the idle machine just after that CI run, on the same clone,
    the ring bench at tt took 3.94 CPU minutes against 4.90 in CI, and the model bench
    at tt 8.28 against 9.17, the same figures printed. So with every core busy a bench
    took 11 to 24% more CPU. A 2-core machine runs with two jobs as before. The CI run
    of commit 7e9de50 (this change and documents only; fresh clone, empty HOME, nothing
    else running, load near 4) exited 0 with the same verdicts and took 59 minutes wall
    and 231.4 CPU minutes, more than before: the loop bench 34.57, 31.44 and 36.12 CPU
    minutes at tt, ss and ff (26.63, 25.44, 28.44 at c84a6f5), the monitor 17.32, 14.45
    and 14.41, the model bench 11.04, 7.22 and 7.71, the flow 18.07. So the figure
    follows the machine's speed from hour to hour more than the load, as in the runs of
    the same code before (158.7 to 220.0), and the change was taken out again.
    Its values file equals that of c84a6f5 line for line.

## Cuts after the second CI run without the cache

18. The pfdcp bench's node capacitance probes run only with `PFDCP_PROBES=1`, which
    `make pfdcp-spread` sets (commit 0ca41d3). No row reads them. Run alone on the idle
    machine, the decks of one tt sample of the CI run of commit 7e9de50 took 5.0 CPU
    seconds for the pfdcp deck and 1.6 and 1.8 for the probes of nup and ndn, so the
    probes were 40% of each of the 60 samples. Kept.
19. The check run's power window ahead of the late check, with no recovery cycles
    (commit 97ae6f3; doc/failures/loop.md, "Power window ahead of the late check").
    The run is 180 ns shorter (1.163 against 1.343 us at tt), a tenth of the whole
    deck's 1.593 us a corner with the warm-up. Every check passed at every corner, the
    settling run's figures and the model agreement are the same, power moved by 0.01%
    at most, and the spur now reads at ff too. Kept.
20. The flow with a lower placement density (scratch copies of the flow and RTL,
    three runs side by side, two threads each, load near 6): at 0.60 as it is, 873 CPU
    seconds; at 0.50, 1,227; at 0.45, 1,000. Every run met its timing. Not kept.
21. The flow on one thread (`NUM_CORES=1`, density 0.60, beside three loop benches,
    load near 6): 860 CPU seconds against 873 on two threads, and 860 seconds wall
    against 504. Not kept: 1.5% less CPU for 70% more wall time.
22. The regulator's DC transfer deck (the ring bench's, tt, commit 7e9de50, run alone)
    took 183,670 Newton iterations and 33 CPU seconds for 336 points, because ngspice
    fell back to gmin stepping at 331 of them. KLU, pivtol, pivrel, gmin, rshunt,
    looser abstol, vntol or reltol, and itl2 up to 500 did not help, nor did
    replacing the two res_xhigh_po resistors, removing the clamp's sink or the V0
    offset block. The bias block alone converges in 60 iterations, and the regulator
    with an ideal bias sink still falls back. The regulator's own loop is the cause:
    with one node of it held by a source (stage1, fb or pgate), plain Newton converged
    at vctrl 0.75, 0.755 and 0.76 V with gmin and source stepping off, and with the
    source removed it failed at all three, even with itl1 at 3000. Newton wanders far
    from the solution, the folded input stage's nodes first (tailp near 50 V at one
    iteration). A .nodeset on the input stage and driver let the operating point
    converge without gmin stepping, but only for vctrl 0.65 to 0.85 V at 0.35 mA and
    at no point at 2.8 mA, and in the transfer deck it saved 15% of the CPU while
    moving vreg by up to 284 uV, because Newton stops early on this high-gain loop at
    the default reltol. With reltol 1e-6 the figures matched, for no saving. Not kept.
    The loop's convergence belongs to the regulator's revision.

## CI runs after the cuts

`.ci/run` ran twice on fresh clones of commit 8d551b9, which carries cuts 18 and 19,
with an empty HOME and nothing else running on the 8 cores. The first took 28 minutes
wall and 175.3 CPU minutes, the second 30 minutes and 179.8, both under the 200
allowed, and both exited 0 with the same verdicts as before (smitick OPEN with only
hop_settling failing, ring PASS, every fault caught). Their values files are equal line
for line. Against the run of commit c84a6f5 the static phase error, lock, model, monitor
and flow figures are the same, power at tt moved from 2.6483 to 2.6486 mW, and the spur
now reads at every corner (doc/failures/loop.md).

| bench | first run, tt / ss / ff | second run | c84a6f5 |
|---|---|---|---|
| loop | 21.60 / 20.40 / 23.75 | 22.95 / 21.37 / 25.80 | 26.63 / 25.44 / 28.44 |
| monitor | 13.59 / 13.36 / 13.81 | 13.37 / 13.12 / 13.28 | 14.29 / 13.90 / 13.98 |
| model | 8.11 / 5.34 / 5.79 | 8.84 / 5.73 / 6.21 | 9.17 / 6.06 / 6.56 |
| ring | 4.15 / 3.83 / 4.73 | 4.16 / 3.84 / 4.69 | 4.90 / 4.46 / 5.53 |
| pfdcp | 1.79 / 1.41 / 1.92 | 1.73 / 1.52 / 2.00 | 3.53 / 2.80 / 3.87 |
| ripple | 2.64 / 2.49 / 2.82 | 2.68 / 2.50 / 2.80 | 3.14 / 2.96 / 3.35 |
| flow | 17.42 | 16.46 | 17.28 |

The benches that did not change also took 3 to 15% less CPU than in the run of
c84a6f5 (ring, monitor, model, ripple), so part of the drop is the machine's hour, as
in the runs of one code before. The CI figure is under 200 in both runs, so ci-cpu is
taken off the pending list. The margin is small against the machine's own spread: the
hour of commit 713a90d took 39% more CPU than that of commit 7749390 for the same code,
and such an hour would put this code over 200. A third run, of commit 6706d03 (only
documents and the pending list changed), took 29 minutes wall and 187.2 CPU minutes, with
the same verdicts and values; its loop bench took 23.19, 22.15 and 24.11 CPU minutes and
its model bench 9.73, 6.57 and 7.05.
A fourth run, of commit 37dfdfc (the check run's edge count written once, the same
edges, and documents), took 27 minutes wall and 161.2 CPU minutes, with the same
verdicts and values.

## CI over 200 CPU minutes with the hop preset

The CI run of commit 26a45ad (the preset leaf, the acquisition mode, the drift
comparator and the logic's stored levels; fresh clone, empty HOME, 8 cores, nothing else
running) took 44 minutes wall and 223.5 CPU minutes, over the 200 allowed, and exited 0
with smitick OPEN on the two listed opposite-table bandwidth rows and the ring PASS.

| bench | 26a45ad, tt / ss / ff | first run of 8d551b9 |
|---|---|---|
| loop | 29.42 / 27.50 / 33.22 | 21.60 / 20.40 / 23.75 |
| flow | 25.88 | 17.42 |
| logic | 5.64 | 1.75 |
| fault logic_hop_same_edge (logic) | 8.20 | 1.66 |
| preset (new) | 1.13 / 0.96 / 1.22 | - |
| vwin (new) | 0.61 / 0.55 / 0.77 | - |

The loop bench's whole deck now carries the preset leaf. Its first cut (a 65-unit string
and a tree of transmission gates) doubled the deck's CPU, 133 s against 69 s for the same
50 ns at tt, and was replaced by a current DAC that adds 7% (doc/failures/preset.md).
The rest of the loop bench's rise, about 25% over 8d551b9, is not traced: the window
comparators are larger, the filter has its acquisition switch, and the hour's load
differs. The flow grew with the logic (644 flops against 567). The logic bench now runs
all 90 hops at ss with both tables and the offset and stale cases, and its fault copy
reruns the whole bench, although the tt hops alone catch the fault. Nothing was tried
yet to bring the total back under 200; ci-cpu stands in signoff/pending.

## CI run history

This section was the README's record of CI time up to commit 26a45ad.

CI time: `.ci/run` ran once on a fresh clone of commit 26a45ad with an empty HOME, on 8
cores with nothing else running, and exited 0 in 44 minutes and 223.5 CPU minutes,
over the 200 that CI must stay under (`ci-cpu` in `signoff/pending`). Its 582 unit
tests passed, it ended `SIGNOFF PASS` for the ring and `SIGNOFF OPEN` for smitick,
with only the two listed opposite-table bandwidth rows failing, and the faults group
reported its three faults caught (the layout fault, in the ring's configuration, was
caught too).

| CI run (commit) | run cache | wall | CPU | verdict |
|---|---|---|---|---|
| 26a45ad (hop preset) | none | 44 min | 223.5 min | smitick OPEN (bandwidth_opposite_min, bandwidth_opposite_max), ring PASS |
| 37dfdfc (no figure changed since 8d551b9) | none | 27 min | 161.2 min | smitick OPEN (hop_settling), ring PASS |
| 6706d03 (documents only since 8d551b9) | none | 29 min | 187.2 min | the same |
| 8d551b9, second run | none | 30 min | 179.8 min | the same |
| 8d551b9, first run | none | 28 min | 175.3 min | the same |
| 7e9de50 (signoff -j 4) | none | 59 min | 231.4 min | the same |
| c84a6f5 | none | 34 min | 203.2 min | the same |
| 74992e4 | yes | 36 min | 203.3 min | smitick OPEN (static_phase_error, hop_settling), ring PASS |
| 713a90d | yes | 38 min | 220.0 min | the same |
| 7749390 | yes | 27 min | 158.7 min | the same |

The same code has run from 158.7 to 220.0 CPU minutes on this machine from one hour to
the next (doc/failures/ci.md). Against c84a6f5, commit 8d551b9 runs the pfdcp bench's
capacitance probes only for `make pfdcp-spread`, and its check run reads power ahead of
the late check, with no recovery cycles, so the run is 180 ns shorter.

CPU by bench: `.ci/run` ends with each bench's CPU minutes at each corner, as the
bench prints them (`cpu_s`, `cpu_seconds` or `cpu_min` in its `command.log`), fault
copies included. Every bench simulates its own decks, and none reads another's runs.
The figures below come from the CI run of commit 26a45ad, with the figures of the first
CI run of commit 8d551b9 (before the hop preset) in the last column.

| bench | tt | ss | ff | 8d551b9 (tt, ss, ff) | note |
|---|---|---|---|---|---|
| loop | 29.42 | 27.50 | 33.22 | 21.60, 20.40, 23.75 | settling run, warm-up and check run, with the model's lean block decks; the preset leaf is in the decks |
| monitor | 12.89 | 12.76 | 13.16 | 13.59, 13.36, 13.81 | |
| ring | 3.90 | 3.61 | 4.48 | 4.15, 3.83, 4.73 | |
| model | 8.25 | 5.43 | 6.01 | 8.11, 5.34, 5.79 | jitter estimate at tt only |
| ripple | 2.50 | 2.39 | 2.62 | 2.64, 2.49, 2.82 | |
| pfdcp | 1.85 | 1.71 | 2.19 | 1.79, 1.41, 1.92 | 20 mismatch samples |
| preset | 1.13 | 0.96 | 1.22 | - | new |
| vwin | 0.61 | 0.55 | 0.77 | - | new, 20 mismatch samples |
| pfd | 0.12 | 0.10 | 0.10 | 0.09, 0.10, 0.11 | |
| pump_legs | 0.23 | 0.20 | 0.30 | 0.12, 0.09, 0.10 | |
| flow | 25.88 | - | - | 17.42 | no corners; 644 flops against 567 |
| logic | 5.64 | - | - | 1.75 | no corners; 90 hops at ss with both tables, offsets and stale cases |
| ring_drawn (`signoff/ring.toml`) | 0.08 | 0.07 | 0.09 | 0.09, 0.09, 0.10 | |
| fault pump_unit_half (pump_legs) | 0.32 | 0.35 | 0.46 | 0.11, 0.08, 0.09 | |
| fault pfd_reset_removed (pfd) | 0.18 | 0.13 | 0.13 | 0.10, 0.10, 0.09 | |
| fault logic_hop_same_edge (logic) | 8.20 | - | - | 1.66 | no corners; the whole logic bench |

The benches' own figures add up to 221.7 of the run's 223.5 CPU minutes.

## The loop bench's CPU by block

The loop bench's whole transistor deck was traced at tt outside CI, on the check deck of
`signoff sim signoff/smitick.toml loop --corner tt` at commit 39931f2 (extracted ring,
the other blocks schematic). `python3 benches/loop/cpu_trace.py CHECK_DECK 100 OUT BLOCK
...` runs its first 100 ns (46 ns of warm-up, then about three reference cycles in lock)
once as it is and once with each block on an ideal stand-in that holds its outputs
where the loop has them, and reads ngspice's `rusage`. The runs went one after another
beside other work, the load at 5 to 7 on 8 cores.

| stand-in for | kit devices out | CPU s, first and second run | equations | time points | iterations |
|---|---|---|---|---|---|
| none (the deck as it is) | 0 | 67.0, 64.6 (a third run: 59.0 s of analysis) | 6073 | 5051 | 21335 |
| cp | 232 | 48.7 | 4940 | 5051 | 21333 |
| monitor (div8, mlatch, edet) | 100 | 53.7, 47.3 | 5525 | 5051 | 21186 |
| preset | 68 | 65.7, 49.3 | 5708 | 5051 | 21340 |
| vwin | 95 | 59.5, 59.1 | 5574 | 5051 | 21311 |
| pfd | 155 | 63.0 | 5286 | 5051 | 21225 |
| ring (behavioural clock) | 120 | 66.2 | 5555 | 5051 | 21349 |
| reg (vreg held at 1.187 V) | 155 | 74.2 | 5630 | 5051 | 21256 |
| bias | 24 | 77.4 | 5956 | 5051 | 21349 |
| lf (ideal R and C) | 16 | 60.9 | 6028 | 5051 | 21337 |

Every run took the same 5051 time points with none rejected and 4.2 Newton iterations a
point, whatever block was replaced: the step sits at its 20 ps ceiling throughout, and no
block costs step control or convergence. Of the whole deck's 55 s of transient analysis,
40 s is device evaluation and 6.5 s factoring, so a block costs about its share of the
deck's 1,200 kit instances (1,006 of them MOSFETs). The CPU figures are not that
steady: the unchanged deck took 64.6 and 67.0 s in two runs and the preset's stand-in
49.3 and 65.7 s, and the bias and reg stand-ins read more than the deck itself, so a
single run's difference under about 15 s is within the spread, and the counts are the
better guide. The blocks that cost the
most are the pump (232 devices, 19%), pcount (187), the detector and the regulator (155
each) and the ring (120). Since the first CI run of commit 8d551b9 the deck gained 136
devices, 13%: the preset leaf (68), the window comparators (27 more), the pump's boost
legs (30 more) and the filter's acq switch (11). The rest of that run's rise, 21.6 to
29.4 CPU minutes at tt, is the hour: the same code as in the CI run of 26a45ad took
22.3 CPU minutes at tt here (run below).

Attempts, each a whole `signoff sim signoff/smitick.toml loop --corner tt` with
SMITICK_JOBS=1, every printed figure compared with the run of commit 39931f2 (22.29 CPU
minutes, settling run beside the warm-up):

23. The idle monitor cut to div8's clock gate and first inverter in the warm-up and check
    decks, mlatch and edet left out (a scratch copy of commit 967f6af, whose loop bench is
    that of 39931f2, with the settling run and warm-up one at a time): 15.30 CPU minutes,
    the check run 572 s against 849 s. By its device count the monitor is about 8% of the
    deck, and the load was lower, so most of the difference is the hour. power_vdd_mon_mw fell from 7.60e-06 to 7.34e-07 (the removed
    devices' leakage), power_mw from 2.67032 to 2.67031, check_window_freq_ppm moved from
    1.89993 to 1.90098, the spur, charges, phase and end figures by up to 3.7e-05 of
    their value, and the settling run's figures and agree_pct were the same. Not kept:
    the monitor's own figure and the total power change.
24. The settling run, the warm-up and the model's block decks one at a time under
    SMITICK_JOBS=1, as CI asks of every bench (commit c9f7b16): 16.71 CPU minutes, every
    printed figure the same as at commit 39931f2. The unchanged code run again an hour
    later (a copy of commit d3865ce, whose loop bench is that of 39931f2) took 15.82 CPU
    minutes with the same figures, its check run 592 s against 849 s in the first run and
    658 s one at a time. The saving is not shown against the hour's spread of 15.8 to
    22.3 CPU minutes for one code, so the change was taken out again (commit 1ed268c).

No cut that changes no figure was found in the loop bench: its figures repeat exactly
from run to run, every deck change moved some figure, and its CPU is the 20 ps step
times its devices. The logic fault moved to a short bench instead: the `logic_hops` bench
(`python3 benches/logic.py --cases hops_tt`, the cocotb test holding the tt cold start and
the 90 tt hops) took 61.7 CPU seconds with 0 failures on the product and 64.9 s with 89
failures on a copy of commit d3865ce with the fault's patch applied (`signoff sim
signoff/smitick.toml logic_hops --corner tt`), against 8.20 CPU minutes for the fault's
rerun of the whole logic bench in the CI run of 26a45ad. The new bench also runs in CI,
so the two come to about 2.1 CPU minutes in place of 8.2. No CI run was made since.

## CI run of the matched DAC and shared pump current

`.ci/run` ran once on a fresh clone of commit 97d5285 with an empty HOME and nothing
else running on the 8 cores. It took 25 minutes wall and 182.3 CPU minutes, under the
200 allowed, and exited 0: 660 unit tests passed, and both configurations ended
SIGNOFF PASS (smitick 43 of 43 spec items, its three faults caught; the ring 5 of 5).
By bench (CPU minutes, tt / ss / ff): loop 20.22 / 18.73 / 21.69, monitor 11.08 /
10.95 / 11.10, model 8.19 / 5.51 / 6.23, flow 18.74, logic 5.69, logic_hops 0.90,
vwin 2.25 / 1.50 / 2.84 and preset_dac 1.14 / 0.61 / 0.93 (20 samples each). Against
the run of commit 26a45ad the logic fault's copy moved to the short logic_hops bench;
the rest of the drop is largely the hour, since the loop deck's figures and devices
did not shrink. A second run was not made before the session ended, so ci-cpu stays
listed. doc/datasheet.py stopped on the sampled preset_dac rows (it reads 'tt sample
1' as a corner), so the datasheet's generated sections still carry the run of commit
26a45ad.

## CI run of the regulator start-up documents

`.ci/run` ran once on a fresh clone of commit e8b2e66 with an empty HOME and nothing
else running on the 8 cores. After commit 97d5285 only documents, signoff/pending and
one RTL comment changed, so every bench ran the same decks. It exited 0 in 34 minutes
wall and 229.0 CPU minutes, over the 200 allowed: 660 unit tests passed, and both
configurations ended SIGNOFF PASS (smitick 43 of 43 spec items, its three faults
caught; the ring 5 of 5). By bench (CPU minutes, tt / ss / ff): loop 28.38 / 26.28 /
30.82, monitor 13.60 / 13.66 / 13.32, model 9.95 / 6.70 / 7.42, flow 22.38, logic
7.03, logic_hops 1.07, vwin 2.34 / 1.81 / 3.24 and preset_dac 1.33 / 0.70 / 0.97
(20 samples each). Each bench took 1.04 to 1.42 times its CPU of the run of 97d5285,
the loop bench 1.40 to 1.42. The cause of that spread is not found, and no change was
made for it. ci-cpu stays listed.

A second run, on a fresh clone of commit f58d2bb (documents only after e8b2e66), also
exited 0 with both configurations at SIGNOFF PASS and the same results table, in 37
minutes wall and 239.4 CPU minutes. Its loop bench took 28.97 / 28.23 / 33.34, monitor
14.07 / 14.28 / 14.02, model 10.19 / 6.56 / 7.52 and flow 23.73. Nothing else ran
during it but a few document edits and commits in another clone. Two runs of the same
decks now give 229.0 and 239.4 CPU minutes, both over the 200 allowed.
