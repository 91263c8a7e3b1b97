# Ring and buffer: failures met while designing

## Multi-finger kit devices binned on their total width
Cause: ngspice picks the kit's BSIM4 bin from the total width, not the finger width. A
switch written as nfet_01v8 w=6 nf=4 (1.5 um fingers) stopped at tt with negative u0
and pclm in bin 16 (5 to 7 um); w=6 nf=2 stopped the same way at ff; nfet_01v8_lvt
w=20 nf=4 gave 7% more current than four w=5 devices.
Fix: single-finger devices, repeated as separate instances (ring 10 um fingers, bank
switches 3 um), checked at tt, ss and ff.

## Starving raised or kept the ring's gain
Cause: a ring starved through mirrors from a resistor-referenced bias (I = (vreg - Vgs)/R)
had a higher fractional gain than the bare ring at vmid (2.42 against 2.32 per volt of
vreg), because the headers and footers take headroom from the inverters. Poly source
resistors lowered it only 11% for 18% of top-band speed (12/6 um ring, 145 ohm).
Fix: unstarved inverters; the top band needs its speed for the extraction allowance.
The gain stays high: about 3 GHz/V at N = 18, three times the plan (ring bench, schematic, tt).

## First ring bench took 570 s of CPU at tt
Cause: the sky130_fd_sc_hd__clkbuf_16 load was 40% of every time step, the nonlinear
res_xhigh_po bias resistors (buffer and dummies) another 24%, and every vctrl step had
a fixed 40 ns settle and a window sized for the band's slowest point.
Fix: the clock root is its 7 fF input charge in the sweeps (the real cell stays at the
900 MHz power point), res_high_po bias resistors with a 53 fF coupling MIM, 20 ns
settling (drift check printed), windows scaled with the expected frequency, 9 points
a band. 142 s at tt with the ideal regulator.

## Staircase read 1% fast against vctrl with the regulator in place
Cause: after each vctrl step the regulator settles to about 2.5% of the step within
10 ns and leaves the rest as a tail of roughly 130 ns (tt). With 20 ns steps the tails
add up and vreg ran up to 8 mV below its DC value, so the ring at vctrl = 0.7336 V
held still ran 910 MHz where the staircase promised 900 MHz.
Fix: each window's frequency is read against its own mean vreg and referred to vctrl
through the regulator's DC transfer (one .dc with a 0.7 mA load); the power point waits
150 ns. The held 900 MHz point now reads 899.5 MHz. The tail itself belongs to the
regulator and also enters the loop's step response.

## Regulator biased from an ideal sink
Cause: the ring bench drew the regulator's ib from an ideal 10 uA source, so the bias
block's own spread over the corners never reached the tuning curves.
Fix: the bias block sits in the bench on a supply of its own (vdd_bias, printed as
ivdd_bias_ua), its ib_reg feeds the regulator through a current sense (ib_reg_ua), and
its ib_cp and ib_buf outputs sink from five 2/2 um kit pfet diodes each (a copy of the
pump's input diode, and a stand-in for the unused ib_buf). The bench stops when ib_reg
lies outside 5 to 20 uA in any run. With the bias block the figures stayed within the
last digit (`signoff sim signoff/smitick.toml ring`, schematic):

| corner | ib_reg | overlap_min_pct | f_low_mhz | f_high_mhz | kvco_n18_mhz_per_v |
|---|---|---|---|---|---|
| tt, ideal sink (CI run) | 10 uA | 81.9 | 121 | 2171 | 2980 |
| tt, bias block | 10.08 uA | 81.88 | 121.23 | 2170.6 | 2981.6 |
| ss, ideal sink (CI run) | 10 uA | 77.8 | 104 | 1668 | |
| ss, bias block | 10.55 uA | 77.77 | 104.01 | 1668.0 | 2259.3 |

The regulator's vreg hardly depends on its bias current (0.7697 V at vctrl 0.55 V at
both corners), which is why the curves did not move.

## Staircase lag with the revised regulator
Cause: after the regulator's margin repair its response to a 50 mV step of vctrl had a
slow tail (a 0.3 V step took 143 ns to 99% at tt, against 14 ns before), and with
20 ns of settling a step the ring bench stopped at ss: vreg 21.1 mV below its DC value
at vctrl 0.95 V, against the bench's 20 mV bound on the correction (`signoff run`,
CI, commit 2c9594f). Reading the DC transfer at each step's own ring current, in case
the top bands' load pulled vreg down, left it at 20.9 mV, so the load was not the
cause. With 50 ns of settling a step the largest lag was 13.2 mV and the bench passed at
ss (overlap 77.7%, 104.1 to 1668.9 MHz, 12.9 CPU minutes on a loaded machine).
Fix: the margin repair is taken out of the regulator (`doc/failures/reg.md`), so the
staircase keeps its 20 ns a step. The load-tracking transfer stays, since it is the
right reference either way.

## Ring devices at twice the minimum length were too slow
The ring was first tried at L = 0.7 um, twice the lvt pfet's minimum, for its flicker
noise. With 4 x 10 um pfets and 2 x 10 um nfets a stage and no bank beyond seven 2 um
MIMs a node, it ran 620 MHz at tt on an ideal 1.25 V vreg and 606 MHz at ss on 1.45 V.
At L = 0.5 um the same deck ran 1124 and 1084 MHz, which leaves nothing for the wire
loads and the off bank once band 7 must pass 900 MHz at ss. At L = 0.35 um it ran 2037
and 1932 MHz, so the ring devices stay at 0.35 um (sizing decks on an ideal vreg
source, schematic, run outside the repository).

## A foot in each stage raised the noise
One lvt nfet foot a stage (4 x 8 um, L = 0.35 um, gate on vreg) under the 2 x 8 um
nfets cost band 7 13% at ss on 1.5 V (1378 to 1197 MHz). For noise we compared one
stage at its switching point (input and output at vreg / 2, tt, .noise) at equal ring
frequency, near 1.15 GHz: without the foot on 1.15 V the output noise current at 10 kHz
was 37.9 pA/rtHz, with the foot on 1.25 V 50.7 pA/rtHz. For each volt of swing that is
23% more with the foot, so the ring has no foot. This is a one-stage comparison, not
the jitter bench.

## Too little gain from vctrl to vreg at ss
With vreg = 0.65 V + 0.8 x vctrl (+0.95 mV/K on V0) and the wire loads estimated at
30 fF a node, the bands spanned only 1.47:1 over the window at ss, and the lock point
of one N in the band that the calibration keeps lay 0.134 V from vmid. The calibration
fails an N whose lock point lies more than 0.1 V away. With G = 1.1 and V0 = 0.39 V
(+0.75 mV/K) and the measured wire loads, the largest distance is 0.087 V at ss and
0.075 V or less at every other corner and crossing, and every band spans 1.66:1 or
more. Both figures come from sizing decks on an ideal vreg source (schematic, run
outside the repository); the second uses the ring of commit 51fe39c.

## One temperature coefficient does not suit every band
On a fixed 1.25 V at tt, band 7 runs 1.26 times as fast at -40 C as at 125 C but band 0
only 1.12 times, so the V0 coefficient that holds band 7 (+0.95 mV/K, 1.4% at vmid)
lets band 0 drift 18% at vmid. The cause is not found. V0 takes +0.75 mV/K, which holds
every band within 11.6% at vmid, 10.8% at vmid + 0.1 V and 25.8% at vmid - 0.1 V from
-40 to 125 C. A table calibrated at either extreme still finds every N at the other,
within 0.146 V of vmid (ss devices), inside the window comparators' thresholds (same
sizing decks).
