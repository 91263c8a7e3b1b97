import copy
import math

import numpy as np
import pytest

from model import blocks, fit, hop, linear, loop, params

R, C1, C2 = 10e3, 50e-12, 1.5e-12
ICP = 5e-6
KVCO = 3e9


def synthetic(reference=50e6, c2=C2, regulator_hz=400e6, fb_delay=0.2e-9, slew=100e-6):
    """A straight-line ring, a flat pump of 0.5 uA a unit and a fast regulator."""
    points = [0.45, 0.75, 1.05]
    wn = 2 * math.pi * regulator_hz
    curve = {"vctrl": [0.5, 1.0], "f_hz": [900e6 - 0.25 * KVCO, 900e6 + 0.25 * KVCO]}
    table = {}
    for n in range(9, 19):
        table[str(n)] = {"band": 6, "vctrl": 0.75, "kvco_hz_per_v": KVCO, "code": 10, "level": 16}
    return {
        "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
        "reference_hz": reference,
        "window": {"low": 0.55, "high": 0.95, "vmid": 0.75},
        "filter": {"r_ohm": R, "c1_f": C1, "c2_f": c2, "r_acq": R / 2},
        "pump": {"vctrl": points, "up_a": [[0.5e-6 * code] * 3 for code in range(64)],
                 "down_a": [[0.5e-6 * code] * 3 for code in range(64)], "boost_ratio": 4.0},
        "pfd": {"reset_s": 0.28e-9, "wide_up_s": 2e-9, "wide_down_s": 2e-9},
        "divider": {"delay_s": fb_delay},
        "regulator": {"points": [0.55, 0.75, 0.95],
                      "responses": [{"a0": wn * wn, "a1": 2 * 0.7 * wn, "b1": 0.0}] * 3},
        "ring": {"temp": 27, "bands": {"6": curve}},
        "ring_opposite": {"temp": 125, "bands": {"6": curve}},
        "vwin": {"hi_v": 0.92, "lo_v": 0.58, "above_offset_v": 0.0},
        "preset": {"vset0_v": 0.55, "step_v": 0.0125, "slew_a": slew, "r_switch_ohm": 400.0,
                   "offset_v": 0.0, "idle_leak_a": 0.0},
        "preset_opposite": {"vset0_v": 0.55, "step_v": 0.0125, "slew_a": slew, "r_switch_ohm": 400.0,
                            "offset_v": 0.0, "idle_leak_a": 0.0},
        "table": table,
        "table_opposite": copy.deepcopy(table),
    }


# filter

def test_filter_update_matches_closed_form():
    p = synthetic()
    part = loop.LinearPart(blocks.Filter(p), blocks.Regulator(p))
    z0 = np.array([0.70, 0.74, 0.74, 0.0])
    current = 5e-6
    times = np.array([0.0, 1e-9, 10e-9, 100e-9])
    z = part.states(z0, times, 0.74, loop.Drive(R, pump_current=current))

    # charge on both capacitors grows as I t; their difference relaxes with R C1 C2 / (C1 + C2)
    total = C1 * z0[0] + C2 * z0[1] + current * times
    tau = R * C1 * C2 / (C1 + C2)
    final = current * R * C1 / (C1 + C2)
    difference = final + (z0[1] - z0[0] - final) * np.exp(-times / tau)
    v1 = (total - C2 * difference) / (C1 + C2)
    assert z[:, 0] == pytest.approx(v1, abs=1e-9)
    assert z[:, 1] == pytest.approx(v1 + difference, abs=1e-9)


def test_filter_update_with_the_driver_on_nr_settles_to_its_level():
    p = synthetic()
    part = loop.LinearPart(blocks.Filter(p), blocks.Regulator(p))
    drive = loop.Drive(R, 1 / 400.0, 0.825 / 400.0)
    z = part.states(np.array([0.7, 0.7, 0.7, 0.0]), np.array([5e-6]), 0.7, drive)
    assert z[0] == pytest.approx([0.825, 0.825, 0.825, 0.0], abs=1e-6)


def test_regulator_path_has_unity_gain_and_its_own_rise():
    p = synthetic()
    part = loop.LinearPart(blocks.Filter(p), blocks.Regulator(p))
    # vctrl stepped to 0.76 with u still at 0.75: u follows within a few regulator time constants
    z = part.states(np.array([0.76, 0.76, 0.75, 0.0]), np.array([0.2e-9, 20e-9]), 0.76, loop.Drive(R))
    assert 0.75 < z[0, 2] < 0.755
    assert z[1, 2] == pytest.approx(0.76, abs=1e-5)


# linear view

def textbook():
    """Second-order loop: C2 negligible, regulator fast, no delays."""
    return synthetic(reference=1e13, c2=1e-18, regulator_hz=1e12, fb_delay=0.0)


def test_linear_bandwidth_and_margin_on_a_second_order_loop():
    view = linear.LinearLoop(textbook(), 18)
    gain = ICP * KVCO / 18
    wn = math.sqrt(gain / C1)
    zeta = R * math.sqrt(gain * C1) / 2
    w3db = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    x = 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)
    margin = math.degrees(math.atan(2 * zeta * math.sqrt(x)))
    assert view.bandwidth() == pytest.approx(w3db / (2 * math.pi), rel=2e-3)
    assert view.phase_margin() == pytest.approx(margin, abs=0.05)


def test_linear_delay_and_c2_cost_margin():
    plain = linear.LinearLoop(textbook(), 18).phase_margin()
    full = linear.LinearLoop(synthetic(), 18).phase_margin()
    assert 5 < plain - full < 30


def test_figures_with_another_table_use_its_code():
    p = synthetic()
    other = copy.deepcopy(p["table"])
    for entry in other.values():
        entry["code"] = 20
    own = linear.figures(p, [18])[18]
    doubled = linear.figures(p, [18], other)[18]
    assert doubled["icp_a"] == pytest.approx(2 * own["icp_a"])
    assert doubled["bandwidth_hz"] > 1.3 * own["bandwidth_hz"]


def test_extremes_pick_the_worst_in_either_order():
    rows = {9: {"bandwidth_hz": 2e6, "phase_margin_deg": 60.0}, 10: {"bandwidth_hz": 3e6, "phase_margin_deg": 50.0}}
    assert linear.extremes(rows) == (2e6, 3e6, 50.0)
    assert linear.extremes(dict(reversed(list(rows.items())))) == (2e6, 3e6, 50.0)
    with pytest.raises(ValueError):
        linear.extremes({})
    with pytest.raises(ValueError):
        linear.extremes({9: {"bandwidth_hz": math.nan, "phase_margin_deg": 60.0}})


def test_jitter_transfers_pass_reference_low_and_ring_high():
    transfer = linear.jitter_transfer(synthetic(), 18)
    h_ref, h_vco = transfer(np.array([1e3, 100e6]))
    assert abs(h_ref[0]) == pytest.approx(18, rel=1e-3)
    assert abs(h_ref[1]) < 0.5
    assert abs(h_vco[0]) < 1e-3
    assert abs(h_vco[1]) == pytest.approx(1, abs=0.05)


# edge model

def run_step(p, step, cycles, n=18):
    sim = loop.Loop(p, n=n, band=6, code=10, vctrl=0.75, phase=step)
    while len(sim.ref_edges) < cycles:
        sim.next_event()
    return sim


def test_phase_step_settles_as_the_linear_view_says():
    p = synthetic()
    step = 50e-12
    sim = run_step(p, step, 150)
    reference, offsets = sim.offsets()
    expected = linear.LinearLoop(p, 18).step_error(reference - reference[0])
    assert np.max(np.abs(offsets / step - expected)) < 0.15
    # the first reference edge after which the error stays within 10% of the step
    edge_settled = np.nonzero(np.abs(offsets / step) > 0.1)[0][-1]
    linear_settled = np.nonzero(np.abs(expected) > 0.1)[0][-1]
    assert abs(edge_settled - linear_settled) <= 3


def test_phase_step_corrects_with_the_right_sign():
    p = synthetic()
    for step in (1e-9, -1e-9):
        sim = run_step(p, step, 6)
        _, offsets = sim.offsets()
        assert offsets[0] == pytest.approx(step, abs=5e-12)
        assert abs(offsets[3]) < abs(step)


def test_starts_in_lock_at_the_lock_point():
    sim = run_step(synthetic(), 0.0, 40)
    _, offsets = sim.offsets()
    assert np.max(np.abs(offsets)) < 2e-12
    assert sim.frequency == pytest.approx(900e6, rel=1e-5)


def test_events_alternate_and_time_advances():
    sim = loop.Loop(synthetic(), n=18, band=6, code=10, vctrl=0.75, phase=1e-9)
    last = 0.0
    kinds = []
    for _ in range(20):
        t, kind = sim.next_event()
        assert t >= last
        last = t
        kinds.append(kind)
    assert kinds[:4] == ["ref", "fb", "ref", "fb"]
    assert sim.time == last


# divider

@pytest.mark.parametrize("p_bits, s_bit, count", [(9, 0, 18), (4, 1, 9), (8, 1, 17), (5, 0, 10),
                                                   (2, 0, 8), (0, 1, 9), (12, 0, 18), (15, 1, 19)])
def test_divide_count_decodes_p_outside_four_to_nine(p_bits, s_bit, count):
    assert blocks.divide_count(p_bits, s_bit) == count


def test_divide_count_refuses_bad_bits():
    with pytest.raises(ValueError):
        blocks.divide_count(16, 0)
    with pytest.raises(ValueError):
        blocks.divide_count(9, 2)


@pytest.mark.parametrize("n", [17, 18, 9])
def test_open_loop_feedback_period_is_n_ring_cycles(n):
    """cal held at vmid: the feedback period is N periods of the ring at vmid."""
    p = synthetic()
    sim = loop.Loop(p, n=n, band=6, code=10, vctrl=0.75, cal=1, drive=1, level=16)
    for _ in range(12):
        sim.next_event()
    period = np.diff(sim.fb_edges[-3:])
    assert period == pytest.approx([n / 900e6] * 2, rel=1e-6)


def test_p_and_s_load_at_the_next_terminal_count():
    sim = loop.Loop(synthetic(), n=18, band=6, code=10, vctrl=0.75, cal=1, drive=1, level=16)
    for _ in range(4):
        sim.next_event()
    while sim.next_event()[1] != "fb":
        pass
    sim.controls(p=4, s=1)
    while sim.next_event()[1] != "fb":
        pass
    assert sim.n == 9
    while sim.next_event()[1] != "fb":
        pass
    edges = sim.fb_edges
    assert edges[-2] - edges[-3] == pytest.approx(18 / 900e6, rel=1e-6)
    assert edges[-1] - edges[-2] == pytest.approx(9 / 900e6, rel=1e-6)


# preset, acquisition mode, flags

def preset_trace(p, vctrl, level, stop):
    """(time, nr, vctrl) at every edge, rising and falling, with the driver on from t = 0."""
    sim = loop.Loop(p, n=18, band=6, code=10, vctrl=vctrl, cal=1, drive=1, level=level)
    rows = [(0.0, sim.nr, sim.vctrl)]
    while sim.time < stop:
        sim.next_event(falling=True)
        rows.append((sim.time, sim.nr, sim.vctrl))
    return np.array(rows)


def test_preset_slews_then_settles_through_the_switch():
    """0.60 to 0.85 V: slew at 100 uA into C1 + C2 until 40 mV short, then R_switch (C1 + C2)."""
    p = synthetic(slew=100e-6)
    rows = preset_trace(p, 0.60, 24, 400e-9)
    time, nr, vctrl = rows.T
    rate = 100e-6 / (C1 + C2)
    slew_end = (0.25 - 100e-6 * 400.0) / rate
    tau = 400.0 * (C1 + C2)
    during = time <= slew_end - 10e-9
    assert nr[during] == pytest.approx(0.60 + rate * time[during], abs=3e-3)
    after = time >= slew_end + 10e-9
    expected = 0.85 - 0.04 * np.exp(-(time[after] - slew_end) / tau)
    assert nr[after] == pytest.approx(expected, abs=3e-3)
    assert nr[-1] == pytest.approx(0.85, abs=1e-5)
    # while slewing vctrl trails nr by the ramp rate times R x C2 (15 ns)
    middle = (time > 40e-9) & (time < slew_end - 10e-9)
    assert nr[middle] - vctrl[middle] == pytest.approx(rate * R * C2, rel=0.05)
    assert vctrl[-1] == pytest.approx(0.85, abs=1e-5)


def test_preset_carries_its_offset_and_drive_low_leaves_nr_to_the_leak():
    p = synthetic()
    p["preset"]["offset_v"] = -0.010
    rows = preset_trace(p, 0.75, 16, 300e-9)
    assert rows[-1, 1] == pytest.approx(0.74, abs=1e-5)

    p["preset"]["idle_leak_a"] = 2e-9
    sim = loop.Loop(p, n=18, band=6, code=10, vctrl=0.75, cal=1, drive=0)
    sim.run_until(1e-6)
    # 2 nA for 1 us into C1 + C2 is 38.8 uV
    assert sim.nr - 0.75 == pytest.approx(2e-9 * sim.time / (C1 + C2), rel=0.05)


def test_drive_and_boost_need_their_parameters():
    p = synthetic()
    p["preset"] = None
    with pytest.raises(ValueError):
        loop.Loop(p, n=18, band=6, code=10, vctrl=0.75, cal=1, drive=1)
    p = synthetic()
    del p["pump"]["boost_ratio"]
    del p["filter"]["r_acq"]
    sim = loop.Loop(p, n=18, band=6, code=10, vctrl=0.75)
    with pytest.raises(ValueError):
        sim.controls(boost=1)
    with pytest.raises(ValueError):
        sim.controls(acq=1)
    with pytest.raises(ValueError):
        sim.controls(level=32)


def test_acquisition_doubles_the_bandwidth_and_keeps_the_margin():
    """Icp x 4 and R / 2: wn doubles and zeta is unchanged on a second-order loop."""
    p = textbook()
    normal = linear.LinearLoop(p, 18)
    fast = linear.LinearLoop(p, 18, acquisition=True)
    assert fast.icp == pytest.approx(4 * normal.icp)
    assert fast.filter.r == pytest.approx(R / 2)
    assert fast.bandwidth() == pytest.approx(2 * normal.bandwidth(), rel=2e-3)
    assert fast.phase_margin() == pytest.approx(normal.phase_margin(), abs=0.05)
    # the zero's ratio to the crossover holds
    zero = 1 / (2 * math.pi * R * C1)
    assert (2 * zero) / fast.crossover() == pytest.approx(zero / normal.crossover(), rel=2e-3)


def test_acquisition_step_follows_the_linear_view():
    p = synthetic()
    step = 50e-12
    # code 3 keeps the boosted loop slow enough for the linear view's Tref / 2 delay
    sim = loop.Loop(p, n=18, band=6, code=3, vctrl=0.75, phase=step, boost=1, acq=1)
    while len(sim.ref_edges) < 80:
        sim.next_event()
    reference, offsets = sim.offsets()
    fast = linear.LinearLoop(p, 18, code=3, acquisition=True).step_error(reference - reference[0])
    normal = linear.LinearLoop(p, 18, code=3).step_error(reference - reference[0])
    assert np.max(np.abs(offsets / step - fast)) < 0.15
    assert np.max(np.abs(offsets / step - normal)) > 0.3


@pytest.mark.parametrize("level, half, offset, above", [(19, 0, 0.0, 1), (21, 0, 0.0, 0), (20, 1, 0.0, 0),
                                                        (20, 1, -0.010, 1), (19, 0, 0.020, 0)])
def test_above_compares_vctrl_with_the_tap_and_its_offset(level, half, offset, above):
    """vctrl 0.80 V against vset = 0.55 + (2 level + half) x 6.25 mV plus the comparator's offset."""
    p = synthetic()
    p["vwin"]["above_offset_v"] = offset
    sim = loop.Loop(p, n=18, band=6, code=0, vctrl=0.80, level=level, half=half)
    while sim.next_event()[1] != "ref":
        pass
    assert sim.above == above


def test_falling_edges_lie_midway():
    sim = loop.Loop(synthetic(), n=18, band=6, code=10, vctrl=0.75)
    events = [sim.next_event(falling=True) for _ in range(9)]
    falls = [t for t, kind in events if kind == "ref_fall"]
    rises = [t for t, kind in events if kind == "ref"]
    assert falls[:3] == pytest.approx([10e-9, 30e-9, 50e-9], abs=1e-15)
    assert rises[:3] == pytest.approx([20e-9, 40e-9, 60e-9], abs=1e-15)


def test_window_flags_follow_vctrl():
    p = synthetic()
    for vctrl, flags in ((0.95, (1, 0)), (0.75, (0, 0)), (0.56, (0, 1))):
        sim = loop.Loop(p, n=18, band=6, code=0, vctrl=vctrl)
        while sim.next_event()[1] != "ref":
            pass
        assert (sim.hi, sim.lo) == flags


def test_wide_flags_a_long_pulse_and_clears_in_lock():
    p = synthetic()
    sim = run_step(p, 3e-9, 4)
    assert sim.wide == 1
    sim = run_step(p, 0.5e-9, 4)
    assert sim.wide == 0


def test_noiseless_run_has_no_jitter():
    sim = run_step(synthetic(), 0.0, 20)
    with pytest.raises(ValueError):
        sim.jitter()


def test_ring_noise_gives_its_period_jitter_with_the_loop_open():
    """White frequency noise of L(df) at df: cycle jitter is sqrt(L df^2 / f0^3)."""
    p = synthetic()
    level, offset = -90.0, 1e6
    sim = loop.Loop(p, n=18, band=6, code=10, vctrl=0.75, cal=1, drive=1, level=16,
                    noise={"vco_dbc_hz": (level, offset)}, seed=1)
    sim.run_until(2e-6)
    expected = math.sqrt(10 ** (level / 10) * offset ** 2 / 900e6 ** 3)
    assert sim.jitter()["period_rms_s"] == pytest.approx(expected, rel=0.1)


# hop timing

def test_hop_follows_the_logic_edge_order(monkeypatch):
    p = synthetic()
    p["ring"]["bands"]["5"] = {"vctrl": [0.5, 1.0], "f_hz": [700e6 - 0.25 * KVCO, 700e6 + 0.25 * KVCO]}
    p["table"]["14"] = {"band": 5, "vctrl": 0.75, "kvco_hz_per_v": KVCO, "code": 8, "level": 17}
    calls = []
    original = loop.Loop.controls

    def spy(self, **values):
        if hasattr(self, "fb_edges"):
            calls.append((self.time, len(self.fb_edges), len(self.ref_edges), values))
        return original(self, **values)

    monkeypatch.setattr(loop.Loop, "controls", spy)
    result = hop.hop(p, 18, 14)
    assert math.isfinite(result.settle)
    request, p_s, band, close, release = calls[:5]
    tref = 20e-9

    # the preset from the request, at a reference edge
    assert request[3] == {"cal": 1, "drive": 1, "level": 17, "half": 0}
    assert request[0] == pytest.approx(request[2] * tref, abs=1e-15)
    # p and s on the third fb edge after it, band and code on the fourth
    assert p_s[3] == {"p": 7, "s": 0}
    assert p_s[1] - request[1] == 3
    assert band[3] == {"band": 5, "code": 8}
    assert band[1] == p_s[1] + 1
    # the acknowledge seen on the third reference edge, then eight cycles of preset
    assert close[3] == {"cal": 0, "drive": 0, "boost": 1, "acq": 1}
    assert close[2] - band[2] == hop.ACK_SYNC_EDGES + hop.PRESET_CYCLES
    # 25 pump pulses in acquisition mode, released on a falling reference edge
    assert release[3] == {"boost": 0, "acq": 0}
    assert release[0] - close[0] == pytest.approx((hop.ACQ_CYCLES - 0.5) * tref, abs=1e-15)

    settle, trace = result
    assert settle == result.settle and trace == []
    split = result.split()
    assert sum(split.values()) == pytest.approx(result.settle)
    assert split["handshake"] == pytest.approx(p_s[0] - request[0])
    assert split["preset"] == pytest.approx(close[0] - band[0])


def test_worst_hop_in_either_order():
    settle = {(9, 10): 1e-6, (10, 9): 2e-6}
    assert hop.worst(settle) == ((10, 9), 2e-6)
    assert hop.worst(dict(reversed(list(settle.items())))) == ((10, 9), 2e-6)
    assert hop.worst({(9, 10): 1e-6, (10, 9): math.inf})[0] == (10, 9)
    with pytest.raises(ValueError):
        hop.worst({})


# parameters

def test_params_check_and_opposite():
    p = synthetic()
    p["ring_opposite"] = {"temp": 125, "bands": {"6": {"vctrl": [0.5, 1.0], "f_hz": [1e8, 2e8]}}}
    p["preset_opposite"]["step_v"] = 0.015
    other = params.opposite(p)
    assert other["ring"]["temp"] == 125
    assert other["ring_opposite"]["temp"] == 27
    assert other["preset"]["step_v"] == 0.015 and other["preset_opposite"]["step_v"] == 0.0125
    assert params.opposite(other)["preset"]["step_v"] == 0.0125
    del p["preset_opposite"]
    with pytest.raises(ValueError):
        params.opposite(p)
    broken = synthetic()
    del broken["pump"]
    with pytest.raises(ValueError):
        params.check(broken)
    with pytest.raises(ValueError):
        params.load("sf")


def test_retune_moves_the_ring_onto_other_curves():
    p = synthetic()
    other = copy.deepcopy(p)
    other["ring"]["bands"]["6"]["f_hz"] = [f * 0.9 for f in p["ring"]["bands"]["6"]["f_hz"]]
    sim = loop.Loop(p, n=18, band=6, code=10, vctrl=0.75)
    sim.retune(other)
    assert sim.frequency == pytest.approx(810e6, rel=1e-6)


@pytest.mark.parametrize("corner", params.CORNERS)
def test_committed_parameters_load(corner):
    p = params.load(corner)
    assert set(p["table"]) == {str(n) for n in range(9, 19)}
    assert set(p["ring"]["bands"]) == {str(band) for band in range(8)}
    for entry in p["table"].values():
        assert entry["band"] in p["ring"]["measured_bands"]
    other = params.opposite(p)
    assert other["ring"]["temp"] != p["ring"]["temp"]


@pytest.mark.parametrize("corner", params.CORNERS)
def test_phase_step_on_measured_parameters_follows_the_linear_view(corner):
    p = params.load(corner)
    # the preset's idle leak sets a standing offset that the linear view leaves out
    p["preset"]["idle_leak_a"] = 0.0
    # At the calibrated code, which holds the design bandwidth now that the pump's unit
    # and the DAC's step share one current; the linear view's Tref / 2 for the detector
    # departs more as the bandwidth rises.
    entry = p["table"]["18"]
    code = entry["code"]
    step = 50e-12
    sim = loop.Loop(p, n=18, band=entry["band"], code=code, vctrl=entry["vctrl"], phase=step)
    while len(sim.ref_edges) < 150:
        sim.next_event()
    reference, offsets = sim.offsets()
    expected = linear.LinearLoop(p, 18, code=code).step_error(reference - reference[0])
    assert np.max(np.abs(offsets / step - expected)) < 0.15


def test_tracking_tempco_from_the_gain_at_both_temperatures():
    """Gain 25% lower 98 K hotter: Icp x R must rise ln(1.25) / 98 a kelvin."""
    p = synthetic()
    hot = {"vctrl": [0.5, 1.0], "f_hz": [900e6 - 0.25 * KVCO * 0.8, 900e6 + 0.25 * KVCO * 0.8]}
    p["ring_opposite"] = {"temp": 125, "bands": {"6": hot}}
    found = linear.tracking_tempco(p, [18])
    assert found[(18, 6)] == pytest.approx(math.log(1.25) / 98, rel=1e-6)
    # seen from the hot side, the same coefficient
    other = params.opposite(p)
    assert linear.tracking_tempco(other, [18])[(18, 6)] == pytest.approx(math.log(1.25) / 98, rel=1e-6)
    # a band that does not reach N at one temperature gives nothing to judge
    p["ring_opposite"]["bands"]["6"] = {"vctrl": [0.5, 1.0], "f_hz": [100e6, 200e6]}
    with pytest.raises(ValueError):
        linear.tracking_tempco(p, [18])


def test_scaled_pump_scales_both_sides_and_leaves_the_original():
    p = synthetic()
    scaled = linear.scaled_pump(p, 1.5)
    assert blocks.Pump(scaled).currents(10, 0.75) == pytest.approx((7.5e-6, 7.5e-6))
    assert blocks.Pump(p).currents(10, 0.75) == pytest.approx((5e-6, 5e-6))


def test_flags_read_c1_plate():
    p = synthetic()
    sim = loop.Loop(p, n=18, band=6, code=0, vctrl=0.80, level=19)
    # nr well below vctrl at the edge itself: the comparators see nr
    sim.z[0] = 0.57
    sim._reference_edge()
    assert (sim.above, sim.lo) == (0, 1)
    sim.z[0] = 0.80
    sim._reference_edge()
    assert (sim.above, sim.lo) == (1, 0)


def test_release_charge_lands_on_c1_when_acq_falls():
    p = synthetic()
    p["filter"]["acq_release_c"] = -55e-15
    sim = loop.Loop(p, n=18, band=6, code=10, vctrl=0.75, cal=1, acq=1)
    sim.controls(acq=1)
    assert sim.nr == pytest.approx(0.75)
    sim.controls(acq=0)
    assert sim.nr - 0.75 == pytest.approx(-55e-15 / C1)
    # only the falling edge releases charge
    sim.controls(acq=0)
    assert sim.nr - 0.75 == pytest.approx(-55e-15 / C1)
    sim.run_until(0.5e-6)
    assert sim.vctrl - 0.75 == pytest.approx(-55e-15 / (C1 + C2), rel=1e-3)
