#!/usr/bin/env python3
"""Phase noise by source at the output, from the jitter estimate's table; writes doc/phase_noise_tt.png (generated).

Usage: doc/phase_noise.py [RUN_FOLDER [SOURCE]], where RUN_FOLDER holds jitter/phase_noise.csv
(default: the last `signoff sim benches/blocks/blocks.toml jitter_dev --corner tt`) and SOURCE
names the run in the title.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_RUN = ROOT / "build/signoff/blocks.sim.jitter_dev/spec/jitter_dev/tt"
SOURCES = ("ring", "regulator", "v0", "filter_resistor", "pump", "divider", "reference")
RING_BUDGET_DBC = -95.0


def read_table(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run the jitter estimate first")
    rows = list(csv.DictReader(path.open()))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    columns = {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}
    missing = [name for name in SOURCES if f"{name}_dbc" not in columns]
    if missing or "ring_free_dbc" not in columns:
        raise SystemExit(f"{path} lacks columns for {', '.join(missing) or 'the free-running ring'}")
    return columns


def plot(columns, out, source):
    frequency = columns["f_hz"]
    figure, axes = plt.subplots(figsize=(5.8, 3.8), dpi=100)
    total = np.zeros_like(frequency)
    for name in SOURCES:
        level = columns[f"{name}_dbc"]
        total += 10 ** (level / 10)
        axes.semilogx(frequency, level, linewidth=1.0, label=name.replace("_", " "))
    axes.semilogx(frequency, 10 * np.log10(total), color="black", linewidth=1.6, label="total")
    axes.semilogx(frequency, columns["ring_free_dbc"], color="grey", linestyle=":", linewidth=1.0,
                  label="ring, free running")
    axes.plot([1e6], [RING_BUDGET_DBC], marker="v", color="grey", linestyle="none", label="ring budget at 1 MHz")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-175, -75)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 900 MHz (dBc/Hz)")
    axes.set_title(f"Phase noise by source, estimate from .noise on the extracted ring and schematic blocks\nthrough the model, tt ({source})", fontsize=8)
    axes.legend(fontsize=6.5, ncol=2, loc="lower left")
    axes.grid(alpha=0.3, which="both", linewidth=0.4)
    figure.tight_layout()
    figure.savefig(out)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_RUN
    source = sys.argv[2] if len(sys.argv) > 2 else f"{run.parent.name} bench"
    plot(read_table(run / "jitter" / "phase_noise.csv"), ROOT / "doc" / "phase_noise_tt.png", source)


if __name__ == "__main__":
    main()
