#!/usr/bin/env python3
"""One hop on the whole transistor deck, beside the loop model's hop on the same case."""

import importlib.util
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import bands, lock, measure, spice  # noqa: E402
from measurement.tuning import band_pins  # noqa: E402

N_FROM, N_TO = 18, 13
FREF = 50e6
TREF = 1 / FREF
TOLERANCE = 1e-3
# reference cycles in lock at N_FROM between the loop closing and the request
LEAD_CYCLES = 6
# simulated time after the request, the hop row's limit
AFTER_REQUEST = 2.0e-6
# The warm-up holds the loop open with the preset driving nr, so the regulator
# recovers from the ring's start before the reference arrives.
WARM_UP = 250e-9
FREQUENCY_SPAN = 20e-9
# the logic's hold after the acknowledge and its acquisition mode, in reference cycles
HOLD_CYCLES = 8
ACQUISITION_CYCLES = 48
# bits of the counter of reference edges after the acknowledge: the run ends about
# 100 edges after the request
COUNTER_BITS = 7

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STANDARD_CELLS = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def divider_bits(n):
    """p and s of pcount for N = 2P + s."""
    return n // 2, n % 2


def pin_values(before, after, width):
    """Kind of each bit: 'low', 'high', 'rise' or 'fall' as the value changes."""
    kinds = []
    for bit in range(width):
        old, new = (before >> bit) & 1, (after >> bit) & 1
        kinds.append({(0, 0): "low", (1, 1): "high", (0, 1): "rise", (1, 0): "fall"}[(old, new)])
    return kinds


def driven_pins(names, kinds, change, change_n):
    """Kit buffers driving a bus whose bits change with the change node.

    A bit that holds is driven from the bench supply or ground, one that rises from
    change and one that falls from change_n, so every pin sees a kit cell's own edge.
    """
    sources = {"low": "0", "high": "vbench", "rise": change, "fall": change_n}
    return [driver(name, sources[kind]) for name, kind in zip(names, kinds)]


def driver(pin, source):
    return f"x{pin}_driver {source} 0 0 vbench vbench {pin} sky130_fd_sc_hd__buf_2"


def bus(prefix, width):
    return [f"{prefix}{bit}" for bit in range(width)]


def step_source(name, time, before, after, vdd):
    if time is None:
        return f"V{name} {name} 0 {vdd * before}"
    return (f"V{name} {name} 0 pwl(0 {vdd * before} {time:.6e} {vdd * before} "
            f"{time + 100e-12:.6e} {vdd * after})")


def flop(name, clock, data, out, reset="reset_n"):
    return f"x{name} {clock} {data} {reset} 0 0 vbench vbench {out} sky130_fd_sc_hd__dfrtp_1"


def gate(name, cell, inputs, out):
    return f"x{name} {' '.join(inputs)} 0 0 vbench vbench {out} sky130_fd_sc_hd__{cell}"


def cycle_counter(width=COUNTER_BITS):
    """Reference edges since the acknowledge: a ripple counter of kit flops, held in reset until then.

    The count reads k just after the k-th rising edge of ref_clk that follows the
    acknowledge's own, and settles within a few gate delays of that edge.
    """
    lines = []
    clock = "ref_clk"
    for bit in range(width):
        lines.append(f"xcount{bit} {clock} count{bit}_n acknowledged 0 0 vbench vbench count{bit} count{bit}_n "
                     "sky130_fd_sc_hd__dfrbp_1")
        clock = f"count{bit}_n"
    return lines


def hop_logic(vdd, request, close_loop):
    """The hop's timing on the bench supply, edge for edge as the logic's.

    Kit flops carry the request into the fb domain through two stages, change p
    and s on the next fb edge and band and code on the one after, which is also the
    acknowledge, and bring that back to ref through three more. The loop closes
    HOLD_CYCLES reference periods later in the acquisition mode, which drops
    ACQUISITION_CYCLES - 0.5 periods after the close, on a falling edge. Both come
    from the counter of reference edges since the acknowledge, each decoded one count
    early and taken on the edge itself by a flop on ref_clk.
    """
    if (HOLD_CYCLES, ACQUISITION_CYCLES, COUNTER_BITS) != (8, 48, 7):
        raise ValueError("the counter's decoding is written for a hold of 8 and an acquisition of 48 cycles")
    lines = ["* hop timing", f"Vreset reset_n 0 pwl(0 0 1n 0 1.1n {vdd})",
             step_source("request", request, 0, 1, vdd),
             flop("sync1", "fb", "request", "sync1"),
             flop("sync2", "fb", "sync1", "sync2"),
             flop("divider_go", "fb", "sync2", "divider_go"),
             flop("band_go", "fb", "divider_go", "band_go"),
             flop("ack1", "ref_clk", "band_go", "ack1"),
             flop("ack2", "ref_clk", "ack1", "ack2"),
             flop("ack3", "ref_clk", "ack2", "acknowledged")]
    lines += cycle_counter()
    lines += [
        "* count 7 or more: the loop closes on the eighth edge",
        gate("seven", "and3_1", ["count0", "count1", "count2"], "seven"),
        gate("from_seven", "or4_1", ["seven", "count3", "count4", "count5"], "from_seven"),
        gate("hold_over", "or2_1", ["from_seven", "count6"], "hold_over"),
        flop("closed", "ref_clk", "hold_over", "closed", reset="acknowledged"),
        "* count 55 or more: acquisition ends on the falling edge after the 55th",
        gate("low_bits", "or2_1", ["count3", "seven"], "low_bits"),
        gate("from_55", "and3_1", ["count5", "count4", "low_bits"], "from_55"),
        gate("acquisition_over", "or2_1", ["from_55", "count6"], "acquisition_over"),
        "xacquire_done ref_clk acquisition_over acknowledged 0 0 vbench vbench acquire_done "
        "sky130_fd_sc_hd__dfrtn_1"]
    lines += ["xdivider_n divider_go 0 0 vbench vbench divider_go_n sky130_fd_sc_hd__inv_1",
              "xband_n band_go 0 0 vbench vbench band_go_n sky130_fd_sc_hd__inv_1",
              "xrequest_n request 0 0 vbench vbench request_n sky130_fd_sc_hd__inv_1",
              "* open from the request until the hold ends, and through the warm-up",
              "xhop_open closed request 0 0 vbench vbench hop_open sky130_fd_sc_hd__and2b_1",
              step_source("warm", close_loop, 1, 0, vdd),
              "xopen warm hop_open 0 0 vbench vbench open sky130_fd_sc_hd__or2_1",
              "xacquire acquire_done closed 0 0 vbench vbench acquire sky130_fd_sc_hd__and2b_1",
              driver("cal", "open"), driver("drive", "open"),
              driver("boost", "acquire"), driver("acq", "acquire")]
    return lines


def controls(start, target):
    """Register outputs, each a kit buffer: the start entry until the hop moves each bus to the target's."""
    lines = ["* register outputs"]
    for name, level in (("en", 1), ("mon_en", 0), ("strobe", 0), ("half", 0)):
        lines.append(driver(name, "vbench" if level else "0"))
    p_from, s_from = divider_bits(start["n"])
    p_to, s_to = divider_bits(target["n"])
    lines += driven_pins(bus("p", 4) + ["s"], pin_values(p_from | s_from << 4, p_to | s_to << 4, 5),
                         "divider_go", "divider_go_n")
    band_from = sum(bit << index for index, bit in enumerate(band_pins(start["band"])))
    band_to = sum(bit << index for index, bit in enumerate(band_pins(target["band"])))
    lines += driven_pins(bus("band", 3) + bus("code", 6),
                         pin_values(band_from | start["code"] << 3, band_to | target["code"] << 3, 9),
                         "band_go", "band_go_n")
    lines += driven_pins(bus("level", 5), pin_values(start["level"], target["level"], 5), "request", "request_n")
    return "\n".join(lines)


def deck(vdd, start, target, vpreset, edges, request, close_loop, tstop, name):
    return f"""smitick hop run, {name}
{spice.signoff_includes()}.include {ROOT / "spice" / "smitick_analog.spice"}
.include {STANDARD_CELLS}

* the IP's four domains
Vdd vdd 0 {vdd}
Vdd_reg vdd_reg 0 {vdd}
Vdd_clk vdd_clk 0 {vdd}
Vdd_mon vdd_mon 0 {vdd}

* bench supply: reference driver, hop timing and the tile's clock root
Vbench vbench 0 {vdd}
{load_bench("loop").reference_source(vdd, edges)}
xref_driver ref_source 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2

{controls(start, target)}
{chr(10).join(hop_logic(vdd, request, close_loop))}

xpll vdd vdd_reg vdd_clk vdd_mon 0 en ref_clk p0 p1 p2 p3 s band0 band1 band2
+ code0 code1 code2 code3 code4 code5 cal boost acq drive level0 level1 level2 level3
+ level4 half mon_en strobe clk_out fb wide hi lo above edge
+ smitick_analog

xroot clk_out 0 0 vbench vbench root_out sky130_fd_sc_hd__clkbuf_16
Croot_wire clk_out 0 50f

* The detector's ramp capacitor starts empty, as in the lock decks.
.ic v(xpll.vctrl)={vpreset} v(xpll.nr)={vpreset} v(xpll.rout)=0 v(xpll.xpfd.ramp)=0
.options method=trap klu rshunt=1e12
.tran 5p {tstop} 0 20p
.control
set filetype=binary
save v(ref_clk) v(fb) v(clk_out) v(xpll.vctrl) v(xpll.nr) v(xpll.vreg) v(cal) v(acq)
+ v(divider_go) v(band_go) v(acknowledged) v(closed)
run
write {name}.raw
.endc
.end
"""


def frequency_trace(t_fb, output, request):
    """(time after the request, output frequency) over each feedback period."""
    counts = measure.edges_between(output, t_fb)
    periods = np.diff(t_fb)
    return t_fb[1:] - request, counts / periods


def settle_after(times, frequency, target, tolerance=TOLERANCE):
    """Time after the request at which the frequency last left the tolerance.

    times are the ends of each feedback period. Raises ValueError when the trace is
    empty or still outside the tolerance at its end.
    """
    times, frequency = np.asarray(times, dtype=float), np.asarray(frequency, dtype=float)
    if times.size == 0 or times.size != frequency.size or not np.all(np.isfinite(frequency)):
        raise ValueError("the frequency trace is empty or malformed")
    if target <= 0:
        raise ValueError("the target frequency must be positive")
    outside = np.abs(frequency / target - 1) > tolerance
    if outside[-1]:
        raise ValueError("the output is outside the tolerance at the end of the run")
    if not outside.any():
        return 0.0
    return float(times[np.nonzero(outside)[0][-1]])


def model_hop(corner, start, target):
    """The loop model's hop on the same case, from the committed parameters of this corner."""
    from model import hop, params
    p = params.load(corner)
    settle, trace = hop.hop(p, start["n"], target["n"], p["table"], record=True)
    return settle, trace, p.get("source", "model/params")


def main():
    folder = spice.work_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    cpu_start = spice.child_cpu_seconds()
    ring = load_bench("ring")
    preset_bench = load_bench("preset")

    # entries as the calibration stores them at this corner
    curves = ring.as_curves(ring.measure_curves(folder / "ring", list(ring.BANDS)))
    table = bands.calibration_table(curves, [N_FROM * FREF, N_TO * FREF], ring.VMID, ring.GAIN_STEP)
    dac = preset_bench.model_parameters(corner, folder / "preset")
    entries = {}
    for n in (N_FROM, N_TO):
        found = table[n * FREF]
        if found is None:
            raise SystemExit(f"no calibrated band reaches N = {n}")
        entries[n] = {"n": n, "band": found["band"], "vctrl": found["vctrl"],
                      "code": lock.pump_code(found["kvco"], n),
                      "level": lock.preset_level(found["vctrl"], dac["vset0_v"], dac["step_v"])}
    start, target = entries[N_FROM], entries[N_TO]
    vpreset = dac["vset0_v"] + start["level"] * dac["step_v"]

    # warm-up with the loop open, to find the feedback edges
    warm = deck(vdd, start, target, vpreset, [], None, None, WARM_UP, "warm")
    spice.run(warm, folder / "warm", "warm")
    waves = spice.read_raw(folder / "warm" / "warm.raw")
    feedback = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2)
    if feedback.size < 3:
        raise SystemExit("the ring did not start in the warm-up")

    # the loop closes at a clearing edge, runs LEAD_CYCLES in lock, then hops
    clear = feedback[-2] + TREF / 4
    close_loop = clear + 1e-9
    grid = feedback[-1] + TREF * np.arange(int((LEAD_CYCLES * TREF + AFTER_REQUEST) / TREF) + 2)
    request = grid[LEAD_CYCLES] + 0.5e-9
    edges = [clear] + list(grid)
    tstop = request + AFTER_REQUEST
    spice.run(deck(vdd, start, target, vpreset, edges, request, close_loop, tstop, "hop"), folder / "hop", "hop")

    waves = spice.read_raw(folder / "hop" / "hop.raw")
    t = waves["time"]
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2)
    output = measure.crossings(t, waves["v(clk_out)"], vdd / 2)
    band_change = measure.crossings(t, waves["v(band_go)"], vdd / 2)
    if band_change.size != 1:
        raise SystemExit(f"band and code changed {band_change.size} times, once expected")
    after = fb[fb >= band_change[0]]
    times, frequency = frequency_trace(after, output, request)
    figures = {"corner_vdd_v": vdd, "band_from": start["band"], "band_to": target["band"],
               "code_from": start["code"], "code_to": target["code"],
               "level_from": start["level"], "level_to": target["level"],
               "vlock_to_v": target["vctrl"], "vset_to_v": dac["vset0_v"] + target["level"] * dac["step_v"]}
    try:
        figures["hop_us"] = settle_after(times, frequency, N_TO * FREF) * 1e6
    except ValueError as error:
        print(f"FAILED: transistor hop: {error}")
    figures["cpu_min"] = (spice.child_cpu_seconds() - cpu_start) / 60

    model_settle, model_trace, source = model_hop(corner, start, target)
    figures["model_hop_us"] = model_settle * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model parameters: {source}")
    print("trace: us after the request, transistor frequency error in %")
    for time, value in zip(times, frequency):
        print(f"  {time * 1e6:.4f} {100 * (value / (N_TO * FREF) - 1):+.4f}")
    (folder / "trace.json").write_text(json.dumps({
        "transistor": [[float(a), float(b)] for a, b in zip(times, frequency)],
        "model": [[float(a), float(b)] for a, b in model_trace]}))
    return 0 if "hop_us" in figures else 1


if __name__ == "__main__":
    sys.exit(main())
