import argparse
import importlib.util
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "monitor_seeds"


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seeds = _load("monitor_seeds")
bench = _load("monitor")


def _seed_run(runs, seed, command_log, signoff_log, returncode):
    """A seed's record, signoff output and bench output as a run leaves them."""
    name = seeds.seed_name(seed)
    record = {"seed": seed, "command": "signoff sim", "commit": "45afa2e",
              "returncode": returncode, "wall_s": 780.0, "cpu_s": 1500.0}
    (runs / f"{name}.json").write_text(json.dumps(record))
    shutil.copy(CASES / signoff_log, runs / f"{name}.log")
    if command_log is not None:
        folder = runs / name / "spec" / "monitor" / "tt"
        folder.mkdir(parents=True)
        shutil.copy(CASES / command_log, folder / "command.log")


# statistics

def test_statistics_of_known_values():
    stats = seeds.statistics([1.0, 2.0, 3.0, 4.0])
    assert stats["mean"] == pytest.approx(2.5)
    assert stats["std"] == pytest.approx(math.sqrt(5 / 3))
    assert (stats["min"], stats["max"]) == (1.0, 4.0)


def test_statistics_do_not_depend_on_order():
    for values in ([3.0, 1.0, 7.0], [7.0, 1.0, 3.0]):
        stats = seeds.statistics(values)
        assert (stats["min"], stats["max"]) == (1.0, 7.0)
        assert stats["std"] == pytest.approx(3.0551, abs=1e-4)


def test_one_value_has_no_deviation():
    assert seeds.statistics([5.0]) == {"mean": 5.0, "std": None, "min": 5.0, "max": 5.0}


def test_statistics_refuse_bad_input():
    with pytest.raises(ValueError):
        seeds.statistics([])
    with pytest.raises(ValueError):
        seeds.statistics([1.0, float("nan")])


# bench output

def test_figures_read_from_the_bench_output():
    figures = seeds.parse_figures((CASES / "command_seed_a.log").read_text(), "case")
    assert figures["toggles_5ps"] == 11.25
    assert figures["ideal_40ps"] == 92.688
    assert figures["lin_err_pct"] == 4.004
    assert figures["ideal_lin_err_pct"] == 4.329


@pytest.mark.parametrize("case", ["command_garbled.log", "command_no_linearity.log"])
def test_garbled_bench_output_fails(case):
    with pytest.raises(seeds.LogError):
        seeds.parse_figures((CASES / case).read_text(), case)


def test_figure_printed_twice_fails():
    text = (CASES / "command_seed_a.log").read_text()
    with pytest.raises(seeds.LogError, match="twice"):
        seeds.parse_figures(text + "lin_err_pct = 5.0\n", "case")


# collection and document

def test_document_gives_the_spread_and_lists_a_failed_seed(tmp_path):
    _seed_run(tmp_path, 1, "command_seed_a.log", "signoff_done.log", 0)
    _seed_run(tmp_path, 2, None, "signoff_failed.log", 1)
    # a missed limit also makes signoff exit 1, and the figures still count
    _seed_run(tmp_path, 3, "command_seed_b.log", "signoff_done.log", 1)
    results = seeds.collect([1, 2, 3, 4], tmp_path)
    assert [result["figures"] is None for result in results] == [False, True, False, True]
    assert "q is 0 at strobe 0" in results[1]["reason"]

    text = seeds.document(results, "python3 benches/monitor_seeds.py")
    assert "2 of the 4 seeds (1 to 4) gave figures, 1 failed, 1 were not run to the end" in text
    # 5 ps: 11.25 and 12.25 toggles, 11 and 12 ideal
    assert "| 5 ps | mlatch and edet | 11.750 | 0.707 | 6.0 % | 11.250 | 12.250 | 11.312 |" in text
    assert "| 5 ps | ideal comparator | 11.500 | 0.707 | 6.1 % | 11.000 | 12.000 | 11.312 |" in text
    # 10 ps falls from seed a to seed b, so a swapped minimum and maximum shows
    assert "| 10 ps | mlatch and edet | 21.625 | 0.707 | 3.3 % | 21.125 | 22.125 | 22.581 |" in text
    # circuit less ideal: 0.25 and 0.25 at 5 ps, 0.25 and -0.75 at 10 ps
    assert "| 5 ps | 0.250 | 0.000 | 0.250 | 0.250 | 2.2 % |" in text
    assert "| 10 ps | -0.250 | 0.707 | -0.750 | 0.250 | -1.1 % |" in text
    assert "| mlatch and edet | 6.004 | 2.828 | 4.004 | 8.004 |" in text
    assert "| ideal comparator | 5.329 | 1.414 | 4.329 | 6.329 |" in text
    assert "allows 15 % and is judged on seed 1" in text
    assert "above 15 % on no seed, and the ideal comparator's on no seed" in text
    assert "| 2 | | | | | 13.0 | 25.0 | failed, exit 1: " in text
    assert "| 4 | | | | | | | not run to the end |" in text
    assert "at commit 45afa2e" in text


def test_garbled_log_of_a_finished_run_fails(tmp_path):
    _seed_run(tmp_path, 1, "command_seed_a.log", "signoff_done.log", 0)
    _seed_run(tmp_path, 2, "command_garbled.log", "signoff_done.log", 0)
    with pytest.raises(seeds.LogError, match="44.00.1"):
        seeds.collect([1, 2], tmp_path)


def test_finished_run_without_bench_output_fails(tmp_path):
    _seed_run(tmp_path, 1, None, "signoff_done.log", 0)
    with pytest.raises(seeds.LogError, match="no command.log"):
        seeds.collect([1], tmp_path)


def test_script_exits_non_zero_on_a_garbled_log(tmp_path):
    _seed_run(tmp_path, 1, "command_no_linearity.log", "signoff_done.log", 0)
    output = tmp_path / "monitor_seeds.md"
    result = subprocess.run([sys.executable, "benches/monitor_seeds.py", "--report-only", "--seeds", "1-1",
                             "--runs", str(tmp_path), "--output", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "lin_err_pct" in result.stderr
    assert not output.exists()


def test_no_seed_with_figures_fails(tmp_path):
    _seed_run(tmp_path, 1, None, "signoff_failed.log", 1)
    with pytest.raises(seeds.LogError):
        seeds.document(seeds.collect([1], tmp_path), "command")


# runs

def test_each_seed_runs_in_its_own_folder_with_its_seed(tmp_path, monkeypatch):
    binaries = tmp_path / "bin"
    binaries.mkdir()
    shutil.copy(CASES / "fake_signoff", binaries / "signoff")
    monkeypatch.setenv("PATH", f"{binaries}:{Path(sys.executable).parent}:/usr/bin:/bin")
    runs = tmp_path / "runs"
    runs.mkdir()
    for seed in (1, 10):
        record = seeds.run_seed(seed, runs, "45afa2e")
        assert record["returncode"] == 0
        assert record["command"].startswith(f"MONITOR_SEED={seed} ")
    assert (runs / "seed_01.log").read_text().split() == [
        "MONITOR_SEED=1", "SMITICK_JOBS=2", f"out={runs / 'seed_01'}"]
    assert (runs / "seed_10.log").read_text().split() == [
        "MONITOR_SEED=10", "SMITICK_JOBS=2", f"out={runs / 'seed_10'}"]


def test_seed_range_is_checked():
    assert seeds.seed_list("1-20") == list(range(1, 21))
    for text in ("20-1", "1..20", "a-3", ""):
        with pytest.raises(argparse.ArgumentTypeError):
            seeds.seed_list(text)


# the bench's seed

def test_bench_seed_defaults_to_one(monkeypatch):
    monkeypatch.delenv("MONITOR_SEED", raising=False)
    assert bench.seed() == 1
    first = bench.jitter_numbers()
    monkeypatch.setenv("MONITOR_SEED", "1")
    assert np.array_equal(bench.jitter_numbers(), first)


def test_bench_seed_from_the_environment(monkeypatch):
    monkeypatch.setenv("MONITOR_SEED", "7")
    assert bench.seed() == 7
    seven = bench.jitter_numbers()
    monkeypatch.setenv("MONITOR_SEED", "8")
    assert not np.array_equal(bench.jitter_numbers(), seven)
    assert np.array_equal(bench.jitter_numbers(), np.random.default_rng(8).standard_normal(seven.shape))


@pytest.mark.parametrize("text", ["", "abc", "3.5", "-2", " 4", "1e3"])
def test_bench_refuses_a_bad_seed(monkeypatch, text):
    monkeypatch.setenv("MONITOR_SEED", text)
    with pytest.raises(ValueError):
        bench.seed()


# linearity limit

def test_limit_comes_from_the_locked_row():
    assert seeds.linearity_limit() == 15.0


def test_limit_without_its_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "jitter"\nmax = 15\n')
    with pytest.raises(seeds.LogError):
        seeds.linearity_limit(limits)


def test_seeds_over_the_limit_are_named(tmp_path):
    _seed_run(tmp_path, 1, "command_seed_a.log", "signoff_done.log", 0)
    _seed_run(tmp_path, 2, "command_seed_b.log", "signoff_done.log", 1)
    results = seeds.collect([1, 2], tmp_path)
    # lin_err_pct 4.004 and 8.004, ideal 4.329 and 6.329
    text = seeds.document(results, "command", limit=5.0)
    assert "above 5 % on seed 2, and the ideal comparator's on seed 2" in text
    text = seeds.document(results, "command", limit=4.1)
    assert "above 4.1 % on seed 2, and the ideal comparator's on seeds 1 and 2" in text
    text = seeds.document(results, "command", limit=4.0)
    assert "above 4 % on seeds 1 and 2" in text
