#!/usr/bin/env python3
"""Lock run of the whole transistor deck at N = 18, from preset band, code and vctrl."""

import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, spice  # noqa: E402

N = 18
P, S = 9, 0
FREF = 50e6
TREF = 1 / FREF
PHASE_ERROR = 2e-9
LOCK_BOUND = 100e-12
TAIL_CYCLES = 20
VMID = 0.75

# Pump code from the measured gain: code x Kvco / N is held at the value that gives
# code 30 at 1 GHz/V and N = 18, about 15 uA with the 0.5 uA unit.
GAIN_CONSTANT = 30 * 1e9 / 18

# filter as drawn in spice/lf.spice
R_FILTER = 10e3
C1 = 50e-12
C2 = 1.5e-12


def load_ring_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def pump_code(kvco):
    code = int(round(GAIN_CONSTANT * N / kvco))
    if not 1 <= code <= 63:
        raise SystemExit(f"pump code {code} for Kvco {kvco / 1e6:.0f} MHz/V is outside 1 to 63")
    return code


def control_sources(vdd, band_pins, code, p, s):
    """Static register outputs, as DC levels behind a small source resistance."""
    levels = {"en": 1, "cal": 0, "hold0": 1, "hold1": 0, "mon_en": 0, "strobe": 0, "s": s}
    levels.update({f"p{index}": bit for index, bit in enumerate(bits(p, 4))})
    levels.update({f"band{index}": bit for index, bit in enumerate(band_pins)})
    levels.update({f"code{index}": bit for index, bit in enumerate(bits(code, 6))})
    lines = []
    for name, bit in levels.items():
        lines.append(f"V{name} {name}_drive 0 {vdd * bit}")
        lines.append(f"R{name} {name}_drive {name} 100")
    return "\n".join(lines)


def pump_currents(folder, vdd, code, vctrl):
    """Up and down pump current at vctrl, from a DC run of bias and cp."""
    deck = f"""pump current at the preset
{spice.signoff_includes()}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xbias vdd 0 en ib_cp ib_reg ib_buf bias
Vload_reg vdd ib_reg 0
Vload_buf vdd ib_buf 0
Vup up 0 {{upv}}
Vupb upb 0 {{vdd - upv}}
Vdn dn 0 {{dnv}}
Vdnb dnb 0 {{vdd - dnv}}
.param upv=0 dnv=0
{chr(10).join(f"Vcode{index} code{index} 0 {vdd * bit}" for index, bit in enumerate(bits(code, 6)))}
Vhold0 hold0 0 {vdd}
Vhold1 hold1 0 0
Vcal cal 0 0
xcp vdd 0 up upb dn dnb ib_cp code0 code1 code2 code3 code4 code5 hold0 hold1 cal out cp
Vout out 0 {vctrl}
.control
alterparam upv={vdd}
reset
op
let iup = i(vout)
echo "pump_up_a = $&iup"
alterparam upv=0
alterparam dnv={vdd}
reset
op
let idn = -i(vout)
echo "pump_dn_a = $&idn"
alterparam dnv=0
reset
op
let ileak = i(vout)
echo "pump_leak_a = $&ileak"
.endc
.end
"""
    log = spice.run(deck, folder, "pump")
    return {key: float(value) for key, value in parse_figures(log).items()}


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        if " = " in line:
            key, _, value = line.partition(" = ")
            key = key.strip()
            try:
                figures[key] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    return figures


def behavioural_settling(folder, kvco, icp, vpreset):
    """Settling time of the behavioural loop with this corner's block figures."""
    deck = (ROOT / "benches" / "behavioural" / "loop.sp").read_text()
    overrides = (f".param n={N} kvco={kvco} vlock={vpreset} icp={icp} rfilter={R_FILTER} "
                 f"c1={C1} c2={C2} tphase={PHASE_ERROR} tstop=4u\n")
    deck = deck.replace(".ic ", overrides + ".ic ", 1)
    spice.run(deck, folder, "behavioural")
    waves = spice.read_raw(folder / "loop.raw")
    reference = measure.crossings(waves["time"], waves["v(ref)"], 0.5)
    feedback = measure.crossings(waves["time"], waves["v(fbd)"], 0.5)
    offsets = measure.phase_offsets(reference, feedback)
    return measure.settle_time(reference, offsets, LOCK_BOUND / 2)


def transistor_deck(vdd, controls, vpreset, tref0, tstop, name):
    return f"""smitick lock run, {name}
{spice.signoff_includes()}.include {ROOT / "spice" / "smitick_analog.spice"}
.include {os.environ.get("PDK_ROOT", "/opt/pdk")}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies, one a domain
Vdd vdd 0 {vdd}
Vdd_reg vdd_reg 0 {vdd}
Vdd_clk vdd_clk 0 {vdd}
Vdd_mon vdd_mon 0 {vdd}

* reference through a kit inverter; held low until its first edge
Vref ref_source 0 pulse({vdd} 0 {tref0 - 40e-12} 40p 40p {TREF / 2 - 40e-12} {TREF})
xref_driver ref_source 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_2

{controls}

xpll vdd vdd_reg vdd_clk vdd_mon 0 en ref_clk p0 p1 p2 p3 s band0 band1 band2
+ code0 code1 code2 code3 code4 code5 hold0 hold1 cal mon_en strobe clk_out fb wide hi lo edge
+ smitick_analog

* tile clock root
xroot clk_out 0 0 vdd vdd root_out sky130_fd_sc_hd__clkbuf_16
Croot_wire clk_out 0 50f

.ic v(xpll.vctrl)={vpreset} v(xpll.xring.out)=0
.options method=trap
.tran 5p {tstop} 0 20p
.control
set filetype=binary
save v(ref_clk) v(fb) v(clk_out) v(xpll.vctrl) v(xpll.vreg) v(wide)
+ i(vdd) i(vdd_reg) i(vdd_clk) i(vdd_mon)
run
write {name}.raw
.endc
.end
"""


def main():
    folder = spice.work_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    cpu_start = spice.child_cpu_seconds()

    # preset from the ring bench's tuning curve at this corner
    ring = load_ring_bench()
    preset = ring.lock_preset(folder / "ring", N * FREF)
    band, vpreset, kvco = preset["band"], preset["vctrl"], preset["kvco"]
    band_pins = [1 - bit for bit in bits(band, 3)]
    code = pump_code(kvco)
    pump = pump_currents(folder / "pump", vdd, code, vpreset)
    icp = (pump["pump_up_a"] + pump["pump_dn_a"]) / 2
    if min(pump["pump_up_a"], pump["pump_dn_a"]) <= 0:
        raise SystemExit(f"pump does not source and sink at the preset: {pump}")
    settle_estimate = behavioural_settling(folder / "behavioural", kvco, icp, vpreset)

    # pass one: the first feedback edge with the reference held low
    controls = control_sources(vdd, band_pins, code, P, S)
    probe_stop = 60e-9
    spice.run(transistor_deck(vdd, controls, vpreset, 1.0, probe_stop, "probe"), folder, "probe")
    waves = spice.read_raw(folder / "probe.raw")
    feedback = measure.crossings(waves["time"], waves["v(fb)"], vdd / 2)
    feedback = feedback[feedback > 2e-9]
    if feedback.size < 2:
        raise SystemExit("probe run: fewer than two feedback edges in 60 ns")
    tref0 = feedback[0] - PHASE_ERROR

    # pass two: the lock run
    settle_allowance = max(1.5 * settle_estimate, settle_estimate + 10 * TREF)
    tstop = tref0 + settle_allowance + (TAIL_CYCLES + 2) * TREF
    spice.run(transistor_deck(vdd, controls, vpreset, tref0, tstop, "lock"), folder, "lock")
    waves = spice.read_raw(folder / "lock.raw")
    t = waves["time"]
    reference = measure.crossings(t, waves["v(ref_clk)"], vdd / 2)
    feedback = measure.crossings(t, waves["v(fb)"], vdd / 2)
    output = measure.crossings(t, waves["v(clk_out)"], vdd / 2)
    reference = reference[reference < t[-1] - TREF / 2]
    offsets = measure.phase_offsets(reference, feedback)
    tail = reference[-TAIL_CYCLES - 1:]
    tail_output = output[(output >= tail[0]) & (output <= tail[-1])]

    # power over the tail, each domain at its supply
    domains = {}
    for supply in ("vdd", "vdd_reg", "vdd_clk", "vdd_mon"):
        domains[supply] = measure.mean_power(t, -waves[f"i({supply})"], vdd, tail[0], tail[-1])

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"vctrl_preset_v = {vpreset:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"initial_phase_ps = {offsets[0] * 1e12:.1f}")
    print(f"settle_model_us = {settle_estimate * 1e6:.3f}")
    try:
        settled = measure.settle_time(reference, offsets, LOCK_BOUND) - reference[0]
        print(f"settle_us = {settled * 1e6:.3f}")
    except ValueError:
        print("loop: phase outside 100 ps at the last reference edge")
    print(f"lock_phase_ps = {measure.largest_magnitude(offsets[-TAIL_CYCLES:]) * 1e12:.2f}")
    frequency = measure.mean_frequency(tail_output)
    print(f"lock_freq_ppm = {abs(measure.ppm_error(frequency, N * FREF)):.1f}")
    print(f"vctrl_final_v = {np.interp(tail[-1], t, waves['v(xpll.vctrl)']):.4f}")
    print(f"vreg_final_v = {np.interp(tail[-1], t, waves['v(xpll.vreg)']):.4f}")
    print(f"power_mw = {sum(domains.values()) * 1e3:.3f}")
    print(f"power_vdd_mw = {domains['vdd'] * 1e3:.3f}")
    print(f"power_vdd_reg_mw = {domains['vdd_reg'] * 1e3:.3f}")
    print(f"power_vdd_clk_mw = {domains['vdd_clk'] * 1e3:.3f}")
    print(f"power_vdd_mon_mw = {domains['vdd_mon'] * 1e3:.3f}")
    print(f"spur_below_carrier_db = {measure.spur_below_carrier_db(tail_output, FREF):.1f}")
    print(f"cpu_min = {(spice.child_cpu_seconds() - cpu_start) / 60:.2f}")


if __name__ == "__main__":
    main()
