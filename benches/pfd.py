#!/usr/bin/env python3
"""Detector reset width and wide trip, from the model bench's own detector deck."""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import spice  # noqa: E402


def load_decks():
    spec = importlib.util.spec_from_file_location("model_decks", ROOT / "benches" / "model" / "decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main():
    started = spice.child_cpu_seconds()
    decks = load_decks()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.work_folder() / "pfd"
    spice.run(decks.pfd_deck(vdd), folder, "pfd")
    reset, wide_up, wide_down = decks.read_pfd(folder, vdd)
    figures = {"reset_ps": reset * 1e12, "wide_up_ns": wide_up * 1e9, "wide_down_ns": wide_down * 1e9,
               "cpu_s": spice.child_cpu_seconds() - started}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
