"""The logic bench's check that every other entry follows the running entry's steps."""

import logging
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches" / "logic"), str(ROOT)]
import test_logic  # noqa: E402
from harness import Checks  # noqa: E402


class Dut:
    _log = logging.getLogger("shift")


def table(levels, stale=0):
    return [{"band": 4, "code": 10, "level": level, "fail": 0, "stale": stale} for level in levels]


BEFORE = [13, 16, 18, 13, 15, 17, 30, 1, 15, 16]


def judge(before, after, running=0):
    checks = Checks(Dut(), "shift")
    test_logic.check_shift(checks, before, after, running)
    return checks.failed


def shifted(levels, steps, running, running_level):
    return [running_level if i == running else min(max(level + steps, 0), 31)
            for i, level in enumerate(levels)]


@pytest.mark.parametrize("steps", [3, -2])
def test_followed_in_both_directions(steps):
    after = table(shifted(BEFORE, steps, 0, BEFORE[0] + steps), stale=1)
    after[0]["stale"] = 0
    assert not judge(table(BEFORE), after)


def test_saturates_at_the_ends():
    after = table(shifted(BEFORE, 3, 0, 16), stale=1)
    assert after[6]["level"] == 31
    assert not judge(table(BEFORE), after)
    after[6]["level"] = 30
    assert judge(table(BEFORE), after)


def test_wrong_sign_and_missed_entry_fail():
    assert judge(table(BEFORE), table(shifted(BEFORE, -3, 0, 16), stale=1))
    after = table(shifted(BEFORE, 3, 0, 16), stale=1)
    after[4]["level"] = BEFORE[4]
    assert judge(table(BEFORE), after)


def test_moved_entry_must_be_stale():
    after = table(shifted(BEFORE, 2, 9, 18), stale=1)
    after[3]["stale"] = 0
    assert judge(table(BEFORE), after, running=9)


def test_no_step_leaves_levels_and_stale_bits():
    assert not judge(table(BEFORE), table(BEFORE))
    after = table(BEFORE)
    after[2]["level"] += 1
    assert judge(table(BEFORE), after)
