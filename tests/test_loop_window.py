"""The loop bench's in-lock window: power by domain, its lock check and the spur's lock guard."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

CARRIER = 900e6
N = 18
VDD = 1.8
# mean current drawn from each supply, in amperes
CURRENTS = {"vdd": 1e-4, "vdd_reg": 1.5e-3, "vdd_clk": 5e-5, "vdd_mon": 2e-6, "vbench": 3e-4}
POWER_CYCLES = loop.TAIL_CYCLES
SPUR_CYCLES = loop.TAIL_CYCLES + loop.STEADY_CYCLES


def locked_run(peak=2e-12):
    """Output edges with a peak timing error at the reference frequency, reference
    marks 200 ps before every 18th edge, and constant supply currents."""
    count = np.arange(SPUR_CYCLES * N + 2)
    ideal = count / CARRIER
    output = ideal + peak * np.sin(2 * np.pi * CARRIER / N * ideal)
    marks = ideal[1::N][:SPUR_CYCLES + 1] - 200e-12
    time = np.linspace(0, output[-1] + 1e-9, 4001)
    waves = {"time": time}
    for supply, current in CURRENTS.items():
        waves[f"i({supply})"] = np.full(time.shape, -current)
    return waves, output, marks


def window(offsets, peak=2e-12):
    waves, output, marks = locked_run(peak)
    offsets = np.asarray(offsets, dtype=float)
    return loop.window_figures(waves, VDD, marks[:POWER_CYCLES + 1], offsets[:POWER_CYCLES + 1], output,
                               "check", 20, marks, offsets)


def test_power_by_domain_and_the_spur_of_a_known_timing_error(capsys):
    figures, failures = window(np.full(SPUR_CYCLES + 1, 20e-12))
    assert failures == []
    assert figures["power_vdd_reg_mw"] == pytest.approx(1.5e-3 * VDD * 1e3, rel=1e-3)
    assert figures["power_vdd_mon_mw"] == pytest.approx(2e-6 * VDD * 1e3, rel=1e-3)
    ip = sum(CURRENTS[supply] for supply in loop.DOMAINS)
    assert figures["power_mw"] == pytest.approx(ip * VDD * 1e3, rel=1e-3)
    # the bench's own supply is not the IP's
    assert figures["power_bench_mw"] == pytest.approx(3e-4 * VDD * 1e3, rel=1e-3)
    # sidebands of a peak timing error A at f0 lie 20 log10(pi f0 A) below the carrier
    assert figures["spur_below_carrier_db"] == pytest.approx(-20 * np.log10(np.pi * CARRIER * 2e-12), abs=0.05)
    doubled, _ = window(np.full(SPUR_CYCLES + 1, 20e-12), peak=4e-12)
    assert doubled["spur_below_carrier_db"] == pytest.approx(figures["spur_below_carrier_db"] - 6.02, abs=0.05)
    assert "spur read from reference edge 20" in capsys.readouterr().out


@pytest.mark.parametrize("where", [POWER_CYCLES + 1, SPUR_CYCLES])
@pytest.mark.parametrize("sign", [1, -1])
def test_no_spur_while_a_cycle_past_the_power_window_is_out_of_lock(capsys, where, sign):
    offsets = np.full(SPUR_CYCLES + 1, 20e-12)
    offsets[where] = sign * 150e-12
    figures, failures = window(offsets)
    # the power window itself stays in lock, so nothing fails and power is read
    assert failures == []
    assert "power_mw" in figures
    assert "spur_below_carrier_db" not in figures
    assert "exceeds 100 ps" in capsys.readouterr().out


@pytest.mark.parametrize("where", [0, POWER_CYCLES])
def test_an_offset_over_100_ps_in_the_power_window_fails(where):
    offsets = np.full(SPUR_CYCLES + 1, -20e-12)
    offsets[where] = 101e-12
    figures, failures = window(offsets)
    assert len(failures) == 1 and "power window exceeds 100 ps" in failures[0]
    assert figures["check_window_phase_ps"] == pytest.approx(101, abs=1e-6)
    assert "spur_below_carrier_db" not in figures


def test_the_spur_cycles_must_start_with_the_power_window():
    waves, output, marks = locked_run()
    offsets = np.zeros(SPUR_CYCLES + 1)
    with pytest.raises(ValueError):
        loop.window_figures(waves, VDD, marks[:POWER_CYCLES + 1], offsets[:POWER_CYCLES + 1], output,
                            "check", 20, marks[1:], offsets[1:])
    with pytest.raises(ValueError):
        loop.window_figures(waves, VDD, marks[:POWER_CYCLES + 1], offsets[:POWER_CYCLES + 1], output,
                            "check", 20, marks, offsets[:-1])
