# mlatch and edet: design failures

## Sense amplifier hung mid-rail near the threshold

The first mlatch was a plain StrongARM stage driven by d and its local complement.
When the strobe fell within about 2 ps of the latch's threshold, q first went the
wrong way and only settled 3.5 to 4.4 ns after the strobe, right at the start of
precharge (fine threshold search at tt, 0.02 ps steps). Cause: d and its complement
are full-swing, so once d had settled one input device was off and its side of the
stage had no path to ground; the outputs sat near 0.8 V and 1.4 V with both
cross-coupled devices barely on. Fix: an always-on NMOS (W 0.42, L 0.15) between
the drains of the input pair, the usual static path in sense-amplifier
flip-flops; every decision now settles within 0.7 ns of the strobe, the worst within
0.01 ps of the threshold.

## Decision threshold wandered with the simulator's time step

With ngspice's default tolerances (reltol 1e-3, trtol 7, 1 ns step ceiling) the
latch's threshold moved by up to 2.5 ps from one strobe cycle to the next as the
time grid slid against the edges, which is five strobe steps. A run with a 5 ps
step ceiling showed a clean threshold and no dependence on the previous decision
(less than 0.05 ps), so the circuit was not at fault. Fix: the bench runs with
reltol 2e-4 and trtol 1, which keeps the flicker under 0.2 ps for about 1.3 times
the CPU. On the final circuit the default tolerances put the threshold 2 ps or more
away from that of the 5 ps run, the tighter ones within 0.5 ps, with 0.1 ps of
flicker.

## Bench took 27 CPU minutes a corner

The monitor bench was the longest in CI, about 27 CPU minutes a corner. Cause: every
beat edge's run swept its strobes over 4 sigma plus 10 ps either side of the threshold
(121 to 681 strobe cycles), while the jittered edges themselves reach only about 2.5 to
3.2 sigma, so half of the simulated cycles sampled a level that was certain. Start-up
is not the cost (0.9 s a run for the models and cells) and neither is the calibration
(820 of 22644 strobe cycles).
Fix: each run keeps the whole sweep for the ideal and expected counts, but simulates
only from two strobes ahead of the first strobe that is not more than 10 ps before
its own jittered edge to two strobes after the last one that is not more than 10 ps
after it. The bench checks that the ideal comparator toggles exactly as often on the
simulated strobes as on the whole sweep. This keeps 11424 of 21824 beat-edge cycles.
The beat-edge runs also use KLU, which took 12% off a 185-strobe run with the same
time points and decisions. The threshold searches stay on the default solver: under
KLU the falling threshold came out at -100.17 ps instead of -100.21 ps (inside its
0.1 ps flicker), which shifts every falling run's strobes.

Runs at tt on the same machine in the same hour (`signoff sim signoff/smitick.toml
monitor --corner tt`, schematic, one simulation at a time):

| | before | after (KLU in the searches too) |
|---|---|---|
| CPU | 27.7 min for 53 of 68 runs, about 49 min in all | 23.7 min |
| threshold rise, fall | -52.27, -100.21 ps | -52.27, -100.17 ps |
| circuit toggles a beat edge at 5, 10, 20 ps | 11.75, 20.75, 44.0 | 11.875, 20.75, 44.0 |
| ideal toggles at 5, 10, 20, 40 ps | 11.75, 20.5, 43.75, 86.625 | 11.75, 20.5, 43.75, 86.625 |
| lin_err_pct | 8.3 (CI run) | 9.43 |

The before run stopped at the bench's 30-minute limit with 15 of the 40 ps runs left,
so its 40 ps count and its lin_err_pct come from the CI run of the same bench. Of the
49 runs that both made, 46 gave the same circuit count; the other three are falling
runs (j5ps_e07, j10ps_e01, j10ps_e03), where the 0.04 ps move of the falling threshold
flipped one sample and changed the count by 2. The j5ps_e07 flip alone moves the 5 ps
mean by 0.125 and lin_err_pct from 8.3 to 9.4, which shows how much one sample near
the threshold weighs at 5 ps. Both CPU figures are about 1.8 times the CI machine's,
so the bench now takes about 13 CPU minutes a corner there.

## Linearity over 15% on two seeds of twenty
Over seeds 1 to 20 at tt (`make monitor-seeds`, commit 45afa2e, schematic), lin_err_pct
exceeds 15% on seed 16 (19.243) and seed 20 (16.767). The ideal comparator on the same
jitter numbers gives 19.338 and 15.772, and the circuit's count stays within 0.375
toggles a beat edge of it on every seed, so counting over 16 beat edges alone exceeds
the limit on those seeds. The row is judged at its fixed seed (seed 1: 4.004%). No
change was made; listed as monitor-seed-spread.
