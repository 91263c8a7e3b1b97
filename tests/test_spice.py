import struct

import numpy as np
import pytest

from measurement import spice

def write_binary_raw(path, names, rows):
    header = ["Title: case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


def test_read_binary_raw(tmp_path):
    write_binary_raw(tmp_path / "a.raw", ["time", "v(out)"], [(0, 0.1), (1e-9, 0.9), (2e-9, 1.7)])
    data = spice.read_raw(tmp_path / "a.raw")
    assert data["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert data["v(out)"] == pytest.approx([0.1, 0.9, 1.7])


def test_read_raw_refuses_short_or_missing_files(tmp_path):
    write_binary_raw(tmp_path / "a.raw", ["time", "v(out)"], [(0, 0.1), (1e-9, 0.9)])
    (tmp_path / "b.raw").write_bytes((tmp_path / "a.raw").read_bytes()[:-8])
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "b.raw")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "none.raw")
    (tmp_path / "c.raw").write_text("Title: x\nNo. Points: 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "c.raw")


def test_includes_need_the_signoff_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.signoff_includes()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(spice.SimulationError):
        spice.signoff_includes()
    (tmp_path / "header.spice").write_text("* h\n")
    (tmp_path / "cells.spice").write_text("* c\n")
    assert spice.signoff_includes().count(".include") == 2


RC_DECK = """rc step
.include {include}
V1 in 0 pwl(0 0 1p 1)
C1 out 0 1n
.tran 10n 3u
.control
set filetype=binary
run
write rc.raw v(out)
.endc
.end
"""


def resistor(folder, ohms):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "r.spice").write_text(f"R1 in out {ohms}\n")
    return folder / "r.spice"


@pytest.fixture
def own_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path / "run"


def test_run_reads_back_an_rc_step(own_run, tmp_path):
    deck = RC_DECK.format(include=resistor(tmp_path / "r", "1k"))
    spice.run(deck, own_run, "rc")
    data = spice.read_raw(own_run / "rc.raw")
    at_tau = np.interp(1e-6, data["time"], data["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_run_fails_on_a_broken_deck(own_run):
    deck = "broken\nX1 a b nosuchcell\n.tran 1n 10n\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, own_run, "broken")


def test_a_missing_include_fails(own_run, tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(RC_DECK.format(include=tmp_path / "none.spice"), own_run / "one", "rc")


def test_a_repeated_deck_is_simulated_again(own_run, tmp_path, monkeypatch):
    calls = []
    simulator = spice.subprocess.run

    def counted(command, **options):
        calls.append(command)
        return simulator(command, **options)
    monkeypatch.setattr(spice.subprocess, "run", counted)
    deck = RC_DECK.format(include=resistor(tmp_path / "r", "1k"))
    spice.run(deck, own_run / "one", "rc")
    spice.run(deck, own_run / "two", "rc")
    assert [command[0] for command in calls] == ["ngspice", "ngspice"]
    # a changed include gives its own time constant (1 us, then 2 us)
    spice.run(RC_DECK.format(include=resistor(tmp_path / "r", "2k")), own_run / "three", "rc")
    one = spice.read_raw(own_run / "one" / "rc.raw")
    three = spice.read_raw(own_run / "three" / "rc.raw")
    assert np.interp(1e-6, one["time"], one["v(out)"]) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(1e-6, three["time"], three["v(out)"]) == pytest.approx(1 - np.exp(-0.5), abs=0.01)


def test_run_refuses_a_folder_outside_its_own(own_run, tmp_path):
    deck = RC_DECK.format(include=resistor(tmp_path / "r", "1k"))
    for elsewhere in (tmp_path / "other", own_run / ".." / "run2", tmp_path / "run2", tmp_path):
        with pytest.raises(spice.SimulationError, match="outside"):
            spice.run(deck, elsewhere, "rc")
    assert not (tmp_path / "other").exists()
    assert not (tmp_path / "run2").exists()
    assert not (tmp_path / "rc.sp").exists()


def test_run_needs_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_DIR"):
        spice.run("case\n.end\n", tmp_path, "case")


def test_echoed_reads_figures_and_needs_the_required_ones():
    log = "Circuit: x\npump_up_a = 4.99939E-06\npump_dn_a = -5e-06\nnote = none\n"
    values = spice.echoed(log, ("pump_up_a", "pump_dn_a"))
    assert values["pump_up_a"] == pytest.approx(4.99939e-6)
    assert values["pump_dn_a"] == pytest.approx(-5e-6)
    assert "note" not in values
    with pytest.raises(spice.SimulationError):
        spice.echoed(log, ("pump_up_a", "pump_leak_a"))
