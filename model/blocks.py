"""Block equations of the loop, each from its own block bench."""

import math

import numpy as np


def interpolate(x, xs, ys):
    """Piecewise-linear through (xs, ys), extended by the end segments' slopes."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    y = np.interp(x, xs, ys)
    low_slope = (ys[1] - ys[0]) / (xs[1] - xs[0])
    high_slope = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    y = np.where(x < xs[0], ys[0] + low_slope * (x - xs[0]), y)
    return np.where(x > xs[-1], ys[-1] + high_slope * (x - xs[-1]), y)


def divide_count(p, s):
    """N = 2P + S, with P below 4 counted as 4 and above 9 as 9 (pcount's load decode)."""
    if not (0 <= p <= 15 and s in (0, 1)):
        raise ValueError(f"p = {p}, s = {s} is not a 4-bit P and a 1-bit S")
    return 2 * min(max(p, 4), 9) + s


def program(n):
    """p and s for N."""
    if not 9 <= n <= 18:
        raise ValueError(f"N = {n} is outside 9 to 18")
    return n // 2, n % 2


class Filter:
    """R in series with C1, and C2, from vctrl to ground; acq shorts half of R (r_acq),
    and its switch leaves acq_release_c on the filter as it opens."""

    def __init__(self, p):
        self.r = p["filter"]["r_ohm"]
        self.r_acq = p["filter"].get("r_acq")
        self.release_charge = p["filter"].get("acq_release_c", 0.0)
        self.c1 = p["filter"]["c1_f"]
        self.c2 = p["filter"]["c2_f"]

    def resistance(self, acq):
        if not acq:
            return self.r
        if self.r_acq is None:
            raise ValueError("these parameters carry no r_acq, so acq cannot be set")
        return self.r_acq

    def impedance(self, s):
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) + s * s * self.r * self.c1 * self.c2)


class Pump:
    """Up and down currents per code, measured over vctrl; boost scales both by boost_ratio."""

    def __init__(self, p):
        self.vctrl = np.asarray(p["pump"]["vctrl"], dtype=float)
        self.up = np.asarray(p["pump"]["up_a"], dtype=float)
        self.down = np.asarray(p["pump"]["down_a"], dtype=float)
        self.boost_ratio = p["pump"].get("boost_ratio")

    def currents(self, code, vctrl, boost=0):
        if not 0 <= code <= 63:
            raise ValueError(f"pump code {code} is outside 0 to 63")
        scale = 1.0
        if boost:
            if self.boost_ratio is None:
                raise ValueError("these parameters carry no boost_ratio, so boost cannot be set")
            scale = self.boost_ratio
        up = float(np.interp(vctrl, self.vctrl, self.up[code]))
        down = float(np.interp(vctrl, self.vctrl, self.down[code]))
        return scale * up, scale * down

    def mean(self, code, vctrl, boost=0):
        return sum(self.currents(code, vctrl, boost)) / 2


class Ring:
    """Output frequency against vctrl per band (regulator DC transfer inside)."""

    def __init__(self, p):
        self.curves = {int(band): (np.asarray(c["vctrl"], dtype=float), np.asarray(c["f_hz"], dtype=float))
                       for band, c in p["ring"]["bands"].items()}
        self.temp = p["ring"].get("temp")

    def curve(self, band):
        if band not in self.curves:
            raise ValueError(f"band {band} was not measured at this corner (have {sorted(self.curves)})")
        return self.curves[band]

    def frequency(self, band, vctrl):
        # a ring never runs backwards: the extended curve is floored at 1 MHz
        return np.maximum(interpolate(vctrl, *self.curve(band)), 1e6)

    def gain(self, band, vctrl, step=1e-3):
        return float((self.frequency(band, vctrl + step) - self.frequency(band, vctrl - step)) / (2 * step))


class Regulator:
    """vreg's dynamics on the way to the ring, unity gain at DC.

    Each window point holds H(s) = (a0 + b1 s) / (s^2 + a1 s + a0), fitted to a
    small step of vctrl with a ring-like load; coefficients are interpolated in
    vctrl and held at the end points outside.
    """

    def __init__(self, p):
        reg = p["regulator"]
        self.points = np.asarray(reg["points"], dtype=float)
        self.a0 = np.array([r["a0"] for r in reg["responses"]])
        self.a1 = np.array([r["a1"] for r in reg["responses"]])
        self.b1 = np.array([r["b1"] for r in reg["responses"]])

    def coefficients(self, vctrl):
        return tuple(float(np.interp(vctrl, self.points, c)) for c in (self.a0, self.a1, self.b1))

    def response(self, s, vctrl):
        a0, a1, b1 = self.coefficients(vctrl)
        return (a0 + b1 * s) / (s * s + a1 * s + a0)


class Preset:
    """The preset leaf: a 5-bit DAC tap vset and a driver onto C1's plate nr.

    vset(h) = vset0 + h step / 2 at half-code h = 2 level + half. With drive high the
    driver settles nr onto vset plus its offset through the switch resistance, its
    current limited to slew_a; with drive low nr only sees the idle leakage. vset_tau_s,
    where given, is the time constant with which the tap follows a code change.
    """

    def __init__(self, p):
        preset = p["preset"]
        self.vset0 = preset["vset0_v"]
        self.step = preset["step_v"]
        self.slew = preset["slew_a"]
        self.r_switch = preset["r_switch_ohm"]
        self.offset = preset["offset_v"]
        self.idle_leak = preset["idle_leak_a"]
        self.tau = preset.get("vset_tau_s", 0.0)

    def vset(self, level, half=0):
        if not (0 <= level <= 31 and half in (0, 1)):
            raise ValueError(f"level = {level}, half = {half} is not a 5-bit level and a 1-bit half")
        return self.vset0 + (2 * level + half) * self.step / 2

    def settling(self, start, level, half, elapsed):
        """The tap elapsed seconds after it left start for the code (level, half)."""
        target = self.vset(level, half)
        if not self.tau:
            return target
        return target + (start - target) * math.exp(-elapsed / self.tau)

    def level(self, vctrl):
        """The driven level nearest vctrl, as the logic's level search keeps it."""
        return int(np.clip(round((vctrl - self.offset - self.vset0) / self.step), 0, 31))

    def current(self, level, half, nr):
        """Current into nr with drive high."""
        target = self.vset(level, half) + self.offset
        return float(np.clip((target - nr) / self.r_switch, -self.slew, self.slew))

    def slewing(self, level, half, nr):
        target = self.vset(level, half) + self.offset
        return abs(target - nr) >= self.slew * self.r_switch
