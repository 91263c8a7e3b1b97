import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from measurement import ripple

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CARRIER = 900e6
RIPPLE = 1e6


def fm_edges(deviations, span=2.2e-6, start=0.0, carrier=CARRIER, drift=0.0):
    """Rising edges of a clock whose frequency is carrier + sum of a_h cos + b_h sin at
    h times RIPPLE, with time from start; deviations is [(a_1, b_1), (a_2, b_2), ...].

    drift adds a frequency ramp of that many Hz a second. The edges solve
    cycles(t) = k by Newton's method, cycles being the frequency's exact integral.
    """
    def cycles(t):
        angle = 2 * np.pi * RIPPLE * (t - start)
        total = carrier * t + drift * t ** 2 / 2
        for harmonic, (a, b) in enumerate(deviations, start=1):
            omega = 2 * np.pi * harmonic * RIPPLE
            total += (a * np.sin(harmonic * angle) + b * (1 - np.cos(harmonic * angle))) / omega
        return total

    def frequency(t):
        angle = 2 * np.pi * RIPPLE * (t - start)
        total = carrier + drift * t
        for harmonic, (a, b) in enumerate(deviations, start=1):
            total += a * np.cos(harmonic * angle) + b * np.sin(harmonic * angle)
        return total

    count = np.arange(int(cycles(span)))
    times = count / carrier
    for _ in range(30):
        times = times - (cycles(times) - count) / frequency(times)
    return times + 0.137e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("ripple_bench", ROOT / "benches" / "ripple.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# known deviation

@pytest.mark.parametrize("deviation", [0.9e6, 2.7e6, -2.7e6, -0.9e6])
def test_sine_deviation_is_read_with_its_sign(deviation):
    result = ripple.frequency_deviation(fm_edges([(0.0, deviation)]), RIPPLE)
    assert result["mean_hz"] == pytest.approx(CARRIER, rel=1e-6)
    assert result["peak_pct"] == pytest.approx(100 * abs(deviation) / CARRIER, rel=1e-3)
    assert result["peak_hz"] == pytest.approx(abs(deviation), rel=1e-3)
    assert result["in_phase_hz"] == pytest.approx(deviation, rel=1e-3)
    assert result["up_pct"] == pytest.approx(result["down_pct"], rel=1e-3)
    assert result["periods"] == 2


def test_twice_the_deviation_reads_twice():
    once = ripple.frequency_deviation(fm_edges([(1.2e6, 0.0)]), RIPPLE)["peak_pct"]
    twice = ripple.frequency_deviation(fm_edges([(2.4e6, 0.0)]), RIPPLE)["peak_pct"]
    assert once == pytest.approx(100 * 1.2e6 / CARRIER, rel=1e-3)
    assert twice == pytest.approx(2 * once, rel=1e-3)


def test_cosine_deviation_is_not_in_phase():
    result = ripple.frequency_deviation(fm_edges([(1.5e6, 0.0)]), RIPPLE)
    assert abs(result["in_phase_hz"]) < 1e3
    assert result["amplitudes_hz"][0] == pytest.approx(1.5e6, rel=1e-3)


# worst of the two sides

# a cos(x) + b cos(2x) is a c + b (2 c^2 - 1) with c = cos(x), so its extremes lie at
# c = -1, c = 1 and, when inside, c = -a / (4 b)
def second_harmonic_peaks(a, b):
    candidates = [-1.0, 1.0] + ([-a / (4 * b)] if abs(a) < 4 * abs(b) else [])
    values = [a * c + b * (2 * c ** 2 - 1) for c in candidates]
    return max(values), -min(values)


@pytest.mark.parametrize("a, b", [(1.0e6, 0.3e6), (1.0e6, -0.3e6), (0.6e6, 1.8e6), (0.6e6, -1.8e6)])
def test_unequal_sides_pick_the_larger(a, b):
    above, below = second_harmonic_peaks(a, b)
    assert abs(above - below) > 0.1e6
    result = ripple.frequency_deviation(fm_edges([(a, 0.0), (b, 0.0)]), RIPPLE)
    assert result["up_pct"] == pytest.approx(100 * above / CARRIER, rel=1e-3)
    assert result["down_pct"] == pytest.approx(100 * below / CARRIER, rel=1e-3)
    assert result["peak_pct"] == pytest.approx(100 * max(above, below) / CARRIER, rel=1e-3)


def test_unequal_sides_in_both_orders():
    up = ripple.frequency_deviation(fm_edges([(1.0e6, 0.0), (0.3e6, 0.0)]), RIPPLE)
    down = ripple.frequency_deviation(fm_edges([(-1.0e6, 0.0), (-0.3e6, 0.0)]), RIPPLE)
    assert up["up_pct"] > 1.3 * up["down_pct"]
    assert down["down_pct"] > 1.3 * down["up_pct"]
    assert up["peak_pct"] == pytest.approx(100 * 1.3e6 / CARRIER, rel=1e-3)
    assert down["peak_pct"] == pytest.approx(up["peak_pct"], rel=1e-3)


def test_third_harmonic_is_fitted():
    result = ripple.frequency_deviation(fm_edges([(0.0, 0.0), (0.0, 0.0), (0.0, 0.8e6)]), RIPPLE)
    assert result["amplitudes_hz"] == pytest.approx([0.0, 0.0, 0.8e6], abs=1e3)
    assert result["peak_hz"] == pytest.approx(0.8e6, rel=1e-3)


# window

def test_fit_starts_at_the_given_time():
    # ripple from 300 ns: before it the clock has a 5 MHz offset that must not count
    start = 300.3e-9
    rippled = fm_edges([(0.0, 1.8e6)], span=2.5e-6, start=start)
    early = np.arange(0, int(start * (CARRIER + 5e6))) / (CARRIER + 5e6)
    edges = np.concatenate((early, rippled[rippled > early[-1] + 0.5 / CARRIER]))
    result = ripple.frequency_deviation(edges, RIPPLE, start=start)
    assert result["in_phase_hz"] == pytest.approx(1.8e6, rel=1e-3)
    assert result["mean_hz"] == pytest.approx(CARRIER, rel=1e-5)


def test_drift_stays_out_of_the_deviation():
    # 0.05% of drift over the window, against a 0.1% deviation
    result = ripple.frequency_deviation(fm_edges([(0.0, 0.9e6)], drift=0.45e6 / 2e-6), RIPPLE)
    assert result["peak_hz"] == pytest.approx(0.9e6, rel=1e-3)
    assert result["drift_ppm"] == pytest.approx(500, rel=1e-2)


def test_cycle_frequency_of_known_edges():
    middle, frequency = ripple.cycle_frequencies([0.0, 1e-9, 3e-9])
    assert middle == pytest.approx([0.5e-9, 2e-9])
    assert frequency == pytest.approx([1e9, 0.5e9])


# garbled input

def test_too_few_edges_raise():
    with pytest.raises(ValueError):
        ripple.frequency_deviation([1e-9], RIPPLE)
    with pytest.raises(ValueError):
        ripple.frequency_deviation(np.arange(40) * 50e-9, RIPPLE)


def test_one_ripple_period_is_too_short():
    with pytest.raises(ValueError, match="whole ripple periods"):
        ripple.frequency_deviation(fm_edges([(0.0, 0.9e6)], span=1.9e-6), RIPPLE)


def test_swapped_edges_raise():
    edges = fm_edges([(0.0, 0.9e6)])
    edges[[100, 101]] = edges[[101, 100]]
    with pytest.raises(ValueError):
        ripple.frequency_deviation(edges, RIPPLE)


@pytest.mark.parametrize("change", ["drop", "add"])
def test_missing_or_extra_edge_raises(change):
    edges = fm_edges([(0.0, 0.9e6)])
    edges = np.delete(edges, 700) if change == "drop" else np.insert(edges, 700, edges[699] + 0.3e-9)
    with pytest.raises(ValueError, match="missing or extra"):
        ripple.frequency_deviation(edges, RIPPLE)


def test_not_a_number_raises():
    edges = fm_edges([(0.0, 0.9e6)])
    edges[500] = np.nan
    with pytest.raises(ValueError):
        ripple.frequency_deviation(edges, RIPPLE)


@pytest.mark.parametrize("frequency", [0.0, -1e6, np.nan])
def test_bad_ripple_frequency_raises(frequency):
    with pytest.raises(ValueError):
        ripple.frequency_deviation(fm_edges([(0.0, 0.9e6)]), frequency)


def test_start_before_the_edges_raises():
    edges = fm_edges([(0.0, 0.9e6)])
    with pytest.raises(ValueError):
        ripple.frequency_deviation(edges + 10e-9, RIPPLE, start=0.0)


# vreg ripple

def test_cycle_means_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    middle, mean = ripple.cycle_means(time, 2 * time / 1e-9, [1.05e-9, 3.05e-9, 7.3e-9])
    assert mean == pytest.approx(2 * middle / 1e-9, rel=1e-9)


def test_wave_ripple_leaves_the_switching_out():
    time = np.arange(0, 2.3e-6, 20e-12)
    edges = fm_edges([(0.0, 0.0)], span=2.3e-6)
    edges = edges[edges < time[-1]]
    # 0.4 mVpp at 1 MHz under 14 mVpp at the clock
    wave = 1.0 + 0.2e-3 * np.sin(2 * np.pi * RIPPLE * (time - 0.2e-6)) + 7e-3 * np.sin(2 * np.pi * CARRIER * time)
    assert ripple.wave_ripple(time, wave, edges, RIPPLE, 0.2e-6) == pytest.approx(0.4e-3, rel=1e-2)


# bench

@pytest.fixture(scope="module")
def bench():
    return load_bench()


def clock_waves(bench, deviation, vdd=1.8, carrier=CARRIER, stop_at=None):
    """clk_out of a clock that holds its frequency until the ripple starts, then moves by
    deviation x sin(2 pi 1 MHz (t - start)); vreg flat. stop_at freezes clk_out."""
    stop = bench.RIPPLE_START + bench.PERIODS / RIPPLE + bench.TAIL
    edges = fm_edges([(0.0, deviation)], span=stop, start=bench.RIPPLE_START, carrier=carrier)
    flat = fm_edges([], span=stop, carrier=carrier)
    count = min(edges.size, flat.size)
    edges = np.where(edges[:count] < bench.RIPPLE_START, flat[:count], edges[:count])
    time = np.arange(0, stop, 10e-12)
    rises = np.searchsorted(edges, time, side="right")
    phase = np.clip((time - edges[np.clip(rises - 1, 0, None)]) * carrier, 0, 1)
    wave = np.where(phase < 0.5, vdd, 0.0)
    if stop_at is not None:
        wave[time > stop_at] = 0.0
    return {"time": time, "v(clk_out)": wave, "v(vreg)": np.full(time.size, 1.02)}, stop


def test_bench_reads_a_known_deviation(bench):
    waves, stop = clock_waves(bench, -1.8e6)
    figures = bench.figures_from(waves, 1.8, 6, 0.73, stop)
    assert figures["fdev_pct"] == pytest.approx(0.2, rel=1e-2)
    assert figures["fdev_mhz"] == pytest.approx(1.8, rel=1e-2)
    assert figures["fdev_in_phase_mhz"] == pytest.approx(-1.8, rel=1e-2)
    assert figures["f_unrippled_mhz"] == pytest.approx(900, rel=1e-4)


def test_bench_fails_when_the_ring_stops(bench):
    waves, stop = clock_waves(bench, 0.9e6, stop_at=1.3e-6)
    with pytest.raises(bench.spice.SimulationError, match="stops"):
        bench.figures_from(waves, 1.8, 6, 0.73, stop)


def test_bench_fails_when_the_ring_never_runs(bench):
    waves, stop = clock_waves(bench, 0.9e6)
    waves["v(clk_out)"] = np.zeros_like(waves["time"])
    with pytest.raises(bench.spice.SimulationError, match="not oscillating"):
        bench.figures_from(waves, 1.8, 6, 0.73, stop)


@pytest.mark.parametrize("carrier", [790e6, 1000e6])
def test_bench_fails_off_the_lock_point(bench, carrier):
    waves, stop = clock_waves(bench, 0.9e6, carrier=carrier)
    with pytest.raises(bench.spice.SimulationError, match="no longer fits"):
        bench.figures_from(waves, 1.8, 6, 0.73, stop)


def test_lock_point_of_the_stored_table(bench):
    stored = json.loads((ROOT / "model" / "params" / "tt.json").read_text())["table"]["18"]
    assert bench.lock_point(ROOT / "model" / "params" / "tt.json") == (stored["band"], stored["vctrl"])


@pytest.mark.parametrize("name", ["ripple_params_no_n18.json", "ripple_params_garbled.json",
                                  "ripple_params_no_vctrl.json"])
def test_lock_point_missing_or_garbled_fails(bench, name):
    with pytest.raises(ValueError):
        bench.lock_point(CASES / name)


def test_unknown_corner_fails(bench):
    with pytest.raises(ValueError):
        bench.params_path("xx")
    with pytest.raises(ValueError):
        bench.params_path("")


def test_missing_supply_voltage_fails(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(ValueError):
        bench.corner_vdd()


SUPPLY_LINES = """Vdd_reg vdd_reg 0 1.71
Vdd_clk vdd_clk 0 1.71
Vband0 band0_drive 0 1.71
Vband1 band1_drive 0 0.0
Vdd_bias vdd_bias 0 dc 1.71
Vdd vdd 0 1.71
Vctrl vctrl 0 0.8138
Vring vreg_out vreg 0
"""


def test_every_source_at_vdd_carries_the_ripple(bench):
    text, nodes = bench.rippled(SUPPLY_LINES, 1.71)
    assert sorted(nodes) == ["band0_drive", "vdd", "vdd_bias", "vdd_clk", "vdd_reg"]
    assert text.count("sin(1.71 0.025 1e+06 ") == 5
    assert "Vctrl vctrl 0 0.8138" in text and "Vband1 band1_drive 0 0.0" in text


class FakeRing:
    def __init__(self, lines):
        self.lines = lines

    def circuit(self, vdd, band, vctrl_source, root_cell=True):
        return self.lines + vctrl_source + "\n"


def test_deck_without_a_supply_fails(bench):
    with pytest.raises(bench.spice.SimulationError, match="vdd_clk"):
        bench.deck(FakeRing(SUPPLY_LINES.replace("Vdd_clk vdd_clk 0 1.71\n", "")), 1.71, 6, 0.8138)


def test_deck_runs_two_ripple_periods_after_the_start(bench):
    text, stop = bench.deck(FakeRing(SUPPLY_LINES), 1.71, 6, 0.8138)
    assert stop >= bench.RIPPLE_START + 2 / RIPPLE
    assert "Vctrl vctrl 0 0.8138" in text
