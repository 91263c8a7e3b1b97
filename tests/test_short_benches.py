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


# benches on a stand-in run

@pytest.fixture
def bench_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / f"{key}.spice").write_text("* stand-in\n")
        monkeypatch.setenv(key, str(tmp_path / f"{key}.spice"))
    return tmp_path / "run"


def pump_run(legs, idle=20e-12):
    """A stand-in for ngspice: the pump deck's echoes and sweeps."""
    def run(deck, folder, name):
        folder = spice.own_folder(folder)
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


@pytest.mark.parametrize("bench", ["pfd", "pump_legs"])
def test_a_bench_outside_signoff_fails(bench, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "= " not in result.stdout
