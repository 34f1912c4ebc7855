"""The logic's calibration on measured blocks, and the locked loop of each ratio."""

import math
import re
from pathlib import Path

import numpy as np

from benches.chain import TAPS
from model.loop import Curve, Loop, ModelError

FREF = 50e6
RATIOS = tuple(range(6, 13))
CONTROLLER = Path(__file__).resolve().parent.parent / "logic" / "controller.sv"

# monitor window in reference cycles, and the prescaler ahead of it
WINDOW_CYCLES = 256
PRESCALE = 8

# filter steps per reference cycle in the trim's charge
CHARGE_STEPS = 40

# Bound of the tap comparator's offset: three standard deviations of 16 mismatch samples at typical
# (1.15 mV) and the largest systematic offset over the corners (0.44 mV), from hand-run DC sweeps of the
# loop filter of 95bcffa. A lock point this close to a half-step point may leave the tracked tap on
# either side, so both are tried.
COMPARATOR_OFFSET_V = 4e-3

# saturation of tap tracking's stored count difference, weight and accumulator
DIFFERENCE_MAX = 255
WEIGHT_MAX = 63
ACCUMULATOR_MAX = 496


def controller_constants(path=CONTROLLER):
    """Parameters and code boundaries of the controller, read from its source."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the controller source: {error}") from error
    names = ("MID_TAP", "LOCK_TAP_LOW", "LOCK_TAP_HIGH", "TRIAL_CODE", "CHARGE_CYCLES", "RISE_PER_RATIO",
             "PRESET_CYCLES")
    constants = {}
    for name in names:
        found = re.search(rf"parameter int {name} = (\d+)", text)
        if not found:
            raise ModelError(f"no parameter {name} in {path}")
        constants[name] = int(found.group(1))
    start = text.find("function automatic logic [10:0] trim_bound")
    body = text[start:text.find("endfunction", start)] if start >= 0 else ""
    bounds = [int(value) for value in re.findall(r"trim_bound = 11'd(\d+);", body)]
    if len(bounds) != 17 or any(b >= a for a, b in zip(bounds[1:], bounds)):
        raise ModelError(f"{path}: trim boundaries not 17 rising values")
    if (constants["MID_TAP"] - constants["LOCK_TAP_LOW"], constants["LOCK_TAP_HIGH"] - constants["MID_TAP"]) != (4, 4):
        raise ModelError(f"{path}: the band search interpolates over four taps, and its scan taps are not so spaced")
    constants["bounds"] = bounds
    reset = re.search(r"band_store\[i\] <= 3'd(\d+);\s*tap_store\[i\] <= 5'\((\w+)\);\s*trim_store\[i\] <= 4'\((\w+)\);",
                      text)
    if not reset or reset.group(2) not in constants or reset.group(3) not in constants:
        raise ModelError(f"{path}: no reset value of the stored codes")
    constants["reset"] = {"band": int(reset.group(1)), "tap": constants[reset.group(2)],
                          "trim": constants[reset.group(3)]}
    return constants


LOGIC = controller_constants()
SCAN_TAPS = (LOGIC["LOCK_TAP_LOW"], LOGIC["MID_TAP"], LOGIC["LOCK_TAP_HIGH"])


class CalibrationFault(ModelError):
    def __init__(self, text, spare=None):
        super().__init__(text)
        self.spare = spare


def curves(blocks):
    return {band: Curve(value["vctrl"], value["frequency"]) for band, value in blocks["bands"].items()}


def count(frequency):
    """Monitor count of one window for a ring frequency."""
    return int(math.floor(frequency * WINDOW_CYCLES / (PRESCALE * FREF)))


def tap_level(blocks, tap):
    """Voltage of a tap of the string, as measured with the blocks."""
    return float(blocks["taps"][tap])


def pump_current(blocks, code, vctrl):
    pump = blocks["pump"]
    return (float(np.interp(vctrl, pump["vctrl"], pump["up"][code])),
            float(np.interp(vctrl, pump["vctrl"], pump["down"][code])))


def search(counts, target):
    """Band and tap that the logic's search picks from the scan counts [band][point]."""
    low, middle, high = SCAN_TAPS
    best = None
    for band in range(len(counts)):
        for tap in range(TAPS):
            if tap <= middle:
                base, following, offset = counts[band][0], counts[band][1], tap - low
            else:
                base, following, offset = counts[band][1], counts[band][2], tap - middle
            delta = following - base
            # prediction and error in eighths of a count
            error = abs(8 * base + 2 * delta * offset - 8 * target)
            distance = abs(tap - middle)
            ok = low <= tap <= high and delta > 0 and error <= delta
            if best is None:
                better = True
            elif ok != best["ok"]:
                better = ok
            elif ok:
                better = distance < best["distance"] or (distance == best["distance"] and error < best["error"])
            else:
                better = error < best["error"]
            if better:
                best = {"ok": ok, "error": error, "distance": distance, "band": band, "tap": tap}
    return best["band"], best["tap"]


def charge(blocks, vctrl, code, duration):
    """Filter voltage after the open-loop pump charges it from a preset at vctrl, once settled."""
    flt = blocks["filter"]
    r, c1, c2 = flt["resistance"], flt["c1"], flt["c2"]
    total = c1 + c2
    series = r * c1 * c2 / total
    steps = int(math.ceil(duration * FREF * CHARGE_STEPS))
    h = duration / steps
    keep = math.exp(-h / series)
    node, plate = vctrl, vctrl
    for _ in range(steps):
        current = pump_current(blocks, code, node)[0]
        held = c1 * plate + c2 * node + current * h
        steady = current * series / c2
        difference = steady + (node - plate - steady) * keep
        plate = (held - c2 * difference) / total
        node = plate + difference
    return (c1 * plate + c2 * node) / total


def calibrate_ratio(blocks, ratio):
    """One ratio through band search, limit check and gain trim as the logic runs them.

    Counts come from each band's measured curve. Returns the stored codes
    with the trim's rise and the current it asked for, and raises
    CalibrationFault where the logic would fail the ratio.
    """
    band_curves = curves(blocks)
    target = 32 * ratio

    def counted(band, tap):
        return count(float(band_curves[band](tap_level(blocks, tap))))

    counts = [[counted(band, tap) for tap in SCAN_TAPS] for band in sorted(band_curves)]
    band, tap = search(counts, target)

    # limit check on the target's side of mid string
    side_high = target >= counts[band][1]
    limit = counted(band, TAPS - 1 if side_high else 0)
    if limit == 0 or (limit < target if side_high else limit > target):
        raise CalibrationFault(f"N = {ratio}: band {band} counts {limit} at its limit, against {target}")

    # ring gain over four taps around the chosen one
    low = 0 if tap < 2 else (TAPS - 5 if tap > TAPS - 3 else tap - 2)
    gain_low, gain_high = counted(band, low), counted(band, low + 4)
    if gain_high <= gain_low or 32 * (gain_high - gain_low) < target:
        raise CalibrationFault(f"N = {ratio}: band {band} counts {gain_low} at T{low} and {gain_high} at T{low + 4}")

    # the trial code charges the filter from the lower tap
    duration = LOGIC["CHARGE_CYCLES"] / FREF
    charged = charge(blocks, tap_level(blocks, low), LOGIC["TRIAL_CODE"], duration)
    rise = count(float(band_curves[band](charged))) - gain_low

    # boundaries are in 1/1024 of the trial code's current, the wanted rise in sixteenths of a count
    wanted = ratio * LOGIC["RISE_PER_RATIO"] * 64
    bounds = LOGIC["bounds"]
    trial = pump_current(blocks, LOGIC["TRIAL_CODE"], tap_level(blocks, low))[0]
    asked = trial * wanted / (1024 * rise) if rise > 0 else math.inf
    setting = {"band": band, "tap": tap, "rise": rise, "asked": asked, "charged": charged,
               "difference": min(gain_high - gain_low, DIFFERENCE_MAX),
               "gain": (float(band_curves[band](tap_level(blocks, low + 4)))
                        - float(band_curves[band](tap_level(blocks, low))))
                       / (tap_level(blocks, low + 4) - tap_level(blocks, low))}
    setting["spare"] = trim_spare(wanted, rise, bounds)
    if rise <= 0 or wanted <= rise * bounds[0] or wanted > rise * bounds[-1]:
        raise CalibrationFault(f"N = {ratio}: trim rise of {rise} counts asks for {asked * 1e6:.2f} uA, "
                               f"beyond the codes' span", setting["spare"])
    setting["trim"] = sum(wanted > rise * bound for bound in bounds[1:-1])
    return setting


def trim_spare(wanted, rise, bounds):
    """Room between the asked current and the lower and upper edges of the codes' span, as fractions.

    A negative value lies outside the span on that side.
    """
    if rise <= 0:
        return (math.inf, -math.inf)
    asked = wanted / rise
    return (asked / bounds[0] - 1, bounds[-1] / asked - 1)


def calibrate(blocks):
    """Stored (band, tap, trim) of every ratio, and the faults of those the logic would fail."""
    stored, faults, _ = calibrate_with_spares(blocks)
    return stored, faults


def calibrate_with_spares(blocks):
    """As calibrate, with the trim spare of every ratio that reached the gain trim."""
    stored, faults, spares = {}, {}, {}
    for ratio in RATIOS:
        try:
            stored[ratio] = calibrate_ratio(blocks, ratio)
            spares[ratio] = stored[ratio]["spare"]
        except CalibrationFault as fault:
            faults[ratio] = str(fault)
            if fault.spare is not None:
                spares[ratio] = fault.spare
    return stored, faults, spares


def kept(stored, faults):
    """Stored codes with a failed ratio on the codes that the logic keeps after reset, as it runs them."""
    result = dict(stored)
    for ratio in faults:
        result[ratio] = {**LOGIC["reset"], "rise": 0, "asked": math.nan, "charged": math.nan, "gain": math.nan,
                         "difference": 0, "kept": True}
    return dict(sorted(result.items()))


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


def weight(ratio, difference, running, running_difference):
    """Sixteenths of a tap that a ratio's stored tap follows for each tap step of the running ratio."""
    if difference == 0:
        return 16
    numerator = 16 * ratio * running_difference
    denominator = running * difference
    # rounded half up, as the logic's divider rounds
    return min((2 * numerator + denominator) // (2 * denominator), WEIGHT_MAX)


def tracked_taps(blocks, stored, running):
    """Every ratio's stored tap where tap tracking leaves it once the running ratio has settled on blocks.

    stored holds the codes as calibration left them. The running ratio's tap
    ends on the tap nearest its lock point, or on either neighbour of a
    half-step point that lies within the comparator's offset of it. Returns
    one {ratio: tap} for each tap the running ratio may be left on.
    """
    # Tracking probes once a monitor window, up and down in turn, so it moves one tap per two windows
    # at most, a dwell of about 10.24 us per tap of drift. The settled state is taken.
    taps = [tap_level(blocks, tap) for tap in range(TAPS)]
    plate = curves(blocks)[stored[running]["band"]].inverse(FREF * running)
    ends = []
    for tap in range(TAPS):
        below = -math.inf if tap == 0 else (taps[tap - 1] + taps[tap]) / 2
        above = math.inf if tap == TAPS - 1 else (taps[tap] + taps[tap + 1]) / 2
        if below - COMPARATOR_OFFSET_V <= plate <= above + COMPARATOR_OFFSET_V:
            ends.append(tap)
    result = []
    for end in ends:
        moves = end - stored[running]["tap"]
        placed = {}
        for ratio, setting in stored.items():
            if ratio == running:
                placed[ratio] = end
                continue
            if setting.get("kept"):
                # a ratio without valid codes keeps its reset tap
                placed[ratio] = setting["tap"]
                continue
            step = weight(ratio, setting["difference"], running, stored[running]["difference"])
            accumulated = max(-ACCUMULATOR_MAX, min(ACCUMULATOR_MAX, moves * step))
            placed[ratio] = min(max(setting["tap"] + (accumulated + 8) // 16, 0), TAPS - 1)
        result.append(placed)
    return result
