"""Frequency deviation of a clock under periodic supply ripple, from its rising edges."""

import numpy as np

from measurement.measure import _edges

HARMONICS = 3
LEAST_PERIODS = 2
# points a ripple period on which the fitted waveform's peaks are read
GRID = 3600
# a cycle this far from the median period is a missing or an extra edge
GLITCH = 1.5


def cycle_frequencies(edges):
    """Frequency of each cycle between successive edges, placed at the cycle's middle."""
    edges = _edges(edges, least=2)
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def cycle_means(time, wave, edges):
    """Mean of a waveform over each cycle between successive edges, placed at the cycle's middle."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    edges = _edges(edges, least=2)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("edges lie outside the waveform")
    area = np.concatenate(([0.0], np.cumsum((wave[1:] + wave[:-1]) * np.diff(time) / 2)))
    # area up to each edge: to the sample before it, then the trapezoid to the edge
    before = np.searchsorted(time, edges, side="right") - 1
    before = np.clip(before, 0, time.size - 2)
    level = np.interp(edges, time, wave)
    at_edges = area[before] + (wave[before] + level) * (edges - time[before]) / 2
    return (edges[1:] + edges[:-1]) / 2, np.diff(at_edges) / np.diff(edges)


def whole_periods(first, last, ripple_frequency, start, least_periods):
    """Count and stop of the whole ripple periods from start that end by last."""
    if not (np.isfinite(ripple_frequency) and ripple_frequency > 0):
        raise ValueError("ripple frequency must be positive and finite")
    if not np.isfinite(start) or start < first:
        raise ValueError("the fit must start at or after the first edge")
    periods = int(np.floor((last - start) * ripple_frequency + 1e-9))
    if periods < least_periods:
        raise ValueError(f"edges span {periods} whole ripple periods after the start, "
                         f"{least_periods} at least are needed")
    return periods, start + periods / ripple_frequency


def periodic_fit(times, values, ripple_frequency, start, stop, harmonics=HARMONICS):
    """Least-squares fit of values with a constant, a straight drift across start to stop
    and a cosine and sine at each harmonic of the ripple, time counted from start.

    Returns the constant, the drift across the window, the cosine and sine terms (one
    a harmonic), the peaks of the periodic part above and below the constant, and the
    rms residual.
    """
    if int(harmonics) != harmonics or harmonics < 1:
        raise ValueError("harmonics must be a whole number of one at least")
    harmonics = int(harmonics)
    columns = 2 + 2 * harmonics
    if times.size < 4 * columns:
        raise ValueError(f"{times.size} cycles in the window, too few for the fit")

    # basis
    time = times - start
    angle = 2 * np.pi * ripple_frequency * time
    span = stop - start
    basis = [np.ones_like(time), (time - span / 2) / span]
    for harmonic in range(1, harmonics + 1):
        basis += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    basis = np.column_stack(basis)
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    cosines, sines = solution[2::2], solution[3::2]

    # peaks of the periodic part over one ripple period
    phase = 2 * np.pi * np.arange(GRID) / GRID
    order = np.arange(1, harmonics + 1)[:, None]
    periodic = cosines @ np.cos(order * phase) + sines @ np.sin(order * phase)
    residual = values - basis @ solution
    return {
        "constant": float(solution[0]),
        "drift": float(solution[1]),
        "cosines": cosines,
        "sines": sines,
        "above": float(np.max(periodic)),
        "below": float(-np.min(periodic)),
        "residual": float(np.sqrt(np.mean(residual ** 2))),
    }


def frequency_deviation(edges, ripple_frequency, start=None, harmonics=HARMONICS,
                        least_periods=LEAST_PERIODS):
    """Fit the cycle frequency with the ripple and its harmonics; return the deviation.

    The fit (periodic_fit) runs over whole ripple periods from start, the first edge
    by default. Its drift term is there because a settling tail left in the window
    would otherwise leak into the harmonics. The peaks are those of the fitted
    periodic part alone, about the mean (the constant, which is the mean frequency at
    the middle of the window):

    mean_hz, up_pct, down_pct, peak_pct (the larger of the two), peak_hz,
    in_phase_hz (the fundamental's sine term, positive when the frequency rises with
    a ripple of sin(2 pi f (t - start))), amplitudes_hz (one a harmonic), drift_ppm
    (across the window), periods and cycles (how many were fitted) and residual_hz
    (rms of what the fit leaves).
    """
    edges = _edges(edges, least=2)
    start = edges[0] if start is None else float(start)
    periods, stop = whole_periods(edges[0], edges[-1], ripple_frequency, start, least_periods)

    middle, frequency = cycle_frequencies(edges)
    inside = (edges[:-1] >= start) & (edges[1:] <= stop)
    typical = np.median(frequency[inside]) if inside.any() else np.nan
    if np.any(frequency[inside] > GLITCH * typical) or np.any(frequency[inside] < typical / GLITCH):
        raise ValueError("a cycle departs from the median period by more than "
                         f"{GLITCH:g} times: an edge is missing or extra")
    fit = periodic_fit(middle[inside], frequency[inside], ripple_frequency, start, stop, harmonics)
    mean = fit["constant"]
    if not mean > 0:
        raise ValueError("the fitted mean frequency is not positive")
    up, down = fit["above"], fit["below"]
    return {
        "mean_hz": mean,
        "up_pct": 100 * up / mean,
        "down_pct": 100 * down / mean,
        "peak_pct": 100 * max(up, down) / mean,
        "peak_hz": max(up, down),
        "in_phase_hz": float(fit["sines"][0]),
        "amplitudes_hz": np.hypot(fit["cosines"], fit["sines"]),
        "drift_ppm": 1e6 * fit["drift"] / mean,
        "periods": periods,
        "cycles": int(np.count_nonzero(inside)),
        "residual_hz": fit["residual"],
    }


def wave_ripple(time, wave, edges, ripple_frequency, start, harmonics=HARMONICS,
                least_periods=LEAST_PERIODS):
    """Peak-to-peak of a waveform's fitted ripple, from its means over the clock's cycles.

    Averaging over each cycle first keeps the clock's own switching out of the fit.
    """
    edges = _edges(edges, least=2)
    _, stop = whole_periods(edges[0], edges[-1], ripple_frequency, float(start), least_periods)
    middle, mean = cycle_means(time, wave, edges)
    inside = (edges[:-1] >= start) & (edges[1:] <= stop)
    fit = periodic_fit(middle[inside], mean[inside], ripple_frequency, start, stop, harmonics)
    return fit["above"] + fit["below"]
