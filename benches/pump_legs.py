#!/usr/bin/env python3
"""Pump legs against their binary weights at the window's middle, from the model bench's own pump deck."""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import spice  # noqa: E402

LEGS = 6


def load_decks():
    spec = importlib.util.spec_from_file_location("model_decks", ROOT / "benches" / "model" / "decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def weight_errors(legs):
    """Each leg's departure from its binary weight, as a fraction.

    A leg's current is its single-bit code's less code 0's. The unit is the six legs'
    sum over 63, so a wrong leg shows in its own error and, less, in every other.
    """
    if len(legs) != LEGS:
        raise ValueError(f"{len(legs)} legs given, {LEGS} expected")
    unit = sum(legs) / (2 ** LEGS - 1)
    if not unit > 0:
        raise ValueError(f"the legs sum to {sum(legs):.3g} A, not a positive current")
    return [leg / (unit * 2 ** bit) - 1 for bit, leg in enumerate(legs)]


def figures(pump):
    found = {}
    worst = 0.0
    for side in ("up", "down"):
        legs = pump[f"{side}_legs_a"]
        errors = weight_errors(legs)
        found[f"{side}_unit_ua"] = sum(legs) / (2 ** LEGS - 1) * 1e6
        for bit, (leg, error) in enumerate(zip(legs, errors)):
            found[f"{side}_leg{bit}_ua"] = leg * 1e6
            found[f"{side}_leg{bit}_err_pct"] = error * 100
        worst = max(worst, max(abs(error) for error in errors))
    found["weight_err_pct"] = worst * 100
    return found


def main():
    started = spice.child_cpu_seconds()
    decks = load_decks()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.work_folder() / "pump"
    log = spice.run(decks.pump_deck(vdd), folder, "pump")
    result = figures(decks.read_pump(folder, log))
    result["vctrl_v"] = decks.VMID
    result["cpu_s"] = spice.child_cpu_seconds() - started
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"pump_legs bench failed: {error}", file=sys.stderr)
        sys.exit(1)
