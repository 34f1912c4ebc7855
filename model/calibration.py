"""The logic's calibration on measured blocks, and the locked loop of each ratio."""

import math

import numpy as np

from benches.chain import TAPS, tap_voltage
from model.loop import Curve, Loop, ModelError

FREF = 50e6
RATIOS = tuple(range(6, 13))
FN = 0.55e6
# the logic's lock window and its centre
LOCK_WINDOW = (12, 20)
CENTRE = 16


def curves(blocks):
    return {band: Curve(value["vctrl"], value["frequency"]) for band, value in blocks["bands"].items()}


def pump_current(blocks, code, vctrl):
    pump = blocks["pump"]
    return (float(np.interp(vctrl, pump["vctrl"], pump["up"][code])),
            float(np.interp(vctrl, pump["vctrl"], pump["down"][code])))


def search(blocks, ratio):
    """Band and preset tap as the logic picks them.

    A pair is a candidate when its tap lies in the lock window and its
    frequency within half a tap step of the target; the candidate nearest
    the window's centre wins, then the smaller error. Without a candidate the
    smallest error over the whole string is taken.
    """
    target = FREF * ratio
    vdd = blocks["vdd"]
    best, fallback = None, None
    for band, curve in curves(blocks).items():
        frequencies = curve(tap_voltage(vdd, np.arange(TAPS)))
        for tap in range(TAPS):
            error = abs(frequencies[tap] - target)
            step = (frequencies[min(tap + 1, TAPS - 1)] - frequencies[max(tap - 1, 0)]) / 2
            if fallback is None or error < fallback[0]:
                fallback = (error, band, tap)
            if LOCK_WINDOW[0] <= tap <= LOCK_WINDOW[1] and error <= step / 2:
                key = (abs(tap - CENTRE), error)
                if best is None or key < best[0]:
                    best = (key, band, tap)
    _, band, tap = best or (None, *fallback[1:])
    return band, tap


def trim(blocks, ratio, band, tap):
    """Pump code nearest the current that puts fn at FN, with the gain counted two taps either side.

    A wanted current more than half a step beyond the end codes cannot be
    held, as in the logic.
    """
    curve = curves(blocks)[band]
    vdd = blocks["vdd"]
    low = min(max(tap - 2, 0), TAPS - 5)
    high = low + 4
    gain = float((curve(tap_voltage(vdd, high)) - curve(tap_voltage(vdd, low)))
                 / (tap_voltage(vdd, high) - tap_voltage(vdd, low)))
    wanted = (2 * math.pi * FN) ** 2 * ratio * blocks["filter"]["c1"] / gain
    currents = np.array([pump_current(blocks, code, tap_voltage(vdd, tap))[0] for code in range(16)])
    code = int(np.argmin(np.abs(np.log(currents / wanted))))
    margin_low = math.sqrt(currents[1] / currents[0])
    margin_high = math.sqrt(currents[15] / currents[14])
    inside = currents[0] / margin_low <= wanted <= currents[15] * margin_high
    return code, wanted, gain, inside


def calibrate(blocks):
    """Stored (band, tap, code) of every ratio, with the wanted current and whether the codes hold it."""
    stored = {}
    for ratio in RATIOS:
        band, tap = search(blocks, ratio)
        code, wanted, gain, inside = trim(blocks, ratio, band, tap)
        stored[ratio] = {"band": band, "tap": tap, "trim": code, "wanted": wanted, "gain": gain, "inside": inside}
    return stored


def lock_point(blocks, ratio, band):
    """vctrl where the band runs at N fref, with vreg and the chain's supply current and its slope there."""
    table = blocks["bands"][band]
    vctrl = Curve(table["vctrl"], table["frequency"]).inverse(FREF * ratio)
    vreg = float(np.interp(vctrl, table["vctrl"], table["vreg"]))
    current = float(np.interp(vctrl, table["vctrl"], table["current"]))
    segment = int(np.clip(np.searchsorted(table["vctrl"], vctrl), 1, table["vctrl"].size - 1))
    conductance = float((table["current"][segment] - table["current"][segment - 1])
                        / (table["vreg"][segment] - table["vreg"][segment - 1]))
    if conductance <= 0:
        raise ModelError(f"band {band}: supply current does not rise with vreg near {vctrl:.3f} V")
    return vctrl, vreg, current, conductance


def locked_loop(blocks, ratio, setting, pole):
    """The loop of one ratio on these blocks with stored codes, at its lock point."""
    curve = curves(blocks)[setting["band"]]
    vctrl = curve.inverse(FREF * ratio)
    up, down = pump_current(blocks, setting["trim"], vctrl)
    return Loop(fref=FREF, ratio=ratio, icp_up=up, icp_down=down, resistance=blocks["filter"]["resistance"],
                c1=blocks["filter"]["c1"], c2=blocks["filter"]["c2"], kvco=curve.gain(vctrl), pole=pole,
                delay=blocks["delay"], curve=curve), vctrl
