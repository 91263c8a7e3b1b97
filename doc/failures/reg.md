# reg: design failures met and fixed

## Crossover moved 3x with load
The first compensation was a fixed poly resistor and MIM from the first-stage output to vss. The pass device is driven through a 1:64 mirror, so the loop's transconductance follows the pass device's gm, and the crossover went from about 25 MHz at 0.2 mA to 120 MHz at 1.4 mA. A compromise value left either under 30 MHz of bandwidth at light load or 10 to 25 degrees of margin at heavy load (ff, slow-cold). Fix: the zero resistor became a triode nmos gated by the first-stage output (the drive transistor's gate) in series with a 2.7 kohm poly floor. Its resistance falls as the drive transistor's gm rises, so the crossover stays within about 1.7x over load and corners, with 43 to 61 degrees of margin.

## Supply rejection stuck at 33 to 35 dB
Cause: the top pmos mirror ran in triode and the pmos cascodes were short, so the first-stage output branch had about 1 uS to vdd and 1 MHz ripple moved the stage output by 0.19 V/V; the pass device at L = 0.15 um added gm/gds of only 5. Fix: cascode bias re-sized (std pfet top mirror with 0.15 V or more of margin, lvt cascodes at L = 1 um) and the pass device at L = 0.2 um. Supply rejection at 1 MHz and 1.4 mA is now 46 dB at tt.

## lvt top mirror out of saturation hot
With pfet_01v8_lvt in the top mirror its threshold falls to about 0.1 V at ff, 125 C, and the mirror-side pmos cascode had no drain-source voltage left. Fix: pfet_01v8 for the top mirror.

## Fold sinks set the noise
At L = 1 um the nmos fold sinks gave 27 nV/rtHz each at the output at 1 MHz (21 of it flicker). Fix: sinks at L = 4 um with a separate high-Vov bias line, the nmos tail on its own low-Vov line, and 15 uA tails. Output noise at 1 MHz went from 48 to 29 nV/rtHz.

## Light-load gate pole from the mirror ratio
At L = 0.15 um the pass device (Vds near 1 V at light load) and its diode (Vds = Vsg) differed so much in DIBL that the mirror ratio was 100 instead of 32 at 0.2 mA, and the pass-gate pole fell to 25 MHz at ff, 125 C. Fix: L = 0.2 um for both.

## Pole at fb
The wide input pairs put 0.3 pF on fb behind the 13 kohm divider, a pole near 50 MHz. Fix: a MIM divider across the resistors in the same 1.4 ratio.

## Slow clamp entry
With a 2.5 uA clamp amplifier and 1 pF on its output, vreg reached 1.62 V on a 1 V/us vctrl ramp before the clamp took hold. Fix: 5 uA tail and 0.46 pF. The peak is now 1.51 V at tt for 1 V/us and 1.47 V for 0.3 V/us (the pump's slew on C1), against a held clamp of 1.435 V.

## Phase margin under 55 degrees at light load
The first compensation (one 1.82 pF plate, drive nmos w=1, pass w=150) gave 43.5 to 45.7 degrees at 0.2 mA at ss and 43.7 to 49.3 degrees over 0.2 to 1.4 mA at ff (loop gain by Tian's method at the sense pin, schematic, scratch deck with a 10 uA ideal bias). Splitting the loop at the crossover (ff, 0.7 mA, 52 MHz) put about 20 degrees in the input stage and its zero and 21 degrees in the pass-gate pole. The pole was measured at the operating point (ff, 0.2 mA): the diode's gm is 94 uS against 166 fF of pass gate, so it sits near 80 MHz for a 31 MHz crossover.
Fix, one step a run:

| change | worst margin, ss / ff | what else moved |
|---|---|---|
| two compensation plates | 56.1 / 54.3 | ss 2.7 mA loop gain 37 dB, stage1 at 1.26 V |
| three plates, drive nmos w=3 | 24.2 / 29.9 | crossover doubled (zero nmos now far from triode) |
| zero nmos w=5.4 | 53.9 / 52.5 | ss 2.7 mA loop gain back to 62 dB |
| pass w=110, zero nmos w=4 | 60.1 / 58.6 | quiescent current 144 uA at ff, 1.4 mA |
| divider 105 kohm instead of 63 | unchanged | 8 uA less quiescent current at the window top |

The wide drive nmos keeps stage1 under 1 V at 2.7 mA, so the pmos cascodes of the input stage stay in saturation. The smaller pass device raises the pass-gate pole, and the mirror ratio becomes 1:47 by width. The block bench now gives a worst margin of 60.5 degrees at tt, 60.1 at ss and 58.7 at ff, all at 0.2 mA, and a worst overshoot on a 20 mV step of 5.1%, 4.0% and 6.9% (`signoff sim benches/blocks/blocks.toml reg --corner tt`, ss, ff; schematic).

## Supply rejection lost to the compensation capacitor
The three plates that set the margin also lower the loop gain at 1 MHz. At ss, 1.4 mA and the window top the supply rejection is 34.9 dB with three plates, 38.3 with two and 44.1 with one, all else as now (scratch deck with the bias block, schematic); the first loop's regulator gave 38.2 dB there. The cause is shown by those removals. The limit is 40 dB at 1 MHz, or the ring's measured gain plus 6 dB, and it is missed at ss:

| attempt | ss rejection at 1 MHz | worst margin |
|---|---|---|
| three plates (this revision) | 34.8 dB (block bench) | 60.1 degrees |
| two plates | 38.3 dB | about 55 degrees at ff (pass w=120 run) |
| one plate | 44.1 dB | under 50 degrees |

No single capacitor meets both rows. More first-stage transconductance raises the loop gain at 1 MHz at the same zero, but costs quiescent current, which is at 144 uA at ff. That is the next thing to try, with a supply-side replica that feeds vdd ripple to the pass gate.

## Slower large steps and start-up
With three plates the 0.3 V step up takes 143 ns to 99% at tt (14 ns before), the start-up from enable takes 471 ns (163 ns before) and the 900 MHz ripple window reads 22.4 mVpp (13.6 before), all at tt on the block bench. The small-signal steps are cleaner than before (rise 5.7 ns, overshoot at most 1.2% at the ring stand-in). The cause is not found; the suspect is the slow charge of the comp node through the triode zero resistor, not yet tested by removal.

## Bandwidth at 2.7 mA at the window top, ss
At ss (1.71 V) and vreg 1.33 V the pass device has 0.38 V and leaves saturation at 2.7 mA, so the loop gain falls to 54 dB and the closed-loop response sags from 1 MHz on: -3 dB is 13.4 MHz there against 34.5 MHz at 0.2 mA. The ring's 1.35 mA budget is met with 55 MHz. The first loop's regulator gave 24.9 MHz at the same point with the wider pass.

## The margin repair slowed the loop's start and the ring bench
Cause: with the repaired regulator (wider drive, larger zero device, pass device 110 um,
105 kohm divider) a 0.3 V step took 143 ns to 99% and start-up 471 ns. In CI (commit
2c9594f) the ring bench stopped at ss on a 21 mV staircase lag, and the loop bench's
check run at tt started with the feedback drifting 273 to 357 ps later over its ten late
cycles, because the 140 ns warm-up had not settled the regulator before the Newton step
read the frequency; the early check then started at +61 ps and judged nothing.
Fix: the regulator is back on its first cut, written as `reg_core` with the divider on
its own sense pin so that the block bench's loop-gain break still works. The phase margin
at light load (review row L9) is open again and listed; the repair and its figures above
stand as the record of the attempt.

## Offset for vreg = V0 + G x vctrl
The banded ring needs vreg = V0 + G x vctrl. We sink a current I0 out of fb, so that
G = 1 + R2/R1 is set by the divider's unit count and V0 = I0 x R2 by the width of the
source that mirrors the bias line (`reg_offset`). The ring's targets are G = 1.10,
V0 = 0.390 V at 27 C and +0.75 mV/K. The divider is now 5 units of 28 kohm over 50, and
it is still split capacitively in the same ratio (9.1 pF across R2), which also filters
I0 above about 120 kHz. The notes below are in the order we met them. Unless a run is
named otherwise, figures are from scratch decks built on the block bench's deck and the
bias block (schematic).

### Divider on res_xhigh_po lost its operating point
A first divider drawn in res_xhigh_po units (flat in temperature, short) settled its
first operating point at vreg = -1.42 V with fb at 450 V (tt, ring stand-in). On
res_high_po units the same deck settled at 1.25 V. The cause is not found; the divider
stays on res_high_po.

### V0 noise above 10 nV/rtHz
The first offset (I0 = 5 uA into R2 = 70 kohm, sink and diode degenerated by 30 kohm,
1 Mohm and 1.8 pF on the sink's gate) gave 13.1 nV/rtHz of V0 at vreg at 1 MHz (block
bench, tt, G = 1.2). The offset copy's current noise at 1 MHz was 4.1 pA/rtHz with the
gate filter shorted, 0.77 pA with it and 0.69 pA with an ideal 1 nF on the gate, so
the sink's own thermal noise is most of it. A larger sink did not help (0.68 pA at
12/12 um); more degeneration did (0.55 pA at 50 kohm). With the capacitor across R2
fixed, the share grows as the square root of I0, so I0 went down to about 2.5 uA with
R2 doubled, 0.12 to 0.15 V on the degeneration and 2 Mohm in the filter: 0.49 pA and
8.6 nV (block bench, tt, G = 1.2).

### V0's coefficient
One matched mirror of the bias line gave +1.13 mV/K at V0 = 357 mV with 5 uA and
30 kohm, and +0.85 mV/K at 358 mV with 2 uA and 60 kohm (0.32 and 0.24 %/K, op runs at
-40, 27 and 125 C, tt), against the ring's 0.19 %/K. An lvt sink on the same gate rises
less (0.11 %/K alone, and bent: most of its rise is above 27 C). A standard sink of half
the diode's size now carries about 1.2 uA, and an lvt sink beside it carries the rest of
I0 (about 1.5 uA). The lvt sink's source resistor sets its share:

| lvt sink resistor, source width | V0 at 27 C | coefficient, -40 to 125 C |
|---|---|---|
| 120 kohm, 4.0 um | 375 mV | +0.80 mV/K |
| 60 kohm, 3.6 um | 396 mV | +0.70 mV/K |
| 80 kohm, 3.7 um | 384 mV | +0.73 mV/K |
| 90 kohm, 3.8 um | 383 mV | +0.76 mV/K |
| 90 kohm, 3.9 um (taken) | 390 mV | +0.78 mV/K |

(op runs at 1.4 mA and vmid with G = 1.1, V0 read as vreg - 1.1 x vctrl, tt.)

### Clamp loop rang with the high-ohm divider
With 28 kohm units the clamp tap sits behind 170 kohm, and on a 1 V/us ramp of vctrl
into the clamp vreg swung between 1.40 and 1.60 V at about 3.5 MHz (block bench, tt,
clamp_pp_mv = 208.7). A 0.2 pF MIM from fb to the tap held it at 1.504 V, and the
same deck without it rang again, so the tap's pole is the cause.

### Phase margin at light load, again (review row L9)
The offset raises the feedback factor from 0.71 (G = 1.4) to 0.83 at G = 1.2 and 0.91 at
G = 1.1, so the loop crosses higher. With the first cut's 1.82 pF plate the margin at
0.2 mA fell to 44.3 deg at tt (block bench, G = 1.2). Split at 20 MHz (tt, 0.2 mA,
bottom of the window), the input stage with its zero leads its integrator by 64 deg and
the pass-gate pole, near 55 MHz, costs 20 deg. Margins at 0.2 mA from the bench's
loop-gain block, with the rejection at 1 MHz and 1.4 mA:

| change from the first cut, G = 1.2 | margin tt / ss / ff | rejection tt |
|---|---|---|
| none | 44.3 / 45.7 / 41.5 deg | 42.8 dB |
| 10 pF more on vreg | 45.9 deg at tt | |
| diode w=3.5, mirror 1:43 | 49.5 deg at tt | |
| pass w=110, diode 1.72 | 47.9 deg at tt | 40.7 dB |
| plate 2.3 pF | 47.8 / 48.8 / 45.2 deg | 40.8 dB |
| plate 2.8 pF | 50.2 / 50.8 / 47.8 deg | 39.2 dB |
| two plates, 3.6 pF | 52.9 / 53.1 / 50.6 deg | 37.0 dB |
| two plates and diode w=3.5 | 60.9 deg at tt | 34.5 dB |

| plate, G = 1.1 | margin tt / ss / ff | rejection tt / ss / ff |
|---|---|---|
| 2.3 pF | 46.0 / 46.4 / 43.5 deg | 44.0 / 25.8 / 49.2 dB |
| 2.8 pF (taken) | 48.1 / 48.2 / 45.8 deg | 42.4 / 24.3 / 47.5 dB |
| 3.5 pF | 50.6 / 50.3 / 48.4 deg | 40.2 / 22.2 / 45.2 dB |

Every step that adds margin takes rejection at 1 MHz, because the zero moves down and
the loop gain at 1 MHz falls with it. We took 2.8 pF, which keeps the margin above the
first cut's 45.3 deg at tt and the rejection above 40 dB at tt and ff. At ff the margin
stays below the first cut's 48.9 deg (at G = 1.4), and the 55 deg row is not met.

### Rejection and the window top at ss
V0 rises to 0.42 to 0.46 V at 125 C, so at ss the window top asks for 1.48 to 1.51 V
from 1.71 V. With the 2.8 pF plate the rejection at 1 MHz and 1.4 mA is 39.1 dB at the
bottom of the window, 37.9 dB at vmid and 24.3 dB at the top (vreg 1.48 V), against
40.3, 39.1 and 25.8 dB with 2.3 pF (the bench's rejection block on a scratch deck). At
2.7 mA the top is 8.9 mV off the line, with a -3 dB of 3.0 MHz. At G = 1.2 and
V0 = 0.35 V the top was 1.56 V and 52.6 mV off at 2.7 mA. A wider pass device (w=200)
bought 0.2 to 2.2 dB and cost 4.5 deg of margin at ss. The cause is not shown; the
suspect is the pass device's headroom. This is not met, and the window top at ss wants
either a lower V0 at 125 C or more supply.

### Slow start
V0 settles through R2 and the 9.1 pF across it (about 1.3 us). The gate filter of the
offset (2 Mohm, 2 pF) is shorted by a pulse derived from en, first about 1 us long: the
diode was still rising when the pulse ended, and vreg came within 2 mV of its final value
10.9 us after en (block bench, tt, t_2mv_us). With the pulse lengthened to about 2.5 us
it is 7.9 us at tt and 10.4 us at ss. These figures, and the row in the table below,
are measured against vreg's mean 11.5 to 12 us after en, and at ss V0 has not settled
by then. The sequencer now waits 512 reference cycles (10.24 us) for the regulator.

### Slow return after a short reset
The sequencer drives en low only in reset and on the first clock after it, so a reset
pulse of a running tile takes en low for a short time. The bypass timer (XRdelay and XCdelay, 2 Mohm and
1.8 pF) discharges only through its own 2 Mohm into en, so after a short en low the
timer node is still high, late stays high and the filter short (XMbypass) never fires.
I0's gate, grounded by XMi0_off while en was low, then recharges through the 2 Mohm and
1.8 pF filter alone.

We ran a scratch copy of the block bench's start-up: reg and bias, the bench's 985 ohm
and 200 fF stand-in, vctrl held at 0.75 V, en rising at 10 ns, low for 0.2 us at 60 us,
and the run to 110 us (commit 4c4286f, schematic). vreg is judged against its own mean
55 to 59 us after the cold en, and 100 to 110 us for the return. Calibration starts 544
reference cycles (10.88 us) after en rises. When en returns, the timer node still stands
at 1.72 V at tt, 1.65 V at ss and 1.78 V at ff, and the bypass gate (fast) stays at 0 V.

| case | tt | ss | ff |
|---|---|---|---|
| cold en: within 2 mV of settled | 8.15 us | 15.5 us | 5.86 us |
| cold en: vreg when calibration starts | -0.5 mV | -5.6 mV | -0.1 mV |
| 0.2 us low: within 2 mV of settled | 30.6 us | 37.5 us | 23.3 us |
| 0.2 us low: vreg when calibration starts | -142.9 mV | -230.8 mV | -70.9 mV |
| 0.2 us low, timer cleared while en is low | 7.36 us | 15.4 us | not run |

The cause is shown by the last row. A copy of reg_offset with a 0.5/0.15 um NMOS from
the timer node to vss, gated by en_b, returns as fast as a cold enable, and the deck as
built (the copy taken out again) gives the third row. No fix is taken: the circuit is
not changed, and the NMOS is not in the netlist. The calibration that follows a short reset was not run
on the RTL here, so what it stores is not measured. A vreg that is 70 to 230 mV low
slows the ring, so its first entries can take a faster band and a lower pump code than
after a cold enable. Listed as `reg-start`.

### Where the offset regulator stands
Block bench at commit c186166 (`signoff sim benches/blocks/blocks.toml reg --corner tt`,
ss, ff; schematic). G and V0 are fitted over the window at 1.4 mA, and the error is the
worst distance from that line over the window at 0.2, 1.4 and 2.7 mA. V0 over
temperature is read at each corner's process and supply.

| figure | wanted | tt | ss | ff |
|---|---|---|---|---|
| G | 1.10 | 1.108 | 1.112 | 1.108 |
| V0 at the corner's temperature | | 383.8 mV | 424.7 mV | 373.4 mV |
| worst error from the line | 10 mV | 0.41 mV | 8.94 mV | 0.24 mV |
| V0 at -40, 27, 125 C | 340, 390, 464 mV | 340.4, 383.5, 457.6 mV | 307.9, 348.9, 423.2 mV | 373.2, 419.9, 488.1 mV |
| V0's coefficient | +0.75 mV/K | +0.71 mV/K | +0.70 mV/K | +0.70 mV/K |
| margin at 0.2 mA, worst load | 55 deg | 48.1 deg | 48.2 deg | 45.8 deg |
| overshoot on a 20 mV step, worst load | | 19.9 % | 18.1 % | 23.5 % |
| -3 dB, 0.2 / 1.4 / 2.7 mA | 30 MHz | 43.7 / 67.5 / 63.0 MHz | 36.9 / 21.3 / 3.0 MHz | 55.6 / 94.0 / 98.6 MHz |
| rejection at 1 MHz, 1.4 mA, worst point | 40 dB | 42.4 dB | 24.3 dB | 47.5 dB |
| noise at 1 MHz: all, V0, the rest | V0 10 nV/rtHz | 21.5, 8.2, 19.9 nV/rtHz | 25.7, 7.6, 24.5 nV/rtHz | 19.0, 9.3, 16.5 nV/rtHz |
| quiescent at 0.2 and 1.4 mA; at 2.7 mA | 150 uA | 119.6; 145.9 uA | 123.4; 161.9 uA | 125.7; 151.2 uA |
| clamp, vctrl at 1.1 V | above the top | 1.505 V | 1.597 V | 1.469 V |
| within 2 mV of vreg 11.5 to 12 us after en | | 7.9 us | 10.4 us | 5.9 us |

G rises to 1.121 at 125 C at tt and to 1.137 with ff devices at 125 C. The cause is not
found; the suspect is I0 growing with fb through the sinks' output conductance. That hot
G error is not repaired. The ss
misses at the window top are the headroom note above.

At two crossings (`signoff sim benches/blocks/crossings.toml reg --corner slow_cold`,
fast_hot; commit c186166, schematic), slow and cold gives a margin of 54.4 deg, 40.6 dB
of rejection and 0.24 mV of error, but only 25.9 MHz of -3 dB at 0.2 mA. Fast and hot
at 1.71 V is the worst case of the headroom note: V0 = 480 mV and G = 1.126, the top is
26.7 mV off the line at 2.7 mA, the rejection is 19.4 dB, the margin 41.8 deg, V0's
noise 11.1 nV/rtHz and the quiescent current 171 uA at 1.4 mA.
