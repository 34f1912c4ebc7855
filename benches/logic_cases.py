import json
import math
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from benches.logic_harness import (BUSY, CAL_ERROR, CALIBRATE, CLEAR_ERROR, CONTROL, EDGE_COUNT, EDGE_INDEX,
                                   ENABLE, PERIOD_NS, RATIO, REFUSED, SELF_TEST, SKIP_CALIBRATION, TEST_DONE,
                                   Harness, Timeout)
from model.plant import Plant

RATIOS = range(6, 13)
SEED = 20261221
LOCK_LIMIT = 400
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


def central_codes(plant):
    """The codes a correct calibration gives on the plant, for cases that skip it."""
    codes = {}
    for n in RATIOS:
        target = n * 50e6
        options = []
        for band in range(8):
            for tap in range(12, 21):
                error = abs(math.log(plant.ring_hz(band, plant.tap_voltage(tap)) / target))
                if error < 0.028:
                    options.append((abs(tap - 16), error, band, tap))
        _, _, band, tap = min(options)
        codes[n] = {"band": band, "tap": tap, "trim": ideal_trim(plant)}
    return codes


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
    await harness.wait_for(lambda: not harness.busy(), 40000, step=64)
    status = await harness.status()
    codes = await harness.codes()
    problems = []
    if not during & BUSY or not during & REFUSED:
        problems.append("writes during the calibration not refused")
    if status & CAL_ERROR:
        problems.append("calibration error raised")
    if await harness.read(RATIO) != 6:
        problems.append("ratio changed by a write during the calibration")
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
    good_codes.update(codes)
    waited = await harness.wait_for(harness.locked, LOCK_LIMIT, step=4)
    dut._log.info("locked %d cycles after the calibration ended", waited)
    assert not problems, "; ".join(problems)


@cocotb.test()
async def ratio_changes(dut):
    rng = random.Random(SEED)
    harness = await running_harness(dut, 6)
    route = euler_route(6, rng)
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
            waited = await harness.wait_for(harness.locked, LOCK_LIMIT, step=2)
        except Timeout:
            problems.append(f"{previous}->{ratio}: no lock")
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


async def tracked_drift(dut, scale):
    harness = await running_harness(dut, 9)
    plant = harness.plant
    before = await harness.codes()
    plant.ring_scale = scale
    await harness.cycles(12 * 256)
    after = await harness.codes()
    shifts = {n: after[n]["tap"] - before[n]["tap"] for n in RATIOS}
    plate_tap = (plant.plate / plant.vdd - plant.tap_low) / (plant.tap_high - plant.tap_low) * 31
    dut._log.info("ring x%.2f: plate at tap %.2f, stored taps moved %s", scale, plate_tap, shifts)
    problems = []
    if abs(after[9]["tap"] - plate_tap) > 1.5:
        problems.append(f"running tap {after[9]['tap']} against the plate at {plate_tap:.2f}")
    direction = 1 if scale < 1 else -1
    if len(set(shifts.values())) != 1 or shifts[9] * direction < 1:
        problems.append(f"stored taps moved unequally or the wrong way: {shifts}")

    # another ratio written after the drift presets from its corrected tap
    await harness.write(RATIO, 11)
    await harness.wait_for(harness.locked, LOCK_LIMIT, step=2)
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
    await tracked_drift(dut, 1.10)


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
    await harness.wait_for(lambda: not harness.busy(), 40000, step=64)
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
