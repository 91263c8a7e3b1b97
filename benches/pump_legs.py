#!/usr/bin/env python3
"""Pump legs against their binary weights, the boost ratio, and the filter's R in acquisition."""

import importlib.util
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import lock, spice  # noqa: E402

LEGS = 6
BOOST = 4
BOOST_CODES = (8, 16, 32)
# over the window, at the highest boosted code
BOOST_WINDOW_CODE = 32
WINDOW = (0.55, 0.95)
WINDOW_STEP = 0.1
FILTER_STEP = 0.01
# acq falls with a logic edge once both plates have settled with it high
RELEASE_AT = 20e-9
RELEASE_EDGE = 100e-12
RELEASE_SETTLE = 200e-9
# unit current against temperature and supply, at one code
UNIT_CODE = 30
UNIT_TEMPERATURES = {"cold": -40, "room": 27, "hot": 125}
UNIT_SUPPLIES = {"low": 1.71, "high": 1.89}


def load_decks():
    spec = importlib.util.spec_from_file_location("model_decks", ROOT / "benches" / "model" / "decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def weight_errors(legs):
    """Each leg's departure from its binary weight, as a fraction.

    A leg's current is its single-bit code's less code 0's. The unit is the six legs'
    sum over 63, so a wrong leg shows in its own error and, less, in every other.
    """
    if len(legs) != LEGS:
        raise ValueError(f"{len(legs)} legs given, {LEGS} expected")
    unit = sum(legs) / (2 ** LEGS - 1)
    if not unit > 0:
        raise ValueError(f"the legs sum to {sum(legs):.3g} A, not a positive current")
    return [leg / (unit * 2 ** bit) - 1 for bit, leg in enumerate(legs)]


def figures(pump):
    found = {}
    worst = 0.0
    for side in ("up", "down"):
        legs = pump[f"{side}_legs_a"]
        errors = weight_errors(legs)
        found[f"{side}_unit_ua"] = sum(legs) / (2 ** LEGS - 1) * 1e6
        for bit, (leg, error) in enumerate(zip(legs, errors)):
            found[f"{side}_leg{bit}_ua"] = leg * 1e6
            found[f"{side}_leg{bit}_err_pct"] = error * 100
        worst = max(worst, max(abs(error) for error in errors))
    found["weight_err_pct"] = worst * 100
    return found


def boost_deck(vdd, vmid, codes=BOOST_CODES):
    """Up and down at vmid at each code, boost low and high, and the boosted window sweep."""
    steps = []
    for code in codes:
        steps.append("\n".join(f"alter Vcode{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(6)))
        for boost in (0, 1):
            steps.append(f"alter Vboost dc = {vdd * boost}")
            for side, (up, dn) in (("up", (vdd, 0)), ("down", (0, vdd))):
                steps.append(f"""alter Vup dc = {up}
alter Vupb dc = {vdd - up}
alter Vdn dc = {dn}
alter Vdnb dc = {vdd - dn}
op
let current = abs(i(Vout))
echo "{side}_{code}_{boost} = $&current\"""")
    steps.append("\n".join(f"alter Vcode{bit} dc = {vdd * ((BOOST_WINDOW_CODE >> bit) & 1)}" for bit in range(6)))
    steps.append(f"alter Vboost dc = {vdd}")
    for side, (up, dn) in (("up", (vdd, 0)), ("down", (0, vdd))):
        steps.append(f"""alter Vup dc = {up}
alter Vupb dc = {vdd - up}
alter Vdn dc = {dn}
alter Vdnb dc = {vdd - dn}
dc Vout {WINDOW[0]} {WINDOW[1] + 0.001} {WINDOW_STEP}
let {side}_sweep = abs(i(Vout))
set {side}_plot = $curplot""")
    code_lines = "\n".join(f"Vcode{bit} code{bit}_drive 0 0\nRcode{bit} code{bit}_drive code{bit} 100"
                            for bit in range(6))
    return f"""pump boost ratio
{spice.signoff_includes()}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcal cal 0 0
Vboost boost_drive 0 0
Rboost boost_drive boost 100
xbias vdd 0 en ib_cp ib_reg ib_buf bias
Vib_reg vdd ib_reg 0
Vib_buf vdd ib_buf 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
{code_lines}
xcp vdd 0 up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 cal boost out cp
Vout out 0 {vmid}
.control
{chr(10).join(steps)}
let up_sweep = {{$up_plot}}.up_sweep
let window = vecmax(abs(up_sweep - down_sweep)/(0.5*(up_sweep + down_sweep)))*100
echo "boost_window_mismatch = $&window"
.endc
.end
"""


def boost_figures(values, codes=BOOST_CODES):
    """Boosted current over the normal one at each code and side, and the worst departure from BOOST."""
    found = {}
    worst = 0.0
    for code in codes:
        for side in ("up", "down"):
            normal, boosted = values[f"{side}_{code}_0"], values[f"{side}_{code}_1"]
            if not normal > 0:
                raise ValueError(f"code {code} gives no {side} current without boost")
            ratio = boosted / normal
            found[f"boost_{side}{code}_ratio"] = ratio
            worst = max(worst, abs(ratio / BOOST - 1))
    found["boost_ratio_err_pct"] = worst * 100
    found[f"boost_window_mismatch{BOOST_WINDOW_CODE}_pct"] = values["boost_window_mismatch"]
    return found


def filter_deck(vdd, vmid):
    """R of the filter from vctrl to nr, 10 mV across it, over the window with acq low and high."""
    return f"""filter resistance in acquisition
{spice.signoff_includes()}
Vdd vdd 0 {vdd}
Vacq acq 0 0
Vtop vctrl 0 {vmid}
Efollow top_copy 0 vctrl 0 1
Vacross top_copy nr {FILTER_STEP}
xlf vctrl nr 0 acq vdd lf
.control
dc Vtop {WINDOW[0]} {WINDOW[1] + 0.001} {WINDOW_STEP}
let r_normal = abs({FILTER_STEP}/i(Vacross))
set normal_plot = $curplot
alter Vacq dc = {vdd}
dc Vtop {WINDOW[0]} {WINDOW[1] + 0.001} {WINDOW_STEP}
let r_acq = abs({FILTER_STEP}/i(Vacross))
let r_normal = {{$normal_plot}}.r_normal
let error = vecmax(abs(r_acq/(r_normal/2) - 1))*100
let r_acq_low = r_acq[0]
let r_acq_high = r_acq[length(r_acq) - 1]
let r_mid = r_normal[2]
echo "r_ohm = $&r_mid"
echo "r_acq_low_ohm = $&r_acq_low"
echo "r_acq_high_ohm = $&r_acq_high"
echo "r_acq_err_pct = $&error"
.endc
.end
"""


def release_deck(vdd, vmid):
    """Charge that the acquisition switch leaves on the filter as acq falls, plates floating."""
    return f"""acquisition switch release
{spice.signoff_includes()}
Vacq acq_drive 0 pwl(0 {vdd} {RELEASE_AT:.3e} {vdd} {RELEASE_AT + RELEASE_EDGE:.3e} 0)
Racq acq_drive acq 100
Vdd vdd 0 {vdd}
xlf vctrl nr 0 acq vdd lf
.ic v(vctrl)={vmid} v(nr)={vmid}
.options method=trap
.control
tran 0.1n {RELEASE_AT + RELEASE_SETTLE:.3e} 0 0.5n
meas tran before_nr find v(nr) at={RELEASE_AT - 1e-9:.3e}
meas tran before_top find v(vctrl) at={RELEASE_AT - 1e-9:.3e}
let last = length(time) - 1
let after = {lock.C1}*(v(nr)[last] - before_nr) + {lock.C2}*(v(vctrl)[last] - before_top)
let release = after*1e15
echo "acq_release_fc = $&release"
.endc
.end
"""


def unit_deck(vdd, vmid, temp, temperatures=UNIT_TEMPERATURES, supplies=UNIT_SUPPLIES, code=UNIT_CODE):
    """Up and down at one code and the filter's R, at each temperature on vdd, then at each supply
    on the corner's own temperature."""
    cases = [(name, at, vdd) for name, at in temperatures.items()]
    cases += [(name, temp, supply) for name, supply in supplies.items()]
    steps = []
    for name, at, supply in cases:
        steps.append(f"option temp={at}")
        steps.append(f"alter Vdd dc = {supply}")
        for side, (up, dn) in (("up", (supply, 0)), ("down", (0, supply))):
            steps.append("\n".join(f"alter Vcode{bit} dc = {supply * ((code >> bit) & 1)}" for bit in range(6)))
            steps.append(f"""alter Vup dc = {up}
alter Vupb dc = {supply - up}
alter Vdn dc = {dn}
alter Vdnb dc = {supply - dn}
op
let current = abs(i(Vout))
let resistance = abs({FILTER_STEP}/i(Vacross))
echo "{side}_{name} = $&current\"""")
        steps.append(f'echo "r_{name} = $&resistance"')
    code_lines = "\n".join(f"Vcode{bit} code{bit} 0 0" for bit in range(6))
    return f"""pump unit against temperature and supply
{spice.signoff_includes()}
Vdd vdd 0 {vdd}
Vcal cal 0 0
Vboost boost 0 0
xbias vdd 0 vdd ib_cp ib_reg ib_buf bias
Vib_reg vdd ib_reg 0
Vib_buf vdd ib_buf 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
{code_lines}
xcp vdd 0 up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 cal boost out cp
Vout out 0 {vmid}
Vtop vctrl 0 {vmid}
Efollow top_copy 0 vctrl 0 1
Vacross top_copy nr {FILTER_STEP}
xlf vctrl nr 0 vss_acq vdd lf
Vacq vss_acq 0 0
.control
{chr(10).join(steps)}
.endc
.end
"""


def log_tempco(first_temp, first_value, second_temp, second_value):
    """Temperature coefficient (1/K) of a quantity from its values at two temperatures, logarithmic.

    The same in either order: ln(value ratio) over the temperature difference.
    """
    values = (first_temp, first_value, second_temp, second_value)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"temperatures and values must be finite numbers, not {values}")
    if not (first_value > 0 and second_value > 0):
        raise ValueError(f"values must be positive, not {first_value:g} and {second_value:g}")
    if first_temp == second_temp:
        raise ValueError(f"both values are at {first_temp:g} C")
    return math.log(second_value / first_value) / (second_temp - first_temp)


def unit_figures(values, temperatures=UNIT_TEMPERATURES, supplies=UNIT_SUPPLIES, code=UNIT_CODE):
    """Unit current at each temperature and supply, the coefficient of unit x R from the coldest to
    the hottest, and the unit's change from the lowest supply to the highest."""
    units = {}
    for name in list(temperatures) + list(supplies):
        up, down = values[f"up_{name}"], values[f"down_{name}"]
        if not (up > 0 and down > 0):
            raise ValueError(f"no pump current at {name}: up {up:g} A, down {down:g} A")
        units[name] = (up + down) / 2 / code
    found = {f"unit_{name}_ua": unit * 1e6 for name, unit in units.items()}
    for name in temperatures:
        found[f"r_{name}_ohm"] = values[f"r_{name}"]
    cold = min(temperatures, key=temperatures.get)
    hot = max(temperatures, key=temperatures.get)
    found["unit_tempco_ppm_k"] = 1e6 * log_tempco(
        temperatures[cold], units[cold], temperatures[hot], units[hot])
    found["unit_r_tempco_ppm_k"] = 1e6 * log_tempco(
        temperatures[cold], units[cold] * values[f"r_{cold}"], temperatures[hot], units[hot] * values[f"r_{hot}"])
    low = min(supplies, key=supplies.get)
    high = max(supplies, key=supplies.get)
    found["unit_vdd_change_pct"] = (units[high] / units[low] - 1) * 100
    return found


def main():
    started = spice.child_cpu_seconds()
    decks = load_decks()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = spice.work_folder() / "pump"
    log = spice.run(decks.pump_deck(vdd), folder, "pump")
    result = figures(decks.read_pump(folder, log))
    result["vctrl_v"] = decks.VMID
    log = spice.run(boost_deck(vdd, decks.VMID), spice.work_folder() / "boost", "boost")
    names = [f"{side}_{code}_{boost}" for code in BOOST_CODES for boost in (0, 1) for side in ("up", "down")]
    result.update(boost_figures(spice.echoed(log, names + ["boost_window_mismatch"])))
    log = spice.run(filter_deck(vdd, decks.VMID), spice.work_folder() / "filter", "filter")
    result.update(spice.echoed(log, ("r_ohm", "r_acq_low_ohm", "r_acq_high_ohm", "r_acq_err_pct")))
    log = spice.run(release_deck(vdd, decks.VMID), spice.work_folder() / "release", "release")
    result.update(spice.echoed(log, ("acq_release_fc",)))
    log = spice.run(unit_deck(vdd, decks.VMID, float(os.environ["SIGNOFF_TEMP"])), spice.work_folder() / "unit", "unit")
    names = [f"{side}_{name}" for name in list(UNIT_TEMPERATURES) + list(UNIT_SUPPLIES) for side in ("up", "down")]
    names += [f"r_{name}" for name in UNIT_TEMPERATURES]
    result.update(unit_figures(spice.echoed(log, names)))
    result["cpu_s"] = spice.child_cpu_seconds() - started
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"pump_legs bench failed: {error}", file=sys.stderr)
        sys.exit(1)
