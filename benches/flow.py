#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow, and its final figures."""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
STAGE = Path("sky130hd") / "smitick" / "base"

CORNER_LINE = re.compile(r"^corner (\S+)$")
FIGURE_LINE = re.compile(r"^(worst slack max|worst slack min|total power) (\S+)$")
FIGURE_KEYS = {"worst slack max": "setup", "worst slack min": "hold", "total power": "power"}
DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*)$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    # OpenSTA reports an unconstrained check as a slack near 1e30
    if not abs(value) < 1e6:
        raise ValueError(f"{where}: {text} is no figure (nothing timed)")
    return value


def parse_corners(text):
    """Worst setup and hold slack (ns) and total power (W) at each corner of 6_corners.rpt."""
    found = {}
    corner = None
    for count, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        heading = CORNER_LINE.match(line)
        if heading:
            corner = heading.group(1)
            if corner in found:
                raise ValueError(f"line {count}: corner {corner} given twice")
            found[corner] = {}
            continue
        figure = FIGURE_LINE.match(line)
        if not figure or corner is None:
            raise ValueError(f"line {count}: unreadable: {line!r}")
        key = FIGURE_KEYS[figure.group(1)]
        if key in found[corner]:
            raise ValueError(f"line {count}: {figure.group(1)} given twice at {corner}")
        found[corner][key] = number(figure.group(2), f"line {count}")
    for name in CORNERS:
        if name not in found:
            raise ValueError(f"corner {name} missing")
        for key in FIGURE_KEYS.values():
            if key not in found[name]:
                raise ValueError(f"{key} missing at corner {name}")
    return found


def parse_derate(text):
    """The smallest global derate (%) on cell and net delays, clock and data, early and late."""
    factors = {}
    for line in text.splitlines():
        found = DERATE_LINE.match(line.strip())
        if not found:
            continue
        words = found.group(1).split()
        if any(word.startswith("[") for word in words):
            continue
        flags = {word for word in words if word.startswith("-")}
        values = [word for word in words if not word.startswith("-")]
        if len(values) != 1:
            raise ValueError(f"unreadable derate: {line.strip()!r}")
        factor = number(values[0], "derate")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if "-cell_check" in flags:
            continue
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        if not sides:
            raise ValueError(f"derate with no side: {line.strip()!r}")
        for kind in kinds or ["cell_delay", "net_delay"]:
            for path in paths:
                for side in sides:
                    factors[(kind, path, side)] = factor
    margins = []
    for kind in ("cell_delay", "net_delay"):
        for path in ("clock", "data"):
            for side, sign in (("early", -1), ("late", 1)):
                if (kind, path, side) not in factors:
                    raise ValueError(f"no {side} derate on {path} {kind.replace('_', ' ')}s")
                margins.append(sign * (factors[(kind, path, side)] - 1) * 100)
    return min(margins)


def parse_route_violations(text):
    """The detailed router's violation count after its last iteration."""
    counts = VIOLATIONS_LINE.findall(text)
    if not counts:
        raise ValueError("the router's log gives no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ValueError("detailed routing did not complete")
    return int(counts[-1])


def parse_cells(metrics):
    """Cell area (um2), cell count and flop count of the logic, taps and fill left out."""
    names = {"area": "finish__design__instance__area__stdcell",
             "cells": "finish__design__instance__count__stdcell",
             "tap_area": "finish__design__instance__area__class:tap_cell",
             "taps": "finish__design__instance__count__class:tap_cell",
             "flops": "finish__design__instance__count__class:sequential_cell"}
    found = {}
    for key, name in names.items():
        if name not in metrics:
            raise ValueError(f"metric {name} missing")
        found[key] = float(metrics[name])
    return {"area_um2": found["area"] - found["tap_area"], "cells": found["cells"] - found["taps"],
            "flops": found["flops"]}


def signoff_inputs():
    """Reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST when signoff runs the bench.

    No analog netlist bears on the logic's layout, but signoff takes a command bench's
    figures only from a command that reads both, so we read them and use neither.
    """
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if path is not None:
            Path(path).read_text()


def read(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return path.read_text()


def main():
    signoff_inputs()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.time()

    with open(work / "flow.log", "w") as log:
        run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=log,
                             stderr=subprocess.STDOUT)
    children = os.times()
    print(f"wall_seconds = {time.time() - started:.1f}")
    print(f"cpu_seconds = {children.children_user + children.children_system:.1f}")
    if run.returncode != 0:
        sys.exit(f"the flow failed (exit {run.returncode}); see {work / 'flow.log'}")

    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    corners = parse_corners(read(reports / "6_corners.rpt"))
    derate = parse_derate(read(reports / "6_final_constraints.sdc"))
    violations = parse_route_violations(read(logs / "5_2_route.log"))
    cells = parse_cells(json.loads(read(logs / "6_report.json")))

    print(f"setup_slack_slow_ns = {corners['slow']['setup']:.4f}")
    print(f"hold_slack_slow_ns = {corners['slow']['hold']:.4f}")
    print(f"setup_slack_fast_ns = {corners['fast']['setup']:.4f}")
    print(f"hold_slack_fast_ns = {corners['fast']['hold']:.4f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"route_violations = {violations}")
    print(f"cell_area_um2 = {cells['area_um2']:.1f}")
    print(f"cell_count = {cells['cells']:.0f}")
    print(f"flop_count = {cells['flops']:.0f}")
    for name in CORNERS:
        print(f"power_{name}_mw = {corners[name]['power'] * 1e3:.4f}")


if __name__ == "__main__":
    main()
