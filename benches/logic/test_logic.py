"""Self-checking cases of the logic closed around the loop model."""

import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge

from harness import (Bench, Checks, CONTROL, COUNT, N_REG, RESULT, STATUS, TABLE, THRESHOLD,
                     CAL_DONE, CAL_FAIL, HOP_DONE, ILLEGAL_N, LOCKED, LOST, WINDOW_HIGH,
                     WINDOW_LOW, REF_HZ, band_range, drift, loop, params, slowed, value)
from model import blocks
from settle import settle_time

LMID = 16                        # calibration's middle level
GAIN_STEPS = 6                   # Kvco from levels LMID - 6 and LMID + 6
SPAN = 2 * GAIN_STEPS * 0.0125   # the logic divides by the levels' nominal span
PUMP_K = 1.75e9                  # code x Kvco / N held by calibration (CODE_SCALE)
CAL_CYCLES = 24000               # start-up, calibration of ten N and the trip code
LOCK_CYCLES = 6000               # preset hop, acquisition and one 2048-cycle window
HOP_DONE_CYCLES = 200            # write of N to hop_done
HOP_LIMIT = 2e-6                 # hop settling, write of N to within 0.1% for good
HOP_RUN = 6e-6                   # a hop is watched this long at most
SETTLED = 1e-3                   # frequency error at lock and at hop_done
ACQ_CYCLES = 48                  # pump pulses in the acquisition mode
# hop timing: p and s on the third fb edge after the request, band and code on the
# fourth with the acknowledge, the loop closed on the eleventh reference edge after it
PS_EDGE, BAND_EDGE, CLOSE_EDGE = 3, 4, 11

# Offsets at 3 sigma. The comparator's sigma is the largest of the vwin bench's 20
# mismatch samples at tt, ss and ff (3.51 mV at ss, commit 322457f, schematic). The
# driver's has not been measured, so 3 mV stands in for it.
COMPARATOR_SIGMA = 3.51e-3
DRIVER_SIGMA = 3e-3


def lock_point(ring, n, band):
    """vctrl at which band reaches N x fref on ring's curve."""
    target = n * REF_HZ
    below, above = 0.40, 1.10
    for _ in range(40):
        middle = (below + above) / 2
        if ring.frequency(band, middle) < target:
            below = middle
        else:
            above = middle
    return (below + above) / 2


def driven(p, level):
    """nr as the driver sets it for level: the DAC tap plus the driver's offset."""
    preset = p["preset"]
    return preset["vset0_v"] + level * preset["step_v"] + preset["offset_v"]


def model_point(p, n, band):
    """Expected code and lock point for one N in one band, from the model's tuning."""
    ring = blocks.Ring(p)
    low, high = (ring.frequency(band, driven(p, LMID + sign * GAIN_STEPS)) for sign in (-1, 1))
    kvco = (high - low) / SPAN
    code = min(max(round(PUMP_K * n / kvco), 1), 63)
    return code, lock_point(ring, n, band)


def acceptable_levels(p, vctrl, margin=4e-3):
    """Level nearest the lock point, and its neighbour where that lies within margin of a midpoint."""
    distance = {level: abs(driven(p, level) - vctrl) for level in range(32)}
    nearest = min(distance, key=distance.get)
    return {level for level in distance if distance[level] < distance[nearest] + margin}


def in_dead_band(p, level, vctrl, margin=1e-3):
    """The refresh rests where the driven level lies within a step of vctrl."""
    return abs(driven(p, level) - vctrl) <= p["preset"]["step_v"] + margin


def trip_expected(p, slack=0.2):
    """Trip codes the search may find: the first half-code above the comparator's view of
    the driver's LMID, taken from a crossing anywhere within slack half-steps of the nominal."""
    preset = p["preset"]
    crossing = 2 * (preset["offset_v"] - p["vwin"]["above_offset_v"]) / preset["step_v"]
    return set(range(math.ceil(crossing - slack), math.ceil(crossing + slack) + 1))


def signed6(word):
    return word - 64 if word & 32 else word


async def start(dut, p, n, checks, sim=None):
    """Reset, request N, calibrate and wait for cal_done; returns the bench."""
    if sim is None:
        sim = loop.Loop(p, n=18, band=4, code=10, vctrl=0.75, cal=1, drive=1, level=LMID)
    bench = Bench(dut, sim)
    await bench.reset()
    await bench.write(N_REG, n)

    ungated = []
    bench.watchers.append(lambda out: ungated.append(bench.ref_cycles)
                          if value(dut.clk_gate) and out["cal"] and not value(dut.dut.seq.cal_done)
                          else None)
    calibrated = await bench.wait_status(CAL_DONE, CAL_CYCLES)
    checks.check(calibrated, f"cal_done within {CAL_CYCLES} cycles")
    checks.check(not ungated, f"clk_out gated during calibration (ungated at {ungated[:3]})")
    bench.watchers.clear()
    bench.cal_cycles = bench.ref_cycles
    return bench


async def lock(bench, checks, n):
    locked = await bench.wait_status(LOCKED, LOCK_CYCLES)
    checks.check(locked, f"lock at N = {n} within {LOCK_CYCLES} cycles")
    error = abs(bench.sim.frequency / (n * REF_HZ) - 1)
    checks.check(error < SETTLED, f"frequency at N = {n} off by {error:.2e}")
    # clk_gate follows the locked flag by one cycle
    await bench.cycles(2)
    checks.check(value(bench.dut.clk_gate) == 1, "clk_out ungated after lock")
    return locked


def check_table(checks, p, table):
    for index, entry in enumerate(table):
        n = 9 + index
        target = n * REF_HZ
        low, high = band_range(p, n, entry["band"])
        checks.check(not entry["fail"], f"N = {n}: no cal_fail")
        checks.check(not entry["stale"], f"N = {n}: not stale after calibration")
        checks.check(low <= target <= high,
                     f"N = {n}: band {entry['band']} ({low / 1e6:.0f} to {high / 1e6:.0f} MHz) "
                     f"brackets {target / 1e6:.0f} MHz")
        code, vctrl = model_point(p, n, entry["band"])
        checks.check(abs(entry["code"] - code) <= max(1, round(0.1 * code)),
                     f"N = {n}: code {entry['code']} against {code} from the model's Kvco")
        checks.check(entry["level"] in acceptable_levels(p, vctrl),
                     f"N = {n}: level {entry['level']} ({driven(p, entry['level']):.4f} V) "
                     f"nearest the lock point {vctrl:.4f} V")


def check_trip(checks, dut, p):
    trip = signed6(value(dut.dut.trip))
    expected = trip_expected(p)
    checks.check(trip in expected and not value(dut.dut.trip_fail),
                 f"trip code {trip} half-steps against {sorted(expected)}")
    return trip


async def run_cases(dut, cases):
    """Runs cases in order, each on the state the one before left; a case that stops ends the run."""
    failed = 0
    for name, case in cases:
        checks = Checks(dut, name)
        try:
            await case(checks)
        except Exception as error:
            checks.check(False, f"stopped: {error!r}")
            failed += checks.finish()
            break
        failed += checks.finish()
    assert failed == 0, f"{failed} failed checks"


async def cold_start(dut, checks, p, n, state, label):
    bench = await start(dut, p, n, checks)
    table = await bench.table()
    dut._log.info("%s table %s", label, table)
    check_table(checks, p, table)
    trip = check_trip(checks, dut, p)
    checks.check(not await bench.status() & CAL_FAIL, "cal_fail status clear")
    await lock(bench, checks, n)
    dut._log.info("%s: calibration %d cycles, trip code %d", label, bench.cal_cycles, trip)
    state.update(bench=bench, p=p, table=table)


# hops

def hop_sequence(first=18):
    """An Euler circuit through all 90 ordered pairs of N = 9 to 18."""
    remaining = {a: [b for b in range(18, 8, -1) if b != a] for a in range(9, 19)}
    stack, circuit = [first], []
    while stack:
        here = stack[-1]
        if remaining[here]:
            stack.append(remaining[here].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


async def timed_hop(bench, n):
    """Writes N and watches the hop: (settling seconds, hop_done seen, reference cycles taken,
    pulses in acq). bench.close holds the time from the write to the loop's closing, and
    bench.hop_edges the request's controls and the edges counted to each step."""
    dut = bench.dut
    record = {"start": None, "edges": [], "acq": 0, "fb": None, "ref": None, "last": None}
    edges = bench.hop_edges = {}
    bench.close = math.inf

    def on_ref(out):
        if record["start"] is None and value(dut.dut.n_written):
            record["start"] = bench.sim.time
        if record["start"] is None:
            return
        if record["fb"] is None and value(dut.dut.hop.busy):
            record["fb"] = 0
            edges["request"] = {name: out[name] for name in ("cal", "drive", "level", "half")}
        if record["ref"] is not None:
            record["ref"] += 1
            if not out["cal"] and "close" not in edges:
                edges["close"] = record["ref"]
                bench.close = bench.sim.time - record["start"]
        if out["acq"] and out["boost"]:
            record["acq"] += 1

    def on_fb(time):
        if record["start"] is None:
            return
        record["edges"].append((time, bench.sim.n, bool(value(dut.cal))))
        if record["fb"] is None:
            return
        record["fb"] += 1
        out = bench.outputs()
        if record["last"] is not None:
            if (out["p"], out["s"]) != (record["last"]["p"], record["last"]["s"]):
                edges.setdefault("p_s", record["fb"])
            if (out["band"], out["code"]) != (record["last"]["band"], record["last"]["code"]) \
                    or value(dut.dut.hop.acknowledge) != record["acknowledge"]:
                if "band" not in edges:
                    edges["band"] = record["fb"]
                    record["ref"] = 0
        record["last"] = out
        record["acknowledge"] = value(dut.dut.hop.acknowledge)

    bench.watchers.append(on_ref)
    bench.fb_watchers.append(on_fb)
    try:
        begin = bench.ref_cycles
        await bench.write(N_REG, n)
        done = await bench.wait_status(HOP_DONE, 2 * HOP_DONE_CYCLES, every=4)
        taken = bench.ref_cycles - begin
        settle = math.inf
        while record["start"] is not None and bench.sim.time - record["start"] < HOP_RUN:
            settle = settle_time(record["start"], record["edges"], n * REF_HZ)
            if math.isfinite(settle):
                break
            await bench.cycles(10)
    finally:
        bench.watchers.remove(on_ref)
        bench.fb_watchers.remove(on_fb)
    return settle, done, taken, record["acq"]


def check_hop_edges(checks, edges, entry, label):
    request = {"cal": 1, "drive": 1, "level": entry["level"], "half": 0}
    checks.check(edges.get("request") == request,
                 f"{label}: controls at the request {edges.get('request')}, expected {request}")
    steps = {"p_s": edges.get("p_s"), "band": edges.get("band"), "close": edges.get("close")}
    expected = {"p_s": PS_EDGE, "band": BAND_EDGE, "close": CLOSE_EDGE}
    checks.check(steps == expected, f"{label}: edges to p and s, band, close {steps}, expected {expected}")


async def settled_table(bench, tries=10, gap=100):
    """The table once two reads gap cycles apart agree, or None.

    The table is read one entry at a time over 30 cycles, so a refresh step taken during
    a read would leave the entries before it unshifted and those after it shifted."""
    last = await bench.table()
    for _ in range(tries):
        await bench.cycles(gap)
        table = await bench.table()
        if table == last:
            return table
        last = table
    return None


async def hops(dut, checks, bench, table, label, follow_table=True):
    """All 90 hops; returns the longest settling (seconds)."""
    sequence = hop_sequence(await bench.read(N_REG))
    checks.check(len(sequence) == 91 and len(set(zip(sequence, sequence[1:]))) == 90,
                 "hop list covers all 90 ordered pairs")
    bench.same_edge_changes = 0
    await bench.write(STATUS, LOST)
    before = await settled_table(bench)
    checks.check(before is not None, "the table holds still before the hops")
    before = before or await bench.table()
    slowest_done = 0
    longest = (0.0, None, None)
    for source, n in zip(sequence, sequence[1:]):
        settle, done, taken, pulses = await timed_hop(bench, n)
        slowest_done = max(slowest_done, taken)
        if settle > longest[0] or longest[1] is None:
            longest = (settle, (source, n), bench.close)
        checks.check(settle <= HOP_LIMIT, f"hop {source} to {n}: settled in {settle * 1e6:.3f} us")
        checks.check(pulses == ACQ_CYCLES, f"hop {source} to {n}: {pulses} pulses in acquisition")
        check_hop_edges(checks, bench.hop_edges, before[n - 9], f"hop {source} to {n}")
        if not checks.check(done and taken <= HOP_DONE_CYCLES,
                            f"hop {source} to {n}: hop_done after {taken} cycles"):
            continue
        error = abs(bench.sim.frequency / (n * REF_HZ) - 1)
        checks.check(error < SETTLED, f"hop {source} to {n}: frequency off by {error:.2e}")
        out = bench.outputs()
        entry = table[n - 9]
        checks.check(2 * out["p"] + out["s"] == n and out["band"] == entry["band"]
                     and out["code"] == entry["code"] and out["cal"] == 0 and out["drive"] == 0
                     and out["acq"] == 0 and out["boost"] == 0,
                     f"hop {source} to {n}: controls {out} against entry {entry}")
    checks.check(bench.same_edge_changes == 0,
                 f"band and code one fb edge after p and s ({bench.same_edge_changes} hops not)")
    checks.check(not await bench.status() & LOST, "no loss of lock flagged over the hops")
    if follow_table:
        after = await bench.table()
        moved = [9 + i for i, (a, b) in enumerate(zip(before, after)) if a["level"] != b["level"]]
        checks.check(not moved, f"no level refreshed between hops (moved: {moved})")
    source, n = longest[1]
    dut._log.info("%s: longest hop %.3f us (%d to %d, loop closed at %.3f us), slowest hop_done %d cycles",
                  label, longest[0] * 1e6, source, n, longest[2] * 1e6, slowest_done)
    return longest[0]


# cases

@cocotb.test()
async def typical(dut):
    state = {}

    async def cold(checks):
        await cold_start(dut, checks, params.load("tt"), 18, state, "cold_start_tt")

    async def illegal(checks):
        await illegal_n(dut, checks, state["bench"])

    async def hop_all(checks):
        await hops(dut, checks, state["bench"], state["table"], "hops_tt")

    async def loss_case(checks):
        await loss(dut, checks, state["bench"])

    async def stale_case(checks):
        await stale(dut, checks, state["bench"], state["p"])

    async def bus_write_case(checks):
        await bus_write_shift(dut, checks, state["bench"], state["p"])

    async def drift_case(checks):
        await drift_to_edge(dut, checks, state["bench"])

    await run_cases(dut, [("cold_start_tt", cold), ("illegal_n", illegal), ("hops_tt", hop_all),
                          ("loss_tt", loss_case), ("stale_tt", stale_case),
                          ("bus_write_shift_tt", bus_write_case), ("drift_tt", drift_case)])


@cocotb.test()
async def slow(dut):
    """Tables from -40 C run at 125 C, then the corner's own."""
    p = params.load("ss")
    cold_p = params.opposite(p)
    state = {}

    async def cold(checks):
        await cold_start(dut, checks, cold_p, 9, state, "cold_start_ss_opposite")

    async def hop_opposite(checks):
        bench = state["bench"]
        bench.sim.retune(p)
        await bench.cycles(200)
        # the running entry refreshes at 125 C, and the others follow its steps
        checks.check(await bench.wait_status(LOCKED, LOCK_CYCLES), "locked at N = 9 at 125 C")
        await bench.cycles(300)
        shifted = await bench.table()
        check_shift(checks, state["table"], shifted, 9 - 9)
        dut._log.info("hops_ss_opposite: levels %s at -40 C, %s at 125 C",
                      [entry["level"] for entry in state["table"]], [entry["level"] for entry in shifted])
        await hops(dut, checks, bench, state["table"], "hops_ss_opposite")

    async def recalibrate(checks):
        bench = state["bench"]
        await bench.write(CONTROL, 1)
        await bench.cycles(10)
        calibrated = await bench.wait_status(CAL_DONE, CAL_CYCLES)
        checks.check(calibrated, f"cal_done within {CAL_CYCLES} cycles of the recalibration")
        table = await bench.table()
        dut._log.info("cold_start_ss table %s", table)
        check_table(checks, p, table)
        check_trip(checks, dut, p)
        await lock(bench, checks, await bench.read(N_REG))
        state["table"] = table

    async def hop_own(checks):
        await hops(dut, checks, state["bench"], state["table"], "hops_ss")

    await run_cases(dut, [("cold_start_ss_opposite", cold), ("hops_ss_opposite", hop_opposite),
                          ("cold_start_ss", recalibrate), ("hops_ss", hop_own)])


@cocotb.test()
async def fast(dut):
    async def cold(checks):
        await cold_start(dut, checks, params.load("ff"), 13, {}, "cold_start_ff")
    await run_cases(dut, [("cold_start_ff", cold)])


@cocotb.test()
async def offsets(dut):
    """Comparator and driver offsets at 3 sigma, each sign pair."""
    cases = []
    for comparator in (1, -1):
        for driver in (1, -1):
            name = f"offsets_{'+' if comparator > 0 else '-'}{'+' if driver > 0 else '-'}"
            cases.append((name, lambda checks, c=comparator, d=driver, name=name:
                          offset_case(dut, checks, 3 * c * COMPARATOR_SIGMA, 3 * d * DRIVER_SIGMA, name)))
    await run_cases(dut, cases)


async def offset_case(dut, checks, comparator_v, driver_v, label):
    p = params.load("tt")
    p["preset"]["offset_v"] = driver_v
    p["vwin"]["above_offset_v"] = comparator_v
    dut._log.info("%s: comparator %+.1f mV, driver %+.1f mV", label, comparator_v * 1e3, driver_v * 1e3)
    state = {}
    await cold_start(dut, checks, p, 13, state, label)
    bench, table = state["bench"], state["table"]

    longest = 0.0
    for source, n in ((13, 18), (18, 9), (9, 13)):
        settle, done, _, _ = await timed_hop(bench, n)
        longest = max(longest, settle)
        checks.check(done and settle <= HOP_LIMIT, f"hop {source} to {n}: settled in {settle * 1e6:.3f} us")
    await lock(bench, checks, 13)
    await refresh_rests(dut, checks, bench, p, 13, table[13 - 9]["band"], label)

    # a drift of about two steps, which the refresh follows
    for _ in range(10):
        drift(bench.sim, 0.996)
        await bench.cycles(20)
    await bench.cycles(300)
    await refresh_rests(dut, checks, bench, p, 13, table[13 - 9]["band"], label + " after drift")
    dut._log.info("%s: longest of 3 hops %.3f us", label, longest * 1e6)


async def refresh_rests(dut, checks, bench, p, n, band, label):
    """The running entry's level rests within the dead band of the lock point."""
    levels = []
    bench.watchers.append(lambda out: levels.append(value(dut.dut.table_entry) >> 9 & 31))
    await bench.cycles(200)
    bench.watchers.pop()
    vctrl = lock_point(bench.sim.ring, n, band)
    level = levels[-1]
    checks.check(in_dead_band(p, level, vctrl),
                 f"{label}: level {level} ({driven(p, level):.4f} V as driven) rests within a step "
                 f"of the lock point {vctrl:.4f} V")
    checks.check(len(set(levels[100:])) == 1, f"{label}: level steady over 100 cycles ({sorted(set(levels))})")
    entry = (await bench.table())[n - 9]
    checks.check(not entry["stale"], f"{label}: running entry not stale")
    dut._log.info("%s: level %d at lock point %.4f V", label, level, vctrl)


def shifted_level(level, steps):
    return min(max(level + steps, 0), 31)


def check_shift(checks, before, after, running):
    """The other entries moved with the running entry's steps and went stale if it moved."""
    steps = after[running]["level"] - before[running]["level"]
    wrong = [9 + i for i, (a, b) in enumerate(zip(before, after)) if i != running
             and (b["level"] != shifted_level(a["level"], steps) or (steps and not b["stale"]))]
    checks.check(not wrong, f"every other entry moved {steps:+d} steps with N = {9 + running}"
                            f"{' and is stale' if steps else ''} (not: {wrong})")
    return steps


async def stale(dut, checks, bench, p):
    """A drift moves the running entry, the others move with it and go stale, and a hop to one settles."""
    await bench.cycles(100)
    table = await bench.table()
    band = table[18 - 9]["band"]
    checks.check(not table[18 - 9]["stale"], "running entry fresh before the drift")
    for _ in range(10):
        drift(bench.sim, 0.995)
        await bench.cycles(20)
    await bench.cycles(200)
    moved = await bench.table()
    vctrl = lock_point(bench.sim.ring, 18, band)
    checks.check(moved[18 - 9]["level"] - table[18 - 9]["level"] >= 2,
                 f"N = 18 level followed the drift from {table[18 - 9]['level']} to {moved[18 - 9]['level']}")
    checks.check(in_dead_band(p, moved[18 - 9]["level"], vctrl),
                 f"N = 18 level {moved[18 - 9]['level']} within a step of the lock point {vctrl:.4f} V")
    checks.check(not moved[18 - 9]["stale"], "running entry not stale")
    check_shift(checks, table, moved, 18 - 9)

    settle, done, _, pulses = await timed_hop(bench, 9)
    checks.check(done and settle <= HOP_LIMIT, f"hop 18 to 9 from a stale level: settled in {settle * 1e6:.3f} us")
    checks.check(pulses == ACQ_CYCLES, f"hop 18 to 9: {pulses} pulses in acquisition")
    await lock(bench, checks, 9)
    await bench.cycles(200)
    after = await bench.table()
    band9 = after[0]["band"]
    vctrl = lock_point(bench.sim.ring, 9, band9)
    checks.check(not after[0]["stale"], "N = 9's own refresh cleared its stale bit")
    checks.check(in_dead_band(p, after[0]["level"], vctrl),
                 f"N = 9 level {moved[0]['level']} refreshed to {after[0]['level']}, lock point {vctrl:.4f} V")
    steps = check_shift(checks, moved, after, 0)
    checks.check(bool(after[18 - 9]["stale"]) == bool(steps),
                 f"N = 18 {'stale' if after[18 - 9]['stale'] else 'fresh'} after N = 9 moved {steps:+d} steps")
    dut._log.info("stale_tt: N = 18 level %d to %d, others shifted, hop to stale N = 9 settled in %.3f us, "
                  "N = 9 level %d to %d", table[9]["level"], moved[9]["level"], settle * 1e6,
                  moved[0]["level"], after[0]["level"])


async def bus_write_shift(dut, checks, bench, p):
    """Bus writes to the table while the refresh moves the running entry. The written entry
    must take the written word whole; every other entry moves with the running one."""
    regs = dut.dut.regs
    running = await bench.read(N_REG) - 9
    original = [await bench.read(TABLE + 4 * i) for i in range(10)]
    other = (running + 5) % 10
    seen = {"running": 0, "other": 0, "shifts": 0}
    wrong = []
    pending = {}

    def before_edge():
        pending.clear()
        if not value(dut.dut.shift_others):
            return
        pending["words"] = [value(regs.band_table[i]) for i in range(10)]
        pending["hit"] = value(regs.bus_hit)
        pending["word"] = value(regs.pwdata)
        pending["up"] = value(dut.dut.shift_up)
        pending["new"] = value(dut.dut.new_level)

    def after_edge(out):
        if not pending:
            return
        seen["shifts"] += 1
        words = [value(regs.band_table[i]) for i in range(10)]
        for i, (old, new) in enumerate(zip(pending["words"], words)):
            if pending["hit"] >> i & 1:
                expected = pending["word"]
                seen["running" if i == running else "other"] += 1
            elif i == running:
                expected = old & ~(31 << 9) | pending["new"] << 9
            else:
                level = shifted_level(old >> 9 & 31, 1 if pending["up"] else -1)
                expected = old & ~(31 << 9) & 0x7FFF | level << 9 | 1 << 15
            if new != expected:
                wrong.append((i, f"{old:#06x}", f"{new:#06x}", f"{expected:#06x}"))

    # Above held high walks the running level up a step every few cycles, and writes of the
    # running entry's own word pull it back down, so it never reaches 31. The gaps between
    # writes vary, since a fixed spacing locks onto the refresh's period.
    bench.fall_watchers.append(before_edge)
    bench.watchers.append(after_edge)
    bench.above_override = 1
    try:
        for count in range(120):
            index = running if count % 2 else other
            await bench.write(TABLE + 4 * index, original[index])
            await bench.cycles(count % 5)
            if seen["running"] >= 2 and seen["other"] >= 2:
                break
    finally:
        bench.above_override = None
        bench.fall_watchers.remove(before_edge)
        bench.watchers.remove(after_edge)

    checks.check(seen["running"] >= 1 and seen["other"] >= 1,
                 f"bus writes in a shift cycle: {seen['running']} to the running entry, "
                 f"{seen['other']} to another, over {seen['shifts']} shifts")
    checks.check(not wrong, f"table after a shift with a bus write (entry, before, after, expected): {wrong[:4]}")

    # the refresh brings the running entry back, and the table is written back as it was
    await bench.cycles(300)
    table = await bench.table()
    band = table[running]["band"]
    vctrl = lock_point(bench.sim.ring, 9 + running, band)
    checks.check(in_dead_band(p, table[running]["level"], vctrl),
                 f"N = {9 + running} level {table[running]['level']} back within a step of the lock point")
    for index in range(10):
        await bench.write(TABLE + 4 * index, original[index])
    dut._log.info("bus_write_shift_tt: %d shifts, %d with a write to the running entry, %d to another",
                  seen["shifts"], seen["running"], seen["other"])


STEADY_CYCLES = 10000
# the refresh holds each test code this many cycles after its overdrive (REFRESH_HOLD 6,
# OVERDRIVE 2)
HOLD_RANGE = (4, 6)


def dead_band_position(p, n, trip):
    """Where N's lock point lies in the dead band of the level that contains it, in
    half-steps from the dead band's centre as the comparator sees it (the band is +-1)."""
    preset = p["preset"]
    vctrl = p["table"][str(n)]["vctrl"]
    half = preset["step_v"] / 2
    code = (vctrl - p["vwin"]["above_offset_v"] - preset["vset0_v"]) / half - trip
    level = min(max(round(code / 2), 0), 31)
    return code - 2 * level


def steady_divider(p, trip):
    """The N whose lock point lies farthest from its dead band's centre, nearest an edge.

    A tap that has not settled when the comparator decides shrinks the dead band from
    an approach inside it, and a lock point near the edge then moves its level."""
    position = {n: abs(dead_band_position(p, n, trip)) for n in range(9, 19)}
    return max(position, key=position.get), position


@cocotb.test()
async def steady(dut):
    """Constant temperature: the refresh holds every level for 10,000 locked cycles."""
    p = params.load("tt")

    async def case(checks):
        tau = p["preset"].get("vset_tau_s", 0.0)
        checks.check(tau > 0, f"the model's tap follows a code change with its measured time constant ({tau:.3g} s)")
        trip = min(trip_expected(p))
        n, position = steady_divider(p, trip)
        dut._log.info("steady_tt: N = %d, lock points %s half-steps from their dead bands' centres",
                      n, {key: round(value, 2) for key, value in position.items()})
        state = {}
        await cold_start(dut, checks, p, n, state, "steady_tt")
        bench = state["bench"]
        await bench.cycles(500)
        await bench.write(STATUS, LOST)
        before = await bench.table()

        moves = []
        codes = []
        bench.watchers.append(lambda out: (moves.append(bench.ref_cycles) if value(dut.dut.shift_others) else None,
                                           codes.append(2 * out["level"] + out["half"])))
        await bench.cycles(STEADY_CYCLES)
        bench.watchers.pop()
        after = await bench.table()

        # runs of one half-code; the first is cut by the watch's start
        runs, length = [], 1
        for previous, code in zip(codes, codes[1:]):
            if code == previous:
                length += 1
            else:
                runs.append((previous, length))
                length = 1
        centre = 2 * after[n - 9]["level"] + signed6(value(dut.dut.trip))
        held = [length for code, length in runs[1:] if abs(code - centre) == 1]
        checks.check(len(codes) >= STEADY_CYCLES, f"{len(codes)} locked reference cycles watched")
        checks.check(not moves, f"no level move over {STEADY_CYCLES} cycles ({len(moves)} moves, first at {moves[:3]})")
        checks.check(held and HOLD_RANGE[0] <= min(held) and max(held) <= HOLD_RANGE[1],
                     f"test codes held {min(held) if held else None} to {max(held) if held else None} cycles")
        checks.check([entry["level"] for entry in after] == [entry["level"] for entry in before],
                     "table levels unchanged")
        checks.check(not after[n - 9]["stale"], "running entry not stale")
        status = await bench.status()
        checks.check(status & LOCKED and not status & LOST, f"lock held throughout ({status:#x})")
        dut._log.info("steady_tt: level %d held over %d cycles, %d moves, test codes held %s cycles, "
                      "runs of %s cycles", after[n - 9]["level"], STEADY_CYCLES, len(moves), sorted(set(held)),
                      sorted({length for _, length in runs[1:]}))

    await run_cases(dut, [("steady_tt", case)])


@cocotb.test()
async def cal_fail(dut):
    async def case(checks):
        p = slowed(params.load("tt"), 0.35)
        top = band_range(p, 18, 7)[1]
        checks.check(top < 18 * REF_HZ, f"scaled model's top band reaches {top / 1e6:.0f} MHz, short of 900")
        bench = await start(dut, p, 18, checks)
        table = await bench.table()
        for index, entry in enumerate(table):
            n = 9 + index
            reachable = any(low <= n * REF_HZ <= high
                            for low, high in (band_range(p, n, band) for band in range(8)))
            if not reachable:
                checks.check(entry["fail"] == 1, f"N = {n}: no band reaches it, cal_fail set")
        checks.check(await bench.status() & CAL_FAIL, "cal_fail status set")
        claimed = await bench.wait_status(LOCKED, 3000)
        checks.check(not claimed, "no lock claimed at N = 18")
        checks.check(value(dut.clk_gate) == 0, "clk_out stays gated")

    await run_cases(dut, [("cal_fail_tt", case)])


async def drift_to_edge(dut, checks, bench):
    opened = []
    bench.watchers.append(lambda out: opened.append(bench.ref_cycles) if out["cal"] else None)
    flagged = False
    for _ in range(80):
        drift(bench.sim, 0.99)
        await bench.cycles(50)
        if await bench.status() & (WINDOW_HIGH | WINDOW_LOW):
            flagged = True
            break
    checks.check(flagged, f"window flag raised, vctrl {bench.sim.vctrl:.3f} V")
    await bench.cycles(200)
    checks.check(not opened, f"loop stays closed, no recalibration (cal high at {opened[:3]})")
    checks.check(value(dut.clk_gate) == 1, "clk_out stays ungated")
    checks.check(value(dut.dut.bandcal.running) == 0, "calibration not started")
    bench.watchers.clear()


async def loss(dut, checks, bench):
    checks.check(await bench.wait_status(LOCKED, LOCK_CYCLES), "locked at N = 18 before the glitch")
    opened = []
    bench.watchers.append(lambda out: opened.append(bench.ref_cycles) if out["cal"] else None)
    band = bench.outputs()["band"]
    bench.band_override = band - 1 if band > 0 else band + 1
    await bench.cycles(40)
    bench.band_override = None
    bench.applied = None
    status = await bench.status()
    checks.check(status & LOST and not status & LOCKED, f"loss flagged after a band glitch ({status:#x})")
    await bench.write(STATUS, LOST)
    relocked = await bench.wait_status(LOCKED, LOCK_CYCLES)
    checks.check(relocked, "lock claimed again")
    error = abs(bench.sim.frequency / (18 * REF_HZ) - 1)
    checks.check(error < SETTLED, f"frequency after recovery off by {error:.2e}")
    checks.check(not opened, "loop stays closed through loss and recovery")
    bench.watchers.clear()


def hop_controls(out):
    return {name: out[name] for name in ("p", "s", "band", "code", "cal", "drive")}


async def illegal_n(dut, checks, bench):
    before = hop_controls(bench.outputs())
    for wrong in (19, 8, 0, 31, 0x112):
        await bench.write(N_REG, wrong)
        checks.check(await bench.read(N_REG) == 18, f"N = {wrong:#x} refused, N stays 18")
        checks.check(await bench.status() & ILLEGAL_N, f"N = {wrong:#x} flagged")
    await bench.cycles(20)
    checks.check(hop_controls(bench.outputs()) == before, "no hop on a refused N")
    checks.check(await bench.status() & LOCKED, "lock kept through refused writes")
    await bench.write(STATUS, ILLEGAL_N)
    checks.check(not await bench.status() & ILLEGAL_N, "illegal-N flag clears on write")


class ReferenceOnly:
    """Reference edges alone, for the monitor cases."""

    wide = hi = lo = above = False
    frequency = vctrl = 0.0

    def __init__(self):
        self.time = 0.0
        self.rising = False

    def next_event(self, falling=False):
        self.rising = not self.rising or not falling
        self.time += 1 / REF_HZ / (2 if falling else 1)
        return self.time, "ref" if self.rising else "ref_fall"

    def controls(self, **settings):
        pass


STROBE_PS = 8890


async def count_pulses(dut, tally):
    while True:
        await RisingEdge(dut.strobe)
        tally[0] += value(dut.edge_pulse)


@cocotb.test()
async def monitor_endless_burst(dut):
    await run_cases(dut, [("monitor_endless_burst", lambda checks: endless_burst(dut, checks))])


async def endless_burst(dut, checks):
    bench = Bench(dut, ReferenceOnly())
    Clock(dut.strobe, STROBE_PS, unit="ps").start()
    await bench.reset()
    await bench.write(THRESHOLD, 255)
    bench.set("edge_in", 1)
    await bench.write(CONTROL, 0b110)
    await bench.cycles(2500)
    first = await bench.read(COUNT)
    await bench.cycles(2500)
    second = await bench.read(COUNT)
    checks.check(first == 4095 and second == 4095, f"count saturates at 4095 ({first}, {second})")
    checks.check(not await bench.read(RESULT) & (1 << 12), "no result while the burst lasts")
    checks.check(value(dut.mon_en) == 1, "mon_en set")


async def measure(bench, threshold, tally):
    await bench.write(THRESHOLD, threshold)
    tally[0] = 0
    await bench.write(CONTROL, 0b110)
    await bench.cycles(10)
    for burst in range(16):
        bench.set("edge_in", 1)
        await bench.cycles(2 + burst % 2)
        bench.set("edge_in", 0)
        await bench.cycles(150)
    await bench.cycles(20)
    return await bench.read(RESULT)


@cocotb.test()
async def monitor_pass_fail(dut):
    await run_cases(dut, [("monitor_pass_fail", lambda checks: pass_fail(dut, checks))])


async def pass_fail(dut, checks):
    bench = Bench(dut, ReferenceOnly())
    Clock(dut.strobe, STROBE_PS, unit="ps").start()
    tally = [0]
    cocotb.start_soon(count_pulses(dut, tally))
    await bench.reset()
    result = await measure(bench, 255, tally)
    total = result & 0xFFF
    checks.check(result & (1 << 12), "result done after 16 bursts")
    checks.check(total == tally[0] and total > 16, f"total {total} against {tally[0]} pulses")
    threshold = math.ceil(total / 16)
    for limit in (threshold, threshold - 1, 1):
        result = await measure(bench, limit, tally)
        run_total = result & 0xFFF
        passed = (result >> 13) & 1
        checks.check(run_total == tally[0] and passed == int(run_total <= 16 * limit),
                     f"threshold {limit}: pass {passed} for total {run_total} ({tally[0]} pulses)")
