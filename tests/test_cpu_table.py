import importlib.util
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cpu_table", ROOT / ".ci" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_table)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(textwrap.dedent(text))


@pytest.fixture
def project(tmp_path):
    write(tmp_path / "signoff" / "demo.limits.toml", """
        [[corner]]
        name = "tt"
        [[corner]]
        name = "ss"
        [[spec]]
        name = "gain"
        figure = "ac.gain_db"
        min = 1
        """)
    write(tmp_path / "signoff" / "demo.toml", """
        include = "signoff/demo.limits.toml"
        name = "demo"
        [[bench]]
        name = "ac"
        command = "true"
        [[bench]]
        name = "logic"
        command = "true"
        no_corners = "RTL"
        [[fault]]
        name = "broken"
        patch = "tests/faults/broken.patch"
        fails = "spec:gain"
        """)
    return tmp_path


def log(root, relative, text):
    write(root / "build" / "signoff" / "demo" / relative / "command.log", text)


def test_seconds_and_minutes_scale(tmp_path):
    write(tmp_path / "a.log", "cpu_s = 120\n")
    write(tmp_path / "b.log", "cpu_min = 2\n")
    assert cpu_table.minutes(tmp_path / "a.log") == pytest.approx(2.0)
    assert cpu_table.minutes(tmp_path / "b.log") == pytest.approx(2.0)


def test_preferred_figure_first(tmp_path):
    write(tmp_path / "a.log", "cpu_min = 9\ncpu_s = 60\n")
    assert cpu_table.minutes(tmp_path / "a.log") == pytest.approx(1.0)


def test_missing_and_garbled_logs(tmp_path):
    assert cpu_table.minutes(tmp_path / "none.log") is None
    write(tmp_path / "garbled.log", "cpu_s = twelve\ncpu_s 12\n")
    assert cpu_table.minutes(tmp_path / "garbled.log") is None


def test_table_sums_corners_samples_and_faults(project):
    log(project, "spec/ac/tt", "cpu_s = 60\n")
    log(project, "spec/ac/ss", "cpu_s = 180\n")
    log(project, "spec/logic/tt", "cpu_min = 0.5\n")
    log(project, "faults/broken/run/spec/ac/tt", "cpu_s = 30\n")
    log(project, "faults/broken/run/spec/ac/ss", "cpu_s = 90\n")
    lines, total = cpu_table.table(project)
    assert lines[0] == "demo: ac: tt 1.00, ss 3.00"
    assert lines[1] == "demo: logic: tt 0.50"
    assert lines[2] == "demo: fault broken: ac: tt 0.50, ss 1.50"
    assert total == pytest.approx(6.5)


def test_samples_add_up(project):
    log(project, "spec/ac/tt_sample_1", "cpu_s = 60\n")
    log(project, "spec/ac/tt_sample_2", "cpu_s = 120\n")
    log(project, "spec/ac/ss", "cpu_s = 60\n")
    lines, _ = cpu_table.table(project)
    assert lines[0] == "demo: ac: tt 3.00 (2 samples), ss 1.00"


def test_a_sample_without_figure_reads_missing(project):
    log(project, "spec/ac/tt_sample_1", "cpu_s = 60\n")
    log(project, "spec/ac/tt_sample_2", "no figure\n")
    lines, total = cpu_table.table(project)
    assert lines[0] == "demo: ac: tt missing, ss missing"
    assert total == pytest.approx(0.0)
