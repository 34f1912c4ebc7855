"""Band search on the oscillator chain, with vctrl from a source through the filter's own resistor."""

import math
import sys

import numpy as np

from benches import chain as oscillator, macro, sources
from reimon import measure, spice

FREF = 50e6
LOCK_WINDOW = (12, 20)
SETTLE = 9e-9
# the low tap can leave band 0 near 150 MHz, so it is counted longer
COUNT = (30e-9, 16e-9)
STEP = 40e-12
# a tap change moves vctrl through the filter's R and C2, so it settles longer
TAP_SETTLE = 40e-9

# oscillator chain of the macro: everything but the detector, lock window, pump and filter
DROPPED = ("xpfd", "xlw", "xcp", "xlf", "cw_up", "cw_upb", "cw_dn", "cw_dnb", "cw_wide")
# counting and ripple runs leave out the divider and prescaler, which cost more than half of a
# run, and keep their input stages as the buffer's loads (chain.input_stages)
DIVIDERS = ("xdiv", "xpre", "cw_fb")
DIVIDER_PORTS = ("ratio0", "ratio1", "ratio2", "ratio3", "restart", "fb", "mon_clk")
CHAIN_PORTS = ("vctrl", "en_bias", "en_reg", "band0", "band1", "band2", "ratio0", "ratio1", "ratio2", "ratio3",
               "restart", "fb", "clk_out", "mon_clk", "ibias_cp", "vdd", "vss")
LOADS = ("cload clk_out 0 100f", "r_pump ibias_cp vdd 50k")
DIVIDER_LOADS = ("cmonitor mon_clk 0 5f", "cfb fb 0 5f")


def chain(dividers=True, ratio=12):
    """The chain's subcircuit, its instance, its loads and the logic's levels for it."""
    ports = [port for port in CHAIN_PORTS if dividers or port not in DIVIDER_PORTS]
    cell = macro.variant("chain", ports, drop=DROPPED + (() if dividers else DIVIDERS),
                         add=(() if dividers else oscillator.input_stages("vss")))
    lines = [cell, f"xchain {macro.instance_ports(ports)} chain", *LOADS]
    lines += sources.static("en_bias", 1) + sources.static("en_reg", 1)
    if dividers:
        lines += [*DIVIDER_LOADS, *sources.static_code("ratio", ratio, 4), *oscillator.restart()]
    return lines


def filter_elements(netlist_text, source):
    """The loop filter's elements on vctrl alone or between vctrl and the C1 plate, with the plate on source.

    C1 is the source: at 10 MHz and at the reference rate its reactance is
    small against R, and the loop holds its voltage.
    """
    _, body = macro.subckt(netlist_text, "loopfilter")
    kept = []
    for line in body:
        nets = set(macro.nodes(line))
        if "vctrl" in nets and nets <= {"vctrl", "plate", "vss"}:
            words = line.split()
            count = len(macro.nodes(line))
            words[1:1 + count] = [{"plate": source, "vss": "0"}.get(net, net) for net in words[1:1 + count]]
            kept.append(" ".join(words))
    if not any(source in line.split() for line in kept):
        raise measure.MeasurementError("no loop filter element between vctrl and the C1 plate")
    return kept


def tap_levels(corner, folder):
    """Voltage of every tap of the filter's string on the bias block's vref, at the corner's supply."""
    netlist = corner["netlist"].read_text()
    _, body = macro.subckt(netlist, "loopfilter")
    nets = {net for line in body for net in macro.nodes(line)}
    count = 0
    while f"t{count}" in nets:
        count += 1
    if count < 2:
        raise measure.MeasurementError("the loop filter has no tap string t0, t1, ...")
    signals = [f"v(xlf.t{tap})" for tap in range(count)]
    body_lines = [
        "vdd vdd 0 {vdd}",
        *sources.static("tap_en", 1), *sources.static("preset", 0), *sources.static("en_bias", 1),
        *sources.static_code("tap_sel", 0, 5),
        "xbias en_bias ibias_cp ibias_reg vref vdd 0 bias",
        "r_pump ibias_cp vdd 50k",
        "r_regulator ibias_reg vdd 50k",
        "xlf vctrl vref tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 preset tap_en above vdd 0 loopfilter",
        "cvctrl vctrl 0 1p",
        ".tran 1n 4n",
    ]
    wave = spice.run("taps", "\n".join(body_lines), signals, folder, corner["header"], corner["netlist"])
    levels = np.array([float(wave[signal][-1]) for signal in signals])
    if np.any(np.diff(levels) <= 0):
        raise measure.MeasurementError("tap voltages do not rise from t0 up")
    return levels


def count(corner, folder, name, windows):
    """Frequency, vreg and supply current of the chain for each (band, vctrl, count time) window.

    One transient from the chain's operating point serves every window. A
    window in which the ring gives fewer than three edges reads None.
    """
    netlist = corner["netlist"].read_text()
    schedule_band, points, spans = [(0, windows[0][0])], [], []
    time = oscillator.START
    level = windows[0][1]
    points.append(f"0 {level:.5f}")
    for number, (band, vctrl, length) in enumerate(windows):
        dwell = length + SETTLE
        if number and vctrl != level:
            points.append(f"{time:.6e} {level:.5f} {time + 1e-9:.6e} {vctrl:.5f}")
            level = vctrl
            dwell += TAP_SETTLE
        schedule_band.append((time, band))
        spans.append((time + dwell - length, time + dwell))
        time += dwell
    signals = ["v(clk_out)", "v(xchain.vreg)", "i(vdd)"]
    body = "\n".join([
        *chain(dividers=False),
        "vdd vdd 0 {vdd}",
        f"v_plate plate 0 pwl({' '.join(points)})",
        *filter_elements(netlist, "plate"),
        *sources.scheduled_code("band", schedule_band, 3),
        ".save " + " ".join(signals),
        oscillator.kick("xchain."),
        ".options method=trap reltol=1e-3",
        f".tran {STEP:g} {time:.6e} 0 {STEP:g}",
    ])
    wave = spice.run(name, body, signals, folder, corner["header"], corner["netlist"])
    oscillator.started(wave["time"], wave["v(xchain.vreg)"], oscillator.START)
    level = corner["vdd"] / 2
    found = []
    for first, last in spans:
        inside = (wave["time"] >= first) & (wave["time"] <= last)
        try:
            frequency = measure.frequency(wave["time"], wave["v(clk_out)"], level, first, last)
        except measure.NoOscillation:
            frequency = None
        # power delivered from a 1 V source is the supply current
        current = measure.average_power(wave["time"], wave["i(vdd)"], 1.0, first, last)
        found.append((frequency, float(np.mean(wave["v(xchain.vreg)"][inside])), current))
    return found


def choose(frequencies, taps, target, window, string=(0, oscillator.TAPS - 1)):
    """The (band, tap) pair that band search keeps for a target.

    frequencies[band] holds each band's count at the two taps, None where
    the ring gave no count; such a band is no candidate. Each band's
    tap for the target is interpolated in log frequency. Bands whose tap
    lies inside window (lowest, highest) are candidates, and the one nearest
    the window's middle is kept. As in the logic, a target that no band
    reaches inside the window takes the pair of smallest predicted error
    over the whole string, and one beyond the string is an error.
    """
    low, high = taps
    lowest, highest = window
    if not low < high or not lowest <= highest or target <= 0:
        raise measure.MeasurementError("band search needs two rising taps, a window and a positive target")
    middle = (lowest + highest) / 2
    best, fallback = None, None
    for band, (f_low, f_high) in enumerate(frequencies):
        if f_low is None or f_high is None:
            continue
        if not 0 < f_low < f_high:
            raise measure.MeasurementError(f"band {band} does not rise in frequency from tap {low} to {high}")
        slope = math.log(f_high / f_low) / (high - low)
        exact = low + math.log(target / f_low) / slope
        tap = int(round(exact))
        if lowest <= tap <= highest and (best is None or abs(exact - middle) < abs(best[2] - middle)):
            best = (band, tap, exact)
        error = abs(exact - tap) * slope
        if string[0] <= tap <= string[1] and (fallback is None or error < fallback[0]):
            fallback = (error, (band, tap, exact))
    if best is None and fallback is None:
        raise measure.MeasurementError(f"no band reaches {target / 1e6:.0f} MHz between taps {string[0]} and {string[1]}")
    return best if best is not None else fallback[1]


def search(corner, folder, targets):
    """Band and tap for each target, with the tap levels of this corner."""
    levels = tap_levels(corner, folder)
    if len(levels) != oscillator.TAPS:
        raise measure.MeasurementError(f"the tap string has {len(levels)} taps, not {oscillator.TAPS}")
    # each band is counted at the ends of the lock window, as the logic's search scans it; the
    # window lies in the string's equal steps, so the taps interpolate in log frequency
    low, high = LOCK_WINDOW
    windows = [(band, levels[tap], length) for tap, length in zip((low, high), COUNT) for band in range(8)]
    counted = count(corner, folder, "search", windows)
    frequencies = [(counted[band][0], counted[8 + band][0]) for band in range(8)]
    for band, pair in enumerate(frequencies):
        shown = ", ".join("no count" if value is None else f"{value / 1e6:.1f} MHz" for value in pair)
        note(f"search: band {band} at T{low} and T{high}: {shown}")
    picked = {}
    for target in targets:
        band, tap, exact = choose(frequencies, (low, high), target, LOCK_WINDOW)
        note(f"search: {target / 1e6:.0f} MHz in band {band} at T{tap} (T{exact:.2f}), "
                   f"vctrl {levels[tap]:.4f} V")
        picked[target] = (band, tap)
    return picked, levels


def locate(corner, folder, name, target, band, tap, levels, length):
    """Lock vctrl of a band at a target, interpolated between counts at the taps either side of its tap.

    Returns the band, tap, lock vctrl, the gain there in Hz/V, and vreg and
    the chain's supply current interpolated at the target. A band that stops
    or does not cross the target between the outer taps fails.
    """
    taps = [number for number in (tap - 1, tap, tap + 1) if 0 <= number < len(levels)]
    counted = count(corner, folder, name, [(band, levels[number], length) for number in taps])
    if any(frequency is None for frequency, _, _ in counted):
        raise measure.MeasurementError(f"band {band} stops near T{tap}")
    point = crossing(target, [levels[number] for number in taps], counted)
    if point is None:
        raise measure.MeasurementError(f"band {band} does not cross {target / 1e6:.0f} MHz between "
                                       f"T{taps[0]} and T{taps[-1]}")
    return {"band": band, "tap": tap, **point}


def crossing(target, vctrl, counted):
    """Lock vctrl, gain in Hz/V, vreg and current where rising counts (frequency, vreg, current) cross a target.

    None where the frequencies do not rise or do not span the target.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.array([value for value, _, _ in counted], dtype=float)
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0) or not frequency[0] <= target <= frequency[-1]:
        return None
    segment = min(max(int(np.searchsorted(frequency, target)), 1), len(vctrl) - 1)
    kvco = (frequency[segment] - frequency[segment - 1]) / (vctrl[segment] - vctrl[segment - 1])
    return {
        "vctrl": float(np.interp(target, frequency, vctrl)),
        "kvco": float(kvco),
        "vreg": float(np.interp(target, frequency, [value for _, value, _ in counted])),
        "current": float(np.interp(target, frequency, [value for _, _, value in counted])),
    }


def note(text):
    print(text, file=sys.stderr, flush=True)
