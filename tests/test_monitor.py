import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measurement import monitor


# ideal comparator

def test_rising_edge_samples_high_once_the_strobe_is_past():
    strobes = [1.0, 2.0, 3.0, 4.0]
    edges = [2.5, 2.5, 2.5, 2.5]
    assert list(monitor.comparator_samples(strobes, edges, rising=True)) == [0, 0, 1, 1]


def test_falling_edge_samples_the_opposite():
    strobes = [1.0, 2.0, 3.0, 4.0]
    edges = [2.5, 2.5, 2.5, 2.5]
    assert list(monitor.comparator_samples(strobes, edges, rising=False)) == [1, 1, 0, 0]


def test_late_edge_keeps_the_sample_low():
    # the same strobe, one edge earlier and one later than it
    assert list(monitor.comparator_samples([5.0, 5.0], [4.0, 6.0], rising=True)) == [1, 0]


def test_comparator_refuses_bad_input():
    with pytest.raises(ValueError):
        monitor.comparator_samples([1.0, 2.0], [1.0], rising=True)
    with pytest.raises(ValueError):
        monitor.comparator_samples([], [], rising=True)
    with pytest.raises(ValueError):
        monitor.comparator_samples([1.0, float("nan")], [1.0, 1.0], rising=True)


# toggles

def test_toggles_count_every_change():
    assert monitor.toggles([0, 0, 1, 1]) == 1
    assert monitor.toggles([0, 1, 0, 1, 1]) == 3
    assert monitor.toggles([1, 0, 1, 0, 0]) == 3
    assert monitor.toggles([1, 1, 1]) == 0


def test_toggles_refuse_bad_samples():
    with pytest.raises(ValueError):
        monitor.toggles([0])
    with pytest.raises(ValueError):
        monitor.toggles([0, 2, 1])
    with pytest.raises(ValueError):
        monitor.toggles([[0, 1], [1, 0]])


# counting edge's high cycles

def test_high_cycles_reads_the_waveform_at_each_instant():
    t = np.array([0.0, 1.0, 1.1, 3.0, 3.1, 6.0])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    # high from 1.05 to 3.05: instants 2 and 3 fall inside, 1 and 4 outside
    assert monitor.high_cycles(t, v, [1.0, 2.0, 3.0, 4.0], 0.9) == 2
    assert monitor.high_cycles(t, v, [0.5, 5.0], 0.9) == 0


def test_high_cycles_refuses_bad_input():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.8, 0.0])
    with pytest.raises(ValueError):
        monitor.high_cycles(t, v, [3.0], 0.9)
    with pytest.raises(ValueError):
        monitor.high_cycles(t, v[:2], [0.5], 0.9)
    with pytest.raises(ValueError):
        monitor.high_cycles(t[::-1], v, [0.5], 0.9)
    with pytest.raises(ValueError):
        monitor.high_cycles(t, v, [], 0.9)


# resolution delay

def test_delays_after_the_latest_instant():
    delays = monitor.delays_after([0.0, 10.0, 20.0], [3.0, 12.0, 25.0, 10.0])
    assert list(delays) == pytest.approx([3.0, 2.0, 5.0, 0.0])
    assert monitor.delays_after([0.0, 10.0], []).size == 0


def test_delays_refuse_an_early_event_or_bad_instants():
    with pytest.raises(ValueError):
        monitor.delays_after([5.0, 10.0], [4.0])
    with pytest.raises(ValueError):
        monitor.delays_after([10.0, 5.0], [12.0])
    with pytest.raises(ValueError):
        monitor.delays_after([], [1.0])
    with pytest.raises(ValueError):
        monitor.delays_after([0.0, 1.0], [float("nan")])


def test_slowest_decision_in_either_order():
    instants = [0.0, 10.0, 20.0]
    assert monitor.slowest_decision(instants, [3.0, 16.0, 21.0]) == pytest.approx(6.0)
    assert monitor.slowest_decision(instants, [14.0, 27.0]) == pytest.approx(7.0)
    assert monitor.slowest_decision(instants, [27.0, 14.0]) == pytest.approx(7.0)


def test_slowest_decision_refuses_a_run_without_a_decision():
    with pytest.raises(ValueError):
        monitor.slowest_decision([0.0, 10.0], [])
    with pytest.raises(ValueError):
        monitor.slowest_decision([0.0, 10.0], [-1.0])
    with pytest.raises(ValueError):
        monitor.slowest_decision([0.0, 10.0], [float("nan")])


# threshold search

def test_step_threshold_of_a_clean_step():
    offsets = np.arange(10.0)
    rising = [0, 0, 0, 1, 1, 1, 1, 1, 1, 1]
    falling = [1, 1, 1, 1, 1, 1, 0, 0, 0, 0]
    assert monitor.step_threshold(offsets, rising, rising=True) == (2.5, 1.0)
    assert monitor.step_threshold(offsets, falling, rising=False) == (5.5, 1.0)


def test_step_threshold_splits_flicker_in_the_middle():
    offsets = np.arange(10.0)
    threshold, spread = monitor.step_threshold(offsets, [0, 0, 0, 1, 0, 1, 0, 1, 1, 1], rising=True)
    assert threshold == pytest.approx(4.5)
    assert spread == pytest.approx(5.0)


def test_step_threshold_refuses_a_step_the_wrong_way_or_none():
    offsets = np.arange(4.0)
    with pytest.raises(ValueError):
        monitor.step_threshold(offsets, [1, 1, 0, 0], rising=True)
    with pytest.raises(ValueError):
        monitor.step_threshold(offsets, [0, 0, 1, 1], rising=False)
    with pytest.raises(ValueError):
        monitor.step_threshold(offsets, [0, 0, 0, 0], rising=True)
    with pytest.raises(ValueError):
        monitor.step_threshold(offsets[::-1], [0, 0, 1, 1], rising=True)
    with pytest.raises(ValueError):
        monitor.step_threshold(offsets, [0, 1, 1], rising=True)


# expected count

def test_expected_toggles_without_jitter_is_one():
    offsets = np.arange(-20, 21) * 0.5 + 0.25
    assert monitor.expected_toggles(offsets, 1e-3) == pytest.approx(1.0, abs=1e-9)


def test_expected_toggles_for_one_strobe_on_the_edge():
    # p = 0, 1/2, 1: each of the two pairs differs with probability 1/2
    assert monitor.expected_toggles([-1e3, 0.0, 1e3], 1.0) == pytest.approx(1.0)


def test_expected_toggles_approach_the_linear_law():
    # 5 ps of jitter and 0.5 ps steps: 20 / sqrt(pi) = 11.28 toggles per edge
    offsets = np.arange(-200, 201) * 0.5
    expected = monitor.expected_toggles(offsets, 5.0)
    assert monitor.toggles_per_edge(5.0, 0.5) == pytest.approx(20 / math.sqrt(math.pi))
    assert expected == pytest.approx(11.28, abs=0.05)
    assert monitor.expected_toggles(offsets * 2, 10.0) == pytest.approx(expected, rel=1e-3)
    assert monitor.expected_toggles(np.arange(-400, 401) * 0.5, 10.0) == pytest.approx(
        2 * expected, rel=0.01)


def test_expected_toggles_match_the_comparator_on_random_edges():
    generator = np.random.default_rng(3)
    offsets = np.arange(-60, 61) * 0.5
    counts = [monitor.toggles(monitor.comparator_samples(
        offsets, generator.normal(0.0, 5.0, offsets.size), rising=True)) for _ in range(4000)]
    # about 3.3 sd a run, so 0.05 sd for the mean of 4000
    assert np.mean(counts) == pytest.approx(monitor.expected_toggles(offsets, 5.0), abs=0.2)


def test_expected_toggles_refuse_bad_input():
    with pytest.raises(ValueError):
        monitor.expected_toggles([0.0, 1.0], 0.0)
    with pytest.raises(ValueError):
        monitor.expected_toggles([0.0], 1.0)
    with pytest.raises(ValueError):
        monitor.toggles_per_edge(5.0, 0.0)


# line through zero

def test_slope_of_a_line_through_zero():
    assert monitor.slope_through_zero([5, 10, 20, 40], [11, 22, 44, 88]) == pytest.approx(2.2)
    # counts 1, 4 at levels 1, 2: (1 + 8) / (1 + 4)
    assert monitor.slope_through_zero([1, 2], [1, 4]) == pytest.approx(1.8)


def test_linearity_error_is_zero_on_a_line():
    assert monitor.linearity_error_pct([5, 10, 20, 40], [11, 22, 44, 88]) == pytest.approx(0.0)


def test_linearity_error_known_answer():
    # slope 1.8: line 1.8 and 3.6, departures 0.8 / 1.8 and 0.4 / 3.6
    assert monitor.linearity_error_pct([1, 2], [1, 4]) == pytest.approx(0.8 / 1.8 * 100)


def test_linearity_error_finds_the_worst_wherever_it_stands():
    levels = [5, 10, 20, 40]
    low = [13, 22, 44, 88]
    slope = (5 * 13 + 10 * 22 + 20 * 44 + 40 * 88) / 2125
    worst_low = (13 - 5 * slope) / (5 * slope) * 100
    middle = [11, 22, 50, 88]
    slope = (5 * 11 + 10 * 22 + 20 * 50 + 40 * 88) / 2125
    worst_middle = (50 - 20 * slope) / (20 * slope) * 100
    assert worst_low == pytest.approx(17.93, abs=0.01)
    assert worst_middle == pytest.approx(10.79, abs=0.01)
    for order in (slice(None), slice(None, None, -1)):
        assert monitor.linearity_error_pct(levels[order], low[order]) == pytest.approx(worst_low)
        assert monitor.linearity_error_pct(levels[order], middle[order]) == pytest.approx(
            worst_middle)


def test_linearity_error_refuses_bad_input():
    with pytest.raises(ValueError):
        monitor.linearity_error_pct([5, 10], [11])
    with pytest.raises(ValueError):
        monitor.linearity_error_pct([5], [11])
    with pytest.raises(ValueError):
        monitor.linearity_error_pct([0, 10], [1, 22])
    with pytest.raises(ValueError):
        monitor.linearity_error_pct([5, 10], [-11, -22])
    with pytest.raises(ValueError):
        monitor.linearity_error_pct([5, 10], [11, float("inf")])


# bench decks

def _bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "monitor.py"
    spec = importlib.util.spec_from_file_location("monitor_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def _pwl_points(deck, name):
    block = deck.split(f"{name} ")[1].split(")")[0]
    rows = [line.split() for line in block.splitlines() if line.startswith("+ ")]
    rows = [row for row in rows if len(row) == 3]
    return np.array([float(row[1]) for row in rows]), np.array([float(row[2]) for row in rows])


def _crossing_times(times, values, rising):
    middle = (values.max() + values.min()) / 2
    steps = np.nonzero((values[:-1] < middle) & (values[1:] > middle) if rising
                       else (values[:-1] > middle) & (values[1:] < middle))[0]
    return (times[steps] + times[steps + 1]) / 2


def test_bench_strobes_step_half_a_picosecond_and_cover_three_sigma():
    bench = _bench()
    runs = bench.beat_edges({True: -50e-12, False: -100e-12})
    assert len(runs) == 64
    first = runs[0]
    assert np.diff(first["strobes"]) == pytest.approx(8 / 900e6 + 0.5e-12, abs=1e-16)
    assert first["sweep"][0] == pytest.approx(-25e-12)
    assert first["sweep"][-1] == pytest.approx(25e-12)
    assert first["offsets"] == pytest.approx(-50e-12 + first["sweep"][first["span"]], abs=1e-18)
    assert runs[1]["offsets"] == pytest.approx(-100e-12 + runs[1]["sweep"][runs[1]["span"]], abs=1e-18)
    assert [run["rising"] for run in runs[:4]] == [True, False, True, False]
    assert [run["sweep"].size for run in runs[::16]] == [101, 161, 281, 521]


def test_bench_jitter_comes_from_seed_one_in_a_fixed_order():
    bench = _bench()
    numbers = bench.jitter_numbers()
    again = np.random.default_rng(1).standard_normal(numbers.size)
    assert numbers.ravel() == pytest.approx(again)
    run = bench.beat_edges({True: 0.0, False: 0.0})[16 * 3 + 5]
    assert run["level"] == 40
    cycle = run["span"].start + 7
    assert run["target"][7] - run["strobes"][7] + run["offsets"][7] == pytest.approx(
        40e-12 * numbers[3, 5, cycle, 0], abs=1e-18)
    assert run["opposite"][7] - run["strobes"][7] + run["offsets"][7] == pytest.approx(
        40e-12 * numbers[3, 5, cycle, 1] - 4 / 900e6, abs=1e-18)


def test_toggling_span_without_jitter():
    bench = _bench()
    sweep = -29.75e-12 + 0.5e-12 * np.arange(121)
    # strobes within 10 ps of the edge sit at 40 to 79, and two guards either side
    assert bench.toggling_span(sweep, np.zeros(121)) == slice(38, 82)


def test_toggling_span_follows_an_early_or_a_late_edge():
    bench = _bench()
    sweep = -29.75e-12 + 0.5e-12 * np.arange(121)
    early = np.zeros(121)
    early[5] = -25e-12
    assert bench.toggling_span(sweep, early) == slice(3, 82)
    late = np.zeros(121)
    late[115] = 25e-12
    assert bench.toggling_span(sweep, late) == slice(38, 118)
    # a spike at the very start keeps the first strobe
    early[0] = -40e-12
    assert bench.toggling_span(sweep, early).start == 0
    with pytest.raises(ValueError):
        bench.toggling_span(sweep, np.full(121, 1e-9))


def test_simulated_strobes_hold_every_toggle_of_the_sweep():
    bench = _bench()
    for run in bench.beat_edges({True: -50e-12, False: -100e-12}):
        sweep = monitor.comparator_samples(run["sweep"], run["sweep_jitter"], run["rising"])
        kept = monitor.comparator_samples(run["strobes"] - run["threshold"], run["target"], run["rising"])
        assert np.array_equal(kept, sweep[run["span"]])
        assert monitor.toggles(kept) == monitor.toggles(sweep)
        assert run["span"].stop - run["span"].start < run["sweep"].size


@pytest.mark.parametrize("rising", [True, False])
def test_bench_source_is_the_complement_of_d(monkeypatch, rising):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    bench = _bench()
    run = bench.plan(np.array([-1e-12, 0.0, 1e-12]), rising=rising,
                     target_jitter=np.array([2e-12, 0.0, -3e-12]))
    deck = bench.deck(run, "case", ".include header\n", 1.8)
    times, values = _pwl_points(deck, "Vdata")
    # d rises at each target edge of a rising run, so its source falls there
    assert _crossing_times(times, values, rising=not rising) == pytest.approx(
        run["target"], abs=1e-18)
    assert _crossing_times(times, values, rising=rising) == pytest.approx(
        run["opposite"], abs=1e-18)
    times, values = _pwl_points(deck, "Vstrobe")
    # clk rises at each strobe instant, so the strobe source falls there
    assert _crossing_times(times, values, rising=False) == pytest.approx(run["strobes"], abs=1e-18)


def test_bench_refuses_to_run_without_signoff():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/monitor.py"], env=environment,
                            cwd=Path(__file__).resolve().parents[1], capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
