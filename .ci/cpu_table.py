#!/usr/bin/env python3
"""CPU minutes of each bench at each corner, read from the command.log that each bench wrote."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

# figures the benches print, in the order they are preferred, and their scale to minutes
FIGURES = (("cpu_s", 1 / 60), ("cpu_seconds", 1 / 60), ("bench_cpu_min", 1), ("cpu_min", 1))
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def minutes(log):
    """The bench's own CPU figure in minutes, or None where the log or the figure is missing."""
    if not log.is_file():
        return None
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    for name, scale in FIGURES:
        if name in found:
            return found[name] * scale
    return None


def config_of(path, root):
    """A configuration's data, its corners and its spec rows, those of included files too."""
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    corners, rows = [], list(data.get("spec", []))
    for include in [included] if isinstance(included, str) else included:
        limits = tomllib.loads((root / include).read_text())
        corners += [corner["name"] for corner in limits.get("corner", [])]
        rows += limits.get("spec", [])
    return data, corners or ["tt"], {row["name"]: row for row in rows}


def cell(folders):
    """Minutes over a corner's runs (one, or one for each sample)."""
    if not folders:
        return "missing", None
    values = [minutes(folder / "command.log") for folder in folders]
    if any(value is None for value in values):
        return "missing", None
    total = sum(values)
    text = f"{total:.2f}" if len(values) == 1 else f"{total:.2f} ({len(values)} samples)"
    return text, total


def runs(spec, bench, corner):
    folder = spec / bench
    return sorted(folder.glob(f"{corner}_sample_*")) or [path for path in [folder / corner] if path.is_dir()]


def line(label, spec, bench, corners):
    """One bench's figures at its corners, and their sum."""
    if "no_corners" in bench:
        found = sorted(path.name for path in (spec / bench["name"]).glob("*") if path.is_dir())
        corners = found[:1] or ["tt"]
    cells, total = [], 0.0
    for corner in corners:
        text, value = cell(runs(spec, bench["name"], corner))
        cells.append(f"{corner} {text}")
        total += value or 0.0
    return f"{label}{bench['name']}: " + ", ".join(cells), total


def table(root):
    """Lines of the table and the sum of every figure found."""
    lines, total = [], 0.0
    for path in sorted((root / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        data, corners, rows = config_of(path, root)
        name = data.get("name", path.stem)
        benches = {bench["name"]: bench for bench in data.get("bench", [])}
        top = root / "build" / "signoff" / name
        for bench in benches.values():
            text, value = line(f"{name}: ", top / "spec", bench, corners)
            lines.append(text)
            total += value

        # a fault whose check is a spec row reruns that row's bench at the row's corners
        for fault in data.get("fault", []):
            check = fault.get("fails", "")
            if not check.startswith("spec:"):
                continue
            fault_name = fault.get("name", Path(fault.get("patch", "")).stem)
            label = f"{name}: fault {fault_name}: "
            row = rows.get(check.split(":")[1])
            bench = benches.get(row["figure"].split(".")[0]) if row else None
            if bench is None:
                lines.append(f"{label}{check}: missing (no bench found for the row)")
                continue
            text, value = line(label, top / "faults" / fault_name / "run" / "spec", bench,
                               row.get("corners", corners))
            lines.append(text)
            total += value
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parents[1])
    args = parser.parse_args(argv)
    lines, total = table(args.root)
    print("\n".join(lines))
    print(f"benches' own figures, those found: {total:.1f} CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
