#!/usr/bin/env python3
"""Input offset of the window block's above comparator, one mismatch sample."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import spice  # noqa: E402

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# vctrl at the window's middle; the window's ends cost twice the CPU over again
POINTS = {"mid": 0.75}
# vctrl - vset searched over +-SPAN, halved STEPS times (0.08 mV at the end)
SPAN = 0.04
STEPS = 10
PERIOD = 20e-9
EDGE = 50e-12
# the clock rises at CLOCK_AT; above is read READ_AFTER later, before the clock falls
CLOCK_AT = 5e-9
READ_AFTER = 8e-9


def deck(vdd, points=POINTS, span=SPAN, steps=STEPS):
    """Each point's search: one short transient a step, each from its own operating point."""
    searches = []
    for name, vctrl in points.items():
        searches.append(f"""alter Vctrl dc = {vctrl}
let low = {-span}
let high = {span}
let above_seen = 0
let below_seen = 0
let step = 0
while step < {steps}
  let trial = (low + high)/2
  let level = {vctrl} - trial
  alter Vset dc = $&level
  tran 20p {CLOCK_AT + READ_AFTER + 1e-9:.3e} 0 100p
  meas tran decision find v(above) at={CLOCK_AT + READ_AFTER:.3e}
  if decision > {vdd / 2}
    let high = trial
    let above_seen = above_seen + 1
  else
    let low = trial
    let below_seen = below_seen + 1
  end
  destroy all
  let step = step + 1
end
let offset = (low + high)/2*1000
echo "{name}_offset_mv = $&offset"
echo "{name}_above_seen = $&above_seen"
echo "{name}_below_seen = $&below_seen\"""")
    return f"""above comparator offset
{spice.signoff_includes()}.include {STANDARD_CELLS}
Vbench vdd 0 {vdd}
Vvwin vdd_vwin 0 {vdd}
Vclk clk_source 0 pulse({vdd} 0 {CLOCK_AT:.3e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD:.3e})
Xclk_driver clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Ven en_source 0 0
Xen_driver en_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
Vctrl vctrl 0 0.75
Vset vset 0 0.75
Xdut vdd_vwin 0 en clk vctrl vset hi lo above vwin
Clogic_hi hi 0 2f
Clogic_lo lo 0 2f
Clogic_above above 0 2f
.options method=trap
.control
{chr(10).join(searches)}
.endc
.end
"""


def offsets(values, points=POINTS, span=SPAN):
    """Each point's offset in mV, once its search is shown to have found both decisions.

    A search that saw one decision only ran against an end of its span, so its
    figure is not the comparator's.
    """
    found = {}
    for name in points:
        for key in (f"{name}_offset_mv", f"{name}_above_seen", f"{name}_below_seen"):
            if key not in values:
                raise ValueError(f"the run printed no {key}")
        if values[f"{name}_above_seen"] < 1 or values[f"{name}_below_seen"] < 1:
            raise ValueError(f"at {points[name]} V the offset lies beyond +-{span * 1e3:.0f} mV")
        found[f"above_offset_{name}_mv"] = values[f"{name}_offset_mv"]
    return found


def main():
    started = spice.child_cpu_seconds()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.work_folder()
    log = spice.run(deck(vdd), folder, "above")
    figures = offsets(spice.echoed(log, ()))
    figures["above_offset_mv"] = figures["above_offset_mid_mv"]
    figures["cpu_s"] = spice.child_cpu_seconds() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"vwin bench failed: {error}", file=sys.stderr)
        sys.exit(1)
