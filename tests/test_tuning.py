import numpy as np
import pytest

from measurement import tuning


# band pins

def test_band_pins_carry_the_code():
    assert tuning.band_pins(0) == [0, 0, 0]
    assert tuning.band_pins(7) == [1, 1, 1]
    # bit 0 first
    assert tuning.band_pins(1) == [1, 0, 0]
    assert tuning.band_pins(4) == [0, 0, 1]
    assert tuning.band_pins(6) == [0, 1, 1]
    assert tuning.band_pins(np.int64(3)) == [1, 1, 0]


def test_faster_bands_switch_in_fewer_groups():
    assert tuning.groups_in(0) == [1, 2, 3, 4, 5, 6, 7]
    assert tuning.groups_in(7) == []
    assert tuning.groups_in(2) == [3, 4, 5, 6, 7]
    assert tuning.groups_in(np.int64(6)) == [7]
    assert [len(tuning.groups_in(band)) for band in tuning.BANDS] == [7, 6, 5, 4, 3, 2, 1, 0]


@pytest.mark.parametrize("band", [-1, 8, 2.0, "3", None, True])
def test_band_pins_refuse_a_bad_code(band):
    with pytest.raises(ValueError):
        tuning.band_pins(band)
    with pytest.raises(ValueError):
        tuning.groups_in(band)


# settled curve

TRANSFER = (np.array([0.5, 0.6, 0.7, 0.8]), np.array([0.70, 0.84, 0.98, 1.12]))


def staircase(lag):
    """Three steps with f = 1 GHz/V x (vreg - 0.5 V), read with vreg lagging by lag."""
    rows = []
    for vctrl in (0.55, 0.65, 0.75):
        vreg = 1.4 * vctrl - lag
        rows.append({"vctrl": vctrl, "vreg": vreg, "f": 1e9 * (vreg - 0.5)})
    return rows


def test_settled_curve_reads_each_point_at_the_dc_vreg():
    settled = tuning.settled_curve(staircase(0.005), TRANSFER)
    # DC vreg is 1.4 x vctrl, so f = 1e9 (1.4 vctrl - 0.5), 5 MHz above the windows
    assert [row["f"] for row in settled] == pytest.approx([270e6, 410e6, 550e6])
    assert [row["f_window"] for row in settled] == pytest.approx([265e6, 405e6, 545e6])
    assert [row["lag"] for row in settled] == pytest.approx([0.005] * 3)


def test_settled_curve_follows_the_sign_of_the_lag():
    settled = tuning.settled_curve(staircase(-0.004), TRANSFER)
    assert [row["f"] for row in settled] == pytest.approx([270e6, 410e6, 550e6])
    assert [row["lag"] for row in settled] == pytest.approx([-0.004] * 3)


def test_settled_curve_uses_the_measured_slope():
    rows = staircase(0.005)
    # twice the gain between the last two steps
    rows[2]["f"] = rows[1]["f"] + 2 * 1e9 * (rows[2]["vreg"] - rows[1]["vreg"])
    settled = tuning.settled_curve(rows, TRANSFER)
    assert settled[2]["f"] == pytest.approx(rows[2]["f"] + 2e9 * 0.005)
    assert settled[1]["f"] == pytest.approx(rows[1]["f"] + 2e9 * 0.005)


def test_settled_curve_refuses_a_large_lag_or_bad_rows():
    with pytest.raises(ValueError, match="lags"):
        tuning.settled_curve(staircase(0.03), TRANSFER)
    with pytest.raises(ValueError, match="lags"):
        tuning.settled_curve(staircase(-0.03), TRANSFER)
    falling = staircase(0.005)[::-1]
    with pytest.raises(ValueError):
        tuning.settled_curve(falling, TRANSFER)
    with pytest.raises(ValueError):
        tuning.settled_curve(staircase(0.005)[:1], TRANSFER)
    missing = staircase(0.005)
    del missing[1]["vreg"]
    with pytest.raises(ValueError):
        tuning.settled_curve(missing, TRANSFER)
    garbled = staircase(0.005)
    garbled[0]["f"] = float("nan")
    with pytest.raises(ValueError):
        tuning.settled_curve(garbled, TRANSFER)


def test_settled_curve_refuses_a_bad_transfer():
    vctrl, vreg = TRANSFER
    with pytest.raises(ValueError):
        tuning.settled_curve(staircase(0.005), (vctrl, vreg[::-1]))
    with pytest.raises(ValueError):
        tuning.settled_curve(staircase(0.005), (vctrl[::-1], vreg))
    with pytest.raises(ValueError):
        tuning.settled_curve(staircase(0.005), (vctrl[:3], vreg))
    with pytest.raises(ValueError):
        tuning.settled_curve(staircase(0.005), (vctrl + 0.1, vreg))


def test_as_curves_keeps_bands_and_order():
    measured = {0: [{"vctrl": 0.55, "f": 1.0}, {"vctrl": 0.6, "f": 2.0}],
                3: [{"vctrl": 0.55, "f": 5.0}, {"vctrl": 0.6, "f": 4.0}]}
    assert tuning.as_curves(measured) == {0: ([0.55, 0.6], [1.0, 2.0]), 3: ([0.55, 0.6], [5.0, 4.0])}


def test_dc_vreg_follows_the_load():
    transfer = {0.7e-3: ([0.5, 1.0], [0.70, 1.40]), 2.8e-3: ([0.5, 1.0], [0.68, 1.36])}
    assert tuning.dc_vreg(transfer, 0.75, 0.7e-3) == pytest.approx(1.05)
    assert tuning.dc_vreg(transfer, 0.75, 2.8e-3) == pytest.approx(1.02)
    assert tuning.dc_vreg(transfer, 0.75, 1.75e-3) == pytest.approx(1.035)
    # held at the nearest load outside the table
    assert tuning.dc_vreg(transfer, 0.75, 5e-3) == pytest.approx(1.02)
    with pytest.raises(ValueError):
        tuning.dc_vreg(transfer, 0.75, None)
    with pytest.raises(ValueError):
        tuning.dc_vreg({0.7e-3: ([0.5, 1.0], [0.70, 1.40])}, 0.75, 0.7e-3)


def test_settled_curve_reads_the_loaded_transfer():
    # vreg 20 mV under the light-load transfer, as the heavy-load one gives it
    transfer = {0.7e-3: ([0.5, 1.0], [0.70, 1.40]), 2.8e-3: ([0.5, 1.0], [0.68, 1.36])}
    rows = [{"vctrl": 0.6, "vreg": 0.816, "f": 800e6, "iring": 2.8e-3},
            {"vctrl": 0.8, "vreg": 1.088, "f": 1000e6, "iring": 2.8e-3}]
    settled = tuning.settled_curve(rows, transfer, max_lag=0.005)
    assert [row["lag"] for row in settled] == pytest.approx([0.0, 0.0], abs=1e-9)
    with pytest.raises(ValueError):
        tuning.settled_curve([dict(row, iring=0.7e-3) for row in rows], transfer, max_lag=0.005)
