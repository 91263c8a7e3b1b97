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

Nothing found so far brings CI under 200 CPU minutes without changing what the loop
and monitor rows measure. The item stays listed (ci-cpu).
