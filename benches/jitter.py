#!/usr/bin/env python3
"""Jitter estimate at 900 MHz from simulated sensitivities and device noise (not a noise transient)."""

import csv
import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import measure, spice  # noqa: E402
from model import noise  # noqa: E402

# operating point at tt: N = 18, band 6, vctrl 0.730 V (ring bench)
DIVIDE = 18
CARRIER = 900e6
REFERENCE = 50e6
# lock point at N = 18 when run alone (tt, model/params); the model bench sets its own table's
BAND = 6
VCTRL = 0.724
CODE = 18

# Kicks: 5 fC each, 2% of the node's charge swing, one every 5 cycles at phases
# spread by a stride of 7 over 30 slots, so neighbouring phases are far apart in time.
KICKS = 30
KICK_STRIDE = 7
CYCLES_PER_KICK = 5
KICK_CHARGE = 5e-15
KICK_EDGE = 5e-12
KICK_FLAT = 20e-12
WARMUP = 40e-9
STEPS_PER_CYCLE = 200

# local tuning slope: vctrl 15 mV either side of the lock point
GAIN_STEP = 0.015
GAIN_SETTLE = 20e-9
GAIN_WINDOW = 15e-9

BIAS_POINTS = 32
NOISE_SWEEP = "dec 10 10k 1g"

# filter resistor at tt, for the 4kTR check beside the filter's own .noise
FILTER_RESISTOR = 10e3

# pump in lock: up and dn both conduct for the reset pulse only
RESET_PULSE = 280e-12

# assumptions, not measurements
REFERENCE_FLOOR_DBC = -150.0
DIVIDER_EDGE_JITTER = 100e-15

VCO_SIDE = ("ring", "regulator", "v0", "filter_resistor")
REFERENCE_SIDE = ("pump", "divider", "reference")


def ring_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner():
    return float(os.environ.get("SIGNOFF_VDD", "1.8")), float(os.environ.get("SIGNOFF_TEMP", "27"))


def subcircuit(name):
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body = re.search(rf"^\s*\.subckt\s+{name}\s.*?^\s*\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise spice.SimulationError(f"no {name} subcircuit in $SIGNOFF_NETLIST")
    return body.group(0)


# kick transient

def kick_plan(period):
    slots = [(index * KICK_STRIDE) % KICKS for index in range(KICKS)]
    if len(set(slots)) != KICKS:
        raise ValueError("the kick stride must visit every phase slot")
    start = WARMUP
    return [start + index * CYCLES_PER_KICK * period + (slot + 0.5) / KICKS * period
            for index, slot in enumerate(slots)]


def kick_source(centres, charge):
    height = charge / (KICK_FLAT + KICK_EDGE)
    points = [(0.0, 0.0)]
    for centre in centres:
        begin = centre - KICK_FLAT / 2 - KICK_EDGE
        points += [(begin, 0.0), (begin + KICK_EDGE, height),
                   (begin + KICK_EDGE + KICK_FLAT, height), (begin + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
    return "Ikick 0 rout pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")"


def vctrl_source(kicks_end):
    low, high = VCTRL - GAIN_STEP, VCTRL + GAIN_STEP
    first = kicks_end + 0.5e-9
    second = first + GAIN_SETTLE + GAIN_WINDOW
    pwl = [(0, VCTRL), (first, VCTRL), (first + 1e-9, low), (second, low), (second + 1e-9, high)]
    windows = {
        "low": (first + 1e-9 + GAIN_SETTLE, second),
        "high": (second + 1e-9 + GAIN_SETTLE, second + 1e-9 + GAIN_SETTLE + GAIN_WINDOW),
    }
    return "Vctrl vctrl 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in pwl) + ")", windows


def kick_deck(ring, vdd, centres, charge, stop, vctrl_line, name):
    period = 1 / CARRIER
    step = period / STEPS_PER_CYCLE
    return f"""ring impulse sensitivity, {name}
{ring.circuit(vdd, BAND, vctrl_line, root_cell=False)}
{kick_source(centres, charge)}
.ic v(rout)=0
.options method=trap
.tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}
.control
set filetype=binary
save v(clk_hs) v(rout) v(xring.n3) v(vreg) i(vring)
run
write {name}.raw
.endc
.end
"""


def sensitivity(folder, ring, vdd):
    period = 1 / CARRIER
    centres = kick_plan(period)
    kicks_end = centres[-1] + (CYCLES_PER_KICK + 1) * period
    vctrl_line, windows = vctrl_source(kicks_end)
    reference_stop = windows["high"][1]
    spice.run(kick_deck(ring, vdd, centres, 0.0, reference_stop, vctrl_line, "unkicked"), folder, "unkicked")
    spice.run(kick_deck(ring, vdd, centres, KICK_CHARGE, kicks_end, vctrl_line, "kicked"), folder, "kicked")
    quiet = spice.read_raw(folder / "unkicked.raw")
    kicked = spice.read_raw(folder / "kicked.raw")

    # output edges and the node's own phase marks
    time = quiet["time"]
    inside = time <= kicks_end
    vreg = float(np.mean(quiet["v(vreg)"][(time > WARMUP) & inside]))
    reference_edges = measure.crossings(time[inside], quiet["v(clk_hs)"][inside], vdd / 2)
    kicked_edges = measure.crossings(kicked["time"], kicked["v(clk_hs)"], vdd / 2)
    marks = measure.crossings(time[inside], quiet["v(rout)"][inside], vreg / 2)
    first = int(np.searchsorted(reference_edges, WARMUP - 5 * period))
    if first < 5:
        raise spice.SimulationError(f"the ring gave {first} output edges before the first kick")
    phase, gamma = noise.isf_from_edges(reference_edges[first:], kicked_edges[first:], np.array(centres),
                                        marks, KICK_CHARGE)

    # one settled cycle of the node and its driver for the bias points
    middle = centres[KICKS // 2]
    start = marks[np.searchsorted(marks, middle) - 3]
    cycle = float(np.median(np.diff(reference_edges)))
    bias_phase = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    at = start + bias_phase * cycle
    bias = {
        "phase": bias_phase,
        "out": np.interp(at, time, quiet["v(rout)"]),
        "input": np.interp(at, time, quiet["v(xring.n3)"]),
        "vreg": float(np.interp(start + cycle / 2, time, quiet["v(vreg)"])),
    }

    # ring current and charge per transition
    span = (reference_edges[first], reference_edges[-1])
    ring_current = measure.mean_power(time, quiet["i(vring)"], 1.0, *span)
    frequency = measure.mean_frequency(reference_edges[first:])
    charge_swing = ring_current / (3 * frequency)

    # local tuning slope against vreg
    slope = {}
    for label, (begin, end) in windows.items():
        edges = measure.crossings(time, quiet["v(clk_hs)"], vdd / 2)
        edges = edges[(edges >= begin) & (edges <= end)]
        if edges.size < 5:
            raise spice.SimulationError(f"{edges.size} edges in the {label} tuning window")
        slope[label] = (measure.mean_frequency(edges),
                        measure.mean_power(time, quiet["v(vreg)"], 1.0, edges[0], edges[-1]))
    gain_vreg = (slope["high"][0] - slope["low"][0]) / (slope["high"][1] - slope["low"][1])
    return {
        "phase": phase, "gamma": gamma, "bias": bias, "frequency": frequency, "vreg": vreg,
        "ring_current": ring_current, "charge_swing": charge_swing, "gain_vreg": gain_vreg,
        "pre_kick_delay": float(np.max(np.abs(kicked_edges[:first] - reference_edges[:first]))),
    }


# device noise along the cycle

def stage_devices():
    """Stage 1's inverter devices (drains on out), with nodes renamed for the noise deck."""
    lines = {"pfet": [], "nfet": []}
    for line in subcircuit("ring").splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[1] != "out":
            continue
        model = fields[5].lower()
        kind = "pfet" if "pfet_01v8_lvt" in model else "nfet" if "nfet_01v8_lvt" in model else None
        if kind is None:
            continue
        rename = {"out": "dp" if kind == "pfet" else "dn", "n3": "g", "vreg": "vr", "vss": "0"}
        nodes = [rename.get(node, node) for node in fields[1:5]]
        lines[kind].append(" ".join([fields[0]] + nodes + fields[5:]))
    if not lines["pfet"] or not lines["nfet"]:
        raise spice.SimulationError("stage 1 of the ring has no lvt pfet or nfet on out")
    return lines


def device_noise_deck(bias, devices):
    runs = []
    for index, (out, gate) in enumerate(zip(bias["out"], bias["input"])):
        runs.append(f"alter Vg dc = {gate:.5f}\nalter Vd dc = {out:.5f}")
        for kind, node in (("pfet", "np"), ("nfet", "nn")):
            runs.append(f"noise v({node}) Vg {NOISE_SWEEP}\n"
                        f"setplot previous\nwrdata {kind}_{index}.txt onoise_spectrum\ndestroy all")
    return f"""ring stage devices along the cycle
{spice.signoff_includes()}
Vr vr 0 {bias["vreg"]:.5f}
Vg g 0 0 ac 1
Vd d 0 0
Vsense_p d dp 0
Vsense_n d dn 0
Hp np 0 Vsense_p 1
Hn nn 0 Vsense_n 1
{chr(10).join(devices["pfet"] + devices["nfet"])}
.control
{chr(10).join(runs)}
.endc
.end
"""


def read_spectrum(path):
    if not path.is_file():
        raise spice.SimulationError(f"{path} was not written")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path} holds no usable spectrum")
    return table[:, 0], table[:, 1] ** 2


def device_noise(folder, bias, frequency):
    spice.run(device_noise_deck(bias, stage_devices()), folder, "devices")
    white, flicker = [], []
    for kind in ("pfet", "nfet"):
        spectra = [read_spectrum(folder / f"{kind}_{index}.txt") for index in range(BIAS_POINTS)]
        sweep = spectra[0][0]
        table = np.array([density for _, density in spectra])
        floor, excess = noise.split_flicker(sweep, table)
        white.append(floor)
        flicker.append(np.array([np.exp(np.interp(np.log(frequency), np.log(sweep), np.log(row + 1e-60)))
                                 for row in excess]))
    return white, flicker


# regulator, pump and filter

def regulator_deck(vdd, load):
    """The regulator's output noise, and V0's share of it.

    A copy of the offset current source sits on the regulator's own bias line and is
    held at fb's level; its current noise, taken through fb's transfer to vreg, is
    V0's share. The regulator's own source stays in, so the total is unchanged.
    """
    return f"""regulator output noise with the bias block and a ring load
{spice.signoff_includes()}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xbias vdd 0 en ib_cp ib_reg ib_buf bias
xreg vdd 0 en vctrl vreg ib_reg reg
* the pump's and buffer's bias diodes
XMcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vctrl vctrl 0 {VCTRL} ac 1
* the ring as its mean current, noiseless
Rring vreg 0 {load:.4g} noisy=0

* V0's copy, read as 1 V per A, and a unit current into fb for its transfer
Vddo vddo 0 {vdd}
xoffset_copy vddo 0 xreg.xcore.pbias en xreg.xcore.en_b offset_out reg_offset
Voffset offset_out offset_hold 0
Voffset_hold offset_hold 0 {VCTRL}
Hoffset offset_noise 0 Voffset 1
Ifb 0 xreg.xcore.fb dc 0 ac 0
.control
op
let vreg_op = v(vreg)
let ib_ua = -i(Vdd) * 1e6
echo "vreg_op = $&vreg_op"
let fb_op = v(xreg.xcore.fb)
echo "fb_op = $&fb_op"
dc Vctrl {VCTRL - GAIN_STEP} {VCTRL + GAIN_STEP} {GAIN_STEP}
let regulator_gain = (v(vreg)[2] - v(vreg)[0]) / {2 * GAIN_STEP}
echo "regulator_gain = $&regulator_gain"
noise v(vreg) Vctrl {NOISE_SWEEP}
setplot previous
wrdata regulator_noise.txt onoise_spectrum
noise v(offset_noise) Vctrl {NOISE_SWEEP}
setplot previous
wrdata offset_noise.txt onoise_spectrum
alter @Vctrl[acmag] = 0
alter @Ifb[acmag] = 1
ac {NOISE_SWEEP}
let fb_transfer = vm(vreg)
wrdata fb_transfer.txt fb_transfer
.endc
.end
"""


def pump_deck(vdd):
    bits = [(CODE >> index) & 1 for index in range(6)]
    levels = {"cal": 0, "boost": 0, "up": 1, "upb": 0, "dn": 1, "dnb": 0}
    levels.update({f"code{index}": bit for index, bit in enumerate(bits)})
    sources = "\n".join(f"V{name} {name}_drive 0 {vdd * bit}\nR{name} {name}_drive {name} 100"
                        for name, bit in levels.items())
    return f"""pump output noise in lock, both switches on
{spice.signoff_includes()}
Vdd vdd 0 {vdd}
xbias vdd 0 vdd ib_cp ib_reg ib_buf bias
XMreg ib_reg ib_reg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
{sources}
xcp vdd 0 up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 cal boost out cp
* out held at the lock point; the sense source carries the output current
Vsense out held 0
Vhold held 0 {VCTRL} ac 1
Hsense isense 0 Vsense 1
.control
alter Vdn dc = 0
alter Vdnb dc = {vdd}
op
let icp_up = i(Vsense)
echo "icp_up = $&icp_up"
alter Vdn dc = {vdd}
alter Vdnb dc = 0
alter Vup dc = 0
alter Vupb dc = {vdd}
op
let icp_dn = -i(Vsense)
echo "icp_dn = $&icp_dn"
alter Vup dc = {vdd}
alter Vupb dc = 0
noise v(isense) Vhold {NOISE_SWEEP}
setplot previous
wrdata pump_noise.txt onoise_spectrum
.endc
.end
"""


def filter_deck():
    return f"""loop filter noise on vctrl, pump as an open circuit
{spice.signoff_includes()}
Vacq acq 0 0
Vsupply vdd 0 {os.environ.get("SIGNOFF_VDD", "1.8")}
xlf vctrl nr 0 acq vdd lf
Iin 0 vctrl dc 0 ac 1
* a DC path for the operating point only
Rdc vctrl 0 1e12 noisy=0
.control
noise v(vctrl) Iin {NOISE_SWEEP}
setplot previous
wrdata filter_noise.txt onoise_spectrum
.endc
.end
"""


def on_grid(path, frequency):
    sweep, density = read_spectrum(path)
    return np.exp(np.interp(np.log(frequency), np.log(sweep), np.log(density)))


# estimate

def set_lock_point(band, vctrl, code):
    """Band, vctrl and pump code of the N = 18 lock point that the estimate runs at."""
    global BAND, VCTRL, CODE
    if band not in range(8) or not 0.3 < vctrl < 1.2 or code not in range(1, 64):
        raise ValueError(f"lock point band {band}, vctrl {vctrl}, code {code} is out of range")
    BAND, VCTRL, CODE = int(band), float(vctrl), int(code)


def estimate(folder, vdd, transfer):
    """transfer(f) -> (h_ref, h_vco), complex arrays, at 900 MHz, N = 18.
    Returns {"jitter_ps": total, "sources": {name: ps rms}, "frequency": f, "psd": {name: L(f) in dBc/Hz}}."""
    folder = Path(folder) / "jitter"
    folder.mkdir(parents=True, exist_ok=True)
    cpu_start = spice.child_cpu_seconds()
    _, temperature = corner()
    frequency = noise.offset_grid()
    h_ref, h_vco = (np.asarray(value) for value in transfer(frequency))
    if h_ref.shape != frequency.shape or h_vco.shape != frequency.shape:
        raise ValueError("the transfer must return one value per frequency")

    # ring: impulse sensitivity of out, then its devices along the cycle
    kicks = sensitivity(folder, ring_bench(), vdd)
    white, flicker = device_noise(folder, kicks["bias"], frequency)
    ring_white = np.zeros_like(frequency)
    ring_flicker = np.zeros_like(frequency)
    for white_part, flicker_part in zip(white, flicker):
        part = noise.ring_phase_noise(frequency, kicks["phase"], kicks["gamma"], kicks["bias"]["phase"],
                                      white_part, flicker_part)
        ring_white += part[0]
        ring_flicker += part[1]
    free = {"ring": noise.to_dbc(ring_white + ring_flicker)}

    # regulator into vreg
    load = kicks["vreg"] / kicks["ring_current"]
    log = spice.run(regulator_deck(vdd, load), folder, "regulator")
    regulator = spice.echoed(log, ("vreg_op", "fb_op", "regulator_gain"))
    regulator_density = on_grid(folder / "regulator_noise.txt", frequency)
    v0_density = (on_grid(folder / "offset_noise.txt", frequency)
                  * on_grid(folder / "fb_transfer.txt", frequency))
    if np.any(v0_density > 1.01 * regulator_density):
        raise spice.SimulationError("V0's share of the regulator noise exceeds the whole")
    free["regulator"] = noise.voltage_phase_noise(
        frequency, np.maximum(regulator_density - v0_density, 1e-40), kicks["gain_vreg"])
    free["v0"] = noise.voltage_phase_noise(frequency, v0_density, kicks["gain_vreg"])

    # filter resistor on vctrl, through the regulator
    spice.run(filter_deck(), folder, "filter")
    kvco = kicks["gain_vreg"] * regulator["regulator_gain"]
    filter_density = on_grid(folder / "filter_noise.txt", frequency)
    free["filter_resistor"] = noise.voltage_phase_noise(frequency, filter_density, kvco)

    # pump, both switches on for the reset pulse of each reference cycle
    log = spice.run(pump_deck(vdd), folder, "pump")
    pump = spice.echoed(log, ("icp_up", "icp_dn"))
    icp = (pump["icp_up"] + pump["icp_dn"]) / 2
    if icp <= 0:
        raise spice.SimulationError(f"pump current {icp:.3g} A at code {CODE}")
    sweep, density = read_spectrum(folder / "pump_noise.txt")
    floor, excess = noise.split_flicker(sweep, density[None, :])
    pump_flicker = np.exp(np.interp(np.log(frequency), np.log(sweep), np.log(excess[0] + 1e-60)))
    gated = noise.gated_density(np.full_like(frequency, floor[0]), pump_flicker, RESET_PULSE * REFERENCE)
    referred = {
        "pump": noise.pump_phase_noise(gated, icp),
        "divider": noise.edge_phase_noise(frequency, DIVIDER_EDGE_JITTER, REFERENCE),
        "reference": np.full_like(frequency, REFERENCE_FLOOR_DBC),
    }

    # shaping and integration
    psd = {name: noise.shaped(free[name], h_vco) for name in VCO_SIDE}
    psd.update({name: noise.shaped(referred[name], h_ref) for name in REFERENCE_SIDE})
    sources = {name: noise.integrated_jitter(frequency, level, CARRIER) * 1e12 for name, level in psd.items()}
    total = noise.total_jitter(sources)
    rms, dc = noise.isf_figures(kicks["phase"], kicks["gamma"], kicks["charge_swing"])
    one_megahertz = np.exp(np.interp(np.log(1e6), np.log(frequency), np.log(ring_white + ring_flicker)))
    figures = {
        "ring_l_1mhz_dbc": float(10 * np.log10(one_megahertz)),
        "ring_white_l_1mhz_dbc": float(10 * np.log10(np.interp(1e6, frequency, ring_white))),
        "gamma_rms": rms,
        "gamma_dc": dc,
        "charge_swing_fc": kicks["charge_swing"] * 1e15,
        "ring_frequency_mhz": kicks["frequency"] / 1e6,
        "pre_kick_delay_ps": kicks["pre_kick_delay"] * 1e12,
        "ring_current_ma": kicks["ring_current"] * 1e3,
        "band": BAND,
        "vctrl_v": VCTRL,
        "code": CODE,
        "vreg_v": kicks["vreg"],
        "gain_vreg_mhz_per_v": kicks["gain_vreg"] / 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "regulator_gain": regulator["regulator_gain"],
        "regulator_noise_1mhz_nv": float(np.sqrt(np.interp(1e6, frequency, regulator_density))) * 1e9,
        "v0_noise_1mhz_nv": float(np.sqrt(np.interp(1e6, frequency, v0_density))) * 1e9,
        "filter_noise_10khz_nv": float(np.sqrt(filter_density[0])) * 1e9,
        "resistor_4ktr_nv": float(np.sqrt(noise.resistor_density(FILTER_RESISTOR, temperature))) * 1e9,
        "icp_ua": icp * 1e6,
        "pump_on_white_pa": float(np.sqrt(floor[0])) * 1e12,
        "cpu_min": (spice.child_cpu_seconds() - cpu_start) / 60,
    }
    write_table(folder / "phase_noise.csv", frequency, psd, free, referred)
    write_isf(folder / "isf.csv", kicks)
    return {"jitter_ps": total, "sources": sources, "frequency": frequency, "psd": psd,
            "free_running": free, "reference_referred": referred, "figures": figures}


def write_table(path, frequency, psd, free, referred):
    names = list(psd)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["f_hz"] + [f"{name}_dbc" for name in names]
                        + [f"{name}_free_dbc" for name in free] + [f"{name}_input_dbc" for name in referred])
        for index, value in enumerate(frequency):
            writer.writerow([f"{value:.6g}"] + [f"{psd[name][index]:.3f}" for name in names]
                            + [f"{free[name][index]:.3f}" for name in free]
                            + [f"{referred[name][index]:.3f}" for name in referred])


def write_isf(path, kicks):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase", "rad_per_fc"])
        for phase, gamma in sorted(zip(kicks["phase"], kicks["gamma"])):
            writer.writerow([f"{phase:.4f}", f"{gamma * 1e-15:.6g}"])


def report(result):
    figures = dict(result["figures"])
    figures["jitter_ps"] = result["jitter_ps"]
    total = result["jitter_ps"]
    for name, value in result["sources"].items():
        figures[f"jitter_{name}_ps"] = value
        figures[f"share_{name}_pct"] = 100 * value ** 2 / total ** 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    vdd, _ = corner()
    folder = spice.work_folder()
    result = estimate(folder, vdd, noise.textbook_transfer(divide=DIVIDE))
    report(result)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
