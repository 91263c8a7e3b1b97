import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def test_check_runs_in_lock_then_late_then_window_then_early():
    feedback = 1e-9 + loop.TREF * np.arange(7)
    edges = np.array(loop.check_edges(feedback))
    lead = feedback.size - 1
    late = loop.CHECK_CYCLES + loop.RECOVERY_CYCLES + loop.TAIL_CYCLES + 1
    early = loop.CHECK_CYCLES + 1
    assert edges.size == lead + late + early
    assert np.all(np.diff(edges) > 0)
    # through the warm-up the reference sits on every feedback edge but the last
    assert edges[:lead] == pytest.approx(feedback[:-1], abs=1e-15)
    timeline = feedback[-1] + loop.TREF * np.arange(late + early)
    # the reference runs 300 ps before the feedback's timeline (feedback late) through
    # the late check, the recovery and the power window
    assert edges[lead:lead + late] - timeline[:late] == pytest.approx(-loop.CHECK_OFFSET, abs=1e-15)
    # then steps back onto the timeline (feedback early)
    assert edges[lead + late:] - timeline[late:late + early] == pytest.approx(0, abs=1e-15)


def test_check_job_writes_the_code_from_the_start(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "signoff_includes", lambda: "")
    feedback = 1e-9 + loop.TREF * np.arange(7)
    (deck, folder, name), start = loop.check_job(tmp_path, 1.8, [0, 1, 1], 18, 0.72, feedback, "check")
    # code 18 sets bits 1 and 4, as constant sources
    assert "Vcode1 code1_drive 0 1.8" in deck and "Vcode4 code4_drive 0 1.8" in deck
    assert "pwl(0 0" not in deck.split("Vcode0")[1].split("xpll")[0]
    # the marks the check reads from sit between the last lead edge and the late check
    assert feedback[-2] < start < feedback[-1] - loop.CHECK_OFFSET
