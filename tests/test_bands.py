import numpy as np
import pytest

from measurement import bands

V = np.linspace(0.5, 1.0, 6)


def line(low, high):
    """A band running linearly from low at 0.5 V to high at 1.0 V."""
    return V, low + (high - low) * (V - 0.5) / 0.5


def test_overlap_is_a_share_of_the_narrower_band():
    # spans 100..200 and 150..300: 50 of overlap over a width of 100
    assert bands.overlap_pct(line(100, 200), line(150, 300)) == pytest.approx(50)
    # narrower band on top this time
    assert bands.overlap_pct(line(100, 300), line(250, 350)) == pytest.approx(50)


def test_a_gap_gives_a_negative_overlap():
    assert bands.overlap_pct(line(100, 200), line(220, 320)) == pytest.approx(-20)


def test_least_overlap_finds_the_worst_pair_in_either_order():
    worst_low = {0: line(100, 200), 1: line(180, 300), 2: line(250, 400)}
    assert bands.least_overlap(worst_low) == (pytest.approx(20), 0)
    worst_high = {0: line(100, 200), 1: line(150, 300), 2: line(280, 400)}
    assert bands.least_overlap(worst_high) == (pytest.approx(20 / 120 * 100), 1)


def test_least_overlap_uses_the_span_not_the_ends():
    # a curve that peaks inside the window still spans up to its peak
    peaked = (V, np.array([100, 150, 210, 190, 170, 160.0]))
    assert bands.least_overlap({0: peaked, 1: line(200, 300)}) == (pytest.approx(10 / 100 * 100), 0)


def test_frequency_range():
    curves = {0: line(120, 200), 1: line(100, 300), 2: line(250, 420)}
    assert bands.frequency_range(curves) == (pytest.approx(100), pytest.approx(420))


def test_frequency_at_and_crossings():
    v, f = line(100, 300)
    assert bands.frequency_at(v, f, 0.625) == pytest.approx(150)
    assert bands.crossings(v, f, 150) == [pytest.approx(0.625)]
    assert bands.crossings(v, f, 350) == []
    with pytest.raises(ValueError):
        bands.frequency_at(v, f, 1.2)


def test_centred_gain_has_the_right_size_and_sign():
    v, f = line(100, 300)
    assert bands.centred_gain(v, f, 0.75, 0.1) == pytest.approx(400)
    assert bands.centred_gain(v, f[::-1], 0.75, 0.1) == pytest.approx(-400)
    # quadratic: a centred difference on the grid gives the exact slope
    assert bands.centred_gain(V, V ** 2, 0.8, 0.1) == pytest.approx(1.6)
    # at the end of the window the difference shrinks to the part on the curve
    assert bands.centred_gain(V, V ** 2, 1.0, 0.1) == pytest.approx(1.9)


def test_lock_point_takes_the_band_nearest_vmid_in_either_order():
    # band 0 reaches 200 at 1.0 V, band 1 at 0.75 V
    curves = {0: line(100, 200), 1: line(150, 250)}
    assert bands.lock_point(curves, 200, 0.75) == (1, pytest.approx(0.75))
    swapped = {0: line(150, 250), 1: line(100, 200)}
    assert bands.lock_point(swapped, 200, 0.75) == (0, pytest.approx(0.75))
    assert bands.lock_point(curves, 400, 0.75) is None


def test_lock_table():
    curves = {0: line(100, 200), 1: line(150, 250)}
    table = bands.lock_table(curves, [120, 240, 500], 0.75, 0.05)
    assert table[120]["band"] == 0
    assert table[120]["vctrl"] == pytest.approx(0.6)
    assert table[120]["kvco"] == pytest.approx(200)
    assert table[240]["band"] == 1
    assert table[240]["vctrl"] == pytest.approx(0.95)
    assert table[500] is None


@pytest.mark.parametrize("vctrl, frequency", [
    ([0.5, 0.6], [100.0]),
    ([0.5], [100.0]),
    ([0.5, 0.6, 0.6], [100.0, 110.0, 120.0]),
    ([0.6, 0.5], [100.0, 110.0]),
    ([0.5, float("nan")], [100.0, 110.0]),
    ([0.5, 0.6], [100.0, float("inf")]),
    ([0.5, 0.6], [0.0, 110.0]),
])
def test_garbled_curves_raise(vctrl, frequency):
    with pytest.raises(ValueError):
        bands.curve(vctrl, frequency)


def test_missing_or_garbled_tables_raise():
    with pytest.raises(ValueError):
        bands.least_overlap({})
    with pytest.raises(ValueError):
        bands.least_overlap({0: line(100, 200)})
    with pytest.raises(ValueError):
        bands.least_overlap({0: line(100, 200), 2: line(150, 250)})
    with pytest.raises(ValueError):
        bands.frequency_range({"0": line(100, 200)})
    with pytest.raises(ValueError):
        bands.overlap_pct(line(100, 200), (V, np.full(V.size, 150.0)))
    with pytest.raises(ValueError):
        bands.centred_gain(*line(100, 200), 0.75, 0)


def test_band_steps_are_upper_over_lower_at_the_point():
    curves = {0: line(100, 200), 1: line(150, 250), 2: line(240, 360)}
    # at 0.75 V: 150, 200 and 300
    assert bands.band_steps(curves, 0.75) == [pytest.approx(200 / 150), pytest.approx(1.5)]
    with pytest.raises(ValueError):
        bands.band_steps({0: line(100, 200)}, 0.75)
    with pytest.raises(ValueError):
        bands.band_steps(curves, 1.2)


def test_calibrated_band_keeps_the_nearer_of_the_two_around_the_target():
    # at vmid 0.75 V the bands run 150, 200 and 300
    curves = {0: line(100, 200), 1: line(150, 250), 2: line(240, 360)}
    assert bands.calibrated_band(curves, 240, 0.75) == 1
    assert bands.calibrated_band(curves, 260, 0.75) == 2
    # a tie keeps the upper band
    assert bands.calibrated_band(curves, 250, 0.75) == 2
    assert bands.calibrated_band(curves, 170, 0.75) == 0
    assert bands.calibrated_band(curves, 180, 0.75) == 1
    # nothing reaches the target, or everything lies above it
    assert bands.calibrated_band(curves, 500, 0.75) == 2
    assert bands.calibrated_band(curves, 50, 0.75) == 0


def test_calibrated_band_is_not_the_crossing_nearest_vmid():
    # at vmid band 1 runs 200 and band 2 240; band 1 crosses 225 at 0.8125 V and
    # band 2 at 0.5625 V, but the calibration compares frequencies at vmid
    curves = {0: line(100, 200), 1: line(100, 300), 2: line(220, 260)}
    assert bands.lock_point(curves, 225, 0.75)[0] == 1
    assert bands.calibrated_band(curves, 225, 0.75) == 2
    assert bands.calibrated_band(curves, 215, 0.75) == 1


def test_calibrated_band_refuses_bands_out_of_order():
    with pytest.raises(ValueError):
        bands.calibrated_band({0: line(150, 250), 1: line(100, 200)}, 180, 0.75)
    with pytest.raises(ValueError):
        bands.calibrated_band({}, 180, 0.75)


def test_calibration_table():
    curves = {0: line(100, 200), 1: line(150, 250), 2: line(240, 360)}
    table = bands.calibration_table(curves, [120, 240, 355, 500], 0.75, 0.05)
    assert table[120] == {"band": 0, "vctrl": pytest.approx(0.6), "kvco": pytest.approx(200)}
    assert table[240] == {"band": 1, "vctrl": pytest.approx(0.95), "kvco": pytest.approx(200)}
    assert table[355]["band"] == 2
    assert table[355]["vctrl"] == pytest.approx(0.5 + 115 / 240)
    assert table[355]["kvco"] == pytest.approx(240)
    # band 2 is kept for 500 but never reaches it
    assert table[500] is None
