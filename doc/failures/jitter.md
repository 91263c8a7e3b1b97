# Jitter estimate: misses and failures met

The estimate is a model figure built from simulated sensitivities and device noise
(ngspice has no periodic noise analysis and its devices are silent in transient). The
ring's impulse sensitivity comes from 30 charge kicks of 5 fC into the ring's out node
in one transient, read against an unkicked run, and its devices' drain noise from
.noise at 32 points of the cycle. The regulator (with the bias block), pump (code 10,
both switches on, scaled to the 280 ps reset pulse) and loop filter come from .noise
of their own schematics. The divider's edge noise (100 fs rms) and the reference
floor (-150 dBc/Hz at 50 MHz) are assumptions, not simulations.

## Figures at tt with the textbook loop

Run: `signoff sim benches/blocks/blocks.toml jitter_dev --corner tt`, schematic, with
a second-order type-II loop of 2 MHz closed-loop bandwidth (damping 0.707) in place of
the loop model's transfer. 2.5 CPU minutes.

| source | ps rms, 10 kHz to 25 MHz | share of the variance | architecture's line |
|---|---|---|---|
| regulator | 11.17 | 71.7% | 8 (with V0) |
| filter resistor | 6.62 | 25.2% | 2.5 |
| ring | 1.71 | 1.7% | 5 |
| pump | 1.58 | 1.4% | 1 |
| reference (assumed) | 0.25 | 0.04% | 0.5 |
| divider (assumed) | 0.04 | 0.001% | none |
| total | 13.20 | | 15 (row), 10 (plan) |

The kicks are small enough to be linear: the same transient with 2.5 fC kicks gave an
rms sensitivity 0.3% and a mean sensitivity 3% from those at 5 fC (run outside the
bench at tt, schematic). The kicked and unkicked runs agree exactly before the first
kick (pre_kick_delay_ps = 0). The filter's own .noise reads 12.5 nV/rtHz on vctrl at
10 kHz against 12.9 nV/rtHz for 4kTR of 10 kohm, the difference being C2's share.

The ring alone reads -103.3 dBc/Hz at 1 MHz free running, against the ring's
-95 dBc/Hz budget. Gamma_rms is 0.96 and Gamma_dc 0.136, normalised to the ring's
supply charge per transition (258 fC), which includes any crowbar current. The phase
noise itself uses the measured sensitivity in rad/C and does not depend on that
normalisation. Only the inverter devices are counted on each node, and the three nodes
are taken to share one sensitivity and one noise trajectory shifted in phase, because
the stages are identical (n2 and n3 carry a copy of the buffer's input load).

## Not in the estimate

The detector's edge noise, the buffer's own edge noise, the band switches' channel
noise and supply noise on vdd are not counted. V0 has no line because the regulator
still maps vreg = 1.4 x vctrl. The pump's noise is taken as conducting for the reset
pulse alone: white noise is scaled by the duty (0.014) and flicker, slow against the
reference cycle, by the duty squared.

## Regulator and filter resistor above their lines

The total meets the specification's 15 ps with the textbook loop, but the regulator
line (11.2 ps against 8) and the filter resistor line (6.6 ps against 2.5) are missed,
so the plan's 10 ps total is missed too. Both reach the output through the ring's gain,
2135 MHz/V from vreg and 2989 MHz/V from vctrl at the 900 MHz point (kicked run's own
tuning windows, tt), about three times the 1 GHz/V the loop was planned for. Their
phase noise scales with the square of that gain at a fixed loop bandwidth. This is
arithmetic on the same run, not a circuit run: with both gains halved, as the
oscillator revision (vreg = V0 + G x vctrl with G near 0.6 to 0.8) plans, the two lines
fall to 5.6 and 3.3 ps and the total to 6.9 ps. The cause is not yet shown by a run on
a revised ring. What lowers the two lines:

- the oscillator revision's lower gain, which halves both;
- a quieter regulator (at vreg today 29 nV/rtHz at 1 MHz, on a floor of 25 to 33 nV/rtHz from
  1 to 30 MHz, with flicker rising to 88 nV/rtHz at 10 kHz);
- a smaller filter resistor with a larger C1, at the same bandwidth and margin.

The figure with the model's own transfer replaces the textbook one once the loop
model calls the estimate.

## Failures met while building

### Noise spectra not found after .noise
Cause: ngspice leaves the totals plot (noise2) current after a `noise` command, so
`wrdata ... onoise_spectrum` stopped with "no such vector". Fix: `setplot previous`
before each `wrdata`, and `destroy all` after it so the plots do not pile up over the
64 device runs.

### Pump current read with the wrong sign
The first pump deck printed -5.0 uA for up and down alike, because a source's current
is positive from its + node through it and the sense source runs from the pump's output
to the held node. Fix: up is +i(Vsense) and down is -i(Vsense); both read 5.00 uA at
code 10, and a pump current that is not positive stops the estimate.

### The estimate ran at the first loop's lock point
The bench kept its N = 18 lock point as constants (band 6, vctrl 0.730 V, code 10), so
after the oscillator revision the model bench's first run at tt (before commit f20a7c5)
kicked the ring and biased the regulator and pump at that old point, which is no longer
where the loop locks, and printed 12.42 ps. Fix: the model bench hands the estimate its
own table's N = 18 entry (`set_lock_point`); at commit 6b4e1e2 that is band 6, vctrl
0.724 V and code 18 at tt, where the ring ran 902 MHz in the kick run and the estimate
gave 10.65 ps. Run alone (`jitter_dev`), the bench starts from that tt entry.

### V0's share of the regulator's noise
The regulator's V0 comes from an offset current out of its divider's middle node, and
its noise had no line of its own. The estimate now runs a copy of the offset source on
the regulator's own bias line, held at fb's level, and takes its current noise through
fb's transfer to vreg; V0's line is that density, and the regulator's line the rest.
At tt (commit 6b4e1e2) V0 gives 8.2 nV/rtHz at 1 MHz and 5.87 ps, the rest of the
regulator 7.40 ps.

## The estimate stopped the model bench under the detector fault
Cause: the jitter estimate was changed to take the pump's conduction time from the
model's own detector deck and to refuse a width outside 50 ps to 2 ns. Under the
pfd_reset_removed fault the deck reads 0 ps, so the model bench stopped at tt before
printing pfd_reset_ps, and the CI run of commit 9a1301c reported the fault not caught.
Fix: the estimate is back on its fixed 280 ps (the tt deck gives 281 ps), commit
c330f27; `signoff run signoff/smitick.toml --only faults` on it reported all three
faults caught. The fixed width is listed under jitter-assumed.
