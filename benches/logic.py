#!/usr/bin/env python3
"""Logic bench: cocotb cases against the loop model, and the Icarus reset test."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ("cold_start_tt", "illegal_n", "hops_tt", "loss_tt", "stale_tt", "bus_write_shift_tt", "drift_tt",
         "cold_start_ss_opposite", "hops_ss_opposite", "cold_start_ss", "hops_ss", "cold_start_ff",
         "offsets_++", "offsets_+-", "offsets_-+", "offsets_--", "steady_tt", "cal_fail_tt",
         "monitor_endless_burst", "monitor_pass_fail")
# the cocotb test that runs each selectable case, with the cases before it in that test
TEST_OF_CASE = {"hops_tt": "typical"}


def signoff_inputs():
    """Reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST when signoff runs the bench.

    No analog netlist bears on an RTL simulation, but signoff takes a command bench's
    figures only from a command that reads both, so we read them and use neither.
    """
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if path is not None:
            Path(path).read_text()


def model_source():
    """Names the model's parameter files that the cases read, and those missing."""
    files = [ROOT / "model" / "params" / f"{corner}.json" for corner in ("tt", "ss", "ff")]
    read = [str(path.relative_to(ROOT)) for path in files if path.exists()]
    missing = [str(path.relative_to(ROOT)) for path in files if not path.exists()]
    line = f"model parameters read: {', '.join(read) or 'none'}"
    if missing:
        line += f"; missing, so their cases fail: {', '.join(missing)}"
    return line


def reset_test(work):
    image = work / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                    *map(str, SOURCES), str(BENCH / "reset_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    found = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or not found:
        raise RuntimeError("the reset test did not finish")
    return int(found.group(1))


def cocotb_cases(work, tests=None):
    from cocotb_tools.runner import get_runner

    results = work / "checks.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[*SOURCES, BENCH / "tb_logic.sv"], hdl_toplevel="tb_logic",
                 build_dir=work / "sim", build_args=["-g2012"], always=True)
    # the runner hands our sys.path to the simulator's Python
    sys.path[:0] = [str(BENCH), str(ROOT)]
    xml = runner.test(test_module="test_logic", testcase=tests, hdl_toplevel="tb_logic", build_dir=work / "sim",
                      test_dir=work, seed=1, extra_env={"LOGIC_RESULTS": str(results)})

    outcome = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        outcome[case.get("name")] = case.find("failure") is None and case.find("error") is None
    if not outcome:
        raise RuntimeError("cocotb ran no case")
    checks = {}
    if results.exists():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            checks[record["case"]] = record
    return outcome, checks


def selected(cases):
    """The cases named on the command line, checked, and the cocotb tests that run them."""
    if cases is None:
        return CASES, None
    names = [name.strip() for name in cases.split(",") if name.strip()]
    unknown = [name for name in names if name not in TEST_OF_CASE]
    if not names or unknown:
        raise SystemExit(f"--cases {cases!r}: name one or more of {', '.join(TEST_OF_CASE)}")
    return tuple(names), sorted({TEST_OF_CASE[name] for name in names})


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", help="run only the cocotb tests that hold these cases, with commas between them")
    required, tests = selected(parser.parse_args(argv).cases)
    signoff_inputs()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    print(model_source())

    outcome, checks = cocotb_cases(work, tests)
    failures = 0
    missed = []
    # the named cases must run; every case that ran is judged
    for case in [name for name in CASES if name in required or name in checks]:
        record = checks.get(case)
        if record is None:
            print(f"case {case}: FAIL, did not run")
            failures += 1
            missed.append(case)
            continue
        failed = len(record["failed"])
        failures += failed
        if failed:
            missed.append(case)
        print(f"case {case}: {'FAIL' if failed else 'pass'}, {record['checks']} checks, {failed} failed")
    # a cocotb test that failed with every case passing stopped outside the cases
    for test, passed in outcome.items():
        if not passed and not missed:
            failures += 1
            missed.append(test)
    unknown = reset_test(work)

    children = os.times().children_user + os.times().children_system
    print(f"cpu_seconds = {time.process_time() - started + children:.1f}")
    print(f"failed cases: {', '.join(missed) if missed else 'none'}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
