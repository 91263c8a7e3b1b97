import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measurement import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "preset"
sys.path.insert(0, str(ROOT / "tests"))
from test_spice import write_binary_raw  # noqa: E402


def load():
    spec = importlib.util.spec_from_file_location("preset_bench", ROOT / "benches" / "preset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


preset = load()
TAU = 12e-9
EDGE = 20e-9


def exponential(start, final, tau=TAU, edge=EDGE, stop=400e-9, points=4001):
    time = np.linspace(0, stop, points)
    wave = np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))
    return time, wave


# settling time

@pytest.mark.parametrize("start, final", [(0.70, 0.55), (0.80, 0.95)])
def test_an_exponential_settles_at_tau_log_of_step_over_band(start, final):
    time, wave = exponential(start, final)
    expected = TAU * math.log(abs(final - start) / preset.SETTLE_BAND)
    assert preset.settling_time(time, wave, EDGE) == pytest.approx(expected, rel=2e-3)


def test_a_late_excursion_sets_the_time():
    time, wave = exponential(0.70, 0.55)
    bump = (time > 150e-9) & (time < 160e-9)
    wave = wave + np.where(bump, -3e-3, 0.0)
    assert preset.settling_time(time, wave, EDGE) == pytest.approx(160e-9 - EDGE, abs=0.2e-9)


def test_the_time_counts_from_the_edge():
    time, wave = exponential(0.80, 0.95)
    early = preset.settling_time(time, wave, EDGE)
    assert preset.settling_time(time, wave, EDGE - 5e-9) == pytest.approx(early + 5e-9, rel=1e-6)


def test_a_wave_still_moving_at_the_end_is_refused():
    time, wave = exponential(0.80, 0.95, tau=200e-9)
    with pytest.raises(ValueError, match="still moving"):
        preset.settling_time(time, wave, EDGE)


def test_a_known_final_value_is_used_and_must_be_reached():
    time, wave = exponential(0.70, 0.55)
    # nr ends 1 mV above the given final value, so it enters the band 1 mV later
    expected = TAU * math.log(0.15 / (preset.SETTLE_BAND - 1e-3))
    assert preset.settling_time(time, wave, EDGE, final=0.549) == pytest.approx(expected, rel=2e-3)
    with pytest.raises(ValueError, match="final value"):
        preset.settling_time(time, wave, EDGE, final=0.545)
    with pytest.raises(ValueError):
        preset.settling_time(time, wave, EDGE, final=float("nan"))


def test_a_wave_that_never_stepped_is_refused():
    time = np.linspace(0, 400e-9, 401)
    with pytest.raises(ValueError, match="no step"):
        preset.settling_time(time, np.full_like(time, 0.75), EDGE)


@pytest.mark.parametrize("spoil", ["nan", "short", "backwards", "late edge", "unequal"])
def test_garbled_waves_are_refused(spoil):
    time, wave = exponential(0.70, 0.55)
    edge = EDGE
    if spoil == "nan":
        wave[100] = np.nan
    elif spoil == "short":
        time, wave = time[:2], wave[:2]
    elif spoil == "backwards":
        time = time[::-1].copy()
    elif spoil == "late edge":
        edge = time[-1]
    elif spoil == "unequal":
        wave = wave[:-1]
    with pytest.raises(ValueError):
        preset.settling_time(time, wave, edge)


def test_rising_edge_is_interpolated_and_needed():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    assert preset.rising_edge(time, np.array([0, 0, 1.8, 1.8]), 0.9) == pytest.approx(1.5e-9)
    with pytest.raises(ValueError):
        preset.rising_edge(time, np.array([1.8, 1.8, 0, 0]), 0.9)


# vset's wobble with drive low

def idle_wave(amplitude=0.25e-3, after=(), stop=660e-9, points=6601):
    """vset settling after each edge with tau 8 ns, plus a 125 ns sine of amplitude for 310 ns
    from each time listed in after."""
    time = np.linspace(0, stop, points)
    wave = np.full_like(time, 0.7297)
    for edge, step in zip(preset.IDLE_EDGES, (12.85e-3, -12.85e-3)):
        wave = wave + np.where(time >= edge, step * (1 - np.exp(-(time - edge) / 8e-9)), 0.0)
    for edge in after:
        ringing = (time >= edge) & (time < edge + 310e-9)
        wave = wave + np.where(ringing, amplitude * np.sin(2 * np.pi * (time - edge) / 125e-9), 0.0)
    return time, wave


def test_a_ring_has_twice_its_amplitude_as_wobble():
    time, wave = idle_wave(after=preset.IDLE_EDGES)
    up, down = preset.window_wobble(time, wave, preset.IDLE_EDGES)
    assert up == pytest.approx(0.5e-3, rel=2e-3) and down == pytest.approx(0.5e-3, rel=2e-3)
    time, wave = idle_wave(amplitude=0.5e-3, after=preset.IDLE_EDGES)
    assert preset.window_wobble(time, wave, preset.IDLE_EDGES)[0] == pytest.approx(1e-3, rel=2e-3)


def test_a_settled_tap_has_almost_no_wobble():
    time, wave = idle_wave()
    # the 8 ns tail has 12.85 mV x exp(-12.5) left at 100 ns
    assert max(preset.window_wobble(time, wave, preset.IDLE_EDGES)) < 1e-7


def test_each_edge_gets_its_own_window_in_order():
    first, second = preset.IDLE_EDGES
    for after, expected in (((second,), [0.0, 0.5e-3]), ((first,), [0.5e-3, 0.0])):
        time, wave = idle_wave(after=after)
        found = preset.window_wobble(time, wave, preset.IDLE_EDGES)
        assert found == pytest.approx(expected, abs=2e-6)
    # a ring that starts after the second edge's window but before the run's end
    time, wave = idle_wave(after=(second + 305e-9,))
    assert max(preset.window_wobble(time, wave, preset.IDLE_EDGES)) < 1e-6


def test_the_window_counts_from_the_edge():
    time = np.linspace(0, 660e-9, 6601)
    _, second = preset.IDLE_EDGES
    for start, stop, inside in ((40e-9, 60e-9, False), (140e-9, 160e-9, True), (305e-9, 315e-9, False)):
        wave = np.where((time > second + start) & (time < second + stop), 0.75 + 1e-3, 0.75)
        found = preset.window_wobble(time, wave, (second,))[0]
        assert found == pytest.approx(1e-3 if inside else 0.0, abs=1e-9)


@pytest.mark.parametrize("spoil", ["nan", "short", "backwards", "unequal", "late edge", "no edges",
                                   "empty window", "sparse"])
def test_garbled_idle_waves_are_refused(spoil):
    time, wave = idle_wave()
    edges, window = preset.IDLE_EDGES, preset.IDLE_WINDOW
    if spoil == "nan":
        wave[3000] = np.nan
    elif spoil == "short":
        time, wave = time[:2], wave[:2]
    elif spoil == "backwards":
        time = time[::-1].copy()
    elif spoil == "unequal":
        wave = wave[:-1]
    elif spoil == "late edge":
        edges = (20e-9, 400e-9)
    elif spoil == "no edges":
        edges = ()
    elif spoil == "empty window":
        window = (300e-9, 100e-9)
    elif spoil == "sparse":
        time, wave = np.array([0.0, 200e-9, 660e-9]), np.array([0.73, 0.74, 0.73])
    with pytest.raises(ValueError):
        preset.window_wobble(time, wave, edges, window)


def idle_raw(path, stop=660e-9, vset_shift=0.0):
    time, wave = idle_wave(after=(preset.IDLE_EDGES[1],), stop=stop, points=round(stop / 0.1e-9) + 1)
    write_binary_raw(path, ["time", "v(vset)", "v(xpreset.vdrv)"],
                     list(zip(time, wave + vset_shift, wave - 2e-3)))


def test_the_idle_run_is_read_from_its_raw_file(tmp_path):
    idle_raw(tmp_path / "idle.raw")
    up, down = preset.read_idle(tmp_path)
    assert up == pytest.approx(0.0, abs=1e-6) and down == pytest.approx(0.5e-3, rel=2e-3)


def test_a_missing_short_or_false_idle_raw_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        preset.read_idle(tmp_path)
    idle_raw(tmp_path / "idle.raw", stop=600e-9)
    with pytest.raises(spice.SimulationError, match="ends"):
        preset.read_idle(tmp_path)
    idle_raw(tmp_path / "idle.raw", vset_shift=-0.6)
    with pytest.raises(spice.SimulationError, match="false solution"):
        preset.read_idle(tmp_path)


def test_the_idle_deck_steps_15_to_16_and_back_with_nr_on_vset(monkeypatch, tmp_path):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / f"{key}.spice").write_text("* stand-in\n")
        monkeypatch.setenv(key, str(tmp_path / f"{key}.spice"))
    deck = preset.idle_deck(1.8)
    assert deck.count(" preset\n") == 1
    assert "Eforce force 0 vset 0 1" in deck and "Vdrive drive 0 0" in deck
    assert f"tran {preset.STEP_MAX} {preset.IDLE_STOP}" in deck
    # 15 is 01111 and 16 is 10000
    assert "Vlevel0 level0 0 pwl(0 1.8 2e-08 1.8 2.01e-08 0 3.4e-07 0 3.401e-07 1.8)" in deck
    assert "Vlevel4 level4 0 pwl(0 0 2e-08 0 2.01e-08 1.8 3.4e-07 1.8 3.401e-07 0)" in deck


# leakage and steps

def test_the_largest_leak_is_picked_in_either_order():
    small, large = {(0.55, 2): 3e-12}, {(0.95, 31): -1.5e-9}
    for ordered in ({**small, **large}, {**large, **small}):
        assert preset.worst_leak(ordered) == ((0.95, 31), -1.5e-9)


def test_missing_or_garbled_leaks_are_refused():
    with pytest.raises(ValueError):
        preset.worst_leak({})
    with pytest.raises(ValueError):
        preset.worst_leak({(0.75, 16): 1e-12, (0.95, 31): float("nan")})


def test_an_even_dac_has_no_step_error():
    assert preset.step_error(0.55 + 0.0125 * np.arange(32)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("where", [0, 30])
def test_one_long_step_is_found_at_either_end(where):
    steps = np.full(31, 0.0125)
    steps[where] = 0.025
    levels = 0.55 + np.concatenate([[0], np.cumsum(steps)])
    mean = steps.sum() / 31
    assert preset.step_error(levels) == pytest.approx((0.025 - mean) / mean)


def test_short_falling_or_garbled_dacs_are_refused():
    levels = 0.55 + 0.0125 * np.arange(32)
    with pytest.raises(ValueError):
        preset.step_error(levels[:31])
    with pytest.raises(ValueError):
        preset.step_error(levels[::-1])
    spoiled = levels.copy()
    spoiled[5] = np.inf
    with pytest.raises(ValueError):
        preset.step_error(spoiled)


def test_nearest_level_rounds_and_clamps():
    assert preset.nearest_level(0.535, 0.0129, 0.55) == 1
    assert preset.nearest_level(0.535, 0.0129, 0.30) == 0
    assert preset.nearest_level(0.535, 0.0129, 1.20) == 31


# readers on stand-in runs

def test_a_false_operating_point_is_refused(monkeypatch):
    monkeypatch.setattr(spice, "run_many", lambda jobs, workers=None: [(CASES / "false_solution.log").read_text()])
    monkeypatch.setattr(preset, "op_deck", lambda *args, **settings: "deck")
    points = {"hold": ({"leak_a": "i(vforce)", "vset": "v(vset)"}, {})}
    with pytest.raises(spice.SimulationError, match="false solution"):
        preset.run_points(1.8, points, "points")


def test_a_missing_probe_is_refused(monkeypatch):
    monkeypatch.setattr(spice, "run_many", lambda jobs, workers=None: [(CASES / "no_leak.log").read_text()])
    monkeypatch.setattr(preset, "op_deck", lambda *args, **settings: "deck")
    points = {"hold": ({"leak_a": "i(vforce)", "vset": "v(vset)"}, {})}
    with pytest.raises(spice.SimulationError, match="leak_a"):
        preset.run_points(1.8, points, "points")


def test_levels_are_read_in_order_and_all_needed():
    found = {"levels": {f"vset_{level}": 0.54 + level * 0.0128 for level in (31, 0, 16)}}
    assert preset.levels_from(found, (0, 16, 31)) == pytest.approx([0.54, 0.7448, 0.9368])
    assert preset.levels_from(found, (31, 0)) == pytest.approx([0.9368, 0.54])
    with pytest.raises(spice.SimulationError, match="15"):
        preset.levels_from(found, (0, 15, 31))


def test_every_level_gets_its_own_instance_in_one_run(monkeypatch, tmp_path):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / f"{key}.spice").write_text("* stand-in\n")
        monkeypatch.setenv(key, str(tmp_path / f"{key}.spice"))
    probes, settings = preset.level_points((0, 5, 31))["levels"]
    assert probes["vset_5"] == "v(vset_5)"
    assert probes["idle_supply_a"] == "-i(vdd_0)"
    deck = preset.op_deck(1.8, probes, **settings)
    assert deck.count(" preset\n") == 3
    # level 5 is 00101: level0 and level2 high
    assert "Vlevel0_5 level0_5 0 1.8\n" in deck and "Vlevel1_5 level1_5 0 0.0\n" in deck
    assert "Vlevel2_5 level2_5 0 1.8\n" in deck and "Vlevel4_31 level4_31 0 1.8\n" in deck
    assert "Eforce_31 force_31 0 vset_31 0 1" in deck


def test_a_dead_switch_is_refused():
    drive = {"switch": {"current_a": 0.0, "drop_v": 0.01},
             "source": {"current_a": 1e-4}, "sink": {"current_a": -1e-4}}
    with pytest.raises(spice.SimulationError):
        preset.switch_figures(drive)


RELEASE = {"low": -1e-3, "high": 0.4e-3}


def hop_raw(path, tags=("low", "high"), stop=440e-9):
    time, _ = exponential(0.7, 0.55, stop=stop, points=round(stop / 0.1e-9) + 1)
    names, columns = ["time"], [time]
    for tag, (start, final) in zip(tags, ((0.70, 0.55), (0.80, 0.95))):
        _, wave = exponential(start, final, stop=stop, points=time.size)
        released = time > preset.STEP_STOP
        wave = wave + np.where(released, RELEASE[tag], 0.0)
        drive = np.where((time < EDGE) | released, 0.0, 1.8)
        names += [f"v(nr_{tag})", f"v(vset_{tag})", f"v(drive_{tag})"]
        columns += [wave, np.full_like(time, final), drive]
    write_binary_raw(path, names, list(zip(*columns)))


def test_hops_are_read_from_their_raw_file(tmp_path):
    hop_raw(tmp_path / "step.raw")
    times, releases = preset.read_steps(tmp_path, 1.8, {"low": None, "high": None})
    assert releases["low"] == pytest.approx(-1e-3, abs=1e-6)
    assert releases["high"] == pytest.approx(0.4e-3, abs=1e-6)
    # the drive edge falls between samples 200 and 201
    assert times["low"] == pytest.approx(TAU * math.log(0.15 / 2e-3) + 0.05e-9, rel=3e-3)
    assert times["high"] == pytest.approx(times["low"], rel=1e-6)


def test_a_missing_or_short_hop_raw_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        preset.read_steps(tmp_path, 1.8, {"low": None})
    hop_raw(tmp_path / "step.raw", stop=390e-9)
    with pytest.raises(spice.SimulationError):
        preset.read_steps(tmp_path, 1.8, {"low": None, "high": None})


def test_model_parameters_refuse_another_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(spice.SimulationError, match="corner"):
        preset.model_parameters("ss", tmp_path)


def test_the_bench_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "preset.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_hold_leakage_runs_at_125_c(monkeypatch, tmp_path):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / f"{key}.spice").write_text("* stand-in\n")
        monkeypatch.setenv(key, str(tmp_path / f"{key}.spice"))
    probes, settings = preset.hold_points([(0.95, 31)], temp=preset.LEAK_TEMP)["hold_95_31"]
    deck = preset.op_deck(1.8, probes, **settings)
    assert ".temp 125\n" in deck
    assert "Vforce force 0 0.95" in deck
    assert "Vdrive drive 0 0" in deck


def test_model_parameters_from_stand_in_points(monkeypatch, tmp_path):
    first = {"levels": {"vset_0": 0.54, "vset_31": 0.54 + 31 * 0.0128, "idle_supply_a": 8.5e-6, "ib_a": 5e-6},
             "offset": {"offset_v": 0.9e-3, "vset": 0.745}}
    second = {"switch": {"current_a": 40e-6, "drop_v": 8e-3, "vset": 0.745},
              "source": {"current_a": 300e-6, "drop_v": 0.1, "vset": 0.745},
              "sink": {"current_a": -250e-6, "drop_v": -0.1, "vset": 0.745},
              "hold_75_16": {"leak_a": -30e-12, "vset": 0.745, "mid_v": 0.745}}
    answers = iter([first, second])
    monkeypatch.setattr(preset, "run_points", lambda vdd, points, folder: next(answers))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    found = preset.model_parameters({"name": "tt", "vdd": 1.8, "temp": 27}, tmp_path)
    assert found["vset0_v"] == pytest.approx(0.54)
    assert found["step_v"] == pytest.approx(0.0128)
    assert found["r_switch_ohm"] == pytest.approx(200)
    assert found["slew_a"] == pytest.approx(250e-6)
    assert found["offset_v"] == pytest.approx(0.9e-3)
    assert found["idle_leak_a"] == pytest.approx(-30e-12)


# sampled DAC

EVEN = 0.55 + 0.0125 * np.arange(32)


def test_an_even_dac_rises_and_spans_twelve_steps():
    assert preset.monotonic(EVEN)
    assert preset.gain_span(EVEN) == pytest.approx(12 * 0.0125)


def test_a_step_twice_as_long_in_the_gain_span_is_caught():
    steps = np.full(31, 0.0125)
    steps[15] = 0.025
    levels = 0.55 + np.concatenate([[0], np.cumsum(steps)])
    assert preset.gain_span(levels) == pytest.approx(13 * 0.0125)
    assert preset.step_error(levels) == pytest.approx((0.025 - 0.4 / 31) / (0.4 / 31))
    assert preset.step_error(levels) > 0.9


@pytest.mark.parametrize("where", [3, 27])
def test_one_falling_step_is_not_monotonic_at_either_end(where):
    levels = EVEN.copy()
    levels[where + 1] = levels[where] - 1e-4
    assert not preset.monotonic(levels)
    assert preset.monotonic(levels[::-1]) is False


def test_a_level_that_stands_still_is_not_monotonic():
    levels = EVEN.copy()
    levels[9] = levels[8]
    assert not preset.monotonic(levels)


def test_the_worst_step_is_picked_in_either_order():
    short, long_ = np.full(31, 0.0125), np.full(31, 0.0125)
    short[4], long_[4] = 0.010, 0.018
    for first, second in ((short, long_), (long_, short)):
        steps = first.copy()
        steps[20] = second[4]
        levels = 0.55 + np.concatenate([[0], np.cumsum(steps)])
        mean = steps.sum() / 31
        assert preset.step_error(levels) == pytest.approx((0.018 - mean) / mean)


def test_the_gain_span_takes_levels_10_and_22_in_order():
    levels = EVEN.copy()
    levels[22] += 0.005
    levels[10] -= 0.002
    assert preset.gain_span(levels) == pytest.approx(0.157)
    assert preset.gain_span(levels, (0, 31)) == pytest.approx(31 * 0.0125)
    with pytest.raises(ValueError):
        preset.gain_span(levels, (22, 10))
    with pytest.raises(ValueError):
        preset.gain_span(levels, (10, 32))


@pytest.mark.parametrize("measure", ["monotonic", "gain_span", "step_error"])
def test_short_or_garbled_levels_are_refused(measure):
    function = getattr(preset, measure)
    with pytest.raises(ValueError):
        function(EVEN[:31])
    spoiled = EVEN.copy()
    spoiled[12] = np.nan
    with pytest.raises(ValueError):
        function(spoiled)
    with pytest.raises(ValueError):
        function([])


def test_dac_figures_from_known_levels():
    figures = preset.dac_figures(list(EVEN), 5e-6)
    assert figures["vset0_v"] == pytest.approx(0.55)
    assert figures["step_mv"] == pytest.approx(12.5)
    assert figures["worst_step_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"] == 1
    assert figures["gain_span_mv"] == pytest.approx(150)
    assert figures["gain_span_kohm"] == pytest.approx(30)
    with pytest.raises(ValueError):
        preset.dac_figures(list(EVEN), 0.0)


def test_the_sweep_log_is_read_and_checked():
    log = (CASES / "dac_sweep.log").read_text()
    vsets, ib = preset.read_dac(log)
    assert len(vsets) == 32 and vsets[0] == pytest.approx(0.536329) and vsets[31] == pytest.approx(0.934905)
    assert ib == pytest.approx(5.05315e-6)
    with pytest.raises(spice.SimulationError, match="vset_31"):
        preset.read_dac(log.replace("vset_31 = ", "vset_31 := "))
    with pytest.raises(spice.SimulationError, match="points"):
        preset.read_dac(log.replace("points = 32", "points = 31"))
    with pytest.raises(spice.SimulationError, match="false solution"):
        preset.read_dac(log.replace("vset_7 = ", "vset_7 = -"))
    with pytest.raises(spice.SimulationError, match="follow"):
        preset.read_dac(log.replace("\nfollow_v = ", "\nfollow_v = 1"))


def test_the_idle_sweep_is_read_with_the_larger_distance():
    log = (CASES / "dac_sweep.log").read_text()
    vsets, follow = preset.read_idle_dac(log)
    assert len(vsets) == 32 and vsets[0] == pytest.approx(0.536329) and vsets[31] == pytest.approx(0.934905)
    assert follow == pytest.approx(0.00171034)
    # the larger of the output's and mid's distance, in either order
    for vdrv, mid in (("0.0123", "0.0012"), ("0.0012", "0.0123")):
        changed = log.replace("idle_follow_v = 0.00171033", f"idle_follow_v = {vdrv}")
        changed = changed.replace("idle_mid_v = 0.00171034", f"idle_mid_v = {mid}")
        assert preset.read_idle_dac(changed)[1] == pytest.approx(0.0123)
    with pytest.raises(spice.SimulationError, match="idle_vset_31"):
        preset.read_idle_dac(log.replace("idle_vset_31 = ", "idle_vset_31 := "))
    with pytest.raises(spice.SimulationError, match="points"):
        preset.read_idle_dac(log.replace("idle_points = 32", "idle_points = 31"))
    with pytest.raises(spice.SimulationError, match="false solution"):
        preset.read_idle_dac(log.replace("idle_vset_7 = ", "idle_vset_7 = -"))
    with pytest.raises(spice.SimulationError, match="idle_mid_v"):
        preset.read_idle_dac(log.replace("idle_mid_v = ", "idle_mid_v := "))


def test_the_sweep_deck_steps_one_instance(monkeypatch, tmp_path):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / f"{key}.spice").write_text("* stand-in\n")
        monkeypatch.setenv(key, str(tmp_path / f"{key}.spice"))
    deck = preset.dac_deck(1.8)
    assert deck.count(" preset\n") == 1
    assert deck.count("dc vcode 0 31 1") == 2 and "Vdrive drive 0 1.8" in deck
    # drive low and nr on vset only for the second sweep
    assert "Rhold hold nr 1e15" in deck
    second = deck.index("dc vcode", deck.index("dc vcode") + 1)
    assert deck.index("alter vdrive = 0") < second and deck.index("alter rhold = 1") < second
    assert deck.index("echo \"vset_31") < second < deck.index("echo \"idle_vset_0")
    # level 5 is 00101: bit 0 from floor((5.25) / 1) - 2 floor(5.25 / 2) = 1
    assert "Blevel2 level2 0 V = 1.8 * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))" in deck


def test_the_bench_refuses_unknown_arguments(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "preset.py"), "--dca"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "= " not in result.stdout
