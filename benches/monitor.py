#!/usr/bin/env python3
"""Monitor bench: toggles per beat edge of mlatch and edet against injected jitter."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measurement import measure, monitor, spice  # noqa: E402

PERIOD = 8 / 900e6
STEP = 0.5e-12
LEVELS_PS = (5, 10, 20, 40)
EDGES = 16
SEED = 1
RAMP = 60e-12

# Each beat edge's strobes span 3 sigma and this margin either side of the latch's
# threshold. The expected count over 3 sigma falls short of the unbounded one by
# 5.3e-4 of itself at 40 ps and less at the other levels (7.9e-6 over 4 sigma), and
# the fourth sigma cost a fifth more CPU.
SIGMAS = 3
MARGIN = 10e-12

# Only the strobes that can toggle are simulated. A strobe more than MARGIN before
# its own jittered edge (or after it) samples the level before (or after) the edge
# for certain, so the run starts GUARD_CYCLES ahead of the first strobe that is not
# certainly before and ends as many after the last one that is not certainly after.
# This halves the strobe cycles and leaves every count as it was.
GUARD_CYCLES = 2

# threshold search without jitter: coarse sweep, then a fine one around its flip
COARSE_SPAN = (-300e-12, 100e-12)
COARSE_STEP = 2e-12
FINE_STEP = 0.02e-12
# Two strobes this far from the threshold start and end each search. The first
# decision of a run falls 2 to 4 ps off the threshold of the others, because mlatch's
# tail starts at its d.c. level, above where each precharge leaves it.
GUARD = 30e-12

# first target edge, with the opposite edge half a period earlier at 1 ns
FIRST_EDGE = PERIOD / 2 + 1e-9
SAMPLE_DELAY = 0.75 * PERIOD

# With ngspice's default tolerances the latch's threshold lands 2 ps or more from
# that of a run with 5 ps steps and flickers over 0.3 ps. With these it lands within
# 0.5 ps and flickers over 0.1 ps, for about 1.3 times the CPU.
TOLERANCES = ".options method=trap reltol=2e-4 trtol=1"
# KLU takes an eighth off a beat edge's run and kept every time point and decision
# of the default solver on a 185-strobe run. The threshold searches stay on the
# default solver, because under KLU the falling threshold moved 0.04 ps (within its
# flicker), which moves every falling run's strobes and flipped one sample in three.
KLU = ".options klu"
TRAN = ".tran 10p {stop:.6e} 0 1n"

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def window_cycles(sigma):
    return int(math.ceil(2 * (SIGMAS * sigma + MARGIN) / STEP)) + 1


def seed():
    """MONITOR_SEED when it is set, else SEED."""
    text = os.environ.get("MONITOR_SEED")
    if text is None:
        return SEED
    if not re.fullmatch(r"[0-9]+", text):
        raise ValueError(f"MONITOR_SEED is {text!r}, not a whole number")
    return int(text)


def jitter_numbers():
    """Unit Gaussian numbers for every edge of every run, drawn once in a fixed order.

    Index [level, beat edge, strobe cycle, 0] jitters the edge that the strobe
    slides across, [..., 1] the opposite edge of the same cycle.
    """
    longest = window_cycles(max(LEVELS_PS) * 1e-12)
    generator = np.random.default_rng(seed())
    return generator.standard_normal((len(LEVELS_PS), EDGES, longest, 2))


def plan(offsets, rising, target_jitter=None, opposite_jitter=None):
    """Edge and strobe times of one run.

    offsets[i] is strobe i minus its data edge before jitter. rising refers to the
    edge at mlatch's d, which the data inverter turns over, and strobe instants are
    the falling edges of the strobe source, which become clk's rising edges.
    """
    offsets = np.asarray(offsets, dtype=float)
    index = np.arange(offsets.size)
    zero = np.zeros(offsets.size)
    target_jitter = zero if target_jitter is None else target_jitter
    opposite_jitter = zero if opposite_jitter is None else opposite_jitter
    nominal = FIRST_EDGE + index * PERIOD
    strobes = nominal + offsets
    return {
        "rising": rising,
        "offsets": offsets,
        "target": nominal + target_jitter,
        "opposite": nominal - PERIOD / 2 + opposite_jitter,
        "strobes": strobes,
        "stop": strobes[-1] + PERIOD,
    }


def pwl(name, node, start_level, edges, levels):
    """A PWL source stepping to levels[k] across edges[k] with RAMP edges."""
    points = [(0.0, start_level)]
    level = start_level
    for time, new in zip(edges, levels):
        points.append((time - RAMP / 2, level))
        points.append((time + RAMP / 2, new))
        level = new
    body = "\n".join(f"+ {time:.15e} {value}" for time, value in points)
    return f"{name} {node} 0 pwl(\n{body}\n+ )"


def deck(run, title, includes, vdd, klu=False):
    # The source is the complement of d.
    before, after = (vdd, 0.0) if run["rising"] else (0.0, vdd)
    data_edges = np.column_stack((run["opposite"], run["target"])).ravel()
    data_levels = [before, after] * len(run["target"])
    strobe_edges = np.column_stack((run["strobes"], run["strobes"] + PERIOD / 2)).ravel()
    strobe_levels = [0.0, vdd] * len(run["strobes"])
    library = Path(os.environ["PDK_ROOT"]) / CELL_LIBRARY
    return "\n".join([
        title,
        includes.rstrip(),
        f".include {library}",
        "",
        "Vdd vdd 0 {vdd}",
        pwl("Vdata", "data_source", after, data_edges, data_levels),
        pwl("Vstrobe", "strobe_source", vdd, strobe_edges, strobe_levels),
        "Xdata_inv data_source 0 0 vdd vdd d sky130_fd_sc_hd__inv_1",
        "Xstrobe_inv strobe_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1",
        "",
        "Xlatch vdd 0 d clk q mlatch",
        "Xdetect vdd 0 clk q edge edet",
        "* the counter's input flip-flop",
        "Cnext_edge edge 0 1.7f",
        "",
        TOLERANCES,
        KLU if klu else "",
        TRAN.format(stop=run["stop"]),
        ".save v(q) v(edge)",
        ".control",
        "set filetype=binary",
        "run",
        "write run.raw",
        ".endc",
        ".end",
        "",
    ])


def simulate(runs, includes, top, vdd, klu=False):
    jobs = [(deck(run, f"monitor run {run['name']}", includes, vdd, klu), top / run["name"], "run")
            for run in runs]
    spice.run_many(jobs)
    for run in runs:
        waves = spice.read_raw(top / run["name"] / "run.raw")
        instants = run["strobes"] + SAMPLE_DELAY
        run["latched"] = (np.interp(instants, waves["time"], waves["v(q)"]) > vdd / 2).astype(int)
        changes = measure.crossings(waves["time"], waves["v(q)"], vdd / 2, "both")
        try:
            run["settle"] = monitor.slowest_decision(run["strobes"], changes[changes > run["strobes"][0]])
        except ValueError as error:
            raise spice.SimulationError(f"{run['name']}: {error}") from error
        # edge is read late in each strobe cycle from the second on, as the counter reads it
        run["circuit"] = monitor.high_cycles(waves["time"], waves["v(edge)"], instants[1:], vdd / 2)


def search(sweep, rising, name):
    offsets = np.concatenate(([sweep[0] - GUARD] * 2, sweep, [sweep[-1] + GUARD] * 2))
    return dict(plan(offsets, rising), name=name)


def threshold(run):
    """Threshold and flicker of a search, without its guard strobes."""
    try:
        return monitor.step_threshold(run["offsets"][2:-2], run["latched"][2:-2], run["rising"])
    except ValueError as error:
        raise spice.SimulationError(f"{run['name']}: {error}") from error


def calibrate(includes, top, vdd):
    """The latch's threshold, as strobe minus data edge, for each edge of d.

    Both inverters and the latch's own sampling delay sit between the sources and the
    decision, so the ideal comparator is referred to the latch by this offset.
    """
    coarse = np.arange(COARSE_SPAN[0], COARSE_SPAN[1] + COARSE_STEP / 2, COARSE_STEP)
    runs = [search(coarse, rising, f"coarse_{'rise' if rising else 'fall'}")
            for rising in (True, False)]
    simulate(runs, includes, top, vdd)
    centres = [threshold(run)[0] for run in runs]

    fine = [np.arange(-COARSE_STEP, COARSE_STEP + FINE_STEP / 2, FINE_STEP) + centre
            for centre in centres]
    runs = [search(offsets, rising, f"fine_{'rise' if rising else 'fall'}")
            for offsets, rising in zip(fine, (True, False))]
    simulate(runs, includes, top, vdd)
    return {run["rising"]: threshold(run) for run in runs}, runs


def toggling_span(offsets, jitter):
    """First and last strobe of a sweep to simulate, as a slice.

    offsets are strobe minus edge before jitter, referred to the threshold.
    """
    ahead = offsets - jitter
    uncertain_start = np.nonzero(ahead > -MARGIN)[0]
    uncertain_end = np.nonzero(ahead < MARGIN)[0]
    if uncertain_start.size == 0 or uncertain_end.size == 0:
        raise ValueError("the strobes never come near the data edge")
    first = max(int(uncertain_start[0]) - GUARD_CYCLES, 0)
    last = min(int(uncertain_end[-1]) + GUARD_CYCLES, offsets.size - 1)
    return slice(first, last + 1)


def beat_edges(thresholds):
    numbers = jitter_numbers()
    runs = []
    for level_index, level in enumerate(LEVELS_PS):
        sigma = level * 1e-12
        cycles = window_cycles(sigma)
        for edge in range(EDGES):
            rising = edge % 2 == 0
            sweep = -(SIGMAS * sigma + MARGIN) + STEP * np.arange(cycles)
            jitter = sigma * numbers[level_index, edge, :cycles]
            span = toggling_span(sweep, jitter[:, 0])
            run = plan(thresholds[rising] + sweep[span], rising, jitter[span, 0], jitter[span, 1])
            run.update(name=f"j{level}ps_e{edge:02d}", level=level, sigma=sigma,
                       threshold=thresholds[rising], sweep=sweep, sweep_jitter=jitter[:, 0], span=span)
            runs.append(run)
    return runs


def judge(run):
    """Ideal comparator on the run's own edges, referred to the latch.

    The ideal count and the expected count cover every strobe of the sweep; the
    simulated strobes must hold every toggle of the ideal comparator.
    """
    sweep = monitor.comparator_samples(run["sweep"], run["sweep_jitter"], run["rising"])
    strobes = run["strobes"] - run["threshold"]
    ideal = monitor.comparator_samples(strobes, run["target"], run["rising"])
    if not np.array_equal(ideal, sweep[run["span"]]):
        raise spice.SimulationError(f"{run['name']}: simulated strobes disagree with the sweep")
    run["ideal"] = monitor.toggles(sweep)
    if monitor.toggles(ideal) != run["ideal"]:
        raise spice.SimulationError(f"{run['name']}: a toggle lies outside the simulated strobes")
    for position in (0, -1):
        if run["latched"][position] != ideal[position]:
            raise spice.SimulationError(
                f"{run['name']}: q is {run['latched'][position]} at strobe "
                f"{position % ideal.size}, the comparator {ideal[position]}")
    run["wrong"] = int(np.count_nonzero(run["latched"] != ideal))
    run["missed"] = abs(run["circuit"] - monitor.toggles(run["latched"]))
    run["expected"] = monitor.expected_toggles(run["sweep"], run["sigma"])


def main():
    includes = spice.signoff_includes()
    top = spice.work_folder()
    for key in ("PDK_ROOT", "SIGNOFF_VDD"):
        if key not in os.environ:
            raise spice.SimulationError(f"{key} is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    # a bad MONITOR_SEED is refused here, before the threshold searches run
    seed()

    cpu_before = spice.child_cpu_seconds()
    searches, fine = calibrate(includes, top, vdd)
    thresholds = {rising: found[0] for rising, found in searches.items()}
    runs = beat_edges(thresholds)
    simulate(runs, includes, top, vdd, klu=True)
    cpu = spice.child_cpu_seconds() - cpu_before

    for run in runs:
        judge(run)
    circuit, ideal = [], []
    for level in LEVELS_PS:
        mine = [run for run in runs if run["level"] == level]
        circuit.append(np.mean([run["circuit"] for run in mine]))
        ideal.append(np.mean([run["ideal"] for run in mine]))
        print(f"toggles_{level}ps = {circuit[-1]:.4f}")
        print(f"ideal_{level}ps = {ideal[-1]:.4f}")
        print(f"expected_{level}ps = {np.mean([run['expected'] for run in mine]):.4f}")
    print(f"threshold_rise_ps = {thresholds[True] * 1e12:.3f}")
    print(f"threshold_fall_ps = {thresholds[False] * 1e12:.3f}")
    print(f"threshold_spread_ps = {max(found[1] for found in searches.values()) * 1e12:.3f}")
    print(f"q_settle_max_ps = {max(run['settle'] for run in runs + fine) * 1e12:.1f}")
    print(f"wrong_samples = {sum(run['wrong'] for run in runs)}")
    print(f"edet_misses = {sum(run['missed'] for run in runs)}")
    print(f"ideal_lin_err_pct = {monitor.linearity_error_pct(LEVELS_PS, ideal):.3f}")
    print(f"lin_err_pct = {monitor.linearity_error_pct(LEVELS_PS, circuit):.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
