"""Transistor loop at 600 MHz from preset codes and voltages with a phase error."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from benches import chain, sources
from benches.chain import TAPS, tap_voltage
from reimon import measure, spice

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "analog/pll.sp"

FREF = 50e6
RATIO = 12
TARGET = FREF * RATIO
FN = 0.55e6
C1 = 70e-12
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
LAG = 2e-9
HELD = 20
LOCK_PS = 100.0

PLL_PORTS = ("ref rst en_bias en_reg en_cp trim0 trim1 trim2 trim3 tap_sel0 tap_sel1 tap_sel2 tap_sel3 "
             "tap_sel4 tap_en preset above band0 band1 band2 ratio0 ratio1 ratio2 ratio3 restart fb "
             "clk_out mon_clk vdd 0")

# every run starts from an unpowered operating point and a supply ramp
RAMP = 50e-9

# tuning run: the oscillator chain with vctrl from a source, every band at two taps
TUNE_TAPS = (8, 23)
START = 250e-9
BAND_TIME = 60e-9
COUNT_TIME = 30e-9

# trim run: up current per code
CODE_TIME = 80e-9

# loop run: the preset settles, then the loop closes
CLOSE = 450e-9
WINDOW = 2.4e-6
# 42 steps a cycle at 600 MHz: the 50 that suit frequency work would add a fifth to a run near an hour
STEP = 40e-12

# The whole loop takes over 30 minutes a corner, where the specification puts the two-run method
# in its place. It therefore runs only when asked for by name (make loop), never inside signoff run.
WHOLE_LOOP = os.environ.get("REIMON_WHOLE_LOOP") == "1"


def log(text):
    print(text, file=sys.stderr, flush=True)


def supply():
    return f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})"


def tune(corner, folder):
    """Frequency of every band at two taps, with the loop open and vctrl from a source."""
    result = chain.sweep(corner, folder, "tune", TUNE_TAPS, RAMP, START, BAND_TIME, COUNT_TIME, RATIO)
    for (band, tap), value in sorted(result.items()):
        log(f"band {band} tap {tap}: {value['frequency'] / 1e6:.1f} MHz, vreg {value['vreg']:.3f} V")
    return {key: value["frequency"] for key, value in result.items()}


def choose(corner, frequency):
    """Band and tap for the target, interpolated between the measured taps.

    Among the bands that reach the target inside the string, the one whose
    tap lies nearest the middle is taken, so that drift has room both ways.
    """
    best = None
    for band in range(8):
        curve = [frequency[band, tap] for tap in TUNE_TAPS]
        if np.any(np.diff(curve) <= 0) or not curve[0] <= TARGET <= curve[-1]:
            continue
        tap = float(np.interp(TARGET, curve, TUNE_TAPS))
        if best is None or abs(tap - 15.5) < abs(best[1] - 15.5):
            best = (band, tap)
    if best is None:
        raise measure.MeasurementError("no band reaches the target between the measured taps")
    band, tap = best
    segment = min(np.searchsorted(TUNE_TAPS, tap), len(TUNE_TAPS) - 1)
    low, high = TUNE_TAPS[max(segment - 1, 0)], TUNE_TAPS[max(segment, 1)]
    gain = (frequency[band, high] - frequency[band, low]) / (tap_voltage(corner["vdd"], high)
                                                             - tap_voltage(corner["vdd"], low))
    return band, int(round(tap)), gain


def trim(corner, folder, vctrl, kvco):
    """Pump code whose up current gives the first-cut natural frequency."""
    schedule = [(0, 0)] + [(CODE_TIME * code, code) for code in range(1, 16)]
    controls = (sources.static("en", 1) + sources.static("up", 1) + sources.static("upb", 0)
                + sources.static("dn", 0) + sources.static("dnb", 1) + sources.scheduled_code("trim", schedule, 4))
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.6f}",
        "xbias en ibias_cp ibias_reg vdd 0 bias",
        "xcp up upb dn dnb trim0 trim1 trim2 trim3 en ibias_cp vctrl vdd 0 chargepump",
        "rreg ibias_reg vdd 50k",
        *controls,
        ".options method=trap reltol=1e-3",
        f".tran 50p {CODE_TIME * 16:g}",
    ])
    wave = spice.run("trim", body, ["i(vctrl)"], folder, corner["header"], corner["netlist"])
    capacitance = C1 * CAP_FACTOR.get(os.environ.get("SIGNOFF_CAP", "typ"), 1.0)
    wanted = (2 * math.pi * FN) ** 2 * RATIO * capacitance / kvco
    currents = []
    for code in range(16):
        inside = (wave["time"] > CODE_TIME * (code + 0.6)) & (wave["time"] < CODE_TIME * (code + 1))
        if not np.any(inside):
            raise measure.MeasurementError(f"no samples for trim code {code}")
        # current flowing into vctrl enters the source's positive node
        currents.append(float(np.mean(wave["i(vctrl)"][inside])))
    currents = np.array(currents)
    if np.any(currents <= 0):
        raise measure.MeasurementError("pump current not into vctrl with up high")
    code = int(np.argmin(np.abs(np.log(currents / wanted))))
    log(f"pump: wanted {wanted * 1e6:.2f} uA, code {code} gives {currents[code] * 1e6:.2f} uA")
    return code, currents[code]


def close_loop(corner, folder, band, tap, code, window=WINDOW):
    """The whole loop from the preset, closed with the divider restarted LAG late."""
    release = CLOSE + LAG
    stop = CLOSE + window
    controls = (sources.scheduled("rst", [(0, 1), (release + 3e-9, 0)], RAMP) + sources.static("en_bias", 1, RAMP)
                + sources.static("en_reg", 1, RAMP) + sources.static("en_cp", 1, RAMP)
                + sources.static_code("trim", code, 4, RAMP) + sources.static_code("tap_sel", tap, 5, RAMP)
                + sources.static("tap_en", 1, RAMP) + sources.scheduled("preset", [(0, 1), (release, 0)], RAMP)
                + sources.static_code("band", band, 3, RAMP) + sources.static_code("ratio", RATIO, 4, RAMP)
                + sources.scheduled("restart", [(0, 1), (release, 0)], RAMP))
    signals = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(xpll.vreg)", "i(vdd)"]
    body = "\n".join([
        f".include {MACRO}",
        supply(),
        "vref ref_drive 0 pulse(0 {vdd} 0 80p 80p 9.92n 20n)",
        "rref ref_drive ref 200",
        *controls,
        f"xpll {PLL_PORTS} pll",
        "cload clk_out 0 100f",
        "cmonitor mon_clk 0 5f",
        "cabove above 0 5f",
        ".save " + " ".join(signals),
        ".options method=trap reltol=1e-3",
        f".tran {STEP:g} {stop:g} 0 {STEP:g}",
    ])
    return spice.run("loop", body, signals, folder, corner["header"], corner["netlist"], minutes=85), release


def lock_figures(time, reference, feedback, level, release):
    """Phase error over the last HELD reference cycles, the first error and the settling time."""
    errors = measure.phase_errors(time, reference, feedback, level, start=release + 10e-9)
    ref_edges = measure.edges(time, reference, level, start=release + 10e-9, minimum=HELD + 1)
    if errors.size < HELD + 1:
        raise measure.MeasurementError("fewer reference cycles than the hold window")
    outside = np.nonzero(np.abs(errors) * 1e12 >= LOCK_PS)[0]
    settled = 0 if outside.size == 0 else outside[-1] + 1
    figures = {
        "phase_error_ps": measure.worst_abs(errors[-HELD:]) * 1e12,
        "phase_error_initial_ps": errors[0] * 1e12,
    }
    if settled < errors.size - HELD + 1:
        figures["settle_us"] = (ref_edges[settled] - release) * 1e6
    return figures, ref_edges


def judge(corner, wave, release):
    time = wave["time"]
    figures, ref_edges = lock_figures(time, wave["v(ref)"], wave["v(fb)"], corner["vdd"] / 2, release)
    start, stop = ref_edges[-HELD - 1], ref_edges[-1]
    figures["power_mw"] = measure.average_power(time, wave["i(vdd)"], corner["vdd"], start, stop) * 1e3
    inside = (time >= start) & (time <= stop)
    figures["headroom_v"] = corner["vdd"] - float(np.mean(wave["v(xpll.vreg)"][inside]))
    figures["vctrl_v"] = float(np.mean(wave["v(xpll.vctrl)"][inside]))
    return figures


def cputime(corner, folder, stretch):
    """CPU time of the whole deck from a fixed mid preset, run to CLOSE + stretch."""
    import resource
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    close_loop(corner, folder, 4, 15, 8, stretch)
    after = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"simulated_us = {(CLOSE + stretch) * 1e6:.6g}")
    print(f"cpu_s = {after - before:.6g}")


def main():
    corner = spice.corner()
    folder = corner["dir"]
    if len(sys.argv) > 1 and sys.argv[1] == "--cputime":
        cputime(corner, folder, float(sys.argv[2]))
        return
    if not WHOLE_LOOP:
        raise measure.MeasurementError(f"not run at {corner['name']}: the whole transistor loop takes over "
                                       "30 minutes a corner, and the two-run method is not built yet "
                                       "(REIMON_WHOLE_LOOP=1 runs the whole loop)")
    frequency = tune(corner, folder)
    band, tap, kvco = choose(corner, frequency)
    code, current = trim(corner, folder, tap_voltage(corner["vdd"], tap), kvco)
    log(f"preset: band {band}, tap {tap}, kvco {kvco / 1e9:.3f} GHz/V, trim {code}")
    wave, release = close_loop(corner, folder, band, tap, code)
    figures = judge(corner, wave, release)
    figures.update({"band": band, "tap": tap, "trim": code, "kvco_ghz_per_v": kvco / 1e9, "icp_ua": current * 1e6})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        log(f"loop: {error}")
        sys.exit(1)
