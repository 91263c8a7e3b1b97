"""Hops between stored frequencies with the logic's hop timing, and their settling."""

import math
from dataclasses import dataclass, field

import numpy as np

from model import blocks, loop

# The request crosses into the fb domain through two flops, and the fb side acts on
# the edge after that: p and s on the third fb edge after the request, band and code
# on the fourth, which also toggles the acknowledge.
REQUEST_SYNC_EDGES = 2
# the acknowledge crosses back the same way and is acted on at the third reference edge
ACK_SYNC_EDGES = 3
# reference cycles of preset after the acknowledge is seen
PRESET_CYCLES = 8
# pump pulses in acquisition mode; boost and acq drop on the falling edge after the last
ACQ_CYCLES = 48
# cycles run in lock before the request
LEAD_CYCLES = 5
TOLERANCE = 1e-3
# a hop counts as settled once it has stayed within tolerance this long
CONFIRM = 1.0e-6
RUN_LIMIT = 10e-6


@dataclass
class Hop:
    """One hop's settling time and the times (from the request) of its steps."""
    settle: float
    marks: dict = field(default_factory=dict)
    trace: list = field(default_factory=list)

    def __iter__(self):
        """Unpacks as (settle, trace)."""
        return iter((self.settle, self.trace))

    def split(self):
        """Handshake, band switch, preset and tail (seconds) of a settled hop."""
        marks = self.marks
        if not math.isfinite(self.settle) or not {"p_s", "band", "close"} <= set(marks):
            raise ValueError("an unsettled or unfinished hop has no split")
        return {"handshake": marks["p_s"], "band_switch": marks["band"] - marks["p_s"],
                "preset": marks["close"] - marks["band"], "tail": self.settle - marks["close"]}


def start_point(p, table, n):
    """Band, code and vctrl the loop sits at for N with this table's entry.

    The band and code come from the table; vctrl is where that band reaches N x fref
    on this corner's own curve (the table's band may come from another temperature).
    Returns None when the band does not reach N x fref.
    """
    entry = table[str(n)]
    ring = blocks.Ring(p)
    vctrl, frequency = ring.curve(entry["band"])
    target = n * p["reference_hz"]
    if not frequency.min() <= target <= frequency.max():
        return None
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"band {entry['band']}: frequency does not rise with vctrl")
    return entry["band"], entry["code"], float(np.interp(target, frequency, vctrl))


def refreshed_level(p, table, n):
    """The level that the drift refresh keeps for N's entry while it runs on this corner:
    the one whose driven nr lies nearest the lock point here. None when the entry's band
    does not reach N here."""
    start = start_point(p, table, n)
    if start is None:
        return None
    return blocks.Preset(p).level(start[2])


def target_level(p, table, n_from, n_to):
    """The target entry's level at the hop: its stored level moved by as many steps as
    the refresh has moved the running entry, within 0 to 31.

    Every refresh step of the running entry moves the other entries the same way, so
    the shift is the running entry's refreshed level less its stored one.
    """
    own = refreshed_level(p, table, n_from)
    if own is None:
        raise ValueError(f"the band stored for N = {n_from} does not reach it here")
    shift = own - table[str(n_from)]["level"]
    return int(np.clip(table[str(n_to)]["level"] + shift, 0, 31))


def hop(p, n_from, n_to, table=None, record=False):
    """Time from the hop request (a reference edge) until the output frequency, averaged
    over each feedback period, stays within 0.1% of N x fref; settle is math.inf when
    it does not within RUN_LIMIT.

    At the request the pump goes to its dummy and the preset drives nr to the target
    entry's level, shifted as the refresh of the running entry has moved it. p and s
    change after the request has crossed into the fb domain, band and code one fb edge
    later. PRESET_CYCLES after the acknowledge is seen the
    loop closes in acquisition mode (boost and acq) for ACQ_CYCLES pump pulses.
    """
    table = p["table"] if table is None else table
    result = Hop(math.inf)
    start = start_point(p, table, n_from)
    if start is None:
        return result
    band, code, vctrl = start
    level = target_level(p, table, n_from, n_to)
    sim = loop.Loop(p, n=n_from, band=band, code=code, vctrl=vctrl, level=refreshed_level(p, table, n_from))
    for _ in range(2 * LEAD_CYCLES):
        sim.next_event()
    while sim.next_event()[1] != "ref":
        pass
    requested = sim.time
    entry = table[str(n_to)]
    p_bits, s_bit = blocks.program(n_to)
    target = n_to * p["reference_hz"]
    sim.controls(cal=1, drive=1, level=level, half=0)

    fb_seen = 0
    ref_seen = None
    close_at = None
    falls_left = None
    last_fb, last_count = None, None
    last_violation = requested
    marks = result.marks
    marks["level"] = level
    while sim.time - requested < RUN_LIMIT:
        t, kind = sim.next_event(falling=True)
        if kind == "fb":
            fb_seen += 1
            if last_fb is not None:
                frequency = last_count / (t - last_fb)
                if record:
                    result.trace.append((t - requested, frequency))
                if abs(frequency / target - 1) > TOLERANCE or "close" not in marks:
                    last_violation = t
            last_fb, last_count = t, sim.n
            if fb_seen == REQUEST_SYNC_EDGES + 1:
                sim.controls(p=p_bits, s=s_bit)
                marks["p_s"] = float(t - requested)
            elif fb_seen == REQUEST_SYNC_EDGES + 2:
                sim.controls(band=entry["band"], code=entry["code"])
                marks["band"] = float(t - requested)
                ref_seen = 0
        elif kind == "ref" and ref_seen is not None and close_at is None:
            ref_seen += 1
            if ref_seen == ACK_SYNC_EDGES:
                close_at = ref_seen + PRESET_CYCLES
        elif kind == "ref" and close_at is not None and "close" not in marks:
            ref_seen += 1
            if ref_seen == close_at:
                sim.controls(cal=0, drive=0, boost=1, acq=1)
                marks["close"] = float(t - requested)
                falls_left = ACQ_CYCLES
        elif kind == "ref_fall" and falls_left:
            falls_left -= 1
            if falls_left == 0:
                sim.controls(boost=0, acq=0)
                marks["acq_off"] = float(t - requested)
        if "close" in marks and t - last_violation >= CONFIRM:
            result.settle = last_violation - requested
            return result
    return result


def all_hops(p, table=None, dividers=range(9, 19)):
    """Settling of every hop between the N that the table holds: {(from, to): seconds}."""
    table = p["table"] if table is None else table
    stored = [n for n in dividers if str(n) in table]
    return {(a, b): hop(p, a, b, table).settle for a in stored for b in stored if a != b}


def worst(settle):
    """The slowest hop and its time; an unsettled hop (math.inf) is the slowest."""
    if not settle:
        raise ValueError("no hops to judge")
    pair = max(settle, key=lambda key: settle[key])
    return pair, settle[pair]
