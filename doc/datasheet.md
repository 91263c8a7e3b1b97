# smitick datasheet

smitick is a per-tile clock generator for SKY130 at 1.8 V. It is an integer-N,
supply-regulated ring PLL that makes N x 50 MHz from a 50 MHz reference for N = 9 to 18,
so 450 to 900 MHz in 50 MHz steps. A three-stage inverter ring runs from a regulated
supply, vreg = V0 + G x vctrl, and a 3-bit band code switches MIM capacitance onto its
nodes, so the bands set the range and vctrl only trims within a band. At start-up the
logic calibrates a band, a pump code and a preset level for each of the ten N and stores
them, so a tile can hop between frequencies without searching again. An
under-sampling monitor measures the output's high-frequency jitter on chip, using a
strobe supplied by the tester.

The IP is delivered as:

- The analog block `smitick_analog` (`spice/smitick_analog.spice`), a transistor
  netlist of thirteen leaf subcircuits in `spice/`. The ring and its band bank are drawn
  (`layout/ring.tcl`, `make layout`).
- The logic `smitick_top` (`rtl/`, SystemVerilog), clocked by the reference.
- The loop model (`model/`), an edge-by-edge model fitted to the block benches, which
  the logic's testbench runs against.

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
 bias: ib_cp, ib_reg, ib_buf              edge <-- edet <-- mlatch <-- div8 (mon_en) <-------+
 logic (rtl/): sequencer, band calibration and table, hop timing, lock detector, registers, monitor counter
```

Every figure in this datasheet names the run that made it and whether it comes from the
model, the schematic or the extracted layout. Where a run names commit cc6e0df, it is the
CI run of that commit (`signoff run signoff/smitick.toml`), whose `loop` bench did not
finish. The figures quoted from it come from its `ring`, `model` and `monitor` benches and
from `signoff/ring.toml`, and that commit has the same netlists, benches and model as
commit c3f836f.

## Operating conditions

| parameter | min | typical | max | unit | notes |
|---|---|---|---|---|---|
| supply (vdd, vdd_reg, vdd_clk, vdd_mon) | 1.71 | 1.8 | 1.89 | V | all four at the same voltage |
| temperature | -40 | 27 | 125 | C | |
| reference frequency | | 50 | | MHz | CMOS edges from a kit cell |
| divide ratio N | 9 | | 18 | | N = 2P + s, with P = 4 to 9 |
| output frequency | 450 | | 900 | MHz | N x reference |
| clk_out load | | | | | one sky130_fd_sc_hd__clkbuf_16 input plus 50 fF |
| monitor strobe period | | 8 / f_out + step | | | 8.8894 ns at 900 MHz with the characterised 0.5 ps step |

The four supply pins are separate so that each domain's current can be measured, and
every testbench drives them at the same voltage. The specification is judged at three
corners (`signoff/smitick.limits.toml`):

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss | slow | 1.71 V | 125 C | high |
| ff | fast | 1.89 V | -40 C | low |

Each block bench was also run once at the crossings that these ranges allow (slow and
cold, fast and hot at 1.71 V, and passives against transistors), and those results are
in `doc/crossings.md`. Note that fast and hot at 1.71 V (ff, 125 C) the regulator cannot
supply the top of the control window, so the ring bench stops there (`make crossings`,
ring extracted, netlists of commit 6b4e1e2).

## Pins

### Analog block

`smitick_analog` in `spice/smitick_analog.spice`. Digital pins swing between vss and the
1.8 V supply.

| pin | direction | function |
|---|---|---|
| vdd | supply | bias, phase detector, charge pump, window comparators, preset |
| vdd_reg | supply | regulator, and through vreg the ring and its band decoder |
| vdd_clk | supply | output buffer, prescaler (presc23) and counter (pcount) |
| vdd_mon | supply | jitter monitor (div8, mlatch, edet) |
| vss | ground | |
| en | input | enables bias, regulator, window comparators and output buffer |
| ref_clk | input | 50 MHz reference, also the clock of the window comparators |
| p0 to p3 | input | counter load P (4 to 9), loaded at the counter's terminal count. Any other value runs as 4 or 9. |
| s | input | swallow, so N = 2P + s |
| band0 to band2 | input | band code, 0 slowest and 7 fastest, decoded in the ring |
| code0 to code5 | input | pump code, Icp = code x unit, with a unit of 0.5 uA at tt |
| cal | input | high steers both pump sides to the dummy node, so no pump current reaches vctrl |
| boost | input | high multiplies the pump's unit current by four on both sides (acquisition) |
| acq | input | high shorts half of the filter's R (acquisition) |
| drive | input | high drives C1's plate (nr) to the preset level through the preset's driver; low leaves nr isolated |
| level0 to level4 | input | preset level, 32 steps of about 12.5 mV from near 0.55 V |
| half | input | adds half a step to the preset level while drive is low (reference of the above comparator) |
| mon_en | input | enables the monitor's divide-by-8, which draws only leakage while low |
| strobe | input | the monitor's sampling strobe, from the tester |
| clk_out | output | the tile clock |
| fb | output | divided feedback, 50 MHz in lock |
| wide | output | high for a reference cycle in which up or down lasted longer than about 2 ns |
| hi, lo | output | vctrl above or below the window's inner margin, sampled on ref_clk |
| above | output | vctrl above the preset level, sampled on ref_clk |
| edge | output | high for the strobe cycle after the monitor's latch changes state |

### Logic

`smitick_top` in `rtl/smitick_top.sv`. Outputs p, s, band, code, cal, boost, acq, drive,
level, half, en and mon_en go to the analog pins of the same names (bit k to pin k), and
fb, wide, hi, lo, above and edge (as `edge_pulse`, since `edge` is a keyword) come back
from it. The strobe goes to
both.

| pin | direction | width | function |
|---|---|---|---|
| ref_clk | input | 1 | clock of the register port and of every module outside the fb and strobe domains |
| rst_n | input | 1 | asynchronous reset, active low, synchronised into each clock domain |
| psel, penable, pwrite | input | 1 each | APB-style port, a write takes effect when all three are high |
| paddr | input | 8 | byte address, bits 1 and 0 ignored |
| pwdata | input | 16 | write data |
| prdata | output | 16 | read data, valid while psel is high |
| pready | output | 1 | tied high |
| fb, wide, hi, lo, above | input | 1 each | from the analog block; wide, hi, lo and above pass a two-flop synchroniser |
| strobe | input | 1 | monitor strobe, also the clock of the monitor's counter |
| edge_pulse | input | 1 | from the analog block's edge pin |
| p, s | output | 4, 1 | divide ratio |
| band, code | output | 3, 6 | band code and pump code |
| cal | output | 1 | pump steered to its dummy (loop open) |
| drive, level, half | output | 1, 5, 1 | preset driver on, DAC level, and the comparator's half step (low while drive is high) |
| boost, acq | output | 1 each | acquisition mode: four times the pump current, half of R shorted |
| en, mon_en | output | 1 each | to the analog pins of the same names |
| clk_gate | output | 1 | high when clk_out may be used. It is low from reset until the first lock and during every calibration. |

The analog block has no pin for clk_gate. The tile gates its own clock root with it.

## Operation

After rst_n is released, the sequencer asserts en, waits 32 reference cycles for the
bias and 512 more (10.24 us) for the regulator. From a cold enable V0 settles through a
filter in about 8 us at tt, and at ss only after this wait (`reg` block bench, commit
c186166, schematic). After a short reset, with en low for a few microseconds or less,
the filter's bypass does not fire and V0 takes two to four times as long to settle
(scratch start-up runs at tt, ss and ff, commit 4c4286f, schematic). The first entries
are then calibrated on a vreg that is still low, and they can store a faster band and a
lower pump code than after a cold enable. The sequencer then calibrates all ten N with
the loop held open (cal high) and the preset driving the filter's nr node to a DAC
level. For each N, a binary search at level 16 finds the band whose frequency lies
nearest N x 50 MHz over a 64-cycle feedback count, and Kvco is measured from counts at
levels 10 and 22 (0.15 V apart), which gives the pump code. A binary search of the level
on a 256-cycle count then finds the lock point, and the nearer of the two levels around
it is kept. An N whose lock point lies more than half a step beyond either end of the
DAC is marked failed. Last, the driver sets nr to level 16 and lets go, and a binary
search of the comparator's reference in half steps finds where above falls. The
difference from level 16 is the trip code, which holds both the driver's and the
comparator's offsets, so the refresh below cancels them. The sequencer then hops to the
N in the N register (18 after reset) and raises clk_gate once lock is claimed.

A write of a legal N starts a hop. At the request the pump goes to its dummy and the
preset drives nr to the entry's level. The new p and s are applied on the third fb edge
after the request, and band and code on the fourth, when the counter starts its first
count at the new N. Eight reference cycles after the acknowledge arrives the loop closes
in the acquisition mode: boost and acq stay high for 48 pump pulses and drop on the
falling reference edge after the last, between pulses. clk_gate stays high through a
hop. Lock is claimed once a whole 2048-cycle
window passes with no wide cycle and a feedback count within one of 2048, and it is lost
on four wide cycles in a row or a count off by two. hop_done is set 100 reference cycles
after a hop, once the latest 16 cycles were not wide.

While locked and idle, the running entry's level follows its lock point. The comparator's
reference alternates each reference cycle between the up test, half-code 2L + trip + 1,
and the down test, 2L + trip - 1, where L is the entry's level. Two up tests in a row
with above high move L up one step, and two down tests in a row with above low move it
down; between the two tests lies a dead band of a step. When the running entry moves a
step, every other entry's level moves the same step, saturating at 0 and 31, and is
marked stale. A drift of temperature moves every lock point by roughly the same amount,
so a hop finds its target's level already carried along with the running entry. For
example, if the running entry climbs six steps while the die warms, an entry stored at
level 13 then holds level 19. An entry's stale bit clears once its own
refresh finds the lock point inside the dead band. A hop to a stale entry is no
different from any other hop, and the acquisition mode takes up what error is left.

### Hop timing

The longest of the 90 hops at each corner, over the corner's own tables and tables
calibrated at the opposite temperature extreme, splits as below. The figures come from
the loop model (`signoff sim signoff/smitick.toml model --corner X`, commit 22263a3,
ring extracted, the other blocks schematic). The tail runs from the loop's closing
until the output stays within 0.1%.

| corner | longest hop | handshake | band switch | preset | tail | total |
|---|---|---|---|---|---|---|
| tt | 13 to 14, tables from 125 C | 0.043 us | 0.024 us | 0.212 us | 0.640 us | 0.92 us |
| ss | 9 to 18, tables from -40 C | 0.039 us | 0.019 us | 0.202 us | 1.120 us | 1.38 us |
| ff | 9 to 10, tables from 125 C | 0.067 us | 0.023 us | 0.210 us | 0.520 us | 0.82 us |

The loop opens for calibration only at start-up and when CONTROL.recal is written, and
clk_gate is low from then until lock. The window comparators never trigger calibration
by themselves. They only set the sticky win_hi and win_lo flags while the loop is
locked, so software can decide when to recalibrate. If the requested N has its fail bit
set, the sequencer parks with the loop open and clk_gate low.

## Registers

Every register is 16 bits wide at a word address (`rtl/smitick_regs.sv`). W1C marks a
sticky flag that is cleared by writing 1.

| address | field | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | recal | 0 | W, reads 0 | 0 | 1 recalibrates all ten N |
| 0x00 | mon_en | 1 | RW | 0 | drives the analog mon_en pin |
| 0x00 | mon_start | 2 | W, reads 0 | 0 | 1 starts a monitor measurement |
| 0x04 | n | 4:0 | RW | 18 | requested N. A write of 9 to 18 hops to it, and any other value leaves N unchanged and sets illegal_n. |
| 0x08 | locked | 0 | R | 0 | loop in lock |
| 0x08 | lost | 1 | R, W1C | 0 | lock was lost. Writing 1 clears it unless loss is still reported. |
| 0x08 | cal_fail | 2 | R | 0 | some table entry has its fail bit set, or the trip code lay outside 16 half steps |
| 0x08 | cal_done | 3 | R | 0 | calibration finished |
| 0x08 | hop_done | 4 | R | 0 | the last hop has settled |
| 0x08 | win_hi | 5 | R, W1C | 0 | vctrl went above the window's inner margin while locked |
| 0x08 | win_lo | 6 | R, W1C | 0 | vctrl went below the window's inner margin while locked |
| 0x08 | illegal_n | 7 | R, W1C | 0 | an N outside 9 to 18 was written |
| 0x0C | threshold | 7:0 | RW | 0 | monitor threshold per burst |
| 0x10 | total | 11:0 | R | 0 | monitor toggle total over 16 bursts, saturating at 4095 |
| 0x10 | done | 12 | R | 0 | monitor measurement finished |
| 0x10 | pass | 13 | R | 0 | total <= 16 x threshold |
| 0x14 | count | 11:0 | R | 0 | live monitor count |
| 0x20 + 4 x (N - 9) | band | 2:0 | RW | 4 | band of this N |
| 0x20 + 4 x (N - 9) | code | 8:3 | RW | 10 | pump code of this N |
| 0x20 + 4 x (N - 9) | level | 13:9 | RW | 16 | preset level of this N, kept by the refresh |
| 0x20 + 4 x (N - 9) | fail | 14 | RW | 0 | calibration found no band for this N |
| 0x20 + 4 x (N - 9) | stale | 15 | RW | 0 | the running entry has moved since this one was refreshed |

Note that a write to CONTROL sets all three of its bits, so a measurement is started
with 0x6 to keep mon_en high. A table entry reads 0x2054 after reset. A software write
to an entry in the same cycle as a refresh step keeps the written word whole, and that
entry misses the step. Calibration wins over a software write in the same cycle.

## Loop design values

The loop is a type-II, third-order charge-pump loop. The pump's unit current is the bias
block's ib_cp through res_high_po, the filter resistor's kind, with a pnp's share in the
replica's reference, and the preset DAC's step is ib_buf through res_high_po. Calibration
sets code = round(CODE_SCALE / (c22 - c10)) from the fb counts at DAC levels 22 and 10,
so the code goes as N / (Kvco x Vstep) and the calibrated bandwidth as Icp x R / Vstep,
a ratio of resistors of one kind and of two matched bias outputs (0.37% sigma between
them, `bias_match` block bench at commit 2f656ec). The unit times R rises 2537 ppm/K at
tt (`pump_legs` bench at commit 8e4ca31) as Kvco falls, so a code stored at one
temperature extreme still holds the bandwidth at the other; the DAC's step rises 2820 to
3070 ppm/K, the bias current's own (`dac-step-tempco` in `signoff/pending`). The plan
asks for 1.85 to 2.5 MHz of closed-loop bandwidth and at least 57 deg of margin over N
and corners, inside the specification's 1.5 to 3 MHz and 55 deg.

The values below come from two sources. The block values are in the model parameters
`model/params/CORNER.json`, written by the `model` bench (`signoff sim
signoff/smitick.toml model --corner X`) at commit 6b4e1e2 from the corner's block
benches, with the ring extracted and every other block schematic. The `model` bench of
commit cc6e0df rebuilt identical parameters. Bandwidth, margin, crossover and peaking are
the model's figures printed by that same `model` bench at commit cc6e0df. The regulator's
figures are from the `reg` block bench at commit c186166 (schematic, tt).

| quantity | tt | ss | ff |
|---|---|---|---|
| filter R | 10.00 kohm | 11.86 kohm | 8.43 kohm |
| filter C1 | 50.0 pF | 55.8 pF | 44.4 pF |
| filter C2 | 1.50 pF | 1.69 pF | 1.33 pF |
| pump unit current | 0.504 uA | 0.508 uA | 0.534 uA |
| preset DAC, level 0 and step | 0.536 V, 12.85 mV | 0.477 V, 15.88 mV | 0.576 V, 11.15 mV |
| window comparator thresholds, hi and lo | 0.925, 0.581 V | 0.878, 0.559 V | 0.973, 0.609 V |
| detector reset pulse | 281 ps | 395 ps | 202 ps |
| feedback divider delay | 220 ps | 291 ps | 172 ps |
| N = 18 lock point: band, vctrl, Kvco, code, level | 6, 0.724 V, 1.70 GHz/V, 18, 15 | 7, 0.689 V, 1.49 GHz/V, 17, 13 | 5, 0.708 V, 1.91 GHz/V, 19, 12 |
| closed-loop bandwidth over N = 9 to 18 | 2.01 to 2.13 MHz | 1.93 to 2.04 MHz | 2.12 to 2.25 MHz |
| least phase margin over N | 63.1 deg | 63.4 deg | 61.3 deg |
| open-loop crossover at N = 18 | 1.35 MHz | 1.23 MHz | 1.43 MHz |
| largest closed-loop peaking | 1.53 dB | 1.30 dB | 1.84 dB |

The regulator maps vreg = V0 + G x vctrl with G = 1.108 and V0 = 383.8 mV at tt. V0
rises by 0.71 mV/K, so that a band calibrated at one temperature extreme still reaches
its N at the other. The control window is 0.55 to 0.95 V with vmid = 0.75 V, and the
preset's levels do not follow vdd.

The band table that the model computes for each corner is what calibration stores. At
tt it reads as follows (model parameters above, with bandwidth and margin from the `model`
bench at commit cc6e0df).

| N | output | band | lock vctrl | Kvco | code | Icp | tap | bandwidth | margin |
|---|---|---|---|---|---|---|---|---|---|
| 9 | 450 MHz | 3 | 0.712 V | 0.931 GHz/V | 16 | 8.0 uA | vmid - 0.075 V | 2.05 MHz | 63.1 deg |
| 10 | 500 MHz | 3 | 0.766 V | 0.929 GHz/V | 18 | 9.0 uA | vmid | 2.06 MHz | 63.2 deg |
| 11 | 550 MHz | 4 | 0.700 V | 1.153 GHz/V | 16 | 8.0 uA | vmid - 0.075 V | 2.07 MHz | 63.1 deg |
| 12 | 600 MHz | 4 | 0.744 V | 1.153 GHz/V | 17 | 8.5 uA | vmid | 2.01 MHz | 63.2 deg |
| 13 | 650 MHz | 4 | 0.787 V | 1.149 GHz/V | 19 | 9.5 uA | vmid | 2.08 MHz | 63.2 deg |
| 14 | 700 MHz | 5 | 0.709 V | 1.413 GHz/V | 17 | 8.5 uA | vmid - 0.075 V | 2.13 MHz | 63.1 deg |
| 15 | 750 MHz | 5 | 0.744 V | 1.412 GHz/V | 18 | 9.0 uA | vmid | 2.10 MHz | 63.2 deg |
| 16 | 800 MHz | 5 | 0.780 V | 1.407 GHz/V | 19 | 9.5 uA | vmid | 2.07 MHz | 63.2 deg |
| 17 | 850 MHz | 6 | 0.695 V | 1.704 GHz/V | 17 | 8.5 uA | vmid - 0.075 V | 2.11 MHz | 63.1 deg |
| 18 | 900 MHz | 6 | 0.724 V | 1.704 GHz/V | 18 | 9.0 uA | vmid | 2.11 MHz | 63.1 deg |

At the other corners the table shifts by one or two bands, because the ring's speed at a
fixed vreg moves with process and temperature. For example, N = 9 takes band 4 and code
19 at ss and band 1 and code 18 at ff. Both tables are in `model/params`.

In the `ring` bench at tt of commit cc6e0df (extracted ring, schematic regulator and
buffer) the eight bands run at 244.6, 307.6, 386.8, 485.4, 607.5, 758.0, 944.5 and
1183 MHz at vmid, steps of 1.246 to 1.258 between neighbours. Band 0 reaches down to
150.4 MHz and band 7 up to 1580 MHz over the window. Near 900 MHz (898.6 MHz) the ring
draws 0.924 mA from vreg.

## Specification results

These rows are every row of the specification's locked limits. The `loop` rows come
from two runs, because the whole transistor loop takes over 30 CPU minutes a corner to
settle (`make lock-whole` at commit 7749390, extracted ring: 35.2, 32.4 and 37.5 CPU
minutes a bench at tt, ss and ff; it locked at all three, README). The settling run
keeps the transistor detector, pump, filter, window comparators and bias, with a behavioural oscillator and divider fitted to the corner's
ring bench, and starts from the N = 18 preset with the feedback 2.05 ns late. The check
run is the whole transistor deck started in lock. It must show ten correct counts and a
correction of the right sign for a 300 ps offset either way, and power and spur are read
from it. The pending rows, with their figures and reasons, are listed in
`signoff/pending`.

<!-- rows: generated by doc/datasheet.py -->
Generated by `doc/datasheet.py` from `signoff run signoff/smitick.toml` at commit 26a45ad (`build/signoff/smitick/spec/values.csv`). Each figure is the one signoff recorded at the corner of its column. A dash is a corner the row does not judge, and *no figure* is a judged corner whose run gave none.

| row | definition | limit | tt | ss | ff | bench | source | status |
|---|---|---|---|---|---|---|---|---|
| band_overlap | least overlap of two adjacent bands, as a share of the narrower band's width, over the usable control window | >= 10 % | 76.58 | 70.11 | 79.54 | `ring` | extracted ring, schematic regulator and buffer | met |
| range_low | lowest frequency that some band reaches inside the usable control window | <= 450 MHz | 150.4 | 128.5 | 198.8 | `ring` | extracted ring, schematic regulator and buffer | met |
| range_high | highest frequency that some band reaches inside the usable control window | >= 900 MHz | 1580 | 1272 | 1999 | `ring` | extracted ring, schematic regulator and buffer | met |
| supply_ripple | peak output frequency deviation at 900 MHz for 50 mVpp, 1 MHz ripple on the 1.8 V supply, control voltage held | <= 0.3 % | 0.02466 | 0.0332 | 0.01945 | `ripple` | extracted ring, schematic regulator, bias and buffer | met |
| static_phase_error | reference-to-feedback offset that gives zero net pump charge, at the locked pump voltage, before trim; mean +- 3 sigma over mismatch samples | >= -100 and <= 100 ps | -52.29 / 34.78 | -67.58 / 59.1 | -35.93 / 26.2 | `pfdcp` | schematic, 20 mismatch samples | met |
| bandwidth_min | least closed-loop -3 dB bandwidth over N = 9..18 | >= 1.5 MHz | 2.054 | 1.586 | 2.49 | `model` | model fitted to block benches (ring extracted, the others schematic) | met |
| bandwidth_max | largest closed-loop -3 dB bandwidth over N = 9..18 | <= 3 MHz | 2.263 | 1.754 | 2.761 | `model` | model fitted to block benches (ring extracted, the others schematic) | met |
| phase_margin | least open-loop phase margin over N = 9..18 | >= 55 deg | 62.69 | 63.7 | 61.36 | `model` | model fitted to block benches (ring extracted, the others schematic) | met |
| hop_settling | longest time for any hop between two of the ten frequencies to settle within 0.1%, with stored bands, band switching and regulator slew | <= 2 us | 0.9202 | 1.38 | 0.8199 | `model` | model fitted to block benches (ring extracted, the others schematic) | met |
| jitter | integrated jitter, 10 kHz to 25 MHz, at 900 MHz: an estimate from .noise and impulse-sensitivity figures | <= 15 ps rms | 10.7 | - | - | `model` | estimate: .noise and impulse sensitivity (ring extracted, the others schematic) through the model | met |
| lock_typical | largest reference-to-feedback edge offset over the last 20 reference cycles of the transistor lock run | <= 100 ps | 27.67 | - | - | `loop` | settling run: schematic pfd, cp, lf, vwin and bias around an oscillator and divider fitted to the extracted ring's bench | met |
| lock_corners | the same at every corner | <= 100 ps | 27.67 | 23.27 | 8.802 | `loop` | settling run: schematic pfd, cp, lf, vwin and bias around an oscillator and divider fitted to the extracted ring's bench | met |
| lock_freq_typical | error of the mean output frequency over the last 20 reference cycles against N times the reference | <= 1000 ppm | 12.07 | - | - | `loop` | settling run, as lock_phase_ps | met |
| lock_freq_corners | the same at every corner | <= 1000 ppm | 12.07 | 88.24 | 9.249 | `loop` | settling run, as lock_phase_ps | met |
| power | mean supply power at 900 MHz in lock, monitor idle, from the transistor lock run | <= 9 mW | 2.67 | - | - | `loop` | whole transistor check run, ring extracted, the other blocks schematic | met |
| model_agreement | largest difference between model and transistors in the phase error after a phase step, as a share of the step | <= 20 % | 4.488 | 4.535 | 2.927 | `loop` | model against the settling run | met |
| monitor_linearity | largest departure of toggles per beat edge from the best line through zero, for 5 to 40 ps rms injected edge jitter; 0.5 ps strobe step, 16 beat edges, fixed seed, real-edged 112.5 MHz source | <= 15 % | 4.004 | 4.7 | 4.092 | `monitor` | schematic | met |
| logic_bench | failed checks of the self-checking bench that closes the loops around the model, the failing-calibration case among them | <= 0 | 0 | - | - | `logic` | RTL (Icarus) | met |
| logic_reset | outputs that are X or Z after reset in the Icarus reset test | <= 0 | 0 | - | - | `logic` | RTL (Icarus) | met |
| flow_setup_slow | worst setup slack at ss_100C_1v60 with a 5% derate | >= 0 ns | 0.323 | - | - | `flow` | OpenROAD flow | met |
| flow_hold_slow | worst hold slack at ss_100C_1v60 with a 5% derate | >= 0 ns | 0.3505 | - | - | `flow` | OpenROAD flow | met |
| flow_setup_fast | worst setup slack at ff_n40C_1v95 with a 5% derate | >= 0 ns | 2.439 | - | - | `flow` | OpenROAD flow | met |
| flow_hold_fast | worst hold slack at ff_n40C_1v95 with a 5% derate | >= 0 ns | 0.1007 | - | - | `flow` | OpenROAD flow | met |
| flow_derate | timing derate that the flow applied, early and late | >= 5 % | 5 | - | - | `flow` | OpenROAD flow | met |
| flow_route | detailed-route violations in the routed logic | <= 0 | 0 | - | - | `flow` | OpenROAD flow | met |
| spur_stretch | carrier over the reference spur at 50 MHz offset (-35 dBc or better), from the output edge times of the transistor lock run | >= 35 dB | 61.77 | 68.83 | 59.05 | `loop` | whole transistor check run, ring extracted, the other blocks schematic | stretch, printed |
| power_stretch | the same power figure against the stretch bound | <= 6 mW | 2.67 | - | - | `loop` | whole transistor check run, ring extracted, the other blocks schematic | stretch, printed |
| pfd_reset | detector reset width with ref and fb aligned: mean width of the up and dn pulses at half supply, on the pump's gate load | >= 150 ps | 280.8 | 394.6 | 202 | `pfd` |  | met |
| bandwidth_opposite_min | least closed-loop -3 dB bandwidth over N = 9..18 with the band, code and level stored at the corner's opposite temperature extreme | >= 1.5 MHz | 2.622 | 0.9627 | 4.327 | `model` | model fitted to block benches (ring extracted, the others schematic) | missed, pending |
| bandwidth_opposite_max | largest closed-loop -3 dB bandwidth over N = 9..18 with the band, code and level stored at the corner's opposite temperature extreme | <= 3 MHz | 2.84 | 1.155 | 5.099 | `model` | model fitted to block benches (ring extracted, the others schematic) | missed, pending |
| pump_leg_weight | largest departure of a single-bit code's up or down current, less code 0's, from its binary weight at vctrl = 0.75 V, the unit being the six legs' sum over 63 | <= 10 % | 0.834 | 0.7877 | 0.8397 | `pump_legs` |  | met |
| above_offset_sigma | input offset of vwin's above comparator at vctrl = 0.75 V, vctrl - vset at the trip, sigma over mismatch samples; the trip code cancels the mean | <= 6 mV | 3.388 | 3.507 | 3.431 | `vwin` |  | met |
| above_offset_mean | mean input offset of vwin's above comparator at vctrl = 0.75 V over mismatch samples | >= -12.5 and <= 12.5 mV | -1.836 | -1.855 | -2.109 | `vwin` |  | stretch, printed |
| pump_boost_ratio | largest departure of up or down current at boost over the same without, at codes 8, 16 and 32 and vctrl = 0.75 V, from 4 | <= 10 % | 1.617 | 1.004 | 2.143 | `pump_legs` |  | met |
| filter_acq_resistance | largest departure of the filter's R with acq high from half its R with acq low, over vctrl 0.55 to 0.95 V | <= 10 % | 1.68 | 2.68 | 0.9832 | `pump_legs` |  | met |
| preset_settle | time from drive rising until nr stays within 2 mV of its final value, 57 pF stepped from 0.70 V to the level nearest 0.55 V and from 0.80 V to the level nearest 0.95 V, the larger | <= 160 ns | 87.99 | 87.43 | 84.89 | `preset` |  | met |
| preset_leak | largest current into nr with drive low at 125 C, nr held at 0.55, 0.75 and 0.95 V with vset at the nearest level and two levels either side | <= 2 nA | 0.3027 | 0.3024 | 0.303 | `preset` |  | met |
| preset_idle | preset supply current with drive low at level 0, less the 5 uA that its reference diode passes to the bias block | <= 5 uA | 2.765 | 3.068 | 2.772 | `preset` |  | met |
<!-- rows end -->

The reference spur, a stretch row, is read only from a window of ten or more in-lock
cycles whose carrier drifts by 100 ppm or less. The CI check runs of commit 26a45ad read
it over all 24 cycles in lock, ahead of the late check, at every corner: 61.77 dB at tt,
68.83 dB at ss and 59.05 dB at ff. At commit 8d551b9, with the window comparators on
vctrl instead of C1's plate, they read 36.49, 40.22 and 34.00 dB. The
whole transistor locks (`make lock-whole`, commit 7749390, extracted ring, outside CI)
read 36.0 dB at tt, 39.4 dB at ss and 33.7 dB at ff over their last 20 cycles in lock.
Against those whole locks the model differs by 12.2% (tt), 26.6% (ss) and 5.0% (ff) of
the 2 ns step, over the model_agreement row's 20% at ss, which CI judges against the
settling run (model-agree-whole in `signoff/pending`, doc/failures/model.md).

## Power

Power is booked per supply domain in the `loop` bench's check run at N = 18, with the
monitor idle. The tile's clock root and the reference driver are on bench supplies
outside the IP's four domains, so they are shown but not counted. The plan's budget is
4.5 mW at tt, against the specification's 9 mW (6 mW stretch).

<!-- power: generated by doc/datasheet.py -->
Generated by `doc/datasheet.py` from the `loop` bench's command logs (`build/signoff/smitick/spec/loop/CORNER/command.log`) of `signoff run signoff/smitick.toml` at commit 26a45ad. The figures are mean power at 900 MHz (N = 18) over the 20 reference cycles of the check run's power window, monitor idle, on the extracted ring with every other block schematic. The power row judges tt alone.

| domain | supplies | plan at tt (mW) | tt (mW) | ss (mW) | ff (mW) |
|---|---|---|---|---|---|
| vdd | bias, detector, pump, window comparators | 0.3 | 0.236 | 0.2244 | 0.2574 |
| vdd_reg | regulator and the ring behind it | 2.7 | 1.853 | 1.479 | 2.212 |
| vdd_clk | output buffer, prescaler and counter | 1.3 | 0.5809 | 0.5316 | 0.6382 |
| vdd_mon | jitter monitor (idle) | - | 7.602e-06 | 0.000122 | 2.204e-06 |
| total | the IP's four domains | 4.5 | 2.67 | 2.235 | 3.108 |
| bench supplies | tile clock root and reference driver, not counted | - | 0.1181 | 0.1088 | 0.1312 |
| lock checks of the run | - | - | passed | passed | passed |
<!-- power end -->

The logic's power from the stock OpenROAD flow is 4.97 mW at ss_100C_1v60 and 7.19 mW at
ff_n40C_1v95, on 40700 um2 of cells (the flow bench in the CI run of commit 26a45ad,
routed netlist). This is OpenSTA's estimate at its default switching activity with fb timed at
222 MHz, not a simulation of the logic in use, so it is likely high. The logic runs from
the tile's digital supply and is not counted in the IP's four domains.

## Jitter budget

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
jitter below is an estimate and never a measurement. The ring's impulse sensitivity comes
from 30 charge kicks of 5 fC in one transient, and its devices' noise from .noise at 32
bias points of the cycle. The regulator's, pump's and filter's output noise comes from
.noise of their schematics, with V0's share of the regulator's noise taken as its own
line. The divider (100 fs an edge) and the reference (-150 dBc/Hz floor) are
assumptions. Each source is shaped by the model's closed-loop transfers at the N = 18
lock point and integrated from 10 kHz to 25 MHz at 900 MHz. The detector's and the
buffer's own edge noise, the band switches and noise on vdd are not counted.

<!-- jitter: generated by doc/datasheet.py -->
Generated by `doc/datasheet.py` from the `model` bench's command log at tt (`build/signoff/smitick/spec/model/tt/command.log`) of `signoff run signoff/smitick.toml` at commit 26a45ad. This is an estimate, not a measurement: each source's noise comes from .noise and the ring's from its impulse sensitivity, shaped by the model's closed-loop transfers at N = 18 and integrated from 10 kHz to 25 MHz at 900 MHz (ring extracted, every other block schematic).

| source | ps rms | share of the variance | plan's line (ps) |
|---|---|---|---|
| ring devices | 1.5 | 1.98% | 5 |
| regulator, less V0 | 7.42 | 48.2% | - |
| V0 (regulator offset) | 5.89 | 30.4% | - |
| regulator and V0 together | 9.48 | 78.5% | 8 |
| filter resistor | 4.54 | 18% | 2.5 |
| charge pump | 1.26 | 1.38% | 1 |
| divider, assumed 100 fs an edge | 0.0346 | 0.00105% | none |
| reference, assumed -150 dBc/Hz floor | 0.247 | 0.0532% | 0.5 |
| total, in quadrature | 10.7 | 100% | 15 (row), about 10 (plan) |

The ring alone, free running at 902.1 MHz, reads -106.2 dBc/Hz at 1 MHz against the plan's -95 dBc/Hz.
<!-- jitter end -->

![Phase noise by source at tt](phase_noise_tt.png)

The plot shows the estimate's phase noise by source at the output, drawn by
`doc/phase_noise.py` from the `model` bench's jitter run at tt in the CI run of commit
26a45ad (ring extracted, the other blocks schematic).

## Jitter monitor

The monitor divides the output by 8 (div8), samples it with the tester's strobe in a
StrongARM latch (mlatch) and flags each change of the sampled value (edet). The strobe's
period is longer than 8 output periods by a small step, 0.5 ps in the characterisation,
so the sampling point walks through the divided clock's edges and the sampled value
beats at the difference frequency. Gaussian jitter of sigma on the sampled edges makes
the latch toggle back and forth near each beat edge, on average 2 sigma / (sqrt(pi) x
step) times, so at a 0.5 ps step sigma is about 0.443 ps times the toggles per edge.
The counter in the logic sums the edge pulses over 16 bursts (a burst ends after 256
strobe cycles without an edge) and passes when the total is at most 16 x threshold. For
example, a limit of 10 ps rms at a 0.5 ps step is 22.6 toggles an edge, so a threshold
of 22 passes up to about 9.75 ps.

To run a measurement, set mon_en, start the strobe, write 0x6 to CONTROL and poll
RESULT.done.

### Characterisation

The `monitor` bench feeds the schematic mlatch and edet with a 112.5 MHz source through
a kit inverter, with Gaussian jitter injected on its edges at 5, 10, 20 and 40 ps rms,
16 beat edges a level, a 0.5 ps strobe step and seed 1. It counts the circuit's toggles
per beat edge, and beside them those of an ideal comparator on the same jittered edges
and the expected count for the sweep. The divide-by-8 is not in this bench. The figures
are from the `monitor` bench of commit cc6e0df at each corner (schematic).

| figure | tt | ss | ff |
|---|---|---|---|
| toggles per beat edge at 5 ps rms | 11.25 | 11.00 | 11.13 |
| at 10 ps rms | 22.13 | 21.88 | 22.00 |
| at 20 ps rms | 44.00 | 43.63 | 43.88 |
| at 40 ps rms | 92.81 | 92.94 | 92.69 |
| largest departure from the line through zero (monitor_linearity) | 4.00% | 4.70% | 4.09% |
| latch threshold, strobe against a rising data edge | -52.27 ps | -67.43 ps | -43.59 ps |
| latch threshold, falling edge | -100.21 ps | -123.27 ps | -87.69 ps |
| threshold flicker | 0.10 ps | 0.34 ps | 0.02 ps |
| slowest decision after the strobe | 701.5 ps | 858.4 ps | 500.6 ps |
| samples that differ from the ideal comparator | 11 | 14 | 5 |
| toggles missed by the edge detector | 0 | 0 | 0 |

The ideal comparator counts 11.00, 21.88, 43.88 and 92.69 toggles at the four levels at
every corner, because the injected jitter is the same draw, and its own departure from a
line is 4.33%. The expected counts are 11.31, 22.58, 45.13 and 90.22. The circuit
follows the comparator to within a quarter toggle a beat edge at every corner, so most
of its departure from a line comes from the sample of 16 edges and not from the latch.

### Spread over seeds

`make monitor-seeds` runs the monitor bench at tt over seeds 1 to 20, each seed drawing
new jitter numbers for the same circuit and sweep (`doc/monitor_seeds.md`, commit
45afa2e, schematic mlatch and edet). The circuit's count follows the ideal comparator's
on the same numbers to within 0.375 toggles a beat edge on every seed, so the spread is
that of counting over 16 beat edges.

| jitter rms | toggles a beat edge, mean | std | ideal comparator, mean | std |
|---|---|---|---|---|
| 5 ps | 11.51 | 0.67 | 11.49 | 0.70 |
| 10 ps | 22.81 | 1.44 | 22.72 | 1.42 |
| 20 ps | 45.63 | 1.50 | 45.60 | 1.53 |
| 40 ps | 90.98 | 2.06 | 90.95 | 2.01 |

The linearity error is 7.95% on average (3.54 to 19.24%), against the ideal
comparator's 8.09% (3.54 to 19.34%). It exceeds the 15% row on seeds 16 and 20, where
the ideal comparator does too, so a user who needs the row's margin should count more
than 16 beat edges. CI judges seed 1 (4.00%).

## Layout

Only the ring and its band bank are drawn. `layout/ring.tcl` runs in Magic, places the
kit's device generators at fixed coordinates and writes `build/layout/ring.gds` (`make
layout`). The decoder is
at the left, each ring node has a column with its inverter at the bottom and its seven
bank rows above, and the copies of the buffer's input load sit at the top and right.
Every other block is simulated from its schematic, with estimated wire loads.

The drawn ring is signed off alone by `signoff/ring.toml` (DRC in the kit's KLayout deck
and in Magic's full rules, LVS against `spice/ring.spice`, capacitance extraction and the
`ring_drawn` bench, which runs band 7 of the extracted ring at the top of its supply
window). In the CI run of commit cc6e0df, `signoff run signoff/ring.toml` passed every
check (SIGNOFF PASS) with an area of 7233 um2, and the `ring_drawn` bench gave 1578, 1307
and 1910 MHz at tt, ss and ff (extracted ring).

![Drawn ring](ring_layout.png)

The plot is drawn by `doc/layout.py` from `build/layout/ring.gds` (commit 75f505a).

The logic goes through the stock OpenROAD flow on sky130hd (`flow/`, `make flow`): 4136
cells with 644 flip-flops and 40380 um2 of cell area, taps and fill left out, routed with
no violation (`signoff sim signoff/smitick.toml flow`, commit d49719f). Its slack with a
5% derate is 0.37 ns setup and 0.46 ns hold at ss_100C_1v60 and 2.33 ns setup and
0.14 ns hold at ff_n40C_1v95, from the flow's own extraction of the routed layout. The flow's GDS is not checked by DRC or LVS here.

## Plots

![Tuning curves at tt](tuning_tt.png)

Tuning curves of the eight bands over the control window, from the `ring` bench at tt in the
CI run of commit 26a45ad (extracted ring, schematic regulator and buffer), drawn by `doc/plots.py`.
The dashed lines mark 450 and 900 MHz.

![Lock at tt](lock_tt.png)

Lock at N = 18 from a 2 ns phase error, from the `loop` bench's settling run at tt in the
CI run of commit 26a45ad (schematic detector, pump and filter around an oscillator fitted to the
extracted ring), drawn by `doc/plots.py`. The shaded band is the 100 ps lock limit.

## Known limitations

The rows that are not met stand in `signoff/pending` with their figures, and the
generated table above marks them. In short:

- A pump code write pulls the pump's dummy node up to 21 mV off vctrl for two reference
  cycles, and the model carries neither it nor boost's rise at the loop's close.
- The regulator's phase margin at light load is below its plan of 55 deg, and its supply
  rejection at ss at the top of the window is below 40 dB.
- A table calibrated at one temperature extreme gives a bandwidth outside 1.5 to 3 MHz
  at the other: 0.96 MHz at ss and 5.10 MHz at ff (project rows bandwidth_opposite_min
  and bandwidth_opposite_max, model bench in the CI run of commit 26a45ad). Hops still
  settle within 2 us from such tables, but a tile that sees a large temperature change
  should recalibrate to keep its bandwidth.
- CI took 223.5 CPU minutes against its 200 (the CI run of commit 26a45ad).
