import math
import sys
from concurrent.futures import ThreadPoolExecutor

from model import blocks, calibration, jitter, sequence
from model.loop import ModelError, bandwidth_peaking, relock
from reimon import measure, spice

ENDS = (-40.0, 125.0)
SUPPLIES = (1.14, 1.26)
CLOSURE = sequence.closure_cycles() / calibration.FREF
RESTART_POINTS = 5
LOCK_PS = 100.0
HOLD = 20
WINDOW = 20e-6
JITTER_CORNER = "typical"


def log(text):
    print(text, file=sys.stderr, flush=True)


def poles(corner, data, stored):
    """Regulator-and-ring pole at every ratio's lock point on one set of blocks."""
    points = [(f"n{ratio}", *calibration.lock_point(data, ratio, setting["band"])) for ratio, setting in stored.items()]
    result = blocks.regulator(corner, points)
    return {ratio: result[f"n{ratio}"]["pole"] for ratio in stored}


def relock_change(data, old_lock, ratio, setting, pole):
    """Worst relock into one ratio over the preset's residual sign and the divider's restart phase.

    The preset leaves both filter nodes data["preset"] off the tap at closure,
    and the divider restarts up to one ring period after the reference edge.
    """
    loop, lock = calibration.locked_loop(data, ratio, setting, pole)
    tap = float(data["taps"][setting["tap"]])
    follow = math.exp(-2 * math.pi * pole * CLOSURE)
    worst = None
    for sign in (-1, 1):
        preset = tap + sign * data["preset"]
        start = (preset, preset, preset + (old_lock - preset) * follow)
        ring_period = 1 / loop.curve.scalar(start[2])
        for point in range(RESTART_POINTS):
            restart = ring_period * point / (RESTART_POINTS - 1)
            result = relock(loop, loop.curve, start, preset_time=CLOSURE, lock_ps=LOCK_PS, hold=HOLD,
                            window=WINDOW, restart=restart)
            time = result["relock"]
            if time is None:
                # counted as the whole window, so the row fails with a finite figure
                time = CLOSURE + WINDOW
            if worst is None or time > worst["time"]:
                worst = {"time": time, "start": preset - lock, "restart": restart, "relocked": result["relock"]}
    return {**worst, "lock": lock, "tap": setting["tap"], "band": setting["band"], "trim": setting["trim"]}


def relock_all(data, stored, pole, tracked=False, where=""):
    """Worst relock over every ratio change on data, counted from the write, with the stored codes.

    With tracked, every stored tap lies where tap tracking leaves it after the
    old ratio has run on data for long enough to settle.
    """
    ratios = [ratio for ratio in stored if ratio in pole]
    worst = None
    for old in ratios:
        old_lock = calibration.curves(data)[stored[old]["band"]].inverse(calibration.FREF * old)
        if tracked:
            placements = calibration.tracked_taps(data, stored, old)
        else:
            placements = [{ratio: setting["tap"] for ratio, setting in stored.items()}]
        for placed in placements:
            for new in ratios:
                if new == old:
                    continue
                result = relock_change(data, old_lock, new, {**stored[new], "tap": placed[new]}, pole[new])
                result.update(old=old, new=new, old_tap=placed[old], calibrated=stored[new]["tap"])
                if result["relocked"] is None:
                    log(f"{where}relock {old} -> {new}: no relock within {WINDOW * 1e6:g} us of closure")
                log(f"{where}relock {describe(result)}")
                if worst is None or result["time"] > worst["time"]:
                    worst = result
    return worst


def describe(result):
    return (f"{result['old']} (T{result['old_tap']}) -> {result['new']}: band {result['band']} "
            f"T{result['tap']} (T{result['calibrated']} as calibrated) code {result['trim']}, "
            f"start {1e3 * result['start']:+.1f} mV from lock, restart {1e12 * result['restart']:.0f} ps, "
            f"{result['time'] * 1e6:.3f} us")


def trim_spares(spares, where):
    """Smallest spare of the asked pump currents to the codes' span edges, low and high, over every ratio."""
    spares = list(spares.values())
    if not spares:
        raise ModelError(f"no ratio reaches the gain trim at {where}")
    low, high = min(spare[0] for spare in spares), min(spare[1] for spare in spares)
    log(f"{where}: asked pump currents lie {100 * low:+.1f} % above the span's lower edge and "
        f"{100 * high:+.1f} % below its upper edge at the closest ({len(spares)} ratios trimmed)")
    return low, high


def stored_codes(data, where):
    """Stored codes of every ratio, a failed ratio on the codes that the logic keeps, the failures and the spares."""
    stored, faults, spares = calibration.calibrate_with_spares(data)
    for ratio, setting in stored.items():
        log(f"{where}: N {ratio}: band {setting['band']} T{setting['tap']} code {setting['trim']}, "
            f"rise {setting['rise']} counts, {setting['asked'] * 1e6:.2f} uA asked")
    for text in faults.values():
        log(f"{where}: calibration fails {text}; the ratio keeps band {calibration.LOGIC['reset']['band']}, "
            f"T{calibration.LOGIC['reset']['tap']} and code {calibration.LOGIC['reset']['trim']}")
    codes = calibration.kept(stored, faults)

    # A failed ratio on its kept band is modelled only with its lock point inside the lock window, since
    # the regulator is sized and measured over the window alone; the failure itself counts in the figures.
    taps = data["taps"]
    low, high = taps[calibration.LOGIC["LOCK_TAP_LOW"]], taps[calibration.LOGIC["LOCK_TAP_HIGH"]]
    for ratio in faults:
        lock = calibration.curves(data)[codes[ratio]["band"]].inverse(calibration.FREF * ratio)
        if not low <= lock <= high:
            log(f"{where}: N {ratio} on band {codes[ratio]['band']} would lock at {lock:.3f} V, outside the lock "
                f"window, and is left out")
            del codes[ratio]
    if not codes:
        raise ModelError(f"no ratio can be run at {where}")
    return codes, len(faults), trim_spares(spares, where)


def measure_end(corner, temp=None, vdd=None):
    """The blocks at one temperature or supply end of the corner, in a folder of their own."""
    other = blocks.at_temperature(corner, temp) if vdd is None else blocks.at_supply(corner, vdd)
    return other, blocks.measure_all(other, tagged=True)


def main():
    corner = spice.corner()
    # the ends are measured beside the corner's own blocks, within the ngspice runs allowed at once
    extra = [("temp", temp) for temp in ENDS if not math.isclose(temp, corner["temp"])]
    extra += [("vdd", vdd) for vdd in SUPPLIES if not math.isclose(vdd, corner["vdd"])]
    pool = ThreadPoolExecutor(max_workers=len(extra))
    try:
        ends = {key: pool.submit(measure_end, corner, **dict([key])) for key in extra}
        figures = run(corner, ends)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def label(where):
    return f"{where['temp']:g} C, {where['vdd']:g} V"


def cross(calibrated, relocked):
    """Worst relock on one set of blocks with the codes calibrated on another, taps tracked."""
    corner, data, _ = relocked
    stored = calibrated[2]
    where = f"calibrated at {label(calibrated[1])}, relocked at {label(data)}"
    worst = relock_all(data, stored, poles(corner, data, stored), tracked=True, where=f"[{where}] ")
    log(f"{where}: worst {describe(worst)}")
    return worst["time"]


def run(corner, ends):
    """Every figure of the corner; ends holds the futures of the temperature and supply ends' blocks."""
    home = blocks.measure_all(corner)
    stored, failures, spare = stored_codes(home, label(home))
    pole = poles(corner, home, stored)

    figures = {}
    bandwidths, peaks = [], []
    for ratio, setting in stored.items():
        loop, lock = calibration.locked_loop(home, ratio, setting, pole[ratio])
        bandwidth, peaking = bandwidth_peaking(loop)
        bandwidths.append(bandwidth)
        peaks.append(peaking)
        log(f"N {ratio}: band {setting['band']} T{setting['tap']} ({home['taps'][setting['tap']]:.4f} V), "
            f"lock {lock:.4f} V, gain {loop.kvco / 1e9:.3f} GHz/V, asked {setting['asked'] * 1e6:.2f} uA, "
            f"code {setting['trim']} ({loop.icp_up * 1e6:.2f} uA up, {loop.icp_down * 1e6:.2f} uA down), "
            f"pole {pole[ratio] / 1e6:.1f} MHz, bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")
    figures["bw_min_mhz"] = min(bandwidths) / 1e6
    figures["bw_max_mhz"] = max(bandwidths) / 1e6
    figures["peaking_db"] = max(peaks)
    codes = [setting["trim"] for setting in stored.values()]
    figures["trim_code_min"] = min(codes)
    figures["trim_code_max"] = max(codes)
    spares = [spare]

    worst = relock_all(home, stored, pole)
    figures["relock_us"] = worst["time"] * 1e6
    log(f"worst relock {describe(worst)}")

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

    # each pair of ends calibrated on one and relocked on the other, both ways round
    sets = {}
    for key, value in [("temp", temp) for temp in ENDS] + [("vdd", vdd) for vdd in SUPPLIES]:
        if math.isclose(value, corner[key]):
            sets[key, value] = (corner, home, stored)
            continue
        other, data = ends[key, value].result()
        kept, more, spare = stored_codes(data, label(data))
        # the calibration rows cover the corner and its temperature ends
        if key == "temp":
            spares.append(spare)
            failures += more
        sets[key, value] = (other, data, kept)
    figures["relock_drift_us"] = 1e6 * max(cross(sets["temp", ENDS[0]], sets["temp", ENDS[1]]),
                                           cross(sets["temp", ENDS[1]], sets["temp", ENDS[0]]))
    figures["relock_supply_us"] = 1e6 * max(cross(sets["vdd", SUPPLIES[0]], sets["vdd", SUPPLIES[1]]),
                                            cross(sets["vdd", SUPPLIES[1]], sets["vdd", SUPPLIES[0]]))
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
