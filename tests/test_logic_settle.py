import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("settle", ROOT / "benches" / "logic" / "settle.py")
settle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settle)

TREF = 20e-9
N = 18
TARGET = N * 50e6


def edges(errors, start=0.0, open_until=0):
    """fb edges one reference period apart, each period off target by errors[i]."""
    result, time = [], start
    for index, error in enumerate(errors):
        result.append((time, N, index < open_until))
        time += N / (TARGET * (1 + error))
    result.append((time, N, False))
    return result


def test_known_answer():
    # 40 periods at 1%, then 100 periods within tolerance: settled at the end of the 40th
    run = edges([0.01] * 40 + [2e-4] * 100)
    assert settle.settle_time(0.0, run, TARGET) == pytest.approx(run[40][0], rel=1e-9)
    assert run[40][0] == pytest.approx(40 * TREF, rel=0.02)


def test_from_the_request():
    run = edges([0.01] * 40 + [0.0] * 100, start=1e-6)
    assert settle.settle_time(0.5e-6, run, TARGET) == pytest.approx(run[40][0] - 0.5e-6, rel=1e-9)


def test_half_frequency_is_out_of_tolerance():
    run = edges([0.0] * 100)
    assert settle.settle_time(0.0, run, 2 * TARGET) == math.inf
    assert settle.settle_time(0.0, run, TARGET) == 0.0


def test_sign_of_the_error_does_not_matter():
    above = settle.settle_time(0.0, edges([0.002] * 30 + [0.0] * 80), TARGET)
    below = settle.settle_time(0.0, edges([-0.002] * 30 + [0.0] * 80), TARGET)
    assert above == pytest.approx(below, rel=0.01)
    assert above > 29 * TREF


def test_latest_violation_wins_in_either_order():
    early = settle.settle_time(0.0, edges([0.01] * 10 + [0.0] * 20 + [0.01] * 5 + [0.0] * 80), TARGET)
    late = settle.settle_time(0.0, edges([0.01] * 5 + [0.0] * 20 + [0.01] * 10 + [0.0] * 80), TARGET)
    assert early == pytest.approx(35 * TREF, rel=0.02)
    assert late == pytest.approx(35 * TREF, rel=0.02)


def test_open_loop_counts_as_unsettled():
    # edges 0 to 19 come with the loop open; the last of them is the last violation
    run = edges([0.0] * 100, open_until=20)
    assert settle.settle_time(0.0, run, TARGET) == pytest.approx(run[19][0], rel=1e-9)


def test_unconfirmed_is_infinite():
    # within tolerance for 30 periods only (0.6 us), short of the 1 us confirmation
    assert settle.settle_time(0.0, edges([0.01] * 40 + [0.0] * 30), TARGET) == math.inf


@pytest.mark.parametrize("run", [[], [(0.0, N, False)]])
def test_too_few_edges(run):
    with pytest.raises(ValueError):
        settle.settle_time(0.0, run, TARGET)


def test_edges_out_of_order():
    run = edges([0.0] * 80)
    run[10], run[11] = run[11], run[10]
    with pytest.raises(ValueError):
        settle.settle_time(0.0, run, TARGET)


def test_garbled_count():
    run = edges([0.0] * 80)
    run[5] = (run[5][0], 0, False)
    with pytest.raises(ValueError):
        settle.settle_time(0.0, run, TARGET)
