"""Lock checks on the transistor loop: control levels, pump code, count and charge verdicts."""

import math

import numpy as np

# Pump code from the measured gain: code x Kvco / N is held at the value that gives
# code 30 at 1 GHz/V and N = 18, about 15 uA with the 0.5 uA unit.
GAIN_CONSTANT = 30 * 1e9 / 18
CODE_RANGE = (1, 63)

# filter capacitors of the lf cell (kit MIM, drawn values)
C1 = 50e-12
C2 = 1.5e-12

# preset DAC: level 0 near the window's bottom, 32 levels a step apart
PRESET_VSET0 = 0.55
PRESET_STEP = 0.0125
PRESET_LEVELS = 32

# a check start must be off by more than this for its sign to be judged
SIGN_THRESHOLD = 100e-12


def bits(value, width):
    """Bits of value, least significant first."""
    if not 0 <= value < 1 << width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def pump_code(kvco, divider):
    """Pump code that holds Icp x Kvco / N at its design value."""
    if not (math.isfinite(kvco) and kvco > 0):
        raise ValueError(f"oscillator gain {kvco} is not a positive number")
    code = int(round(GAIN_CONSTANT * divider / kvco))
    if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
        raise ValueError(f"pump code {code} for Kvco {kvco / 1e6:.0f} MHz/V is outside 1 to 63")
    return code


def preset_level(vctrl, vset0=PRESET_VSET0, step=PRESET_STEP):
    """The preset level whose tap lies nearest vctrl, held to the DAC's range.

    vset0 and step default to the DAC's nominal values; a bench that has measured its
    DAC passes its own.
    """
    if not (math.isfinite(vctrl) and math.isfinite(vset0)):
        raise ValueError(f"vctrl {vctrl} or the DAC's origin {vset0} is not a number")
    if not step > 0:
        raise ValueError(f"the DAC's step {step} must be positive")
    level = int(round((vctrl - vset0) / step))
    return min(max(level, 0), PRESET_LEVELS - 1)


def control_levels(band_pins, code, p, s, cal=0, level=0):
    """Logic level of every static control pin of smitick_analog.

    The preset sits idle (drive and half low) at the given level, and the pump and
    filter run in their normal mode (boost and acq low).
    """
    levels = {"en": 1, "cal": cal, "boost": 0, "acq": 0, "drive": 0, "half": 0,
              "mon_en": 0, "strobe": 0, "s": s}
    levels.update({f"level{index}": bit for index, bit in enumerate(bits(level, 5))})
    levels.update({f"p{index}": bit for index, bit in enumerate(bits(p, 4))})
    levels.update({f"band{index}": bit for index, bit in enumerate(band_pins)})
    levels.update({f"code{index}": bit for index, bit in enumerate(bits(code, 6))})
    return levels


def control_sources(vdd, band_pins, code, p, s, code_from=None, level=0):
    """Register outputs as sources behind 100 ohm.

    With code_from set, the pump code reads 0 (pump idle) until that time and is
    written with a 100 ps edge then.
    """
    lines = []
    for name, bit in control_levels(band_pins, code, p, s, level=level).items():
        level = vdd * bit
        if code_from is not None and name.startswith("code") and bit:
            lines.append(f"V{name} {name}_drive 0 pwl(0 0 {code_from:.6e} 0 {code_from + 100e-12:.6e} {level})")
        else:
            lines.append(f"V{name} {name}_drive 0 {level}")
        lines.append(f"R{name} {name}_drive {name} 100")
    return "\n".join(lines)


def filter_charge(c1_start, c1_stop, c2_start, c2_stop, c1=C1, c2=C2):
    """Net charge into the filter from its capacitor voltages, C1 x dV(C1) + C2 x dV(vctrl)."""
    values = np.array([c1_start, c1_stop, c2_start, c2_stop, c1, c2], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("filter voltages or capacitors are not finite")
    if c1 <= 0 or c2 <= 0:
        raise ValueError("filter capacitors must be positive")
    return float(c1 * (c1_stop - c1_start) + c2 * (c2_stop - c2_start))


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError(f"no {name}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} hold non-finite values")
    return values


def judge_check(counts, divider, start_offset, charge, threshold=SIGN_THRESHOLD):
    """Failures of one in-lock check run; an empty list passes.

    counts are output cycles between successive feedback edges, start_offset the
    first judged cycle's feedback-minus-reference time and charge the filter's net
    charge over the run. A late feedback edge must be met by positive charge.
    Raises ValueError when the start is too close to judge or an input is missing.
    """
    counts = _finite("counts", counts)
    start_offset, charge = (float(_finite(name, [value])[0])
                            for name, value in (("start offset", start_offset), ("charge", charge)))
    if abs(start_offset) <= threshold:
        raise ValueError(f"start offset {start_offset * 1e12:.0f} ps is within "
                         f"{threshold * 1e12:.0f} ps, so no cycle is judged")
    failures = []
    wrong = [int(value) for value in counts if value != divider]
    if wrong:
        failures.append(f"{len(wrong)} of {counts.size} counts differ from N = {divider}: {wrong}")
    if charge == 0 or math.copysign(1, charge) != math.copysign(1, start_offset):
        side = "late" if start_offset > 0 else "early"
        failures.append(f"feedback started {side} by {abs(start_offset) * 1e12:.0f} ps "
                        f"but the filter's net charge is {charge * 1e15:+.2f} fC")
    return failures


def aligned(offsets, bound):
    """True when every offset of the window lies within bound."""
    offsets = _finite("offsets", offsets)
    return bool(np.all(np.abs(offsets) <= bound))
