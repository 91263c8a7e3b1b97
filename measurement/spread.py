#!/usr/bin/env python3
"""Spread of the static phase error over the pfdcp bench's mismatch samples, and its share from the follower offset."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "smitick.sim.pfdcp" / "spec" / "pfdcp"
FIGURES = ("spe_ps", "offset_mv", "c_nup_ff", "c_ndn_ff")
LINE = re.compile(r"^(\w+) = (\S+)$")
FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


class SpreadError(ValueError):
    pass


def parse_figures(text, source):
    """Every line of a bench's output as name = number; anything else is garbled."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = LINE.match(line.strip())
        if found is None:
            raise SpreadError(f"{source}:{number}: not a figure line: {line.strip()!r}")
        name, value = found.groups()
        try:
            value = float(value)
        except ValueError:
            raise SpreadError(f"{source}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(value):
            raise SpreadError(f"{source}:{number}: {name} is {value}")
        if name in figures:
            raise SpreadError(f"{source}:{number}: {name} printed twice")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SpreadError(f"{source}: no {', '.join(missing)}")
    return figures


def read_samples(folder, corner, count):
    """The figures of samples 1 to count at the corner, from each sample's command.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SpreadError(f"no run folder {folder}")
    if count < 3:
        raise SpreadError(f"a fit needs at least 3 samples, {count} asked for")
    present = set()
    for path in folder.iterdir():
        found = FOLDER.match(path.name)
        if found and found.group(1) == corner:
            present.add(int(found.group(2)))
    expected = set(range(1, count + 1))
    if present != expected:
        missing = sorted(expected - present)
        extra = sorted(present - expected)
        raise SpreadError(f"{folder}: samples at {corner} are not 1 to {count}"
                          + (f"; missing {missing}" if missing else "") + (f"; extra {extra}" if extra else ""))
    samples = []
    for index in sorted(expected):
        log = folder / f"{corner}_sample_{index}" / "command.log"
        if not log.is_file():
            raise SpreadError(f"{log} is missing")
        samples.append(parse_figures(log.read_text(errors="replace"), log))
    return samples


def spread(samples):
    """Mean, sigma and 3 sigma bounds of spe_ps, and its straight-line fit against offset_mv.

    Sigmas are sample deviations (n - 1), as signoff takes them for its 3 sigma rows;
    the residual's has n - 2, for the fit's two parameters.
    """
    count = len(samples)
    if count < 3:
        raise SpreadError(f"{count} samples: a fit needs at least 3")
    error = np.array([sample["spe_ps"] for sample in samples])
    offset = np.array([sample["offset_mv"] for sample in samples])
    mean, sigma = error.mean(), error.std(ddof=1)
    offset_sigma = offset.std(ddof=1)
    if not (sigma > 0 and offset_sigma > 0):
        raise SpreadError("spe_ps or offset_mv is the same in every sample: no fit")
    correlation = np.corrcoef(offset, error)[0, 1]
    slope = correlation * sigma / offset_sigma
    residual = error - mean - slope * (offset - offset.mean())
    return {
        "samples": count,
        "spe_mean_ps": mean,
        "spe_sigma_ps": sigma,
        "spe_low_ps": mean - 3 * sigma,
        "spe_high_ps": mean + 3 * sigma,
        "correlation": correlation,
        "slope_ps_per_mv": slope,
        "residual_sigma_ps": math.sqrt(np.dot(residual, residual) / (count - 2)),
        "offset_mean_mv": offset.mean(),
        "offset_sigma_mv": offset_sigma,
        "c_nup_mean_ff": np.mean([sample["c_nup_ff"] for sample in samples]),
        "c_ndn_mean_ff": np.mean([sample["c_ndn_ff"] for sample in samples]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--folder", default=str(RUNS), help="the pfdcp bench's run folder under build/signoff")
    args = parser.parse_args(argv)
    try:
        figures = spread(read_samples(args.folder, args.corner, args.samples))
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"pfdcp spread at {args.corner}, {figures.pop('samples')} samples from {args.folder}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
