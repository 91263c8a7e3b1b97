#!/usr/bin/env python3
"""The monitor bench at tt over several jitter seeds, summed up in doc/monitor_seeds.md."""

import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/smitick.toml"
CORNER = "tt"
LEVELS_PS = (5, 10, 20, 40)
LIMITS = Path("signoff/smitick.limits.toml")
RUNS = Path("build/monitor_seeds")
DOCUMENT = Path("doc/monitor_seeds.md")

# Two benches at a time with two ngspice runs each keep four runs going. One run a
# bench would double each bench's wall time and bring it near signoff's 45 minute
# limit for the monitor bench on a loaded machine.
BENCHES = 2
SPICE_JOBS = 2

PER_LEVEL = ("toggles", "ideal", "expected")
FIGURES = [f"{kind}_{level}ps" for level in LEVELS_PS for kind in PER_LEVEL]
FIGURES += ["lin_err_pct", "ideal_lin_err_pct", "cpu_s"]
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class LogError(RuntimeError):
    pass


def seed_name(seed):
    return f"seed_{seed:02d}"


def parse_figures(text, source):
    """The bench's `name = number` lines; every figure of FIGURES must be there once."""
    values = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if not found or found.group(1) not in FIGURES:
            continue
        name, word = found.groups()
        try:
            value = float(word)
        except ValueError:
            raise LogError(f"{source}: {name} reads {word!r}, not a number") from None
        if not math.isfinite(value):
            raise LogError(f"{source}: {name} is {word}")
        if name in values:
            raise LogError(f"{source}: {name} is printed twice")
        values[name] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise LogError(f"{source}: no {', '.join(missing)}")
    return values


def statistics(values):
    """Mean, sample standard deviation, minimum and maximum; the deviation needs two values."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    count = len(values)
    mean = sum(values) / count
    deviation = None
    if count > 1:
        deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return {"mean": mean, "std": deviation, "min": min(values), "max": max(values)}


# runs

def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, stdout=subprocess.PIPE, text=True, check=True)
    return result.stdout.strip()


def seed_command(seed, runs):
    return ["signoff", "sim", CONFIG, "monitor", "--corner", CORNER, "-j", str(SPICE_JOBS),
            "--out", str(runs / seed_name(seed))]


def run_seed(seed, runs, commit):
    """One seed's bench through signoff; its output goes to seed_NN.log, its record to seed_NN.json."""
    command = seed_command(seed, runs)
    environment = os.environ | {"MONITOR_SEED": str(seed), "SMITICK_JOBS": str(SPICE_JOBS)}
    log = ROOT / runs / f"{seed_name(seed)}.log"
    start = time.time()
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU, which stays right with other runs going
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {
        "seed": seed,
        "command": f"MONITOR_SEED={seed} SMITICK_JOBS={SPICE_JOBS} {shlex.join(command)}",
        "commit": commit,
        "returncode": process.returncode,
        "wall_s": round(time.time() - start, 1),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
    }
    (ROOT / runs / f"{seed_name(seed)}.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def run_all(seeds, runs, benches):
    commit = git("describe", "--always", "--dirty", "--abbrev=7")
    (ROOT / runs).mkdir(parents=True, exist_ok=True)
    # an earlier run's records would stand for a seed that this run fails to reach
    for seed in seeds:
        for suffix in (".json", ".log"):
            (ROOT / runs / f"{seed_name(seed)}{suffix}").unlink(missing_ok=True)
    with ThreadPoolExecutor(max_workers=benches) as pool:
        futures = [pool.submit(run_seed, seed, runs, commit) for seed in seeds]
        for future in futures:
            record = future.result()
            print(f"seed {record['seed']}: signoff exit {record['returncode']}, {record['wall_s'] / 60:.1f} min wall, "
                  f"{record['cpu_s'] / 60:.1f} CPU min", flush=True)


# collection

# signoff's own words when the bench's command failed, timed out or printed an error
BENCH_FAILED = re.compile(r"^.*the command of bench monitor .*$", re.MULTILINE)


def bench_log(folder):
    """The bench's own output in a seed's signoff folder, or None when there is none."""
    found = sorted(folder.glob("**/command.log"))
    if len(found) > 1:
        raise LogError(f"{folder}: {len(found)} command.log files, expected one")
    return found[0] if found else None


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def outcome(record, signoff_text, bench_path):
    """Figures of a seed's run, or the reason it gave none.

    signoff exits 1 on a missed limit too, so the bench's own output decides. A run
    that signoff saw fail is a failed seed; a log without every figure from a run that
    did not fail is garbled and stops the collection.
    """
    failure = BENCH_FAILED.search(signoff_text)
    if failure:
        return None, f"exit {record['returncode']}: {failure.group(0).strip()}"
    if bench_path is None:
        if record["returncode"] != 0:
            return None, f"exit {record['returncode']}: {last_line(signoff_text)}"
        raise LogError(f"seed {record['seed']} ran, but its folder holds no command.log")
    return parse_figures(bench_path.read_text(errors="replace"), bench_path), None


def collect(seeds, runs):
    """Every seed's record and figures; a seed that did not run or failed has figures None."""
    results = []
    for seed in seeds:
        name = seed_name(seed)
        record_path = ROOT / runs / f"{name}.json"
        if not record_path.is_file():
            results.append({"seed": seed, "figures": None, "reason": "not run to the end", "record": None})
            continue
        try:
            record = json.loads(record_path.read_text())
        except json.JSONDecodeError as error:
            raise LogError(f"{record_path}: {error}") from None
        if record.get("seed") != seed:
            raise LogError(f"{record_path}: the record is seed {record.get('seed')}'s")
        log_path = ROOT / runs / f"{name}.log"
        signoff_text = log_path.read_text(errors="replace") if log_path.is_file() else ""
        figures, reason = outcome(record, signoff_text, bench_log(ROOT / runs / name))
        results.append({"seed": seed, "figures": figures, "reason": reason, "record": record})
    return results


# document

def number(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def spread_rows(done):
    """Statistics of each level's counts, the circuit's and the ideal comparator's."""
    rows = []
    for level in LEVELS_PS:
        expected = statistics([figures[f"expected_{level}ps"] for figures in done])
        for kind, label in (("toggles", "mlatch and edet"), ("ideal", "ideal comparator")):
            stats = statistics([figures[f"{kind}_{level}ps"] for figures in done])
            rows.append((level, label, stats, expected["mean"]))
    return rows


def difference_rows(done):
    """Statistics of the circuit's count less the ideal comparator's, seed by seed."""
    return [(level, statistics([figures[f"toggles_{level}ps"] - figures[f"ideal_{level}ps"] for figures in done]))
            for level in LEVELS_PS]


def linearity_limit(path=ROOT / LIMITS):
    """The monitor_linearity row's max, in percent."""
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == "monitor_linearity"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise LogError(f"{path}: no single monitor_linearity row with a max")
    return float(rows[0]["max"])


def seeds_over(results, name, limit):
    return [result["seed"] for result in results if result["figures"] is not None and result["figures"][name] > limit]


def listed(seeds):
    if not seeds:
        return "no seed"
    words = [str(seed) for seed in seeds]
    return ("seed " if len(words) == 1 else "seeds ") + (words[0] if len(words) == 1 else
                                                         ", ".join(words[:-1]) + " and " + words[-1])


def linearity_rows(done):
    return [(label, statistics([figures[name] for figures in done]))
            for name, label in (("lin_err_pct", "mlatch and edet"), ("ideal_lin_err_pct", "ideal comparator"))]


def relative(stats):
    return "-" if stats["std"] is None else f"{100 * stats['std'] / stats['mean']:.1f} %"


def document(results, command, limit=None):
    limit = linearity_limit() if limit is None else limit
    done = [result["figures"] for result in results if result["figures"] is not None]
    if not done:
        raise LogError("no seed gave figures")
    records = [result["record"] for result in results if result["record"] is not None]
    commits = sorted({record["commit"] for record in records})
    failed = [result for result in results if result["figures"] is None and result["record"] is not None]
    missing = [result for result in results if result["record"] is None]
    seeds = [result["seed"] for result in results]
    count = f"{len(done)} of the {len(seeds)} seeds ({seeds[0]} to {seeds[-1]}) gave figures"
    if failed:
        count += f", {len(failed)} failed"
    if missing:
        count += f", {len(missing)} were not run to the end"

    lines = [
        "# Jitter monitor spread over seeds",
        "",
        f"Generated by `{command}`; do not edit. "
        f"The runs are `MONITOR_SEED=N signoff sim {CONFIG} monitor --corner {CORNER}`, one for each seed, "
        f"at commit {' and '.join(commits)}, on the schematic mlatch and edet at {CORNER}.",
        "",
        "The monitor bench (`benches/monitor.py`) slides the strobe across 16 jittered beat edges of the data "
        "in 0.5 ps steps and counts the latch's toggles, at four levels of Gaussian edge jitter. "
        "CI draws the jitter with seed 1. Each seed here draws new jitter numbers and leaves the circuit, the "
        "thresholds and the sweep as they are, so the spread is that of one 16-edge measurement. The ideal "
        "comparator counts on the same numbers, so its spread is that of the counting statistics alone, and "
        "the difference between the two counts of a seed is the error of mlatch and edet.",
        "",
        f"{count}. The standard deviation is the sample one (over N - 1), and the relative deviation is "
        "the standard deviation as a share of the mean.",
        "",
        "## Toggles per beat edge",
        "",
        "| jitter rms | counter | mean | std | relative std | min | max | expected |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for level, label, stats, expected in spread_rows(done):
        lines.append(f"| {level} ps | {label} | {number(stats['mean'])} | {number(stats['std'])} | "
                     f"{relative(stats)} | {number(stats['min'])} | {number(stats['max'])} | "
                     f"{number(expected)} |")
    lines += [
        "",
        "The expected count is the bench's own figure for the sweep, which does not depend on the seed.",
        "",
        "## Circuit against the ideal comparator",
        "",
        "The table gives each seed's circuit count less its ideal comparator count, in toggles per beat "
        "edge. The last column is the mean difference as a share of the ideal comparator's mean count.",
        "",
        "| jitter rms | mean | std | min | max | mean share |",
        "|---|---|---|---|---|---|",
    ]
    ideal_means = {level: stats["mean"] for level, label, stats, _ in spread_rows(done) if label == "ideal comparator"}
    for level, stats in difference_rows(done):
        lines.append(f"| {level} ps | {number(stats['mean'])} | {number(stats['std'])} | {number(stats['min'])} | "
                     f"{number(stats['max'])} | {100 * stats['mean'] / ideal_means[level]:.1f} % |")
    lines += [
        "",
        "## Linearity error",
        "",
        "The bench's `lin_err_pct` and `ideal_lin_err_pct` give the largest departure of the four counts "
        f"from a line through zero, in percent. The specification's monitor_linearity row allows {limit:g} % "
        "and is judged on seed 1.",
        "",
        "| counter | mean | std | min | max |",
        "|---|---|---|---|---|",
    ]
    for label, stats in linearity_rows(done):
        lines.append(f"| {label} | {number(stats['mean'])} | {number(stats['std'])} | "
                     f"{number(stats['min'])} | {number(stats['max'])} |")
    circuit_over = seeds_over(results, "lin_err_pct", limit)
    ideal_over = seeds_over(results, "ideal_lin_err_pct", limit)
    lines += [
        "",
        f"The circuit's linearity error is above {limit:g} % on {listed(circuit_over)}, and the ideal "
        f"comparator's on {listed(ideal_over)}.",
        "",
        "## Seeds",
        "",
        "| seed | toggles at 5, 10, 20, 40 ps | ideal at 5, 10, 20, 40 ps | lin_err_pct | ideal_lin_err_pct | "
        "wall (min) | CPU (min) | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        figures, record = result["figures"], result["record"]
        times = "| | |" if record is None else f"| {record['wall_s'] / 60:.1f} | {record['cpu_s'] / 60:.1f} |"
        if figures is None:
            state = "not run to the end" if record is None else f"failed, {result['reason']}".replace("|", "/")
            lines.append(f"| {result['seed']} | | | | {times} {state} |")
            continue
        toggles = ", ".join(number(figures[f"toggles_{level}ps"], 4) for level in LEVELS_PS)
        ideal = ", ".join(number(figures[f"ideal_{level}ps"], 4) for level in LEVELS_PS)
        lines.append(f"| {result['seed']} | {toggles} | {ideal} | {number(figures['lin_err_pct'])} | "
                     f"{number(figures['ideal_lin_err_pct'])} {times} done |")
    cpu = sum(record["cpu_s"] for record in records)
    lines += [
        "",
        f"The runs took {cpu / 60:.0f} CPU minutes in all. Every seed's bench runs its own threshold "
        "searches, although they are the same for every seed.",
        "",
    ]
    return "\n".join(lines)


def seed_list(text):
    found = re.fullmatch(r"([0-9]+)-([0-9]+)", text)
    if not found or int(found.group(1)) > int(found.group(2)):
        raise argparse.ArgumentTypeError(f"{text!r} is not a range such as 1-20")
    return list(range(int(found.group(1)), int(found.group(2)) + 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=seed_list, default=seed_list("1-20"), help="a range, 1-20 by default")
    parser.add_argument("--benches", type=int, default=BENCHES, help="benches at a time, each with two ngspice runs")
    parser.add_argument("--report-only", action="store_true", help="write the document from the runs there are")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--output", type=Path, default=DOCUMENT)
    args = parser.parse_args(argv)
    if args.benches < 1:
        parser.error("--benches must be at least 1")

    if not args.report_only:
        run_all(args.seeds, args.runs, args.benches)
    results = collect(args.seeds, args.runs)
    command = "python3 benches/monitor_seeds.py" + (f" {shlex.join(argv)}" if argv else "")
    text = document(results, command)
    output = args.output if args.output.is_absolute() else ROOT / args.output
    output.write_text(text)
    print(f"wrote {args.output}: {sum(result['figures'] is not None for result in results)} "
          f"of {len(results)} seeds gave figures")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LogError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"monitor seeds failed: {error}", file=sys.stderr)
        sys.exit(1)
