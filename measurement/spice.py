"""ngspice runs for the benches: deck files, the run itself, raw files."""

import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# the same simulator settings as signoff's own deck runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Lines of an ngspice log that void a run
FATAL = re.compile(
    r"^\s*error\b|timestep too small|simulation\(s\) aborted|"
    r"could not find a valid modelname|unable to find definition|"
    r"no such vector|singular matrix|run simulation\(s\) aborted",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def signoff_includes():
    """The .include lines for the corner's models and the listed cells."""
    lines = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key, "")
        if not path:
            raise SimulationError(f"{key} is not set: run this bench through signoff")
        if not Path(path).is_file():
            raise SimulationError(f"{key} names {path}, which does not exist")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def work_folder():
    """The run's own folder, $SIGNOFF_DIR."""
    path = os.environ.get("SIGNOFF_DIR", "")
    if not path:
        raise SimulationError("SIGNOFF_DIR is not set: run this bench through signoff")
    folder = Path(path)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def own_folder(folder):
    """folder, made, once it is shown to lie inside $SIGNOFF_DIR.

    A bench writes and simulates only under its own run folder, to keep it from
    reading the runs of another bench.
    """
    top = work_folder().resolve()
    folder = Path(folder).resolve()
    if folder != top and top not in folder.parents:
        raise SimulationError(f"{folder} lies outside this run's folder {top}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, folder, name):
    """Write folder/name.sp, run it in batch mode and return the log text.

    Every call simulates. Raises SimulationError when folder lies outside
    $SIGNOFF_DIR, when ngspice fails or when its log carries an error line.
    """
    folder = own_folder(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "-o", log_path.name, deck_path.name],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    log += result.stdout
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {result.returncode}; see {log_path}")
    bad = FATAL.search(log)
    if bad:
        line = log[bad.start():].splitlines()[0].strip()
        raise SimulationError(f"{deck_path}: {line}; see {log_path}")
    return log


ECHOED = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def echoed(log, required):
    """Figures a deck printed as `name = number`; every required name must be there."""
    values = {}
    for line in log.splitlines():
        found = ECHOED.match(line)
        if found:
            values[found.group(1)] = float(found.group(2))
    missing = [name for name in required if name not in values]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return values


def run_many(jobs, workers=None):
    """Run (deck, folder, name) jobs over a small pool; logs in job order."""
    if workers is None:
        workers = int(os.environ.get("SMITICK_JOBS", "2"))
    workers = max(1, min(workers, len(jobs) or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def child_cpu_seconds():
    """CPU seconds used so far by finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_raw(path):
    """Read an ngspice raw file (binary or ascii, real) into named arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"raw file {path} is missing")
    data = path.read_bytes()
    names = []
    points = variables = None
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise SimulationError(f"{path}: header ends before the data")
        line = data[offset:end].decode("latin-1").strip()
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise SimulationError(f"{path}: complex data is not read here")
        elif key == "no. variables":
            variables = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if variables is None:
                raise SimulationError(f"{path}: variables listed before their count")
            for _ in range(variables):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 2:
                    raise SimulationError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if not names or points is None:
        raise SimulationError(f"{path}: no variables or no point count")
    if key == "binary":
        count = points * len(names)
        if len(data) - offset < 8 * count:
            raise SimulationError(f"{path}: {points} points announced, fewer stored")
        table = np.frombuffer(data, dtype="<f8", count=count, offset=offset)
        table = table.reshape(points, len(names))
    else:
        numbers = data[offset:].decode("latin-1").split()
        # each point starts with its index, then one value a line
        step = len(names) + 1
        if len(numbers) < points * step:
            raise SimulationError(f"{path}: {points} points announced, fewer stored")
        table = np.array(numbers[:points * step], dtype=float).reshape(points, step)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: non-finite values")
    return {name: table[:, index].copy() for index, name in enumerate(names)}
