import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "blocks" / "reg.sp"
POINTS = (0.55, 0.65, 0.75, 0.85, 0.95)
LOADS = (0.2e-3, 1.4e-3, 2.7e-3)
GAIN, OFFSET = 1.2, 0.35
BOLTZMANN_4KT = 4 * 1.380649e-23 * 300.15

FIT = ("* Transfer: G and V0 fitted over the window at 1.4 mA, then the worst error from that line",
       "print err_max_mv iq_ua iq_2p7ma_ua ib_ua")
NOISE = ("* output noise at vmid with the ring stand-in",
         "print noise_1mhz_nv offset_current_pa fb_transfer_kohm noise_v0_nv noise_rest_nv")

# An ideal line behind a drop that depends on the load current only.
KNOWN_TRANSFER = """known transfer
Vdd vdd 0 1.8
Vmib ib 0 0
Vctrl vctrl 0 0.75
Bline line 0 v = 0.30 + 1.25 * v(vctrl) - ({drop})
Vsense line vreg 0
Rring vreg 0 1k
.control
set gain = 1.2
set offset = 0.35
{block}
.endc
.end
"""

# Thermal noise only: vreg sees the ring stand-in, the offset copy is a 1 Mohm resistor's
# current, and fb's transfer to vreg is the stand-in's resistance.
KNOWN_NOISE = """known noise
Vctrl vctrl 0 0.75 ac 0
Rctrl vctrl 0 1k
Rring vreg 0 1k
Ifb 0 xreg.xcore.fb dc 0 ac 0
Rlink xreg.xcore.fb vreg 1
Rcopy copy 0 1Meg
Vcopy copy 0 0
Hoffset offset_noise 0 Vcopy 1
.control
{block}
echo "result $&noise_1mhz_nv $&offset_current_pa $&fb_transfer_kohm $&noise_v0_nv $&noise_rest_nv"
.endc
.end
"""


def block(text, markers):
    first, last = markers
    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if line == first]
    ends = [index for index, line in enumerate(lines) if line == last]
    if len(starts) != 1 or len(ends) != 1 or ends[0] <= starts[0]:
        raise ValueError(f"block from '{first}' not found once in the bench")
    return "\n".join(lines[starts[0]:ends[0] + 1])


def run_deck(tmp_path, text):
    deck = tmp_path / "known.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    found = re.search(r"^result (.+)$", run.stdout, re.M)
    assert found, run.stdout + run.stderr
    return [float(value) for value in found.group(1).split()]


def printed(tmp_path, text):
    deck = tmp_path / "known.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", run.stdout, re.M)}
    assert figures, run.stdout + run.stderr
    return figures


def expected_transfer(drop):
    """vreg at each point and load, the 1.4 mA fit and each load's distance from it, in mV."""
    def vreg(point, load):
        resistance = (OFFSET + GAIN * point) / load
        voltage = 0.30 + 1.25 * point
        for _ in range(200):
            voltage = 0.30 + 1.25 * point - drop(voltage / resistance)
        return voltage

    x = np.array(POINTS)
    y = np.array([vreg(point, 1.4e-3) for point in POINTS])
    gain, offset = np.polyfit(x, y, 1)
    errors = [max(abs(vreg(point, load) - offset - gain * point) for point in POINTS) * 1e3 for load in LOADS]
    return gain, offset * 1e3, errors


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("expression, drop, worst", [
    ("2000 * i(Vsense) * i(Vsense)", lambda current: 2000 * current * current, "err_2p7ma_mv"),
    ("20 * i(Vsense) - 2000 * i(Vsense) * i(Vsense)", lambda current: 20 * current - 2000 * current * current,
     "err_0p2ma_mv"),
])
def test_transfer_fit_on_a_known_line(tmp_path, expression, drop, worst):
    text = KNOWN_TRANSFER.replace("{drop}", expression).replace("{block}", block(BENCH.read_text(), FIT))
    figures = printed(tmp_path, text)
    gain, offset_mv, errors = expected_transfer(drop)
    # the bench carries its sums as six-digit strings between operating points
    assert figures["g"] == pytest.approx(gain, rel=3e-4)
    assert figures["v0_mv"] == pytest.approx(offset_mv, abs=0.3)
    for name, error in zip(("err_0p2ma_mv", "err_1p4ma_mv", "err_2p7ma_mv"), errors):
        assert figures[name] == pytest.approx(error, rel=0.01, abs=0.1)
    assert figures["err_max_mv"] == pytest.approx(max(errors), rel=0.01)
    assert figures["err_max_mv"] == pytest.approx(figures[worst], rel=1e-6)
    assert figures["err_max_mv"] > 3


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_noise_split_on_known_resistors(tmp_path):
    text = KNOWN_NOISE.replace("{block}", block(BENCH.read_text(), NOISE))
    total_nv, copy_pa, transfer_kohm, share_nv, rest_nv = run_deck(tmp_path, text)
    stand_in = 985
    assert total_nv == pytest.approx(math.sqrt(BOLTZMANN_4KT * stand_in) * 1e9, rel=0.01)
    assert copy_pa == pytest.approx(math.sqrt(BOLTZMANN_4KT / 1e6) * 1e12, rel=0.01)
    assert transfer_kohm == pytest.approx(stand_in / 1e3, rel=1e-3)
    assert share_nv == pytest.approx(copy_pa * transfer_kohm, rel=1e-4)
    assert rest_nv == pytest.approx(math.sqrt(total_nv ** 2 - share_nv ** 2), rel=1e-4)


def test_missing_block_is_refused():
    with pytest.raises(ValueError):
        block("reg block bench\n.control\nop\n.endc\n", FIT)
    with pytest.raises(ValueError):
        block(f"{NOISE[1]}\n{NOISE[0]}\n", NOISE)
    with pytest.raises(ValueError):
        block(f"{FIT[0]}\n{FIT[0]}\n{FIT[1]}\n", FIT)
