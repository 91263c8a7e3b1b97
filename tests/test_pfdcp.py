import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "pfdcp", Path(__file__).resolve().parents[1] / "benches" / "pfdcp.py")
pfdcp = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pfdcp)

ICP = 5e-6
C1 = 50e-12
C2 = 1.5e-12


def linear_charges(offsets, zero):
    """Charge a cycle of a pump of ICP whose charge is zero at the given feedback offset."""
    return ICP * (np.asarray(offsets) - zero)


# zero crossing

def test_known_zero_between_the_offsets():
    offsets = [-40e-12, 40e-12]
    assert pfdcp.zero_charge_offset(offsets, linear_charges(offsets, 23e-12)) == pytest.approx(23e-12, abs=1e-15)


def test_known_zero_outside_the_offsets_is_extrapolated():
    offsets = [-40e-12, 40e-12]
    assert pfdcp.zero_charge_offset(offsets, linear_charges(offsets, -70e-12)) == pytest.approx(-70e-12, abs=1e-15)


def test_three_offsets_pick_the_bracketing_segment():
    offsets = [-40e-12, 0.0, 40e-12]
    # slope doubles above zero offset; the crossing lies in the upper segment
    charges = [-0.4e-15, -0.2e-15, 0.2e-15]
    assert pfdcp.zero_charge_offset(offsets, charges) == pytest.approx(20e-12, abs=1e-15)


def test_order_of_the_offsets_does_not_matter():
    offsets = [40e-12, -40e-12]
    assert pfdcp.zero_charge_offset(offsets, linear_charges(offsets, 10e-12)) == pytest.approx(10e-12, abs=1e-15)


def test_twice_the_charge_moves_the_zero():
    offsets = [-40e-12, 40e-12]
    charges = linear_charges(offsets, 0.0) + 0.5e-15
    once = pfdcp.zero_charge_offset(offsets, charges)
    twice = pfdcp.zero_charge_offset(offsets, linear_charges(offsets, 0.0) + 1.0e-15)
    assert once == pytest.approx(-100e-12, abs=1e-15)
    assert twice == pytest.approx(2 * once, abs=1e-15)


def test_phase_error_is_positive_when_feedback_must_lead():
    offsets = [-40e-12, 40e-12]
    # extra up charge: balance needs the feedback edge 20 ps early
    charges = linear_charges(offsets, -20e-12)
    assert pfdcp.static_phase_error(offsets, charges) == pytest.approx(20e-12, abs=1e-15)
    assert pfdcp.static_phase_error(offsets, linear_charges(offsets, 20e-12)) == pytest.approx(-20e-12, abs=1e-15)


def test_swapped_sign_is_caught():
    offsets = [-40e-12, 40e-12]
    with pytest.raises(ValueError):
        pfdcp.zero_charge_offset(offsets, -linear_charges(offsets, 5e-12))


def test_flat_charge_is_caught():
    with pytest.raises(ValueError):
        pfdcp.zero_charge_offset([-40e-12, 40e-12], [1e-16, 1e-16])


@pytest.mark.parametrize("offsets, charges", [
    ([], []),
    ([40e-12], [1e-16]),
    ([-40e-12, 40e-12], [1e-16]),
    ([-40e-12, 40e-12], [np.nan, 1e-16]),
    ([40e-12, 40e-12], [1e-16, 2e-16]),
])
def test_missing_or_garbled_charges_fail(offsets, charges):
    with pytest.raises(ValueError):
        pfdcp.zero_charge_offset(offsets, charges)


# charge from the filter voltages

def filter_waveform(charges, period=20e-9, points=50):
    """Filter voltages for known charges a cycle, with C2 moving ahead of C1 in each cycle."""
    t = np.linspace(0.0, period * len(charges), points * len(charges) + 1)
    total = np.concatenate(([0.0], np.cumsum(charges)))
    cycle = np.minimum((t // period).astype(int), len(charges) - 1)
    share = (t - cycle * period) / period
    stored = total[cycle] + (total[cycle + 1] - total[cycle]) * np.minimum(share * 4, 1.0)
    # half the new charge sits on C2 for the first part of the cycle, then spreads
    on_c2 = 0.5 * (total[cycle + 1] - total[cycle]) * np.clip(1 - share * 2, 0, 1)
    vctrl = 0.7 + (stored / (C1 + C2)) + on_c2 / C2
    vnr = (stored - C2 * (vctrl - 0.7)) / C1 + 0.7
    return t, vctrl, vnr


def test_cycle_charges_recover_known_charges():
    known = np.array([0.3e-15, -0.5e-15, 0.1e-15])
    t, vctrl, vnr = filter_waveform(known)
    instants = np.arange(4) * 20e-9
    assert pfdcp.cycle_charges(t, vctrl, vnr, C1, C2, instants) == pytest.approx(known, abs=1e-19)


def test_cycle_charges_need_both_capacitors_in_the_right_place():
    known = np.array([0.3e-15, -0.5e-15])
    t, vctrl, vnr = filter_waveform(known)
    instants = np.array([0.0, 10e-9, 30e-9])
    right = pfdcp.cycle_charges(t, vctrl, vnr, C1, C2, instants)
    swapped = pfdcp.cycle_charges(t, vctrl, vnr, C2, C1, instants)
    assert not np.allclose(right, swapped, atol=1e-18)


@pytest.mark.parametrize("change", ["short", "nan", "outside", "backwards", "capacitance"])
def test_garbled_waveform_fails(change):
    t, vctrl, vnr = filter_waveform(np.array([0.3e-15, -0.5e-15]))
    instants = np.array([0.0, 20e-9, 40e-9])
    c1 = C1
    if change == "short":
        vnr = vnr[:-1]
    elif change == "nan":
        vctrl = vctrl.copy()
        vctrl[5] = np.nan
    elif change == "outside":
        instants = np.array([0.0, 20e-9, 60e-9])
    elif change == "backwards":
        instants = np.array([0.0, 40e-9, 20e-9])
    else:
        c1 = 0.0
    with pytest.raises(ValueError):
        pfdcp.cycle_charges(t, vctrl, vnr, c1, C2, instants)


def test_lock_point_reads_the_corner_table_and_refuses_an_unknown_corner():
    import json
    table = json.loads((pfdcp.PARAMS / "ss.json").read_text())["table"]["18"]
    assert pfdcp.lock_point("ss") == (pytest.approx(table["vctrl"]), table["code"])
    assert pfdcp.lock_point("ss") != pfdcp.lock_point("ff")
    for corner in ("", "nokit"):
        with pytest.raises(ValueError):
            pfdcp.lock_point(corner)


# follower offset

def test_window_mean_of_a_ramp_is_its_midpoint():
    t = np.array([0.0, 1e-9, 4e-9])
    values = np.array([0.0, 1.0, 4.0])
    assert pfdcp.window_mean(t, values, 0.5e-9, 3.5e-9) == pytest.approx(2.0, abs=1e-12)


def test_window_mean_weights_time_not_points():
    # dense points on the low part must not pull the mean down
    t = np.concatenate((np.linspace(0.0, 1e-9, 101), [1.001e-9, 4e-9]))
    values = np.concatenate((np.zeros(101), [3.0, 3.0]))
    assert pfdcp.window_mean(t, values, 0.0, 4e-9) == pytest.approx((0.0015e-9 + 3 * 2.999e-9) / 4e-9, rel=1e-9)


def test_offset_is_dummy_minus_vctrl_inside_the_window_only():
    t = np.linspace(0.0, 10e-9, 1001)
    vctrl = np.full_like(t, 0.72)
    dummy = vctrl + 4e-3
    # a pulse after the window, 20 mV the other way, must not count
    dummy[t > pfdcp.FIRST_EDGE] -= 20e-3
    assert pfdcp.follower_offset(t, dummy, vctrl) == pytest.approx(4e-3, abs=1e-9)
    assert pfdcp.follower_offset(t, vctrl, dummy) == pytest.approx(-4e-3, abs=1e-9)


def test_offset_window_lies_before_the_first_edge():
    start, stop = pfdcp.OFFSET_WINDOW
    assert 0 <= start < stop < pfdcp.FIRST_EDGE


@pytest.mark.parametrize("change", ["outside", "empty", "nan", "short", "backwards"])
def test_garbled_offset_input_fails(change):
    t = np.linspace(0.0, 10e-9, 101)
    values = np.full_like(t, 4e-3)
    start, stop = 0.5e-9, 2.5e-9
    if change == "outside":
        stop = 11e-9
    elif change == "empty":
        stop = start
    elif change == "nan":
        values[10] = np.nan
    elif change == "short":
        values = values[:-1]
    else:
        t = t[::-1].copy()
    with pytest.raises(ValueError):
        pfdcp.window_mean(t, values, start, stop)


# node capacitance probe

NETLIST = """* cells
.subckt other a b
R1 a b 1k
.ends other
.subckt cp vdd vss up out
+ dn
XM1 nup up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XM2 nup dn dummy vss sky130_fd_pr__nfet_01v8 w=1 l=1
XM3 out dn ndn vss sky130_fd_pr__nfet_01v8 w=1 l=1
Cw ndn vss 3f
.ends cp
"""


def test_probe_copy_is_renamed_with_the_inner_nodes_as_ports():
    text = pfdcp.probe_subcircuit(NETLIST)
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "cp_probe", "vdd", "vss", "up", "out", "dn", "nup", "ndn"]
    assert lines[-1] == ".ends"
    assert "R1 a b 1k" not in text
    assert "Cw ndn vss 3f" in lines


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("ndn", "nx"),
    NETLIST.replace(".subckt cp ", ".subckt cpx "),
    NETLIST.replace("vdd vss up out", "vdd vss up out nup"),
])
def test_probe_copy_refuses_a_missing_node_or_subcircuit(netlist):
    with pytest.raises(ValueError):
        pfdcp.probe_subcircuit(netlist)


def probe_figures(bare_half, bare_full, added_half=50e-15, added_full=50e-15):
    return {"bare_half": bare_half, "bare_full": bare_full,
            "loaded_half": bare_half + added_half, "loaded_full": bare_full + added_full}


def test_node_capacitance_reads_the_full_frequency_figure():
    assert pfdcp.node_capacitance(probe_figures(61e-15, 60e-15)) == pytest.approx(60e-15)


@pytest.mark.parametrize("figures", [
    probe_figures(66e-15, 60e-15),
    probe_figures(60e-15, 60e-15, added_full=100e-15),
    probe_figures(60e-15, 60e-15, added_half=25e-15),
    probe_figures(-60e-15, -60e-15),
    {"bare_half": 60e-15, "bare_full": 60e-15, "loaded_half": 110e-15},
    probe_figures(np.nan, 60e-15),
])
def test_node_capacitance_refuses_a_moving_or_wrong_reading(figures):
    with pytest.raises(ValueError):
        pfdcp.node_capacitance(figures)


def passive_probe(tmp_path, switch_ohms):
    """60 fF on the node, and a switch of switch_ohms to a 2 pF dummy node."""
    deck = f"""passive node probe
Iprobe 0 node dc 0 ac 1
Cnode node 0 60f
Rswitch node dummy {switch_ohms}
Cdummy dummy 0 2p
Rhold dummy 0 100k
Cknown node 0 0
{pfdcp.probe_control("node")}.end
"""
    log = pfdcp.spice.run(deck, tmp_path, "probe")
    return pfdcp.spice.echoed(log, pfdcp.PROBE_FIGURES)


@pytest.mark.parametrize("switch_ohms", [900, 450])
def test_probe_reads_a_known_capacitor_behind_a_switch(tmp_path, switch_ohms):
    # about the pump's on switch at tt and at ff
    assert pfdcp.node_capacitance(passive_probe(tmp_path, switch_ohms)) == pytest.approx(60e-15, rel=0.01)


def test_probe_refuses_a_reading_the_switch_path_still_moves(tmp_path):
    # with 100 ohms the dummy node's 2 pF still shows at the probe frequency
    with pytest.raises(ValueError):
        pfdcp.node_capacitance(passive_probe(tmp_path, 100))


# the probes run only when asked for

@pytest.mark.parametrize("value, wanted", [(None, False), ("0", False), ("1", True)])
def test_probes_follow_their_variable(monkeypatch, value, wanted):
    if value is None:
        monkeypatch.delenv(pfdcp.PROBES, raising=False)
    else:
        monkeypatch.setenv(pfdcp.PROBES, value)
    assert pfdcp.probes_wanted() is wanted


@pytest.mark.parametrize("value", ["yes", "2", ""])
def test_a_garbled_probe_variable_is_refused(monkeypatch, value):
    monkeypatch.setenv(pfdcp.PROBES, value)
    with pytest.raises(ValueError):
        pfdcp.probes_wanted()
