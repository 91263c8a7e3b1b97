#!/usr/bin/env python3
"""Drawn ring bench: the fastest band at the top of its supply window."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import measure, spice  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFER = ROOT / "spice" / "buf.spice"

# regulator design values (spice/reg.spice): vreg = V0 + G x vctrl, V0 rising with temperature
V0_27C = 0.39
V0_SLOPE = 0.75e-3
GAIN = 1.1
VCTRL_TOP = 0.95

# band 7 runs below 3 GHz at the top of the window at every corner
HIGHEST = 3e9
POINTS_PER_CYCLE = 25
SETTLE = 30e-9
WINDOW = 20e-9


def vreg_top(temperature):
    return V0_27C + V0_SLOPE * (temperature - 27.0) + GAIN * VCTRL_TOP


def check_netlist():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text().lower()
    if not re.search(r"^\s*\.subckt\s+ring\s", text, re.MULTILINE):
        raise spice.SimulationError("$SIGNOFF_NETLIST holds no subcircuit for ring")


def deck(vdd, vreg):
    step = 1 / (POINTS_PER_CYCLE * HIGHEST)
    return f"""drawn ring, band 7 at the top of the supply window
{spice.signoff_includes()}.include {STANDARD_CELLS}
.include {BUFFER}

* the regulator's output as an ideal source, booked apart from the buffer
Vreg vreg 0 {vreg:.4f}
Vdd_clk vdd_clk 0 {vdd}
Vbench vbench 0 {vdd}
Vband0 band0 0 {vdd}
Vband1 band1 0 {vdd}
Vband2 band2 0 {vdd}

xring vreg 0 band0 band1 band2 rout ring
xbuf vdd_clk 0 vdd_clk rout clk_hs clk_out buf

* loads as in the loop: presc23 and div8 on clk_hs, the clock root on clk_out
Cclk_hs_estimate clk_hs 0 16f
xroot clk_out 0 0 vbench vbench root_out sky130_fd_sc_hd__clkbuf_16
Croot_wire clk_out 0 50f
Ccw_vreg vreg 0 4f
Ccw_rout rout 0 1f
Ccw_clk_hs clk_hs 0 6f

.ic v(rout)=0
.options method=trap
.tran {step / 4:.3g} {SETTLE + WINDOW:.4g} 0 {step:.3g}
.control
set filetype=binary
save v(clk_hs) v(rout) i(vreg)
run
write drawn.raw
.endc
.end
"""


def main():
    spice.signoff_includes()
    check_netlist()
    folder = spice.work_folder()
    cpu_start = spice.child_cpu_seconds()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    vreg = vreg_top(temperature)

    spice.run(deck(vdd, vreg), folder, "drawn")
    waves = spice.read_raw(folder / "drawn.raw")
    time = waves["time"]
    inside = (time >= SETTLE) & (time <= SETTLE + WINDOW)
    edges = measure.crossings(time[inside], waves["v(clk_hs)"][inside], vdd / 2)
    if edges.size < 5:
        raise spice.SimulationError(f"{edges.size} clk_hs edges in the window: the ring is not running")
    ring_edges = measure.crossings(time[inside], waves["v(rout)"][inside], vreg / 2)
    frequency = measure.mean_frequency(edges)
    ring_frequency = measure.mean_frequency(ring_edges)
    if abs(frequency / ring_frequency - 1) > 0.01:
        raise spice.SimulationError(f"clk_hs runs at {frequency / 1e6:.1f} MHz and the ring at "
                                    f"{ring_frequency / 1e6:.1f} MHz: the buffer misses edges")
    current = -measure.mean_power(time, waves["i(vreg)"], 1.0, edges[0], edges[-1])

    figures = {
        "f_high_mhz": frequency / 1e6,
        "vreg_top_v": vreg,
        "ring_current_ma": current * 1e3,
        "cpu_min": (spice.child_cpu_seconds() - cpu_start) / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        sys.exit(f"ring_drawn: {error}")
