"""Band arithmetic on measured tuning curves: overlap, range, lock points and gain."""

import numpy as np


def curve(vctrl, frequency):
    """Check one band's tuning curve and return it as two float arrays."""
    v = np.asarray(vctrl, dtype=float)
    f = np.asarray(frequency, dtype=float)
    if v.ndim != 1 or v.shape != f.shape:
        raise ValueError("vctrl and frequency must be one-dimensional and of equal length")
    if v.size < 2:
        raise ValueError("a tuning curve needs at least two points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise ValueError("tuning curve holds non-finite values")
    if np.any(np.diff(v) <= 0):
        raise ValueError("vctrl must increase from point to point")
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    return v, f


def checked_curves(curves):
    """Check a {band: (vctrl, frequency)} table; bands must be consecutive integers."""
    if not curves:
        raise ValueError("no tuning curves")
    bands = sorted(curves)
    if any(not isinstance(band, (int, np.integer)) for band in bands):
        raise ValueError("bands must be integers")
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError("bands must be consecutive")
    return {band: curve(*curves[band]) for band in bands}


def span(vctrl, frequency):
    """Lowest and highest frequency of one band over its curve."""
    _, f = curve(vctrl, frequency)
    return float(f.min()), float(f.max())


def overlap_pct(first, second):
    """Overlap of two bands' frequency spans as a share of the narrower span, in %.

    Negative when the spans leave a gap between them.
    """
    low_a, high_a = span(*first)
    low_b, high_b = span(*second)
    narrower = min(high_a - low_a, high_b - low_b)
    if narrower <= 0:
        raise ValueError("a band spans no frequency range")
    return 100 * (min(high_a, high_b) - max(low_a, low_b)) / narrower


def least_overlap(curves):
    """Least overlap of two adjacent bands, in %, and the lower band of that pair."""
    curves = checked_curves(curves)
    bands = sorted(curves)
    if len(bands) < 2:
        raise ValueError("an overlap needs two bands")
    pairs = [(overlap_pct(curves[band], curves[band + 1]), band) for band in bands[:-1]]
    return min(pairs)


def frequency_range(curves):
    """Lowest and highest frequency that any band reaches."""
    curves = checked_curves(curves)
    spans = [span(*curves[band]) for band in curves]
    return min(low for low, _ in spans), max(high for _, high in spans)


def frequency_at(vctrl, frequency, point):
    """Frequency at point, linearly interpolated; point must lie on the curve."""
    v, f = curve(vctrl, frequency)
    if not v[0] <= point <= v[-1]:
        raise ValueError(f"vctrl {point} lies outside the curve, {v[0]} to {v[-1]}")
    return float(np.interp(point, v, f))


def crossings(vctrl, frequency, target):
    """Every vctrl at which the curve passes through target."""
    v, f = curve(vctrl, frequency)
    found = []
    for index in range(v.size - 1):
        f0, f1 = f[index], f[index + 1]
        if f0 == target:
            found.append(float(v[index]))
        elif (f0 - target) * (f1 - target) < 0:
            found.append(float(v[index] + (target - f0) * (v[index + 1] - v[index]) / (f1 - f0)))
    if f[-1] == target:
        found.append(float(v[-1]))
    return found


def centred_gain(vctrl, frequency, point, step):
    """df/dvctrl at point from the curve at point - step and point + step.

    Near the curve's ends the difference is taken over the part that lies on it.
    """
    v, _ = curve(vctrl, frequency)
    if step <= 0:
        raise ValueError("step must be positive")
    low = max(point - step, v[0])
    high = min(point + step, v[-1])
    if high <= low:
        raise ValueError("no span around the point")
    return (frequency_at(vctrl, frequency, high) - frequency_at(vctrl, frequency, low)) / (high - low)


def lock_point(curves, target, vmid):
    """Band whose crossing of target lies nearest vmid, and that crossing.

    Returns None when no band reaches target. A tie goes to the lower band.
    """
    curves = checked_curves(curves)
    best = None
    for band in sorted(curves):
        for point in crossings(*curves[band], target):
            distance = abs(point - vmid)
            if best is None or distance < best[0]:
                best = (distance, band, point)
    if best is None:
        return None
    return best[1], best[2]


def lock_table(curves, targets, vmid, step):
    """For each target, band, vctrl and gain at the lock point (None if unreached)."""
    curves = checked_curves(curves)
    table = {}
    for target in targets:
        found = lock_point(curves, target, vmid)
        if found is None:
            table[target] = None
            continue
        band, point = found
        table[target] = {"band": band, "vctrl": point,
                         "kvco": centred_gain(*curves[band], point, step)}
    return table


def band_steps(curves, point):
    """Ratio of each band's frequency at point to the band below it, from band 0 up."""
    curves = checked_curves(curves)
    bands = sorted(curves)
    if len(bands) < 2:
        raise ValueError("a band step needs two bands")
    at = [frequency_at(*curves[band], point) for band in bands]
    return [high / low for low, high in zip(at, at[1:])]


def calibrated_band(curves, target, vmid):
    """The band that the calibration stores for target.

    The calibration searches for the lowest band that reaches target at vmid and
    keeps it or the band below, whichever lies nearer in frequency at vmid, the
    upper one on a tie. With no band reaching target it keeps the top band, and
    with every band above target the bottom one.
    """
    curves = checked_curves(curves)
    bands = sorted(curves)
    at = {band: frequency_at(*curves[band], vmid) for band in bands}
    if any(upper <= lower for lower, upper in zip([at[b] for b in bands], [at[b] for b in bands[1:]])):
        raise ValueError("bands must run faster from each band to the next at vmid")
    reaching = [band for band in bands if at[band] >= target]
    if not reaching:
        return bands[-1]
    high = reaching[0]
    if high == bands[0]:
        return high
    return high if at[high] - target <= target - at[high - 1] else high - 1


def calibration_table(curves, targets, vmid, step):
    """For each target, the calibrated band, its lock point and the gain there.

    The lock point is the band's crossing of target nearest vmid. A target whose
    calibrated band does not reach it inside the curve gives None.
    """
    curves = checked_curves(curves)
    table = {}
    for target in targets:
        band = calibrated_band(curves, target, vmid)
        points = crossings(*curves[band], target)
        if not points:
            table[target] = None
            continue
        point = min(points, key=lambda value: abs(value - vmid))
        table[target] = {"band": band, "vctrl": point, "kvco": centred_gain(*curves[band], point, step)}
    return table
