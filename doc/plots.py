#!/usr/bin/env python3
"""Plots for the README from the ring and loop benches (`make ring lock plots`).

Writes doc/tuning_tt.png and doc/lock_tt.png; both are generated files.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import measure, spice  # noqa: E402

# `make ring lock` runs by default; `doc/plots.py build/signoff/smitick/spec` takes a
# whole `signoff run` instead
SIM_RUNS = {"ring": ROOT / "build/signoff/smitick.sim.ring/spec", "loop": ROOT / "build/signoff/smitick.sim.loop/spec"}


def tuning(folder, out):
    rows = list(csv.DictReader((folder / "tuning.csv").open()))
    if not rows:
        raise SystemExit(f"{folder / 'tuning.csv'} holds no rows")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((float(row["vctrl"]), float(row["f_mhz"])) for row in rows if int(row["band"]) == band)
        axes.plot(*zip(*points), marker=".", label=f"band {band}")
    for target in (450, 900):
        axes.axhline(target, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("output frequency (MHz)")
    axes.set_title("Tuning curves, tt (ring bench: extracted ring,\nschematic regulator and buffer)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def lock(folder, out):
    waves = spice.read_raw(folder / "lock" / "settling" / "settling.raw")
    t = waves["time"]
    vdd = float(np.max(waves["v(ref_clk)"]))
    reference = measure.crossings(t, waves["v(ref_clk)"], vdd / 2)
    feedback = measure.crossings(t, waves["v(fb)"], vdd / 2)
    offsets = measure.phase_offsets(reference, feedback)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    top.plot(t * 1e6, waves["v(vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title("Lock at N = 18 from a 2 ns phase error, tt\n"
                  "(loop bench settling run: schematic pfd, cp, lf; oscillator fitted to the extracted ring)",
                  fontsize=8)
    bottom.plot(reference * 1e6, offsets * 1e12, marker=".", linewidth=0.8)
    bottom.axhspan(-100, 100, color="green", alpha=0.1)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) > 1:
        runs = {bench: Path(sys.argv[1]) for bench in ("ring", "loop")}
    else:
        runs = SIM_RUNS
    tuning(runs["ring"] / "ring" / "tt", ROOT / "doc" / "tuning_tt.png")
    lock(runs["loop"] / "loop" / "tt", ROOT / "doc" / "lock_tt.png")
