import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measurement import spice

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
UNIT = 0.5e-6


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pump_legs = load("pump_legs")
pfd = load("pfd")
vwin = load("vwin")
sys.path.insert(0, str(ROOT / "tests"))
from test_model_decks import detector_waves, write_raw  # noqa: E402


# leg weights

def test_binary_legs_have_no_error():
    assert pump_legs.weight_errors([UNIT * 2 ** bit for bit in range(6)]) == pytest.approx([0] * 6, abs=1e-12)


def test_a_halved_leg_shows_in_its_own_error():
    legs = [UNIT * 2 ** bit for bit in range(6)]
    legs[4] /= 2
    errors = pump_legs.weight_errors(legs)
    # the unit falls to 55/63 of 0.5 uA
    assert errors[4] == pytest.approx(8 / (16 * 55 / 63) - 1)
    assert errors[0] == pytest.approx(63 / 55 - 1)


def test_swapped_legs_are_seen():
    legs = [UNIT * 2 ** bit for bit in range(6)]
    legs[0], legs[5] = legs[5], legs[0]
    errors = pump_legs.weight_errors(legs)
    assert errors[0] == pytest.approx(31)
    assert errors[5] == pytest.approx(1 / 32 - 1)


def test_leg_count_and_sign_are_checked():
    with pytest.raises(ValueError):
        pump_legs.weight_errors([UNIT] * 5)
    with pytest.raises(ValueError):
        pump_legs.weight_errors([-UNIT * 2 ** bit for bit in range(6)])


def test_the_worse_side_sets_the_figure_in_either_order():
    even = [UNIT * 2 ** bit for bit in range(6)]
    off = list(even)
    off[2] *= 1.2
    for up, down in ((even, off), (off, even)):
        found = pump_legs.figures({"up_legs_a": up, "down_legs_a": down})
        expected = 100 * (1.2 * 4 / (63.8 / 63) / 4 - 1)
        assert found["weight_err_pct"] == pytest.approx(expected)
        assert found["up_leg2_ua"] == pytest.approx(up[2] * 1e6)


# boost ratio

def boost_values(ratios):
    """Echoes of the boost deck: 10 uA a code without boost, ratios[(side, code)] times that with it."""
    values = {"boost_window_mismatch": 1.5}
    for code in pump_legs.BOOST_CODES:
        for side in ("up", "down"):
            values[f"{side}_{code}_0"] = 10e-6
            values[f"{side}_{code}_1"] = 10e-6 * ratios.get((side, code), 4.0)
    return values


def test_an_exact_boost_has_no_error():
    found = pump_legs.boost_figures(boost_values({}))
    assert found["boost_ratio_err_pct"] == pytest.approx(0, abs=1e-12)
    assert found["boost_up8_ratio"] == pytest.approx(4)


def test_the_worst_boost_sets_the_figure_in_either_order():
    for low, high in (("up", "down"), ("down", "up")):
        found = pump_legs.boost_figures(boost_values({(low, 16): 3.8, (high, 32): 4.3}))
        assert found["boost_ratio_err_pct"] == pytest.approx(7.5)
        assert found[f"boost_{low}16_ratio"] == pytest.approx(3.8)


def test_a_boost_that_doubles_is_far_out():
    found = pump_legs.boost_figures(boost_values({(side, code): 2.0 for side in ("up", "down")
                                                  for code in pump_legs.BOOST_CODES}))
    assert found["boost_ratio_err_pct"] == pytest.approx(50)


def test_boost_without_a_normal_current_or_a_code_fails():
    values = boost_values({})
    values["up_8_0"] = 0.0
    with pytest.raises(ValueError):
        pump_legs.boost_figures(values)
    values = boost_values({})
    del values["down_32_1"]
    with pytest.raises(KeyError):
        pump_legs.boost_figures(values)


# unit current against temperature and supply

def test_tempco_of_a_known_exponential_in_either_order():
    value = 1e-6 * np.exp(2600e-6 * 165)
    assert pump_legs.log_tempco(-40, 1e-6, 125, value) == pytest.approx(2600e-6)
    assert pump_legs.log_tempco(125, value, -40, 1e-6) == pytest.approx(2600e-6)


def test_tempco_of_a_falling_value_is_negative():
    assert pump_legs.log_tempco(27, 2.0, 125, 1.0) == pytest.approx(-np.log(2) / 98)


def test_tempco_refuses_bad_inputs():
    for arguments in ((27, 1.0, 27, 2.0), (27, 0.0, 125, 1.0), (27, 1.0, 125, -1.0),
                      (27, float("nan"), 125, 1.0), (27, 1.0, "hot", 1.0)):
        with pytest.raises(ValueError):
            pump_legs.log_tempco(*arguments)


def unit_values(unit=0.5e-6, tempco=2600e-6, resistance=10e3, r_tempco=500e-6, supply_change=0.0):
    """Echoes of the unit deck: unit and R rising exponentially from 27 C, the supply moving the unit."""
    values = {}
    for name, temp in pump_legs.UNIT_TEMPERATURES.items():
        current = unit * np.exp((tempco - r_tempco) * (temp - 27)) * pump_legs.UNIT_CODE
        values[f"up_{name}"] = values[f"down_{name}"] = current
        values[f"r_{name}"] = resistance * np.exp(r_tempco * (temp - 27))
    values["up_low"] = values["down_low"] = unit * pump_legs.UNIT_CODE
    values["up_high"] = values["down_high"] = unit * pump_legs.UNIT_CODE * (1 + supply_change)
    return values


def test_unit_figures_of_known_currents():
    found = pump_legs.unit_figures(unit_values())
    assert found["unit_room_ua"] == pytest.approx(0.5)
    assert found["unit_r_tempco_ppm_k"] == pytest.approx(2600)
    assert found["unit_tempco_ppm_k"] == pytest.approx(2100)
    assert found["r_hot_ohm"] == pytest.approx(10e3 * np.exp(500e-6 * 98))
    assert found["unit_vdd_change_pct"] == pytest.approx(0, abs=1e-9)


def test_a_doubled_unit_and_a_unit_that_follows_the_supply_are_seen():
    assert pump_legs.unit_figures(unit_values(unit=1e-6))["unit_room_ua"] == pytest.approx(1.0)
    found = pump_legs.unit_figures(unit_values(tempco=5200e-6, supply_change=0.11))
    assert found["unit_r_tempco_ppm_k"] == pytest.approx(5200)
    assert found["unit_vdd_change_pct"] == pytest.approx(11)


def test_unit_tempco_takes_coldest_and_hottest_whatever_the_order():
    reordered = {"hot": 125, "cold": -40, "room": 27}
    found = pump_legs.unit_figures(unit_values(), temperatures=reordered)
    assert found["unit_r_tempco_ppm_k"] == pytest.approx(2600)
    found = pump_legs.unit_figures(unit_values(), supplies={"high": 1.89, "low": 1.71})
    assert found["unit_vdd_change_pct"] == pytest.approx(0, abs=1e-9)


def test_unit_figures_with_a_dead_side_or_a_missing_echo_fail():
    values = unit_values()
    values["down_hot"] = 0.0
    with pytest.raises(ValueError):
        pump_legs.unit_figures(values)
    values = unit_values()
    del values["r_cold"]
    with pytest.raises(KeyError):
        pump_legs.unit_figures(values)


def test_unit_deck_sets_each_temperature_and_supply(bench_environment):
    deck = pump_legs.unit_deck(1.8, 0.75, 125.0)
    assert deck.count("option temp=") == 5
    assert "option temp=-40" in deck and "option temp=125.0" in deck
    assert "alter Vdd dc = 1.71" in deck and "alter Vdd dc = 1.89" in deck
    assert 'echo "up_cold = $&current"' in deck and 'echo "r_hot = $&resistance"' in deck


# drift comparator offset

def test_offset_of_a_search_that_saw_both_decisions():
    values = {"mid_offset_mv": -3.25, "mid_above_seen": 4, "mid_below_seen": 6}
    assert vwin.offsets(values) == {"above_offset_mid_mv": -3.25}


def test_offset_search_against_an_end_of_its_span_fails():
    for above, below in ((0, 10), (10, 0)):
        with pytest.raises(ValueError):
            vwin.offsets({"mid_offset_mv": 39.96, "mid_above_seen": above, "mid_below_seen": below})


def test_offset_missing_from_the_log_fails():
    with pytest.raises(ValueError):
        vwin.offsets({"mid_above_seen": 4, "mid_below_seen": 6})


def test_offset_deck_searches_vctrl_less_vset(bench_environment):
    deck = vwin.deck(1.8)
    # vctrl = vset + trial: a decision above lowers the upper bound
    assert "let vctrl_trial = vset_level + trial" in deck
    assert "let high = trial" in deck.split("if decision > 0.9")[1].split("else")[0]
    assert "Xdut vdd_vwin 0 en clk vctrl vset hi lo above vwin" in deck
    # vset from the preset leaf at level 16 (10000), drive low, nr on the comparator's input
    assert "xpreset vdd_vwin 0 ib_buf drive level0 level1 level2 level3 level4 half vctrl vset preset" in deck
    assert "Vlevel4 level4 0 1.8" in deck and "Vlevel0 level0 0 0" in deck
    assert "Vdrive drive 0 0" in deck and "\nVset " not in deck


def test_a_false_dac_level_fails():
    assert vwin.level_vset({"mid_vset_v": 0.748}) == 0.748
    for values in ({"mid_vset_v": -0.8}, {"mid_vset_v": 1.6}, {}):
        with pytest.raises(ValueError):
            vwin.level_vset(values)


# benches on a stand-in run

@pytest.fixture
def bench_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / f"{key}.spice").write_text("* stand-in\n")
        monkeypatch.setenv(key, str(tmp_path / f"{key}.spice"))
    return tmp_path / "run"


def pump_run(legs, idle=20e-12):
    """A stand-in for ngspice: the pump deck's echoes and sweeps, and the boost and filter decks'."""
    def run(deck, folder, name):
        folder = spice.own_folder(folder)
        if name == "boost":
            return "\n".join(f"{key} = {value:.9e}" for key, value in boost_values({("up", 8): 3.9}).items()) + "\n"
        if name == "filter":
            return "r_ohm = 10000\nr_acq_low_ohm = 5010\nr_acq_high_ohm = 5200\nr_acq_err_pct = 4.0\n"
        if name == "release":
            return "acq_release_fc = -55\n"
        if name == "unit":
            return "\n".join(f"{key} = {value:.9e}" for key, value in unit_values(unit=0.4e-6).items()) + "\n"
        lines = []
        for code in (0, 1, 2, 4, 8, 16, 32):
            current = idle + sum(legs[bit] for bit in range(6) if (code >> bit) & 1)
            lines += [f"up_{code} = {current:.9e}", f"down_{code} = {-current:.9e}"]
        points = np.array([0.45, 0.6, 0.75, 0.9, 1.05])
        for side, sign in (("up", 1), ("down", -1)):
            np.savetxt(folder / f"pump_{side}.txt", np.column_stack([points, sign * sum(legs) * np.ones(5)]))
        return "\n".join(lines) + "\n"
    return run


def test_pump_bench_prints_its_figure(bench_environment, monkeypatch, capsys):
    legs = [UNIT * 2 ** bit for bit in range(6)]
    legs[4] /= 2
    monkeypatch.setattr(spice, "run", pump_run(legs))
    pump_legs.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["weight_err_pct"]) == pytest.approx(100 * (1 - 8 / (16 * 55 / 63)), rel=1e-4)
    assert float(printed["up_leg4_ua"]) == pytest.approx(4.0, rel=1e-4)
    assert float(printed["boost_ratio_err_pct"]) == pytest.approx(2.5)
    assert float(printed["r_acq_err_pct"]) == pytest.approx(4.0)
    assert float(printed["unit_room_ua"]) == pytest.approx(0.4, rel=1e-4)
    assert float(printed["unit_r_tempco_ppm_k"]) == pytest.approx(2600, rel=1e-4)
    assert (bench_environment / "pump" / "pump_up.txt").is_file()


def test_pfd_bench_reads_its_own_run(bench_environment, monkeypatch, capsys):
    def run(deck, folder, name):
        folder = spice.own_folder(folder)
        write_raw(folder / "pfd.raw", detector_waves(280e-12, 2.3e-9))
        return ""
    monkeypatch.setattr(spice, "run", run)
    pfd.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["reset_ps"]) == pytest.approx(280, abs=2)
    assert float(printed["wide_up_ns"]) == pytest.approx(2.3 - 0.28, abs=0.005)


@pytest.mark.parametrize("bench", ["pfd", "pump_legs", "vwin"])
def test_a_bench_outside_signoff_fails(bench, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "= " not in result.stdout
