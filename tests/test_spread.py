import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import spread  # noqa: E402

CASES = ROOT / "tests" / "cases" / "spread"


def report(case, count=4):
    return spread.spread(spread.read_samples(CASES / case, "tt", count))


def test_linear_case_gives_the_exact_slope_and_no_residual():
    figures = report("linear")
    assert figures["slope_ps_per_mv"] == pytest.approx(14.6, abs=1e-9)
    assert figures["correlation"] == pytest.approx(1.0, abs=1e-12)
    assert figures["residual_sigma_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["spe_mean_ps"] == pytest.approx((-84.6 - 11.6 + 32.2 + 134.4) / 4, abs=1e-9)
    assert figures["offset_mean_mv"] == pytest.approx(1.0, abs=1e-12)
    assert figures["c_nup_mean_ff"] == pytest.approx(61.5)
    assert figures["c_ndn_mean_ff"] == pytest.approx(56.5)


def test_noisy_case_matches_the_worked_answer():
    # spe = 12 (offset - 3) + 20 + noise, offsets 1, 1, 5, 5 mV, noise +10, -10, +10, -10 ps;
    # the noise is orthogonal to the offset, so the fit keeps 12 ps/mV
    figures = report("noise")
    assert figures["spe_mean_ps"] == pytest.approx(20.0, abs=1e-9)
    assert figures["spe_sigma_ps"] == pytest.approx(math.sqrt(2704 / 3), abs=1e-9)
    assert figures["spe_low_ps"] == pytest.approx(20 - 3 * math.sqrt(2704 / 3), abs=1e-9)
    assert figures["spe_high_ps"] == pytest.approx(20 + 3 * math.sqrt(2704 / 3), abs=1e-9)
    assert figures["slope_ps_per_mv"] == pytest.approx(12.0, abs=1e-9)
    assert figures["correlation"] == pytest.approx(12 / 13, abs=1e-12)
    assert figures["residual_sigma_ps"] == pytest.approx(math.sqrt(400 / 2), abs=1e-9)
    assert figures["offset_sigma_mv"] == pytest.approx(math.sqrt(16 / 3), abs=1e-12)


def test_order_of_the_samples_does_not_matter():
    assert report("reversed") == pytest.approx(report("noise"))


def test_falling_error_gives_a_negative_slope():
    figures = report("negative")
    assert figures["slope_ps_per_mv"] == pytest.approx(-12.0, abs=1e-9)
    assert figures["correlation"] == pytest.approx(-12 / 13, abs=1e-12)
    assert figures["residual_sigma_ps"] == pytest.approx(math.sqrt(200), abs=1e-9)


@pytest.mark.parametrize("case, count", [
    ("missing", 4),
    ("garbled", 4),
    ("nonnumeric", 4),
    ("nofigure", 4),
    ("linear", 5),
    ("linear", 3),
    ("absent", 4),
])
def test_missing_or_garbled_samples_fail(case, count):
    with pytest.raises(spread.SpreadError):
        spread.read_samples(CASES / case, "tt", count)


def test_another_corner_finds_no_samples():
    with pytest.raises(spread.SpreadError):
        spread.read_samples(CASES / "linear", "ss", 4)


@pytest.mark.parametrize("text", [
    "spe_ps = 1\noffset_mv = 1\nc_nup_ff = 60\nc_ndn_ff = 55\nspe_ps = 2\n",
    "spe_ps = nan\noffset_mv = 1\nc_nup_ff = 60\nc_ndn_ff = 55\n",
    "spe_ps = 1\noffset_mv = 1\nc_nup_ff = 60\nc_ndn_ff = 55\nTraceback (most recent call last):\n",
])
def test_repeated_infinite_or_stray_lines_fail(text):
    with pytest.raises(spread.SpreadError):
        spread.parse_figures(text, "case")


def test_command_line_fails_with_a_message():
    run = subprocess.run([sys.executable, str(ROOT / "measurement" / "spread.py"), "--folder", str(CASES / "garbled"),
                          "--samples", "4"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "not a figure line" in run.stderr
    good = subprocess.run([sys.executable, str(ROOT / "measurement" / "spread.py"), "--folder", str(CASES / "linear"),
                           "--samples", "4"], capture_output=True, text=True)
    assert good.returncode == 0
    assert "slope_ps_per_mv = 14.6" in good.stdout
