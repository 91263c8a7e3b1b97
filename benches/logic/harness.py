"""Closes the logic around the loop model, one model edge at a time."""

import copy
import json
import os

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from model import loop, params

REF_HZ = 50e6

# registers (byte addresses)
CONTROL, N_REG, STATUS, THRESHOLD, RESULT, COUNT, TABLE = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x20

LOCKED, LOST, CAL_FAIL, CAL_DONE, HOP_DONE, WINDOW_HIGH, WINDOW_LOW, ILLEGAL_N = (1 << i for i in range(8))


def entry_fields(entry):
    return {"band": entry & 7, "code": (entry >> 3) & 63, "level": (entry >> 9) & 31,
            "fail": (entry >> 14) & 1, "stale": (entry >> 15) & 1}


def entry_word(fields):
    return (fields["band"] | fields["code"] << 3 | fields["level"] << 9 | fields["fail"] << 14
            | fields["stale"] << 15)


class Checks:
    """Counts the checks of one case and records the failed ones."""

    def __init__(self, dut, name):
        self.dut, self.name = dut, name
        self.count = 0
        self.failed = []

    def check(self, condition, message):
        self.count += 1
        if not condition:
            self.failed.append(message)
            self.dut._log.error("%s: %s", self.name, message)
        return bool(condition)

    def finish(self):
        """Records the case; returns the number of failed checks."""
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as results:
                results.write(json.dumps({"case": self.name, "checks": self.count,
                                          "failed": self.failed}) + "\n")
        return len(self.failed)


def value(handle):
    return int(handle.value)


class Bench:
    """Drives ref_clk and fb at the model's edge times and feeds the controls back."""

    def __init__(self, dut, sim):
        self.dut = dut
        self.sim = sim
        self.base = 0
        self.queued = {}
        self.queued_apb = {}
        self.ref_cycles = 0
        self.fb_edges = 0
        self.band_override = None
        self.above_override = None
        self.applied = None
        self.hold_fb = False
        # fb edge numbers of the latest divider and band changes
        self.divider_edge = None
        self.band_edge = None
        self.same_edge_changes = 0
        self.last_fb_outputs = None
        self.watchers = []
        self.fb_watchers = []
        self.fall_watchers = []

    async def reset(self):
        # a case that follows another starts in the ReadOnly phase of its last edge
        await Timer(1000, unit="ps")
        for name in ("psel_in", "penable_in", "pwrite_in", "paddr_in", "pwdata_in",
                     "wide_in", "hi_in", "lo_in", "above_in", "edge_in"):
            getattr(self.dut, name).value = 0
        self.dut.rst_n.value = 1
        await Timer(1000, unit="ps")
        self.dut.rst_n.value = 0
        await Timer(5000, unit="ps")
        self.dut.rst_n.value = 1
        await Timer(1000, unit="ps")
        self.base = get_sim_time(unit="ps")

    def set(self, name, level):
        self.queued[name] = level

    def set_apb(self, name, level):
        """Bus inputs change only at a reference edge, to keep every APB phase a whole cycle."""
        self.queued_apb[name] = level

    def outputs(self):
        dut = self.dut
        return {"p": value(dut.p), "s": value(dut.s), "band": value(dut.band),
                "code": value(dut.code), "cal": value(dut.cal), "drive": value(dut.drive),
                "level": value(dut.level), "half": value(dut.half), "boost": value(dut.boost),
                "acq": value(dut.acq)}

    async def step(self):
        time, kind = self.sim.next_event(falling=True)
        target = self.base + round(time * 1e12)
        now = get_sim_time(unit="ps")
        await Timer(max(target - now, 1), unit="ps")
        for name, level in self.queued.items():
            getattr(self.dut, name).value = level
        self.queued = {}
        if kind == "ref":
            for name, level in self.queued_apb.items():
                getattr(self.dut, name).value = level
            self.queued_apb = {}
        tick = {"ref": self.dut.ref_tick, "ref_fall": self.dut.ref_fall_tick,
                "fb": self.dut.fb_tick}[kind]
        if kind != "fb" or not self.hold_fb:
            tick.value = 1 - value(tick)
        await ReadOnly()

        outputs = self.outputs()
        if kind == "fb":
            self.fb_edges += 1
            self.watch_hop_order(outputs)
            for watcher in self.fb_watchers:
                watcher(time)
        elif kind == "ref":
            self.ref_cycles += 1
            self.set("wide_in", int(self.sim.wide))
            self.set("hi_in", int(self.sim.hi))
            self.set("lo_in", int(self.sim.lo))
            above = self.sim.above if self.above_override is None else self.above_override
            self.set("above_in", int(above))
            for watcher in self.watchers:
                watcher(outputs)
        elif kind == "ref_fall":
            for watcher in self.fall_watchers:
                watcher()
        if self.band_override is not None:
            outputs["band"] = self.band_override
        if outputs != self.applied:
            self.sim.controls(**outputs)
            self.applied = outputs
        return kind

    def watch_hop_order(self, outputs):
        """Band and code must move one fb edge after p and s, never with them."""
        previous = self.last_fb_outputs
        self.last_fb_outputs = outputs
        if previous is None:
            return
        divider = (outputs["p"], outputs["s"]) != (previous["p"], previous["s"])
        band = (outputs["band"], outputs["code"]) != (previous["band"], previous["code"])
        if divider and band:
            self.same_edge_changes += 1

    async def cycles(self, count, until=None):
        """Runs up to count reference cycles, or until until() holds at a reference edge."""
        end = self.ref_cycles + count
        while self.ref_cycles < end:
            if await self.step() == "ref" and until is not None and until():
                return True
        return until is None

    # APB
    async def write(self, address, data):
        self.set_apb("psel_in", 1)
        self.set_apb("pwrite_in", 1)
        self.set_apb("paddr_in", address)
        self.set_apb("pwdata_in", data)
        self.set_apb("penable_in", 0)
        await self.cycles(1)
        self.set_apb("penable_in", 1)
        await self.cycles(1)
        self.set_apb("psel_in", 0)
        self.set_apb("penable_in", 0)
        self.set_apb("pwrite_in", 0)
        await self.cycles(1)

    async def read(self, address):
        self.set_apb("psel_in", 1)
        self.set_apb("pwrite_in", 0)
        self.set_apb("paddr_in", address)
        await self.cycles(2)
        data = value(self.dut.prdata)
        self.set_apb("psel_in", 0)
        return data

    async def status(self):
        return await self.read(STATUS)

    async def wait_status(self, mask, cycles, every=16):
        """Polls STATUS until a bit of mask is set; bounded by cycles."""
        for _ in range(max(cycles // every, 1)):
            if await self.status() & mask:
                return True
            await self.cycles(every - 1)
        return bool(await self.status() & mask)

    async def table(self):
        return [entry_fields(await self.read(TABLE + 4 * i)) for i in range(10)]


def band_range(p, n, band, low=0.55, high=0.95):
    """The model's output frequency over the vctrl window in one band."""
    return tuple(loop.Loop(p, n=n, band=band, code=10, vctrl=v).frequency for v in (low, high))


def slowed(p, factor=0.3):
    """Model parameters with every band's tuning curve scaled in frequency by factor."""
    scaled = copy.deepcopy(p)
    for curve in scaled["ring"]["bands"].values():
        curve["f_hz"] = [f * factor for f in curve["f_hz"]]
    return scaled


def drift(sim, factor):
    """Scales the running model's tuning curves, as a slow temperature drift would.

    The model has no drift input, so this reaches into its ring's stored curves.
    """
    for band, (vctrl, frequency) in sim.ring.curves.items():
        sim.ring.curves[band] = (vctrl, frequency * factor)
