import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# corner report
def test_corners_known_values():
    corners = flow.parse_corners(case("corners.rpt"))
    assert corners["slow"]["setup"] == pytest.approx(0.412)
    assert corners["slow"]["hold"] == pytest.approx(0.087)
    assert corners["fast"]["setup"] == pytest.approx(2.73)
    assert corners["fast"]["hold"] == pytest.approx(0.031)
    assert corners["slow"]["power"] == pytest.approx(1.25e-3)
    assert corners["fast"]["power"] == pytest.approx(2.1e-3)


def test_corners_order_does_not_matter():
    lines = case("corners.rpt").splitlines()
    swapped = "\n".join(lines[4:] + lines[:4])
    corners = flow.parse_corners(swapped)
    assert corners["slow"]["setup"] == pytest.approx(0.412)
    assert corners["fast"]["hold"] == pytest.approx(0.031)


@pytest.mark.parametrize("name", ["corners_no_fast.rpt", "corners_no_hold.rpt",
                                  "corners_garbled.rpt", "corners_unconstrained.rpt"])
def test_corners_unreadable(name):
    with pytest.raises(ValueError):
        flow.parse_corners(case(name))


def test_corners_empty():
    with pytest.raises(ValueError):
        flow.parse_corners("")


# derate
def test_derate_both_sides():
    assert flow.parse_derate(case("derate.sdc")) == pytest.approx(5.0)


def test_derate_smallest_of_cells_and_nets():
    assert flow.parse_derate(case("derate_split.sdc")) == pytest.approx(3.0)


@pytest.mark.parametrize("name", ["derate_cells_only.sdc", "derate_none.sdc"])
def test_derate_missing(name):
    with pytest.raises(ValueError):
        flow.parse_derate(case(name))


def test_derate_late_only():
    with pytest.raises(ValueError):
        flow.parse_derate("set_timing_derate -late 1.0500\n")


# router
def test_route_last_iteration():
    assert flow.parse_route_violations(case("route.log")) == 2


def test_route_unfinished():
    with pytest.raises(ValueError):
        flow.parse_route_violations(case("route_unfinished.log"))


def test_route_no_count():
    with pytest.raises(ValueError):
        flow.parse_route_violations("[INFO DRT-0198] Complete detail routing.\n")


# cells
def test_cells_known_values():
    metrics = {"finish__design__instance__area__stdcell": 30123.4,
               "finish__design__instance__count__stdcell": 3311,
               "finish__design__instance__area__class:tap_cell": 1212.4,
               "finish__design__instance__count__class:tap_cell": 969,
               "finish__design__instance__count__class:sequential_cell": 567}
    cells = flow.parse_cells(metrics)
    assert cells["area_um2"] == pytest.approx(28911.0)
    assert cells["cells"] == 2342
    assert cells["flops"] == 567


def test_cells_missing():
    with pytest.raises(ValueError):
        flow.parse_cells({"finish__design__instance__area__stdcell": 30123.4})


def test_cells_from_the_finish_metrics():
    metrics = flow.json.loads(case("6_report.json"))
    cells = flow.parse_cells(metrics)
    assert cells["cells"] == 3276
    assert cells["flops"] == 572


# bench
class Finished:
    def __init__(self, returncode):
        self.returncode = returncode


def test_bench_fails_when_the_flow_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: Finished(2))
    with pytest.raises(SystemExit) as stopped:
        flow.main()
    assert stopped.value.code not in (0, None)
    assert "_slack_" not in capsys.readouterr().out


def test_bench_fails_without_reports(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: Finished(0))
    with pytest.raises(FileNotFoundError):
        flow.main()
    assert "_slack_" not in capsys.readouterr().out
