"""The model's phase-step response against the loop bench's settling run, on that bench's calibration."""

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


def settling_run(path, level, release):
    """Waveforms of the settling run and its phase errors, paired by count from the detector's release."""
    lines = path.read_text().splitlines() if path.exists() else []
    if not lines:
        raise ModelError(f"no settling run waveform at {path}")
    names = lines[0].split()[1:]
    wave = spice.read_wrdata(path, names)
    ref, fb = measure.paired_edges(wave["time"], wave["v(ref)"], wave["v(fb)"], level, release)
    return wave, fb - ref


def oscillator_curve(oscillator, curve):
    """The fitted band's frequency against vctrl, through the regulator's measured vreg at each tap."""
    vregs, frequencies, _ = (np.array(column) for column in zip(*oscillator["table"]))
    points = [(vctrl, vreg) for _, vctrl, vreg in curve if vregs[0] <= vreg <= vregs[-1]]
    if len(points) < 2:
        raise ModelError("fewer than two regulator taps inside the fitted vreg range")
    vctrl = np.array([value for value, _ in points])
    vreg = np.array([value for _, value in points])
    return Curve(vctrl, np.interp(vreg, vregs, frequencies)), (vctrl, vreg)


def model_error_pct(corner, folder, preset):
    """Compare the settling run at this corner with the model built from the loop bench's own calibration."""
    # imported here because the loop bench imports this module
    from benches import loop as bench

    vdd = corner["vdd"]
    release = bench.reference_edge(bench.CLOSE + bench.HOLD_BEFORE) - bench.HOLD_BEFORE
    wave, measured = settling_run(folder / "settling.data", vdd / 2, release)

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

    # both start from the run's own state just after the release, which holds the preset buffer's
    # offset and the charge its switches leave on vctrl
    moment = release + START_AFTER
    state = [float(np.interp(moment, wave["time"], wave[name]))
             for name in ("v(xpll.vctrl)", "v(xpll.xlf.plate)", "v(xpll.vreg)")]
    state[2] = float(np.interp(state[2], vregs, vctrls))
    begin = bench.PERIOD - bench.HOLD_BEFORE + START_AFTER
    window = (measured.size + 2) * bench.PERIOD
    result = relock(loop, curve, state, window=window, hold=10 ** 6, initial_error=measured[0], begin=begin)
    modelled = result["fb"] - result["ref"]
    for index in range(min(measured.size, modelled.size)):
        print(f"agreement: comparison {index + 1}: settling {measured[index] * 1e12:8.1f} ps, "
              f"model {modelled[index] * 1e12:8.1f} ps", file=sys.stderr)
    return error_pct(measured, modelled)
