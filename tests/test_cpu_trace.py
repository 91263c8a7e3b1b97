"""The loop deck's CPU trace: stand-ins swapped in, the deck cut, ngspice's usage read."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cpu_trace", ROOT / "benches" / "loop" / "cpu_trace.py")
cpu_trace = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_trace)

DECK = f"""smitick lock run, check
.include {cpu_trace.ANALOG}
.tran 5p 1.16e-06 0 20p
.control
run
write check.raw
.endc
"""
USAGE_LOG = """Total iterations = 52802
Transient iterations = 51234
Circuit Equations = 2101
Transient timepoints = 12001
Accepted timepoints = 11000
Rejected timepoints = 1001
Total analysis time (seconds) = 61.2
Transient analysis time = 60.9
Transient load time = 40.1
"""


def test_only_the_named_block_moves_to_its_stand_in():
    text = cpu_trace.analog_level(("preset",))
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert [line for line in instances if line.endswith("_standin")] == [
        "xpreset vdd vss ib_buf drive level0 level1 level2 level3 level4 half nr vset preset_standin"]
    assert any(line.endswith(" vwin") for line in instances)
    assert ".subckt preset_standin" in text and ".subckt vwin_standin" not in text


def test_every_stand_in_has_its_cells_port_count():
    for cell, standin in cpu_trace.STANDINS.items():
        source = (ROOT / "spice" / f"{cell}.spice").read_text()
        ports = next(line for line in source.splitlines() if line.startswith(f".subckt {cell} ")).split()[2:]
        assert len(standin.splitlines()[0].split()[2:]) == len(ports), cell


def test_an_unknown_or_missing_block_fails():
    with pytest.raises(ValueError):
        cpu_trace.analog_level(("preset",), text="xvwin vdd vss en clk nr vset hi lo above vwin\n")
    with pytest.raises(ValueError):
        cpu_trace.analog_level(("nothing",))


def test_the_deck_is_cut_and_prints_its_usage():
    deck = cpu_trace.traced_deck(DECK, ("vwin",), 50e-9)
    assert ".tran 5p 5.000000e-08 0 20p" in deck
    assert "run\nrusage all" in deck
    assert "vwin_standin" in deck and f".include {cpu_trace.ANALOG}" not in deck
    with pytest.raises(ValueError):
        cpu_trace.traced_deck(DECK.replace(".include", "* no include"), (), 50e-9)


def test_usage_reads_each_figure_and_refuses_a_short_log():
    found = cpu_trace.usage(USAGE_LOG)
    assert found["Transient iterations"] == 51234
    assert found["Rejected timepoints"] == 1001
    assert found["Total analysis time"] == pytest.approx(61.2)
    with pytest.raises(ValueError):
        cpu_trace.usage(USAGE_LOG.replace("Rejected", "Refused"))
