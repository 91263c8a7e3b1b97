"""Model parameters from block bench waveforms: regulator steps, filter, preset, band table."""

import math

import numpy as np

from measurement import bands


def _residual_real(t, y, p1, p2):
    """Least-squares B for y = 1 - (1 + B) exp(p1 t) + B exp(p2 t), and the residual."""
    e1, e2 = np.exp(p1 * t), np.exp(p2 * t)
    basis = e2 - e1
    target = y - 1 + e1
    weight = basis @ basis
    if weight <= 0:
        return math.inf, 0.0
    b = (basis @ target) / weight
    return float(np.sum((target - b * basis) ** 2)), float(b)


def _residual_complex(t, y, sigma, omega):
    """Least-squares B for y = 1 + exp(sigma t) (-cos(omega t) + B sin(omega t)), and the residual."""
    envelope = np.exp(sigma * t)
    basis = envelope * np.sin(omega * t)
    target = y - 1 + envelope * np.cos(omega * t)
    weight = basis @ basis
    if weight <= 0:
        return math.inf, 0.0
    b = (basis @ target) / weight
    return float(np.sum((target - b * basis) ** 2)), float(b)


def _search(residual, t, y, first, second, rounds=4):
    """Grid search over two log-spaced rates, narrowed around the best each round."""
    best = (math.inf, None, None, 0.0)
    for _ in range(rounds):
        for x in first:
            for z in second:
                error, b = residual(t, y, x, z)
                if error < best[0]:
                    best = (error, x, z, b)
        _, x, z, _ = best
        if x is None:
            raise ValueError("no response fits the step")
        first = x * np.geomspace(0.7, 1.4, 15)
        second = z * np.geomspace(0.7, 1.4, 15)
    return best


def step_response(t, v, t_step):
    """H(s) = (a0 + b1 s) / (s^2 + a1 s + a0) fitted to a step of v at t_step.

    The step is normalised by its level before t_step and its final level (mean of
    the last tenth). Both a real pole pair and a complex pair are tried.
    Returns {"a0", "a1", "b1", "rms_error"}.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 20 or np.any(np.diff(t) <= 0):
        raise ValueError("step waveform must be two equal arrays of increasing time")
    before = v[t < t_step]
    after = t >= t_step
    if before.size < 2 or np.count_nonzero(after) < 20:
        raise ValueError("step waveform needs samples before and after the step")
    start = float(before[-1])
    final = float(np.mean(v[after][-max(2, np.count_nonzero(after) // 10):]))
    if abs(final - start) < 1e-6:
        raise ValueError("the step did not move the output")
    time = t[after] - t_step
    y = (v[after] - start) / (final - start)

    rates = -np.geomspace(3e6, 3e10, 40)
    real = _search(lambda tt, yy, a, b: _residual_real(tt, yy, a, b) if a > b else (math.inf, 0.0),
                   time, y, rates, rates)
    complex_ = _search(_residual_complex, time, y, rates, -rates)
    if real[0] <= complex_[0]:
        error, p1, p2, b = real
        a = -1 - b
        a1, a0 = -(p1 + p2), p1 * p2
        b1 = a1 - a * p2 - b * p1
    else:
        error, sigma, omega, b = complex_
        a1, a0 = -2 * sigma, sigma ** 2 + omega ** 2
        b1 = -sigma + b * omega
    if a0 <= 0 or a1 <= 0:
        raise ValueError("fitted regulator response is unstable")
    return {"a0": float(a0), "a1": float(a1), "b1": float(b1), "rms_error": math.sqrt(error / y.size)}


def step_of(coefficients, t):
    """Unit step response of (a0 + b1 s) / (s^2 + a1 s + a0) at times t >= 0."""
    a0, a1, b1 = coefficients["a0"], coefficients["a1"], coefficients["b1"]
    roots = np.roots([1, a1, a0]).astype(complex)
    t = np.asarray(t, dtype=float)
    # partial fractions of (a0 + b1 s) / (s (s - r1) (s - r2))
    r1, r2 = roots
    if abs(r1 - r2) < 1e-9 * abs(r1):
        r2 = r1 * (1 + 1e-6)
    k1 = (a0 + b1 * r1) / (r1 * (r1 - r2))
    k2 = (a0 + b1 * r2) / (r2 * (r2 - r1))
    return np.real(1 + k1 * np.exp(r1 * t) + k2 * np.exp(r2 * t))


def filter_from_ac(frequency, v_top, v_inner):
    """R, C1 and C2 from one AC point: 1 A into vctrl, voltages at vctrl and at R's far end.

    1 = jw C2 v_top + jw C1 v_inner gives C1 and C2; R = (v_top - v_inner) / (jw C1 v_inner).
    """
    w = 2 * math.pi * frequency
    v_top, v_inner = complex(v_top), complex(v_inner)
    matrix = np.array([[v_top.real, v_inner.real], [v_top.imag, v_inner.imag]])
    c2, c1 = np.linalg.solve(matrix, [0.0, -1 / w])
    if c1 <= 0 or c2 <= 0:
        raise ValueError("filter capacitances come out non-positive")
    r = (v_top - v_inner) / (1j * w * c1 * v_inner)
    if abs(r.imag) > 0.01 * abs(r.real) or r.real <= 0:
        raise ValueError(f"filter resistance is not real: {r}")
    return {"r_ohm": float(r.real), "c1_f": float(c1), "c2_f": float(c2)}


def lock_table(curves, pump_constant, level_of, vmid, step, dividers=range(9, 19), reference=50e6):
    """Band, lock vctrl, gain, pump code and preset level for each N, as calibration stores them.

    code = round(k x N / Kvco), Kvco the centred difference at the lock point;
    level_of(vctrl) is the DAC level nearest the lock point.
    """
    table = {}
    found = bands.lock_table(curves, [n * reference for n in dividers], vmid, step)
    for n in dividers:
        entry = found[n * reference]
        if entry is None:
            continue
        code = int(round(pump_constant * n / entry["kvco"]))
        if not 1 <= code <= 63:
            raise ValueError(f"pump code {code} for N = {n} is outside 1 to 63")
        table[str(n)] = {"band": int(entry["band"]), "vctrl": float(entry["vctrl"]),
                         "kvco_hz_per_v": float(entry["kvco"]), "code": code, "level": int(level_of(entry["vctrl"]))}
    return table
