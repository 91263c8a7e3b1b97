import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def test_check_clears_then_runs_in_lock_then_window_then_late_then_early():
    feedback = 1e-9 + loop.TREF * np.arange(loop.LEAD_CYCLES + 4)
    edges = np.array(loop.check_edges(feedback))
    lead = loop.LEAD_CYCLES
    window_stop, late_start, early_start = loop.check_marks()
    # 20 cycles of power window, the steady cycles, then ten judged cycles each way
    assert window_stop == loop.TAIL_CYCLES
    assert late_start == loop.TAIL_CYCLES + loop.STEADY_CYCLES + 1
    assert early_start == late_start + loop.CHECK_CYCLES + 1
    after = early_start + loop.CHECK_CYCLES + 1
    assert edges.size == 1 + lead + after
    assert np.all(np.diff(edges) > 0)
    # the clearing edge sits between the two feedback edges before the cycles in lock
    assert feedback[-lead - 2] < edges[0] < feedback[-lead - 1]
    # through the cycles in lock the reference sits on the feedback edges before the last
    assert edges[1:1 + lead] == pytest.approx(feedback[-lead - 1:-1], abs=1e-15)
    timeline = feedback[-1] + loop.TREF * np.arange(after)
    marks = edges[1 + lead:]
    # the power window and the steady cycles stay on the timeline (in lock)
    assert marks[:late_start] - timeline[:late_start] == pytest.approx(0, abs=1e-15)
    # the late check runs 300 ps before it (feedback late)
    assert marks[late_start:early_start] - timeline[late_start:early_start] == pytest.approx(
        -loop.CHECK_OFFSET, abs=1e-15)
    # then the reference steps back onto it (feedback early)
    assert marks[early_start:] - timeline[early_start:] == pytest.approx(0, abs=1e-15)


def test_check_needs_room_for_its_lead():
    feedback = 1e-9 + loop.TREF * np.arange(loop.LEAD_CYCLES + 2)
    with pytest.raises(loop.spice.SimulationError):
        loop.check_edges(feedback)


def test_check_job_writes_the_code_after_the_clearing_edge(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "signoff_includes", lambda: "")
    feedback = 1e-9 + loop.TREF * np.arange(loop.LEAD_CYCLES + 4)
    (deck, folder, name), start = loop.check_job(tmp_path, 1.8, [0, 1, 1], 18, 0.72, feedback, "check")
    clear = feedback[-loop.LEAD_CYCLES - 2] + loop.TREF / 4
    # code 18 sets bits 1 and 4, written 1 ns after the clearing edge
    assert f"Vcode1 code1_drive 0 pwl(0 0 {clear + 1e-9:.6e} 0" in deck
    assert f"Vcode4 code4_drive 0 pwl(0 0 {clear + 1e-9:.6e} 0" in deck
    # the check reads from a mark between the last lead edge and the power window
    assert feedback[-2] < start < feedback[-1]
