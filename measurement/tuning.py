"""Band pins and settled tuning curves of the regulated ring."""

import numpy as np

BANDS = range(8)

# largest lag of the staircase's vreg behind the regulator's DC vreg
MAX_LAG = 0.02


GROUPS = range(1, 8)


def checked_band(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or band not in BANDS:
        raise ValueError(f"band {band!r} is not one of 0 to 7")
    return int(band)


def band_pins(band):
    """Pin levels for bits 0 to 2 of a band code, which the pins carry as it is."""
    band = checked_band(band)
    return [(band >> bit) & 1 for bit in range(3)]


def groups_in(band):
    """MIM groups that the ring's decoder switches in for a band code.

    Group k is in while the code lies below k, so code 7 (the fastest) has none
    and code 0 all seven.
    """
    band = checked_band(band)
    return [group for group in GROUPS if band < group]


def transfer_curve(vctrl, vreg):
    """Check a regulator DC transfer and return it as two float arrays."""
    vctrl = np.asarray(vctrl, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != vreg.shape or vctrl.size < 2:
        raise ValueError("the transfer needs two equal lists of two points at least")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(vreg))):
        raise ValueError("the transfer holds non-finite values")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("the transfer's vctrl must rise")
    if np.any(np.diff(vreg) <= 0):
        raise ValueError("vreg does not rise with vctrl over the window")
    return vctrl, vreg


def dc_vreg(transfer, vctrl, load=None):
    """DC vreg at vctrl from one transfer (vctrl, vreg), or from {load: (vctrl, vreg)}
    interpolated at the load current, held at the nearest load outside the table."""
    if not isinstance(transfer, dict):
        return float(np.interp(vctrl, *transfer_curve(*transfer)))
    if load is None or not np.isfinite(load):
        raise ValueError("a transfer over loads needs the step's load current")
    loads = sorted(transfer)
    if len(loads) < 2:
        raise ValueError("a transfer over loads needs two loads at least")
    levels = [float(np.interp(vctrl, *transfer_curve(*transfer[current]))) for current in loads]
    return float(np.interp(load, loads, levels))


def settled_curve(rows, transfer, max_lag=MAX_LAG):
    """Frequency at each vctrl of a staircase once vreg has settled.

    rows holds one dict a staircase step with its vctrl, the mean vreg and the
    frequency f measured in that step's window. The ring follows vreg at once, but
    the regulator leaves a slow tail after each step, so the staircase's own vreg
    lags the DC value by a few mV. Each point is read from the measured frequency
    against vreg at the DC vreg of its vctrl, extrapolating over the lag at the ends.
    transfer is one DC transfer (vctrl, vreg), or {load current: (vctrl, vreg)}, in
    which case each row's mean ring current (iring) picks the DC vreg, because the top
    bands draw up to 2.7 mA and the regulator drops under that load.
    Each returned row keeps the window's figure as f_window and the lag in volts.
    """
    curves = transfer.values() if isinstance(transfer, dict) else [transfer]
    checked = [transfer_curve(*curve) for curve in curves]
    vctrl_dc = (max(curve[0][0] for curve in checked), min(curve[0][-1] for curve in checked))
    if len(rows) < 2:
        raise ValueError("a settled curve needs two staircase steps at least")
    try:
        vctrl = np.array([row["vctrl"] for row in rows], dtype=float)
        vreg = np.array([row["vreg"] for row in rows], dtype=float)
        frequency = np.array([row["f"] for row in rows], dtype=float)
    except KeyError as missing:
        raise ValueError(f"a staircase step has no {missing}") from None
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(vreg)) and np.all(np.isfinite(frequency))):
        raise ValueError("the staircase holds non-finite values")
    if np.any(frequency <= 0):
        raise ValueError("frequencies must be positive")
    if np.any(np.diff(vreg) <= 0):
        raise ValueError("vreg does not rise through the staircase")
    if vctrl[0] < vctrl_dc[0] or vctrl[-1] > vctrl_dc[-1]:
        raise ValueError("the staircase runs beyond the regulator's DC transfer")

    settled = []
    for row, point in zip(rows, vctrl):
        target = dc_vreg(transfer, point, row.get("iring"))
        lag = target - float(row["vreg"])
        if abs(lag) > max_lag:
            raise ValueError(f"vreg lags its DC value by {lag * 1e3:.1f} mV at vctrl {point}")
        index = int(np.clip(np.searchsorted(vreg, target) - 1, 0, vreg.size - 2))
        slope = (frequency[index + 1] - frequency[index]) / (vreg[index + 1] - vreg[index])
        settled.append(dict(row, f_window=row["f"], f=float(frequency[index] + slope * (target - vreg[index])),
                            lag=lag))
    return settled


def as_curves(measured):
    """{band: rows} of settled curves as {band: ([vctrl], [f])} for the band arithmetic."""
    return {band: ([row["vctrl"] for row in rows], [row["f"] for row in rows])
            for band, rows in measured.items()}
