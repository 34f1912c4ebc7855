"""One ratio change with a band change on the whole transistor macro, beside the model's relock for it."""

import math
import sys

import numpy as np

from benches import loop, macro, sources
from benches.loop import EDGE, HELD, LOCK_PS, PERIOD
from model import __main__ as model_bench
from model import blocks, calibration, sequence
from model.loop import relock
from reimon import measure, spice

# two ngspice runs at once, beside the other work on the machine
RUNS_AT_ONCE = 2

# the sequencer's cycles from the write's clock edge: codes and preset on the next edge, preset off
# PRESET_CYCLES later, restart low on the closure edge and rst half a cycle after it
LOAD_CYCLE = 1
CLOSURE_CYCLES = sequence.closure_cycles()
PRESET_OFF_CYCLE = LOAD_CYCLE + calibration.LOGIC["PRESET_CYCLES"]

# start of the old ratio in lock
# From the operating point vreg moved by 9 mV over the first 60 ns before it settled (N = 6 at
# typical, first pass run by hand), so the ring is counted after that and the divider restarts later
# than in the loop bench's transistor run.
RESTART = 100e-9
HOLD_BEFORE = 5e-9
LOCKED_CYCLES = 5
FREQUENCY_WINDOW = (60e-9, RESTART)
FREQUENCY_TOLERANCE = 0.002
CORRECTIONS = 2

# The run goes on for the specification's relock limit after the write and the held comparisons
# after it, so a change that meets the limit shows its whole hold.
RELOCK_LIMIT = 3e-6
STEPS_PER_CYCLE = 50


def log(text):
    print(text, file=sys.stderr, flush=True)


def choose_pair(stored, relocks):
    """The change with the longest model relock among those whose stored bands differ, then the widest band step.

    The preset erases the old ratio's state long before closure, so the
    model's relock into a ratio is the same from every old ratio.
    """
    changes = [(old, new) for old in stored for new in stored
               if old != new and stored[old]["band"] != stored[new]["band"] and (old, new) in relocks]
    if not changes:
        raise measure.MeasurementError("no two calibrated ratios are stored on different bands")
    return max(changes, key=lambda pair: (relocks[pair]["time"], abs(stored[pair[0]]["band"] - stored[pair[1]]["band"])))


def model_relocks(data, stored, pole):
    """The model's relock of every change between ratios on different bands, as the model bench counts it."""
    found = {}
    for old in stored:
        old_lock = calibration.curves(data)[stored[old]["band"]].inverse(calibration.FREF * old)
        for new in stored:
            if new == old or stored[new]["band"] == stored[old]["band"]:
                continue
            found[old, new] = model_bench.relock_change(data, old_lock, new, stored[new], pole[new])
            result = {**found[old, new], "old": old, "new": new, "old_tap": stored[old]["tap"],
                      "calibrated": stored[new]["tap"]}
            log(f"model relock {model_bench.describe(result)}")
    return found


def grounded(line):
    """An instance line of the macro with its vss on ground."""
    words = line.split()
    return " ".join("0" if word == "vss" else word for word in words)


def held_levels(corner, folder, ratio, setting, vctrl, lock):
    """Operating point of bias, regulator and idle pump at a set vctrl, the ring as a linear load on vreg.

    The nets are named as in the macro, so they hold the same nets of the
    whole deck in its operating point.
    """
    netlist = corner["netlist"].read_text()
    held = loop.held_states(netlist)
    _, vreg, current, conductance = lock
    lines = [
        macro.supply_stage(netlist),
        "vdd vdd 0 {vdd}",
        f"v_vctrl vctrl 0 {vctrl:.6f}",
        *sources.static("en_bias", 1), *sources.static("en_reg", 1), *sources.static("en_cp", 1),
        *sources.static_code("trim", setting["trim"], 4),
        *sources.static("up", 0), *sources.static("upb", 1), *sources.static("dn", 0), *sources.static("dnb", 1),
        *[grounded(macro.instance_line(name)) for name in ("xbias", "xreg", "xcp")],
        "xsupply gate vreg vdd 0 vco_supply",
        "cvref vref 0 10f",
        f"g_ring vreg 0 vreg 0 {conductance:.6e}",
        f"i_ring vreg 0 dc {current - conductance * vreg:.6e}",
        ".options method=trap reltol=1e-4",
        ".tran 0.1n 0.2n",
    ]
    wave = spice.run(f"held_n{ratio}", "\n".join(lines), [f"v({node})" for node in held], folder, corner["header"],
                     corner["netlist"])
    return {node: float(wave[f"v({node})"][0]) for node in held}


def schedule(old, new, stored, write, release):
    """The logic's outputs through the old ratio's lock and the change, as bench sources."""
    codes = [(0, stored[old]), (write + LOAD_CYCLE * PERIOD, stored[new])]
    ratios = [(0, old), (write + LOAD_CYCLE * PERIOD, new)]
    closure = write + CLOSURE_CYCLES * PERIOD
    lines = sources.static("en_bias", 1) + sources.static("en_reg", 1) + sources.static("en_cp", 1)
    lines += sources.static("tap_en", 1)
    lines += sources.scheduled_code("band", [(time, code["band"]) for time, code in codes], 3)
    lines += sources.scheduled_code("trim", [(time, code["trim"]) for time, code in codes], 4)
    lines += sources.scheduled_code("tap_sel", [(time, code["tap"]) for time, code in codes], 5)
    lines += sources.scheduled_code("ratio", ratios, 4)
    lines += sources.scheduled("preset", [(0, 0), (write + LOAD_CYCLE * PERIOD, 1),
                                          (write + PRESET_OFF_CYCLE * PERIOD, 0)])
    lines += sources.scheduled("restart", [(0, 1), (RESTART, 0), (write, 1), (closure, 0)])
    lines += sources.scheduled("rst", [(0, 1), (release, 0), (write + PERIOD / 2, 1), (closure + PERIOD / 2, 0)])
    return lines, closure


def deck(corner, vctrl, state, step, stop, reference_delay, controls, signals):
    """The whole transistor macro from an operating point at a set vctrl, as the loop bench's transistor run starts it."""
    netlist = corner["netlist"].read_text()
    start = [f"v(xpll.{node})={vctrl:.6f}" for node in ("vctrl", "xlf.plate")]
    start += [f"v(xpll.xlf.{unit}.1)={vctrl:.6f}" for unit in macro.filter_capacitors(netlist)]
    start += [f"v(xpll.xlf.{net})={vctrl:.6f}" for net in macro.nets(netlist, "loopfilter", loop.PRESET_NETS)]
    start += [f"v(xpll.{node})={value:.6f}" for node, value in state.items()]
    start += ["v(xpll.ring0)=0"]
    return "\n".join([
        f".include {macro.MACRO}",
        "vdd vdd 0 {vdd}",
        *loop.reference(reference_delay),
        *controls,
        f"xpll {macro.instance_ports(macro.macro_ports())} pll",
        "cload clk_out 0 100f",
        "cmonitor mon_clk 0 5f",
        "cabove above 0 5f",
        ".save " + " ".join(signals),
        ".ic " + " ".join(start),
        loop.WHOLE_OPTIONS,
        f".tran {step:.4g} {stop:.6e} 0 {step:.4g}",
    ])


def start_in_lock(corner, folder, data, old, setting, step):
    """vctrl, held levels and reference delay that start the old ratio in lock.

    The first pass runs from the operating point to the first feedback edge
    after the divider's restart and counts the ring before it. Where the ring
    runs more than FREQUENCY_TOLERANCE off, vctrl is moved by the band
    curve's gain and the pass is repeated.
    """
    vdd = corner["vdd"]
    curve = calibration.curves(data)[setting["band"]]
    lock = calibration.lock_point(data, old, setting["band"])
    vctrl = lock[0]
    target = calibration.FREF * old
    probe_stop = RESTART + 1.5 * PERIOD
    controls = (sources.static("en_bias", 1) + sources.static("en_reg", 1) + sources.static("en_cp", 1)
                + sources.static("tap_en", 1) + sources.static("preset", 0) + sources.static("rst", 1)
                + sources.static_code("band", setting["band"], 3) + sources.static_code("trim", setting["trim"], 4)
                + sources.static_code("tap_sel", setting["tap"], 5) + sources.static_code("ratio", old, 4)
                + sources.scheduled("restart", [(0, 1), (RESTART, 0)]))
    for attempt in range(CORRECTIONS + 1):
        state = held_levels(corner, folder, old, setting, vctrl, lock)
        signals = ["v(fb)", "v(clk_out)", "v(xpll.vreg)"]
        body = deck(corner, vctrl, state, step, probe_stop, 0.0, controls, signals)
        wave = spice.run(f"start_{attempt}", body, signals, folder, corner["header"], corner["netlist"])
        frequency = measure.frequency(wave["time"], wave["v(clk_out)"], vdd / 2, *FREQUENCY_WINDOW)
        error = frequency / target - 1
        first_fb = measure.edges(wave["time"], wave["v(fb)"], vdd / 2, RESTART, minimum=1)[0]
        log(f"start of N = {old}: vctrl {vctrl:.5f} V, ring {frequency / 1e6:.3f} MHz ({100 * error:+.3f} %), "
            f"first feedback edge {first_fb * 1e9:.4f} ns")
        if abs(error) <= FREQUENCY_TOLERANCE:
            return vctrl, state, first_fb, error
        vctrl += (target - frequency) / curve.gain(vctrl)
    raise measure.MeasurementError(f"N = {old} still runs {100 * error:+.3f} % off after {CORRECTIONS} corrections")


def relock_figures(time, ref, fb, level, release, write):
    """The errors after closure paired by count, and the relock from the write as the model counts it."""
    ref_edges, fb_edges = measure.paired_edges(time, ref, fb, level, release)
    errors = fb_edges - ref_edges
    moments = np.maximum(ref_edges, fb_edges)
    outside = np.nonzero(np.abs(errors) >= LOCK_PS * 1e-12)[0]
    settled = 0 if outside.size == 0 else outside[-1] + 1
    relocked = errors.size - settled >= HELD
    return errors, moments, (moments[settled] - write) if relocked else None


def matched_model(data, new, setting, pole, vctrl, plate, first_error):
    """The model's relock from the transistor run's own closure: its filter nodes and its first error."""
    loop_model, _ = calibration.locked_loop(data, new, setting, pole)
    result = relock(loop_model, loop_model.curve, (vctrl, plate, vctrl), preset_time=CLOSURE_CYCLES * PERIOD,
                    lock_ps=LOCK_PS, hold=HELD, window=model_bench.WINDOW, initial_error=first_error)
    return result["relock"]


def main():
    spice.limit_runs(RUNS_AT_ONCE)
    corner = spice.corner()
    folder = corner["dir"]
    vdd = corner["vdd"]

    # the model's blocks and calibration at this corner
    data = blocks.measure_all(corner)
    stored, faults, _ = calibration.calibrate_with_spares(data)
    for ratio, setting in stored.items():
        log(f"calibration: N {ratio}: band {setting['band']} T{setting['tap']} code {setting['trim']}")
    if faults:
        raise measure.MeasurementError("calibration fails " + "; ".join(faults.values()))
    pole = model_bench.poles(corner, data, stored)
    relocks = model_relocks(data, stored, pole)
    old, new = choose_pair(stored, relocks)
    modelled = relocks[old, new]
    log(f"change {old} -> {new}: band {stored[old]['band']} T{stored[old]['tap']} code {stored[old]['trim']} to "
        f"band {stored[new]['band']} T{stored[new]['tap']} code {stored[new]['trim']}, "
        f"model {modelled['time'] * 1e6:.3f} us")

    # old ratio in lock, then the write
    step = 1 / (STEPS_PER_CYCLE * calibration.FREF * max(old, new))
    vctrl, state, first_fb, start_error = start_in_lock(corner, folder, data, old, stored[old], step)
    first_ref = first_fb
    release = first_ref - HOLD_BEFORE
    delay = (first_ref - EDGE / 2) % PERIOD
    write = first_ref + LOCKED_CYCLES * PERIOD
    controls, closure = schedule(old, new, stored, write, release)
    stop = write + RELOCK_LIMIT + HELD * PERIOD
    signals = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(xpll.xlf.plate)", "v(xpll.vreg)", "i(vdd)"]
    body = deck(corner, vctrl, state, step, stop, delay, controls, signals)
    log(f"ratio change: write at {write * 1e9:.3f} ns, closure at {closure * 1e9:.3f} ns, stop at {stop * 1e9:.1f} ns, "
        f"step {step * 1e12:.1f} ps")
    wave = spice.run("ratio_change", body, signals, folder, corner["header"], corner["netlist"])
    time = wave["time"]

    # old ratio before the write
    ref_edges, fb_edges = measure.paired_edges(time, wave["v(ref)"], wave["v(fb)"], vdd / 2, release, write)
    before = (fb_edges - ref_edges)[:LOCKED_CYCLES]
    if before.size < LOCKED_CYCLES:
        raise measure.MeasurementError(f"{before.size} comparisons before the write where {LOCKED_CYCLES} are needed")
    for error in before:
        log(f"N = {old} before the write: error {error * 1e12:8.1f} ps")

    # closure and relock
    closed = closure + PERIOD / 2
    errors, moments, relocked = relock_figures(time, wave["v(ref)"], wave["v(fb)"], vdd / 2, closed, write)

    def level(name, when):
        return float(np.interp(when, time, wave[name]))

    for error, moment in zip(errors, moments):
        log(f"N = {new} after closure: {(moment - write) * 1e6:.4f} us from the write, error {error * 1e12:9.1f} ps, "
            f"vctrl {level('v(xpll.vctrl)', moment):.4f} V")
    tap = float(data["taps"][stored[new]["tap"]])
    vctrl_closure = level("v(xpll.vctrl)", closure)
    plate_closure = level("v(xpll.xlf.plate)", closure)
    matched = matched_model(data, new, stored[new], pole[new], vctrl_closure, plate_closure, errors[0])
    tail = moments[-HELD] if errors.size >= HELD else moments[0]
    figures = {
        "old_ratio": old, "new_ratio": new,
        "old_band": stored[old]["band"], "old_tap": stored[old]["tap"], "old_trim": stored[old]["trim"],
        "new_band": stored[new]["band"], "new_tap": stored[new]["tap"], "new_trim": stored[new]["trim"],
        "old_vctrl_v": vctrl, "old_start_frequency_error_pct": 100 * start_error,
        "old_phase_error_ps": measure.worst_abs(before) * 1e12,
        "preset_residual_vctrl_mv": 1e3 * (vctrl_closure - tap),
        "preset_residual_plate_mv": 1e3 * (plate_closure - tap),
        "closure_error_initial_ps": errors[0] * 1e12,
        "phase_error_peak_ps": float(errors[np.argmax(np.abs(errors))]) * 1e12,
        "held_phase_error_ps": measure.worst_abs(errors[-HELD:]) * 1e12,
        "relocked_transistor": int(relocked is not None),
        "relock_transistor_us": (relocked if relocked is not None else stop - write) * 1e6,
        "relock_model_us": modelled["time"] * 1e6,
        "relock_model_matched_us": matched * 1e6 if matched is not None else math.nan,
        "vctrl_locked_v": float(np.mean(wave["v(xpll.vctrl)"][time >= tail])),
        "lock_point_model_v": modelled["lock"],
    }
    if relocked is None:
        log(f"N = {new} did not hold under {LOCK_PS:g} ps for {HELD} comparisons within "
            f"{(stop - write) * 1e6:.2f} us of the write")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        log(f"ratio change: {error}")
        sys.exit(1)
