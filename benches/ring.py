"""Ring bench: bias, regulator, vco_core and outbuf over every band at both control limits."""

import sys
from pathlib import Path

import numpy as np

from benches import sources
from reimon import measure, spice

BANDS = 8
LOW, HIGH = 0.30, 0.70
FILTER = "9k"
TARGET = 600e6

# start-up: the supply ramps with en high and vctrl on the low tap
RAMP = 1e-6
LOAD_RISE = 5e-9
STEPS_PER_CYCLE = 50
CONTROL_EDGE = 2e-9

# windows, in ring periods where the frequency can be estimated beforehand
FASTEST = 2.5e9
START_SETTLE = 30e-9
TOP_WINDOW = 8e-9
BAND_SETTLE = 8e-9
CONTROL_SETTLE = 40e-9
PAIR_SETTLE = 25e-9
PERIODS = 6
LOW_SETTLE = 150e-9
LOW_PERIODS = 8
MIDDLE = 0.50
FINE_STEP = 8e-3

# loads of clk_div and clk_mon; the bench's cell list leaves them out, so they are included here
LOADS = [Path("analog/divider.sp"), Path("analog/prescaler.sp")]


def log(text):
    print(text, file=sys.stderr, flush=True)


def pwl(name, node, points, edge=CONTROL_EDGE, rise=None):
    """A bench source following [(time, value), ...] with ramps of the given edge.

    With rise the source starts from zero and reaches its first value at that
    time, as the filter taps do while the supply ramps up.
    """
    words = [f"0 {points[0][1]:.6f}"] if rise is None else [f"0 0 {rise:.6e} {points[0][1]:.6f}"]
    value = points[0][1]
    for time, new in points[1:]:
        if new != value:
            words.append(f"{time:.6e} {value:.6f} {time + edge:.6e} {new:.6f}")
            value = new
    return f"{name} {node} 0 pwl({' '.join(words)})"


def body(vdd, ramp, controls, bands, tmax, tstop):
    """Deck body: supplies, logic stand-ins, the four cells and their loads.

    With ramp the supply and en rise together from zero; without it the deck
    starts from its operating point with ring0 held low, so the ring starts.
    """
    if ramp:
        supply = [f"vdd vdd 0 pwl(0 0 {RAMP:.6e} {vdd:.6f})",
                  f"vdd_ring vdd_ring 0 pwl(0 0 {RAMP:.6e} {vdd:.6f})",
                  f"vdd_loads vdd_loads 0 pwl(0 0 {RAMP:.6e} {vdd:.6f})",
                  f"v_en en_drive 0 pwl(0 0 {RAMP:.6e} {vdd:.6f})", "r_en en_drive en 1k"]
        start = []
    else:
        # the dynamic nodes of the divider and prescaler have no operating point, so their
        # supply rises after it
        supply = ["vdd vdd 0 {vdd}", "vdd_ring vdd_ring 0 {vdd}",
                  f"vdd_loads vdd_loads 0 pwl(0 0 {LOAD_RISE:.6e} {vdd:.6f})", *sources.static("en", 1)]
        start = [".ic v(ring0)=0"]
    lines = [
        *[f".include {path.resolve()}" for path in LOADS],
        *supply,
        pwl("v_vctrl", "vctrl_drive", controls, rise=RAMP if ramp else None),
        f"r_filter vctrl_drive vctrl {FILTER}",
        *sources.scheduled_code("band", bands, 3),
        *sources.static_code("ratio", 6, 4),
        *sources.static("restart", 0),
        "xbias en ibias_cp ibias_reg vdd 0 bias",
        # the pump's diode input, which takes ibias_cp in the loop
        "r_pump_input vdd ibias_cp 60k",
        "xreg vctrl en ibias_reg vreg gate vdd 0 regulator",
        # the ring's own supply source only separates the pass device current
        "xvco gate vreg band0 band1 band2 ring0 ring1 ring2 vdd_ring 0 vco_core",
        "xbuf ring0 ring1 ring2 vreg clk_out clk_div clk_mon vdd 0 outbuf",
        "c_clk_out clk_out 0 100f",
        "xdiv clk_div ratio0 ratio1 ratio2 ratio3 restart fb vdd_loads 0 divider",
        "xpre clk_mon mon_clk vdd_loads 0 prescaler",
        "c_fb fb 0 5f",
        "c_mon_clk mon_clk 0 5f",
        *start,
        ".save v(clk_out) v(vreg) i(vdd_ring)",
        ".options method=trap",
        f".tran {tmax:.4e} {tstop:.6e}",
    ]
    return "\n".join(lines).replace("{vdd}", f"{vdd:.6f}")


def run(corner, name, ramp, points, tmax):
    """One transient through points [(settle, window, vctrl, band), ...].

    Returns for each point the frequency, duty cycle, mean vreg and the mean
    ring supply current over its window.
    """
    vdd = corner["vdd"]
    time = RAMP if ramp else 0.0
    controls = [(0.0, points[0][2])]
    bands = [(0.0, points[0][3])]
    windows = []
    for settle, window, vctrl, band in points:
        controls.append((time, vctrl))
        bands.append((time, band))
        windows.append((time + settle, time + settle + window))
        time += settle + window
    deck = body(vdd, ramp, controls, bands, tmax, time)
    signals = ["v(clk_out)", "v(vreg)", "i(vdd_ring)"]
    wave = spice.run(name, deck, signals, corner["dir"], corner["header"], corner["netlist"], minutes=30)
    results = []
    for (start, stop), (_, _, vctrl, band) in zip(windows, points):
        rise = measure.edges(wave["time"], wave["v(clk_out)"], vdd / 2, start, stop, True)
        fall = measure.edges(wave["time"], wave["v(clk_out)"], vdd / 2, start, stop, False, minimum=2)
        frequency = measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, start, stop)
        fall = fall[(fall > rise[0]) & (fall < rise[-1])]
        high = [fall[(fall > a) & (fall < b)][0] - a for a, b in zip(rise[:-1], rise[1:])
                if np.any((fall > a) & (fall < b))]
        if not high:
            raise measure.MeasurementError(f"no falling edge of clk_out inside a period near {start:.3e} s")
        duty = float(np.mean(np.array(high) * frequency))
        inside = (wave["time"] >= start) & (wave["time"] <= stop)
        vreg = float(np.mean(wave["v(vreg)"][inside]))
        current = measure.average_power(wave["time"], wave["i(vdd_ring)"], 1.0, start, stop)
        results.append({"vctrl": vctrl, "band": band, "f": frequency, "duty": duty, "vreg": vreg,
                        "current": current})
        log(f"{name}: band {band} vctrl {vctrl:.4f} V: {frequency / 1e6:8.2f} MHz, duty {duty * 100:5.1f} %, "
            f"vreg {vreg:.4f} V, ring supply {results[-1]['current'] * 1e3:.3f} mA")
    return results


def step_for(frequency):
    return 1.0 / (STEPS_PER_CYCLE * frequency)


def band_guess(top, band):
    """Lower bound on a band's frequency from the top band's at the same control voltage."""
    return top * (0.3 + 0.7 * band / (BANDS - 1))


def crossing(values, target, key):
    """Linear interpolation of key where f crosses target, from points sorted by vctrl."""
    values = sorted(values, key=lambda point: point["vctrl"])
    for low, high in zip(values[:-1], values[1:]):
        if (low["f"] - target) * (high["f"] - target) <= 0 and low["f"] != high["f"]:
            share = (target - low["f"]) / (high["f"] - low["f"])
            return low[key] + share * (high[key] - low[key])
    return None


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    low, high, middle = LOW * vdd, HIGH * vdd, MIDDLE * vdd
    log(f"corner {corner['name']}, vdd {vdd} V, {corner['temp']} C, T0 {low:.4f} V, T31 {high:.4f} V")

    # top band at the high limit alone, with a step short enough for the fastest ring at any
    # corner; its frequency then sets the step of the other runs
    top = run(corner, "ring_top", False, [(START_SETTLE, TOP_WINDOW, high, BANDS - 1)], step_for(FASTEST))[0]
    f_top = top["f"]

    # the other bands at the high limit, then the top band at mid-window
    points = [(START_SETTLE if band == BANDS - 2 else BAND_SETTLE, PERIODS / band_guess(f_top, band), high, band)
              for band in range(BANDS - 2, -1, -1)]
    points.append((CONTROL_SETTLE, PERIODS / band_guess(f_top, 0), middle, BANDS - 1))
    upper = [top] + run(corner, "ring_high", False, points, step_for(1.05 * f_top))
    f_high = {point["band"]: point["f"] for point in upper[:BANDS]}
    top_curve = [upper[0], upper[-1]]

    # low limit from the supply ramp; the expected frequency follows the top band's curve
    # down to T0 and scales with each band's frequency at the high limit
    slope = np.log(top_curve[0]["f"] / top_curve[1]["f"]) / (high - middle)
    guess = top_curve[1]["f"] * np.exp(slope * (low - middle))
    for attempt in range(4):
        expected = {band: guess * f_high[band] / f_high[BANDS - 1] for band in range(BANDS)}
        points = [(max(LOW_SETTLE, 3 / expected[band]), LOW_PERIODS / expected[band], low, band)
                  for band in range(BANDS)]
        try:
            lower = run(corner, "ring_low", True, points, step_for(1.5 * expected[BANDS - 1]))
        except measure.NoOscillation as error:
            guess /= 4
            log(f"low limit: {error}; windows for {guess / 1e6:.3f} MHz next")
            continue
        f_low_bands = {point["band"]: point["f"] for point in lower}
        if f_low_bands[BANDS - 1] <= 1.5 * expected[BANDS - 1]:
            break
        guess = f_low_bands[BANDS - 1]
        log(f"low limit above the step's range; step for {guess / 1e6:.3f} MHz next")
    else:
        raise measure.MeasurementError("the low-limit windows never fitted the ring's frequency")

    # each band follows the top band's curve scaled by its ratio at the high limit; the band
    # nearest 600 MHz crosses it closest to mid-window
    def crossing_control(band):
        ratio = f_high[band] / f_high[BANDS - 1]
        scaled = [dict(point, f=point["f"] * ratio) for point in top_curve]
        scaled.append({"vctrl": low, "f": f_low_bands[band]})
        values = sorted(scaled, key=lambda point: point["vctrl"])
        for below, above in zip(values[:-1], values[1:]):
            if below["f"] <= TARGET <= above["f"]:
                share = np.log(TARGET / below["f"]) / np.log(above["f"] / below["f"])
                return below["vctrl"] + share * (above["vctrl"] - below["vctrl"])
        return None

    candidates = {band: crossing_control(band) for band in range(BANDS)}
    candidates = {band: value for band, value in candidates.items() if value is not None}
    if BANDS - 1 not in candidates:
        raise measure.MeasurementError("the top band does not reach 600 MHz inside the control window")
    nearest = min(candidates, key=lambda band: abs(candidates[band] - middle))
    log(f"600 MHz expected at vctrl {candidates[nearest]:.4f} V in band {nearest}, "
        f"{candidates[BANDS - 1]:.4f} V in band {BANDS - 1}")

    # fine pairs around 600 MHz: the nearest band for the gain, the top band for headroom and power
    fine = []
    for band in (nearest, BANDS - 1):
        for offset in (-FINE_STEP, FINE_STEP):
            settle = START_SETTLE if not fine else CONTROL_SETTLE if offset < 0 else PAIR_SETTLE
            fine.append((settle, PERIODS / (0.8 * TARGET), candidates[band] + offset, band))
    pairs = run(corner, "ring_600", False, fine, step_for(1.25 * TARGET))
    gain_pair, top_pair = pairs[:2], pairs[2:]
    kvco = (gain_pair[1]["f"] - gain_pair[0]["f"]) / (gain_pair[1]["vctrl"] - gain_pair[0]["vctrl"])
    vreg_600 = crossing(top_pair, TARGET, "vreg") or crossing(top_pair + top_curve, TARGET, "vreg")
    current_600 = crossing(top_pair, TARGET, "current") or crossing(top_pair + top_curve, TARGET, "current")
    if vreg_600 is None or current_600 is None:
        raise measure.MeasurementError("the top band does not cross 600 MHz near its expected control voltage")

    overlap = min(100 * (f_high[band] - f_low_bands[band + 1]) / f_low_bands[band + 1] for band in range(BANDS - 1))
    duty = [point["duty"] for point in upper + lower + pairs]
    worst_duty = max(duty, key=lambda value: abs(value - 0.5))

    print(f"f_low_mhz = {f_low_bands[0] / 1e6:.3f}")
    print(f"f_high_mhz = {f_high[BANDS - 1] / 1e6:.3f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"duty_pct = {worst_duty * 100:.2f}")
    print(f"kvco_600_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"headroom_600_v = {vdd - vreg_600:.4f}")
    print(f"ring_power_600_mw = {vdd * current_600 * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"ring bench failed: {error}")
        sys.exit(1)
