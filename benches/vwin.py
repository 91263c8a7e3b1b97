#!/usr/bin/env python3
"""Input offset of the window block's above comparator on the preset leaf's vset, one mismatch sample."""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import lock, spice  # noqa: E402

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
# vset is the preset leaf's own tap, drive low, at the level nearest the window's middle
LEVEL = lock.preset_level(0.75)


def load_preset_bench():
    spec = importlib.util.spec_from_file_location("preset_bench", ROOT / "benches" / "preset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def deck(vdd, points=POINTS, span=SPAN, steps=STEPS, level=LEVEL):
    """Each point's search: one short transient a step, each from its own operating point.

    vctrl - vset is searched against vset's operating point with nr at vset, as the
    refresh holds it near the level, so the comparator's kick lands on the DAC's own
    node. The points name where nr starts before vset is found.
    """
    preset = load_preset_bench()
    searches = []
    for name, vctrl in points.items():
        # an operating point's vectors go with its plot, so vset is carried over in a variable
        searches.append(f"""alter Vctrl dc = {vctrl}
op
let start = v(vset)
set start_v = $&start
destroy all
alter Vctrl dc = $start_v
op
let settled = v(vset)
set vset_v = $&settled
destroy all
let vset_level = $vset_v
echo "{name}_vset_v = $&vset_level"
let low = {-span}
let high = {span}
let above_seen = 0
let below_seen = 0
let step = 0
while step < {steps}
  let trial = (low + high)/2
  let vctrl_trial = vset_level + trial
  alter Vctrl dc = $&vctrl_trial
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
    bits = lock.bits(level, 5)
    levels = "\n".join(f"Vlevel{bit} level{bit} 0 {vdd * value}" for bit, value in enumerate(bits))
    return f"""above comparator offset on the preset's vset
{spice.signoff_includes()}.include {STANDARD_CELLS}
Vbench vdd 0 {vdd}
Vvwin vdd_vwin 0 {vdd}
Vclk clk_source 0 pulse({vdd} 0 {CLOCK_AT:.3e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.4e} {PERIOD:.3e})
Xclk_driver clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Ven en_source 0 0
Xen_driver en_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* bias block and preset on the window's supply, drive low; nr is C1's plate, here a source
xbias vdd_vwin 0 en ib_cp ib_reg ib_buf bias
Vib_cp vdd_vwin ib_cp 0
Vib_reg vdd_vwin ib_reg 0
xpreset vdd_vwin 0 ib_buf drive {" ".join(f"level{bit}" for bit in range(5))} half vctrl vset preset
Vdrive drive 0 0
Vhalf half 0 0
{levels}
Ccw_vset vset 0 2f
Ccw_ib_buf ib_buf 0 3f
{preset.nodeset("", level)}
Vctrl vctrl 0 0.75

Xdut vdd_vwin 0 en clk vctrl vset hi lo above vwin
Clogic_hi hi 0 2f
Clogic_lo lo 0 2f
Clogic_above above 0 2f
.options method=trap
{preset.OPTIONS}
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


def level_vset(values, name="mid"):
    """vset of the preset's level, which a false operating point of the DAC would put far off."""
    key = f"{name}_vset_v"
    if key not in values:
        raise ValueError(f"the run printed no {key}")
    low, high = load_preset_bench().VSET_BELIEVABLE
    if not low < values[key] < high:
        raise ValueError(f"vset = {values[key]:.4g} V at level {LEVEL}, a false operating point")
    return values[key]


def main():
    started = spice.child_cpu_seconds()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.work_folder()
    log = spice.run(deck(vdd), folder, "above")
    values = spice.echoed(log, ())
    figures = offsets(values)
    figures["vset_v"] = level_vset(values)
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
