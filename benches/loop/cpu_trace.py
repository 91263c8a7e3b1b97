#!/usr/bin/env python3
"""CPU of the loop bench's whole transistor deck, with one block at a time replaced by an ideal stand-in."""

import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
ANALOG = ROOT / "spice" / "smitick_analog.spice"

# Stand-ins on each cell's own ports. Each holds its outputs where the idle or locked
# loop has them and keeps a small load on its inputs, so the rest of the deck runs on.
STANDINS = {
    "bias": """.subckt bias_standin vdd vss en ib_cp ib_reg ib_buf
Icp ib_cp vss 5u
Ireg ib_reg vss 10u
Ibuf ib_buf vss 5u
.ends""",
    "pfd": """.subckt pfd_standin vdd vss ref fb up upb dn dnb wide
Cref ref vss 3f
Cfb fb vss 3f
Rup up vss 1k
Rdn dn vss 1k
Rupb upb vdd 1k
Rdnb dnb vdd 1k
Rwide wide vss 1k
.ends""",
    "cp": """.subckt cp_standin vdd vss up upb dn dnb ib code0 code1 code2 code3 code4 code5 cal boost out
Vib vdd ib 0.9
Cout out vss 20f
.ends""",
    "lf": """.subckt lf_standin vctrl nr vss acq vdd
R1 vctrl rmid 5k
R2 rmid nr 5k
C1 nr vss 50p
C2 vctrl vss 1.5p
.ends""",
    "vwin": """.subckt vwin_standin vdd vss en clk vctrl vset hi lo above
Cclk clk vss 3f
Cin vctrl vss 5f
Rhi hi vss 1k
Rlo lo vss 1k
Rabove above vss 1k
.ends""",
    "preset": """.subckt preset_standin vdd vss ib drive level0 level1 level2 level3 level4 half nr vset
Vib vdd ib 0.9
Cnr nr vss 5f
Rvset vset vss 1k
.ends""",
    "div8": """.subckt div8_standin vdd vss en clk out
Cclk clk vss 2f
Rout out vss 1k
.ends""",
    "mlatch": """.subckt mlatch_standin vdd vss d clk q
Rq q vss 1k
.ends""",
    "edet": """.subckt edet_standin vdd vss strobe q edge
Redge edge vss 1k
.ends""",
    "reg": """.subckt reg_standin vdd vss en vctrl vreg ib
Vib vdd ib 0.9
Vreg vreg vss {vreg}
.ends""",
    "ring": """.subckt ring_standin vreg vss band0 band1 band2 out
Rload vreg vss 700
Bout out vss V=v(vreg)*(0.5+0.5*tanh(10*sin(2*pi*900e6*time)))
.ends""",
}
# vreg of the regulator's stand-in: the locked loop's at tt
VREG = 1.187
# blocks that go together: the monitor's three cells
GROUPS = {"monitor": ("div8", "mlatch", "edet")}
CELL_OF_INSTANCE = {"xreg": "reg", "xring": "ring", "xbias": "bias", "xpfd": "pfd", "xcp": "cp", "xlf": "lf", "xvwin": "vwin", "xpreset": "preset",
                    "xdiv8": "div8", "xmlatch": "mlatch", "xedet": "edet"}
USAGE_NAMES = ("Total analysis time", "Transient analysis time", "Transient load time", "Total iterations",
               "Transient iterations", "Transient timepoints", "Rejected timepoints", "Circuit Equations")
USAGE = re.compile(rf"^\s*({'|'.join(USAGE_NAMES)})\s*(?:\(seconds\))?\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


def analog_level(replaced, text=None, vreg=VREG):
    """The analog level's text with the named cells' instances on their stand-ins."""
    text = ANALOG.read_text() if text is None else text
    lines, seen = [], set()
    for line in text.splitlines():
        words = line.split()
        cell = CELL_OF_INSTANCE.get(words[0].lower()) if words else None
        if cell in replaced:
            if words[-1] != cell:
                raise ValueError(f"{words[0]} is not an instance of {cell}: {line}")
            line = " ".join(words[:-1] + [f"{cell}_standin"])
            seen.add(cell)
        lines.append(line)
    missing = set(replaced) - seen
    if missing:
        raise ValueError(f"no instance of {', '.join(sorted(missing))} in the analog level")
    return "\n".join(lines + [STANDINS[cell].replace("{vreg}", f"{vreg:g}") for cell in sorted(replaced)]) + "\n"


def traced_deck(check_deck, replaced, tstop):
    """The check deck, cut at tstop, with the analog level inline and ngspice's usage printed."""
    include = f".include {ANALOG}"
    if include not in check_deck:
        raise ValueError("the deck does not include the analog level")
    deck = check_deck.replace(include, analog_level(replaced))
    deck, count = re.subn(r"^\.tran (\S+) \S+ ", rf".tran \1 {tstop:.6e} ", deck, flags=re.MULTILINE)
    if count != 1:
        raise ValueError("the deck has no single .tran line")
    deck, count = re.subn(r"^run$", "run\nrusage all", deck, flags=re.MULTILINE)
    if count != 1:
        raise ValueError("the deck has no single run line")
    return deck


def usage(log):
    """ngspice's usage figures from a log; every one must be there."""
    found = {name: float(value) for name, value in USAGE.findall(log)}
    missing = [name for name in USAGE_NAMES if name not in found]
    if missing:
        raise ValueError(f"the log has no {', '.join(missing)}")
    return found


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    (folder / "trace.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "trace.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "trace.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"timestep too small|singular matrix|aborted", result.stdout, re.I):
        raise RuntimeError(f"{folder}: ngspice failed; see trace.log")
    found = usage(result.stdout)
    found["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return found


def main():
    """Arguments: a check deck of the loop bench (its run folder's lock/check/check.sp),
    the run length in ns, an output folder, then the blocks to replace, one run each
    ("none" for the deck as it is, "monitor" for div8, mlatch and edet together)."""
    check = Path(sys.argv[1]).read_text()
    tstop, out = float(sys.argv[2]) * 1e-9, Path(sys.argv[3])
    for block in sys.argv[4:]:
        replaced = () if block == "none" else GROUPS.get(block, (block,))
        found = run(out / block, traced_deck(check, replaced, tstop))
        print(f"{block}: cpu_s = {found['cpu_s']:.1f}, transient_s = {found['Transient analysis time']:.1f}, "
              f"load_s = {found['Transient load time']:.1f}, points = {found['Transient timepoints']:.0f}, "
              f"rejected = {found['Rejected timepoints']:.0f}, iterations = {found['Transient iterations']:.0f}, "
              f"operating_point_iterations = {found['Total iterations'] - found['Transient iterations']:.0f}, "
              f"equations = {found['Circuit Equations']:.0f}", flush=True)


if __name__ == "__main__":
    main()
