import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measurement import spice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_decks", ROOT / "benches" / "model" / "decks.py")
decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decks)

VDD = 1.8


def write_raw(path, waves):
    """An ascii raw file as ngspice writes it."""
    names = list(waves)
    points = len(waves[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f"{point}\t{waves[names[0]][point]:.15e}")
        lines += [f"\t{waves[name][point]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def square(t, edges, width):
    """High for width after each edge, with 10 ps ramps."""
    wave = np.zeros_like(t)
    for edge in edges:
        wave = np.maximum(wave, np.clip((t - edge) / 10e-12, 0, 1) * np.clip((edge + width - t) / 10e-12 + 1, 0, 1))
    return VDD * wave


def test_pulses_pair_each_rise_with_its_fall():
    t = np.linspace(0, 100e-9, 100001)
    found = decks.pulses(t, square(t, [10e-9, 50e-9], 3e-9), VDD / 2)
    assert found[:, 0] == pytest.approx([10e-9 + 5e-12, 50e-9 + 5e-12], abs=2e-12)
    assert found[:, 1] - found[:, 0] == pytest.approx([3e-9] * 2, abs=2e-12)


def test_divider_delay_and_period(tmp_path):
    t = np.linspace(0, 90e-9, 180001)
    clock = square(t, np.arange(0.2e-9, 90e-9, 1 / 900e6), 0.5 / 900e6)
    fb_edges = 0.2e-9 + np.arange(3) * 18 / 900e6 + 30e-9 + 220e-12
    write_raw(tmp_path / "divider18.raw", {"time": t, "v(clk)": clock, "v(fb)": square(t, fb_edges, 10e-9)})
    period, delay = decks.read_divider(tmp_path, VDD, 18)
    assert period == pytest.approx(20e-9, rel=1e-4)
    assert delay == pytest.approx(220e-12, abs=3e-12)
    with pytest.raises(spice.SimulationError):
        decks.read_divider(tmp_path, VDD, 17)


def test_window_thresholds_from_a_ramp(tmp_path):
    t = np.linspace(0, 2.4e-6, 240001)
    clock_edges = np.arange(5e-9, 2.4e-6, 20e-9)
    vctrl = 0.45 + 0.3 * t / 1e-6
    sampled = np.interp(clock_edges, t, vctrl)
    hi_edges = clock_edges[sampled > 0.92]
    lo_edges = clock_edges[sampled < 0.58]
    hi = np.where(t > hi_edges[0] + 0.5e-9, VDD, 0.0)
    lo = np.where(t > lo_edges[-1] + 20e-9 + 0.5e-9, 0.0, VDD)
    write_raw(tmp_path / "vwin.raw", {"time": t, "v(clk)": square(t, clock_edges, 10e-9),
                                     "v(vctrl)": vctrl, "v(hi)": hi, "v(lo)": lo})
    high, low = decks.read_vwin(tmp_path, VDD)
    assert high == pytest.approx(0.92, abs=0.007)
    assert low == pytest.approx(0.58, abs=0.007)

    # lo still low from power-up at the first edge
    powered = np.where(t < clock_edges[0] + 1e-9, 0.0, lo)
    write_raw(tmp_path / "vwin.raw", {"time": t, "v(clk)": square(t, clock_edges, 10e-9),
                                     "v(vctrl)": vctrl, "v(hi)": hi, "v(lo)": powered})
    assert decks.read_vwin(tmp_path, VDD)[1] == pytest.approx(0.58, abs=0.007)
    write_raw(tmp_path / "vwin.raw", {"time": t, "v(clk)": square(t, clock_edges, 10e-9),
                                     "v(vctrl)": vctrl, "v(hi)": 0 * t, "v(lo)": 0 * t + VDD})
    with pytest.raises(spice.SimulationError):
        decks.read_vwin(tmp_path, VDD)


def detector_waves(reset, ramp, offsets=decks.PFD_OFFSETS):
    t = np.linspace(0, 130e-9, 260001)
    up, dn, seen = [], [], []
    for k, offset in enumerate(offsets):
        ref = 5e-9 + k * 20e-9
        fb = ref + offset
        last = max(ref, fb)
        up.append((ref, last + reset - ref))
        dn.append((fb, last + reset - fb))
        if abs(offset) + reset > ramp:
            seen.append(min(ref, fb) + ramp)
    waves = {"time": t, "v(up)": 0 * t, "v(dn)": 0 * t}
    for name, pulses in (("v(up)", up), ("v(dn)", dn)):
        for start, width in pulses:
            if width > 0:
                waves[name] = np.maximum(waves[name], square(t, [start], width))
    waves["v(xdut.seen)"] = square(t, seen, 3e-9)
    return waves


def test_detector_reset_and_wide(tmp_path):
    write_raw(tmp_path / "pfd.raw", detector_waves(280e-12, 2.3e-9))
    reset, wide_up, wide_down = decks.read_pfd(tmp_path, VDD)
    assert reset == pytest.approx(280e-12, abs=2e-12)
    assert wide_up == pytest.approx(2.3e-9 - 280e-12, abs=5e-12)
    assert wide_down == pytest.approx(2.3e-9 - 280e-12, abs=5e-12)


def test_detector_without_a_trip_fails(tmp_path):
    write_raw(tmp_path / "pfd.raw", detector_waves(280e-12, 9e-9))
    with pytest.raises(spice.SimulationError):
        decks.read_pfd(tmp_path, VDD)


def cycle_window(t, k):
    start = 5e-9 + k * 20e-9
    return (t > start - 10e-9) & (t < start + 10e-9)


def test_detector_without_reset_pulses(tmp_path):
    write_raw(tmp_path / "pfd.raw", detector_waves(0.0, 2.3e-9))
    reset, wide_up, wide_down = decks.read_pfd(tmp_path, VDD)
    assert reset == 0.0
    assert wide_up == pytest.approx(2.3e-9, abs=5e-12)
    assert wide_down == pytest.approx(2.3e-9, abs=5e-12)


def test_detector_missing_one_output_counts_zero(tmp_path):
    for name in ("v(up)", "v(dn)"):
        waves = detector_waves(280e-12, 2.3e-9)
        waves[name][cycle_window(waves["time"], 3)] = 0.0
        write_raw(tmp_path / "pfd.raw", waves)
        reset, _, _ = decks.read_pfd(tmp_path, VDD)
        assert reset == pytest.approx(280e-12 * 5 / 6, abs=2e-12)


def test_detector_without_a_leading_pulse_fails(tmp_path):
    for k, name in ((2, "v(up)"), (4, "v(dn)")):
        waves = detector_waves(280e-12, 2.3e-9)
        waves[name][cycle_window(waves["time"], k)] = 0.0
        write_raw(tmp_path / "pfd.raw", waves)
        with pytest.raises(spice.SimulationError):
            decks.read_pfd(tmp_path, VDD)


def test_detector_with_two_pulses_in_a_cycle_fails(tmp_path):
    waves = detector_waves(280e-12, 2.3e-9)
    waves["v(dn)"] = np.maximum(waves["v(dn)"], square(waves["time"], [27e-9], 280e-12))
    write_raw(tmp_path / "pfd.raw", waves)
    with pytest.raises(spice.SimulationError):
        decks.read_pfd(tmp_path, VDD)


def test_detector_without_a_raw_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        decks.read_pfd(tmp_path, VDD)


def test_pump_codes_from_legs(tmp_path):
    points = decks.PUMP_POINTS
    unit = 0.5e-6
    log = []
    for code in decks.PUMP_LEG_CODES:
        log.append(f"up_{code} = {unit * code + 1e-9}")
        log.append(f"down_{code} = {-(unit * code * 1.02 + 2e-9)}")
    shape = np.array([0.99, 0.995, 1.0, 1.004, 1.01])
    np.savetxt(tmp_path / "pump_up.txt", np.column_stack((points, 63 * unit * shape)))
    np.savetxt(tmp_path / "pump_down.txt", np.column_stack((points, -63 * unit * 1.02 * shape[::-1])))
    found = decks.read_pump(tmp_path, "\n".join(log))
    up = np.array(found["up_a"])
    down = np.array(found["down_a"])
    assert up[10] == pytest.approx((10 * unit + 1e-9) * shape, rel=1e-9)
    assert down[10] == pytest.approx((10 * unit * 1.02 + 2e-9) * shape[::-1], rel=1e-9)
    assert up[0, 2] == pytest.approx(1e-9)
    assert up[63, 2] == pytest.approx(63 * unit + 1e-9, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        decks.read_pump(tmp_path, "\n".join(log[:-1]))


def test_boost_ratio_per_side_and_of_the_mean():
    log = "\n".join(["up_boost0 = 5e-06", "up_boost1 = 2.05e-05", "down_boost0 = -5.2e-06", "down_boost1 = -2e-05"])
    found = decks.read_boost(log)
    assert found["boost_up_ratio"] == pytest.approx(4.1)
    assert found["boost_down_ratio"] == pytest.approx(20 / 5.2)
    assert found["boost_ratio"] == pytest.approx(40.5 / 10.2)
    with pytest.raises(spice.SimulationError):
        decks.read_boost("\n".join(log.splitlines()[:-1]))
    # a down current read with the wrong sign gives no current
    with pytest.raises(spice.SimulationError):
        decks.read_boost(log.replace("-2e-05", "2e-05"))


def test_filter_runs_come_back_in_the_deck_order():
    runs = [(0, 0.75), (1, 0.55), (1, 0.75), (1, 0.95)]
    lines = []
    for index in range(len(runs)):
        lines += [f"top_re_{index} = {index + 1}", f"top_im_{index} = -{index + 2}",
                  f"inner_re_{index} = {index + 3}", f"inner_im_{index} = -{index + 4}"]
    found = decks.read_filter("\n".join(lines), runs)
    assert found[0] == (complex(1, -2), complex(3, -4))
    assert found[3] == (complex(4, -5), complex(6, -7))
    with pytest.raises(spice.SimulationError):
        decks.read_filter("\n".join(lines[:-1]), runs)


def test_release_charge_from_both_plates():
    log = "nr_before = 0.75\ntop_before = 0.75\nnr_after = 0.7489\ntop_after = 0.7489"
    assert decks.read_release(log, 50e-12, 1.5e-12) == pytest.approx(-1.1e-3 * 51.5e-12)
    with pytest.raises(spice.SimulationError):
        decks.read_release(log.replace("top_after = 0.7489", "top_after = 0.7520"), 50e-12, 1.5e-12)
    with pytest.raises(spice.SimulationError):
        decks.read_release("\n".join(log.splitlines()[:3]), 50e-12, 1.5e-12)
