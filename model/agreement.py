"""The model's responses against the loop bench's two settling runs, on that bench's calibration."""

import sys

import numpy as np

from model import blocks
from model.loop import Curve, Loop, ModelError, relock
from reimon import measure, spice

START_AFTER = 1e-9


def error_pct(measured, modelled):
    """Largest difference of two phase-error responses, in percent of the first (the step)."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.size < 2 or modelled.size < measured.size:
        raise ModelError(f"{measured.size} measured and {modelled.size} modelled comparisons")
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(modelled)) or measured[0] == 0:
        raise ModelError("phase-error response not finite or without a step")
    return float(100 * np.max(np.abs(modelled[:measured.size] - measured)) / abs(measured[0]))


def peak(errors):
    """The phase error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    return float(errors[np.argmax(np.abs(errors))])


def paired(measured, modelled):
    """Both responses over the first's comparisons, and the first's peak."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.size < 2 or modelled.size < measured.size:
        raise ModelError(f"{measured.size} measured and {modelled.size} modelled comparisons")
    modelled = modelled[:measured.size]
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(modelled)):
        raise ModelError("phase-error response not finite")
    largest = peak(measured)
    if largest == 0:
        raise ModelError("phase-error response without a peak")
    return measured, modelled, largest


def peak_error_pct(measured, modelled):
    """Difference of the largest phase errors of two responses over the first's comparisons, in percent of the first's."""
    measured, modelled, largest = paired(measured, modelled)
    return float(100 * abs(peak(modelled) - largest) / abs(largest))


def shape_error_pct(measured, modelled):
    """Largest difference of two responses over the first's comparisons, in percent of the first's peak."""
    measured, modelled, largest = paired(measured, modelled)
    return float(100 * np.max(np.abs(modelled - measured)) / abs(largest))


def settling_run(path, level):
    """Waveforms of the settling run, its release and its phase errors, paired by count over its window.

    The release is where rst fell in the run, as the logic drove it, and
    the window is the loop bench's SETTLE_WINDOW from there.
    """
    from benches import loop as bench

    lines = path.read_text().splitlines() if path.exists() else []
    if not lines:
        raise ModelError(f"no settling run waveform at {path}")
    names = lines[0].split()[1:]
    wave = spice.read_wrdata(path, names)
    if "v(rst)" not in wave:
        raise ModelError(f"{path} holds no v(rst)")
    release = bench.released(wave["time"], wave["v(rst)"], level)
    ref, fb = measure.paired_edges(wave["time"], wave["v(ref)"], wave["v(fb)"], level, release,
                                   release + bench.SETTLE_WINDOW)
    return wave, release, ref[0], fb - ref


def oscillator_curve(oscillator, curve):
    """The fitted band's frequency against vctrl, through the regulator's measured vreg at each tap."""
    vregs, frequencies, _ = (np.array(column) for column in zip(*oscillator["table"]))
    points = [(vctrl, vreg) for _, vctrl, vreg in curve if vregs[0] <= vreg <= vregs[-1]]
    if len(points) < 2:
        raise ModelError("fewer than two regulator taps inside the fitted vreg range")
    vctrl = np.array([value for value, _ in points])
    vreg = np.array([value for _, value in points])
    return Curve(vctrl, np.interp(vreg, vregs, frequencies)), (vctrl, vreg)


def model_loop(corner, preset):
    """The model's loop and band curve from the loop bench's own calibration, with the regulator's vreg at each tap."""
    # imported here because the loop bench imports this module
    from benches import loop as bench

    oscillator = preset["oscillator"]
    curve, (vctrls, vregs) = oscillator_curve(oscillator, preset["curve"])
    lock = curve.inverse(bench.TARGET)
    table = np.array(oscillator["table"])
    vreg = float(np.interp(lock, vctrls, vregs))
    load = float(np.interp(vreg, table[:, 0], table[:, 2]))
    conductance = float(np.interp(vreg, table[:, 0], np.gradient(table[:, 2], table[:, 0])))
    pole = blocks.regulator(corner, [("lock", lock, vreg, load, conductance)])["lock"]["pole"]
    passives = blocks.filter_values(corner)

    # the pump's down current is taken equal to the chosen code's up current
    loop = Loop(fref=1 / bench.PERIOD, ratio=bench.RATIO, icp_up=preset["current"], icp_down=preset["current"],
                kvco=curve.gain(lock), pole=pole, delay=oscillator["delay"], curve=curve, **passives)
    return loop, curve, (vctrls, vregs)


def modelled_run(loop, curve, regulator, path, level):
    """One settling run's phase errors and the model's, the model started from the run's state just after release."""
    from benches import loop as bench

    wave, release, first, measured = settling_run(path, level)
    vctrls, vregs = regulator
    # both start from the run's own state just after the release, which holds the preset buffer's
    # offset and the charge its switches leave on vctrl
    moment = release + START_AFTER
    state = [float(np.interp(moment, wave["time"], wave[name]))
             for name in ("v(xpll.vctrl)", "v(xpll.xlf.plate)", "v(xpll.vreg)")]
    state[2] = float(np.interp(state[2], vregs, vctrls))
    begin = bench.PERIOD - (first - release) + START_AFTER
    window = (measured.size + 2) * bench.PERIOD
    result = relock(loop, curve, state, window=window, hold=10 ** 6, initial_error=measured[0], begin=begin)
    return measured, result["fb"] - result["ref"]


def compare(corner, folder, preset, step_name, frequency_step_name):
    """model_error_pct on the phase-step run and peak_error_pct on the frequency-step run, with both peaks."""
    from benches import loop as bench

    level = corner["vdd"] / 2
    loop, curve, regulator = model_loop(corner, preset)
    figures = {}
    for name, figure in ((step_name, "model_error_pct"), (frequency_step_name, "peak_error_pct")):
        measured, modelled = modelled_run(loop, curve, regulator, folder / f"{name}.data", level)
        for index in range(min(measured.size, modelled.size)):
            print(f"agreement: {name} comparison {index + 1}: run {measured[index] * 1e12:8.1f} ps, "
                  f"model {modelled[index] * 1e12:8.1f} ps", file=sys.stderr)
        if figure == "model_error_pct":
            figures[figure] = error_pct(measured, modelled)
        else:
            figures[figure] = peak_error_pct(measured, modelled)
            figures["frequency_step_peak_ps"] = peak(measured) * 1e12
            figures["frequency_step_model_peak_ps"] = peak(modelled[:measured.size]) * 1e12
            figures["frequency_step_error_pct"] = shape_error_pct(measured, modelled)
    return figures
