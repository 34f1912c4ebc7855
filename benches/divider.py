import sys

import numpy as np

from benches import sources
from reimon import measure, spice

# clock target of each process corner; a crossing corner takes its process's target
SPEED_HZ = {"tt": 1.4e9, "ss": 1.1e9, "ff": 1.8e9}
RATIOS = range(6, 13)
HOLD = 5
PERIODS = 3
OFFSETS = {"late": 2e-9, "early": -2e-9, "late_5ps": 5e-12, "early_5ps": -5e-12}
REF_PERIOD = 20e-9
REF_EDGES = 5e-9 + REF_PERIOD * np.arange(3)
RST_RELEASE = 12e-9
STOP_PFD = REF_EDGES[-1] + 5e-9


def note(text):
    print(text, file=sys.stderr)


def schedule(period):
    """Restart assertion, release and end of each ratio's segment, in clock periods."""
    segments = []
    start = 0
    for ratio in RATIOS:
        release = start + HOLD
        end = release + PERIODS * ratio + 1
        segments.append({"ratio": ratio, "assert": start, "release": release, "end": end})
        start = end
    return segments, (start + 0.5) * period


def divider_deck(period):
    segments, stop = schedule(period)
    lines = [
        "vdd vdd 0 pwl(0 0 100p {vdd})",
        "vss vss 0 0",
        f"vclk clk_src 0 pulse(0 {{vdd}} {period / 2:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})",
        "rclk clk_src clk 200",
        "rclk_pre clk_src clk_pre 200",
    ]

    restart = [(0, 1)]
    for segment in segments:
        if segment["assert"]:
            restart.append((segment["assert"] * period, 1))
        restart.append((segment["release"] * period, 0))
    codes = [(0, segments[0]["ratio"])] + [((segment["assert"] + 1) * period, segment["ratio"]) for segment in segments[1:]]
    lines += sources.scheduled("restart", restart) + sources.scheduled_code("ratio", codes, 4)

    lines += [
        "xdivider clk ratio0 ratio1 ratio2 ratio3 restart fb vdd vss divider",
        "* the detector's fb input is the real load; its reference side is parked in reset",
        *sources.static("load_rst", 1),
        "xload vss fb load_rst load_up load_upb load_dn load_dnb vdd vss pfd",
        "xprescaler clk_pre mon_clk vdd vss prescaler",
        "* monitor counter clock pin and route",
        "cl_mon_clk mon_clk vss 10f",
        ".options method=trap",
        f".tran {period / 50:.6g} {stop:.6g} 0 {period / 50:.6g} uic",
    ]
    return "\n".join(lines), segments


def count_divider(waves, vdd, period, segments):
    time = waves["time"]
    level, hysteresis = vdd / 2, 0.1 * vdd
    clock = measure.crossings(time, waves["v(clk)"], level, True, hysteresis)
    rises = measure.edges(time, waves["v(fb)"], level, rising=True, hysteresis=hysteresis)
    falls = measure.crossings(time, waves["v(fb)"], level, False, hysteresis)
    errors = 0
    for segment in segments:
        ratio = segment["ratio"]
        held, release, end = (segment["assert"] + 2) * period, segment["release"] * period, segment["end"] * period
        stray = np.count_nonzero((rises > held) & (rises <= release))
        found = rises[(rises > release) & (rises <= end)]
        first = np.count_nonzero((clock > release) & (clock <= found[0])) if found.size else 0
        delay = found[0] - clock[clock <= found[0]][-1] if first else float("nan")
        periods = np.diff(found) / period
        wrong = np.count_nonzero(np.abs(periods - ratio) > 0.25)
        high = [falls[falls > rise][0] - rise for rise in found[:2] if np.any(falls > rise)]
        short = sum(1 for width in high if width < 1.75 * period)
        missing = max(PERIODS - found.size, 0)
        errors += stray + wrong + short + missing + (first != ratio)
        note(f"N = {ratio}: first edge after {first} clock edges and {delay * 1e12:.0f} ps, "
             f"periods {np.round(periods, 3).tolist()}, high {np.round(np.array(high) / period, 2).tolist()} "
             f"clock periods, stray {stray}, missing {missing}")
    return errors


def count_prescaler(waves, vdd, period):
    time = waves["time"]
    rises = measure.edges(time, waves["v(mon_clk)"], vdd / 2, start=4 * period, hysteresis=0.1 * vdd)
    periods = np.diff(rises) / period
    wrong = int(np.count_nonzero(np.abs(periods - 8) > 0.25))
    note(f"prescaler: {periods.size} periods from {periods.min():.3f} to {periods.max():.3f} clock periods")
    return wrong


def pfd_deck():
    lines = [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
    ]
    for name, offset in OFFSETS.items():
        ref_delay = REF_EDGES[0] + max(0.0, -offset)
        fb_delay = REF_EDGES[0] + max(0.0, offset)
        high = REF_PERIOD / 2 - 50e-12
        lines += [
            f"vref_{name} ref_{name}_src 0 pulse(0 {{vdd}} {ref_delay:.6g} 50p 50p {high:.6g} {REF_PERIOD:.6g})",
            f"rref_{name} ref_{name}_src ref_{name} 200",
            f"vfb_{name} fb_{name}_src 0 pulse(0 {{vdd}} {fb_delay:.6g} 50p 50p {high:.6g} {REF_PERIOD:.6g})",
            f"rfb_{name} fb_{name}_src fb_{name} 200",
            *sources.scheduled(f"rst_{name}", [(0, 1), (RST_RELEASE, 0)]),
            f"xpfd_{name} ref_{name} fb_{name} rst_{name} up_{name} upb_{name} dn_{name} dnb_{name} vdd vss pfd",
            f"xlw_{name} up_{name} dn_{name} wide_{name} vdd vss lockwindow",
            f"cg_wide_{name} wide_{name} vss 5f",
        ]
        for output in ("up", "upb", "dn", "dnb"):
            lines.append(f"cg_{output}_{name} {output}_{name} vss 5f")
    lines += [".options method=trap", f".tran 10p {STOP_PFD:.6g} 0 10p"]
    return "\n".join(lines)


def pulses(time, value, vdd, start):
    rises = measure.crossings(time, value, vdd / 2, True, 0.1 * vdd)
    falls = measure.crossings(time, value, vdd / 2, False, 0.1 * vdd)
    rises = rises[rises > start]
    pairs = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    if not pairs:
        raise measure.MeasurementError("no complete output pulse after the reset was released")
    return pairs


def judge_pfd(waves, vdd):
    time = waves["time"]
    after = RST_RELEASE + 1e-9
    longest, swing, skew, rst_errors, deadzone_ok = 0.0, 100.0, 0.0, 0, 1
    expected = np.count_nonzero(REF_EDGES > RST_RELEASE)
    for name, offset in OFFSETS.items():
        up = pulses(time, waves[f"v(up_{name})"], vdd, after)
        dn = pulses(time, waves[f"v(dn_{name})"], vdd, after)
        if len(up) != len(dn):
            raise measure.MeasurementError(f"{name}: {len(up)} up pulses against {len(dn)} down pulses")
        for output in ("up", "dn"):
            early = measure.crossings(time, waves[f"v({output}_{name})"], vdd / 2, True, 0.1 * vdd)
            rst_errors += int(np.count_nonzero(early < RST_RELEASE))
        rst_errors += abs(len(up) - expected)

        for (up_rise, up_fall), (dn_rise, dn_fall) in zip(up, dn):
            up_width, dn_width = up_fall - up_rise, dn_fall - dn_rise
            longest = max(longest, min(up_width, dn_width))
            lagging, complement = ("dn", "dnb") if up_width > dn_width else ("up", "upb")
            window = (time >= min(up_rise, dn_rise)) & (time <= max(up_fall, dn_fall))
            peak = waves[f"v({lagging}_{name})"][window].max()
            trough = waves[f"v({complement}_{name})"][window].min()
            swing = min(swing, 100 * peak / vdd, 100 * (1 - trough / vdd))
            if abs(offset) < 100e-12:
                difference = (up_width - dn_width) * np.sign(offset)
                deadzone_ok &= int(difference >= abs(offset) / 2)
            note(f"{name}: up {up_width * 1e12:.1f} ps, dn {dn_width * 1e12:.1f} ps")

        for output, complement in (("up", "upb"), ("dn", "dnb")):
            for rising in (True, False):
                edges = measure.crossings(time, waves[f"v({output}_{name})"], vdd / 2, rising, 0.1 * vdd)
                opposite = measure.crossings(time, waves[f"v({complement}_{name})"], vdd / 2, not rising, 0.1 * vdd)
                edges, opposite = edges[edges > after], opposite[opposite > after]
                if edges.size != opposite.size:
                    raise measure.MeasurementError(f"{name}: {output} and {complement} edges do not pair")
                if edges.size:
                    skew = max(skew, float(np.max(np.abs(edges - opposite))))
    return longest, deadzone_ok, swing, skew, rst_errors


def main():
    corner = spice.corner()
    if corner["process"] not in SPEED_HZ:
        note(f"no clock target for process '{corner['process']}'")
        return 1
    vdd, period = corner["vdd"], 1 / SPEED_HZ[corner["process"]]
    note(f"{corner['name']}: clock {1e-9 / period:.2f} GHz, vdd {vdd} V, {corner['temp']} C")
    try:
        body, segments = divider_deck(period)
        waves = spice.run("divider", body, ["v(clk)", "v(fb)", "v(mon_clk)"], corner["dir"], corner["header"],
                          corner["netlist"])
        count_errors = count_divider(waves, vdd, period, segments) + count_prescaler(waves, vdd, period)

        outputs = [f"v({output}_{name})" for name in OFFSETS for output in ("up", "upb", "dn", "dnb")]
        waves = spice.run("pfd", pfd_deck(), outputs, corner["dir"], corner["header"], corner["netlist"])
        longest, deadzone_ok, swing, skew, rst_errors = judge_pfd(waves, vdd)
    except (spice.SimulationError, measure.MeasurementError) as error:
        note(f"failed: {error}")
        return 1

    print(f"count_errors = {count_errors}")
    print(f"reset_pulse_ps = {longest * 1e12:.1f}")
    print(f"deadzone_ok = {deadzone_ok}")
    print(f"pulse_swing_pct = {swing:.1f}")
    print(f"complement_skew_ps = {skew * 1e12:.1f}")
    print(f"rst_errors = {rst_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
