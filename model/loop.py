"""Edge-by-edge loop: detector, pump, filter, preset, regulator, ring and divider between edges."""

import math
from dataclasses import dataclass

import numpy as np

from model import blocks, params as parameters

# phase is integrated on a grid no coarser than this between events
GRID = 0.25e-9
# the preset driver is re-evaluated this often while it slews
SLEW_STEP = 1e-9
# the wide flag is captured this long after each reference edge (pfd's capture delay line)
CAPTURE_DELAY = 1e-9
# regulator coefficients are refreshed when vctrl has moved this far
COEFFICIENT_STEP = 5e-3


def phi1(rate, t):
    """(exp(rate t) - 1) / rate, equal to t at rate 0."""
    rate = np.asarray(rate, dtype=complex)
    t = np.asarray(t, dtype=float)
    small = np.abs(rate * t) < 1e-9
    safe = np.where(small, 1.0, rate)
    return np.where(small, t * (1 + rate * t / 2), np.expm1(safe * t) / safe)


@dataclass(frozen=True)
class Drive:
    """What drives the filter until the next event.

    r is the filter's resistance (acq shortens it), conductance and nr_current
    the preset driver's Norton pair at nr, and pump_current the pump's into vctrl.
    """
    r: float
    conductance: float = 0.0
    nr_current: float = 0.0
    pump_current: float = 0.0


class LinearPart:
    """Filter, preset and regulator as z' = A z + b, z = (nr, vctrl, u, du/dt).

    nr is C1's plate, u the control voltage as the ring sees it through the
    regulator's dynamics. Between events b is constant, so each interval is solved
    in closed form from the eigenvectors of A.
    """

    def __init__(self, filter_, regulator):
        self.filter = filter_
        self.regulator = regulator
        self._cached = None

    def matrix(self, vctrl, r, conductance):
        c1, c2 = self.filter.c1, self.filter.c2
        a0, a1, b1 = self.regulator.coefficients(vctrl)
        a = np.zeros((4, 4))
        a[0] = [-1 / (r * c1) - conductance / c1, 1 / (r * c1), 0, 0]
        a[1] = [1 / (r * c2), -1 / (r * c2), 0, 0]
        a[2] = [0, 0, 0, 1]
        a[3] = [0, a0, -a0, -a1]
        a[3] += b1 * a[1]
        return a, b1

    def decomposition(self, vctrl, r, conductance):
        cached = self._cached
        if cached and cached[0] == (r, conductance) and abs(cached[1] - vctrl) < COEFFICIENT_STEP:
            return cached[2:]
        a, b1 = self.matrix(vctrl, r, conductance)
        rates, vectors = np.linalg.eig(a)
        inverse = np.linalg.inv(vectors)
        self._cached = ((r, conductance), vctrl, rates, vectors, inverse, b1)
        return rates, vectors, inverse, b1

    def input(self, drive, b1):
        """b for the driver's current into nr and the pump's into vctrl."""
        c1, c2 = self.filter.c1, self.filter.c2
        return np.array([drive.nr_current / c1, drive.pump_current / c2, 0.0,
                         b1 * drive.pump_current / c2])

    def states(self, z0, times, vctrl, drive):
        """z at each of times (measured from the interval's start)."""
        rates, vectors, inverse, b1 = self.decomposition(vctrl, drive.r, drive.conductance)
        w0 = inverse @ z0
        forcing = inverse @ self.input(drive, b1)
        t = np.asarray(times, dtype=float)[:, None]
        modes = np.exp(rates[None, :] * t) * w0[None, :] + phi1(rates[None, :], t) * forcing[None, :]
        return np.real(modes @ vectors.T)


class Loop:
    """The closed loop, advanced from one reference or feedback edge to the next.

    p is a parameter dict (model.params.load). The loop starts at t = 0 with
    vctrl (and C1) at vctrl, the regulator settled, and divide ratio n; the first
    reference edge comes at one reference period and the first feedback edge
    phase later (feedback minus reference, seconds). The controls are those of
    controls(), and level defaults to the DAC's middle (16).

    noise, if given, injects seeded noise: "vco_dbc_hz" as (dBc/Hz, offset Hz) of
    the free-running ring in its 1/f^2 region, "ref_s" as the reference edges' rms
    jitter, "vctrl_v2_hz" as white noise (V^2/Hz, one-sided) at the ring's control
    input. Output edges are then recorded for jitter().
    """

    def __init__(self, p, n=18, band=6, code=10, vctrl=0.73, phase=0.0, cal=0, drive=0, level=16,
                 half=0, boost=0, acq=0, noise=None, seed=1):
        parameters.check(p)
        self.p = p
        self.tref = 1 / p["reference_hz"]
        self.filter = blocks.Filter(p)
        self.pump = blocks.Pump(p)
        self.ring = blocks.Ring(p)
        self.regulator = blocks.Regulator(p)
        self.preset = blocks.Preset(p) if p.get("preset") else None
        self.linear = LinearPart(self.filter, self.regulator)
        self.reset_delay = p["pfd"]["reset_s"]
        self.wide_after = (p["pfd"]["wide_up_s"], p["pfd"]["wide_down_s"])
        self.fb_delay = p["divider"]["delay_s"]
        # lean parameter sets carry no window comparators: both flags stay low
        self.vwin = (p["vwin"]["hi_v"], p["vwin"]["lo_v"]) if p.get("vwin") else (math.inf, -math.inf)
        self.above_offset = p["vwin"].get("above_offset_v", 0.0) if p.get("vwin") else 0.0

        self.time = 0.0
        self._vset_start = None
        self.p_bits, self.s_bit = blocks.program(n)
        self.band = band
        self.code = code
        self.cal = self.drive = self.half = self.boost = self.acq = 0
        self.level = 16
        self.ring.curve(band)
        self.count = blocks.divide_count(self.p_bits, self.s_bit)
        self.controls(cal=cal, drive=drive, level=level, half=half, boost=boost, acq=acq)
        self._vset_start = None

        self.z = np.array([vctrl, vctrl, vctrl, 0.0])
        f0 = float(self.ring.frequency(band, vctrl))
        self.phase = self.count - f0 * (self.tref + phase - self.fb_delay)
        self._next_ref = self.tref
        self._ref_index = 1
        self._fb_due = math.inf
        self._reset_due = math.inf
        self._capture_due = math.inf

        # detector state: pulse start times, or None
        self._up_since = None
        self._dn_since = None
        self._seen_long = False
        self._captured = 0
        self.wide = 0
        self.hi = int(self.nr > self.vwin[0])
        self.lo = int(self.nr < self.vwin[1])
        self.above = self._above()
        self._next_fall = self.tref / 2

        # noise and records
        self.noise = dict(noise or {})
        self._rng = np.random.default_rng(seed)
        self._vco_diffusion = 0.0
        if "vco_dbc_hz" in self.noise:
            level, offset = self.noise["vco_dbc_hz"]
            f_nominal = n * p["reference_hz"]
            self._vco_diffusion = 10 ** (level / 10) * offset ** 2 / f_nominal ** 2
        self._vctrl_noise = 0.0
        self.ref_edges = []
        self.fb_edges = []
        self.output_edges = [] if self.noise else None
        self._cycles = 0.0
        if self.noise.get("ref_s"):
            self._next_ref += self._rng.normal(0, self.noise["ref_s"])

    # state seen from outside

    @property
    def vctrl(self):
        return float(self.z[1])

    @property
    def nr(self):
        return float(self.z[0])

    @property
    def vcontrol_ring(self):
        return float(self.z[2])

    @property
    def frequency(self):
        return float(self.ring.frequency(self.band, self.z[2] + self._vctrl_noise))

    @property
    def vset(self):
        """The DAC's tap, on its way to the present code since the last code change."""
        if self.preset is None:
            raise ValueError("these parameters carry no preset")
        if self._vset_start is None:
            return self.preset.vset(self.level, self.half)
        since, start = self._vset_start
        return self.preset.settling(start, self.level, self.half, self.time - since)

    @property
    def n(self):
        return self.count

    def controls(self, p=None, s=None, band=None, code=None, cal=None, drive=None, level=None,
                 half=None, boost=None, acq=None):
        """Set control inputs from now on; p and s load at the next terminal count."""
        if p is not None or s is not None:
            new_p = self.p_bits if p is None else int(p)
            new_s = self.s_bit if s is None else int(s)
            blocks.divide_count(new_p, new_s)
            self.p_bits, self.s_bit = new_p, new_s
        if band is not None:
            self.ring.curve(int(band))
            self.band = int(band)
        if code is not None:
            if not 0 <= int(code) <= 63:
                raise ValueError(f"pump code {code} is outside 0 to 63")
            self.code = int(code)
        if cal is not None:
            self.cal = int(bool(cal))
        if level is not None or half is not None:
            new_level = self.level if level is None else int(level)
            new_half = self.half if half is None else int(half)
            if not (0 <= new_level <= 31 and new_half in (0, 1)):
                raise ValueError(f"level = {new_level}, half = {new_half} is not a 5-bit level and a 1-bit half")
            if self.preset is not None and (new_level, new_half) != (self.level, self.half):
                self._vset_start = (self.time, self.vset)
            self.level, self.half = new_level, new_half
        if drive is not None:
            if drive and self.preset is None:
                raise ValueError("these parameters carry no preset, so drive cannot be set")
            self.drive = int(bool(drive))
        if boost is not None:
            if boost and self.pump.boost_ratio is None:
                raise ValueError("these parameters carry no boost_ratio, so boost cannot be set")
            self.boost = int(bool(boost))
        if acq is not None:
            self.filter.resistance(bool(acq))
            if self.acq and not acq:
                # the opening switch's channel charge lands on C1's plate
                self.z[0] += self.filter.release_charge / self.filter.c1
            self.acq = int(bool(acq))

    def retune(self, other):
        """Run the ring on another parameter set's curves from now on.

        params.opposite(p) gives the same corner at its other temperature extreme,
        so a table calibrated at one extreme can be run at the other. The preset's DAC
        moves with it where other carries one.
        """
        ring = blocks.Ring(other)
        ring.curve(self.band)
        self.ring = ring
        if self.preset is not None and other.get("preset"):
            self.preset = blocks.Preset(other)
            self._vset_start = None

    # one interval

    def _drive(self):
        """What drives the filter until the next event, and whether the driver slews."""
        r = self.filter.resistance(self.acq)
        nr, vctrl = self.z[0], self.z[1]
        pump = 0.0
        if not self.cal:
            up, down = self.pump.currents(self.code, vctrl, self.boost)
            pump = (up if self._up_since is not None else 0.0) - (down if self._dn_since is not None else 0.0)
        if self.preset is None:
            return Drive(r, pump_current=pump), False
        if not self.drive:
            return Drive(r, nr_current=self.preset.idle_leak, pump_current=pump), False
        if self.preset.slewing(self.level, self.half, nr):
            return Drive(r, nr_current=self.preset.current(self.level, self.half, nr), pump_current=pump), True
        target = self.preset.vset(self.level, self.half) + self.preset.offset
        conductance = 1 / self.preset.r_switch
        return Drive(r, conductance, conductance * target, pump), False

    def _above(self):
        """vwin's third comparator: nr above the DAC tap, as far as it has settled, plus the
        comparator's offset."""
        if self.preset is None:
            return 0
        return int(self.z[0] > self.vset + self.above_offset)

    def _advance(self, t_end):
        """Advance to t_end, or to the divider's terminal count if it comes first.

        Returns True when stopped at a terminal count.
        """
        if self.phase >= self.count:
            return True
        span = t_end - self.time
        if span <= 0:
            return False
        drive, _ = self._drive()
        steps = max(2, int(math.ceil(span / GRID)))
        times = np.linspace(0.0, span, steps + 1)
        z = self.linear.states(self.z, times, self.z[1], drive)
        frequency = self.ring.frequency(self.band, z[:, 2] + self._vctrl_noise)
        increments = np.diff(times) * (frequency[1:] + frequency[:-1]) / 2
        if self._vco_diffusion:
            increments = increments + self._rng.normal(0, 1, increments.size) * np.sqrt(
                self._vco_diffusion * frequency[:-1] ** 2 * np.diff(times))
        phase = self.phase + np.concatenate(([0.0], np.cumsum(increments)))

        crossed = phase[-1] >= self.count
        if crossed:
            index = int(np.argmax(phase >= self.count))
            fraction = (self.count - phase[index - 1]) / (phase[index] - phase[index - 1])
            t_cross = times[index - 1] + fraction * (times[index] - times[index - 1])
            z_cross = self.linear.states(self.z, np.array([t_cross]), self.z[1], drive)[0]
            times = np.append(times[:index], t_cross)
            phase = np.append(phase[:index], self.count)
            z = np.vstack((z[:index], z_cross))
        if self.output_edges is not None:
            self._record_output(times, phase)
        self.time = self.time + times[-1] if crossed else t_end
        self.z = z[-1].copy()
        self.phase = float(phase[-1])
        return crossed

    def _record_output(self, times, phase):
        absolute = self._cycles + phase
        first = math.floor(absolute[0]) + 1
        last = math.floor(absolute[-1])
        if last >= first:
            targets = np.arange(first, last + 1, dtype=float)
            self.output_edges.extend(self.time + np.interp(targets, absolute, times))

    # detector

    def _pulse_end(self):
        start = min(t for t in (self._up_since, self._dn_since) if t is not None)
        leader = 0 if self._up_since == start else 1
        if self.time - start - self.reset_delay >= self.wide_after[leader]:
            self._seen_long = True
        self._up_since = self._dn_since = None
        self._reset_due = math.inf

    def _capture(self):
        active = [t for t in (self._up_since, self._dn_since) if t is not None]
        running_long = False
        if active:
            start = min(active)
            leader = 0 if self._up_since == start else 1
            running_long = self.time - start - self.reset_delay >= self.wide_after[leader]
        self._captured = int(self._seen_long or running_long)
        self._seen_long = False
        self._capture_due = math.inf

    def _detector_edge(self, kind):
        if kind == "ref" and self._up_since is None:
            self._up_since = self.time
        if kind == "fb" and self._dn_since is None:
            self._dn_since = self.time
        if self._up_since is not None and self._dn_since is not None and self._reset_due == math.inf:
            self._reset_due = self.time + self.reset_delay

    def _terminal_count(self):
        self._cycles += self.count
        self.phase -= self.count
        self._fb_due = self.time + self.fb_delay
        self.count = blocks.divide_count(self.p_bits, self.s_bit)

    def next_event(self, falling=False):
        """Advance to the next reference or feedback rising edge: (time, "ref" or "fb").

        With falling set, the reference's falling edges (midway between its nominal
        rising edges) are events too, returned as "ref_fall".
        """
        for _ in range(100000):
            t_stop = min(self._next_ref, self._fb_due, self._reset_due, self._capture_due)
            if falling:
                t_stop = min(t_stop, self._next_fall)
            _, slewing = self._drive()
            if slewing:
                t_stop = min(t_stop, self.time + SLEW_STEP)
            if self._advance(t_stop):
                self._terminal_count()
                continue
            self.time = max(self.time, t_stop)
            if self.time >= self._reset_due:
                self._pulse_end()
            if self.time >= self._capture_due:
                self._capture()
            if self.time >= self._next_fall:
                while self._next_fall <= self.time:
                    self._next_fall += self.tref
                if falling:
                    return self.time, "ref_fall"
            if self.time >= self._next_ref:
                return self._reference_edge()
            if self.time >= self._fb_due:
                self._fb_due = math.inf
                self._detector_edge("fb")
                self.fb_edges.append(self.time)
                return self.time, "fb"
        raise RuntimeError("no edge in 100000 internal steps")

    def _reference_edge(self):
        self.wide = self._captured
        self._detector_edge("ref")
        # vwin reads C1's plate, which carries no pump ripple
        self.hi = int(self.z[0] > self.vwin[0])
        self.lo = int(self.z[0] < self.vwin[1])
        self.above = self._above()
        self.ref_edges.append(self.time)
        self._capture_due = self.time + CAPTURE_DELAY
        self._ref_index += 1
        self._next_ref = self._ref_index * self.tref
        if self.noise.get("ref_s"):
            self._next_ref += self._rng.normal(0, self.noise["ref_s"])
        if self.noise.get("vctrl_v2_hz"):
            self._vctrl_noise = self._rng.normal(0, math.sqrt(self.noise["vctrl_v2_hz"] / (2 * self.tref)))
        return self.time, "ref"

    # runs and figures

    def run_until(self, t_end):
        """Advance edge by edge to t_end."""
        while min(self._next_ref, self._fb_due) <= t_end:
            self.next_event()

    def offsets(self):
        """Feedback minus nearest reference edge, one a reference edge (seconds)."""
        feedback = np.array(self.fb_edges)
        if feedback.size == 0:
            raise ValueError("no feedback edge yet")
        # a reference edge whose feedback partner has not come yet is left out
        reference = np.array(self.ref_edges)
        reference = reference[reference <= feedback[-1] + self.tref / 2]
        if reference.size == 0:
            raise ValueError("no reference edge yet")
        index = np.searchsorted(feedback, reference)
        before = feedback[np.clip(index - 1, 0, feedback.size - 1)]
        after = feedback[np.clip(index, 0, feedback.size - 1)]
        nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
        return reference, nearest - reference

    def jitter(self, skip=0.0):
        """Period jitter and the timing jitter accumulated from it, over output edges after skip.

        Timing jitter at edge n is the sum of the period deviations before it; its
        mean and trend are removed, so a steady frequency error does not count.
        Only a run with injected noise has jitter to report.
        """
        if not self.noise or self.output_edges is None:
            raise ValueError("a noiseless run has no random jitter")
        edges = np.array(self.output_edges)
        edges = edges[edges >= skip]
        if edges.size < 16:
            raise ValueError("too few output edges after skip")
        periods = np.diff(edges)
        nominal = 1 / (self.count * self.p["reference_hz"])
        deviations = periods - nominal
        timing = np.concatenate(([0.0], np.cumsum(deviations)))
        index = np.arange(timing.size)
        trend = np.polyval(np.polyfit(index, timing, 1), index)
        return {"period_rms_s": float(np.std(periods)),
                "timing_rms_s": float(np.std(timing - trend)),
                "edges": int(edges.size)}
