#!/usr/bin/env python3
"""Preset leaf: DAC levels, hop settling onto 57 pF, hold leakage at 125 C, supply and idle current."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import spice  # noqa: E402

LEVELS = 32
LMID = 16
# nr further than this from vset in the sampled DAC's sweep means the driver is not following
FOLLOW_LIMIT = 0.05
# the calibration's gain count, LMID -+ GAIN_STEPS in smitick_bandcal
GAIN_LEVELS = (10, 22)
BITS = ("level0", "level1", "level2", "level3", "level4")
# C1 with its wiring and C2 seen through R
C_NR = 57e-12
SETTLE_BAND = 2e-3
# the tail that must hold still for a run's last value to count as final
FINAL_WINDOW = 40e-9
FINAL_FLAT = 0.5e-3
DRIVE_AT = 10e-9
STEP_STOP = 400e-9
# drive falls at STEP_STOP; nr's step on release is read over the last RELEASE_WINDOW of each phase
RELEASE_STOP = 440e-9
RELEASE_WINDOW = 10e-9
# 1 ns moves the settling time by about 0.1 ns against 0.2 ns, at a quarter of the CPU
STEP_MAX = 1e-9
# (start, target) of nr for the two hops
STEPS = {"low": (0.70, 0.55), "high": (0.80, 0.95)}
LEAK_TEMP = 125.0
LEAK_POINTS = (0.55, 0.75, 0.95)
# vset this many levels either side of nr while drive is low: the refresh keeps it within a step or two
LEAK_SPREAD = (-2, 0, 2)
SUPPLY_LOW, SUPPLY_HIGH = 1.71, 1.89
NODESET_FOOT, NODESET_LEVEL0, NODESET_HALF_STEP = 0.52, 0.535, 0.00644
# Source stepping in place of gmin stepping: gmin stepping from the node guesses has
# landed on false solutions of the poly resistors' voltage terms (the string at -0.8 V,
# ff with vdd at 1.71 V). 1 Tohm of rshunt adds under 1 pA.
OPTIONS = ".option rshunt=1e12 gminsteps=0"
# an operating point with vset outside this range is taken for a false solution
VSET_BELIEVABLE = (0.3, 1.3)
# model parameters: nr this far from vset for the current limit, and this far for the switch
SLEW_PROBE = 0.2
SWITCH_PROBE = 0.01
# vset with drive low after a level change, 15 to 16 and back, so that every bit switches
IDLE_LEVELS = (15, 16)
IDLE_EDGES = (20e-9, 340e-9)
IDLE_STOP = 660e-9
# the wobble is vset's peak-to-peak over this window after each edge
IDLE_WINDOW = (100e-9, 300e-9)


# measurement

def checked_wave(time, wave):
    """time and wave as float arrays, refused unless equal, finite and time rising."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 3:
        raise ValueError("time and wave must be equal arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, wave


def settling_time(time, wave, edge, band=SETTLE_BAND, final=None):
    """Seconds from edge until wave stays within band of its final value.

    final is the settled value where one is known (an operating point); otherwise it
    is the mean of the last FINAL_WINDOW, which must hold within FINAL_FLAT. A wave
    that starts inside the band never stepped, and one that ends outside it never
    settled; both are refused.
    """
    time, wave = checked_wave(time, wave)
    if not time[0] <= edge < time[-1] - FINAL_WINDOW:
        raise ValueError(f"edge at {edge:.3g} s leaves no settled tail in {time[0]:.3g} to {time[-1]:.3g} s")
    tail = time >= time[-1] - FINAL_WINDOW
    if final is None:
        final = wave[tail].mean()
        if np.ptp(wave[tail]) > FINAL_FLAT:
            raise ValueError(f"still moving by {np.ptp(wave[tail]) * 1e3:.3g} mV at the end")
    elif not math.isfinite(final):
        raise ValueError(f"final value {final}")
    elif np.max(np.abs(wave[tail] - final)) > band:
        raise ValueError(f"{np.max(np.abs(wave[tail] - final)) * 1e3:.3g} mV from the final value at the end")
    after = time >= edge
    outside = np.abs(wave[after] - final) > band
    if not outside[0]:
        raise ValueError("the wave starts within the band: no step")
    last = np.nonzero(outside)[0][-1]
    # crossing into the band, interpolated
    t_after = time[after]
    w_after = np.abs(wave[after] - final)
    if last + 1 < t_after.size:
        t0, t1 = t_after[last], t_after[last + 1]
        e0, e1 = w_after[last], w_after[last + 1]
        crossing = t0 + (e0 - band) / (e0 - e1) * (t1 - t0)
    else:
        crossing = t_after[last]
    return crossing - edge


def rising_edge(time, wave, level):
    """First time wave rises through level, interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave >= level
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    if crossings.size == 0:
        raise ValueError(f"no rising edge through {level:g}")
    k = crossings[0]
    return time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k])


def window_wobble(time, wave, edges, window=IDLE_WINDOW):
    """Peak-to-peak of wave over window after each edge, as a list in the edges' order."""
    time, wave = checked_wave(time, wave)
    start, stop = window
    if not 0 <= start < stop:
        raise ValueError(f"window {window} is empty or starts before the edge")
    if not edges:
        raise ValueError("no edges")
    wobbles = []
    for edge in edges:
        if edge < time[0] or edge + stop > time[-1]:
            raise ValueError(f"the window after {edge:.3g} s runs outside {time[0]:.3g} to {time[-1]:.3g} s")
        inside = (time >= edge + start) & (time <= edge + stop)
        if np.count_nonzero(inside) < 3:
            raise ValueError(f"fewer than three samples in the window after {edge:.3g} s")
        wobbles.append(float(np.ptp(wave[inside])))
    return wobbles


def worst_leak(currents):
    """(key, current) of the largest magnitude in a dict of leakage currents."""
    if not currents:
        raise ValueError("no leakage points")
    for key, value in currents.items():
        if not math.isfinite(value):
            raise ValueError(f"leakage at {key} is {value}")
    key = max(currents, key=lambda name: abs(currents[name]))
    return key, currents[key]


def step_error(vsets):
    """Largest departure of one level step from the mean step, as a fraction of it (LSB)."""
    vsets = checked_levels(vsets)
    mean = (vsets[-1] - vsets[0]) / (LEVELS - 1)
    if not mean > 0:
        raise ValueError(f"levels fall or stand still: mean step {mean:.3g} V")
    return float(np.max(np.abs(np.diff(vsets) - mean)) / mean)


def checked_levels(vsets):
    vsets = np.asarray(vsets, dtype=float)
    if vsets.shape != (LEVELS,):
        raise ValueError(f"{vsets.size} levels given, {LEVELS} expected")
    if not np.all(np.isfinite(vsets)):
        raise ValueError("non-finite level")
    return vsets


def monotonic(vsets):
    """Whether every level lies above the one below it."""
    return bool(np.all(np.diff(checked_levels(vsets)) > 0))


def gain_span(vsets, levels=GAIN_LEVELS):
    """vset at the calibration's upper gain level less that at its lower one."""
    low, high = levels
    if not 0 <= low < high < LEVELS:
        raise ValueError(f"gain levels {levels} outside 0 to {LEVELS - 1} or out of order")
    vsets = checked_levels(vsets)
    return float(vsets[high] - vsets[low])


def nearest_level(vset0, step, target):
    return int(min(LEVELS - 1, max(0, round((target - vset0) / step))))


# decks

def bits(level):
    if not 0 <= level < LEVELS:
        raise ValueError(f"level {level} outside 0 to {LEVELS - 1}")
    return [(level >> bit) & 1 for bit in range(len(BITS))]


def instance(vdd, tag="", level=0, drive=0, half=0, waves=None, supply=None, force=None, swept=False):
    """Bias block, the preset and its controls, nr on C_NR, or forced through 1 ohm to force volts
    or, with force="vset", to vset itself.

    waves maps a control (drive, level0 ...) to a source of its own in place of the static
    level; supply moves vdd for the bias block and the preset together. swept sets the level
    bits from the voltage of a source Vcode, in volts a level, for a DC sweep.
    """
    supply = vdd if supply is None else supply
    sources = {"drive": f"{vdd * drive}", "half": f"{vdd * half}"}
    sources.update({name: f"{vdd * bit}" for name, bit in zip(BITS, bits(level))})
    sources.update(waves or {})
    level_lines = "\n".join(f"V{name}{tag} {name}{tag} 0 {sources[name]}" for name in BITS)
    if swept:
        level_lines = f"Vcode{tag} code{tag} 0 {level}\n" + "\n".join(
            f"B{name}{tag} {name}{tag} 0 V = {vdd} * (floor((v(code{tag}) + 0.25) / {2 ** bit})"
            f" - 2 * floor((v(code{tag}) + 0.25) / {2 ** (bit + 1)}))" for bit, name in enumerate(BITS))
    load = f"Cnr{tag} nr{tag} 0 {C_NR}"
    if force == "vset":
        load = f"Eforce{tag} force{tag} 0 vset{tag} 0 1\nRforce{tag} force{tag} nr{tag} 1"
    elif force is not None:
        load = f"Vforce{tag} force{tag} 0 {force}\nRforce{tag} force{tag} nr{tag} 1"
    return f"""Vddb{tag} vddb{tag} 0 {supply}
Vdd{tag} vdd{tag} 0 {supply}
xbias{tag} vddb{tag} 0 vddb{tag} ib_cp{tag} ib_reg{tag} ib_buf{tag} bias
Vib_cp{tag} vddb{tag} ib_cp{tag} 0
Vib_reg{tag} vddb{tag} ib_reg{tag} 0
Vib{tag} ib{tag} ib_buf{tag} 0
xpreset{tag} vdd{tag} 0 ib{tag} drive{tag} {' '.join(name + tag for name in BITS)} half{tag} nr{tag} vset{tag} preset
Vdrive{tag} drive{tag} 0 {sources["drive"]}
Vhalf{tag} half{tag} 0 {sources["half"]}
{level_lines}
{load}
{nodeset(tag, level)}
"""


def nodeset(tag="", level=0):
    """The DAC's nominal levels as a first guess: started from zero, the operating point
    falls back on gmin stepping and can land on a false solution of the poly resistor's
    voltage terms."""
    nodes = " ".join(f"v({node})={guess(level)}" for node in
                     (f"vset{tag}", f"xpreset{tag}.vdrv", f"xpreset{tag}.mid"))
    return f".nodeset v(xpreset{tag}.dn)={NODESET_FOOT} {nodes}"


def echo(name, expression):
    return f'let {name} = {expression}\necho "{name} = $&{name}"'


def op_deck(vdd, probes, temp=None, copies=None, **settings):
    """One operating point, since a second one in the same run starts without the node guesses.

    copies maps a tag to its own settings, for several instances side by side in one run.
    """
    temp_line = f".temp {temp:g}\n" if temp is not None else ""
    body = "\n".join(echo(name, expression) for name, expression in probes.items())
    if copies is None:
        instances = instance(vdd, **settings)
    else:
        instances = "".join(instance(vdd, tag=tag, **{**settings, **own}) for tag, own in copies.items())
    return f"""preset operating point
{spice.signoff_includes()}{temp_line}{instances}
{OPTIONS}
.control
op
{body}
.endc
.end
"""


def run_points(vdd, points, folder):
    """Operating points {name: (probes, settings)}; {name: {probe: value}}, each vset checked."""
    names = list(points)
    jobs = [(op_deck(vdd, *points[name][:1], **points[name][1]), Path(folder) / name, "op") for name in names]
    logs = spice.run_many(jobs)
    found = {}
    for name, log in zip(names, logs):
        values = spice.echoed(log, list(points[name][0]))
        for probe, value in values.items():
            if probe.startswith("vset") and not believable(value):
                raise spice.SimulationError(f"{name}: {probe} = {value:.4g} V, a false solution")
        found[name] = values
    return found


def believable(voltage):
    return VSET_BELIEVABLE[0] < voltage < VSET_BELIEVABLE[1]


def levels_from(values, levels=range(LEVELS)):
    """vset at each of the given levels, from the levels point."""
    found = values["levels"]
    missing = [level for level in levels if f"vset_{level}" not in found]
    if missing:
        raise spice.SimulationError(f"no vset for levels {missing}")
    return [found[f"vset_{level}"] for level in levels]


def guess(level):
    return round(NODESET_LEVEL0 + 2 * level * NODESET_HALF_STEP, 4)


def level_points(levels=range(LEVELS), temp=None):
    """One instance a level in a single run, drive low with nr held at vset, as the refresh
    holds it near the level; the idle current is read on level 0's."""
    probes = {f"vset_{level}": f"v(vset_{level})" for level in levels}
    probes.update({"idle_supply_a": f"-i(vdd_{levels[0]})", "ib_a": f"i(vib_{levels[0]})"})
    copies = {f"_{level}": {"level": level, "force": "vset"} for level in levels}
    return {"levels": (probes, {"temp": temp, "copies": copies})}


def edge(vdd, old, new, back_at=None):
    wave = f"pwl(0 {vdd * old} {DRIVE_AT} {vdd * old} {DRIVE_AT + 0.1e-9} {vdd * new}"
    if back_at is not None:
        wave += f" {back_at} {vdd * new} {back_at + 0.1e-9} {vdd * old}"
    return wave + ")"


def step_deck(vdd, codes):
    """Both hops in one run: nr from its start, vset moving to the target's level as drive
    rises, and drive falling again at STEP_STOP."""
    parts = []
    for tag, (start, before, after) in codes.items():
        waves = {"drive": edge(vdd, 0, 1, back_at=STEP_STOP)}
        waves.update({name: edge(vdd, old, new) for name, old, new in zip(BITS, bits(before), bits(after))})
        parts.append(instance(vdd, tag=f"_{tag}", level=before, waves=waves))
        parts.append(f".ic v(nr_{tag})={start}")
    saves = " ".join(f"v(nr_{tag}) v(vset_{tag}) v(drive_{tag}) v(xpreset_{tag}.vdrv) i(vdd_{tag})" for tag in codes)
    body = "\n".join(parts)
    return f"""preset hops
{spice.signoff_includes()}{body}
{OPTIONS}
.control
set filetype=binary
tran {STEP_MAX} {RELEASE_STOP}
write step.raw {saves}
.endc
.end
"""


def read_steps(folder, vdd, codes, finals=None):
    """Settling time of each hop up to drive's fall, against nr's operating point at the
    target level where finals gives it, and nr's step when the driver lets go."""
    data = spice.read_raw(Path(folder) / "step.raw")
    time = data["time"]
    if time[-1] < RELEASE_STOP * (1 - 1e-6):
        raise spice.SimulationError(f"the hops' run ends at {time[-1]:.4g} s, before {RELEASE_STOP:.4g} s")
    held = time <= STEP_STOP
    times, releases = {}, {}
    for tag in codes:
        vset = data[f"v(vset_{tag})"]
        if not (believable(vset[0]) and believable(vset[-1])):
            raise spice.SimulationError(f"{tag} hop: vset from {vset[0]:.4g} to {vset[-1]:.4g} V, a false solution")
        nr = data[f"v(nr_{tag})"]
        edge_at = rising_edge(time, data[f"v(drive_{tag})"], vdd / 2)
        final = None if finals is None else finals[tag]
        times[tag] = settling_time(time[held], nr[held], edge_at, final=final)
        before = nr[(time > STEP_STOP - RELEASE_WINDOW) & held].mean()
        after = nr[time > RELEASE_STOP - RELEASE_WINDOW].mean()
        releases[tag] = after - before
    return times, releases


def idle_waves(vdd, levels=IDLE_LEVELS, edges=IDLE_EDGES):
    """level0 to level4 sources: levels[0], levels[1] from edges[0], levels[0] again from edges[1]."""
    waves = {}
    for name, first, second in zip(BITS, bits(levels[0]), bits(levels[1])):
        points = [(0, first), (edges[0], first), (edges[0] + 0.1e-9, second),
                  (edges[1], second), (edges[1] + 0.1e-9, first)]
        waves[name] = "pwl(" + " ".join(f"{t:.4g} {vdd * bit:g}" for t, bit in points) + ")"
    return waves


def idle_deck(vdd):
    """Drive low with nr held at vset, as the refresh holds it, and the level stepping."""
    return f"""preset idle after a level change
{spice.signoff_includes()}{instance(vdd, level=IDLE_LEVELS[0], waves=idle_waves(vdd), force="vset")}
{OPTIONS}
.control
set filetype=binary
tran {STEP_MAX} {IDLE_STOP}
write idle.raw v(vset) v(xpreset.vdrv)
.endc
.end
"""


def read_idle(folder):
    """vset's wobble after each of the idle run's level changes."""
    data = spice.read_raw(Path(folder) / "idle.raw")
    time, vset = data["time"], data["v(vset)"]
    if time[-1] < IDLE_STOP * (1 - 1e-6):
        raise spice.SimulationError(f"the idle run ends at {time[-1]:.4g} s, before {IDLE_STOP:.4g} s")
    if not (believable(vset[0]) and believable(vset[-1])):
        raise spice.SimulationError(f"idle run: vset from {vset[0]:.4g} to {vset[-1]:.4g} V, a false solution")
    return window_wobble(time, vset, IDLE_EDGES)


def drive_points(vset):
    """Drive high at level 16 with nr forced: the switch at a small current, and the limit each way."""
    probes = {"current_a": "i(vforce)", "drop_v": "v(xpreset.vdrv)-v(nr)", "vset": "v(vset)"}
    return {name: (probes, {"level": LMID, "drive": 1, "force": round(vset + shift, 6)})
            for name, shift in (("switch", -SWITCH_PROBE), ("source", -SLEW_PROBE), ("sink", SLEW_PROBE))}


def hold_points(placed, temp=None):
    """Drive low, nr forced at each (voltage, level): the current into nr from the preset."""
    probes = {"leak_a": "i(vforce)", "vset": "v(vset)", "mid_v": "v(xpreset.mid)"}
    return {f"hold_{round(voltage * 100)}_{level}": (probes, {"level": level, "force": voltage, "temp": temp})
            for voltage, level in placed}


def offset_point():
    return {"offset": ({"offset_v": "v(nr)-v(vset)", "vset": "v(vset)"}, {"level": LMID, "drive": 1})}


def switch_figures(drive):
    switch = drive["switch"]
    if not switch["current_a"] > 0:
        raise spice.SimulationError(f"no current through the switch: {switch['current_a']:.3g} A")
    return {"r_switch_ohm": switch["drop_v"] / switch["current_a"],
            "source_a": drive["source"]["current_a"], "sink_a": -drive["sink"]["current_a"]}


# sampled DAC

def dac_deck(vdd):
    """One instance, its levels stepped by a DC sweep of the code, so that every level sees the
    same mismatch sample and each point starts from the last.

    The first sweep has drive high with nr on its capacitor, as the calibration holds it for
    its gain and level counts. The second has drive low with nr held at vset through Rhold,
    as the refresh holds it while locked; Rhold stands open in the first.
    """
    probes = {f"vset_{level}": f"sweep[{level}]" for level in range(LEVELS)}
    probes["ib_a"] = "supply[0]"
    probes["follow_v"] = "vecmax(abs(v(nr) - sweep))"
    idle = {f"idle_vset_{level}": f"idle[{level}]" for level in range(LEVELS)}
    idle["idle_follow_v"] = "vecmax(abs(v(xpreset.vdrv) - idle))"
    idle["idle_mid_v"] = "vecmax(abs(v(xpreset.mid) - idle))"
    body = "\n".join(echo(name, expression) for name, expression in probes.items())
    idle_body = "\n".join(echo(name, expression) for name, expression in idle.items())
    return f"""preset DAC levels
{spice.signoff_includes()}{instance(vdd, drive=1, swept=True)}
Ehold hold 0 vset 0 1
Rhold hold nr 1e15
{OPTIONS}
.control
dc vcode 0 {LEVELS - 1} 1
let sweep = v(vset)
let supply = i(vib)
let points = length(sweep)
echo "points = $&points"
{body}
alter vdrive = 0
alter rhold = 1
dc vcode 0 {LEVELS - 1} 1
let idle = v(vset)
let idle_points = length(idle)
echo "idle_points = $&idle_points"
{idle_body}
.endc
.end
"""


def read_dac(log):
    """vset at every level and the reference current from the sweep's log, drive high."""
    names = [f"vset_{level}" for level in range(LEVELS)]
    values = spice.echoed(log, ["points", "ib_a", "follow_v"] + names)
    if values["points"] != LEVELS:
        raise spice.SimulationError(f"the sweep has {values['points']:g} points, {LEVELS} expected")
    vsets = [values[name] for name in names]
    for level, voltage in enumerate(vsets):
        if not believable(voltage):
            raise spice.SimulationError(f"level {level}: vset = {voltage:.4g} V, a false solution")
    if not values["follow_v"] < FOLLOW_LIMIT:
        raise spice.SimulationError(f"nr lies {values['follow_v'] * 1e3:.3g} mV from vset: the driver does not follow")
    return vsets, values["ib_a"]


def read_idle_dac(log):
    """vset at every level with drive low, and the farthest that the idle driver's output or
    mid lies from vset over the sweep."""
    names = [f"idle_vset_{level}" for level in range(LEVELS)]
    values = spice.echoed(log, ["idle_points", "idle_follow_v", "idle_mid_v"] + names)
    if values["idle_points"] != LEVELS:
        raise spice.SimulationError(f"the idle sweep has {values['idle_points']:g} points, {LEVELS} expected")
    vsets = [values[name] for name in names]
    for level, voltage in enumerate(vsets):
        if not believable(voltage):
            raise spice.SimulationError(f"level {level} with drive low: vset = {voltage:.4g} V, a false solution")
    follow = max(values["idle_follow_v"], values["idle_mid_v"])
    if not math.isfinite(follow):
        raise spice.SimulationError(f"the idle driver's distance from vset is {follow}")
    return vsets, follow


def dac_figures(vsets, ib):
    if not ib > 0:
        raise ValueError(f"reference current {ib:.3g} A")
    span = gain_span(vsets)
    return {"vset0_v": vsets[0], "step_mv": (vsets[-1] - vsets[0]) / (LEVELS - 1) * 1e3,
            "worst_step_lsb": step_error(vsets), "monotonic": int(monotonic(vsets)),
            "gain_span_mv": span * 1e3, "ib_ua": ib * 1e6, "gain_span_kohm": span / ib * 1e-3}


def dac_main():
    started = spice.child_cpu_seconds()
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = spice.run(dac_deck(vdd), spice.work_folder() / "dac", "dac")
    figures = dac_figures(*read_dac(log))
    idle, follow = read_idle_dac(log)
    figures["idle_worst_step_lsb"] = step_error(idle)
    figures["idle_monotonic"] = int(monotonic(idle))
    figures["idle_follow_mv"] = follow * 1e3
    figures["cpu_s"] = spice.child_cpu_seconds() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# model parameters

def corner_settings(corner):
    """vdd and temperature of the corner the decks run at, checked against signoff's."""
    here = os.environ.get("SIGNOFF_CORNER")
    name = corner["name"] if isinstance(corner, dict) else corner
    if here is not None and name != here:
        raise spice.SimulationError(f"asked for corner {name}, but signoff runs {here}")
    if isinstance(corner, dict):
        return float(corner["vdd"]), float(corner["temp"])
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def model_parameters(corner, folder):
    """The loop model's preset parameters at this corner, from the preset's own short decks.

    corner is signoff's corner name or a dict with name, vdd and temp; the decks take
    their models and temperature from $SIGNOFF_HEADER, which must be that corner's.
    """
    vdd, _ = corner_settings(corner)
    folder = Path(folder)
    ends = (0, LEVELS - 1)
    first = run_points(vdd, {**level_points(ends), **offset_point()}, folder)
    vset0, top = levels_from(first, ends)
    step = (top - vset0) / (LEVELS - 1)
    if not step > 0:
        raise spice.SimulationError(f"the DAC does not rise: step {step:.3g} V")
    placed = [(0.75, nearest_level(vset0, step, 0.75))]
    second = run_points(vdd, {**drive_points(first["offset"]["vset"]), **hold_points(placed)}, folder)
    switch = switch_figures(second)
    leak = second[f"hold_75_{placed[0][1]}"]["leak_a"]
    values = {"vset0_v": vset0, "step_v": step, "slew_a": min(abs(switch["source_a"]), abs(switch["sink_a"])),
              "r_switch_ohm": switch["r_switch_ohm"], "offset_v": first["offset"]["offset_v"],
              "idle_leak_a": leak}
    for name, value in values.items():
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} is {value}")
    return values


# bench

def main():
    started = spice.child_cpu_seconds()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.work_folder() / "preset"
    figures = {}

    points = level_points()
    points["half"] = ({"vset": "v(vset)"}, {"level": LMID, "half": 1, "force": guess(LMID)})
    for name, supply in (("supply_low", SUPPLY_LOW), ("supply_high", SUPPLY_HIGH)):
        points[name] = ({"vset": "v(vset)"}, {"level": LMID, "supply": supply, "force": guess(LMID)})
    points.update(offset_point())
    points["hot"] = level_points(temp=LEAK_TEMP)["levels"]
    found = run_points(vdd, points, folder / "points")
    vsets = levels_from(found)
    step = (vsets[-1] - vsets[0]) / (LEVELS - 1)
    figures["dac_low_v"] = vsets[0]
    figures["dac_high_v"] = vsets[-1]
    figures["dac_step_mv"] = step * 1e3
    figures["dac_half_step_mv"] = (found["half"]["vset"] - vsets[LMID]) * 1e3
    figures["dac_step_error_pct"] = step_error(vsets) * 100
    figures["vset_supply_mv"] = abs(found["supply_high"]["vset"] - found["supply_low"]["vset"]) * 1e3
    figures["idle_ua"] = (found["levels"]["idle_supply_a"] - found["levels"]["ib_a"]) * 1e6
    figures["ib_ua"] = found["levels"]["ib_a"] * 1e6
    figures["offset_mv"] = found["offset"]["offset_v"] * 1e3

    # the hops
    codes = {}
    for tag, (start, target) in STEPS.items():
        codes[tag] = (start, nearest_level(vsets[0], step, start), nearest_level(vsets[0], step, target))
        figures[f"settle_{tag}_target_v"] = vsets[codes[tag][2]]
    # nr's settled value at each target, from an operating point with drive high
    settled = run_points(vdd, {f"final_{tag}": ({"nr": "v(nr)", "vset": "v(vset)"},
                                                {"level": code[2], "drive": 1})
                               for tag, code in codes.items()}, folder / "points")
    finals = {tag: settled[f"final_{tag}"]["nr"] for tag in codes}
    spice.run(step_deck(vdd, codes), folder / "steps", "step")
    times, releases = read_steps(folder / "steps", vdd, codes, finals)
    for tag, seconds in times.items():
        figures[f"settle_{tag}_ns"] = seconds * 1e9
        figures[f"release_{tag}_mv"] = releases[tag] * 1e3
    figures["settle_ns"] = max(times.values()) * 1e9

    # vset with drive low after a level change
    spice.run(idle_deck(vdd), folder / "idle", "idle")
    up, down = read_idle(folder / "idle")
    figures["vset_idle_wobble_up_mv"] = up * 1e3
    figures["vset_idle_wobble_down_mv"] = down * 1e3
    figures["vset_idle_wobble_mv"] = max(up, down) * 1e3

    # switch, current limit, and hold leakage at 125 C with vset placed by the DAC at that temperature
    hot_levels = levels_from({"levels": found["hot"]})
    hot_step = (hot_levels[-1] - hot_levels[0]) / (LEVELS - 1)
    placed = []
    for voltage in LEAK_POINTS:
        centre = nearest_level(hot_levels[0], hot_step, voltage)
        placed += [(voltage, min(LEVELS - 1, max(0, centre + shift))) for shift in LEAK_SPREAD]
    placed = list(dict.fromkeys(placed))
    second = run_points(vdd, {**drive_points(found["offset"]["vset"]), **hold_points(placed, temp=LEAK_TEMP)},
                        folder / "points")
    switch = switch_figures(second)
    figures["r_switch_ohm"] = switch["r_switch_ohm"]
    figures["slew_source_ua"] = switch["source_a"] * 1e6
    figures["slew_sink_ua"] = switch["sink_a"] * 1e6
    leaks = {(voltage, level): second[f"hold_{round(voltage * 100)}_{level}"]["leak_a"] for voltage, level in placed}
    for voltage in LEAK_POINTS:
        own = {key: value for key, value in leaks.items() if key[0] == voltage}
        figures[f"leak_nr_{round(voltage * 100)}_na"] = abs(worst_leak(own)[1]) * 1e9
    figures["leak_nr_na"] = abs(worst_leak(leaks)[1]) * 1e9

    figures["cpu_s"] = spice.child_cpu_seconds() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--dac"]:
            dac_main()
        elif sys.argv[1:]:
            raise ValueError(f"unknown arguments {sys.argv[1:]}; the only one is --dac")
        else:
            main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"preset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
