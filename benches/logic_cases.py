import json
import math
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from benches.logic_harness import (BUSY, CAL_ERROR, CALIBRATE, CALIBRATION_LIMIT, CLEAR_ERROR, CONTROL, COUNT,
                                   COUNT_VALID, DEVIATION, EDGE_COUNT, EDGE_INDEX, ENABLE, GAIN, GAIN_INDEX, LOCK,
                                   OUTSIDE, PERIOD_NS, RATIO, REFUSED, SELF_TEST, SKIP_CALIBRATION, STATUS, TEST_DONE,
                                   Harness, Timeout)
from model.plant import Plant
from model.sequence import CONTROLLER, closure_cycles, parameter

RATIOS = range(6, 13)
SEED = 20261221
LOCK_LIMIT = 400
# lock rises this many cycles after the last wide comparison, and a stopped ring drops it within
# the second figure
LOCK_RISE_CYCLES = 67
DEAD_RING_CYCLES = 6
# a window of the running loop; the first one after a write ends this long after lock rises
WINDOW_CYCLES = 256
OUTPUTS = ("rdata", "en_bias", "en_reg", "en_cp", "trim", "tap_sel", "tap_en", "preset", "band",
           "ratio", "restart", "rst", "lock", "cal_error")

RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.json"))
good_codes = {}


def record(**figures):
    data = json.loads(RESULTS.read_text()) if RESULTS.exists() else {}
    for name, value in figures.items():
        if isinstance(value, dict):
            data.setdefault(name, {}).update(value)
        else:
            data[name] = value
    RESULTS.write_text(json.dumps(data, indent=1))


def ideal_trim(plant):
    return min(range(16), key=lambda k: abs(math.log(plant.pump_amps(k) / plant.code8)))


def controller_parameter(name):
    return parameter(CONTROLLER.read_text(), name, CONTROLLER)


def central_codes(plant):
    """The most central pair within half a tap step of each target, as band search picks it."""
    codes = {}
    for n in RATIOS:
        target = n * 50e6
        options = []
        for band in range(8):
            for tap in range(12, 21):
                hz = plant.ring_hz(band, plant.tap_voltage(tap))
                step = (plant.ring_hz(band, plant.tap_voltage(tap + 1))
                        - plant.ring_hz(band, plant.tap_voltage(tap - 1))) / 2
                if abs(hz - target) <= step / 2:
                    options.append((abs(tap - 16), abs(hz - target), band, tap))
        _, _, band, tap = min(options)
        codes[n] = {"band": band, "tap": tap, "trim": ideal_trim(plant)}
    return codes


def weight(n, running, gains):
    """Sixteenths of a tap that ratio n follows for each step of the running ratio."""
    if gains[n] == 0:
        return 16
    quotient = (32 * n * gains[running] + running * gains[n]) // (2 * running * gains[n])
    return min(quotient, 63)


def follower_tap(base, shift):
    return min(31, max(0, base + (shift + 8) // 16))


def nearest_tap(plant, band, hz):
    return min(range(32), key=lambda t: abs(math.log(plant.ring_hz(band, plant.tap_voltage(t)) / hz)))


def euler_route(start, rng):
    """Every ordered pair of distinct ratios once, as one walk."""
    edges = {a: [b for b in RATIOS if b != a] for a in RATIOS}
    for targets in edges.values():
        rng.shuffle(targets)
    stack, route = [start], []
    while stack:
        node = stack[-1]
        if edges[node]:
            stack.append(edges[node].pop())
        else:
            route.append(stack.pop())
    return route[::-1]


async def start_running(harness, ratio):
    await harness.load_codes(good_codes or central_codes(harness.plant))
    await harness.power_up(ratio, skip=True)
    await harness.wait_for(harness.locked, LOCK_LIMIT, step=4)


async def running_harness(dut, ratio):
    harness = Harness(dut)
    await harness.start()
    await start_running(harness, ratio)
    return harness


async def relock(harness):
    """Cycles from a ratio write until lock returns; lock must fall on the edge after the write."""
    await harness.wait_for(lambda: not harness.locked(), 1, step=1)
    return await harness.wait_for(harness.locked, LOCK_LIMIT, step=2)


async def window_after(harness, cycle):
    """The first window of the running loop that ends after the given cycle."""
    while True:
        found = [w for w in harness.windows if w["cycle"] > cycle and w["valid"]]
        if found:
            return found[0]
        await harness.cycles(16)


@cocotb.test()
async def reset_unknowns(dut):
    unknown = set()

    def check():
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)

    dut.rst_n.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.we.value = 0
    dut.above.value = 0
    dut.wide.value = 0
    dut.mon_clk.value = 0
    cocotb.start_soon(Clock(dut.clk_ref, PERIOD_NS, unit="ns").start())
    for _ in range(3):
        await RisingEdge(dut.clk_ref)
    await ReadOnly()
    check()
    await FallingEdge(dut.clk_ref)
    dut.rst_n.value = 1
    for address in range(16):
        await FallingEdge(dut.clk_ref)
        dut.addr.value = address
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        check()
    record(unknown_outputs=len(unknown))
    assert not unknown, f"unknown after reset: {sorted(unknown)}"


@cocotb.test()
async def calibration(dut):
    harness = Harness(dut)
    plant = harness.plant
    await harness.start()
    await harness.write(RATIO, 6)
    await harness.write(CONTROL, ENABLE)
    await harness.cycles(2000)
    await harness.write(RATIO, 9)
    await harness.write(9, 0x7FF)
    during = await harness.status()
    await harness.wait_for(lambda: not harness.busy(), CALIBRATION_LIMIT, step=64)
    status = await harness.status()
    codes = await harness.codes()
    problems = []
    if not during & BUSY or not during & REFUSED:
        problems.append("writes during the calibration not refused")
    if status & CAL_ERROR:
        problems.append("calibration error raised")
    if status & OUTSIDE:
        problems.append("a stored tap outside the lock window")
    if await harness.read(RATIO) != 6:
        problems.append("ratio changed by a write during the calibration")
    charge = controller_parameter("CHARGE_CYCLES") * PERIOD_NS * 1e-9
    widths = sorted({round(t * 1e12) for t in harness.charges})
    dut._log.info("trim charges %s ps against %d cycles", widths, controller_parameter("CHARGE_CYCLES"))
    if len(harness.charges) != len(RATIOS) or any(abs(t - charge) > 1e-12 for t in harness.charges):
        problems.append(f"trim charges of {widths} ps against {charge * 1e12:.0f} ps")
    central = central_codes(plant)
    for n, code in codes.items():
        hz = plant.ring_hz(code["band"], plant.tap_voltage(code["tap"]))
        error = hz / (n * 50e6) - 1
        dut._log.info("N=%d band %d tap %d trim %d preset error %+.2f %%", n, code["band"],
                      code["tap"], code["trim"], 100 * error)
        if not code["valid"]:
            problems.append(f"N={n} invalid")
        if abs(error) > 0.03:
            problems.append(f"N={n} preset {100 * error:+.1f} %")
        if not 12 <= code["tap"] <= 20:
            problems.append(f"N={n} tap {code['tap']} outside the lock window")
        if abs(code["trim"] - ideal_trim(plant)) > 1:
            problems.append(f"N={n} trim {code['trim']}")
        if (code["band"], code["tap"]) != (central[n]["band"], central[n]["tap"]):
            problems.append(f"N={n} band {code['band']} T{code['tap']}, most central "
                            f"band {central[n]['band']} T{central[n]['tap']}")
    good_codes.update(codes)
    waited = await harness.wait_for(harness.locked, LOCK_LIMIT, step=4)
    dut._log.info("locked %d cycles after the calibration ended", waited)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def ratio_changes(dut):
    rng = random.Random(SEED)
    harness = await running_harness(dut, 6)
    route = euler_route(6, rng)
    harness.closure_delays.clear()
    counts = {n: [] for n in RATIOS}
    problems = []
    for previous, ratio in zip(route, route[1:]):
        # a random point in the running window
        done = harness.done_count
        await harness.wait_for(lambda: harness.done_count > done, 600, step=1)
        await harness.cycles(rng.randrange(256))
        written = harness.cycle
        await harness.write(RATIO, ratio)
        try:
            waited = await relock(harness)
        except Timeout:
            problems.append(f"{previous}->{ratio}: lock held or not back")
            continue
        window = await window_after(harness, written)
        counts[ratio].append(window["count"])
        dut._log.info("%d -> %d: lock after %d cycles, count %d", previous, ratio, waited, window["count"])
    await harness.cycles(300)

    flags = [w for w in harness.windows if w["valid"] and w["deviation"]]
    for window in flags:
        problems.append(f"flag at N={window['ratio']} count {window['count']}")
    for window in harness.windows:
        if window["valid"] and window["lock"]:
            counts[window["ratio"]].append(window["count"])
    bad_ratios = [n for n in RATIOS if not counts[n] or any(abs(c - 32 * n) > 1 for c in counts[n])]
    record(monitor_ratio_errors=len(bad_ratios), ratio_changes=len(route) - 1,
           false_flags=len(flags))
    late = [c for c in harness.closures if not (c[0] == 1 and c[1] == 0)]
    if late:
        problems.append(f"{len(late)} closures with the detector reset out of order")
    closure = closure_cycles()
    dut._log.info("write to restart release: %s cycles, sequence model %d",
                  sorted(set(harness.closure_delays)), closure)
    if len(harness.closure_delays) != len(route) - 1 or set(harness.closure_delays) != {closure}:
        problems.append(f"write to closure {sorted(set(harness.closure_delays))} cycles against {closure}")

    await harness.write(RATIO, 13)
    status = await harness.status()
    if not status & REFUSED or await harness.read(RATIO) != route[-1]:
        problems.append("ratio 13 accepted")
    if bad_ratios:
        problems.append(f"counts off 32N at {bad_ratios}")
    assert len(route) == 43, f"route of {len(route) - 1} changes"
    assert not problems, "; ".join(problems)


@cocotb.test()
async def frequency_error(dut):
    rng = random.Random(SEED + 1)
    worst = 0
    problems = []
    harness = None
    for ratio, scale in ((6, 1.02), (6, 0.98), (12, 1.02), (12, 0.98)):
        if harness is None:
            harness = await running_harness(dut, ratio)
        else:
            await harness.reset(Plant())
            await start_running(harness, ratio)
        await harness.cycles(rng.randrange(256, 512))
        start = harness.done_count
        harness.plant.mon_scale = scale
        try:
            await harness.wait_for(lambda: harness.dut.lock_detector.deviation.value == 1, 6 * 256, step=1)
            windows = harness.done_count - start
        except Timeout:
            windows = 6
        flagged = harness.cycle
        worst = max(worst, windows)
        dut._log.info("N=%d, error %+.0f %%: flagged in window %d", ratio, 100 * (scale - 1), windows)
        if harness.locked():
            problems.append(f"N={ratio}: lock held with the flag")

        # lock returns only after a good window
        harness.plant.mon_scale = 1.0
        try:
            await harness.wait_for(harness.locked, 4 * 256, step=1)
        except Timeout:
            problems.append(f"N={ratio}: no lock after the error was removed")
            continue
        good = [w for w in harness.windows
                if flagged < w["cycle"] <= harness.cycle and w["valid"] and not w["deviation"]]
        if not good:
            problems.append(f"N={ratio}: lock back with no good window")
    record(flag_windows=worst)
    assert worst <= 2 and not problems, "; ".join(problems) or f"flagged after {worst} windows"


@cocotb.test()
async def count_error_rewrite(dut):
    harness = await running_harness(dut, 9)
    await harness.cycles(300)
    harness.plant.mon_scale = 1.02
    await harness.wait_for(lambda: harness.dut.lock_detector.deviation.value == 1, 6 * 256, step=1)
    await harness.write(RATIO, 9)
    rewritten = harness.cycle
    held = 0
    for _ in range(3 * 256):
        await harness.cycles(1)
        held += harness.locked()
    dut._log.info("count 2 %% high and N=9 written again: %d locked cycles in the next %d", held, 3 * 256)
    problems = []
    if held:
        problems.append(f"lock high {held} cycles at a wrong count after the rewrite")
    harness.plant.mon_scale = 1.0
    try:
        await harness.wait_for(harness.locked, 4 * 256, step=1)
    except Timeout:
        problems.append("no lock after the error was removed")
    good = [w for w in harness.windows
            if w["cycle"] > rewritten and w["valid"] and not w["deviation"] and w["ratio"] == 9]
    if not good:
        problems.append("lock back with no good window")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def dead_ring(dut):
    harness = await running_harness(dut, 10)
    await harness.cycles(300)
    harness.plant.ring_scale = 0.0
    stopped = harness.cycle
    try:
        waited = await harness.wait_for(lambda: not harness.locked(), 32, step=1)
    except Timeout:
        waited = None
    dut._log.info("ring stopped while locked: lock low after %s cycles", waited)
    assert waited is not None and waited <= DEAD_RING_CYCLES, \
        f"lock still high {harness.cycle - stopped} cycles after the ring stopped"


@cocotb.test()
async def lost_feedback_edge(dut):
    # one lost edge ends its comparison a period late, which reads as wide
    harness = await running_harness(dut, 10)
    await harness.cycles(300)
    first = len(harness.wide_cycles)
    harness.plant.drop_feedback_edge()
    lost = harness.cycle
    try:
        waited = await harness.wait_for(lambda: not harness.locked(), 32, step=1)
    except Timeout:
        waited = None
    wide = harness.wide_cycles[first:]
    dut._log.info("feedback edge lost in cycle %d: wide comparisons %s, lock low after %s cycles", lost, wide, waited)
    assert waited is not None and waited <= 5, f"lock held after a lost feedback edge (wide comparisons {wide})"


@cocotb.test()
async def phase_kick(dut):
    harness = await running_harness(dut, 8)
    await harness.cycles(300)
    assert harness.locked(), "not locked before the kick"
    first = len(harness.wide_cycles)
    changes = len(harness.lock_changes)
    harness.plant.delay_feedback(3e-9)
    await harness.cycles(400)
    wide = harness.wide_cycles[first:]
    falls = [c for c, value in harness.lock_changes[changes:] if value == 0]
    rises = [c for c, value in harness.lock_changes[changes:] if value == 1]
    problems = []
    if not wide or not falls or not rises:
        problems.append(f"wide comparisons {wide}, lock falls {falls}, rises {rises}")
    else:
        dut._log.info("kick of 3 ns: wide comparisons in cycles %d to %d (%d), lock low from %d to %d",
                      wide[0], wide[-1], len(wide), falls[0], rises[0])
        if not 0 < falls[0] - wide[0] <= 3:
            problems.append(f"lock fell {falls[0] - wide[0]} cycles after the first wide comparison")
        if rises[0] - wide[-1] != LOCK_RISE_CYCLES:
            problems.append(f"lock rose {rises[0] - wide[-1]} cycles after the last wide comparison, "
                            f"not {LOCK_RISE_CYCLES}")
        if len(falls) != 1 or len(rises) != 1:
            problems.append(f"lock fell at {falls} and rose at {rises}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def codes_write_running(dut):
    harness = await running_harness(dut, 8)
    await harness.cycles(300)
    before = await harness.codes()
    problems = []

    # another ratio's codes go through
    other = {"band": before[9]["band"], "tap": min(before[9]["tap"] + 1, 20), "trim": before[9]["trim"]}
    await harness.load_codes({9: other})
    status = await harness.status()
    stored = (await harness.codes())[9]
    if status & REFUSED or {k: stored[k] for k in other} != other:
        problems.append(f"write of N=9 not stored: status {status:#x}, codes {stored}")

    # the running ratio's codes are refused and tracking goes on against its own tap
    asked = {"band": (before[8]["band"] + 1) % 8, "tap": 12, "trim": before[8]["trim"]}
    await harness.load_codes({8: asked})
    status = await harness.status()
    if not status & REFUSED:
        problems.append("write of the running ratio's codes not refused")
    await harness.cycles(6 * WINDOW_CYCLES)
    after = await harness.codes()
    status = await harness.status()
    dut._log.info("N=8 running at band %d T%d, band %d T%d written: band %d T%d after six windows, status %#x",
                  before[8]["band"], before[8]["tap"], asked["band"], asked["tap"], after[8]["band"],
                  after[8]["tap"], status)
    if (after[8]["band"], after[8]["trim"]) != (before[8]["band"], before[8]["trim"]):
        problems.append(f"running ratio's codes changed to {after[8]}")
    if status & OUTSIDE:
        problems.append("stored taps outside the lock window after the write")
    assert not problems, "; ".join(problems)


async def watch_registers(harness, cycles):
    """STATUS and COUNT read in turn, each with the cycle of its read."""
    reads = []
    start = harness.cycle
    while harness.cycle - start < cycles:
        for address in (STATUS, COUNT):
            value = await harness.read(address)
            reads.append((harness.cycle, address, value))
    return reads


@cocotb.test()
async def status_after_write(dut):
    harness = await running_harness(dut, 6)
    await harness.cycles(300)
    harness.closure_cycles.clear()
    changes = len(harness.lock_changes)
    await harness.write(RATIO, 12)
    written = harness.cycle
    reads = await watch_registers(harness, 900)
    problems = []

    closure = harness.closure_cycles[0] if harness.closure_cycles else None
    rises = [c for c, value in harness.lock_changes[changes:] if value == 1]
    windows = [w for w in harness.windows if w["cycle"] > written and w["valid"]]
    idle = [c for c, address, value in reads if address == STATUS and not value & BUSY]
    if closure is None or not rises or not windows or not idle:
        problems.append(f"closure {closure}, lock rises {rises}, windows {len(windows)}, busy clear at {idle[:1]}")
        assert not problems, "; ".join(problems)
    first = windows[0]
    dut._log.info("N 6 to 12 written in cycle %d: closure %d, busy clear by %d, lock %d, first window ends %d "
                  "with %d", written, closure, idle[0], rises[0], first["cycle"], first["count"])

    # busy ends at closure, before lock; STATUS is read every other cycle and one cycle late
    if not closure <= idle[0] <= closure + 4 or idle[0] >= rises[0]:
        problems.append(f"busy cleared at {idle[0]}, closure at {closure}, lock at {rises[0]}")

    # the first window starts at lock
    if first["cycle"] - rises[0] != WINDOW_CYCLES:
        problems.append(f"first window ended {first['cycle'] - rises[0]} cycles after lock, not {WINDOW_CYCLES}")

    # COUNT reads invalid until that window completes, then valid at 32N
    counts = [(c, value) for c, address, value in reads if address == COUNT]
    early = [c for c, value in counts if c <= first["cycle"] and value & COUNT_VALID]
    late = [(c, value & 0xFFF) for c, value in counts if c > first["cycle"] + 1]
    if early:
        problems.append(f"COUNT valid before the new ratio's first window, from cycle {early[0]}")
    if not late or any(not value & COUNT_VALID or abs((value & 0xFFF) - 32 * 12) > 1
                       for c, value in counts if c > first["cycle"] + 1):
        problems.append(f"COUNT after the first window {late[:3]}, valid bit "
                        f"{[bool(v & COUNT_VALID) for c, v in counts if c > first['cycle'] + 1][:3]}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def dead_loop_after_write(dut):
    # a write that never locks still counts a window and raises the flag
    harness = await running_harness(dut, 8)
    await harness.cycles(300)
    harness.plant.ring_scale = 0.0
    await harness.write(RATIO, 10)
    reads = await watch_registers(harness, 2 * WINDOW_CYCLES + 400)
    flagged = [(c, value) for c, address, value in reads if address == STATUS and value & DEVIATION]
    counted = [(c, value) for c, address, value in reads if address == COUNT and value & COUNT_VALID]
    locked = [c for c, address, value in reads if address == STATUS and value & LOCK]
    dut._log.info("dead ring, N=10 written: flag from %s, valid count %s",
                  flagged[0][0] if flagged else None, [v & 0xFFF for c, v in counted[:1]])
    problems = []
    if not flagged:
        problems.append("no deviation flag")
    if not counted or abs((counted[0][1] & 0xFFF) - 32 * 10) <= 2:
        problems.append(f"no valid count that shows the dead loop: {counted[:1]}")
    if locked:
        problems.append(f"lock high at {locked[0]}")
    assert not problems, "; ".join(problems)


async def stored_state(harness):
    codes = await harness.codes()
    gains = {}
    for n in RATIOS:
        await harness.write(GAIN_INDEX, n)
        gains[n] = await harness.read(GAIN) & 255
    return codes, gains


async def tracked_drift(dut, scale):
    # The relative gain falls 4 % a band, so band 0 has 1.23 times the gain of band 5, as the
    # ring bench found between 300 and 600 MHz at the slow corner and -40 C (6.14 and 4.98 per volt).
    plant = Plant(band_gain=0.96)
    harness = Harness(dut, plant)
    await harness.start()
    await harness.power_up(12)
    await harness.wait_for(harness.locked, LOCK_LIMIT, step=4)
    before, gains = await stored_state(harness)
    plant.ring_scale = scale
    running = []
    for _ in range(14 * 2):
        await harness.cycles(128)
        running.append((await harness.read(12)) >> 3 & 31)
    after = await harness.codes()
    plate_tap = plant.tap_position(plant.plate)
    moves = after[12]["tap"] - before[12]["tap"]
    taps = [before[12]["tap"]] + running
    steps = [b - a for a, b in zip(taps, taps[1:]) if b != a]
    weights = {n: weight(n, 12, gains) for n in RATIOS if n != 12}
    dut._log.info("ring x%.2f: plate at T%.2f, running tap T%d to T%d in steps %s, gains %s, weights %s",
                  scale, plate_tap, before[12]["tap"], after[12]["tap"], steps, gains, weights)
    problems = []
    if not all(gains.values()) or not all(code["valid"] for code in before.values()):
        problems.append(f"calibration incomplete: gains {gains}")
    if after[12]["tap"] != round(plate_tap):
        problems.append(f"running tap T{after[12]['tap']} with the plate at T{plate_tap:.2f}")
    if not moves or any(step != (1 if moves > 0 else -1) for step in steps):
        problems.append(f"running tap moved in steps {steps}")
    for n, q in weights.items():
        shift = max(-496, min(496, moves * q))
        wanted = follower_tap(before[n]["tap"], shift)
        if after[n]["tap"] != wanted:
            problems.append(f"N={n} T{before[n]['tap']} to T{after[n]['tap']}, rule T{wanted}")

    # another ratio written after the drift presets from its corrected tap
    await harness.write(RATIO, 11)
    await relock(harness)
    code = after[11]
    wanted = nearest_tap(plant, code["band"], 550e6)
    if abs(code["tap"] - wanted) > 1:
        problems.append(f"N=11 preset tap {code['tap']}, nearest {wanted}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def tap_tracking_slow(dut):
    await tracked_drift(dut, 0.90)


@cocotb.test()
async def tap_tracking_fast(dut):
    await tracked_drift(dut, 1.12)


@cocotb.test()
async def power_down(dut):
    harness = await running_harness(dut, 10)
    before = await harness.codes()
    await harness.write(CONTROL, 0)
    await harness.cycles(3)
    await ReadOnly()
    off = {name: int(getattr(dut, name).value) for name in
           ("en_bias", "en_reg", "en_cp", "tap_en", "preset", "restart", "rst", "lock")}
    await harness.cycles(1)
    problems = []
    if off != {"en_bias": 0, "en_reg": 0, "en_cp": 0, "tap_en": 0, "preset": 0, "restart": 1, "rst": 1,
               "lock": 0}:
        problems.append(f"not off: {off}")
    if await harness.codes() != before:
        problems.append("codes lost")
    await harness.write(CONTROL, ENABLE | SKIP_CALIBRATION)
    await harness.cycles(4)
    await harness.wait_for(lambda: not harness.busy(), 2000, step=16)
    await harness.wait_for(harness.locked, LOCK_LIMIT, step=4)
    if await harness.read(RATIO) != 10:
        problems.append("ratio lost")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def self_test(dut):
    harness = await running_harness(dut, 8)
    plant = harness.plant
    window = 256 * PERIOD_NS * 1e-9
    await harness.write(CONTROL, ENABLE | SELF_TEST)
    await harness.cycles(4)
    started = await harness.status()
    await harness.wait_for(lambda: not harness.busy(), 6000, step=64)
    status = await harness.status()
    problems = []
    if not started & BUSY or started & TEST_DONE or not status & TEST_DONE:
        problems.append(f"status {started:#x} while running, {status:#x} after")
    counts = []
    for index in range(16):
        await harness.write(EDGE_INDEX, index)
        count = await harness.read(EDGE_COUNT)
        counts.append(count)
        band, tap = index >> 1, 31 * (index & 1)
        expected = plant.ring_hz(band, plant.tap_voltage(tap)) / 8 * window
        if abs(count - expected) > max(2, 0.005 * expected):
            problems.append(f"band {band} at T{tap}: {count} against {expected:.1f}")
    dut._log.info("band edges in counts, T0 and T31 of bands 0 to 7: %s", counts)
    await harness.wait_for(harness.locked, LOCK_LIMIT, step=4)
    if await harness.read(RATIO) != 8:
        problems.append("ratio lost")
    assert not problems, "; ".join(problems)


async def failing_calibration(dut, name, change, invalid, cause):
    """Recalibrate a running part after a change that no calibration can meet."""
    harness = await running_harness(dut, 8)
    before = await harness.codes()
    harness.failures.clear()
    change(harness)
    await harness.write(CONTROL, ENABLE | CALIBRATE)
    await harness.cycles(8)
    await harness.wait_for(lambda: not harness.busy(), CALIBRATION_LIMIT, step=64)
    status = await harness.status()
    after = await harness.codes()
    raised = bool(status & CAL_ERROR) and all(not after[n]["valid"] for n in invalid)
    record(cal_cases={name: int(not raised)})
    problems = [] if raised else ["no calibration error"]
    causes = dict(harness.failures)
    dut._log.info("%s: failed ratios and checks %s", name, causes)
    if any(causes.get(n) != cause for n in invalid):
        problems.append(f"failed {causes}, expected {invalid} at the {cause} check")
    for n in invalid:
        if {k: after[n][k] for k in ("band", "tap", "trim")} != {k: before[n][k] for k in ("band", "tap", "trim")}:
            problems.append(f"N={n} codes not kept")
    refused_ratio = invalid[0]
    await harness.write(RATIO, refused_ratio)
    await harness.cycles(4)
    status = await harness.status()
    if not status & REFUSED or not status & CAL_ERROR or await harness.read(RATIO) == refused_ratio:
        problems.append(f"write of N={refused_ratio} not refused")
    await harness.write(CONTROL, ENABLE | CLEAR_ERROR)
    if await harness.status() & (CAL_ERROR | REFUSED):
        problems.append("error not cleared")
    assert not problems, f"{name}: " + "; ".join(problems)


def scale_ring(target_hz, band, tap):
    def change(harness):
        plant = harness.plant
        plant.ring_scale *= target_hz / plant.ring_hz(band, plant.tap_voltage(tap))
    return change


@cocotb.test()
async def beyond_band7_high(dut):
    await failing_calibration(dut, "beyond_band7_high", scale_ring(600e6 / 1.03, 7, 31), [12], "limit")


@cocotb.test()
async def beyond_band0_low(dut):
    await failing_calibration(dut, "beyond_band0_low", scale_ring(300e6 * 1.03, 0, 0), [6], "limit")


@cocotb.test()
async def mon_clk_dead(dut):
    def change(harness):
        harness.plant.mon_dead = True
    await failing_calibration(dut, "mon_clk_dead", change, list(RATIOS), "limit")


@cocotb.test()
async def mon_clk_stops(dut):
    def change(harness):
        harness.stop_mon_at = harness.cycle + 10 * 280 + 130
    await failing_calibration(dut, "mon_clk_stops", change, list(RATIOS), "limit")


@cocotb.test()
async def unit_current_below_span(dut):
    def change(harness):
        harness.plant.unit_scale = 0.4
    await failing_calibration(dut, "unit_current_below_span", change, list(RATIOS), "trim")


@cocotb.test()
async def unit_current_above_span(dut):
    def change(harness):
        harness.plant.unit_scale = 2.5
    await failing_calibration(dut, "unit_current_above_span", change, list(RATIOS), "trim")


@cocotb.test()
async def tap_outside_window(dut):
    # band 7 reaches 600 MHz only above the lock window
    harness = await running_harness(dut, 8)
    plant = harness.plant
    scale_ring(600e6, 7, 21.3)(harness)
    await harness.write(CONTROL, ENABLE | CALIBRATE)
    await harness.cycles(8)
    await harness.wait_for(lambda: not harness.busy(), CALIBRATION_LIMIT, step=64)
    status = await harness.status()
    codes = await harness.codes()
    code = codes[12]
    hz = plant.ring_hz(code["band"], plant.tap_voltage(code["tap"]))
    wanted = nearest_tap(plant, 7, 600e6)
    dut._log.info("ring x%.4f: N=12 at band %d T%d, %+.2f %% off, nearest band 7 T%d, status %#x",
                  plant.ring_scale, code["band"], code["tap"], 100 * (hz / 600e6 - 1), wanted, status)
    problems = []
    if (code["band"], code["tap"]) != (7, wanted) or not code["valid"]:
        problems.append(f"N=12 stored at band {code['band']} T{code['tap']}, valid {code['valid']}")
    if not status & OUTSIDE:
        problems.append("no status for a tap outside the window")
    if status & CAL_ERROR:
        problems.append("calibration error raised")
    others = [n for n in RATIOS if n != 12 and not 12 <= codes[n]["tap"] <= 20]
    if others:
        problems.append(f"taps outside the window at {others}")
    assert not problems, "; ".join(problems)


async def trimmed_calibration(dut, unit_scale):
    plant = Plant(unit_scale=unit_scale)
    harness = Harness(dut, plant)
    await harness.start()
    await harness.power_up(8)
    status = await harness.status()
    codes = await harness.codes()
    wanted = ideal_trim(plant)
    trims = {n: codes[n]["trim"] for n in RATIOS}
    dut._log.info("unit current x%.2f: trim codes %s, nearest %d", unit_scale, trims, wanted)
    assert not status & CAL_ERROR, "calibration error raised"
    assert all(abs(t - wanted) <= 1 for t in trims.values()), f"trim {trims} against {wanted}"
    await harness.wait_for(harness.locked, LOCK_LIMIT, step=4)


@cocotb.test()
async def unit_current_low(dut):
    await trimmed_calibration(dut, 0.68)


@cocotb.test()
async def unit_current_high(dut):
    await trimmed_calibration(dut, 1.57)
