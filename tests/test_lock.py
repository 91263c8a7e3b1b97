import math

import pytest

from measurement import lock

N = 18
COUNTS = [N] * 10


# bit order and pump code

def test_code_10_bits():
    levels = lock.control_levels([0, 0, 0], 10, 0, 0)
    assert [levels[f"code{index}"] for index in range(6)] == [0, 1, 0, 1, 0, 0]


def test_divider_9_bits():
    levels = lock.control_levels([0, 0, 0], 1, 9, 0)
    assert [levels[f"p{index}"] for index in range(4)] == [1, 0, 0, 1]


def test_bits_reject_overflow():
    with pytest.raises(ValueError):
        lock.bits(64, 6)


def test_control_sources_levels():
    lines = lock.control_sources(1.8, [1, 0, 1], 10, 9, 0).splitlines()
    assert "Vcode1 code1_drive 0 1.8" in lines
    assert "Vcode0 code0_drive 0 0.0" in lines
    assert "Vband1 band1_drive 0 0.0" in lines
    assert "Rp3 p3_drive p3 100" in lines


def test_control_sources_code_written_late():
    lines = lock.control_sources(1.8, [1, 0, 1], 10, 9, 0, code_from=50e-9).splitlines()
    code3 = next(line for line in lines if line.startswith("Vcode3 "))
    assert "pwl(0 0 5.000000e-08 0 5.010000e-08 1.8)" in code3
    assert "Vcode0 code0_drive 0 0.0" in lines


def test_preset_level_on_a_measured_dac():
    assert lock.preset_level(0.75, 0.55, 0.0125) == 16
    assert lock.preset_level(0.7563, 0.55, 0.0125) == 17
    assert lock.preset_level(0.7562, 0.55, 0.0125) == 16
    # ss's DAC: 0.4757 V at level 0, 15.32 mV a step
    assert lock.preset_level(0.69, 0.4757, 0.01532) == 14
    assert lock.preset_level(0.40, 0.55, 0.0125) == 0
    assert lock.preset_level(1.20, 0.55, 0.0125) == 31
    for step in (-0.0125, 0.0):
        with pytest.raises(ValueError):
            lock.preset_level(0.75, 0.55, step)
    with pytest.raises(ValueError):
        lock.preset_level(0.75, float("nan"), 0.0125)


def test_preset_level_nearest_tap():
    assert lock.preset_level(0.55) == 0
    assert lock.preset_level(0.7240) == 14
    assert lock.preset_level(0.7185) == 13
    assert lock.preset_level(0.6890) == 11


def test_preset_level_held_to_the_dac():
    assert lock.preset_level(0.40) == 0
    assert lock.preset_level(1.20) == 31
    with pytest.raises(ValueError):
        lock.preset_level(math.nan)


def test_control_sources_preset_idle_at_its_level():
    lines = lock.control_sources(1.8, [1, 0, 1], 10, 9, 0, level=22).splitlines()
    assert [f"Vlevel{index} level{index}_drive 0 {1.8 * bit}" in lines
            for index, bit in enumerate([0, 1, 1, 0, 1])] == [True] * 5
    for pin in ("drive", "half", "boost", "acq", "cal"):
        assert f"V{pin} {pin}_drive 0 0.0" in lines
    assert not any(line.startswith("Vhold") for line in lines)


def test_pump_code_known_answers():
    assert lock.pump_code(2.98e9, 18) == 10
    assert lock.pump_code(1e9, 18) == 30
    assert lock.pump_code(1e9, 9) == 15


def test_pump_code_rejects():
    for kvco in (0.0, -1e9, math.nan):
        with pytest.raises(ValueError):
            lock.pump_code(kvco, 18)
    with pytest.raises(ValueError):
        lock.pump_code(0.1e9, 18)


# filter charge

def test_filter_charge_known_answer():
    # 0.2 mV on C1 and 1 mV on vctrl: 10 fC + 1.5 fC
    assert lock.filter_charge(0.7, 0.7002, 0.7, 0.701) == pytest.approx(11.5e-15, rel=1e-9)
    assert lock.filter_charge(0.7002, 0.7, 0.701, 0.7) == pytest.approx(-11.5e-15, rel=1e-9)


def test_filter_charge_rejects_non_finite():
    with pytest.raises(ValueError):
        lock.filter_charge(0.7, math.nan, 0.7, 0.7)


# check verdict

def test_late_start_positive_charge_passes():
    assert lock.judge_check(COUNTS, N, 300e-12, 5e-15) == []


def test_early_start_negative_charge_passes():
    assert lock.judge_check(COUNTS, N, -300e-12, -5e-15) == []


def test_swapped_sign_fails():
    assert lock.judge_check(COUNTS, N, 300e-12, -5e-15)
    assert lock.judge_check(COUNTS, N, -300e-12, 5e-15)


def test_zero_charge_fails():
    assert lock.judge_check(COUNTS, N, 300e-12, 0.0)


def test_count_short_by_one_fails():
    counts = COUNTS[:4] + [N - 1] + COUNTS[5:]
    failures = lock.judge_check(counts, N, 300e-12, 5e-15)
    assert len(failures) == 1 and "counts" in failures[0]


def test_start_too_close_raises():
    with pytest.raises(ValueError):
        lock.judge_check(COUNTS, N, 50e-12, 5e-15)


@pytest.mark.parametrize("counts, offset, charge", [
    ([], 300e-12, 5e-15),
    (COUNTS, math.nan, 5e-15),
    (COUNTS, 300e-12, math.inf),
    (COUNTS[:9] + [math.nan], 300e-12, 5e-15),
])
def test_missing_or_non_finite_fails(counts, offset, charge):
    with pytest.raises(ValueError):
        lock.judge_check(counts, N, offset, charge)


# aligned window

def test_aligned_window():
    assert lock.aligned([10e-12, -90e-12, 40e-12], 100e-12)
    assert not lock.aligned([10e-12, -120e-12, 40e-12], 100e-12)
    assert not lock.aligned([120e-12, 10e-12], 100e-12)
    with pytest.raises(ValueError):
        lock.aligned([], 100e-12)
