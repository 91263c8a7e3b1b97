"""Block decks that feed the loop model, and their readers."""

import os
from pathlib import Path

import numpy as np

from measurement import measure, spice

STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PUMP_POINTS = (0.45, 0.6, 0.75, 0.9, 1.05)
PUMP_LEG_CODES = (0, 1, 2, 4, 8, 16, 32)
VMID = 0.75
REGULATOR_POINTS = (0.55, 0.75, 0.95)
REGULATOR_STEP = 0.02
# ring stand-in on vreg: 0.7 mA at 1.05 V (the ring at 900 MHz, ring bench) and its capacitance
RING_LOAD_OHM = 1500
RING_LOAD_F = 200e-15
FILTER_PROBE_HZ = 1e6
# vctrl levels of the acquisition switch's resistance; the model takes vmid's
FILTER_ACQ_POINTS = (0.55, 0.75, 0.95)
# acq falls here, and the plates have equalised this long after
RELEASE_AT = 20e-9
RELEASE_SETTLE = 200e-9
# a typical stored code, for the boost ratio
BOOST_CODE = 20
REFERENCE_PERIOD = 20e-9
# warm-up, aligned, ref 4 ns ahead, aligned, fb 4 ns ahead, aligned
PFD_OFFSETS = (0.0, 0.0, 4e-9, 0.0, -4e-9, 0.0)


def static_levels(vdd, levels):
    """DC control levels behind 100 ohm, as register outputs."""
    lines = []
    for name, bit in levels.items():
        lines.append(f"V{name} {name}_drive 0 {vdd * bit}")
        lines.append(f"R{name} {name}_drive {name} 100")
    return "\n".join(lines)


def bias_lines():
    """Bias block with the users the deck does not hold standing in as 0 V sources."""
    return "xbias vdd 0 en ib_cp ib_reg ib_buf bias\nVib_buf vdd ib_buf 0"


# filter

def filter_deck(vdd, points=FILTER_ACQ_POINTS):
    """One AC point into vctrl with acq low at vmid, then with acq high at each of points.

    vctrl is held at its level, because the acquisition switch's resistance follows
    its source voltage.
    """
    runs = [(0, VMID)] + [(1, point) for point in points]
    steps = []
    for index, (acq, level) in enumerate(runs):
        steps.append(f"""alter Vacq dc = {vdd * acq}
alter Vlevel dc = {level}
ac lin 1 {FILTER_PROBE_HZ} {FILTER_PROBE_HZ}
let top_re = real(v(vctrl))
let top_im = imag(v(vctrl))
let inner_re = real(v(nr))
let inner_im = imag(v(nr))
echo "top_re_{index} = $&top_re"
echo "top_im_{index} = $&top_im"
echo "inner_re_{index} = $&inner_re"
echo "inner_im_{index} = $&inner_im\"""")
    return f"""loop filter impedance, acq low and high
{spice.signoff_includes()}
Iprobe 0 vctrl dc 0 ac 1
* The level reaches vctrl through 1 kH, which is open at the AC point; a resistor
* large enough for that let the devices' leakage pull vctrl to 0.07 V.
Ldc vctrl level 1e3
Vlevel level 0 {VMID}
Vacq acq 0 0
Vsupply vdd 0 {vdd}
xlf vctrl nr 0 acq vdd lf
.control
{chr(10).join(steps)}
.endc
.end
""", runs


def read_filter(log, runs):
    """(top, inner) voltages of each run, in the order of filter_deck's runs."""
    names = [f"{part}_{index}" for index in range(len(runs))
             for part in ("top_re", "top_im", "inner_re", "inner_im")]
    values = spice.echoed(log, names)
    return [(complex(values[f"top_re_{index}"], values[f"top_im_{index}"]),
             complex(values[f"inner_re_{index}"], values[f"inner_im_{index}"])) for index in range(len(runs))]



def release_deck(vdd, release_at=RELEASE_AT, settle=RELEASE_SETTLE):
    """acq falls with a logic edge, both plates floating at vmid; v(nr) and v(vctrl) before and after."""
    return f"""acquisition switch release
{spice.signoff_includes()}
Vsupply vdd 0 {vdd}
Vacq acq_drive 0 pwl(0 {vdd} {release_at:.3e} {vdd} {release_at + 100e-12:.3e} 0)
Racq acq_drive acq 100
xlf vctrl nr 0 acq vdd lf
.ic v(vctrl)={VMID} v(nr)={VMID}
.options method=trap
.control
tran 0.1n {release_at + settle:.3e} 0 0.5n
meas tran nr_before find v(nr) at={release_at - 1e-9:.3e}
meas tran top_before find v(vctrl) at={release_at - 1e-9:.3e}
let last = length(time) - 1
let nr_after = v(nr)[last]
let top_after = v(vctrl)[last]
echo "nr_before = $&nr_before"
echo "top_before = $&top_before"
echo "nr_after = $&nr_after"
echo "top_after = $&top_after"
.endc
.end
"""


def read_release(log, c1, c2):
    """Charge (C) that the falling acq leaves on the filter, from both plates' moves."""
    values = spice.echoed(log, ("nr_before", "top_before", "nr_after", "top_after"))
    if abs(values["nr_after"] - values["top_after"]) > 1e-4:
        raise spice.SimulationError("the plates had not settled together after the release")
    return c1 * (values["nr_after"] - values["nr_before"]) + c2 * (values["top_after"] - values["top_before"])

# pump

def pump_deck(vdd, points=PUMP_POINTS, boost=False):
    """Each leg's up and down current at vmid, and code 63's over vctrl; bias block included.
    With boost set, BOOST_CODE's up and down follow with boost low and high.

    Every operating point of the pump takes about 0.9 s (each falls back on gmin
    stepping), so the 64 codes are composed from the six legs, and their shape in
    vctrl comes from code 63.
    """
    levels = {"en": 1, "cal": 0, "boost": 0}
    code_lines = "\n".join(f"Vcode{bit} code{bit}_drive 0 0\nRcode{bit} code{bit}_drive code{bit} 100"
                           for bit in range(6))
    steps = []
    for code in PUMP_LEG_CODES:
        steps.append("\n".join(f"alter Vcode{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(6)))
        for side, (up, dn) in (("up", (vdd, 0)), ("down", (0, vdd))):
            steps.append(f"""alter Vup dc = {up}
alter Vupb dc = {vdd - up}
alter Vdn dc = {dn}
alter Vdnb dc = {vdd - dn}
op
let current = i(Vout)
echo "{side}_{code} = $&current\"""")
    steps.append("\n".join(f"alter Vcode{bit} dc = {vdd}" for bit in range(6)))
    for side, (up, dn) in (("up", (vdd, 0)), ("down", (0, vdd))):
        steps.append(f"""alter Vup dc = {up}
alter Vupb dc = {vdd - up}
alter Vdn dc = {dn}
alter Vdnb dc = {vdd - dn}
dc Vout {points[0]} {points[-1] + 0.001} {points[1] - points[0]:.4g}
wrdata pump_{side}.txt i(Vout)""")
    if boost:
        steps += boost_steps(vdd)
    return f"""pump currents per leg
{spice.signoff_includes()}
Vdd vdd 0 {vdd}
{static_levels(vdd, levels)}
{bias_lines()}
Vib_reg vdd ib_reg 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
{code_lines}
xcp vdd 0 up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 cal boost out cp
Vout out 0 {VMID}
.control
set wr_singlescale
alter Vout dc = {VMID}
{chr(10).join(steps)}
.endc
.end
"""


def read_pump(folder, log, points=PUMP_POINTS):
    """(vctrl, up[code][point], down[code][point]) composed from the legs; up is into out.

    A code's current at vmid is the idle current plus each set leg's own; code 63's
    sweep, normalised at vmid, gives every code's shape in vctrl.
    """
    names = [f"{side}_{code}" for code in PUMP_LEG_CODES for side in ("up", "down")]
    values = spice.echoed(log, names)
    result = {"vctrl": list(points)}
    for side, sign in (("up", 1), ("down", -1)):
        data = np.loadtxt(Path(folder) / f"pump_{side}.txt")
        if data.ndim != 2 or data.shape[0] != len(points) or not np.allclose(data[:, 0], points, atol=1e-6):
            raise spice.SimulationError(f"pump_{side}.txt does not hold the {len(points)} vctrl points")
        sweep = sign * data[:, 1]
        shape = sweep / np.interp(VMID, points, sweep)
        idle = sign * values[f"{side}_0"]
        legs = [sign * values[f"{side}_{1 << bit}"] - idle for bit in range(6)]
        at_vmid = [idle + sum(legs[bit] for bit in range(6) if (code >> bit) & 1) for code in range(64)]
        result[f"{side}_a"] = [list(level * shape) for level in at_vmid]
        result[f"{side}_legs_a"] = legs
        result[f"{side}_63_a"] = list(sweep)
    return result


def boost_steps(vdd):
    """BOOST_CODE's up and down at vmid, boost low then high."""
    steps = ["\n".join(f"alter Vcode{bit} dc = {vdd * ((BOOST_CODE >> bit) & 1)}" for bit in range(6))]
    for boost in (0, 1):
        steps.append(f"alter Vboost dc = {vdd * boost}")
        for side, (up, dn) in (("up", (vdd, 0)), ("down", (0, vdd))):
            steps.append(f"""alter Vup dc = {up}
alter Vupb dc = {vdd - up}
alter Vdn dc = {dn}
alter Vdnb dc = {vdd - dn}
op
let current = i(Vout)
echo "{side}_boost{boost} = $&current\"""")
    return steps


def read_boost(log):
    """Boosted over normal current at BOOST_CODE: each side's, and the mean's for the model."""
    names = [f"{side}_boost{boost}" for side in ("up", "down") for boost in (0, 1)]
    values = spice.echoed(log, names)
    normal = {side: sign * values[f"{side}_boost0"] for side, sign in (("up", 1), ("down", -1))}
    boosted = {side: sign * values[f"{side}_boost1"] for side, sign in (("up", 1), ("down", -1))}
    if not all(current > 0 for current in (*normal.values(), *boosted.values())):
        raise spice.SimulationError(f"code {BOOST_CODE} gives no current on one side, boosted or not")
    return {"boost_up_ratio": boosted["up"] / normal["up"], "boost_down_ratio": boosted["down"] / normal["down"],
            "boost_ratio": sum(boosted.values()) / sum(normal.values()), "boost_code": BOOST_CODE}


# regulator

def regulator_deck(vdd, point, before=20e-9, after=100e-9):
    """A small vctrl step at one window point, ring stand-in on vreg, bias block on ib."""
    step = REGULATOR_STEP
    return f"""regulator step at {point} V
{spice.signoff_includes()}
Vdd vdd 0 {vdd}
{static_levels(vdd, {"en": 1})}
{bias_lines()}
Vib_cp vdd ib_cp 0
Vctrl vctrl 0 pwl(0 {point} {before} {point} {before + 50e-12} {point + step})
xreg vdd 0 en vctrl vreg ib_reg reg
Rring vreg 0 {RING_LOAD_OHM}
Cring vreg 0 {RING_LOAD_F}
.options method=trap
.control
tran 20p {before + after + 0.37e-9:.6g} 0 25p
write regulator.raw v(vreg)
.endc
.end
""", before + 25e-12


def read_regulator(folder):
    waves = spice.read_raw(Path(folder) / "regulator.raw")
    return waves["time"], waves["v(vreg)"]


# detector

def pfd_deck(vdd, offsets=PFD_OFFSETS):
    """ref and fb through kit inverters, fb offset by a set amount in each cycle."""
    period = REFERENCE_PERIOD
    start = 5e-9
    edge = 50e-12
    high = period / 2

    def pulse_train(times):
        points = [(0.0, vdd)]
        for time in times:
            points += [(time, vdd), (time + edge, 0.0), (time + high, 0.0), (time + high + edge, vdd)]
        return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)

    ref_times = [start + k * period for k in range(len(offsets))]
    fb_times = [t + offset for t, offset in zip(ref_times, offsets)]
    stop = ref_times[-1] + period
    return f"""detector reset and wide
{spice.signoff_includes()}.include {STANDARD_CELLS}
Vbench vdd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vref ref_source 0 pwl({pulse_train(ref_times)})
Vfb fb_source 0 pwl({pulse_train(fb_times)})
Xref_driver ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Xfb_driver fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
Xdut vdd_pfd 0 ref fb up upb dn dnb wide pfd
Cpump_gate_up up 0 10f
Cpump_gate_upb upb 0 10f
Cpump_gate_dn dn 0 10f
Cpump_gate_dnb dnb 0 10f
Cdetector_flop wide 0 2f
.options method=trap
.control
tran 2p {stop:.6g} 0 25p
write pfd.raw v(ref) v(fb) v(up) v(dn) v(wide) v(xdut.seen)
.endc
.end
"""


def pulses(time, wave, level):
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return np.array(pairs)


def read_pfd(folder, vdd, offsets=PFD_OFFSETS):
    """Reset width (mean of up and dn in the aligned cycles) and the pulse length that sets wide.

    The long-pulse latch (seen) rises once the ramp timer has run its threshold from
    the start of a pump pulse; that time less the reset width is the offset beyond
    which a cycle counts as wide. Returns (reset, wide with ref ahead, wide with fb ahead).

    An output that stays below half supply in an aligned cycle counts as zero width
    there, because a reset too short to pass the output stages leaves no pulse at all.
    The leading pulse of each long cycle must still be there, to show that the
    outputs switch.
    """
    waves = spice.read_raw(Path(folder) / "pfd.raw")
    t = waves["time"]
    up = pulses(t, waves["v(up)"], vdd / 2)
    dn = pulses(t, waves["v(dn)"], vdd / 2)
    seen = measure.crossings(t, waves["v(xdut.seen)"], vdd / 2, "rise")
    period = REFERENCE_PERIOD
    start = 5e-9
    widths = []
    ramp = {}
    for k, offset in enumerate(offsets):
        lo, hi = start + k * period - period / 2, start + (k + 1) * period - period / 2
        cycle_up = up[(up[:, 0] > lo) & (up[:, 0] < hi)] if up.size else up
        cycle_dn = dn[(dn[:, 0] > lo) & (dn[:, 0] < hi)] if dn.size else dn
        if len(cycle_up) > 1 or len(cycle_dn) > 1:
            raise spice.SimulationError(f"detector cycle {k}: {len(cycle_up)} up and {len(cycle_dn)} dn pulses")
        if offset == 0 and k > 0:
            widths += [pulse[0, 1] - pulse[0, 0] if len(pulse) else 0.0 for pulse in (cycle_up, cycle_dn)]
        if offset != 0:
            leading = cycle_up if offset > 0 else cycle_dn
            if len(leading) != 1:
                raise spice.SimulationError(f"detector cycle {k}: the leading input gave no pulse")
            leader = leading[0]
            trips = seen[(seen > leader[0]) & (seen < leader[1] + 0.2e-9)]
            if trips.size == 0:
                raise spice.SimulationError(f"detector cycle {k}: a {offset * 1e9:.1f} ns pulse did not set wide")
            ramp["up" if offset > 0 else "dn"] = trips[0] - leader[0]
    if not widths or len(ramp) != 2:
        raise spice.SimulationError("detector run lacks an aligned or a long cycle")
    reset = float(np.mean(widths))
    return reset, float(ramp["up"] - reset), float(ramp["dn"] - reset)


# divider

def divider_deck(vdd, n, fin=900e6):
    """presc23 and pcount at N from a kit inverter at fin; fb loaded by the detector."""
    p, s = n // 2, n % 2
    rise, fall = 250e-12, 30e-12
    bits = static_levels(vdd, {**{f"p{bit}": (p >> bit) & 1 for bit in range(4)}, "s": s})
    stop = 45e-9 + 2.2 * n / fin
    return f"""divider delay, N = {n}
{spice.signoff_includes()}.include {STANDARD_CELLS}
Vbench vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vsource clk_source 0 pulse(0 {vdd} 0 {rise} {fall} {0.5 / fin - rise / 2 - fall / 2} {1 / fin})
Xdriver clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
Cdiv8_in clk 0 5f
{bits}
Xprescaler vdd_div 0 clk mc pclk presc23
Xcounter vdd_div 0 pclk p0 p1 p2 p3 s mc fb pcount
Cpfd_fb fb 0 5f
.options method=trap
.control
tran 5p {stop:.6g} 0 20p
write divider{n}.raw v(clk) v(fb)
.endc
.end
"""


def read_divider(folder, vdd, n, fin=900e6):
    """fb period and the delay from the clk_hs edge that ends the count to fb."""
    waves = spice.read_raw(Path(folder) / f"divider{n}.raw")
    t = waves["time"]
    fb = measure.crossings(t, waves["v(fb)"], vdd / 2)
    clk = measure.crossings(t, waves["v(clk)"], vdd / 2)
    fb = fb[fb > 45e-9]
    if fb.size < 2:
        raise spice.SimulationError(f"divider N = {n}: fewer than two fb edges after 45 ns")
    period = float(np.mean(np.diff(fb)))
    if abs(period * fin - n) > 0.05:
        raise spice.SimulationError(f"divider N = {n}: fb period is {period * fin:.3f} input cycles")
    delays = [edge - clk[clk < edge][-1] for edge in fb]
    return period, float(np.mean(delays))


# window comparators

def vwin_deck(vdd, ramp_from=0.45, ramp_to=1.15, ramp=2e-6, hold=0.2e-6):
    """vctrl ramped slowly through the window behind the filter's R and C1; ref clocks the comparators."""
    period = REFERENCE_PERIOD
    edge = 50e-12
    stop = hold + ramp + 0.1e-6
    return f"""window thresholds
{spice.signoff_includes()}.include {STANDARD_CELLS}
Vbench vdd 0 {vdd}
Vvwin vdd_vwin 0 {vdd}
Vclk clk_source 0 pulse({vdd} 0 5n {edge} {edge} {period / 2 - edge} {period})
Xclk_driver clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
Ven en_source 0 0
Xen_driver en_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
Vctrl_source vctrl_source 0 pwl(0 {ramp_from} {hold} {ramp_from} {hold + ramp} {ramp_to})
Rfilter vctrl_source vctrl 10k
Cfilter vctrl 0 50p
Vset vset 0 0.75
Xdut vdd_vwin 0 en clk vctrl vset hi lo above vwin
Clogic_above above 0 2f
Clogic_hi hi 0 2f
Clogic_lo lo 0 2f
.ic v(vctrl)={ramp_from}
.options method=trap
.control
tran 10p {stop:.6g} 0 200p
write vwin.raw v(clk) v(vctrl) v(hi) v(lo)
.endc
.end
"""


def read_vwin(folder, vdd):
    """vctrl at the clock edge that first sets hi, and at the one that first clears lo."""
    waves = spice.read_raw(Path(folder) / "vwin.raw")
    t = waves["time"]
    clock = measure.crossings(t, waves["v(clk)"], vdd / 2)
    sampled = {}
    for node in ("hi", "lo"):
        sampled[node] = np.interp(clock + 5e-9, t, waves[f"v({node})"]) > vdd / 2
    vctrl = np.interp(clock, t, waves["v(vctrl)"])
    # the first edge can still show the latches' power-up state, so reading starts at the second
    sets = np.nonzero(sampled["hi"][1:])[0] + 1
    clears = np.nonzero(~sampled["lo"][1:])[0] + 1
    if sets.size == 0 or clears.size == 0 or sets[0] == 1 or clears[0] == 1:
        raise spice.SimulationError("window comparators did not change during the ramp")
    return float(vctrl[sets[0]]), float(vctrl[clears[0]])


# preset tap

# vset after a level change with drive low and nr on vset, 16 to 15 and back, so that
# every bit switches
VSET_LEVELS = (16, 15)
VSET_EDGES = (20e-9, 320e-9)
VSET_STOP = 620e-9
# The tap's value before and after a change is its mean over this much before the next
# edge. The idle driver can fall into a limit cycle after a level change that moves the
# tap by a few mV (preset of commit 68eb90f), so the tail is about one of its periods
# and its peak-to-peak is returned beside the time constant.
VSET_TAIL = 120e-9


def level_bits(level):
    if not 0 <= level <= 31:
        raise ValueError(f"level {level} outside 0 to 31")
    return [(level >> bit) & 1 for bit in range(5)]


def vset_waves(vdd, levels=VSET_LEVELS, edges=VSET_EDGES):
    """level0 to level4 sources: levels[0], levels[1] from edges[0], levels[0] again from edges[1]."""
    waves = {}
    for bit, (first, second) in enumerate(zip(*(level_bits(level) for level in levels))):
        points = [(0, first), (edges[0], first), (edges[0] + 0.1e-9, second),
                  (edges[1], second), (edges[1] + 0.1e-9, first)]
        waves[f"level{bit}"] = "pwl(" + " ".join(f"{t:.4g} {vdd * bit_value:g}" for t, bit_value in points) + ")"
    return waves


def vset_deck(instance, options, stop=VSET_STOP):
    """The preset leaf and its bias block as instance gives them, with the level bits stepping."""
    return f"""preset tap after a level change, drive low
{spice.signoff_includes()}{instance}
{options}
.control
set filetype=binary
tran 0.2n {stop:.4g} 0 0.2n
write vset.raw v(vset)
.endc
.end
"""


def read_vset(folder):
    waves = spice.read_raw(Path(folder) / "vset.raw")
    return waves["time"], waves["v(vset)"]


def vset_settling(time, vset, edges=VSET_EDGES, stop=VSET_STOP, tail=VSET_TAIL):
    """vset's time constant after a level change, the larger of the two changes, and the
    largest peak-to-peak in the tails: (tau, wobble).

    The time constant runs from the edge to vset's first crossing of 1 - 1/e of the
    way from its value before the change to its mean over the tail.
    """
    time = np.asarray(time, dtype=float)
    vset = np.asarray(vset, dtype=float)
    if time.shape != vset.shape or time.size < 10 or time[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError("the tap's run is short or malformed")
    if not np.all(np.isfinite(vset)):
        raise spice.SimulationError("the tap's run holds non-finite values")
    ends = list(edges[1:]) + [stop]
    initial = float(np.interp(edges[0], time, vset))
    taus, wobble = [], 0.0
    for edge, end in zip(edges, ends):
        window = (time >= end - tail) & (time <= end)
        if np.count_nonzero(window) < 3 or end - tail <= edge:
            raise spice.SimulationError(f"no tail of {tail * 1e9:g} ns after the edge at {edge * 1e9:g} ns")
        final = float(vset[window].mean())
        wobble = max(wobble, float(np.ptp(vset[window])))
        step = final - initial
        if abs(step) < 1e-3:
            raise spice.SimulationError(f"vset moved {step * 1e3:.3g} mV on the level change at {edge * 1e9:g} ns")
        span = (time >= edge) & (time <= end)
        reached = np.nonzero((vset[span] - initial) / step >= 1 - 1 / np.e)[0]
        if reached.size == 0:
            raise spice.SimulationError(f"vset never came 1 - 1/e of the way after {edge * 1e9:g} ns")
        taus.append(float(time[span][reached[0]] - edge))
        initial = final
    return max(taus), wobble
