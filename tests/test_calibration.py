import copy

import numpy as np
import pytest

from model import calibration, hop
from test_model import synthetic

REFERENCE = 50e6


def counter(band_counts, level_counts, gain_counts=(58, 74)):
    """count(band, level, window) from fixed counts: the band search's at LMID, the level
    search's over the long window, and the two gain levels'."""
    low, high = gain_counts

    def count(band, level, window):
        if window == calibration.WINDOW and level == calibration.LMID:
            return band_counts[band]
        if window == calibration.WINDOW and level == calibration.LMID - calibration.GAIN_STEPS:
            return low
        if window == calibration.WINDOW and level == calibration.LMID + calibration.GAIN_STEPS:
            return high
        if window == calibration.LEVEL_WINDOW:
            return level_counts[level]
        raise AssertionError(f"unexpected count at band {band}, level {level}, window {window}")

    return count


# level 14 reads 256
LEVELS_AROUND_14 = [200 + 4 * level for level in range(32)]


# band search

@pytest.mark.parametrize("counts, band", [
    ([50, 54, 58, 61, 66, 70, 74, 78], 4),    # 66 is 2 over, 61 is 3 under: keep the upper
    ([50, 54, 58, 63, 66, 70, 74, 78], 3),    # 63 is 1 under: the band below
    ([50, 54, 58, 62, 66, 70, 74, 78], 4),    # 2 either side: the upper on a tie
    ([50, 54, 58, 62, 64, 70, 74, 78], 4),    # exactly 64 reaches
    ([50, 54, 58, 62, 63, 70, 74, 78], 4),    # 63 does not reach but lies nearer than 70
])
def test_band_is_the_nearer_of_the_two_around_the_target(counts, band):
    entry = calibration.calibrate(counter(counts, LEVELS_AROUND_14))
    assert entry["band"] == band


def test_no_band_brackets_the_target():
    assert calibration.calibrate(counter([10] * 8, LEVELS_AROUND_14))["band"] == 7
    assert calibration.calibrate(counter([100] * 8, LEVELS_AROUND_14))["band"] == 0


# level search

@pytest.mark.parametrize("under, over, level", [(253, 258, 14), (254, 259, 13), (254, 258, 14), (255, 257, 14)])
def test_level_is_the_nearer_of_the_last_two_on_the_long_window(under, over, level):
    counts = [under - 4 * (13 - index) if index <= 13 else over + 4 * (index - 14) for index in range(32)]
    entry = calibration.calibrate(counter([50, 54, 58, 61, 66, 70, 74, 78], counts))
    assert entry["level"] == level
    assert not entry["fail"]


def test_level_at_the_dac_ends_fails_beyond_half_a_step():
    # gain 16 counts of the short window over 12 steps is 16 / 3 of the long window a step
    bands = [50, 54, 58, 61, 66, 70, 74, 78]
    near_top = [200 + index for index in range(31)] + [254]
    far_top = [200 + index for index in range(31)] + [252]
    near_bottom = [258 + index for index in range(32)]
    far_bottom = [259 + index for index in range(32)]
    assert calibration.calibrate(counter(bands, near_top)) | {"gain_counts": None} == \
        {"band": 4, "code": 21, "level": 31, "fail": False, "gain_counts": None}
    assert calibration.calibrate(counter(bands, far_top))["fail"]
    assert calibration.calibrate(counter(bands, near_bottom))["level"] == 0
    assert not calibration.calibrate(counter(bands, near_bottom))["fail"]
    assert calibration.calibrate(counter(bands, far_bottom))["fail"]


# pump code

@pytest.mark.parametrize("gain, code", [(16, 21), (15, 22), (17, 20), (32, 11), (128, 3), (640, 1), (5, 63),
                                        (0, 1), (-3, 1)])
def test_pump_code_rounds_halves_up_and_clips(gain, code):
    assert calibration.pump_code(gain) == code


def test_gain_from_the_counts_at_levels_10_and_22():
    bands = [50, 54, 58, 61, 66, 70, 74, 78]
    entry = calibration.calibrate(counter(bands, LEVELS_AROUND_14, gain_counts=(60, 92)))
    assert entry["code"] == 11 and entry["gain_counts"] == [60, 92]
    flat = calibration.calibrate(counter(bands, LEVELS_AROUND_14, gain_counts=(70, 70)))
    assert flat["code"] == 1 and flat["fail"]
    falling = calibration.calibrate(counter(bands, LEVELS_AROUND_14, gain_counts=(74, 58)))
    assert falling["code"] == 1 and falling["fail"]


def test_counts_saturate_and_must_be_whole():
    # 1500 and 2000 both read 1023, so the gain comes out flat
    bands = [50, 54, 58, 61, 66, 70, 74, 78]
    entry = calibration.calibrate(counter(bands, LEVELS_AROUND_14, gain_counts=(1500, 2000)))
    assert entry["gain_counts"] == [1023, 1023]
    assert entry["code"] == 1 and entry["fail"]
    with pytest.raises(ValueError):
        calibration.calibrate(counter([50.5] * 8, LEVELS_AROUND_14))
    with pytest.raises(ValueError):
        calibration.calibrate(counter([-1] * 8, LEVELS_AROUND_14))


def test_edges_are_whole_fb_periods_in_the_window():
    assert calibration.edges(900e6, 18, 64, REFERENCE) == 64
    assert calibration.edges(899.9e6, 18, 64, REFERENCE) == 63
    assert calibration.edges(450e6, 9, 256, REFERENCE) == 256
    assert calibration.edges(900e6, 9, 64, REFERENCE) == 128


# on ring curves

def band_curves(lift=None):
    """Straight bands, 1 GHz/V, 500 + 40 b MHz at 0.75 V; lift sets some bands' frequency there."""
    lift = lift or {}
    volts = [0.4, 1.0]
    curves = {}
    for band in range(8):
        centre = lift.get(band, 500e6 + 40e6 * band)
        curves[band] = (volts, [centre - 0.35e9, centre + 0.25e9])
    return curves


def dac(offset=0.0):
    p = synthetic()
    p["preset"].update({"vset0_v": 0.55, "step_v": 0.0125, "offset_v": offset})
    return p


def test_table_on_curves_with_a_known_band_code_and_level():
    # N = 12 (600 MHz): band 3 reaches it 0.2 of a step above level 14 (0.7275 V)
    curves = band_curves({3: 622.5e6})
    entry = calibration.table(curves, dac(), [12], REFERENCE)["12"]
    assert (entry["band"], entry["code"], entry["level"], entry["fail"]) == (3, 21, 14, False)
    assert entry["gain_counts"] == [58, 74]
    assert entry["vctrl"] == pytest.approx(0.7275)
    assert entry["kvco_hz_per_v"] == pytest.approx(1e9)
    assert entry["kvco_counted_hz_per_v"] == pytest.approx(16 * 12 * REFERENCE / (64 * 0.15))


def test_table_counts_at_the_driven_level_with_the_offset():
    # a driver 12 mV high puts the lock point at level 13.24, 12 mV low at 15.16
    curves = band_curves({band: 622.5e6 + (band - 3) * 400e6 for band in range(8)})
    assert calibration.table(curves, dac(), [12], REFERENCE)["12"]["level"] == 14
    assert calibration.table(curves, dac(0.012), [12], REFERENCE)["12"]["level"] == 13
    assert calibration.table(curves, dac(-0.012), [12], REFERENCE)["12"]["level"] == 15


def test_table_takes_the_upper_band_on_a_tie_and_the_lower_when_nearer():
    # 600 MHz at N = 12: band 2's count 62 and band 3's 67 put the lower one nearer
    assert calibration.table(band_curves({2: 590e6, 3: 630e6}), dac(), [12], REFERENCE)["12"]["band"] == 2
    # 62 and 66 tie, so the upper
    assert calibration.table(band_curves({2: 585e6, 3: 620e6}), dac(), [12], REFERENCE)["12"]["band"] == 3


def test_table_with_no_band_bracketing_n():
    # every band below 900 MHz at the middle level: band 7, locking high in the window
    curves = band_curves({7: 860e6})
    entry = calibration.table(curves, dac(), [18], REFERENCE)["18"]
    assert entry["band"] == 7
    assert entry["vctrl"] == pytest.approx(0.79)
    assert entry["level"] == 19 and entry["code"] == 31 and not entry["fail"]


def test_compared_bands_are_the_kept_one_and_the_one_below():
    assert calibration.compared_bands(band_curves({3: 622.5e6}), dac(), [12], REFERENCE) == {2, 3}
    assert calibration.compared_bands(band_curves(), dac(), [9], REFERENCE) == {0}


# shared level shift at a hop

def shifted(stored_from, stored_to):
    p = synthetic()
    table = copy.deepcopy(p["table"])
    table["18"]["level"] = stored_from
    table["14"]["level"] = stored_to
    return hop.target_level(p, table, 18, 14)


def test_level_shift_follows_the_running_entry():
    # the synthetic ring locks N = 18 at 0.75 V, which the refresh holds at level 16
    p = synthetic()
    assert hop.refreshed_level(p, p["table"], 18) == 16
    assert shifted(14, 17) == 19
    assert shifted(18, 17) == 15
    assert shifted(16, 17) == 17


def test_level_shift_saturates():
    assert shifted(13, 30) == 31
    assert shifted(19, 1) == 0
    assert shifted(16, 31) == 31 and shifted(16, 0) == 0


def test_no_level_shift_with_the_corners_own_table():
    p = synthetic()
    volts, frequency = p["ring"]["bands"]["6"]["vctrl"], p["ring"]["bands"]["6"]["f_hz"]
    curves = {band: (volts, list(np.asarray(frequency) + (band - 6) * 2e9)) for band in range(8)}
    table = calibration.table(curves, p, range(9, 19), REFERENCE)
    assert {entry["band"] for entry in table.values()} == {6}
    for a in table:
        assert hop.refreshed_level(p, table, int(a)) == table[a]["level"]
        for b in table:
            if a != b:
                assert hop.target_level(p, table, int(a), int(b)) == table[b]["level"]


def test_hop_presets_the_shifted_level(monkeypatch):
    p = synthetic()
    p["ring"]["bands"]["5"] = {"vctrl": [0.5, 1.0], "f_hz": [700e6 - 0.75e9, 700e6 + 0.75e9]}
    p["table"]["14"] = {"band": 5, "vctrl": 0.75, "kvco_hz_per_v": 3e9, "code": 8, "level": 17}
    p["table"]["18"]["level"] = 14
    levels = []
    original = hop.loop.Loop.controls

    def spy(self, **values):
        if "drive" in values and values["drive"] == 1:
            levels.append(values["level"])
        return original(self, **values)

    monkeypatch.setattr(hop.loop.Loop, "controls", spy)
    result = hop.hop(p, 18, 14)
    assert levels == [19]
    assert result.marks["level"] == 19
