"""Linear (s-domain) view of the loop around one lock point."""

import math

import numpy as np

from model import blocks, params as parameters


class LinearLoop:
    """Open and closed loop at a lock point: pump, filter with C2, detector sampling
    delay Tref/2, regulator response, ring gain, divider 1/N and its delay.
    With acquisition set the pump is boosted and R is r_acq, as in the hop's
    acquisition mode.

    Phases are in cycles of their own clock; L(s) is from reference phase to
    feedback phase.
    """

    def __init__(self, p, n, band=None, code=None, vctrl=None, acquisition=False):
        parameters.check(p)
        entry = p["table"].get(str(n), {})
        self.n = n
        self.band = entry["band"] if band is None else band
        self.code = entry["code"] if code is None else code
        self.vctrl = entry["vctrl"] if vctrl is None else vctrl
        self.tref = 1 / p["reference_hz"]
        self.filter = blocks.Filter(p)
        self.regulator = blocks.Regulator(p)
        ring = blocks.Ring(p)
        self.kvco = ring.gain(self.band, self.vctrl)
        self.icp = blocks.Pump(p).mean(self.code, self.vctrl, boost=acquisition)
        if acquisition:
            self.filter.r = self.filter.resistance(True)
        self.delay = self.tref / 2 + p["divider"]["delay_s"]

    def open_loop(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return (self.icp * self.filter.impedance(s) * self.regulator.response(s, self.vctrl)
                * self.kvco / (self.n * s) * np.exp(-s * self.delay))

    def closed_loop(self, f):
        """Feedback phase over reference phase; the output's is N times this."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def transfers(self, f):
        """(h_ref, h_vco): output phase per reference-side phase, and per ring phase."""
        gain = self.open_loop(f)
        return self.n * gain / (1 + gain), 1 / (1 + gain)

    def vctrl_transfer(self, f):
        """Output phase (rad) per volt of noise at the ring's control input."""
        f = np.asarray(f, dtype=float)
        s = 2j * math.pi * f
        gain = self.open_loop(f)
        return 2 * math.pi * self.kvco * self.regulator.response(s, self.vctrl) / s / (1 + gain)

    def bandwidth(self):
        """Closed-loop -3 dB frequency (Hz): the last fall of |H| through 1/sqrt(2)."""
        f = np.logspace(4, 8.5, 4000)
        level = np.abs(self.closed_loop(f))
        above = np.nonzero(level >= 1 / math.sqrt(2))[0]
        if above.size == 0 or above[-1] == f.size - 1:
            raise ValueError("closed loop has no -3 dB point between 10 kHz and 300 MHz")
        return _refine(lambda x: abs(self.closed_loop(x)) - 1 / math.sqrt(2), f[above[-1]], f[above[-1] + 1])

    def crossover(self):
        f = np.logspace(3, 8.5, 4000)
        level = np.abs(self.open_loop(f))
        below = np.nonzero(level < 1)[0]
        if below.size == 0 or below[0] == 0:
            raise ValueError("open loop does not cross unity between 1 kHz and 300 MHz")
        return _refine(lambda x: abs(self.open_loop(x)) - 1, f[below[0] - 1], f[below[0]])

    def phase_margin(self):
        """180 degrees plus the open loop's phase at unity gain."""
        crossing = self.crossover()
        f = np.logspace(3, math.log10(crossing), 400)
        phase = np.unwrap(np.angle(self.open_loop(f)))
        return 180 + math.degrees(phase[-1])

    def peaking_db(self):
        f = np.logspace(4, 8.5, 4000)
        return 20 * math.log10(np.max(np.abs(self.closed_loop(f))))

    def step_error(self, times):
        """Feedback-minus-reference error after a unit reference phase step (e(0+) = 1).

        e(t) is the step response of 1 / (1 + L): for a causal e,
        e(t) = (2 / pi) * integral of Re E(jw) cos(wt) dw, with E = S(jw) / (jw).
        """
        f = np.concatenate((np.linspace(1, 2e6, 20001)[1:], np.geomspace(2e6, 2e10, 40000)[1:]))
        w = 2 * math.pi * f
        sensitivity = 1 / (1 + self.open_loop(f))
        real = np.real(sensitivity / (1j * w))
        times = np.asarray(times, dtype=float)
        integrand = real[None, :] * np.cos(w[None, :] * times[:, None])
        return 2 / math.pi * np.trapezoid(integrand, w, axis=1)


def _refine(function, low, high, steps=60):
    """Bisection for a sign change of function between low and high."""
    value_low = function(low)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        value = function(middle)
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
    return math.sqrt(low * high)


def jitter_transfer(p, n=18):
    """Callable f -> (h_ref, h_vco) at the stored lock point of N (900 MHz for N = 18).

    h_ref is the closed-loop transfer from a reference-side phase source (reference,
    detector, pump, referred to the reference's phase) to the output's phase, N L/(1+L);
    h_vco is from a phase source at the ring to the output, 1/(1+L). Both are complex
    arrays over the frequencies given, in Hz.
    """
    view = LinearLoop(p, n)

    def transfer(f):
        return view.transfers(np.asarray(f, dtype=float))

    return transfer


def lock_point(p, band, n):
    """vctrl at which this corner's curve of band reaches N x fref, or None."""
    vctrl, frequency = blocks.Ring(p).curve(band)
    target = n * p["reference_hz"]
    if not frequency.min() <= target <= frequency.max():
        return None
    return float(np.interp(target, frequency, vctrl))


def figures(p, dividers=range(9, 19), table=None):
    """Bandwidth and margin at every N's stored band, lock point and code.

    With another table (one calibrated at the other temperature extreme) each N runs
    at that table's band and code, at the lock point of this corner's curve.
    """
    rows = {}
    for n in dividers:
        if table is None:
            view = LinearLoop(p, n)
        else:
            entry = table[str(n)]
            vctrl = lock_point(p, entry["band"], n)
            if vctrl is None:
                raise ValueError(f"band {entry['band']} does not reach N = {n} on this corner's curve")
            view = LinearLoop(p, n, band=entry["band"], code=entry["code"], vctrl=vctrl)
        rows[n] = {"bandwidth_hz": view.bandwidth(), "phase_margin_deg": view.phase_margin(),
                   "crossover_hz": view.crossover(), "peaking_db": view.peaking_db(),
                   "kvco_hz_per_v": view.kvco, "icp_a": view.icp, "code": view.code, "band": view.band}
    return rows


def extremes(rows):
    """Least and largest bandwidth and least margin over rows from figures()."""
    if not rows:
        raise ValueError("no loop figures to judge")
    bandwidths = [row["bandwidth_hz"] for row in rows.values()]
    margins = [row["phase_margin_deg"] for row in rows.values()]
    if not all(math.isfinite(value) for value in bandwidths + margins):
        raise ValueError("loop figures hold non-finite values")
    return min(bandwidths), max(bandwidths), min(margins)


def tracking_tempco(p, dividers=range(9, 19)):
    """Temperature coefficient (1/K) of Icp x R that would hold Icp x Kvco / N at a fixed
    code between this corner's temperature and its opposite extreme: {(n, band): tc}.

    For each N, every band that either table stores for it and that reaches N at both
    temperatures: ln(Kvco here / Kvco there) / (T there - T here).
    """
    other = parameters.opposite(p)
    here, there = blocks.Ring(p), blocks.Ring(other)
    span = other["ring"]["temp"] - p["ring"]["temp"]
    result = {}
    for n in dividers:
        for table in (p["table"], p["table_opposite"]):
            band = table[str(n)]["band"]
            v_here, v_there = lock_point(p, band, n), lock_point(other, band, n)
            if v_here is None or v_there is None:
                continue
            result[(n, band)] = math.log(here.gain(band, v_here) / there.gain(band, v_there)) / span
    if not result:
        raise ValueError("no band reaches its N at both temperatures")
    return result


def scaled_pump(p, factor):
    """A copy of p whose pump currents are factor times the measured ones."""
    scaled = dict(p)
    scaled["pump"] = dict(p["pump"])
    for side in ("up_a", "down_a"):
        scaled["pump"][side] = [[factor * value for value in row] for row in p["pump"][side]]
    return scaled

