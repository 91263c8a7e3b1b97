"""The transistor hop bench's trace, settling read, levels and pin schedule."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("hop_whole", Path(__file__).resolve().parents[1] / "benches" / "hop_whole.py")
hop_whole = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hop_whole)

TARGET = 650e6


def test_trace_counts_output_edges_over_each_feedback_period():
    output = np.arange(0, 400) / 650e6
    feedback = output[::13][:20]
    times, frequency = hop_whole.frequency_trace(feedback, output, request=feedback[0])
    assert np.allclose(frequency, 650e6, rtol=1e-9)
    assert times[0] == pytest.approx(13 / 650e6)


def test_trace_of_a_clock_at_twice_the_rate_reads_twice_the_frequency():
    output = np.arange(0, 800) / 1300e6
    feedback = output[::26][:20]
    _, frequency = hop_whole.frequency_trace(feedback, output, request=0.0)
    assert np.allclose(frequency, 1300e6, rtol=1e-9)


def test_settling_is_the_end_of_the_last_period_outside_the_tolerance():
    times = np.array([0.1, 0.2, 0.3, 0.4, 0.5]) * 1e-6
    # inside, outside high, outside low, inside, inside
    frequency = TARGET * np.array([1.0005, 1.002, 0.998, 1.0009, 0.9995])
    assert hop_whole.settle_after(times, frequency, TARGET) == pytest.approx(0.3e-6)


def test_settling_reads_either_sign_and_either_order():
    times = np.array([0.1, 0.2, 0.3, 0.4]) * 1e-6
    low_then_high = TARGET * np.array([0.99, 1.01, 1.0, 1.0])
    high_then_low = TARGET * np.array([1.01, 0.99, 1.0, 1.0])
    assert hop_whole.settle_after(times, low_then_high, TARGET) == pytest.approx(0.2e-6)
    assert hop_whole.settle_after(times, high_then_low, TARGET) == pytest.approx(0.2e-6)


def test_a_trace_inside_throughout_settles_at_once():
    times = np.array([0.1, 0.2]) * 1e-6
    assert hop_whole.settle_after(times, TARGET * np.ones(2), TARGET) == 0.0


@pytest.mark.parametrize("frequency", [np.array([TARGET, TARGET * 1.01]), np.array([]), np.array([np.nan, TARGET])])
def test_an_unsettled_empty_or_garbled_trace_raises(frequency):
    times = np.arange(1, frequency.size + 1) * 1e-7
    with pytest.raises(ValueError):
        hop_whole.settle_after(times, frequency, TARGET)


def test_each_bus_bit_follows_its_change_node_with_the_right_sense():
    # 18 = P 9, s 0 to 13 = P 6, s 1
    assert hop_whole.divider_bits(18) == (9, 0)
    assert hop_whole.divider_bits(13) == (6, 1)
    kinds = hop_whole.pin_values(9, 6, 4)
    assert kinds == ["fall", "rise", "rise", "fall"]
    lines = hop_whole.driven_pins(["p0", "p1"], kinds[:2], "go", "go_n")
    assert lines == ["xp0_driver go_n 0 0 vbench vbench p0 sky130_fd_sc_hd__buf_2",
                     "xp1_driver go 0 0 vbench vbench p1 sky130_fd_sc_hd__buf_2"]
    held = hop_whole.driven_pins(["band0", "band1"], ["high", "low"], "go", "go_n")
    assert held[0].startswith("xband0_driver vbench ") and held[1].startswith("xband1_driver 0 ")
    assert hop_whole.pin_values(5, 5, 3) == ["high", "low", "high"]


def test_every_control_pin_is_driven_by_one_kit_buffer():
    start = {"n": 18, "band": 7, "code": 20, "level": 14}
    target = {"n": 13, "band": 5, "code": 22, "level": 19}
    lines = hop_whole.controls(start, target).splitlines() + hop_whole.hop_logic(1.71, 1e-6, 2e-7)
    pins = (["en", "mon_en", "strobe", "half", "s", "cal", "boost", "acq", "drive"]
            + [f"p{bit}" for bit in range(4)] + [f"band{bit}" for bit in range(3)]
            + [f"code{bit}" for bit in range(6)] + [f"level{bit}" for bit in range(5)])
    for pin in pins:
        drivers = [line for line in lines if line.split()[-2:-1] == [pin]]
        assert len(drivers) == 1 and drivers[0].endswith("sky130_fd_sc_hd__buf_2"), pin
    assert not [line for line in lines if line[:1] in "ERV" and line.split()[1] in pins]


def test_level_bits_change_with_the_request():
    start = {"n": 18, "band": 7, "code": 20, "level": 14}
    target = {"n": 13, "band": 5, "code": 22, "level": 19}
    lines = hop_whole.controls(start, target).splitlines()
    # 14 = 01110, 19 = 10011
    sources = {line.split()[-2]: line.split()[1] for line in lines if line.startswith("xlevel")}
    assert sources == {"level0": "request", "level1": "vbench", "level2": "request_n",
                       "level3": "request_n", "level4": "request"}
