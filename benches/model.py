#!/usr/bin/env python3
"""Loop model bench: block benches at this corner, the model's parameters, and its figures.

`--loop` builds the lean parameters for N = 18 and compares the model with the
lock runs of benches/loop.py.
"""

import importlib.util
import json
import math
import os
import re
import resource
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import bands, spice  # noqa: E402
from model import blocks, calibration, fit, hop, linear, loop as edge_loop  # noqa: E402

REFERENCE = 50e6
DIVIDERS = range(9, 19)
VMID = 0.75
WINDOW = (0.55, 0.95)
GAIN_STEP = 0.05
# At the corner's own temperature the model runs the ring bench's staircase (0.55 to
# 0.95 V in 0.05 V steps) for its own bands. The opposite temperature only feeds its
# table, over fewer points. 0.6 V is kept because the calibration's gain count at
# level 10 falls near 0.63 V on the DAC at ss.
OPPOSITE_POINTS = (0.6, 0.65, 0.7, 0.75, 0.8, 0.85)

# Pump constant k of code = round(k x N / Kvco): it holds Icp x Kvco / N, and with it
# the bandwidth, at every N.
PUMP_CONSTANT = 30e9 / 18

# bands measured first; the others are predicted from them and measured where needed
FIRST_BANDS = (3, 5)
LOOP_FIRST_BANDS = (6, 7)
LOCK_N = 18
PHASE_STEP = 2e-9


def load_module(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


decks = load_module("model_decks", ROOT / "benches" / "model" / "decks.py")
comparator = load_module("vwin_bench", ROOT / "benches" / "vwin.py")
preset_bench = load_module("preset_bench", ROOT / "benches" / "preset.py")


def corner():
    return {"name": os.environ.get("SIGNOFF_CORNER", "tt"),
            "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
            "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
            "temp": float(os.environ.get("SIGNOFF_TEMP", "27"))}


def opposite_temperature(temp):
    """-40 C for a hot corner, 125 C for a cold one; tt's 27 C takes the farther, 125 C."""
    return -40.0 if temp > 27 else 125.0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ring curves at a temperature

@contextmanager
def temperature(folder, temp, corner_temp):
    """Point $SIGNOFF_HEADER at a copy whose .temp line is temp, for the decks built inside."""
    if temp == corner_temp:
        yield
        return
    saved = os.environ["SIGNOFF_HEADER"]
    text = Path(saved).read_text()
    changed, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise spice.SimulationError(f"{saved} holds {count} .temp lines, not one")
    copy = Path(folder) / f"header_{temp:g}.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(changed)
    os.environ["SIGNOFF_HEADER"] = str(copy)
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = saved


def predicted_curves(measured):
    """Every band's curve from two or more measured ones.

    The bank's groups are geometric, so at a given vctrl each band code runs a near
    constant ratio faster than the one below it, and log f is close to linear in
    the code. Only used to choose which bands to measure.
    """
    known = sorted(measured)
    if len(known) < 2:
        raise ValueError("two measured bands at least are needed to predict the others")
    points = np.asarray(measured[known[0]][0], dtype=float)
    codes = np.array(known, dtype=float)
    logs = np.array([np.log(np.asarray(measured[band][1], dtype=float)) for band in known])
    slope, offset = np.polyfit(codes, logs, 1)
    return {band: (list(points), list(np.exp(offset + slope * band))) for band in range(8)}


def every_band(curves):
    """Measured curves, and the predicted ones of the bands not measured."""
    predicted = predicted_curves(curves)
    return {band: curves[band] if band in curves else predicted[band] for band in range(8)}


def bands_used(curves, dividers):
    table = bands.lock_table(curves, [n * REFERENCE for n in dividers], VMID, GAIN_STEP)
    return {entry["band"] for entry in table.values() if entry is not None}


def contiguous(curves):
    """The longest run of consecutive measured bands, as bands.lock_table needs."""
    ordered = sorted(curves)
    runs, current = [], [ordered[0]]
    for band in ordered[1:]:
        if band == current[-1] + 1:
            current.append(band)
        else:
            runs.append(current)
            current = [band]
    runs.append(current)
    best = max(runs, key=len)
    return {band: curves[band] for band in best}


def ring_curves(folder, temps, corner_temp, dividers, first_bands, compared=None):
    """Tuning curves at each temperature for the bands that the dividers use at any of them.

    The bands used at the opposite temperature are measured at the corner's own too,
    so that a table calibrated there can run here. compared(curves), when given, names
    the bands whose counts decide the calibration's choice on those curves; they are
    measured too.
    """
    ring = load_module("ring_bench", ROOT / "benches" / "ring.py")
    measured = {temp: {} for temp in temps}
    transfers = {}

    def measure(temp, band_list):
        band_list = sorted(set(band_list) - set(measured[temp]))
        if not band_list:
            return
        with temperature(folder, temp, corner_temp):
            points = ring.VCTRL_POINTS if temp == corner_temp else OPPOSITE_POINTS
            if temp not in transfers:
                transfers[temp], _ = ring.regulator_transfer(folder / f"ring_{temp:g}")
            rows = ring.measure_curves(folder / f"ring_{temp:g}", band_list, points, transfers[temp])
        measured[temp].update(ring.as_curves(rows))

    # the corner first, then the opposite temperature from two inner bands of the corner's set
    measure(temps[0], first_bands)
    need = {temps[0]: bands_used(predicted_curves(measured[temps[0]]), dividers)}
    for temp in temps[1:]:
        inner = sorted(need[temps[0]])
        pair = (inner[1], inner[-2]) if len(inner) >= 4 else (inner[0], inner[-1])
        measure(temp, pair if pair[0] != pair[1] else first_bands)
        need[temp] = bands_used(predicted_curves(measured[temp]), dividers)
    wanted = {temps[0]: set().union(*need.values())}
    for temp in temps[1:]:
        wanted[temp] = need[temp]

    # measured bands decide; a band missing from a contiguous run, or an N that no
    # measured band reaches, adds its neighbours
    for _ in range(8):
        for temp in temps:
            measure(temp, wanted[temp])
        more = False
        for temp in temps:
            have = measured[temp]
            span = range(min(have), max(have) + 1)
            gaps = [band for band in span if band not in have]
            found = bands.lock_table(contiguous(have), [n * REFERENCE for n in dividers], VMID, GAIN_STEP)
            unreached = [n for n in dividers if found[n * REFERENCE] is None]
            if gaps:
                wanted[temp] |= set(gaps)
                more = True
            elif unreached:
                lowest, highest = min(have), max(have)
                below = [n for n in unreached if n * REFERENCE < min(min(f) for _, f in have.values())]
                if below and lowest > 0:
                    wanted[temp].add(lowest - 1)
                    more = True
                elif highest < 7:
                    wanted[temp].add(highest + 1)
                    more = True
        if not more and compared is not None:
            # the calibration's choice is read from measured curves only
            decided = {temp: compared(every_band(measured[temp])) for temp in temps}
            for temp in temps:
                extra = (decided[temp] | (set().union(*decided.values()) if temp == temps[0] else set()))
                extra -= set(measured[temp])
                if extra:
                    wanted[temp] |= extra
                    more = True
        if not more:
            return measured
    raise spice.SimulationError("no set of bands reaches every N at every temperature")


# block parameters

def block_jobs(folder, vdd, lean):
    filter_deck, filter_runs = decks.filter_deck(vdd)
    jobs = {"filter": (filter_deck, folder / "filter", "filter"),
            "pump": (decks.pump_deck(vdd, boost=not lean), folder / "pump", "pump"),
            "pfd": (decks.pfd_deck(vdd), folder / "pfd", "pfd"),
            "divider": (decks.divider_deck(vdd, LOCK_N), folder / "divider", f"divider{LOCK_N}")}
    steps = {}
    for point in decks.REGULATOR_POINTS:
        deck, step_at = decks.regulator_deck(vdd, point)
        jobs[f"reg{point}"] = (deck, folder / f"regulator_{point}", "regulator")
        steps[point] = step_at
    if not lean:
        jobs["release"] = (decks.release_deck(vdd), folder / "release", "release")
        jobs["vwin"] = (decks.vwin_deck(vdd), folder / "vwin", "vwin")
        jobs["above"] = (comparator.deck(vdd), folder / "above", "above")
    return jobs, steps, filter_runs


def block_parameters(folder, vdd, lean=False):
    """Filter, pump, detector, divider, regulator, preset and window from their decks."""
    jobs, steps, filter_runs = block_jobs(folder, vdd, lean)
    names = list(jobs)
    logs = dict(zip(names, spice.run_many([jobs[name] for name in names], workers=2)))

    # R, C1 and C2 with acq low; R again with acq high at each level, vmid's for the model
    points = decks.read_filter(logs["filter"], filter_runs)
    fits = [fit.filter_from_ac(decks.FILTER_PROBE_HZ, *point) for point in points]
    p = {"filter": fits[0]}
    acquisition = {level: found["r_ohm"] for (acq, level), found in zip(filter_runs, fits) if acq}
    p["filter"]["r_acq"] = acquisition[decks.VMID]
    p["filter"]["r_acq_levels_ohm"] = {f"{level:g}": r for level, r in acquisition.items()}
    p["pump"] = decks.read_pump(folder / "pump", logs["pump"])
    reset, wide_up, wide_down = decks.read_pfd(folder / "pfd", vdd)
    p["pfd"] = {"reset_s": reset, "wide_up_s": wide_up, "wide_down_s": wide_down}
    period, delay = decks.read_divider(folder / "divider", vdd, LOCK_N)
    p["divider"] = {"delay_s": delay, "period_s": period, "n": LOCK_N}
    responses = []
    for point in decks.REGULATOR_POINTS:
        t, v = decks.read_regulator(folder / f"regulator_{point}")
        responses.append(fit.step_response(t, v, steps[point]))
    p["regulator"] = {"points": list(decks.REGULATOR_POINTS), "responses": responses,
                      "step_v": decks.REGULATOR_STEP,
                      "load": f"{decks.RING_LOAD_OHM} ohm and {decks.RING_LOAD_F * 1e15:.0f} fF"}
    if lean:
        p["preset"] = None
        p["vwin"] = None
        return p
    p["filter"]["acq_release_c"] = decks.read_release(logs["release"], p["filter"]["c1_f"], p["filter"]["c2_f"])
    p["pump"].update(decks.read_boost(logs["pump"]))
    p["preset"] = preset_bench.model_parameters(corner(), folder / "preset")
    high, low = decks.read_vwin(folder / "vwin", vdd)
    above = comparator.offsets(spice.echoed(logs["above"], ()))
    p["vwin"] = {"hi_v": high, "lo_v": low, "above_offset_v": above["above_offset_mid_mv"] / 1e3}
    return p


def as_band_table(curves, temp):
    """Measured curves, and the other bands predicted from them so that a calibration
    search can visit every band; only measured bands enter a table."""
    predicted = predicted_curves(curves)
    every = {band: curves[band] if band in curves else predicted[band]
             for band in range(8) if band in curves or band in predicted}
    return {"temp": temp,
            "measured_bands": sorted(int(band) for band in curves),
            "predicted_bands": sorted(band for band in every if band not in curves),
            "bands": {str(band): {"vctrl": list(map(float, v)), "f_hz": list(map(float, f))}
                      for band, (v, f) in sorted(every.items())}}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        # only the files that make the parameters count
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                "benches", "model", "spice", "measurement", "signoff"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("-dirty" if dirty else "")


def build(folder, lean=False):
    """Measure every block at this corner and assemble the model's parameters."""
    here = corner()
    temps = [here["temp"]] if lean else [here["temp"], opposite_temperature(here["temp"])]
    dividers = [LOCK_N] if lean else list(DIVIDERS)
    p = {"generated": {"by": f"python3 benches/model.py{' --loop' if lean else ''} "
                             f"(signoff sim signoff/smitick.toml {'loop' if lean else 'model'} --corner {here['name']})",
                       "commit": commit(),
                       "note": "generated file: block benches (schematic) at this corner; copied by `make params`"},
         "corner": here, "reference_hz": REFERENCE,
         "window": {"low": WINDOW[0], "high": WINDOW[1], "vmid": VMID},
         "pump_constant_hz": PUMP_CONSTANT}
    p.update(block_parameters(folder, here["vdd"], lean))
    if lean:
        curves = ring_curves(folder, temps, here["temp"], dividers, LOOP_FIRST_BANDS)
        p["ring"] = as_band_table(curves[temps[0]], temps[0])
        p["table"] = fit.lock_table(contiguous(curves[temps[0]]), PUMP_CONSTANT, lambda vctrl: 16, VMID,
                                    GAIN_STEP, dividers, REFERENCE)
        missing = [n for n in dividers if str(n) not in p["table"]]
        if missing:
            raise spice.SimulationError(f"no measured band reaches N = {missing} at {temps[0]:g} C")
        return p

    # tables as the logic's calibration stores them, at each temperature on this corner's DAC
    curves = ring_curves(folder, temps, here["temp"], dividers, FIRST_BANDS,
                         lambda found: calibration.compared_bands(found, p, dividers, REFERENCE))
    for key, temp in (("", temps[0]), ("_opposite", temps[1])):
        p[f"ring{key}"] = as_band_table(curves[temp], temp)
        p[f"table{key}"] = calibration.table(every_band(curves[temp]), p, dividers, REFERENCE, GAIN_STEP)
        unmeasured = sorted({entry["band"] for entry in p[f"table{key}"].values()} - set(curves[temp]))
        unreached = [n for n, entry in p[f"table{key}"].items() if entry["vctrl"] is None]
        if unmeasured:
            raise spice.SimulationError(f"the calibration at {temp:g} C keeps bands {unmeasured}, not measured")
        if unreached:
            raise spice.SimulationError(f"the band calibrated at {temp:g} C for N = {unreached} does not reach it")
    stale = sorted({entry["band"] for entry in p["table_opposite"].values()} - set(curves[temps[0]]))
    if stale:
        raise spice.SimulationError(f"bands {stale} of the opposite table were not measured at {temps[0]:g} C")
    return p


# figures

def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def loop_figures(p):
    figures = {}
    rows = linear.figures(p, DIVIDERS)
    for n, row in rows.items():
        figures[f"bw_n{n}_mhz"] = row["bandwidth_hz"] / 1e6
        figures[f"pm_n{n}_deg"] = row["phase_margin_deg"]
        figures[f"band_n{n}"] = row["band"]
        figures[f"code_n{n}"] = row["code"]
        figures[f"level_n{n}"] = p["table"][str(n)]["level"]
    for key in ("table", "table_opposite"):
        figures[f"{key}_fail_count"] = sum(bool(entry["fail"]) for entry in p[key].values())
    least, largest, margin = linear.extremes(rows)
    figures["bw_min_mhz"] = least / 1e6
    figures["bw_max_mhz"] = largest / 1e6
    figures["pm_min_deg"] = margin
    figures["crossover_n18_mhz"] = rows[18]["crossover_hz"] / 1e6
    figures["peaking_max_db"] = max(row["peaking_db"] for row in rows.values())

    # codes and bands from tables calibrated at the opposite temperature
    least, largest, margin = linear.extremes(linear.figures(p, DIVIDERS, p["table_opposite"]))
    figures["bw_opposite_min_mhz"] = least / 1e6
    figures["bw_opposite_max_mhz"] = largest / 1e6
    figures["pm_opposite_min_deg"] = margin

    # The coefficient of Icp x R that would let a stored code follow Kvco, from the
    # ring curves at both temperatures, and the opposite tables' bandwidth had the
    # pump carried this corner's mean of it. No circuit carries it yet.
    tempco = list(linear.tracking_tempco(p, DIVIDERS).values())
    mean = sum(tempco) / len(tempco)
    figures["tracking_tempco_min_ppm_k"] = min(tempco) * 1e6
    figures["tracking_tempco_max_ppm_k"] = max(tempco) * 1e6
    figures["tracking_tempco_mean_ppm_k"] = mean * 1e6
    span = p["corner"]["temp"] - p["ring_opposite"]["temp"]
    tracked = linear.scaled_pump(p, math.exp(mean * span))
    least, largest, _ = linear.extremes(linear.figures(tracked, DIVIDERS, p["table_opposite"]))
    figures["bw_opposite_tracked_min_mhz"] = least / 1e6
    figures["bw_opposite_tracked_max_mhz"] = largest / 1e6
    return figures


def hop_figures(p):
    """The longest of all 90 hops with this corner's tables and with the opposite
    temperature's, and how the longest of all splits into its steps."""
    figures = {}
    longest = {}
    for label, table in (("own", p["table"]), ("opposite", p["table_opposite"])):
        settle = hop.all_hops(p, table, DIVIDERS)
        unsettled = [pair for pair, value in settle.items() if not math.isfinite(value)]
        pair, value = hop.worst(settle)
        if unsettled:
            print(f"hops with {label} tables: {len(unsettled)} of {len(settle)} did not settle within "
                  f"{hop.RUN_LIMIT * 1e6:g} us (first {unsettled[0][0]} to {unsettled[0][1]}); "
                  f"the figure is that limit")
        figures[f"hop_max_{label}_us"] = (value if math.isfinite(value) else hop.RUN_LIMIT) * 1e6
        figures[f"hop_worst_{label}_from"] = pair[0]
        figures[f"hop_worst_{label}_to"] = pair[1]
        figures[f"hop_{label}_count"] = len(settle)
        longest[label] = (value, pair, table)
    figures["hop_max_us"] = max(figures["hop_max_own_us"], figures["hop_max_opposite_us"])

    label = max(longest, key=lambda key: longest[key][0])
    value, pair, table = longest[label]
    if math.isfinite(value):
        split = hop.hop(p, *pair, table).split()
        print(f"longest hop: {pair[0]} to {pair[1]} with {label} tables")
        for step, seconds in split.items():
            figures[f"hop_{step}_us"] = seconds * 1e6
    return figures


def jitter_figures(p, folder, vdd):
    jitter = load_module("jitter_bench", ROOT / "benches" / "jitter.py")
    point = p["table"][str(LOCK_N)]
    jitter.set_lock_point(point["band"], point["vctrl"], point["code"])
    result = jitter.estimate(folder, vdd, linear.jitter_transfer(p, 18))
    print("jitter: an estimate from .noise and impulse-sensitivity figures through the model's "
          "closed-loop transfers at 900 MHz, N = 18; not from a noiseless run")
    total = result["jitter_ps"]
    figures = {"jitter_ps": total}
    for source, value in result["sources"].items():
        figures[f"jitter_{source}_ps"] = value
        figures[f"jitter_{source}_share_pct"] = 100 * value ** 2 / total ** 2
    for name, value in result.get("figures", {}).items():
        figures[f"jitter_bench_{name}"] = value
    return figures


def agreement(p, figures_preset, response):
    """Largest model-minus-run difference of the phase error over the run's reference cycles,
    as a share of the step."""
    reference = np.asarray(response["reference"], dtype=float)
    offsets = np.asarray(response["offsets"], dtype=float)
    if reference.size < 10 or reference.shape != offsets.shape:
        raise spice.SimulationError("the lock run's response holds too few reference edges")
    step = offsets[0]
    sim = edge_loop.Loop(p, n=LOCK_N, band=figures_preset["band"], code=figures_preset["code"],
                         vctrl=figures_preset["vctrl"], phase=step)
    while len(sim.ref_edges) < reference.size + 2:
        sim.next_event()
    _, model_offsets = sim.offsets()
    if model_offsets.size < reference.size:
        raise ValueError("the model ran short of the lock run's reference edges")
    model_offsets = model_offsets[:reference.size]
    return 100 * float(np.max(np.abs(model_offsets - offsets))) / abs(step), model_offsets


def write_params(folder, p):
    path = folder / "params.json"
    path.write_text(json.dumps(p, indent=1) + "\n")
    return path


def model_bench():
    folder = spice.work_folder()
    start = cpu_seconds()
    here = corner()
    p = build(folder)
    write_params(folder, p)
    print(f"parameters: {folder / 'params.json'} (block benches, schematic, {here['name']}); "
          f"opposite temperature {p['ring_opposite']['temp']:g} C")
    figures = {"filter_r_kohm": p["filter"]["r_ohm"] / 1e3, "filter_c1_pf": p["filter"]["c1_f"] * 1e12,
               "filter_c2_pf": p["filter"]["c2_f"] * 1e12, "pfd_reset_ps": p["pfd"]["reset_s"] * 1e12,
               "fb_delay_ps": p["divider"]["delay_s"] * 1e12, "preset_slew_ua": p["preset"]["slew_a"] * 1e6,
               "preset_switch_ohm": p["preset"]["r_switch_ohm"], "preset_offset_mv": p["preset"]["offset_v"] * 1e3,
               "preset_leak_na": p["preset"]["idle_leak_a"] * 1e9, "pump_boost_ratio": p["pump"]["boost_ratio"],
               "filter_r_acq_kohm": p["filter"]["r_acq"] / 1e3,
               "filter_acq_release_fc": p["filter"]["acq_release_c"] * 1e15,
               **{f"filter_r_acq_{level.replace('.', 'p')}_kohm": r / 1e3
                  for level, r in p["filter"]["r_acq_levels_ohm"].items()},
               "pump_boost_up_ratio": p["pump"]["boost_up_ratio"],
               "pump_boost_down_ratio": p["pump"]["boost_down_ratio"],
               "vwin_hi_v": p["vwin"]["hi_v"], "vwin_lo_v": p["vwin"]["lo_v"],
               "vwin_above_offset_mv": p["vwin"]["above_offset_v"] * 1e3,
               "bands_measured": len(p["ring"]["measured_bands"]) + len(p["ring_opposite"]["measured_bands"])}
    spice_minutes = (cpu_seconds() - start) / 60
    figures.update(loop_figures(p))
    figures.update(hop_figures(p))
    if here["name"] == "tt":
        figures.update(jitter_figures(p, folder, here["vdd"]))
    figures["spice_cpu_min"] = spice_minutes
    figures["cpu_min"] = (cpu_seconds() - start) / 60
    print_figures(figures)


def loop_bench():
    folder = spice.work_folder()
    start = cpu_seconds()
    here = corner()
    lock = load_module("lock_bench", ROOT / "benches" / "loop.py")
    if not hasattr(lock, "lock_runs"):
        raise spice.SimulationError("benches/loop.py has no lock_runs(folder, vdd, preset, curve) yet")
    p = build(folder, lean=True)
    write_params(folder, p)
    entry = p["table"][str(LOCK_N)]
    curve = p["ring"]["bands"][str(entry["band"])]
    preset = {"band": entry["band"], "vctrl": entry["vctrl"], "code": entry["code"], "kvco": entry["kvco_hz_per_v"]}
    failures = []
    try:
        figures, response = lock.lock_runs(folder / "lock", here["vdd"], preset, (curve["vctrl"], curve["f_hz"]))
    except Exception as failure:
        # a lock run whose own checks failed still hands back its figures and response
        if not (hasattr(failure, "figures") and hasattr(failure, "response")):
            raise
        figures, response = failure.figures, failure.response
        failures = list(getattr(failure, "failures", [str(failure)]))
    share, _ = agreement(p, preset, response)
    print(f"agreement: the model from the same preset and the same first offset against the {response['run']}")
    figures = dict(figures)
    figures["agree_pct"] = share
    figures["cpu_min"] = (cpu_seconds() - start) / 60
    print_figures(figures)
    for text in failures:
        print(f"FAILED: {text}")
    if failures:
        raise spice.SimulationError(f"{len(failures)} lock check(s) failed")


if __name__ == "__main__":
    try:
        if "--loop" in sys.argv[1:]:
            loop_bench()
        else:
            model_bench()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
