# smitick

smitick is a per-tile clock generator for a many-tile accelerator: an integer-N,
supply-regulated ring PLL on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). It makes
N x 50 MHz for N = 9 to 18, so 450 to 900 MHz in 50 MHz steps, from a 50 MHz
reference. Eight stored bands let a tile hop between frequencies quickly, and an
under-sampling monitor measures the output's high-frequency jitter on chip with a
strobe from the tester.

This revision is the first closed loop: every analog block is a first-cut transistor
subcircuit, the loop locks at the typical corner in ngspice, and the jitter monitor's
latch and edge detector are on transistors. The logic, the loop model, the layout
and the corners are not built yet; `signoff/pending` lists each of them.

## Block diagram

```
            +-----+ up/upb +-----------+ out  +----+ vctrl +-----+ vreg +-------------+ rout +-----+ clk_out
 ref_clk -->| pfd |------->| cp        |----->| lf |--+--->| reg |----->| ring        |----->| buf |-------->
       +--->|     | dn/dnb | code[5:0] |      +----+  |    +-----+      | band[2:0]   |      |     |
       |    +--+--+        | hold[1:0] |              +--> vwin (hi, lo)+-------------+      +--+--+
       | fb    | wide      +-----------+                                                        | clk_hs
       |    +----------+   mc   +---------+                                                     |
       +----| pcount   |<-------| presc23 |<--------------------------------------------------+--+
            | p[3:0], s|------->|         |                                                  |
            +----------+  pclk  +---------+       strobe --+                                 |
                                                           v                                 |
 bias: ib_cp, ib_reg                      edge <-- edet <-- mlatch <-- div8 (mon_en) <-------+
```

## Results

Each row is a row of the specification's locked limits (`signoff/smitick.limits.toml`).
Figures come from the schematic (no layout is drawn yet) at the typical corner
unless the row says otherwise, from the run named beside them. A row marked
*pending* is listed in `signoff/pending` with its reason.

| row | figure at tt | limit | run | status |
|---|---|---|---|---|
| band_overlap | 81.9% (ss 77.8, ff 84.7) | at least 10% | ring bench, schematic (CI run) | met |
| range_low | 121 MHz (ss 104, ff 156) | at most 450 MHz | ring bench, schematic (CI run) | met |
| range_high | 2171 MHz (ss 1668, ff 2789) | at least 900 MHz | ring bench, schematic (CI run) | met |
| supply_ripple | none | at most 0.3% | ripple bench | pending: not built |
| static_phase_error | none | within 100 ps (3 sigma) | pfdcp bench | pending: not built |
| bandwidth_min, bandwidth_max | none | 1.5 to 3 MHz | model | pending: not built |
| phase_margin | none | at least 55 deg | model | pending: not built |
| hop_settling | none | at most 2 us | model | pending: not built |
| jitter | none | at most 15 ps rms | model | pending: not built |
| lock_typical | 6.6 ps | at most 100 ps | loop bench, settling run, schematic (CI run) | met |
| lock_freq_typical | 1.2 ppm | at most 1000 ppm | loop bench, settling run, schematic (CI run) | met |
| lock_corners | tt 6.6, ss 9.9, ff 16.6 ps | at most 100 ps | loop bench settling run at each corner, schematic (CI run) | met |
| lock_freq_corners | tt 1.2, ss 9.8, ff 5.5 ppm | at most 1000 ppm | as above | met |
| power | 2.33 mW | at most 9 mW | loop bench, ten-cycle transistor run, schematic (CI run) | met |
| model_agreement | none | at most 20% | model against the loop bench | pending: not built |
| monitor_linearity | 8.3% (ss 7.6, ff 7.4; ideal comparator 8.5% on the same edges) | at most 15% | monitor bench, schematic (CI run) | met |
| logic_bench, logic_reset | none | 0 | logic bench | pending: not built |
| flow rows (slack, derate, route) | none | as locked | flow script | pending: not built |
| spur_stretch (stretch) | 21.8 dB | at least 35 dB | ten-cycle transistor run, not settled | printed, gates nothing |
| power_stretch (stretch) | 2.33 mW | at most 6 mW | as power | met |

The lock rows come from the specification's two-run method, because the whole
transistor lock takes more than 30 minutes a corner (about 35 minutes at tt with the
default solver, `doc/failures/loop.md`). The settling run keeps the transistor
detector, pump, filter, window comparators and bias, and puts a behavioural
oscillator and divider around them: the oscillator is this corner's measured tuning
curve (regulator, ring and buffer) of the preset band, integrated as a phase, and the
divider is a divide-by-18 of that phase. It starts from band 6, code 10 and
vctrl 0.730 V, all taken from the ring bench's curves at the same corner, with the
feedback edge 2.05 ns late, and settles within 100 ps after 1.08 us (tt). The check run
is the whole transistor deck for ten reference cycles with the reference aligned to
the first feedback edge. At tt it counts 18 output cycles in each of its 10
feedback periods, and the pump's own charge (the integral of its up and down gate
currents) has the correcting sign in 9 of the 10 cycles that are more than 100 ps
off. It does not start truly in lock: the ring's start transient moves the phase by
up to 6 ns in those ten cycles, so its spur figure is not a settled one. The
settling run leaves out the divider's 0.22 ns delay (1% of a reference period) and
the regulator's dynamics beyond its DC transfer.

The whole transistor lock is `make lock-whole` (20 ps step ceiling), which was not
run to its end in this revision. A copy of the first whole-deck run at tt, with the KLU
solver and a 50 ps step ceiling, and with the ring's start kick ignored by a wrong
node name, did lock: the start transient took the phase through one cycle slip, the
phase stayed within 100 ps from 1.7 us, and the last 20 reference cycles held
11.3 ps, 15 ppm and a spur 33.8 dB below the carrier (schematic, 18 CPU minutes).

With `m=` on the bias block's kit devices, the check run's vdd domain drew 4.84 mW
at ss; with the devices repeated it draws 0.29 mW (0.31 mW at tt), and nothing else
in that deck changed (`doc/failures/loop.md`). The pump still carries `m=`, so its
behaviour at ss with repeated devices is listed in `signoff/pending`.

![Tuning curves at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

Both plots are generated by `doc/plots.py` (here from the CI run's `signoff run`; by default from `make ring` and `make lock`).

## Getting started

The project needs ngspice, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with
NumPy and pytest, and `signoff`, the project's sign-off command, which is installed
on the design machines. `signoff` judges every figure against the locked limits;
only a run whose last line reads `SIGNOFF PASS` is signed off. This revision ends
`SIGNOFF OPEN`: all that fails is on the pending list.

Two commands cover a fresh machine:

```
make lock     # the transistor lock run at tt (signoff sim signoff/smitick.toml loop --corner tt)
make ci       # the check that CI runs (.ci/run): installs, unit tests, then signoff run
```

`make test` runs the unit tests alone (`python3 -m pytest -q tests`); `.ci/run` calls
it before `signoff run signoff/smitick.toml`. `make ring` and `make monitor` run those
benches at tt, `make behavioural` runs the behavioural loop, `make blocks BLOCK=cp`
runs a block bench (bias, cp, reg, pfd, vwin, divider, div8), and `make plots` redraws
the figures below from the last `make ring` and `make lock`.

`.ci/run` on a fresh clone with an empty HOME took 20 minutes of wall time (129 CPU
minutes) on the 8-core design machine and ended `SIGNOFF OPEN`: 9 of the 25 rows met
and every other row on the pending list. signoff runs the benches and corners side by
side; the monitor bench is the longest, about 27 CPU minutes a corner, then the loop
bench at 10 to 12.

## Operating plan

| quantity | value |
|---|---|
| vctrl window | 0.55 to 0.95 V, vmid = 0.75 V (calibration taps vmid - 0.075, vmid, vmid + 0.075 V, as fractions of vdd) |
| regulator | vreg = 1.4 x vctrl (poly divider), window 0.77 to 1.33 V, clamp 1.435 V at tt |
| bands | code 0 slowest, 7 fastest; a high band pin connects its MIM unit, so the pins carry the code inverted |
| pump | Icp = code x 0.5 uA at tt (unit vmid / R_rep through a mirror), code = round(1.667e9 x N / Kvco) |
| filter | R = 10 kohm, C1 = 50 pF, C2 = 1.5 pF |
| N = 18 at tt | band 6, vctrl 0.730 V, Kvco 2.98 GHz/V, code 10 (5 uA) (ring and loop benches, schematic) |

The ring's gain is about three times the plan's 1 GHz/V, so the code that holds the
loop gain is 10 instead of 30 and the pump runs at 5 uA. The loop's dynamics are
unchanged (they depend on Icp x Kvco / N), but each femtocoulomb of switch residue is
now 200 ps of static phase error instead of 67 ps. Lowering the ring's gain is open
work (see `doc/failures/ring.md`).

## Blocks

One block is one subcircuit in `spice/`, with junction areas on every device,
estimated wire loads as `Ccw_*` capacitors, and the kit's MIMs and poly resistors.
`spice/smitick_analog.spice` is the level above, which decks include; it has four
supply pins (vdd, vdd_reg, vdd_clk, vdd_mon) so that a bench can book each domain.

| block | file | first cut | figures at tt (block bench unless named, schematic) |
|---|---|---|---|
| bias | spice/bias.spice | beta multiplier with start-up | ib_cp 5.03 uA, ib_reg 10.06 uA, own supply 10.1 uA, starts in 0.92 us on a 1 us ramp |
| reg | spice/reg.spice | complementary input pair folded into one cascode, PMOS pass 150/0.2 um, 40 pF MIM on vreg | follow error 0.37 mV, clamp 1.435 V, -3 dB 37.9 MHz light and 55.1 MHz heavy, 45.8 dB rejection at 1 MHz, 133 uA quiescent |
| ring | spice/ring.spice | three unstarved lvt inverters (3 x 10 um PMOS, 2 x 10 um NMOS, L = 0.35 um), 88 fF MIM units 1, 2, 4 on every node | 121 to 2171 MHz over the window, overlap 81.9%, Kvco 2.98 GHz/V at N = 18, 0.695 mA from vreg at 900 MHz (ring bench) |
| buf | spice/buf.spice | MIM-coupled self-biased restorer, enable gate, inverter chain | 0.491 mW at 900 MHz into clkbuf_16 plus 50 fF (ring bench) |
| presc23 | spice/presc23.spice | TSPC divide by 2 or 3 | with pcount: all N = 9 to 18 exact, counts to 4.25 GHz |
| pcount | spice/pcount.spice | 4-bit TSPC down counter with load, P outside 4 to 9 decoded to 4 or 9 | P = 2 runs as 4, P = 12 as 9; fb 218 ps after the input edge; 112 uA with presc23 at 900 MHz |
| pfd | spice/pfd.spice | nine-gate NAND detector, reset delay on MIMs, ramp timer for wide | reset 282 ps (220 ps at ff), wide set at 2.5 ns and clear at 1.5 ns, up to upb skew 6.7 ps, 38 uA |
| cp | spice/cp.spice | cascoded steered pump with dummy switches, unit vmid / R_rep mirrored to 0.5 uA, hold buffer | unit 0.500 uA, up to down mismatch 0.046%, Icp x R 0.150 V, residue 0.026 fC, taps 0.675, 0.750, 0.825 V |
| lf | spice/lf.spice | 10 kohm res_high_po, C1 50 pF and C2 1.5 pF on stacked MIMs | 0.013 mm2 |
| vwin | spice/vwin.spice | two StrongARM comparators on a poly divider of vdd | thresholds 0.920 and 0.580 V, 61 uV kick on vctrl, 7 uA |
| div8 | spice/div8.spice | gated input, three TSPC toggle stages | 8.889 ns out at 900 MHz, 44.8 uA on, 2.2 nA off |
| mlatch | spice/mlatch.spice | StrongARM with precharged inner nodes, NOR latch | slowest decision 674 ps after the strobe (monitor bench) |
| edet | spice/edet.spice | master-slave flip-flop and XNOR | no missed edge (monitor bench) |

The pump puts `m=` on kit devices (never on a subcircuit of the project's own): the
same pump written as repeated instances gave the same currents and made the whole
loop deck 50% slower (`doc/failures/loop.md`). Every other block repeats its devices.

The bias block also has an `ib_buf` output, which nothing uses in this revision: the
buffer's restorer is self-biased.

## Logic (not built yet)

The SystemVerilog holds the start-up sequencer, band calibration and its table, hop
timing, the lock detector, the register block and the monitor's counter. Three rules
bind it, from the second review of the plan (`doc/design_review.rst`, cases C1 to C3):

- The window comparators only raise a status flag, qualified by lock. Calibration
  opens the loop only at start-up or on a user command, and `clk_out` is gated
  while it does.
- Each band spans one band step plus the full temperature and supply drift, and the
  hop and bandwidth rows are also run with tables calibrated at the opposite
  temperature extreme.
- A hop-done status is set 100 reference cycles after a hop when the latest cycles
  were not wide; the 2048-cycle count stays for initial lock and slow loss.

## What was not run

- Corners: CI runs the ring, monitor and loop benches at tt, ss and ff; the block
  benches were run at other corners only by hand, and their figures there are in
  `signoff/pending` where they miss. The crossings (slow and cold, fast and hot at
  1.71 V, passives against transistors) were not run as a set.
- No mismatch run: the pfdcp bench with 20 samples is not built.
- No noise: phase noise, the jitter budget and the jitter row wait for the model.
  No figure here is random jitter.
- No layout and no extraction: every figure is from the schematic.
- The logic, the model, the flow and the four faults are not built.

## Documents

- `doc/design_review.rst`: the review table, findings R1 to R14 and cases C1 to C3.
- `doc/failures/`: each design failure met, with its cause and fix.
- The jitter monitor follows "High Frequency Jitter Estimator for SoCs" (20th IEEE
  European Test Symposium, 2015), Section II; timing jitter as accumulated period
  jitter follows "A real-time jitter measurement board for high-frequency clocks
  and data transceivers" (International Test Conference 2004), its Eq. 1 and 3.
