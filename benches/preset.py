"""Loop filter preset settling and tap comparator bench."""

import sys
from pathlib import Path

import numpy as np

from reimon import measure, spice

EDGE = 100e-12
SETTLED = 5e-3
WINDOW = 300e-9
PUMP = Path("analog/chargepump.sp")

# preset sequence as (time, selected tap, preset)
# The filter starts discharged with tap_en low. The operating point then has
# the buffer off, which converges at every corner, and the first preset (to T0)
# also checks the wake-up.
TAP_EN = 50e-9
STEPS = [(0, 0, 0), (300e-9, 0, 1), (1100e-9, 0, 0), (1200e-9, 31, 0), (1400e-9, 31, 1),
         (2200e-9, 31, 0), (2300e-9, 0, 0), (2500e-9, 0, 1), (3300e-9, 0, 0)]

# comparator checks
CHECK_TAPS = [1, 16, 30]
CHECK_START = 3400e-9
CHECK_LENGTH = 1100e-9


def schedule():
    """Select and preset events, the instants at which above is read, and the stop time."""
    steps = list(STEPS)
    reads = []
    for index, tap in enumerate(CHECK_TAPS):
        start = CHECK_START + index * CHECK_LENGTH
        steps += [(start, tap, 0), (start + 100e-9, tap, 1), (start + 600e-9, tap, 0),
                  (start + 700e-9, tap + 1, 0), (start + 900e-9, tap - 1, 0)]
        reads += [(start + 880e-9, 0), (start + 1080e-9, 1)]
    return steps, reads, CHECK_START + len(CHECK_TAPS) * CHECK_LENGTH


def pwl(times, levels):
    points = [f"0 {levels[0]:g}"]
    for time, before, after in zip(times[1:], levels, levels[1:]):
        if after != before:
            points.append(f"{time:.6g} {before:g} {time + EDGE:.6g} {after:g}")
    return "pwl(" + " ".join(points) + ")"


def logic_source(name, times, bits, vdd):
    return [f"v{name} {name}_drive 0 {pwl(times, [vdd * bit for bit in bits])}",
            f"r{name} {name}_drive {name} 1k"]


def pump_lines(vdd):
    """The charge pump on vctrl, disabled, once its netlist exists."""
    if not PUMP.exists():
        return []
    lines = [f".include {PUMP.resolve()}"]
    for name, level in [("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd), ("trim0", 0), ("trim1", 0),
                        ("trim2", 0), ("trim3", 0), ("pump_en", 0)]:
        lines += [f"v{name} {name}_drive 0 {level:g}", f"r{name} {name}_drive {name} 1k"]
    lines.append("ipump_bias pump_bias 0 0")
    lines.append("xpump up upb dn dnb trim0 trim1 trim2 trim3 pump_en pump_bias vctrl vdd 0 chargepump")
    return lines


def deck(vdd, netlist):
    steps, reads, stop = schedule()
    times = [step[0] for step in steps]
    lines = [f"vdd vdd 0 {vdd:g}"]

    # logic
    lines += logic_source("tap_en", [0, TAP_EN], [0, 1], vdd)
    lines += logic_source("preset", times, [step[2] for step in steps], vdd)
    for bit in range(5):
        lines += logic_source(f"tap_sel{bit}", times, [(step[1] >> bit) & 1 for step in steps], vdd)

    # filter and its loads
    lines.append("xfilter vctrl tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 preset tap_en above vdd 0 loopfilter")
    lines.append("cload_vctrl vctrl 0 50f")
    lines.append("cload_above above 0 5f")
    if "subckt chargepump" not in netlist.read_text().lower():
        lines += pump_lines(vdd)

    lines.append(".ic v(vctrl)=0 v(xfilter.plate)=0")
    lines.append(".options method=trap")
    lines.append(f".tran 0.5n {stop:.6g}")
    return "\n".join(lines), reads


def settling(time, vctrl, plate, tap, rise, fall):
    """Error 300 ns after a preset rise, and the time until both nodes stay within 5 mV."""
    at = rise + WINDOW
    if at > fall:
        raise measure.MeasurementError(f"preset at {rise * 1e9:.0f} ns is shorter than the window")
    error = max(abs(np.interp(at, time, vctrl) - np.interp(at, time, tap)),
                abs(np.interp(at, time, plate) - np.interp(at, time, tap)))
    inside = (time >= rise) & (time <= fall)
    worst = np.maximum(np.abs(vctrl - tap), np.abs(plate - tap))[inside]
    outside = np.nonzero(worst > SETTLED)[0]
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] == worst.size - 1:
        settle = fall - rise
    else:
        settle = time[inside][outside[-1] + 1] - rise
    return error, settle


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    body, reads = deck(vdd, corner["netlist"])
    signals = ["v(vctrl)", "v(xfilter.plate)", "v(xfilter.tap)", "v(preset)", "v(above)"]
    wave = spice.run("preset", body, signals, corner["dir"], corner["header"], corner["netlist"], minutes=10)
    time = wave["time"]
    vctrl, plate, tap = wave["v(vctrl)"], wave["v(xfilter.plate)"], wave["v(xfilter.tap)"]

    # settling
    rises = measure.crossings(time, wave["v(preset)"], vdd / 2, rising=True, hysteresis=0.1 * vdd)
    falls = measure.crossings(time, wave["v(preset)"], vdd / 2, rising=False, hysteresis=0.1 * vdd)
    if rises.size != len(CHECK_TAPS) + 3:
        raise measure.MeasurementError(f"{rises.size} preset rises found")
    errors, settles = [], []
    for rise in rises:
        fall = falls[falls > rise][0]
        error, settle = settling(time, vctrl, plate, tap, rise, fall)
        errors.append(error)
        settles.append(settle)
        print(f"preset at {rise * 1e9:.0f} ns: error {error * 1e3:.2f} mV, settled in {settle * 1e9:.0f} ns",
              file=sys.stderr)

    # comparator
    right = []
    for instant, expected in reads:
        level = np.interp(instant, time, wave["v(above)"])
        right.append((level > vdd / 2) == bool(expected))
        print(f"above at {instant * 1e9:.0f} ns: {level:.3f} V, expected {expected}", file=sys.stderr)

    print(f"error_mv = {max(errors) * 1e3:.3f}")
    print(f"settle_ns = {max(settles) * 1e9:.1f}")
    print(f"above_ok = {int(all(right))}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"preset: {error}", file=sys.stderr)
        sys.exit(1)
