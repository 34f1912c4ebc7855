"""Integrated jitter of the locked loop from .noise at the blocks' bias points and the ring's ISF."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import chain, sources
from model import blocks
from model.loop import ModelError, responses
from reimon import measure, spice

BAND = (1e4, 25e6)
SPOTS = (1e3, 1e10)
# well above the flicker corner, where the ring's device noise is white
WHITE = 1e9

# charge kicks on ring0, spread over the cycle. A ring node swings close to 1 pC, so kicks of 1 fC
# moved the phase too little to read, and 20 fC still lies in the linear range.
KICKS = 32
KICK_CHARGE = 20e-15
KICK_WIDTH = 20e-12
KICK_SPACING = 4
KICK_RAMP = 20e-9
KICK_START = 60e-9
KICK_SETTLE = 1.5
CYCLE_POINTS = 12


def log(text):
    print(text, file=sys.stderr, flush=True)


def oscillator_controls(band, ramp=None):
    # the pass device is held off, and vreg comes from the bench
    return (sources.static("en", 1, ramp) + sources.static_code("band", band, 3, ramp)
            + sources.static("gate", 1, ramp))


def sensitivity(reference, kicked, kicks, charge, settle):
    """Phase step per unit charge of each kick, from the rising edges of a run with and without kicks.

    The two runs differ only by the kicks, so the difference of their edges
    is a staircase with one step at each kick. Each step is read from the
    last edges before the next kick, leaving settle periods for the ring's
    amplitude to recover. Returns the kicks' phases in cycles after a
    rising edge, the steps in rad/C (positive for an advance) and the period.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or reference.size < 4 or abs(kicked.size - reference.size) > 1:
        raise ModelError(f"{reference.size} and {kicked.size} edges for {kicks.size} kicks")
    count = min(reference.size, kicked.size)
    reference, kicked = reference[:count], kicked[:count]
    period = float(np.median(np.diff(reference)))
    delay = kicked - reference
    levels = []
    bounds = [reference[0] - period, *kicks, reference[-1] + period]
    for start, stop in zip(bounds[:-1], bounds[1:]):
        chosen = (reference > start + settle * period) & (reference < stop)
        if np.count_nonzero(chosen) < 2:
            raise ModelError(f"fewer than two settled edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        levels.append(float(np.mean(delay[chosen][-2:])))
    shifts = np.diff(levels)
    before = np.array([reference[reference < kick][-1] for kick in kicks])
    phases = ((kicks - before) / period) % 1.0
    return phases, -2 * math.pi * shifts / period / charge, period


def kick_run(corner, band, vreg, name, charge):
    """The ring at a held vreg with charge kicks on ring0 (zero charge for the reference run)."""
    period = 1 / 600e6
    times = [KICK_START + (index * KICK_SPACING + index / KICKS) * period for index in range(KICKS)]
    # the reference run keeps the same breakpoints, so both take the same time steps up to the first kick
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"] + [f"{time:.6e} 0 {time + KICK_WIDTH / 2:.6e} {peak:.6e} {time + KICK_WIDTH:.6e} 0"
                        for time in times]
    stop = times[-1] + (KICK_SPACING + 2) * period
    signals = ["v(ring0)", "v(ring1)", "v(ring2)"]
    step = period / 200
    body = "\n".join([
        f"vdd vdd 0 pwl(0 0 {KICK_RAMP:g} {{vdd}})",
        f"v_vreg vreg_drive 0 pwl(0 0 {KICK_RAMP:g} {vreg:.5f})",
        # a low source resistance, because the ring draws several mA from vreg
        "r_vreg vreg_drive vreg 0.1",
        *oscillator_controls(band, KICK_RAMP),
        *chain.COUNTING,
        f"ikick 0 ring0 pwl({' '.join(points)})",
        ".save " + " ".join(signals),
        ".options method=trap reltol=1e-5",
        f".tran {step:.4g} {stop:.6e} 0 {step:.4g}",
    ])
    wave = spice.run(name, body, signals, corner["dir"], corner["header"], corner["netlist"])
    return wave, np.array(times) + KICK_WIDTH / 2


def kicks(corner, band, vreg):
    """ISF of ring0 from a kick run against a reference run, and the node voltages over one cycle."""
    # the two runs share nothing, so they go side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        first_run = pool.submit(kick_run, corner, band, vreg, "kicks_reference", 0.0)
        second_run = pool.submit(kick_run, corner, band, vreg, "kicks", KICK_CHARGE)
        reference, centres = first_run.result()
        kicked, _ = second_run.result()
    level = vreg / 2
    first = KICK_START - 8 / 600e6
    rising = measure.edges(reference["time"], reference["v(ring0)"], level, first)
    moved = measure.edges(kicked["time"], kicked["v(ring0)"], level, first)
    phases, steps, measured = sensitivity(rising, moved, centres, KICK_CHARGE, KICK_SETTLE)

    # node voltages over the last whole cycle before the first kick
    wave = reference
    before = rising[rising < centres[0] - 0.2 * measured]
    start = before[-2]
    cycle = start + (np.arange(CYCLE_POINTS) + 0.5) / CYCLE_POINTS * measured
    signals = ["v(ring0)", "v(ring1)", "v(ring2)"]
    voltages = np.array([np.interp(cycle, wave["time"], wave[name]) for name in signals]).T
    shifts = []
    for name in signals[1:]:
        edge = measure.edges(wave["time"], wave[name], level, start)[0]
        shifts.append(((edge - start) / measured) % 1.0)
    log(f"kicks: {1e-6 / measured:.1f} MHz at vreg {vreg:.4f} V; ring1 and ring2 follow ring0 by "
        f"{shifts[0]:.3f} and {shifts[1]:.3f} cycles")
    for phase, value in sorted(zip(phases, steps)):
        log(f"kicks: phase {phase:.3f}: {value * 1e-15:+.5f} rad/fC")
    return {"phases": phases, "steps": steps, "frequency": 1 / measured, "cycle": (np.arange(CYCLE_POINTS) + 0.5)
            / CYCLE_POINTS, "voltages": voltages, "shifts": shifts}


def spectrum(name, corner, body, output, source):
    """Noise amplitude spectrum (per root hertz) at output, squared."""
    deck = "\n".join([body, f".noise {output} {source} dec 10 {SPOTS[0]:g} {SPOTS[1]:g}"])
    wave = spice.run(name, deck, ["noise1.onoise_spectrum"], corner["dir"], corner["header"], corner["netlist"])
    density = wave["noise1.onoise_spectrum"]
    if np.any(density < 0) or density.size < 8:
        raise ModelError(f"{name}: noise spectrum garbled")
    return wave["time"], density ** 2


def ring_noise(corner, band, vreg, voltages):
    """Current noise into ring0 with the ring nodes held at each bias point of the cycle, in A^2/Hz."""
    result = []
    for index, (v0, v1, v2) in enumerate(voltages):
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            f"v_vreg vreg 0 {vreg:.5f}",
            *oscillator_controls(band),
            *chain.COUNTING,
            f"v_ring0 ring0 0 {v0:.5f} ac 1",
            f"v_ring1 ring1 0 {v1:.5f}",
            f"v_ring2 ring2 0 {v2:.5f}",
            "h_sense sense 0 v_ring0 1",
        ])
        frequency, power = spectrum(f"ring_noise{index}", corner, body, "v(sense)", "v_ring0")
        result.append(power)
    return frequency, np.array(result)


def ring_phase_noise(frequency, power, cycle, isf, nodes):
    """Single-sided phase noise (rad^2/Hz) of the free-running ring from ring0's ISF and noise.

    power[k] is the current noise into ring0 at cycle point k against
    frequency. Each of the ring's nodes carries the same function and the
    same noise, shifted by its lag, so each adds the same term. Noise at
    WHITE counts with the whole ISF, and the flicker above it only with its
    mean, as it reaches the phase at low frequency.
    """
    phases, steps = isf
    order = np.argsort(phases)
    phases, steps = np.asarray(phases)[order], np.asarray(steps)[order]
    h = np.interp(np.asarray(cycle) % 1.0, phases, steps, period=1.0)
    white_index = int(np.argmin(np.abs(np.log(frequency / WHITE))))
    white = power[:, white_index]
    flicker = np.clip(power - white[:, None], 0, None)
    one = np.mean(h ** 2 * white) + np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return nodes * one / (2 * math.pi * frequency) ** 2


def integrated(frequency, phase_noise, carrier):
    """rms jitter (s) of a single-sided phase noise over BAND."""
    frequency = np.asarray(frequency)
    phase_noise = np.asarray(phase_noise)
    if frequency[0] > BAND[0] * (1 + 1e-9) or frequency[-1] < BAND[1] * (1 - 1e-9) or not np.all(np.isfinite(phase_noise)):
        raise ModelError("phase noise does not cover the band or is not finite")
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 400)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(phase_noise, 1e-300))))
    return math.sqrt(np.trapezoid(values, grid)) / (2 * math.pi * carrier)


def output_terms(loop, frequency, sources_):
    """Each source's phase noise at the output, closed loop.

    sources_ maps a name to (kind, spectrum): "ring" is the free-running
    ring's phase noise, "vctrl" a voltage in series with the filter,
    "current" a current into vctrl, and "vreg" a voltage on vreg with the
    regulator's gain as its third item. The vreg spectrum comes from the
    regulator's own run, so the regulator's pole is not applied to it again.
    """
    gain, _ = responses(loop, frequency)
    suppression = np.abs(1 / (1 + gain)) ** 2
    s = 2j * math.pi * frequency
    pole = 1 / (1 + s / (2 * math.pi * loop.pole)) if loop.pole else 1
    total = loop.c1 + loop.c2
    impedance = (1 + s * loop.resistance * loop.c1) / (s * total * (1 + s * loop.resistance * loop.c1 * loop.c2 / total))
    tuning = np.abs(2 * math.pi * loop.kvco * pole / s) ** 2
    result = {}
    for name, (kind, power, *rest) in sources_.items():
        if kind == "ring":
            result[name] = power * suppression
        elif kind == "vctrl":
            result[name] = power * tuning * suppression
        elif kind == "current":
            result[name] = power * np.abs(impedance) ** 2 * tuning * suppression
        elif kind == "vreg":
            result[name] = power * np.abs(2 * math.pi * loop.kvco / (rest[0] * s)) ** 2 * suppression
        else:
            raise ModelError(f"unknown noise source kind {kind}")
    return result


def filter_noise(corner, vctrl):
    """Noise voltage at vctrl of the loop filter cell alone, held at vctrl through a noiseless 1 GOhm."""
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"v_hold hold 0 {vctrl:.5f} ac 1",
        "r_hold hold vctrl 1g noisy=0",
        "xlf vctrl 0 0 0 0 0 0 0 0 above vdd 0 loopfilter",
        "cabove above 0 5f",
    ])
    return spectrum("filter_noise", corner, body, "v(vctrl)", "v_hold")


def pump_noise(corner, code, vctrl):
    """Output current noise of the pump with up and down both on, into vctrl held by a source."""
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"v_hold vctrl 0 {vctrl:.5f} ac 1",
        "h_sense sense 0 v_hold 1",
        *sources.static("en", 1), *sources.static("up", 1), *sources.static("upb", 0),
        *sources.static("dn", 1), *sources.static("dnb", 0), *sources.static_code("trim", code, 4),
        "xbias en ibias_cp ibias_reg vref vdd 0 bias",
        "cvref vref 0 0.2p",
        "rreg ibias_reg vdd 50k",
        "xcp up upb dn dnb trim0 trim1 trim2 trim3 en ibias_cp vctrl vdd 0 chargepump",
    ])
    return spectrum("pump_noise", corner, body, "v(sense)", "v_hold")


def regulator_noise(corner, supply_stage, vctrl, vreg, current, conductance):
    """Noise voltage on vreg from the bias, regulator and pass device, with the ring as a linear load."""
    body = "\n".join([
        supply_stage,
        "vdd vdd 0 {vdd}",
        *sources.static("en", 1),
        f"v_vctrl vctrl 0 {vctrl:.5f} ac 1",
        "xbias en ibias_cp ibias_reg vref vdd 0 bias",
        "cvref vref 0 0.2p",
        "r_pump ibias_cp vdd 50k",
        "xreg vctrl en ibias_reg vreg gate vdd 0 regulator",
        "xsupply gate vreg vdd 0 vco_supply",
        f"g_ring vreg 0 vreg 0 {conductance:.6e}",
        f"i_ring vreg 0 dc {current - conductance * vreg:.6e}",
    ])
    return spectrum("regulator_noise", corner, body, "v(vreg)", "v_vctrl")


def detector_on_time(corner):
    """Length of the detector's up pulse with reference and feedback edges together, the pump's on-time in lock."""
    period = 20e-9
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"v_clock clock 0 pulse(0 {{vdd}} 5n 80p 80p {period / 2 - 80e-12:g} {period:g})",
        "r_ref clock ref 200",
        "r_fb clock fb 200",
        *sources.static("rst", 0),
        "xpfd ref fb rst up upb dn dnb vdd 0 pfd",
        "cw_up up 0 4f", "cw_upb upb 0 4f", "cw_dn dn 0 4f", "cw_dnb dnb 0 4f",
        ".options method=trap",
        f".tran 5p {4 * period:g} 0 5p",
    ])
    wave = spice.run("detector", body, ["v(up)", "v(dn)"], corner["dir"], corner["header"], corner["netlist"])
    level = corner["vdd"] / 2
    widths = []
    for name in ("v(up)", "v(dn)"):
        rising = measure.edges(wave["time"], wave[name], level, 2 * period, minimum=2)
        falling = measure.edges(wave["time"], wave[name], level, rising[0], rising=False, minimum=2)
        count = min(rising.size, falling.size)
        widths.append(float(np.mean(falling[:count] - rising[:count])))
    log(f"detector: up {widths[0] * 1e12:.1f} ps, down {widths[1] * 1e12:.1f} ps in lock")
    return max(widths)


def estimate(corner, loop, setting, lock):
    """Jitter of each source and the total at one locked ratio, in seconds.

    lock holds vctrl, vreg, the ring's load current and conductance, and the
    regulator's DC gain at the lock point.
    """
    from benches import macro

    vctrl, vreg, current, conductance, regulator_gain = lock
    carrier = loop.ratio * loop.fref
    isf = kicks(corner, setting["band"], vreg)
    frequency, ring_power = ring_noise(corner, setting["band"], vreg, isf["voltages"])
    nodes = 1 + len(isf["shifts"])
    ring = ring_phase_noise(frequency, ring_power, isf["cycle"], (isf["phases"], isf["steps"]), nodes)
    _, filter_power = filter_noise(corner, vctrl)
    _, pump_power = pump_noise(corner, setting["trim"], vctrl)
    duty = detector_on_time(corner) * loop.fref
    supply = macro.supply_stage(corner["netlist"].read_text())
    _, regulator_power = regulator_noise(corner, supply, vctrl, vreg, current, conductance)
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 400)

    def onto(values):
        return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(values, 1e-300))))

    terms = output_terms(loop, grid, {
        "ring": ("ring", onto(ring)),
        "resistor": ("vctrl", onto(filter_power)),
        "pump": ("current", onto(pump_power * duty)),
        "regulator": ("vreg", onto(regulator_power), regulator_gain),
    })
    result = {name: integrated(grid, value, carrier) for name, value in terms.items()}
    result["rms"] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result
