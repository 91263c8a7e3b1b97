import copy
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from measurement import spice
from model import blocks, calibration, hop, linear, loop, params
from test_calibration import band_curves
from test_model import synthetic

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench_dacs", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)
sys.path.insert(0, str(ROOT / "benches" / "model"))
import decks  # noqa: E402

REFERENCE = 50e6
DIVIDERS = [9, 12, 18]
NARROW = {"vset0_v": 0.55, "step_v": 0.0125}
WIDE = {"vset0_v": 0.53, "step_v": 0.015}


def with_dacs(own, opposite):
    p = synthetic()
    p["preset"].update(own)
    p["preset_opposite"] = dict(p["preset"], **opposite)
    return p


def curves_at(temp):
    """Straight bands, the opposite temperature's 30 MHz slower."""
    shift = 0.0 if temp == 27 else -30e6
    return {band: (volts, [f + shift for f in frequency]) for band, (volts, frequency) in band_curves().items()}


def built(own, opposite):
    p = with_dacs(own, opposite)
    curves = {27: curves_at(27), 125: curves_at(125)}
    return model_bench.tables(p, curves, [27, 125], DIVIDERS), curves


# each temperature's table on its own DAC

@pytest.mark.parametrize("own, opposite", [(NARROW, WIDE), (WIDE, NARROW)])
def test_opposite_table_is_calibrated_on_the_opposite_dac(own, opposite):
    p, curves = built(own, opposite)
    on_opposite = calibration.table(curves[125], params.on_dac(p, p["preset_opposite"]), DIVIDERS, REFERENCE)
    on_own = calibration.table(curves[125], p, DIVIDERS, REFERENCE)
    codes = [p["table_opposite"][str(n)]["code"] for n in DIVIDERS]
    assert codes == [on_opposite[str(n)]["code"] for n in DIVIDERS]
    # the old bench's table, on the corner's DAC, has other codes
    assert codes != [on_own[str(n)]["code"] for n in DIVIDERS]
    # a wider step counts more fb edges over the gain span, so it stores lower codes
    ratio = opposite["step_v"] / own["step_v"]
    for n in DIVIDERS:
        assert on_opposite[str(n)]["code"] == pytest.approx(on_own[str(n)]["code"] / ratio, rel=0.12)
    own_table = calibration.table(curves[27], p, DIVIDERS, REFERENCE)
    assert [p["table"][str(n)]["code"] for n in DIVIDERS] == [own_table[str(n)]["code"] for n in DIVIDERS]


@pytest.mark.parametrize("own, opposite", [(NARROW, WIDE), (WIDE, NARROW)])
def test_opposite_bandwidth_takes_the_opposite_dacs_codes(own, opposite):
    p, _ = built(own, opposite)
    rows = linear.figures(p, DIVIDERS, p["table_opposite"])
    assert [rows[n]["code"] for n in DIVIDERS] == [p["table_opposite"][str(n)]["code"] for n in DIVIDERS]
    old, _ = built(own, own)
    old_rows = linear.figures(old, DIVIDERS, old["table_opposite"])
    wider = opposite["step_v"] > own["step_v"]
    for n in DIVIDERS:
        assert (rows[n]["bandwidth_hz"] < old_rows[n]["bandwidth_hz"]) == wider


@pytest.mark.parametrize("own, opposite", [(NARROW, WIDE), (WIDE, NARROW)])
def test_hop_presets_the_stored_code_on_the_running_dac(own, opposite, monkeypatch):
    p, _ = built(own, opposite)
    table = p["table_opposite"]
    running = blocks.Preset(p)
    # the refresh settles the running entry on the running DAC's level nearest its lock point
    vctrl = hop.start_point(p, table, 18)[2]
    assert hop.refreshed_level(p, table, 18) == running.level(vctrl)
    assert running.level(vctrl) != blocks.Preset(params.on_dac(p, p["preset_opposite"])).level(vctrl)

    driven = []
    original = loop.Loop.controls

    def spy(self, **values):
        if values.get("drive") == 1:
            driven.append(self.preset.vset(values["level"]))
        return original(self, **values)

    monkeypatch.setattr(loop.Loop, "controls", spy)
    result = hop.hop(p, 18, 12, table)
    assert driven == [running.vset(result.marks["level"])]


class Stopped(Exception):
    pass


def test_bench_measures_the_preset_at_both_temperatures(monkeypatch, tmp_path):
    seen = []

    def measured(folder, here, temp):
        seen.append(temp)
        return dict(synthetic()["preset"], step_v=0.0125 if temp == here["temp"] else 0.015)

    monkeypatch.setattr(model_bench, "preset_parameters", measured)
    monkeypatch.setattr(model_bench, "block_parameters", lambda folder, vdd, lean: {"preset": measured(
        folder, model_bench.corner(), model_bench.corner()["temp"])})
    def stop(*args, **kwargs):
        raise Stopped

    monkeypatch.setattr(model_bench, "ring_curves", stop)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(Stopped):
        model_bench.build(tmp_path)
    assert seen == [27.0, 125.0]


# gain span at 3 sigma

def span_parameters():
    p = synthetic()
    p["ring"] = {"temp": 27, "measured_bands": list(range(8)),
                 "bands": {str(band): {"vctrl": list(v), "f_hz": list(f)} for band, (v, f) in band_curves().items()}}
    p["table"] = calibration.table(band_curves(), p, DIVIDERS, REFERENCE)
    return p


def test_spread_dac_scales_the_span_about_the_middle_level():
    preset = {"vset0_v": 0.55, "step_v": 0.0125, "offset_v": 0.0}
    spread = calibration.spread_dac(preset, 1.045)
    middle = blocks.Preset({"preset": {**synthetic()["preset"], **spread}})
    nominal = blocks.Preset({"preset": {**synthetic()["preset"], **preset}})
    assert middle.vset(16) == pytest.approx(nominal.vset(16))
    assert middle.vset(22) - middle.vset(10) == pytest.approx(1.045 * (nominal.vset(22) - nominal.vset(10)))
    assert preset["step_v"] == 0.0125
    with pytest.raises(ValueError):
        calibration.spread_dac(preset, 0.0)


def test_span_high_lowers_codes_and_bandwidth_and_low_raises_them():
    p = span_parameters()
    found = model_bench.span_tables(p, 0.2, DIVIDERS)
    for n in DIVIDERS:
        nominal = p["table"][str(n)]["code"]
        assert found["high"][str(n)]["code"] < nominal < found["low"][str(n)]["code"]
        assert found["high"][str(n)]["band"] == found["low"][str(n)]["band"] == p["table"][str(n)]["band"]
    figures = model_bench.span_figures(p, 0.2, DIVIDERS)
    least, largest, _ = linear.extremes(linear.figures(p, DIVIDERS))
    assert figures["bw_span_high_min_mhz"] < least / 1e6
    assert figures["bw_span_low_max_mhz"] > largest / 1e6
    assert figures["bw_span_high_max_mhz"] < figures["bw_span_low_max_mhz"]
    assert figures["gain_span_spread_pct"] == pytest.approx(20)


def test_span_spread_is_three_sigma_of_the_rows_limit():
    assert model_bench.GAIN_SPAN_SPREAD == pytest.approx(0.045)


# vset's settling

def first_order(tau, step=-0.012, start=0.74, wobble=0.0):
    time = np.arange(0, decks.VSET_STOP + 1e-12, 0.2e-9)
    vset = np.full(time.size, start)
    low, back = decks.VSET_EDGES
    after = (time >= low) & (time < back)
    vset[after] = start + step * (1 - np.exp(-(time[after] - low) / tau))
    end = start + step * (1 - math.exp(-(back - low) / tau))
    later = time >= back
    vset[later] = end + (start - end) * (1 - np.exp(-(time[later] - back) / (1.5 * tau)))
    return time, vset + wobble * np.sin(2 * math.pi * time / 125e-9)


def test_vset_time_constant_is_the_slower_change():
    tau, wobble = decks.vset_settling(*first_order(20e-9))
    assert tau == pytest.approx(30e-9, abs=0.5e-9)
    assert wobble < 1e-4
    tau, wobble = decks.vset_settling(*first_order(10e-9, step=0.012))
    assert tau == pytest.approx(15e-9, abs=0.5e-9)


def test_vset_wobble_is_reported():
    _, wobble = decks.vset_settling(*first_order(20e-9, wobble=0.002))
    assert wobble == pytest.approx(0.004, rel=0.05)


def test_vset_that_does_not_move_or_is_cut_short_fails():
    time, vset = first_order(20e-9, step=0.0)
    with pytest.raises(spice.SimulationError, match="moved"):
        decks.vset_settling(time, vset)
    time, vset = first_order(20e-9)
    with pytest.raises(spice.SimulationError, match="short"):
        decks.vset_settling(time[:time.size // 2], vset[:time.size // 2])
    vset = vset.copy()
    vset[100] = np.nan
    with pytest.raises(spice.SimulationError, match="non-finite"):
        decks.vset_settling(time, vset)


def test_vset_waves_step_every_bit_from_16_to_15():
    waves = decks.vset_waves(1.8)
    assert set(waves) == {f"level{bit}" for bit in range(5)}
    assert waves["level4"].startswith("pwl(0 1.8 2e-08 1.8 2.01e-08 0 ")
    assert waves["level0"].startswith("pwl(0 0 2e-08 0 2.01e-08 1.8 ")


# the comparator sees the tap as it settles

def settling_loop(tau):
    p = synthetic()
    p["preset"]["vset_tau_s"] = tau
    # nr held 5 mV above level 16's tap, 0.75 V
    return loop.Loop(p, n=18, band=6, code=0, vctrl=0.755, level=16)


def test_above_sees_the_tap_lag_a_code_change():
    sim = settling_loop(40e-9)
    while sim.next_event()[1] != "ref":
        pass
    assert sim.above == 1
    # down a step: the tap falls 12.5 mV, so nr lies 17.5 mV above it once settled
    sim.controls(level=15)
    assert sim.vset == pytest.approx(0.75)
    # up two steps from there: the tap must rise 25 mV, and one reference cycle covers 40% of it
    while sim.next_event()[1] != "ref":
        pass
    sim.controls(level=17)
    lagged = sim.vset
    while sim.next_event()[1] != "ref":
        pass
    assert sim.vset < 0.7625 - 0.5 * (0.7625 - lagged)
    assert sim.above == 1
    for _ in range(12):
        while sim.next_event()[1] != "ref":
            pass
    assert sim.vset == pytest.approx(0.7625, abs=1e-4)
    assert sim.above == 0


def test_above_without_a_time_constant_follows_at_once():
    sim = settling_loop(0.0)
    while sim.next_event()[1] != "ref":
        pass
    sim.controls(level=17)
    while sim.next_event()[1] != "ref":
        pass
    assert sim.above == 0


def test_retune_takes_the_other_dac():
    p = synthetic()
    other = copy.deepcopy(p)
    other["preset"]["step_v"] = 0.015
    sim = loop.Loop(p, n=18, band=6, code=10, vctrl=0.75, level=16)
    sim.retune(other)
    assert sim.vset == pytest.approx(0.55 + 16 * 0.015)
