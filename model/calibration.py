"""The band table as the logic's calibration stores it (rtl/smitick_bandcal.sv).

With the loop open and the preset driving nr, every step reads the number of fb edges
in a window of reference cycles. The band search counts at level LMID, the gain comes
from the counts at LMID - 6 and LMID + 6 over the nominal 0.15 V, and the level search
counts over the longer window. Counts here are the whole number of fb edges that the
ring curve gives at vset(level) plus the driver's offset.
"""

import math

import numpy as np

from measurement import bands
from model import blocks

LMID = 16
GAIN_STEPS = 6
WINDOW = 64
LEVEL_WINDOW = 256
# the RTL's CODE_SCALE, 21 x WINDOW / 4
CODE_SCALE = 21 * WINDOW // 4
COUNT_BITS = 10
BAND_COUNT = 8
LEVEL_COUNT = 32
# the span the logic assumes between its two gain levels
NOMINAL_GAIN_SPAN_V = 0.15


def search(count, size, target):
    """The RTL's binary search for the lowest setting whose count reaches target.

    Returns (high, count at high, count at high - 1): high is size when no setting
    reaches target, and a count is None when the search did not read it.
    """
    low, high = 0, size
    at_high = at_low = None
    while low != high:
        middle = (low + high) >> 1
        measured = count(middle)
        if measured >= target:
            high, at_high = middle, measured
        else:
            low, at_low = middle + 1, measured
    return high, at_high, at_low


def nearer(high, at_high, at_low, target, size):
    """Keep high or the setting below it, whichever count lies nearer target; high on a tie."""
    if high == size:
        return size - 1
    if high == 0 or at_high - target <= target - at_low:
        return high
    return high - 1


def pump_code(gain):
    """round(CODE_SCALE / gain) by the RTL's division, rounding halves up; 1 to 63."""
    if gain <= 0:
        return 1
    quotient = (2 * CODE_SCALE + gain) // (2 * gain)
    if quotient == 0:
        return 1
    return min(quotient, 63)


def calibrate(count):
    """One N's entry from count(band, level, window), the fb edges in that many reference cycles.

    Returns band, code, level, fail and the counts that decided them.
    """
    limit = (1 << COUNT_BITS) - 1

    def read(band, level, window):
        value = count(band, level, window)
        if not isinstance(value, (int, np.integer)) or value < 0:
            raise ValueError(f"count {value!r} at band {band}, level {level} is not a whole number of edges")
        return min(int(value), limit)

    high, at_high, at_low = search(lambda band: read(band, LMID, WINDOW), BAND_COUNT, WINDOW)
    band = nearer(high, at_high, at_low, WINDOW, BAND_COUNT)

    count_low = read(band, LMID - GAIN_STEPS, WINDOW)
    count_high = read(band, LMID + GAIN_STEPS, WINDOW)
    gain = count_high - count_low
    code = pump_code(gain)

    high, at_high, at_low = search(lambda level: read(band, level, LEVEL_WINDOW), LEVEL_COUNT, LEVEL_WINDOW)
    level = nearer(high, at_high, at_low, LEVEL_WINDOW, LEVEL_COUNT)

    # a search that ends at an end of the DAC holds only within half a step (gain / 6
    # counts of the level window) beyond it
    outside = False
    if high == 0:
        outside = 6 * (at_high - LEVEL_WINDOW) > gain
    elif high == LEVEL_COUNT:
        outside = 6 * (LEVEL_WINDOW - at_low) > gain
    return {"band": band, "code": code, "level": level, "fail": bool(gain <= 0 or outside),
            "gain_counts": [count_low, count_high]}


def edges(frequency, n, window, reference):
    """Whole fb edges in window reference cycles at this output frequency."""
    return int(math.floor(window * frequency / (n * reference)))


def ring_counter(curves, preset, n, reference):
    """count(band, level, window) on these ring curves, nr at vset(level) plus the driver's offset."""
    ring = {band: (np.asarray(v, dtype=float), np.asarray(f, dtype=float)) for band, (v, f) in curves.items()}

    def count(band, level, window):
        if band not in ring:
            raise ValueError(f"calibration visits band {band}, which has no curve")
        vctrl = preset.vset(level) + preset.offset
        frequency = max(float(blocks.interpolate(vctrl, *ring[band])), 1e6)
        return edges(frequency, n, window, reference)

    return count


def table(curves, p, dividers=range(9, 19), reference=50e6, gain_step=0.05):
    """Band, code, level and fail for each N as the logic stores them, with the lock point
    and the true gain of the stored band on these curves (None where it does not reach N).

    curves holds every band the search may visit ({band: (vctrl, f_hz)}); p supplies the
    preset's DAC and offset.
    """
    preset = blocks.Preset(p)
    found = {}
    for n in dividers:
        entry = calibrate(ring_counter(curves, preset, n, reference))
        vctrl, frequency = (np.asarray(values, dtype=float) for values in curves[entry["band"]])
        points = bands.crossings(vctrl, frequency, n * reference)
        driven = preset.vset(entry["level"]) + preset.offset
        lock = min(points, key=lambda point: abs(point - driven)) if points else None
        count_low, count_high = entry["gain_counts"]
        entry["kvco_counted_hz_per_v"] = ((count_high - count_low) * n * reference
                                          / (WINDOW * NOMINAL_GAIN_SPAN_V))
        entry["vctrl"] = None if lock is None else float(lock)
        entry["kvco_hz_per_v"] = (None if lock is None
                                  else float(bands.centred_gain(vctrl, frequency, lock, gain_step)))
        found[str(n)] = entry
    return found


def compared_bands(curves, p, dividers=range(9, 19), reference=50e6):
    """The bands whose counts decide each N's band (the kept one and the one below it)."""
    preset = blocks.Preset(p)
    wanted = set()
    for n in dividers:
        count = ring_counter(curves, preset, n, reference)
        high, _, _ = search(lambda band: min(count(band, LMID, WINDOW), (1 << COUNT_BITS) - 1),
                            BAND_COUNT, WINDOW)
        wanted |= {band for band in (high - 1, high) if 0 <= band < BAND_COUNT}
    return wanted


def spread_dac(preset, factor):
    """The preset's parameters with the DAC's step factor times its own about LMID.

    The gain span (level LMID + GAIN_STEPS less LMID - GAIN_STEPS) is then factor times
    the measured one, and the band search's level stays where it was.
    """
    if not factor > 0:
        raise ValueError(f"span factor {factor} is not positive")
    spread = dict(preset)
    middle = preset["vset0_v"] + LMID * preset["step_v"]
    spread["step_v"] = preset["step_v"] * factor
    spread["vset0_v"] = middle - LMID * spread["step_v"]
    return spread

