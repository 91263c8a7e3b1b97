# Loop model

The loop model runs smitick's loop edge by edge in time, with every block taken from
its own block bench at one corner. Between two events (a reference edge, a feedback
edge, the end of a detector reset, the capture of `wide`) the pump current is
constant, so the filter, the preset driver and the regulator's dynamics form one
linear system `z' = A z + b` that is solved in closed form from the eigenvectors of
`A`. The ring's phase is the integral of its tuning curve along the regulator's
output on a grid of 0.25 ns, and the divider's terminal count comes where that phase
reaches N.

| block | model | from |
|---|---|---|
| pfd | tri-state; both pulses carry the reset width; `wide` when a pulse outlasts the ramp timer, captured 1 ns after ref and read at the next ref edge | detector deck: aligned cycles, and 4 ns offsets of each sign |
| cp | up and down current per code, interpolated in vctrl; `cal = 1` steers both to the dummy; `boost = 1` scales both by `boost_ratio` | each leg at vmid, code 63 over 0.45 to 1.05 V, with the bias block; code 20 with boost low and high |
| lf | R in series with C1, and C2; `acq = 1` makes R `r_acq`, and its fall puts `acq_release_c` on C1 | one AC point of the filter, 1 MHz, acq low at vmid; acq high at 0.55, 0.75 and 0.95 V, vmid's taken; acq falling with the plates floating at vmid |
| reg | `(a0 + b1 s) / (s^2 + a1 s + a0)` at 0.55, 0.75 and 0.95 V, interpolated in vctrl, unity at DC | 20 mV steps of vctrl into 1.5 kohm and 200 fF |
| ring | frequency against vctrl per band, the regulator's DC transfer inside | ring bench functions at the corner and at the opposite temperature extreme |
| presc23, pcount | N = 2P + S, P below 4 as 4 and above 9 as 9, loaded at each terminal count; fb follows the count by the measured delay | divider deck at N = 18, 900 MHz |
| vwin | `hi` and `lo` from the measured thresholds; `above` when nr exceeds vset, as far as it has settled, plus `above_offset_v`; all read on nr (C1's plate) at each ref edge | vctrl ramp through the window; the above comparator's search deck of benches/vwin.py |
| preset | `drive = 1` pulls nr toward vset plus the driver's offset through the switch resistance, never faster than the slew current; `drive = 0` leaves nr to the idle leak; vset = vset0 + (2 level + half) step / 2, which the tap follows after a code change with the time constant `vset_tau_s` | `model_parameters(corner, folder)` of benches/preset.py at the corner and at its opposite temperature; the time constant from a level change 16 to 15 and back with drive low |

Bands that no N uses at a corner are not simulated. Their curves are predicted
from the measured ones (1/f is close to linear in the count of connected MIM units)
so that a calibration search can visit every band; `ring.measured_bands` lists the
measured ones, and only those enter the band tables.

## Use

```python
from model import params, loop
p = params.load("tt")
sim = loop.Loop(p, n=18, band=6, code=10, vctrl=0.73)
sim.controls(p=9, s=0, band=6, code=10, cal=0, drive=0, level=14, half=0, boost=0, acq=0)
t, kind = sim.next_event()          # "ref" or "fb"; with falling=True also "ref_fall"
sim.wide, sim.hi, sim.lo, sim.above, sim.vctrl, sim.nr, sim.frequency, sim.time
```

The flags are sampled at each rising reference edge and held to the next. The driver
aims at the settled tap, since its own slew onto 57 pF takes longer than the tap's
settling; only the comparator sees the tap on its way. The preset bench's tap shows a
few mV of wobble after a level change (`vset_wobble_v`), which the model leaves out. A
testbench that wants the driver's or the comparator's offset at some other value
edits `p["preset"]["offset_v"]` or `p["vwin"]["above_offset_v"]` before building the
Loop.

`params.opposite(p)` is the same corner with the ring and the preset's DAC measured at
its other temperature extreme (-40 C for ss, 125 C for tt and ff), and
`sim.retune(other)` moves a running loop onto those curves and that DAC. `noise=` injects seeded noise (ring phase
noise, reference jitter, white noise at the ring's control) and `sim.jitter()` then
gives the period jitter and the timing jitter accumulated from it; a noiseless run
refuses.

`model.linear.LinearLoop(p, n)` is the s-domain view at the stored lock point of N:
pump, filter with C2, the detector's sampling delay Tref/2, the regulator's
response, the ring's gain, 1/N and the divider's delay. Its bandwidth is the
closed loop's -3 dB point and its margin comes from the open loop.
`linear.jitter_transfer(p, 18)` is the callable that the jitter estimate takes.

`model.hop.hop(p, a, b)` runs one hop with the logic's timing, as in this example
of a hop requested at reference edge 0:

| when | what changes |
|---|---|
| reference edge 0 | cal = 1, drive = 1, level = the target entry's level, half = 0 |
| third fb edge after it | p and s (two synchroniser flops, then the fb side's edge) |
| fourth fb edge | band and code; the acknowledge toggles |
| third reference edge after that | the acknowledge is seen |
| 8 reference edges later | cal = 0, drive = 0, boost = 1, acq = 1 |
| falling edge after the 48th pump pulse | boost = 0, acq = 0 |

The loop starts at the running entry's band and code, at its lock point on this
corner's curve. A stored level is a DAC code, so the preset drives it on this corner's
DAC whichever temperature the table was calibrated at. The target's level is its
stored level moved by the drift refresh:
each step the refresh gives the running entry moves every other entry the same way
(within 0 to 31), so at the hop the target's level is its stored one plus the
running entry's refreshed level less its stored one. The refreshed level is the one
whose driven nr lies nearest the running entry's lock point here, as the half-step
dead band leaves it once the logic holds each test code long enough for the tap to
settle (six reference cycles, the first two a step further out, and only the last
decision judged). With a table from this corner the shift is 0 or one step; with
one from the opposite extreme it carries the drift of the running entry
(`hop.target_level`). A hop has settled
when every feedback period's mean frequency has stayed within 0.1% of N x 50 MHz for
1 us. `Hop.split()` divides the time into handshake (to p and s), band switch (to
band and code), preset (to the loop closing) and tail.

## Parameters

`model/params/tt.json`, `ss.json` and `ff.json` are generated by `make params`,
which runs `signoff sim signoff/smitick.toml model --corner X` and copies the run's
`params.json`. Each file's `generated` key names the command and the commit it was
made at.

Both tables (`table` at the corner's temperature, `table_opposite` at the other
extreme) are built by the logic's own calibration (`model.calibration`, after
rtl/smitick_bandcal.sv), each on the DAC measured at its own temperature (`preset`,
`preset_opposite`), as the hardware calibrates on its DAC where it stands. Every step reads the whole
number of fb edges in a window of reference cycles, with nr at vset(level) plus the
driver's offset:

| step | window | rule |
|---|---|---|
| band | 64 cycles at level 16 | binary search for the lowest band whose count reaches 64; that band or the one below, whichever count lies nearer 64, the upper on a tie; band 7 when none reaches |
| code | 64 cycles at levels 10 and 22 | gain = count(22) - count(10); code = floor((672 + gain) / (2 gain)), that is round(336 / gain) with halves up, clipped to 1 to 63; code 1 when the gain is not positive |
| level | 256 cycles | binary search for the lowest level whose count reaches 256; the nearer of it and the level below, the upper on a tie; 31 when none reaches |
| fail | | a gain that is not positive, or a level search that ends at 0 or 31 with the lock point more than half a step (gain / 6 counts) beyond it |

The code assumes the nominal 0.15 V between levels 10 and 22 (k = 1.75e9 from
CODE_SCALE = 21 x WINDOW / 4, so k x N / Kvco is 31.5 at 1 GHz/V and N = 18), so it scales as 12.5 mV
over the measured DAC step. The bench also calibrates the corner's own tables on the
DAC with its gain span 4.5% (3 sigma of the preset's sampled row's limit) high and
low about level 16 (`calibration.spread_dac`), for the bandwidth rows at the span's
spread. Counts saturate at 1023, as the logic's 10-bit
register does. Each entry also carries the stored band's lock point (`vctrl`) and its true
gain there (`kvco_hz_per_v`) on the curves it was calibrated on, and the gain the
counts give (`kvco_counted_hz_per_v`). The bench measures every band whose count
decides an N's choice at either temperature, and the opposite table's bands at the
corner's own temperature too.
