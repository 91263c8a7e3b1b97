import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CASES = ROOT / "tests" / "cases" / "datasheet"
PENDING = {"static_phase_error", "hop_settling", "lock_corners", "lock_freq_corners", "model_agreement",
           "flow_setup_slow", "flow_hold_slow", "flow_setup_fast", "flow_hold_fast", "flow_derate",
           "flow_route"}
COMMIT = "c3f836f"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "spec"
    shutil.copytree(CASES / "run", folder)
    return folder


def generate(folder, pending=PENDING):
    return datasheet.generate(folder / "values.csv", COMMIT, pending)


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


# rows

def test_each_figure_lands_in_its_corner(run):
    line = cells(row(generate(run)["rows"], "bandwidth_min"))
    assert line[3:6] == ["2.014", "1.927", "2.122"]
    assert line[-1] == "met"
    line = cells(row(generate(run)["rows"], "hop_settling"))
    assert line[3:6] == ["1.76", "3.86", "1.32"]
    assert line[-1] == "missed, pending"


def test_a_swapped_corner_moves_the_figures(run):
    values = (run / "values.csv").read_text()
    values = values.replace("bandwidth_min,ss,", "bandwidth_min,XX,").replace("bandwidth_min,ff,", "bandwidth_min,ss,")
    (run / "values.csv").write_text(values.replace("bandwidth_min,XX,", "bandwidth_min,ff,"))
    line = cells(row(generate(run)["rows"], "bandwidth_min"))
    assert line[4:6] == ["2.122", "1.927"]


def test_both_ends_of_a_sampled_row_and_unjudged_corners(run):
    rows = generate(run)["rows"]
    assert cells(row(rows, "static_phase_error"))[3:6] == ["-239.4 / 288.9", "-281.2 / 358.2", "-184.5 / 226.2"]
    assert cells(row(rows, "jitter"))[3:6] == ["10.65", "-", "-"]
    line = cells(row(rows, "lock_corners"))
    assert line[3:6] == ["3.48", "*no figure*", "23.45"]
    assert line[-1] == "missed, pending"
    assert cells(row(rows, "spur_stretch"))[-1] == "stretch, not measured"
    assert f"at commit {COMMIT}" in rows


def test_a_missing_row_fails_unless_pending(run):
    shutil.copy(CASES / "garbled" / "values_missing_row.csv", run / "values.csv")
    with pytest.raises(SystemExit, match="bandwidth_min"):
        generate(run)
    assert "*no figure*" in cells(row(generate(run, PENDING | {"bandwidth_min"})["rows"], "bandwidth_min"))[4]


def test_a_missing_values_file_or_short_line_fails(run):
    (run / "values.csv").unlink()
    with pytest.raises(SystemExit):
        generate(run)
    (run / "values.csv").write_text("row,where,value,unit,netlist\nbandwidth_min,tt\n")
    with pytest.raises(SystemExit):
        generate(run)


def test_an_unknown_row_or_corner_fails(run):
    values = (run / "values.csv").read_text()
    (run / "values.csv").write_text(values + "bandwidth_mid,tt,2,MHz,layout\n")
    with pytest.raises(SystemExit, match="bandwidth_mid"):
        generate(run)
    (run / "values.csv").write_text(values + "bandwidth_min,sf,2,MHz,layout\n")
    with pytest.raises(SystemExit, match="sf"):
        generate(run)


def test_a_garbled_commit_fails(run):
    with pytest.raises(SystemExit):
        datasheet.generate(run / "values.csv", "HEAD", PENDING)


# power

def test_power_by_domain_lands_in_its_corner(run):
    power = generate(run)["power"]
    assert cells(row(power, "vdd_reg"))[3:6] == ["1.854", "1.702", "2.212"]
    assert cells(row(power, "total"))[3:6] == ["2.618", "2.42", "3.049"]
    assert cells(row(power, "lock checks of the run"))[3:6] == ["passed", "failed", "passed"]
    assert "- ss: late check" in power


def test_a_garbled_power_line_fails(run):
    shutil.copy(CASES / "garbled" / "loop_tt_command.log", run / "loop" / "tt" / "command.log")
    with pytest.raises(SystemExit, match="power_vdd_reg_mw"):
        generate(run)


def test_a_missing_loop_log_fails(run):
    (run / "loop" / "ff" / "command.log").unlink()
    with pytest.raises(SystemExit, match="ff"):
        generate(run)


def test_a_log_from_another_run_fails(run):
    # the ff log in place of tt no longer matches the power row at tt
    shutil.copy(run / "loop" / "ff" / "command.log", run / "loop" / "tt" / "command.log")
    with pytest.raises(SystemExit, match="power"):
        generate(run)


def test_domains_that_do_not_add_up_fail(run):
    log = run / "loop" / "ss" / "command.log"
    log.write_text(log.read_text().replace("power_vdd_clk_mw = 0.547", "power_vdd_clk_mw = 1.094"))
    with pytest.raises(SystemExit, match="add to"):
        generate(run)


# jitter

def test_jitter_budget_by_source(run):
    jitter = generate(run)["jitter"]
    assert cells(row(jitter, "regulator, less V0"))[1:3] == ["7.4", "48.2%"]
    assert cells(row(jitter, "filter resistor"))[1:4] == ["4.54", "18.2%", "2.5"]
    assert cells(row(jitter, "regulator and V0 together"))[1] == "9.44"
    assert cells(row(jitter, "total, in quadrature"))[1] == "10.6"
    assert "estimate" in jitter
    assert "-106.2 dBc/Hz" in jitter


def test_a_garbled_or_missing_jitter_line_fails(run):
    shutil.copy(CASES / "garbled" / "model_tt_command.log", run / "model" / "tt" / "command.log")
    with pytest.raises(SystemExit):
        generate(run)
    log = run / "model" / "tt" / "command.log"
    log.write_text("".join(line for line in (CASES / "run" / "model" / "tt" / "command.log").open()
                           if not line.startswith("jitter_pump_ps")))
    with pytest.raises(SystemExit, match="jitter_pump_ps"):
        generate(run)


def test_sources_that_do_not_add_up_fail(run):
    log = run / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("jitter_ring_ps = 1.4973", "jitter_ring_ps = 2.9946"))
    with pytest.raises(SystemExit, match="quadrature"):
        generate(run)


# the document

def test_only_the_marked_sections_are_rewritten(run, tmp_path):
    sheet = tmp_path / "datasheet.md"
    parts = ["# Title\n\nHand-written text.\n"]
    for section in datasheet.SECTIONS:
        parts.append(f"{datasheet.begin_marker(section)}\nold {section}\n{datasheet.end_marker(section)}\n\nMore text.\n")
    sheet.write_text("\n".join(parts))
    text = datasheet.fill(sheet.read_text(), generate(run))
    assert "Hand-written text." in text and text.count("More text.") == 3
    assert "old rows" not in text and "| vdd_reg |" in text
    with pytest.raises(SystemExit, match="markers"):
        datasheet.fill("no markers here", generate(run))


def test_a_failed_run_leaves_the_datasheet_as_it_was(run, tmp_path, monkeypatch):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("unchanged\n")
    (run / "loop" / "ss" / "command.log").unlink()
    monkeypatch.setattr(datasheet.results, "pending_rows", lambda: PENDING)
    with pytest.raises(SystemExit):
        datasheet.main([str(run / "values.csv"), COMMIT], sheet)
    assert sheet.read_text() == "unchanged\n"
