# Verification

How the rows that need more than one run are made, which faults the configuration
plants, and how the crossings are run.

## Lock rows

The whole transistor deck takes about 30 CPU minutes or more a corner to settle from the
preset (`make lock-whole` at commit 7749390: 35.2, 32.4 and 37.5 CPU minutes a bench at
tt, ss and ff, the three run at once, beside one loop bench for their first minutes),
so CI uses the specification's two runs, and both are judged.

- The settling run keeps the transistor detector, pump, filter, window comparators and
  bias, and puts a behavioural oscillator and divider around them, fitted to the
  corner's ring bench (the preset band's tuning curve with the regulator's DC transfer,
  integrated as a phase, divided by 18). It starts from the N = 18 preset of the
  corner's ring bench with the feedback 2.05 ns late and runs 100 reference cycles;
  lock_phase_ps, lock_freq_ppm and settle_us come from its last 20.
- The check run is the whole transistor deck, started in lock. A warm-up run of 250 ns
  at the preset, with the pump code at 0 and the reference held low, keeps vctrl and
  the filter's C1 node at the preset while the ring and regulator settle, and reads the
  output frequency. vctrl then moves by one Newton step onto N x 50 MHz, and the check
  run repeats the warm-up there. The warm-up is deterministic, and its feedback edges
  at the new vctrl are the preset run's with every time scaled by the period (a
  separate warm-up run at the new vctrl put its last feedback edge 4 ps from that
  prediction at ff and 2 ps at tt, commit f42ff58). Nine cycles before the warm-up
  ends, one reference edge clears the detector, the pump code is written, and the
  reference then sits on each predicted feedback edge, so the loop runs in lock while
  the pump settles from the code write, which pulls its dummy node off vctrl for about
  ten cycles (doc/failures/pump.md). After the warm-up the reference keeps the
  feedback's timeline in whole periods for 20 cycles, over which power is read, and
  four more in lock. It then runs 300 ps before that timeline (the feedback late) for
  the ten cycles of the late check, and steps back onto it (the feedback early, by
  300 ps less what the late check left) for the ten cycles of the early check. The
  spur is read over the longest window of ten or more of the 24 cycles in lock whose
  carrier drifts 100 ppm or less, and gives no figure where none does. Every offset in the power
  window must lie within 100 ps; the tile's clock root and the reference driver are on
  bench supplies outside the IP's four domains. Each of the two checks fails the bench
  unless all ten counts are N and the filter's net charge, C1 x dV(C1) + C2 x dV(vctrl),
  has the correcting sign; a check that starts within 100 ps judges nothing and fails.

The whole transistor lock stays a make target (`make lock-whole CORNER=X`: ring warmed
up, feedback 2 ns late, 90 reference cycles). On the revised oscillator (extracted ring,
the other blocks schematic) it ran at commit 7749390, the code of the CI runs above, at
all three corners at once, and locked at each:

| corner | lock phase, last 20 cycles | frequency error | settled by | counts | power (vdd, vdd_reg, vdd_clk, vdd_mon) | spur below carrier | CPU, lock runs (bench) |
|---|---|---|---|---|---|---|---|
| tt | 20.3 ps | 49.9 ppm | 1.02 us | 90 of 90 | 2.62 mW (0.183, 1.853, 0.581, 0.00001) | 36.0 dB | 31.8 min (35.2) |
| ss | 58.8 ps | 90.4 ppm | 1.18 us | 90 of 90 | 2.18 mW (0.175, 1.479, 0.532, 0.0001) | 39.4 dB | 29.3 min (32.4) |
| ff | 2.7 ps | 8.0 ppm | 0.90 us | 90 of 90 | 3.05 mW (0.199, 2.212, 0.638, 0.000002) | 33.7 dB | 33.6 min (37.5) |

The bench's time includes the ring's tuning curves at the corner. With the bench over 30
minutes at every corner and the lock runs near 30 at ss, the whole lock does not replace
the two runs; in CI its lock runs would also take about 35 CPU minutes more (94.7 at
the three corners against the two runs' 60.1 in the CI run of commit 7749390).

The model against these runs (`python3 benches/loop/agree_whole.py RUN_FOLDER
PARAMS_JSON`, with the loop bench's parameters from the CI run of commit 7749390): from
each run's preset and first offset, the largest difference in phase error over its 90
reference cycles, as a share of the 2 ns step, is 12.2% at tt, 26.6% at ss and 5.0% at
ff. At ss that is over the 20% of the model_agreement row, which CI judges against the
settling run (9.7% there). The whole run writes the pump code just before the step,
which the model does not carry; that accounts for part of the difference, the rest is
not found (doc/failures/model.md, model-agree-whole in `signoff/pending`).

The whole locks of the first oscillator and of the first loop, which these runs
supersede, are in `doc/failures/loop.md`.

## Faults

| fault | patch | caught by |
|---|---|---|
| pump_unit_half | `tests/faults/pump_unit_half.patch`: leg 4 of the pump carries 8 units instead of 16 | the `pump_legs` bench's pump_leg_weight row (each single-bit code's up and down current, less code 0's, within 10% of its binary weight at vctrl = 0.75 V; 0.84, 0.81 and 0.85% at tt, ss and ff on the revised pump in the CI run of commit c84a6f5, schematic); under the fault leg 4 reads 42.6 to 42.7% under its weight at every corner in that run |
| logic_hop_same_edge | `tests/faults/logic_hop_same_edge.patch`: band and code change on the same fb edge as p and s | the `logic_hops` bench's logic_hops row (`python3 benches/logic.py --cases hops_tt`: the cocotb test with the tt cold start and the 90 tt hops, 0 failed checks); under the fault 89 checks fail (`signoff sim signoff/smitick.toml logic_hops --corner tt` on a copy of commit d3865ce with the patch applied, 64.9 CPU seconds, against 61.7 on the product) |
| ring_band_cap_open (`signoff/ring.toml`) | `tests/faults/ring_band_cap_open.patch`: the drawing script leaves out the via2 under group 1's MIM on out, so its bottom plate joins nothing; rebuilt by `make layout` | LVS of the drawn ring |
| pfd_reset_removed | `tests/faults/pfd_reset_removed.patch`: the detector's hold and output gates reset from reset_n, ahead of the reset delay | the `pfd` bench's pfd_reset row (the detector's reset width from the model bench's detector deck, at least 150 ps; 280.8, 394.6 and 202.0 ps at tt, ss and ff in the CI run of commit c84a6f5, schematic); under the fault no up or dn pulse reaches half supply with aligned edges, and the row reads 0 ps at every corner in that run |

## Crossings

`make crossings` runs each block bench at slow and cold (ss, 1.71 V, -40 C), fast and
hot (ff, 1.71 V, 125 C) and passives against transistors (ss with R and C low, ff with
R and C high), and writes `doc/crossings.md`. Every block ran again at commit b1d8c55:
bias, cp and the ring (its extraction, through the whole `ring` bench) in `SMITICK_JOBS=2
make crossings`, which was stopped after those three to free the machine for CI, and the
others in `SMITICK_JOBS=3 python3 benches/crossings.py --blocks
reg,pfd,vwin,divider,div8,buf`; `python3 benches/crossings.py --table` wrote the table
from both runs' logs. Every figure came out as in the earlier runs (regulator, buffer
and ring at commit 6b4e1e2, the others at a456ab8 and cp at 986dcf6), and the same
three runs failed. What missed is in `signoff/pending`:

- ring: fast and hot the bench stopped, because vreg lags its DC value by 20.3 mV at
  vctrl 0.95 V. At the other crossings the eight bands cover 67.8 to 1387 MHz (slow
  and cold), 164.8 to 1306 MHz and 158.2 to 1942 MHz with 73 to 83% overlap, and
  every N calibrates.
- regulator: fast and hot the run stops at its loop-gain measure, which finds no
  crossover; before that its log reads 26.7 mV error at 2.7 mA, 19.4 dB rejection at
  1 MHz, 41.8 deg margin and 171 uA quiescent (222 uA at 2.7 mA); the table takes no
  figure from a failed run. With ss devices and R and C low, 19.1 mV error,
  36.5 deg, 25.1 dB and 164 uA; slow and cold it meets its plan but 54.4 deg of
  margin. V0's noise at 1 MHz rises to 11.0 to 11.1 nV/rtHz hot (8.2 at tt).
- buffer: it counts 450 MHz, 900 MHz and 2 GHz at every crossing; its disabled
  current rises to 548 nA fast and hot.
- pump: with one side on at code 63 the follower lets dummy part from vctrl by
  1.03 to 1.11 V at the crossings (commit 322457f, cp crossings slow and cold and fast
  and hot); up to down is 0.65% and 0.56% over the window, 3.89% and 1.29% at boost,
  1.66% and 1.41% with one side on, and the follower's tail keeps 83.1 mV of headroom
  slow and cold.
- detector: a 2.5 ns phase error does not raise `wide` slow and cold.
- window comparators: lo never trips slow and cold; the thresholds follow vdd.
- bias, divider and div8 worked at every crossing; their off currents rise at 125 C
  (bias 15 nA, div8 0.73 uA fast and hot), which the screen marks.
