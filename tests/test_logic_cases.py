"""The logic bench's --cases option: which cocotb tests run, and which cases must."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parents[1] / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def test_without_the_option_every_case_is_required_and_every_test_runs():
    assert logic.selected(None) == (logic.CASES, None)


def test_the_tt_hops_run_the_typical_test():
    assert logic.selected("hops_tt") == (("hops_tt",), ["typical"])


def test_every_selectable_case_is_a_bench_case():
    assert set(logic.TEST_OF_CASE) <= set(logic.CASES)


@pytest.mark.parametrize("cases", ["", " , ", "hops_ss", "hops_tt,nokit"])
def test_an_empty_or_unknown_case_stops_the_bench(cases):
    with pytest.raises(SystemExit):
        logic.selected(cases)
