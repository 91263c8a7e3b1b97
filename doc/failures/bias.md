# bias: design notes and failures

The beta multiplier runs its devices in moderate inversion, so its current is close to
nVt ln(K) / R: it rises with temperature and falls with the resistor. That keeps the
transconductance of every user roughly fixed, which the regulator's crossover relies on.

## Output current over temperature
The bias block bench prints each output at the corner and at both ends of the
temperature range at the corner's process and supply (`signoff sim
benches/blocks/blocks.toml bias`, schematic):

| corner | ib_reg at the corner | at -40 C | at 125 C | total at 125 C |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 10.06 uA | 8.29 uA | 12.54 uA | 37.5 uA |
| ss, 1.71 V, 125 C | 10.52 uA | 6.87 uA | 10.52 uA | 31.5 uA |
| ff, 1.89 V, -40 C | 10.35 uA | 10.35 uA | 15.59 uA | 46.7 uA |

The reported 13.46 uA at ss and 125 C is not reproduced: this netlist gives 10.52 uA there, on the bias bench and into the regulator's own diode (10.55 uA on the regulator bench). At the three corners the current stays within 6% of 10 uA, because the slow corner pairs high resistance with heat. Fast and hot (a crossing, not a corner) gives 15.6 uA, and the block draws 46.7 uA, inside its 60 uA.

We keep the temperature behaviour and hold the regulator's quiescent current to 150 uA where the corners put it: the regulator bench prints it with the bias block feeding ib, at the corner and at 125 C (iq_125c_ua). It is 132.9 uA at ss, 125 C and 147.7 uA at tt, 125 C. Fast and hot it is 170.2 uA (ff, 1.89 V, 125 C, printed by the ff run), so that crossing misses the budget and is listed as open. The kit's two allowed resistors cannot flatten the current: res_high_po has +0.5e-3/K and res_xhigh_po about -2.5e-3/K, and flattening a PTAT current needs about +3.3e-3/K.

## Match between ib_cp and ib_buf
The calibrated bandwidth goes as the pump's unit, which follows ib_cp, over the preset
DAC's step, which follows ib_buf, so the two outputs must match each other far better
than they match ib_reg. With one w=4 l=2 device each, copied from vn, 20 mismatch samples
at tt gave 2.58% sigma for ib_cp / ib_buf (scratch deck at ebf19df, each output into a
diode like its user's, the same deck as the bias match bench). ib_cp also moved 0.74%
for each 0.1 V on its drain at tt and 0.95% at ss and -40 C.

The outputs are now stacks of five in series, each five w=4.6 l=2 in parallel (m=5
mult=5). That keeps the unit's kit bin and its W/L, with 25 times the area. A stack
copied straight from vn does not track the single XMna over temperature, so the stacks
copy a diode stack of their own, which a pair of vp devices like XMpa feeds with 5 uA.
Attempts, 20 samples at tt for the sigma (scratch configuration with the deck above),
schematic:

| attempt | ib_cp at tt | sigma of ib_cp / ib_buf | note |
|---|---|---|---|
| one w=4 l=2 each, from vn (ebf19df) | 5.032 uA | 2.58% | |
| 4 x 4 stack of w=4 l=2, from vn | 4.351 uA | 0.73% | the stack gives 13.5% less than XMna |
| 4 x 4 stack of w=4.55 l=2, from vn | 5.020 uA | 0.68% | |
| 5 x 5 stack of w=4.66 l=2, from vn | 5.105 uA | 0.38% | |
| 6 x 6 stack of w=4.69 l=2, from vn | 5.109 uA | 0.31% | |
| 5 x 5 stack of w=4.6 l=2, from vn | 5.033 uA | 0.39% | 4.30 uA at -40 C and 6.05 uA at 125 C, against 4.14 and 6.27 uA |
| 5 x 5 stack of w=4.6 l=2 on its own diode stack, fed from vp (8e4ca31) | 5.044 uA | 0.37% | kept |

The bias match bench (`signoff sim benches/blocks/blocks.toml bias_match --corner tt
--samples 20`, commit 2f656ec, schematic) gives the kept outputs 0.368% sigma in 5.1 CPU
seconds.

The stack straight from vn moved 7% against ib_reg / 2 from -40 to 125 C, which by
estimate would have taken about 400 ppm/K off the pump unit's coefficient. With its own
diode stack the outputs stay within 1.6% of the old ones at every corner and
temperature (table below). With 20 samples each sigma is known to about 16%. The drain sensitivity of the kept outputs is 0.24% per 0.1 V at tt
and 0.31% at ss and -40 C (scratch dc sweep of the ib_cp drain from 0.55 to 0.75 V,
schematic, 8e4ca31 against ebf19df).

Bias block bench (`signoff sim benches/blocks/blocks.toml bias --corner X`, schematic),
ebf19df against 8e4ca31:

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| ib_cp and ib_buf at the corner | 5.032 uA | 5.044 uA | 5.262 uA | 5.261 uA | 5.174 uA | 5.191 uA |
| same at -40 C | 4.143 uA | 4.180 uA | 3.437 uA | 3.492 uA | 5.174 uA | 5.191 uA |
| same at 125 C | 6.268 uA | 6.245 uA | 5.262 uA | 5.261 uA | 7.795 uA | 7.747 uA |
| ib_reg at the corner, -40 C, 125 C | 10.064, 8.286, 12.535 uA | unchanged | 10.523, 6.875, 10.523 uA | unchanged | 10.349, 10.349, 15.589 uA | unchanged |
| own supply at the corner | 10.06 uA | 15.11 uA | 10.49 uA | 15.75 uA | 10.35 uA | 15.54 uA |
| supply with the users' diodes | 30.19 uA | 35.26 uA | 31.54 uA | 36.80 uA | 31.04 uA | 36.28 uA |
| same at 125 C | 37.52 uA | 43.71 uA | 31.54 uA | 36.80 uA | 46.69 uA | 54.32 uA |
| disabled supply | 0.039 nA | 0.067 nA | 1.25 nA | 2.45 nA | 0.026 nA | 0.039 nA |
| ib_cp at 90%, from the start of the 1 us vdd ramp | 918 ns | 1182 ns | 1100 ns | 1287 ns | 860 ns | 1102 ns |
| CPU | 1.8 s | 1.8 s | 1.8 s | 1.9 s | 1.8 s | 1.9 s |

The new branch costs 5 uA, and fast and hot the block with its users now draws 54.3 uA
of its 60 uA.
ib_cp reaches 90% 0.2 to 0.26 us later. By estimate the three stacks put about 6 pF
on vm, which the vp pair charges with 5 uA. ib_reg reaches 90% at 909, 1065 and 860 ns
at tt, ss and ff, against 918, 1100 and 860 ns before (scratch copy of the bias bench
with the same measure on ib_reg). ib_cp and ib_buf are first used at calibration, after
the sequencer's bias and regulator waits of about 11 us.

At 27 C vm sits within 0.2 mV of vn, and within 3.3 mV at -40 and 125 C (scratch
operating points, tt), so the vp pair copies XMpa at its own drain voltage. The old
single outputs carried the drain voltage error that ib_reg still carries, and the new
ones do not, which is likely why ib_cp now differs from ib_reg / 2 by up to 0.9% at
tt over temperature. That was not run apart, so the cause is not found. The pump
unit's coefficient of unit x R fell by about 80 ppm/K with it (pump legs bench, in
the pump's failure notes).
