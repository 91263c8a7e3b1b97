#!/usr/bin/env python3
"""Lock at N = 18 from the preset band, code and vctrl, on transistors."""

import importlib.util
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measurement import bands, lock, measure, spice  # noqa: E402

N = 18
P, S = 9, 0
FREF = 50e6
TREF = 1 / FREF
PHASE_ERROR = 2e-9
CHECK_OFFSET = 300e-12
LOCK_BOUND = 100e-12
TAIL_CYCLES = 20
CHECK_CYCLES = 10
SETTLING_CYCLES = 100
WHOLE_CYCLES = 90
DOMAINS = ("vdd", "vdd_reg", "vdd_clk", "vdd_mon")
# Shortest window the spur is read over, in reference cycles. Over ten cycles the fit
# resolves 5 MHz, and a timing error at 0.25 to 10 MHz that passes the drift limit
# reads 70 dB down or more. A shorter window would let the 100 ppm limit pass a
# carrier drifting faster than 10 ppm a cycle, twice what the power window allows.
SPUR_CYCLES = 10
# In-lock cycles after the power window, read by the spur alone. At ss the carrier
# still drifted 121 ppm over the power window's last ten cycles, when the window
# followed the late check; a hand run of the check deck with four more cycles found
# a window of 83 ppm.
STEADY_CYCLES = 4

# The ring is kicked at t = 0 with the pump code at 0 and the reference held low, so
# vctrl and C1 keep their preset while the regulator recovers from the ring's start.
# With the offset regulator the output frequency settles from about 3.5% high with a
# time constant near 35 ns at ss (20 ns at tt): at 135 ns it still fell 0.3 MHz in
# 15 ns at ss, and the check run that followed a 140 ns warm-up started 1077 ppm off.
WARM_UP = 250e-9
# output edges over this span before the last feedback edge give the free-running frequency
FREQUENCY_SPAN = 20e-9
# Reference cycles in lock between the pump code's write and the late check. A code
# write pulls the pump's dummy node off vctrl for about ten cycles (-3.3 fC a cycle
# at the fifth at ss), which, written just before the check, outweighed a 250 ps
# phase error; nine cycles fit in the warm-up after the ring has started.
LEAD_CYCLES = 9

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STANDARD_CELLS = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SETTLING_RUN = "settling run, behavioural oscillator and divider, transistor pfd cp lf vwin preset bias"


class LockFailure(RuntimeError):
    """A lock run whose check failed; figures and response are kept for printing."""

    def __init__(self, failures, figures, response):
        super().__init__("; ".join(failures))
        self.failures = failures
        self.figures = figures
        self.response = response


def load_ring_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def reference_source(vdd, edges):
    """Source behind the kit inverter that drives ref_clk: ref_clk rises at each edge.

    With no edges ref_clk is held low.
    """
    if not edges:
        return f"Vref ref_source 0 {vdd}"
    points = ["0", f"{vdd}"]
    for edge in edges:
        points += [f"{edge - 20e-12:.6e}", f"{vdd}", f"{edge + 20e-12:.6e}", "0",
                   f"{edge + TREF / 2 - 20e-12:.6e}", "0", f"{edge + TREF / 2 + 20e-12:.6e}", f"{vdd}"]
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return "Vref ref_source 0 pwl(" + "\n+ ".join(rows) + ")"


# settling run

def settling_deck(vdd, curve, controls, vpreset, tstop):
    """Transistor pfd, cp, lf, vwin and bias around a behavioural oscillator and divider.

    The oscillator is the band's measured tuning curve, vctrl to output frequency, with
    the regulator's DC transfer inside it; its phase is integrated against N x fref.
    """
    vctrl_points, frequencies = curve
    slope_low = (frequencies[1] - frequencies[0]) / (vctrl_points[1] - vctrl_points[0])
    slope_high = (frequencies[-1] - frequencies[-2]) / (vctrl_points[-1] - vctrl_points[-2])
    table = [(0.0, frequencies[0] - slope_low * vctrl_points[0])]
    table += list(zip(vctrl_points, frequencies))
    table.append((vdd, frequencies[-1] + slope_high * (vdd - vctrl_points[-1])))
    pairs = ", ".join(f"{v:.5f}, {f:.6e}" for v, f in table)
    fnom = N * FREF
    tref0 = 5e-9
    # the first feedback edge leaves the behavioural divider PHASE_ERROR after ref
    phase0 = N - (tref0 + PHASE_ERROR) * fnom
    return f"""smitick settling run
{spice.signoff_includes()}.include {STANDARD_CELLS}

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
{controls}

* reference and behavioural divider output, each through a kit buffer
Vref ref_source 0 pulse(0 {vdd} {tref0 - 20e-12} 40p 40p {TREF / 2 - 40e-12} {TREF})
xref_driver ref_source 0 0 vbench vbench ref_clk sky130_fd_sc_hd__buf_2
Bphase 0 dphase I=pwl(v(vctrl), {pairs}) - {fnom}
Cphase dphase 0 1
Bdivider fb_source 0 V={vdd}*(0.5+0.5*tanh(20*sin(2*pi*({fnom}*time+v(dphase)+{phase0})/{N})))
xfb_driver fb_source 0 0 vbench vbench fb sky130_fd_sc_hd__buf_2

* transistor detector, pump, filter, window comparators, preset and bias
xbias vdd 0 en ib_cp ib_reg ib_buf bias
Vib_reg vdd ib_reg 0
xpfd vdd 0 ref_clk fb up upb dn dnb wide pfd
xcp vdd 0 up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 cal boost vctrl cp
xlf vctrl nr 0 acq vdd lf
xvwin vdd 0 en ref_clk nr vset hi lo above vwin
xpreset vdd 0 ib_buf drive level0 level1 level2 level3 level4 half nr vset preset
Ccw_vctrl vctrl 0 3f
Ccw_fb fb 0 4f
Ccw_ref ref_clk 0 4f

.ic v(vctrl)={vpreset} v(nr)={vpreset} v(dphase)=0 v(xpfd.ramp)=0
.options method=trap klu
.tran 10p {tstop} 0 100p
.control
set filetype=binary
save v(ref_clk) v(fb) v(vctrl) v(dphase)
run
write settling.raw
.endc
.end
"""


def settling_figures(folder, vdd):
    waves = spice.read_raw(folder / "settling.raw")
    t = waves["time"]
    reference = measure.crossings(t, waves["v(ref_clk)"], vdd / 2)
    feedback = measure.crossings(t, waves["v(fb)"], vdd / 2)
    reference = reference[reference < t[-1] - TREF / 2]
    offsets = measure.phase_offsets(reference, feedback)
    tail = reference[-TAIL_CYCLES - 1:]
    frequency = measure.frequency_from_phase(t, waves["v(dphase)"], tail[0], tail[-1], N * FREF)
    figures = {
        "initial_phase_ps": offsets[0] * 1e12,
        "lock_phase_ps": measure.largest_magnitude(offsets[-TAIL_CYCLES:]) * 1e12,
        "lock_freq_ppm": abs(measure.ppm_error(frequency, N * FREF)),
        "settling_vctrl_final_v": float(np.interp(tail[-1], t, waves["v(vctrl)"])),
    }
    response = {"reference": reference, "offsets": offsets, "run": SETTLING_RUN}
    failures = []
    try:
        settled = measure.settle_time(reference, offsets, LOCK_BOUND)
    except ValueError:
        return figures, response, ["settling run: phase outside 100 ps at the last reference edge"]
    figures["settle_us"] = (settled - reference[0]) * 1e6
    after = int(np.sum(reference >= settled))
    if after < TAIL_CYCLES + 1:
        failures.append(f"settling run: settled with only {after} reference edges left, "
                        f"{TAIL_CYCLES + 1} needed")
    return figures, response, failures


# whole transistor deck

def transistor_deck(vdd, controls, vpreset, edges, tstop, name):
    return f"""smitick lock run, {name}
{spice.signoff_includes()}.include {ROOT / "spice" / "smitick_analog.spice"}
.include {STANDARD_CELLS}

* the IP's four domains
Vdd vdd 0 {vdd}
Vdd_reg vdd_reg 0 {vdd}
Vdd_clk vdd_clk 0 {vdd}
Vdd_mon vdd_mon 0 {vdd}

* bench supply: reference driver and the tile's clock root
Vbench vbench 0 {vdd}

* reference through a kit inverter
{reference_source(vdd, edges)}
xref_driver ref_source 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_2

{controls}

xpll vdd vdd_reg vdd_clk vdd_mon 0 en ref_clk p0 p1 p2 p3 s band0 band1 band2
+ code0 code1 code2 code3 code4 code5 cal boost acq drive level0 level1 level2 level3
+ level4 half mon_en strobe clk_out fb wide hi lo above edge
+ smitick_analog

* tile clock root
xroot clk_out 0 0 vbench vbench root_out sky130_fd_sc_hd__clkbuf_16
Croot_wire clk_out 0 50f

* The detector's ramp resistor (res_xhigh_po) lets the operating point settle on a
* false solution with the ramp near 180 V and 2.7 mA from vdd, so its capacitor starts empty.
.ic v(xpll.vctrl)={vpreset} v(xpll.nr)={vpreset} v(xpll.rout)=0 v(xpll.xpfd.ramp)=0
* KLU: a quarter less CPU than the default solver on this deck
* A 1e12 ohm shunt on every node lets gmin stepping find the operating point. Without
* it source stepping passes a singular matrix (vwin's tail floats) at tt, and at ff the
* fallback lands on a regulator stuck at 0.42 V. It leaks about 1.5 fC a us from the filter.
.options method=trap klu rshunt=1e12
.tran 5p {tstop} 0 20p
.control
set filetype=binary
save v(ref_clk) v(fb) v(clk_out) v(xpll.vctrl) v(xpll.nr) v(xpll.vreg)
+ i(vdd) i(vdd_reg) i(vdd_clk) i(vdd_mon) i(vbench)
run
write {name}.raw
.endc
.end
"""


def warm_up(folder, vdd, band_pins, vpreset, name):
    """The whole deck from the preset with the pump idle and no reference.

    Returns the feedback edges and the output frequency at the end of the warm-up.
    """
    controls = lock.control_sources(vdd, band_pins, 0, P, S, level=lock.preset_level(vpreset))
    spice.run(transistor_deck(vdd, controls, vpreset, [], WARM_UP, name), folder, name)
    waves = spice.read_raw(folder / f"{name}.raw")
    t = waves["time"]
    feedback = measure.crossings(t, waves["v(fb)"], vdd / 2)
    output = measure.crossings(t, waves["v(clk_out)"], vdd / 2)
    if feedback.size < 2:
        raise spice.SimulationError(f"{name}: the ring did not start in {WARM_UP * 1e9:.0f} ns")
    output = output[(output >= feedback[-1] - FREQUENCY_SPAN) & (output <= feedback[-1])]
    if output.size < 8:
        raise spice.SimulationError(f"{name}: the ring did not start in {WARM_UP * 1e9:.0f} ns")
    return feedback, measure.mean_frequency(output)


def clearing_edge(feedback):
    """A reference edge between the last two warm-up feedback edges.

    The reference is held low through the warm-up, so the detector's down side is
    left set by the feedback edges; this edge resets it before the pump code is written.
    """
    return feedback[-2] + TREF / 4


def transistor_job(folder, vdd, band_pins, code, vpreset, edges, name):
    """The whole deck: warm-up, clearing edge, pump code written, then the reference edges."""
    clear = edges[0]
    code_from = clear + 1e-9
    controls = lock.control_sources(vdd, band_pins, code, P, S, code_from=code_from,
                                    level=lock.preset_level(vpreset))
    tstop = edges[-1] + 2e-9
    return (transistor_deck(vdd, controls, vpreset, edges, tstop, name), folder, name), code_from


def read_transistor_run(folder, vdd, name, code_from):
    """Reference edges after the code write, offsets, output edges and counts.

    counts[k] is the number of output cycles between the feedback edges of
    reference edges k and k + 1.
    """
    waves = spice.read_raw(folder / f"{name}.raw")
    t = waves["time"]
    reference = measure.crossings(t, waves["v(ref_clk)"], vdd / 2)
    reference = reference[reference > code_from]
    feedback = measure.crossings(t, waves["v(fb)"], vdd / 2)
    output = measure.crossings(t, waves["v(clk_out)"], vdd / 2)
    offsets = measure.phase_offsets(reference, feedback)
    counts = measure.edges_between(output, reference + offsets)
    return waves, reference, offsets, output, counts


def net_charge(waves, start, stop):
    t = waves["time"]
    c1 = [np.interp(time, t, waves["v(xpll.nr)"]) for time in (start, stop)]
    c2 = [np.interp(time, t, waves["v(xpll.vctrl)"]) for time in (start, stop)]
    return lock.filter_charge(c1[0], c1[1], c2[0], c2[1])


def window_figures(waves, vdd, reference, offsets, output, prefix, first_cycle, spur_reference=None,
                   spur_offsets=None):
    """Power by domain between the first and last reference edge given, and the spur.

    The spur is read over the longest run of SPUR_CYCLES or more of the cycles of
    spur_reference (by default the power window's) whose carrier has settled; both
    start at the same edge, which first_cycle numbers in the run's count.
    """
    spur_reference = reference if spur_reference is None else spur_reference
    spur_offsets = offsets if spur_offsets is None else spur_offsets
    if spur_reference[0] != reference[0] or len(spur_offsets) != len(spur_reference):
        raise ValueError("the spur's cycles must start with the power window, an offset each")
    t = waves["time"]
    start, stop = reference[0], reference[-1]
    domains = {supply: measure.mean_power(t, -waves[f"i({supply})"], vdd, start, stop)
               for supply in DOMAINS}
    edges = output[(output >= start) & (output <= stop)]
    figures = {f"power_{supply}_mw": value * 1e3 for supply, value in domains.items()}
    figures["power_mw"] = sum(domains.values()) * 1e3
    figures["power_bench_mw"] = measure.mean_power(t, -waves["i(vbench)"], vdd, start, stop) * 1e3
    # the spur refuses a drifting carrier; with no settled window it is reported, not read
    try:
        # cycles past the power window count only while they too stay in lock
        if not lock.aligned(spur_offsets, LOCK_BOUND):
            raise ValueError("an offset over the spur's cycles exceeds 100 ps")
        spur, first, last, drift = measure.steady_spur(output, spur_reference, FREF, SPUR_CYCLES)
    except ValueError as error:
        print(f"{prefix}: spur not measured over reference edges {first_cycle} to "
              f"{first_cycle + spur_reference.size - 1} (marks counted from 0 there): {error}")
    else:
        figures["spur_below_carrier_db"] = spur
        figures[f"{prefix}_spur_first_cycle"] = first_cycle + first
        figures[f"{prefix}_spur_last_cycle"] = first_cycle + last
        figures[f"{prefix}_spur_drift_ppm"] = drift * 1e6
        print(f"{prefix}: spur read from reference edge {first_cycle + first} to {first_cycle + last} "
              f"({last - first} cycles), carrier drift {drift * 1e6:.0f} ppm")
    figures[f"{prefix}_window_cycles"] = reference.size - 1
    figures[f"{prefix}_window_phase_ps"] = measure.largest_magnitude(offsets) * 1e12
    figures[f"{prefix}_window_freq_ppm"] = abs(measure.ppm_error(measure.mean_frequency(edges), N * FREF))
    failures = []
    if not lock.aligned(offsets, LOCK_BOUND):
        failures.append(f"{prefix}: an offset in the power window exceeds 100 ps "
                        f"({figures[f'{prefix}_window_phase_ps']:.0f} ps)")
    return figures, failures


def check_edges(feedback):
    """Reference edges of the check run, from the feedback edges predicted at vlock.

    One edge clears the detector LEAD_CYCLES + 1 feedback edges before the warm-up's
    last, the pump code is written just after it, and the reference then sits on each
    feedback edge, so the loop runs in lock while the new legs settle. From the last
    predicted feedback edge the reference keeps a timeline of whole periods: twenty
    cycles in lock, over which power is read, and STEADY_CYCLES more, which the spur
    may also read. Late check: one cycle on, the reference steps 300 ps earlier, so
    the feedback starts 300 ps late, for ten judged cycles. Early check: the
    reference then steps back onto the timeline, so the feedback starts early by
    300 ps less what the late check left, for ten judged cycles.
    """
    if len(feedback) < LEAD_CYCLES + 3:
        raise spice.SimulationError(f"the warm-up gave {len(feedback)} feedback edges, "
                                    f"{LEAD_CYCLES + 3} needed for the check")
    clear = feedback[-LEAD_CYCLES - 2] + TREF / 4
    lead = feedback[-LEAD_CYCLES - 1:-1]
    _, late_start, early_start = check_marks()
    timeline = feedback[-1] + TREF * np.arange(early_start + CHECK_CYCLES + 1)
    late = timeline[late_start:early_start] - CHECK_OFFSET
    early = timeline[early_start:]
    return [clear] + list(lead) + list(timeline[:late_start]) + list(late) + list(early)


def check_marks():
    """Index, among the check run's reference edges after the cycles in lock, of the
    power window's last edge, the late check's first and the early check's first."""
    window_stop = TAIL_CYCLES
    late_start = window_stop + STEADY_CYCLES + 1
    early_start = late_start + CHECK_CYCLES + 1
    return window_stop, late_start, early_start


def check_job(folder, vdd, band_pins, code, vlock, feedback, name):
    """The whole deck at vlock with the reference from check_edges.

    Returns the job and the time just before the power window's first reference edge.
    """
    job, _ = transistor_job(folder, vdd, band_pins, code, vlock, check_edges(feedback), name)
    return job, feedback[-1] - TREF / 2


def check_figures(folder, vdd, start):
    waves, reference, offsets, output, counts = read_transistor_run(folder, vdd, "check", start)
    window_stop, late_start, early_start = check_marks()
    expected = early_start + CHECK_CYCLES + 1
    if reference.size != expected:
        raise spice.SimulationError(f"check run: {reference.size} reference edges, {expected} placed")
    figures, failures = {}, []
    # output frequency in lock over the warm-up's last 20 ns
    warm = output[(output >= start - FREQUENCY_SPAN) & (output <= start)]
    figures["check_freq_ppm"] = measure.ppm_error(measure.mean_frequency(warm), N * FREF)
    for name, first, side in (("late", late_start, 1), ("early", early_start, -1)):
        if np.sign(offsets[first]) != side:
            failures.append(f"{name} check: started {offsets[first] * 1e12:+.0f} ps, on the wrong side")
        last = first + CHECK_CYCLES
        charge = net_charge(waves, reference[first] - TREF / 2, reference[last - 1] + TREF / 2)
        judged = counts[first:last]
        figures.update({f"{name}_start_ps": offsets[first] * 1e12,
                        f"{name}_count_ok": int(np.sum(judged == N)),
                        f"{name}_count_cycles": int(judged.size),
                        f"{name}_charge_fc": charge * 1e15,
                        f"{name}_end_ps": offsets[last - 1] * 1e12})
        failures += [f"{name} check: {text}" for text in lock.judge_check(judged, N, offsets[first], charge)]
    window = slice(0, window_stop + 1)
    spur = slice(0, late_start)
    found, missed = window_figures(waves, vdd, reference[window], offsets[window], output, "check",
                                   0, reference[spur], offsets[spur])
    figures.update(found)
    return figures, failures + missed


def lock_runs(folder, vdd, preset, curve):
    """Settling run and the in-lock checks on the whole transistor deck.

    preset holds band, vctrl, code and kvco; curve is the preset band's (vctrl,
    frequency) tuning curve at this corner. Returns (figures, response) and raises
    LockFailure, carrying both, when a check fails.
    """
    folder = Path(folder)
    cpu_start = spice.child_cpu_seconds()
    ring = load_ring_bench()
    band_pins = ring.band_pins(preset["band"])
    code, vpreset, kvco = int(preset["code"]), float(preset["vctrl"]), float(preset["kvco"])
    figures = {"band": preset["band"], "code": code, "vctrl_preset_v": vpreset,
               "kvco_mhz_per_v": kvco / 1e6}

    # settling run beside the warm-up at the preset
    controls = lock.control_sources(vdd, band_pins, code, P, S, level=lock.preset_level(vpreset))
    tstop = 5e-9 + SETTLING_CYCLES * TREF
    settling = (settling_deck(vdd, curve, controls, vpreset, tstop), folder / "settling", "settling")
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling_done = pool.submit(spice.run, *settling)
        preset_run = pool.submit(warm_up, folder / "warm", vdd, band_pins, vpreset, "warm")
        settling_done.result()
        feedback, frequency = preset_run.result()
    settled, response, failures = settling_figures(folder / "settling", vdd)
    figures.update(settled)

    # The check starts in lock: vctrl moves by one Newton step onto N x fref. The
    # warm-up is deterministic, and at vlock its edges land where the preset run's
    # do with every time scaled by the period: a warm-up run at vlock put its last
    # feedback edge 4 ps (ff) and 2 ps (tt) from that prediction, so the check run
    # repeats the warm-up at vlock and places its reference on the predicted edges.
    vlock = vpreset + (N * FREF - frequency) / kvco
    figures.update({"preset_freq_ppm": measure.ppm_error(frequency, N * FREF), "check_vctrl_v": vlock})
    predicted = feedback * frequency / (N * FREF)
    job, start = check_job(folder / "check", vdd, band_pins, code, vlock, predicted, "check")
    spice.run(*job)
    found, missed = check_figures(folder / "check", vdd, start)
    figures.update(found)
    failures += missed
    figures["cpu_min"] = (spice.child_cpu_seconds() - cpu_start) / 60
    if failures:
        raise LockFailure(failures, figures, response)
    return figures, response


def whole_run(folder, vdd, preset):
    """The whole transistor deck from the preset with the 2 ns error, until locked.

    The ring is warmed up first, so the run's figures are those of the loop and not
    of the ring's start.
    """
    folder = Path(folder)
    cpu_start = spice.child_cpu_seconds()
    ring = load_ring_bench()
    band_pins = ring.band_pins(preset["band"])
    code, vpreset = int(preset["code"]), float(preset["vctrl"])
    figures = {"band": preset["band"], "code": code, "vctrl_preset_v": vpreset,
               "kvco_mhz_per_v": preset["kvco"] / 1e6}
    feedback, frequency = warm_up(folder / "warm", vdd, band_pins, vpreset, "warm_preset")
    figures["preset_freq_ppm"] = measure.ppm_error(frequency, N * FREF)
    edges = [clearing_edge(feedback)] + list(feedback[-1] - PHASE_ERROR + TREF * np.arange(WHOLE_CYCLES + 1))
    job, code_from = transistor_job(folder / "whole", vdd, band_pins, code, vpreset, edges, "whole")
    spice.run(*job)

    waves, reference, offsets, output, counts = read_transistor_run(folder / "whole", vdd, "whole", code_from)
    t = waves["time"]
    window = slice(-TAIL_CYCLES - 1, None)
    edges = output[(output >= reference[window][0]) & (output <= reference[-1])]
    charge = net_charge(waves, code_from + 1e-9, reference[CHECK_CYCLES - 1] + TREF / 2)
    figures.update({
        "initial_phase_ps": offsets[0] * 1e12,
        "lock_phase_ps": measure.largest_magnitude(offsets[window]) * 1e12,
        "lock_freq_ppm": abs(measure.ppm_error(measure.mean_frequency(edges), N * FREF)),
        "count_ok": int(np.sum(counts == N)),
        "count_cycles": int(counts.size),
        "correcting_charge_fc": charge * 1e15,
        "vctrl_final_v": float(np.interp(reference[-1], t, waves["v(xpll.vctrl)"])),
        "vreg_final_v": float(np.interp(reference[-1], t, waves["v(xpll.vreg)"])),
    })
    failures = lock.judge_check(counts, N, offsets[0], charge)
    try:
        settled = measure.settle_time(reference, offsets, LOCK_BOUND)
        figures["settle_us"] = (settled - reference[0]) * 1e6
        if np.sum(reference >= settled) < TAIL_CYCLES + 1:
            failures.append("settled with fewer than 20 reference cycles left")
    except ValueError:
        failures.append("phase outside 100 ps at the last reference edge")
    found, missed = window_figures(waves, vdd, reference[window], offsets[window], output, "whole",
                                   reference.size - TAIL_CYCLES - 1)
    figures.update(found)
    failures += missed
    figures["cpu_min"] = (spice.child_cpu_seconds() - cpu_start) / 60
    response = {"reference": reference, "offsets": offsets,
                "run": "whole run, every analog block as transistors"}
    if failures:
        raise LockFailure(failures, figures, response)
    return figures, response


def tuning(ring, folder):
    """All eight bands at this corner, and the N = 18 preset from them."""
    curves = ring.as_curves(ring.measure_curves(folder, list(ring.BANDS)))
    entry = bands.lock_table(curves, [N * FREF], ring.VMID, ring.GAIN_STEP)[N * FREF]
    if entry is None:
        raise SystemExit(f"no band reaches {N * FREF / 1e6:.0f} MHz inside the window")
    entry["code"] = lock.pump_code(entry["kvco"], N)
    return entry, curves[entry["band"]]


def main(whole=False):
    folder = spice.work_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    cpu_start = spice.child_cpu_seconds()
    preset, curve = tuning(load_ring_bench(), folder / "ring")
    failures = []
    try:
        if whole:
            figures, _ = whole_run(folder, vdd, preset)
            print("whole run: every analog block as transistors, ring warmed up, "
                  "from the preset with the feedback 2 ns late")
        else:
            figures, _ = lock_runs(folder, vdd, preset, curve)
            print(f"lock figures: {SETTLING_RUN}; checks and power: the whole transistor deck "
                  "started in lock, 300 ps late and 300 ps early")
    except LockFailure as failure:
        figures, failures = failure.figures, failure.failures
    figures["bench_cpu_min"] = (spice.child_cpu_seconds() - cpu_start) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for text in failures:
        print(f"FAILED: {text}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(whole="--whole" in sys.argv[1:]))
