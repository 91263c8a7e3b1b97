"""Loop model parameters: one JSON file a corner, written by benches/model.py."""

import copy
import json
from pathlib import Path

FOLDER = Path(__file__).resolve().parent / "params"
CORNERS = ("tt", "ss", "ff")

REQUIRED = ("corner", "reference_hz", "window", "filter", "pump", "pfd", "divider",
            "regulator", "ring", "vwin", "preset", "table")


def check(p):
    """Raise ValueError unless p holds every block the loop needs."""
    missing = [key for key in REQUIRED if key not in p]
    if missing:
        raise ValueError(f"parameters lack {', '.join(missing)}")
    if not p["ring"].get("bands"):
        raise ValueError("parameters hold no tuning curve")
    for band, curve in p["ring"]["bands"].items():
        if len(curve["vctrl"]) != len(curve["f_hz"]) or len(curve["vctrl"]) < 2:
            raise ValueError(f"band {band}: tuning curve is malformed")
    pump = p["pump"]
    for side in ("up_a", "down_a"):
        if len(pump[side]) != 64 or any(len(row) != len(pump["vctrl"]) for row in pump[side]):
            raise ValueError(f"pump {side} must hold 64 codes of {len(pump['vctrl'])} points")
    if len(p["regulator"]["points"]) != len(p["regulator"]["responses"]):
        raise ValueError("regulator responses do not match their points")
    return p


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no model parameters at {path}")
    return check(json.loads(path.read_text()))


def load(corner):
    """The committed parameters of one corner (model/params/CORNER.json)."""
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return read(FOLDER / f"{corner}.json")


def opposite(p):
    """The same corner at its opposite temperature extreme.

    The ring's tuning curves, the band table and the preset's DAC are those measured
    at the other extreme (ring_opposite, table_opposite, preset_opposite); every other
    block keeps its own.
    """
    missing = [key for key in ("ring_opposite", "table_opposite", "preset_opposite") if key not in p]
    if missing:
        raise ValueError(f"parameters hold no {', '.join(missing)}")
    other = copy.deepcopy(p)
    for key in ("ring", "table", "preset"):
        other[key], other[f"{key}_opposite"] = p[f"{key}_opposite"], p[key]
    return check(other)


def on_dac(p, preset):
    """p with another preset DAC, every other block shared."""
    other = dict(p)
    other["preset"] = preset
    return other


def table_entry(p, n):
    """Stored band, lock vctrl, gain, pump code and preset level for N."""
    entry = p["table"].get(str(n))
    if entry is None:
        raise ValueError(f"no stored band reaches N = {n} at this corner")
    return entry
