"""Edge times, frequency, phase, power and spur from simulated waveforms."""

import numpy as np

# largest change of the carrier's period across a spur measurement
SETTLED_DRIFT = 100e-6


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not run backwards")
    return t, v


def _edges(edges, name="edges", least=1):
    """Edge times as a float array: one-dimensional, finite and strictly rising."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional list of times")
    if edges.size < least:
        raise ValueError(f"{name} hold {edges.size} edges, {least} at least are needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} hold non-finite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must rise strictly from edge to edge")
    return edges


def _inside(t, start, stop):
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError("window lies outside the waveform")


def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level, linearly interpolated.

    direction is "rise", "fall" or "both".
    """
    t, v = _checked(t, v)
    above = v >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif direction == "both":
        index = np.nonzero(above[:-1] != above[1:])[0]
    else:
        raise ValueError(f"unknown direction {direction!r}")
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    return np.diff(_edges(edges, least=2))


def mean_frequency(edges):
    """Mean frequency over the span of the edges, in Hz."""
    edges = _edges(edges, least=2)
    return (edges.size - 1) / (edges[-1] - edges[0])


def ppm_error(frequency, target):
    if target <= 0:
        raise ValueError("target frequency must be positive")
    return (frequency - target) / target * 1e6


def phase_offsets(reference, feedback):
    """Feedback edge minus its nearest reference edge, for each reference edge.

    Positive means the feedback edge comes late.
    """
    reference = _edges(reference, "reference edges")
    feedback = _edges(feedback, "feedback edges")
    index = np.searchsorted(feedback, reference)
    before = feedback[np.clip(index - 1, 0, feedback.size - 1)]
    after = feedback[np.clip(index, 0, feedback.size - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return nearest - reference


def largest_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    return float(np.max(np.abs(values)))


def integral(t, value, start, stop):
    """Integral of value between start and stop (trapezoid rule)."""
    t, value = _checked(t, value)
    _inside(t, start, stop)
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, value)], value[inside], [np.interp(stop, t, value)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def mean_power(t, current, voltage, start, stop):
    """Mean of voltage x current between start and stop (trapezoid rule).

    current is the current delivered by the supply, positive out of it.
    """
    t, current = _checked(t, current)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
    if not np.all(np.isfinite(voltage)):
        raise ValueError("voltage holds non-finite values")
    return integral(t, voltage * current, start, stop) / (stop - start)


def _spur_fit(edges, spur_frequency):
    """Drift of the carrier's period and the sideband's beta over the edges."""
    edges = _edges(edges, least=8)
    if not spur_frequency > 0:
        raise ValueError("spur frequency must be positive")
    span = edges[-1] - edges[0]
    if span * spur_frequency < 2:
        raise ValueError("edges span less than two spur periods")

    # a dropped or doubled edge would read as a step in phase
    period = np.diff(edges)
    typical = np.median(period)
    if np.any(np.abs(period / typical - 1) > 0.25):
        raise ValueError("an edge is missing or doubled: a period is more than 25% off the median")

    count = np.arange(edges.size) / (edges.size - 1)
    angle = 2 * np.pi * spur_frequency * edges
    basis = np.column_stack((np.ones_like(count), count, count ** 2, np.cos(angle), np.sin(angle)))
    (_, linear, quadratic, a, b), *_ = np.linalg.lstsq(basis, edges, rcond=None)

    first_period = linear / (edges.size - 1)
    last_period = (linear + 2 * quadratic) / (edges.size - 1)
    drift = abs(first_period / last_period - 1)
    carrier = (edges.size - 1) / (linear + quadratic)
    return drift, 2 * np.pi * carrier * np.hypot(a, b)


def _below_carrier(beta):
    if beta == 0:
        return float("inf")
    return float(-20 * np.log10(beta / 2))


def spur_below_carrier_db(edges, spur_frequency):
    """Carrier over the sideband at spur_frequency, in dB, from rising edge times.

    The timing error of each edge against a smooth curve (offset, period and a
    slow drift of the period) is fitted with a sinusoid at spur_frequency; a peak
    timing error A at carrier f0 is a phase modulation of 2 pi f0 A radians,
    whose sidebands each lie 20 log10(beta / 2) below the carrier.
    """
    drift, beta = _spur_fit(edges, spur_frequency)

    # A carrier still pulling in (a start from 780 MHz, say) leaks into the
    # sinusoid and reads as a spur, so such a run is refused, not detrended.
    if drift > SETTLED_DRIFT:
        raise ValueError(f"the carrier drifts by {drift * 1e6:.0f} ppm over the edges, "
                         f"more than {SETTLED_DRIFT * 1e6:.0f} ppm: not settled")
    return _below_carrier(beta)


def cycle_periods(edges, marks):
    """Mean period of the edges over each cycle between marks.

    A cycle runs from the first edge at or after its mark over the usual number of
    edges a cycle holds, so a timing error that repeats every cycle (the reference
    spur) cancels, and so does an edge slipping across a mark.
    """
    edges = _edges(edges, least=2)
    marks = _edges(marks, "marks", least=2)
    start = np.searchsorted(edges, marks)
    usual = int(np.bincount(np.diff(start)).argmax())
    if usual == 0:
        raise ValueError("most marked cycles hold no edge")
    if start[-2] + usual >= edges.size:
        raise ValueError("the edges stop before the last marked cycle ends")
    return (edges[start[:-1] + usual] - edges[start[:-1]]) / usual


def steady_spur(edges, marks, spur_frequency, least):
    """Spur over the longest settled window of whole cycles between marks.

    marks are the edges (the reference's, say) that bound the cycles, and a window
    holds the edges from the first at or after its first mark to the first at or
    after its last, whole cycles of the edges as cycle_periods counts them. Its
    drift is the larger of the spread of its cycles' mean periods and the drift
    that spur_below_carrier_db refuses; of the windows of least cycles or more
    within SETTLED_DRIFT the longest is read, the latest of equally long ones.
    Returns (spur in dB, first mark, last mark, drift); raises ValueError,
    naming the least drift seen, when no window is settled.
    """
    edges = _edges(edges, least=8)
    marks = _edges(marks, "marks", least=2)
    cycles = marks.size - 1
    if int(least) != least or least < 2:
        raise ValueError("a window needs a whole number of cycles, two at least")
    least = int(least)
    if cycles < least:
        raise ValueError(f"marks hold {cycles} cycles, fewer than the {least} a window needs")
    if edges[0] > marks[0] or edges[-1] < marks[-1]:
        raise ValueError("the edges do not cover the marked cycles")
    periods = cycle_periods(edges, marks)
    start = np.searchsorted(edges, marks)

    steadiest = None
    for length in range(cycles, least - 1, -1):
        for first in range(cycles - length, -1, -1):
            last = first + length
            fitted, beta = _spur_fit(edges[start[first]:start[last] + 1], spur_frequency)
            span = periods[first:last]
            drift = max(fitted, (span.max() - span.min()) / span.min())
            if drift <= SETTLED_DRIFT:
                return _below_carrier(beta), first, last, float(drift)
            if steadiest is None or drift < steadiest[0]:
                steadiest = (drift, first, last)

    drift, first, last = steadiest
    raise ValueError(f"no window of {least} cycles or more drifts {SETTLED_DRIFT * 1e6:.0f} ppm "
                     f"or less; the least is {drift * 1e6:.0f} ppm, over marks {first} to {last}")


def settle_time(reference, offsets, bound):
    """First reference edge from which every later offset stays within bound.

    Raises ValueError if the last offset is outside the bound.
    """
    reference = _edges(reference, "reference edges")
    offsets = np.asarray(offsets, dtype=float)
    if reference.shape != offsets.shape:
        raise ValueError("one offset is needed for each reference edge")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets hold non-finite values")
    if not bound > 0:
        raise ValueError("the bound must be positive")
    outside = np.nonzero(np.abs(offsets) > bound)[0]
    if outside.size == 0:
        return float(reference[0])
    if outside[-1] == offsets.size - 1:
        raise ValueError("the phase has not settled by the last edge")
    return float(reference[outside[-1] + 1])


def edges_between(edges, marks):
    """Number of edges in each interval [marks[i], marks[i + 1])."""
    edges = _edges(edges)
    marks = _edges(marks, "marks", least=2)
    return np.diff(np.searchsorted(edges, marks, side="left"))


def frequency_from_phase(t, phase, start, stop, nominal):
    """Mean frequency between start and stop from a phase in cycles relative to nominal."""
    t, phase = _checked(t, phase)
    _inside(t, start, stop)
    advance = np.interp(stop, t, phase) - np.interp(start, t, phase)
    return nominal + advance / (stop - start)


def correction_signs(offsets, charges, threshold):
    """Cycles whose pump charge has the sign that corrects the phase offset.

    A late feedback edge (positive offset) must be met by positive charge into
    the filter. Returns (right, judged) over cycles with |offset| > threshold.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size == 0:
        raise ValueError("one charge is needed for each offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("non-finite offsets or charges")
    judged = np.abs(offsets) > threshold
    right = judged & (np.sign(offsets) == np.sign(charges))
    return int(np.sum(right)), int(np.sum(judged))
