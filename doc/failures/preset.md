# preset: design failures met

The figures below come from the schematic. "Scratch decks" are ngspice decks on
bias.spice and the preset netlist of the time, outside signoff, with signoff's own
corner headers; the later ones name the bench run and commit.

## A string on a mirrored current alone drifted 50% over temperature
The first DAC was a copy of ib through res_xhigh_po to vss. For a nominal 1.0 V, I x R
read 0.864 V (ff, -40 C), 1.011 V (tt, 27 C) and 1.233 V (ss, 125 C), so no span could
cover 0.60 to 0.90 V at all three corners (scratch decks before commit 0c45c23). The
bias block's current rises by about half from -40 to 125 C. res_xhigh_po (-2470 ppm/K
against +514 for res_high_po) takes out only part of it.
Fix: the string stands on a weak-inversion NMOS diode, whose Vgs falls by about
0.55 mV/K and offsets the rising I x R near the window's middle. The middle then moves
by about -0.1 mV/K and the span widens when hot. Levels 0 and 31 read 0.536 and 0.935 V
at tt, 0.476 and 0.950 V at ss, and 0.576 and 0.925 V at ff (preset bench, commit
ac9fe35).

## Miller capacitors made the driver ring for 400 ns
With 0.2 pF from each output gate to the driver's output, the 0.70 to 0.55 V hop rang
and took 390 ns at tt; 1 pF took 391 ns. Without them it took 54 ns (scratch decks
before commit 0c45c23). With C1 behind the switch, the output pole gm/C1 sits near
3 MHz, below the Miller loop's crossover. The switch's resistance in series with C1
instead gives the loop a zero. Loop gain from the output node, with 57 pF behind the
switch, at levels 0, 8, 16, 24 and 31: crossover 8 to 20 MHz, phase margin 47.5 deg (ff,
level 0) to 83.3 deg (ss, level 31) (scratch AC decks on commit 01eac07). The margin is
least at the window's bottom, where the NMOS halves make the switch smallest.

## The 0.80 to 0.95 V hop was slow at the window top
The first cut settled in 170.5 ns at tt (preset bench, commit 0c45c23) and in 336 ns at
ss (scratch deck). At 0.95 V the lvt NMOS halves of the T-switch keep about 0.2 V of
overdrive, so S1 and S2 measured about 780 ohm at ss. Attempts, hop times at ss from
scratch decks with vset already at the target:

| change | low hop | high hop |
|---|---|---|
| every switch device 30 um wide | 249 ns (tt 173 ns, rang) | 186 ns |
| only the switches' PMOS 30 um | 110 ns | 194 ns |
| then input pair 1 x 0.15 um | 105 ns | 244 ns |
| then input pair 2 x 0.25 um | 108 ns | 214 ns |
| PMOS 30 um, RC filter on the string mirror's gate | 111 ns | 189 ns |
| PMOS 60 um, S1's NMOS 20 um, drive bias 1.5 times | 79 ns | 161 ns |
| then 2, 1 and 1 pF on the string's top, middle and foot | 82 ns | 161 ns |
| then transmission gates of 2 um in the tree | 84 ns | 132 ns |

Two further causes showed in the probes:
- As drive rose, the driver's bias legs switching on kicked the shared reference node
  ib up by 23 mV. The string current dipped, and tap 62 fell by 30 mV. With the string
  capacitors the tap held within 1 mV, and the mirror's RC filter was taken out again.
- The tree of minimum lvt NMOS switches measured 30 kohm a switch near 0.96 V at ss
  (0.3 mV across each at 10 nA), 888 kohm from vset at level 30. The driver's input
  charge then held vset 55 to 60 mV low for tens of ns. Transmission gates of 2 um
  brought the hop to 132 ns.

The hop now takes 85.7 ns at tt, 143.1 ns at ss and 113.6 ns at ff against 160 (preset
bench, commit ac9fe35). The driver's current limit is well above the plan's 100 uA
(262 uA sinking at ss, 668 uA at ff), because the output pair sees its full gate
swing. No row reads it, and the model takes the measured value.

## Operating points landed on false solutions
Started from zero, each operating point fell back on gmin stepping. Some of those
landed on false solutions of res_xhigh_po's voltage terms, with the string at -0.4 to
-0.8 V. Others failed with "4.04e+221 out of range" in a resistor's body expression.
Such points gave 22 nA of leakage (tt) and refused a level check at ff (bench runs on
commits 0c45c23 and 6408317). Fix: node guesses for the string, vset, mid and the
driver's output, one operating point a run, and source stepping in place of gmin
stepping. The bench refuses a vset or tap outside 0.3 to 1.3 V.
