#!/usr/bin/env python3
"""Ring bench: bias, regulator, ring and buffer over the control window in all eight bands."""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import bands, measure, spice, tuning  # noqa: E402
from measurement.tuning import BANDS, as_curves, band_pins, settled_curve  # noqa: E402,F401

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

VCTRL_LOW, VCTRL_HIGH, VMID = 0.55, 0.95, 0.75
VCTRL_POINTS = tuple(np.round(np.linspace(VCTRL_LOW, VCTRL_HIGH, 9), 3))
GAIN_STEP = 0.05
REFERENCE = 50e6
DIVIDERS = range(9, 19)

# regulator DC transfer at four ring loads; each staircase step reads it at its own
# ring current, since the top bands at the window top pull vreg down at ss
RING_LOADS = (0.35e-3, 0.7e-3, 1.4e-3, 2.8e-3)
TRANSFER_STEP = 0.005

# the bias block's regulator output, 10 uA by design, must lie within a factor 2
IB_REG_RANGE = (5e-6, 20e-6)

# transient pacing; the power point waits out the regulator's tail after the ring starts
FIRST_SETTLE = 80e-9
POWER_SETTLE = 150e-9
SETTLE = 20e-9
RAMP = 1e-9
CYCLES = 8
# Time steps a cycle at each band's highest frequency. Band 7's staircase at tt read
# 0.003% (0.55 V) to 0.17% (0.95 V) lower at 25 than at 50, for 56% of the CPU
# (one deck, schematic, run outside CI).
POINTS_PER_CYCLE = 25
# KLU: band 0's staircase at tt took 37.5 CPU s against 55.4 with the default solver
# (one deck of the CI run of b1d8c55, both run beside it), and the whole bench at tt
# printed every frequency, step and lock point within 0.002% of that run's.
TRANSIENT_OPTIONS = ".options method=trap klu"

# Measuring windows and time steps come from a rough map of the ring against vreg,
# wide enough for the corners and for either regulator: band 7 runs near
# TOP_BAND_PER_VOLT x (vreg - TOP_BAND_KNEE) at tt, the corners and the wire loads
# keep it within SLOWEST_SHARE to FASTEST_SHARE of that, and each band lies one
# BAND_STEP below the next.
TOP_BAND_PER_VOLT = 2.0e9
TOP_BAND_KNEE = 0.58
SLOWEST_SHARE = 0.6
FASTEST_SHARE = 1.2
BAND_STEP = 1.27


def expected_frequency(band, vreg):
    """Rough tt frequency of one band at vreg, from the map above."""
    return TOP_BAND_PER_VOLT * max(vreg - TOP_BAND_KNEE, 0.1) / BAND_STEP ** (7 - band)


def band_pacing(band, vreg_low, vreg_high):
    """Measuring window at vreg_low and largest time step at vreg_high for one band."""
    window = CYCLES / (SLOWEST_SHARE * expected_frequency(band, vreg_low))
    step = 1 / (POINTS_PER_CYCLE * FASTEST_SHARE * expected_frequency(band, vreg_high))
    return window, step


def bias_lines(vdd):
    """The bias block on a supply of its own, with its ib_reg sensed into the regulator.

    ib_cp sinks from a copy of the pump's input diode (five 2/2 um pfets on vdd).
    ib_buf has no user in this revision, so five kit pfet diodes of the same size
    stand in for one.
    """
    diodes = [f"XMcp_user_{index} ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 "
              f"ad=0.58 as=0.58 pd=4.58 ps=4.58" for index in range(1, 6)]
    diodes += [f"XMbuf_user_{index} ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 "
               f"ad=0.58 as=0.58 pd=4.58 ps=4.58" for index in range(1, 6)]
    return f"""* bias block, booked on vdd_bias; its other users sit on vdd
Vdd_bias vdd_bias 0 {vdd}
Vdd vdd 0 {vdd}
xbias vdd_bias 0 en ib_cp ib_reg ib_buf bias
Vib_reg ib ib_reg 0
{chr(10).join(diodes)}
Ccw_ib_cp ib_cp 0 3f
Ccw_ib_reg ib_reg 0 3f
"""


def check_netlist():
    spice.signoff_includes()
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    needed = ["bias", "reg", "ring", "buf"]
    missing = [cell for cell in needed if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE)]
    if missing:
        raise spice.SimulationError(f"$SIGNOFF_NETLIST holds no subcircuit for {', '.join(missing)}")


def circuit(vdd, band, vctrl_source, root_cell=True):
    """Bias, regulator, ring and buffer with their loads; vctrl comes from vctrl_source.

    Without root_cell the clock root is its input capacitance alone, which leaves
    the frequency as it is and saves a third of the run time.
    """
    pins = band_pins(band)
    controls = [f"Vband{bit} band{bit}_drive 0 {vdd * level}\nRband{bit} band{bit}_drive band{bit} 100"
                for bit, level in enumerate(pins)]
    root = ("xroot clk_out 0 0 vdd_clk vdd_clk root_out sky130_fd_sc_hd__clkbuf_16" if root_cell
            else "Croot_input_estimate clk_out 0 7f")
    return f"""{spice.signoff_includes()}.include {STANDARD_CELLS}

* supplies: the regulator and the buffer are booked apart
Vdd_reg vdd_reg 0 {vdd}
Vdd_clk vdd_clk 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 100
{chr(10).join(controls)}

{bias_lines(vdd)}
{vctrl_source}
xreg vdd_reg 0 en vctrl vreg_out ib reg
* ring current sense
Vring vreg_out vreg 0

xring vreg 0 band0 band1 band2 rout ring
xbuf vdd_clk 0 en rout clk_hs clk_out buf

* loads: clk_hs estimate until presc23 and div8 are listed (16 fF from their
* schematics), clock root on clk_out
Cclk_hs_estimate clk_hs 0 16f
{root}
Croot_wire clk_out 0 50f

* wire loads as in the analog level
Ccw_vreg vreg 0 4f
Ccw_rout rout 0 1f
Ccw_clk_hs clk_hs 0 6f
"""


def curve_deck(vdd, band, points, vregs):
    """A staircase of vctrl, one settling time and one measuring window a step.

    vregs holds the regulator's DC vreg at each step, which sets the pacing.
    """
    _, step = band_pacing(band, min(vregs), max(vregs))
    pwl = [(0.0, points[0])]
    spans = []
    time = 0.0
    for index, (level, vreg) in enumerate(zip(points, vregs)):
        window, _ = band_pacing(band, vreg, vreg)
        if index:
            pwl += [(time, points[index - 1]), (time + RAMP, level)]
            time += RAMP
        settle = FIRST_SETTLE if index == 0 else SETTLE
        spans.append((time + settle, time + settle + window))
        time += settle + window
    source = "Vctrl vctrl 0 pwl(" + " ".join(f"{t:.7g} {v:.4g}" for t, v in pwl) + ")"
    deck = f"""ring tuning curve, band {band}
{circuit(vdd, band, source, root_cell=False)}
.ic v(rout)=0
{TRANSIENT_OPTIONS}
.tran {step / 4:.3g} {time:.6g} 0 {step:.3g}
.control
set filetype=binary
save v(clk_hs) v(rout) v(vreg) i(vib_reg) i(vring)
run
write band{band}.raw
.endc
.end
"""
    return deck, spans


def edges_in(time, wave, level, start, stop):
    inside = (time >= start) & (time <= stop)
    return measure.crossings(time[inside], wave[inside], level)


def checked_bias(current, where):
    """The bias block's regulator current; raises when the block has not started."""
    low, high = IB_REG_RANGE
    if not low <= current <= high:
        raise spice.SimulationError(f"{where}: ib_reg is {current * 1e6:.2f} uA, outside "
                                    f"{low * 1e6:.0f} to {high * 1e6:.0f} uA")
    return current


def read_windows(folder, band, points, spans, vdd):
    """Frequency and mean vreg in each window, with the ring's own frequency and a drift check."""
    waves = spice.read_raw(Path(folder) / f"band{band}.raw")
    time = waves["time"]
    rows = []
    for level, (start, stop) in zip(points, spans):
        edges = edges_in(time, waves["v(clk_hs)"], vdd / 2, start, stop)
        if edges.size < 5:
            raise spice.SimulationError(f"band {band}, vctrl {level}: {edges.size} clk_hs edges in the window")
        vreg = measure.mean_power(time, waves["v(vreg)"], 1.0, edges[0], edges[-1])
        checked_bias(measure.mean_power(time, waves["i(vib_reg)"], 1.0, edges[0], edges[-1]),
                     f"band {band}, vctrl {level}")
        ring_edges = edges_in(time, waves["v(rout)"], vreg / 2, start, stop)
        half = edges.size // 2
        rows.append({
            "vctrl": level,
            "vreg": vreg,
            "iring": measure.mean_power(time, waves["i(vring)"], 1.0, edges[0], edges[-1]),
            "f": measure.mean_frequency(edges),
            "f_ring": measure.mean_frequency(ring_edges),
            "drift": abs(measure.mean_frequency(edges[half:]) / measure.mean_frequency(edges[:half + 1]) - 1),
        })
    return rows


def transfer_deck(vdd):
    return f"""regulator DC transfer
{spice.signoff_includes()}
Vdd_reg vdd_reg 0 {vdd}
Ven en 0 {vdd}
{bias_lines(vdd)}
Vctrl vctrl 0 {VMID}
xreg vdd_reg 0 en vctrl vreg ib reg
Iring_estimate vreg 0 {RING_LOADS[0]}
.control
set appendwrite
foreach load {" ".join(f"{load:g}" for load in RING_LOADS)}
  alter Iring_estimate dc = $load
  dc Vctrl {VCTRL_LOW - TRANSFER_STEP} {VCTRL_HIGH + TRANSFER_STEP} {TRANSFER_STEP}
  wrdata transfer.txt v(vreg) i(vib_reg)
end
.endc
.end
"""


def regulator_transfer(folder):
    """vreg against vctrl at DC at each ring load, and the bias block's regulator current:
    {load: ([vctrl], [vreg])}, ib_reg."""
    vctrl = np.round(np.arange(VCTRL_LOW - TRANSFER_STEP, VCTRL_HIGH + 1.5 * TRANSFER_STEP, TRANSFER_STEP), 4)
    Path(folder, "transfer.txt").unlink(missing_ok=True)
    spice.run(transfer_deck(corner_vdd()), Path(folder), "transfer")
    table = np.loadtxt(Path(folder) / "transfer.txt")
    if table.ndim != 2 or table.shape != (vctrl.size * len(RING_LOADS), 4):
        raise spice.SimulationError("regulator DC transfer has the wrong number of points")
    transfer = {}
    for index, load in enumerate(RING_LOADS):
        block = table[index * vctrl.size:(index + 1) * vctrl.size]
        if not np.allclose(block[:, 0], vctrl, atol=1e-6):
            raise spice.SimulationError("regulator DC transfer is not on the expected vctrl points")
        try:
            transfer[load] = tuning.transfer_curve(block[:, 0], block[:, 1])
        except ValueError as error:
            raise spice.SimulationError(f"regulator DC transfer at {load * 1e3:g} mA: {error}") from error
    current = checked_bias(float(np.mean(table[:, 3])), "regulator DC transfer")
    return transfer, current


def corner_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def pacing_vreg(transfer, points):
    """DC vreg at each staircase step at the lightest listed load, for the pacing only."""
    return [tuning.dc_vreg(transfer[RING_LOADS[0]], point) for point in points]


def curve_job(folder, band, points, vregs):
    deck, spans = curve_deck(corner_vdd(), band, points, vregs)
    return (deck, Path(folder), f"band{band}"), spans


def measure_curves(folder, band_list, points=VCTRL_POINTS, transfer=None):
    """Settled tuning curves of several bands.

    A bench that measures more bands later at the same corner and temperature passes
    the transfer it already ran, so the deck runs once a bench.
    """
    check_netlist()
    points = tuple(float(point) for point in points)
    if transfer is None:
        transfer, _ = regulator_transfer(folder)
    vregs = pacing_vreg(transfer, points)
    jobs, spans = zip(*(curve_job(folder, band, points, vregs) for band in band_list))
    spice.run_many(list(jobs))
    return {band: settled_curve(read_windows(folder, band, points, span, corner_vdd()), transfer)
            for band, span in zip(band_list, spans)}


def ring_device(kind):
    """Name and width of one stage-1 device of the given kit model, from the netlist."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    body = re.search(r"^\s*\.subckt\s+ring\s.*?^\s*\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise spice.SimulationError("no ring subcircuit in $SIGNOFF_NETLIST")
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] == f"sky130_fd_pr__{kind}" and "out" in (fields[1], fields[3]):
            width = re.search(r"\bw=([0-9.eE+-]+)", line)
            if width is None:
                raise spice.SimulationError(f"no width on {fields[0]}")
            return fields[0].lower(), float(width.group(1))
    raise spice.SimulationError(f"no {kind} drives the ring's out node")


def operating_point_deck(vdd, kind, name, force):
    """The ring held static with out forced, so the stage-1 device under test conducts."""
    model = f"sky130_fd_pr__{kind}"
    device = f"@m.xring.{name}.m{model}"
    return f"""ring operating point, {kind}
{circuit(vdd, 7, f"Vctrl vctrl 0 {VCTRL_LOW}", root_cell=False)}
{force}
.control
op
let vth = abs({device}[vth])
let id = abs({device}[id])
let vreg = v(vreg)
let ib_reg = i(vib_reg)
echo "vth = $&vth"
echo "id = $&id"
echo "vreg = $&vreg"
echo "ib_reg = $&ib_reg"
.endc
.end
"""


def operating_points(folder):
    """vth and drain current per um of one stage-1 pfet and nfet at the window bottom."""
    vdd = corner_vdd()
    cases = {
        # out held low: stage 1's input n3 is low, so its pfet drives out
        "pmos": ("pfet_01v8_lvt", "Vforce rout 0 0"),
        # out held at vreg: its nfet drives out
        "nmos": ("nfet_01v8_lvt", "Eforce rout 0 vreg 0 1"),
    }
    jobs, widths = [], {}
    for label, (kind, force) in cases.items():
        name, width = ring_device(kind)
        widths[label] = width
        jobs.append((operating_point_deck(vdd, kind, name, force), Path(folder), f"op_{label}"))
    logs = spice.run_many(jobs)
    figures = {}
    for label, log in zip(cases, logs):
        values = spice.echoed(log, ("vth", "id", "vreg", "ib_reg"))
        checked_bias(values["ib_reg"], f"{label} operating point")
        figures[f"r1_{label}_vth_v"] = values["vth"]
        figures[f"r1_{label}_ua_per_um"] = values["id"] * 1e6 / widths[label]
        figures["r1_vreg_v"] = values["vreg"]
    return figures


def power_deck(vdd, band, vctrl, vreg):
    window, step = band_pacing(band, vreg, vreg)
    stop = POWER_SETTLE + 2 * window
    deck = f"""ring power point, band {band}
{circuit(vdd, band, f"Vctrl vctrl 0 {vctrl}")}
.ic v(rout)=0
{TRANSIENT_OPTIONS}
.tran {step / 4:.3g} {stop:.6g} 0 {step:.3g}
.control
set filetype=binary
save v(clk_hs) i(vdd_reg) i(vdd_clk) i(vring) i(vdd_bias) i(vib_reg)
run
write power.raw
.endc
.end
"""
    return deck, (POWER_SETTLE, stop)


def power_point(folder, band, vctrl, vreg):
    """Frequency, supply currents and the bias block's currents with vctrl held;
    vreg is the expected DC vreg, for the pacing."""
    vdd = corner_vdd()
    deck, (start, stop) = power_deck(vdd, band, vctrl, vreg)
    spice.run(deck, Path(folder), "power")
    waves = spice.read_raw(Path(folder) / "power.raw")
    time = waves["time"]
    edges = edges_in(time, waves["v(clk_hs)"], vdd / 2, start, stop)
    # average over whole cycles
    start, stop = edges[0], edges[-1]

    def mean_current(vector):
        return measure.mean_power(time, waves[vector], 1.0, start, stop)

    # a source's current is positive from its + node through it, so supplies read negative
    return {
        "f": measure.mean_frequency(edges),
        "ivdd_reg": -mean_current("i(vdd_reg)"),
        "ivdd_clk": -mean_current("i(vdd_clk)"),
        "ivreg": mean_current("i(vring)"),
        "ivdd_bias": -mean_current("i(vdd_bias)"),
        "ib_reg": checked_bias(mean_current("i(vib_reg)"), "power point"),
    }


def write_table(path, measured):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "f_mhz"])
        for band in sorted(measured):
            for row in measured[band]:
                writer.writerow([band, f"{row['vctrl']:.3f}", f"{row['f'] / 1e6:.2f}"])


def main():
    check_netlist()
    folder = spice.work_folder()
    cpu_start = spice.child_cpu_seconds()
    vdd = corner_vdd()

    measured = measure_curves(folder, list(BANDS), VCTRL_POINTS)
    write_table(folder / "tuning.csv", measured)
    curves = as_curves(measured)

    figures = {}
    overlap, _ = bands.least_overlap(curves)
    low, high = bands.frequency_range(curves)
    figures["overlap_min_pct"] = overlap
    figures["f_low_mhz"] = low / 1e6
    figures["f_high_mhz"] = high / 1e6
    for band in BANDS:
        figures[f"f_vmid_b{band}_mhz"] = bands.frequency_at(*curves[band], VMID) / 1e6
    for band, step in enumerate(bands.band_steps(curves, VMID)):
        figures[f"step_b{band}_b{band + 1}"] = step
    for band in (0, 7):
        figures[f"f_low_b{band}_mhz"] = bands.frequency_at(*curves[band], VCTRL_LOW) / 1e6
        figures[f"f_high_b{band}_mhz"] = bands.frequency_at(*curves[band], VCTRL_HIGH) / 1e6

    # lock points in the bands that the calibration stores
    targets = {n: n * REFERENCE for n in DIVIDERS}
    table = bands.calibration_table(curves, list(targets.values()), VMID, GAIN_STEP)
    unreached = 0
    for n, target in targets.items():
        entry = table[target]
        if entry is None:
            unreached += 1
            continue
        figures[f"band_n{n}"] = entry["band"]
        figures[f"vlock_n{n}_v"] = entry["vctrl"]
        figures[f"kvco_n{n}_mhz_per_v"] = entry["kvco"] / 1e6
    figures["lock_unreached"] = unreached

    # checks on the measurement itself
    rows = [row for band_rows in measured.values() for row in band_rows]
    figures["settle_drift_max_pct"] = 100 * max(row["drift"] for row in rows)
    figures["ring_to_clk_hs_max_pct"] = 100 * max(abs(row["f_window"] / row["f_ring"] - 1) for row in rows)
    figures["vreg_lag_max_mv"] = 1e3 * max(abs(row["lag"]) for row in rows)

    # 900 MHz point
    top = table[targets[max(DIVIDERS)]]
    if top is not None:
        steps = measured[top["band"]]
        vreg = float(np.interp(top["vctrl"], [row["vctrl"] for row in steps], [row["vreg"] for row in steps]))
        power = power_point(folder, top["band"], top["vctrl"], vreg)
        figures["f_power_point_mhz"] = power["f"] / 1e6
        figures["ivdd_ma"] = (power["ivdd_reg"] + power["ivdd_clk"]) * 1e3
        figures["ivdd_reg_ma"] = power["ivdd_reg"] * 1e3
        figures["ivdd_buf_ma"] = power["ivdd_clk"] * 1e3
        figures["ivreg_ma"] = power["ivreg"] * 1e3
        figures["pbuf_mw"] = power["ivdd_clk"] * vdd * 1e3
        figures["ivdd_bias_ua"] = power["ivdd_bias"] * 1e6
        figures["ib_reg_ua"] = power["ib_reg"] * 1e6

    figures.update(operating_points(folder))
    figures["cpu_s"] = spice.child_cpu_seconds() - cpu_start

    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
