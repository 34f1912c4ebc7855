import math
import sys
from concurrent.futures import ThreadPoolExecutor

from benches.chain import TAPS, tap_voltage
from model import blocks, calibration, jitter
from model.loop import ModelError, bandwidth_peaking, relock
from reimon import measure, spice

ENDS = (-40.0, 125.0)
PRESET = calibration.LOGIC["PRESET_CYCLES"] / calibration.FREF
LOCK_PS = 100.0
WINDOW = 20e-6
JITTER_CORNER = "typical"


def log(text):
    print(text, file=sys.stderr, flush=True)


def poles(corner, data, stored):
    """Regulator-and-ring pole at every ratio's lock point on one set of blocks."""
    points = [(f"n{ratio}", *calibration.lock_point(data, ratio, setting["band"])) for ratio, setting in stored.items()]
    result = blocks.regulator(corner, points)
    return {ratio: result[f"n{ratio}"]["pole"] for ratio in stored}


def relock_all(data, stored, pole, tracked=False):
    """Worst relock over every ratio change on data, with the stored codes.

    With tracked, the running ratio's stored tap has followed its plate to
    the tap nearest its lock point on data, and the same shift is applied to
    every stored tap, as after a temperature swing.
    """
    vdd = data["vdd"]
    ratios = [ratio for ratio in stored if ratio in pole]
    worst, worst_change = 0.0, None
    for old in ratios:
        old_lock = calibration.curves(data)[stored[old]["band"]].inverse(calibration.FREF * old)
        shift = 0
        if tracked:
            nearest = min(range(TAPS), key=lambda tap: abs(tap_voltage(vdd, tap) - old_lock))
            shift = nearest - stored[old]["tap"]
        for new in ratios:
            if new == old:
                continue
            setting = dict(stored[new])
            setting["tap"] = min(max(setting["tap"] + shift, 0), TAPS - 1)
            loop, lock = calibration.locked_loop(data, new, setting, pole[new])
            preset = tap_voltage(vdd, setting["tap"])
            follow = math.exp(-2 * math.pi * pole[new] * PRESET)
            start = (preset, preset, preset + (old_lock - preset) * follow)
            result = relock(loop, loop.curve, start, preset_time=PRESET, lock_ps=LOCK_PS, window=WINDOW)
            time = result["relock"]
            if time is None:
                # counted as the whole window, so the row fails with a finite figure
                log(f"relock {old} -> {new}: no relock within {WINDOW * 1e6:g} us")
                time = PRESET + WINDOW
            log(f"relock {old} -> {new}: band {setting['band']} T{setting['tap']} code {setting['trim']}, "
                f"preset {1e3 * (preset - lock):+.1f} mV from lock, {time * 1e6:.3f} us")
            if time > worst:
                worst, worst_change = time, (old, new)
    return worst, worst_change


def trim_spares(data, where):
    """Smallest spare of the asked pump currents to the codes' span edges, low and high, over every ratio."""
    spares = []
    for ratio in calibration.RATIOS:
        try:
            spares.append(calibration.calibrate_ratio(data, ratio)["spare"])
        except calibration.CalibrationFault as fault:
            if fault.spare is not None:
                spares.append(fault.spare)
    if not spares:
        raise ModelError(f"no ratio reaches the gain trim at {where}")
    low, high = min(spare[0] for spare in spares), min(spare[1] for spare in spares)
    log(f"{where}: asked pump currents lie {100 * low:+.1f} % above the span's lower edge and "
        f"{100 * high:+.1f} % below its upper edge at the closest ({len(spares)} ratios trimmed)")
    return low, high


def stored_codes(data, where):
    """Stored codes of every ratio, a failed ratio on the codes that the logic keeps, and the failures."""
    stored, faults = calibration.calibrate(data)
    for ratio, setting in stored.items():
        log(f"{where}: N {ratio}: band {setting['band']} T{setting['tap']} code {setting['trim']}, "
            f"rise {setting['rise']} counts, {setting['asked'] * 1e6:.2f} uA asked")
    for text in faults.values():
        log(f"{where}: calibration fails {text}; the ratio keeps band {calibration.LOGIC['reset']['band']}, "
            f"T{calibration.LOGIC['reset']['tap']} and code {calibration.LOGIC['reset']['trim']}")
    codes = calibration.kept(stored, faults)

    # a kept band whose lock point lies off the tap string cannot hold the ratio, so it is left out
    vdd = data["vdd"]
    for ratio in faults:
        lock = calibration.curves(data)[codes[ratio]["band"]].inverse(calibration.FREF * ratio)
        if not tap_voltage(vdd, 0) <= lock <= tap_voltage(vdd, TAPS - 1):
            log(f"{where}: N {ratio} on band {codes[ratio]['band']} would lock at {lock:.3f} V, off the tap string, "
                f"and is left out")
            del codes[ratio]
    if not codes:
        raise ModelError(f"no ratio can be run at {where}")
    return codes, len(faults)


def measure_end(corner, temp):
    """The blocks at one temperature end of the corner, in a folder of their own."""
    other = blocks.at_temperature(corner, temp)
    return other, blocks.measure_all(other, tagged=True)


def main():
    corner = spice.corner()
    # the temperature ends are measured beside the corner's own blocks, one ngspice run each at a time
    pool = ThreadPoolExecutor(max_workers=len(ENDS))
    try:
        ends = {temp: pool.submit(measure_end, corner, temp) for temp in ENDS if temp != corner["temp"]}
        figures = run(corner, ends)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(corner, ends):
    """Every figure of the corner; ends holds the futures of the temperature ends' blocks."""
    home = blocks.measure_all(corner)
    stored, failures = stored_codes(home, f"{corner['temp']:g} C")
    pole = poles(corner, home, stored)

    figures = {}
    bandwidths, peaks = [], []
    for ratio, setting in stored.items():
        loop, lock = calibration.locked_loop(home, ratio, setting, pole[ratio])
        bandwidth, peaking = bandwidth_peaking(loop)
        bandwidths.append(bandwidth)
        peaks.append(peaking)
        log(f"N {ratio}: band {setting['band']} T{setting['tap']} ({tap_voltage(home['vdd'], setting['tap']):.4f} V), "
            f"lock {lock:.4f} V, gain {loop.kvco / 1e9:.3f} GHz/V, asked {setting['asked'] * 1e6:.2f} uA, "
            f"code {setting['trim']} ({loop.icp_up * 1e6:.2f} uA up, {loop.icp_down * 1e6:.2f} uA down), "
            f"pole {pole[ratio] / 1e6:.1f} MHz, bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")
    figures["bw_min_mhz"] = min(bandwidths) / 1e6
    figures["bw_max_mhz"] = max(bandwidths) / 1e6
    figures["peaking_db"] = max(peaks)
    codes = [setting["trim"] for setting in stored.values()]
    figures["trim_code_min"] = min(codes)
    figures["trim_code_max"] = max(codes)
    spares = [trim_spares(home, f"{corner['temp']:g} C")]

    worst, change = relock_all(home, stored, pole)
    figures["relock_us"] = worst * 1e6
    log(f"worst relock {worst * 1e6:.3f} us, {change[0]} -> {change[1]}")

    # jitter at 600 MHz, where the row is set
    if corner["name"] == JITTER_CORNER:
        ratio = max(calibration.RATIOS)
        if ratio not in stored:
            raise ModelError(f"N = {ratio} cannot be run, so there is no jitter estimate")
        loop, _ = calibration.locked_loop(home, ratio, stored[ratio], pole[ratio])
        lock = calibration.lock_point(home, ratio, stored[ratio]["band"])
        gain = blocks.regulator(corner, [("jitter", *lock)])["jitter"]["gain"]
        terms = jitter.estimate(corner, loop, stored[ratio], (*lock, gain))
        figures["jitter_rms_ps"] = terms.pop("rms") * 1e12
        for name, value in terms.items():
            figures[f"jitter_{name}_ps"] = value * 1e12

    # drift: both temperature ends of this corner, each calibrated on one and relocked on the other
    sets = {corner["temp"]: (home, stored, pole)} if corner["temp"] in ENDS else {}
    for temp in ENDS:
        if temp in sets:
            continue
        other, data = ends[temp].result()
        kept, more = stored_codes(data, f"{temp:g} C")
        spares.append(trim_spares(data, f"{temp:g} C"))
        failures += more
        sets[temp] = (data, kept, poles(other, data, kept))
    drift = 0.0
    for calibrated, relocked in (ENDS, ENDS[::-1]):
        data, _, pole_there = sets[relocked]
        stored_there = sets[calibrated][1]
        worst, change = relock_all(data, stored_there, pole_there, tracked=True)
        untracked, _ = relock_all(data, stored_there, pole_there)
        log(f"calibrated at {calibrated:g} C, relocked at {relocked:g} C: worst {worst * 1e6:.3f} us "
            f"({change[0]} -> {change[1]}), {untracked * 1e6:.3f} us with the stored taps left as calibrated")
        drift = max(drift, worst)
    figures["relock_drift_us"] = drift * 1e6
    figures["cal_failed_ratios"] = failures
    figures["trim_spare_low_pct"] = 100 * min(spare[0] for spare in spares)
    figures["trim_spare_high_pct"] = 100 * min(spare[1] for spare in spares)
    figures["trim_spare_min_pct"] = min(figures["trim_spare_low_pct"], figures["trim_spare_high_pct"])

    return figures


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError, ModelError) as error:
        log(f"model: {error}")
        sys.exit(1)
