"""Loop at 600 MHz on transistors: calibration, the settling run and the transistor run."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import chain, logic_cosim, macro, sources
from benches.chain import TAPS
from benches.search import tap_levels
from model import agreement, blocks
from reimon import count, measure, spice

FREF = 50e6
PERIOD = 1 / FREF
RATIO = 12
TARGET = FREF * RATIO
FN = 0.55e6
C1 = 140e-12
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
HELD = 20
LOCK_PS = 100.0

# reference source: 80 ps edges, so an edge crosses mid-swing 40 ps after its start
EDGE = 80e-12
REF_SOURCE = "rref ref_drive ref 200"

# band search: the oscillator chain under the regulator, every band at the middle tap, from the
# chain's operating point
MIDDLE_TAP = 16
SEARCH_BAND = 30e-9
SEARCH_COUNT = 20e-9

# supply ramp of the fit run, whose vreg comes from a source, and of the whole loop from power-up,
# where the bias settles within 1 us of en and the regulator's mirrors hang on its output
RAMP = 50e-9
BIAS_SETTLE = 1e-6

# fit: the chosen band with vreg from a source, around the vreg expected at the target
FIT_OFFSETS = (-0.09, -0.06, -0.03, 0.0, 0.03, 0.06, 0.09)
RELATIVE_GAIN = 3.0
FIT_START = 60e-9
FIT_SETTLE = 8e-9
FIT_COUNT = 20e-9
FIT_SOURCE = 10
# the macro's instances that the fit counts, with the wire loads on their nets
RING_SIDE = ("xvco", "xbuf", "xdiv", "xpre")
RING_PORTS = ("gate", "vreg", "band0", "band1", "band2", "ratio0", "ratio1", "ratio2", "ratio3", "restart", "fb",
              "clk_out", "mon_clk", "vdd", "vss")

# regulator: vctrl stepped over taps around the middle, with the fitted ring load
REGULATOR_TAPS = tuple(range(MIDDLE_TAP - 10, MIDDLE_TAP + 11, 2))
REGULATOR_STEP = 150e-9

# settling run
# The logic is co-simulated from reset as in normal operation: the bus writes the codes of N = 12,
# selects N = 12 and enables the macro without calibration. The start-up then presets the filter at
# the written tap, opens it four reference periods before closure, restarts the divider and releases
# rst on the falling edge after, and the lock detector judges the loop from wide.
FLOAT_CYCLES = 4
CLOSE = 0.2e-6
LAG = 2e-9
HOLD_BEFORE = 5e-9
RESET_RELEASE = 30e-9
# the frequency-step run starts this far into a feedback cycle, closed by the bench's sources
START_PHASE = 0.02
# the reset release takes two reference edges inside the logic
FIRST_WRITE = 5
# the logic's input pin and wire on mon_clk
MON_CLK_LOAD = "5f"
# The preset lies up to half a tap (about 1.4 % in frequency) off the lock point, on top of the
# 2 ns phase error. From such a start (T18 for 0.655 V at typical) the phase error overshot to
# -1.1 ns and still read -55 ps 2.0 us after release, so the window is 2.6 us.
SETTLE_WINDOW = 2.6e-6
# The run goes on past the window for the logic's lock, which follows the last wide comparison by 67
# cycles. The limit was set for a start one tap off, whose error stayed over 0.45 ns until comparison
# 78 at typical (868d30a); from the calibrated tap lock came 1.57 to 2.33 us after the release (6fa1c12).
LOCK_WINDOW = 3.6e-6
SETTLE_STEP = 200e-12
# At fast the settling run has stopped on a time step too small at the detector's rst or ref node,
# at a time that moves with the fitted oscillator (0.86 us on the fit before it counted the macro's
# loads; 1.04 us after, where gear stopped at 0.38 us and 20 fF on ref at 0.80 us). The same deck
# with a 100 ps step ran through, so a run that stops this way is repeated once at that step.
SETTLE_RETRY_STEP = 100e-12
# The frequency-step run presets the tap next to the calibrated one on the side away from the
# lock point, so it starts one to one and a half taps (about 5 %) off, with the same phase error.
STEP_RUN = "frequency_step"
# The settling run closed by the co-simulated logic runs the logic's 390-cycle start-up on the
# transistor blocks: 50 to 64 minutes of CPU a corner on CI's machine (778fa84), where the slow
# corner's run stopped at 11.2 us and was repeated whole; at typical alone, CI's run of 848f5bb was
# still in its spec stage after 70 minutes with it half done. REIMON_LOGIC_SETTLING=1 (make
# loop-logic) asks for it, beside the settling run with the bench's sources.
LOGIC_RUN = "settling_logic"
LOGIC_SETTLING = os.environ.get("REIMON_LOGIC_SETTLING") == "1"

# transistor run
PRESET_NETS = ("drive", "sense", "plate_sense")
# slow inner states handed from the settling run to the transistor run, by instance and cell
HELD_STATES = (("xcp", "chargepump"), ("xreg", "regulator"))
# every net of these, since the bias line takes several hundred ns to settle from zero
HELD_NETS = (("xbias", "bias"), ("xreg", "regulator"))
NOT_HELD = ("vdd", "vss", "vctrl", "en_bias", "en_reg", "en_cp")
RESTART = 50e-9
WHOLE_LAG = 0.5e-9
CYCLES = 10
WHOLE_STEP = 1 / (50 * TARGET)
# xmu and the shunts as in the ring bench: without them the operating point at slow failed every
# stepping method once the decoupling was drawn as 32 units
WHOLE_OPTIONS = ".options method=trap reltol=1e-3 xmu=0.4 rshunt=1e13"
JUDGED_PS = 50.0
JUDGED_MIN = 5

# The whole loop from the preset takes over 30 minutes a corner, so signoff run uses the two runs
# above; make whole-loop asks for the whole loop by name.
WHOLE_LOOP = os.environ.get("REIMON_WHOLE_LOOP") == "1"
WHOLE_WINDOW = 2.4e-6
WHOLE_LOOP_STEP = 40e-12


def log(text):
    print(text, file=sys.stderr, flush=True)


def reference_edge(after):
    """Mid-swing time of the first reference edge at or after a time."""
    return math.ceil((after - EDGE / 2) / PERIOD) * PERIOD + EDGE / 2


def reference(delay=0.0):
    return [f"vref ref_drive 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
            REF_SOURCE]


# calibration

def search(corner, folder, levels):
    """Every band counted at the middle tap under the regulator; the band nearest the target is taken."""
    result = chain.sweep(corner, folder, "search", (MIDDLE_TAP,), SEARCH_BAND, SEARCH_COUNT, levels=levels)
    for (band, _), value in sorted(result.items()):
        log(f"search: band {band} at T{MIDDLE_TAP}: {value['frequency'] / 1e6:.1f} MHz, vreg {value['vreg']:.4f} V")
    band = min(range(8), key=lambda number: abs(math.log(result[number, MIDDLE_TAP]["frequency"] / TARGET)))
    return band, result[band, MIDDLE_TAP]


def ring_side():
    """The macro's ring, output buffer, divider and prescaler with the wire loads on their nets, as subcircuit ring_side."""
    _, body = macro.subckt(macro.MACRO.read_text(), "pll")
    kept = [line for line in body if line.split()[0] in RING_SIDE]
    if len(kept) != len(RING_SIDE):
        raise measure.MeasurementError("analog/pll.sp lacks one of " + ", ".join(RING_SIDE))
    nets = {net for line in kept for net in macro.nodes(line)} - {"vss"}
    loads = [line for line in body if line[0].lower() == "c" and macro.nodes(line)[1] == "vss"
             and macro.nodes(line)[0] in nets]
    missing = sorted(set(RING_PORTS) - nets - {"vss"})
    if missing:
        raise measure.MeasurementError("the macro's ring side has no net " + ", ".join(missing))
    return "\n".join([".subckt ring_side " + " ".join(RING_PORTS), *kept, *loads, ".ends ring_side"])


def fit(corner, folder, band, guess, delay):
    """Frequency, ring supply current and divider delay of one band against vreg from a source.

    The pass device is held off, so the source's current is the ring's and
    the output buffer's load on vreg. The ring runs with the loads it has in
    the macro, clk_out and mon_clk loaded as in the transistor run, and the
    divider's delay comes from its own run, as in the model.
    """
    vdd = corner["vdd"]
    center = guess["vreg"] + math.log(TARGET / guess["frequency"]) / RELATIVE_GAIN
    levels = [min(center + offset, vdd - 0.05) for offset in FIT_OFFSETS]
    points, windows = [f"0 {levels[0]:.5f}"], []
    time = FIT_START
    for number, level in enumerate(levels):
        if number:
            points.append(f"{time:.6e} {levels[number - 1]:.5f} {time + 1e-9:.6e} {level:.5f}")
            time += FIT_SETTLE
        windows.append((time, time + FIT_COUNT))
        time += FIT_COUNT
    controls = (sources.static_code("band", band, 3) + sources.static("gate", 1)
                + sources.static_code("ratio", RATIO, 4) + chain.restart())
    signals = ["v(clk_out)", "v(vreg)", "i(v_vreg)"]
    body = "\n".join([
        ring_side(),
        "vdd vdd 0 {vdd}",
        f"v_vreg vreg_drive 0 pwl({' '.join(points)})",
        f"r_vreg vreg_drive vreg {FIT_SOURCE}",
        *controls,
        f"xring {macro.instance_ports(RING_PORTS)} ring_side",
        "cload clk_out 0 100f",
        "cmonitor mon_clk 0 5f",
        ".save " + " ".join(signals),
        # The run starts from its operating point, as the transistor run does. From a supply ramp the
        # band bank's switch nodes were still settling after 300 ns and the ring read 0.26 % slow
        # (typical, hand-run copies of this deck).
        chain.kick("xring.", dividers=True),
        # The transistor run's options and step: they read the ring 0.36 % faster than reltol 1e-4
        # with xmu 0.5 and a 24 ps step (typical, hand-run), and the fit stands for that run's ring.
        WHOLE_OPTIONS,
        f".tran {WHOLE_STEP:.4g} {time:.6e} 0 {WHOLE_STEP:.4g}",
    ])
    wave = spice.run("fit", body, signals, folder, corner["header"], corner["netlist"])
    level = vdd / 2
    table = []
    for (start, stop), _ in zip(windows, levels):
        inside = (wave["time"] >= start) & (wave["time"] <= stop)
        vreg = float(np.mean(wave["v(vreg)"][inside]))
        frequency = measure.frequency(wave["time"], wave["v(clk_out)"], level, start, stop)
        # delivered power from a 1 V source is the load current
        current = measure.average_power(wave["time"], wave["i(v_vreg)"], 1.0, start, stop)
        table.append((vreg, frequency, current))
        log(f"fit: band {band}, vreg {vreg:.4f} V: {frequency / 1e6:.2f} MHz, ring load {current * 1e3:.3f} mA")
    table.sort()
    if np.any(np.diff([row[1] for row in table]) <= 0):
        raise measure.MeasurementError("band frequency does not rise with vreg over the fit")
    return {"band": band, "table": table, "delay": delay}


def ring_load(table):
    """Fitted ring current against vreg as a B-source expression, never below zero."""
    pairs = ", ".join(f"{vreg:.5f}, {current:.6e}" for vreg, _, current in table)
    return f"max(pwl(v(vreg), {pairs}), 0)"


def regulator_curve(corner, folder, oscillator, levels):
    """vreg at each regulator tap, with the fitted ring as the load."""
    taps = [tap for tap in REGULATOR_TAPS if 0 <= tap < TAPS]
    points = [f"0 {levels[taps[0]]:.5f}"]
    windows = []
    for number, tap in enumerate(taps):
        start = number * REGULATOR_STEP
        if number:
            points.append(f"{start:.6e} {levels[taps[number - 1]]:.5f} "
                          f"{start + 1e-9:.6e} {levels[tap]:.5f}")
        windows.append((start + REGULATOR_STEP - 20e-9, start + REGULATOR_STEP))
    stop = windows[-1][1]
    body = "\n".join([
        macro.supply_stage(corner["netlist"].read_text()),
        "vdd vdd 0 {vdd}",
        f"v_vctrl vctrl_drive 0 pwl({' '.join(points)})",
        "r_vctrl vctrl_drive vctrl 9k",
        *sources.static("en", 1),
        "xbias en ibias_cp ibias_reg vref vdd 0 bias",
        "cvref vref 0 0.2p",
        "r_pump ibias_cp vdd 50k",
        "xreg vctrl en ibias_reg vreg gate vdd 0 regulator",
        "xsupply gate vreg vdd 0 vco_supply",
        f"b_ring vreg 0 i={ring_load(oscillator['table'])}",
        ".save v(vreg) v(vctrl)",
        ".options method=trap reltol=1e-4",
        f".tran 0.5n {stop:.6e}",
    ])
    wave = spice.run("regulator", body, ["v(vreg)", "v(vctrl)"], folder, corner["header"], corner["netlist"])
    curve = []
    for tap, (start, stop) in zip(taps, windows):
        inside = (wave["time"] >= start) & (wave["time"] <= stop)
        curve.append((tap, float(np.mean(wave["v(vctrl)"][inside])), float(np.mean(wave["v(vreg)"][inside]))))
        log(f"regulator: T{tap} vctrl {curve[-1][1]:.4f} V, vreg {curve[-1][2]:.4f} V")
    return curve


def choose_tap(oscillator, curve):
    """Nearest tap to the target, and the gain there from vctrl to the output."""
    vregs, frequencies = zip(*[(vreg, frequency) for vreg, frequency, _ in oscillator["table"]])
    taps = np.array([tap for tap, _, _ in curve], dtype=float)
    vctrl = np.array([value for _, value, _ in curve])
    vreg = np.array([value for _, _, value in curve])
    inside = (vreg >= vregs[0]) & (vreg <= vregs[-1])
    if np.count_nonzero(inside) < 2:
        raise measure.MeasurementError("fewer than two regulator taps inside the fitted vreg range")
    frequency = np.interp(vreg[inside], vregs, frequencies)
    if not frequency[0] <= TARGET <= frequency[-1]:
        raise measure.MeasurementError(f"band {oscillator['band']} does not reach the target between the "
                                       "regulator taps inside the fit")
    exact = float(np.interp(TARGET, frequency, taps[inside]))
    tap = int(round(exact))
    segment = min(max(np.searchsorted(taps[inside], exact), 1), np.count_nonzero(inside) - 1)
    gain = ((frequency[segment] - frequency[segment - 1])
            / (vctrl[inside][segment] - vctrl[inside][segment - 1]))
    vreg_target = float(np.interp(TARGET, frequencies, vregs))
    log(f"tap: target at T{exact:.2f}, preset T{tap}, "
        f"gain {gain / 1e9:.3f} GHz/V, vreg at the target {vreg_target:.4f} V")
    return tap, gain, exact


def trim(corner, pump, vctrl, kvco):
    """Pump code whose up current at vctrl gives the first-cut natural frequency."""
    capacitance = C1 * CAP_FACTOR.get(os.environ.get("SIGNOFF_CAP", "typ"), 1.0)
    wanted = (2 * math.pi * FN) ** 2 * RATIO * capacitance / kvco
    currents = np.array([float(np.interp(vctrl, pump["vctrl"], up)) for up in pump["up"]])
    code = int(np.argmin(np.abs(np.log(currents / wanted))))
    log(f"pump: wanted {wanted * 1e6:.2f} uA, code {code} gives {currents[code] * 1e6:.2f} uA")
    return code, currents[code]


def calibrate(corner, folder):
    # the divider's and the pump's own runs need nothing from the search, so they go beside it
    with ThreadPoolExecutor(max_workers=2) as pool:
        delay = pool.submit(blocks.divider_delay, corner)
        levels = tap_levels(corner, folder)
        pump = pool.submit(blocks.pump_currents, corner, levels)
        band, guess = search(corner, folder, levels)
        oscillator = fit(corner, folder, band, guess, delay.result())
        curve = regulator_curve(corner, folder, oscillator, levels)
        tap, gain, exact = choose_tap(oscillator, curve)
        code, current = trim(corner, pump.result(), levels[tap], gain)
    return {"band": band, "tap": tap, "lock_tap": exact, "trim": code, "gain": gain, "current": current,
            "oscillator": oscillator, "curve": curve}


# settling run

def fitted_oscillator(corner, oscillator):
    """Ring, output buffer and divider as one behavioural cell fitted at this corner.

    The phase theta counts feedback cycles. It integrates f(vreg)/N while
    restart is low and holds while it is high. fb is high for the first two
    of every N ring cycles, as the divider's output is, and lags by the
    measured divider delay at the running frequency. fb stays low while
    theta lies below -0.5, so a start over a cycle back gives no early edge.
    """
    table = oscillator["table"]
    frequency = frequency_table(oscillator)
    points = ", ".join(f"{vreg:.4f} V {value / 1e6:.1f} MHz {current * 1e3:.3f} mA" for vreg, value, current in table)
    half = corner["vdd"] / 2
    # two ring cycles of N, centred on this phase
    center = 2 * math.pi / RATIO
    return "\n".join([
        f"* fitted by the loop bench's fit run at the {corner['name']} corner, band {oscillator['band']}:",
        f"* {points}; divider delay {oscillator['delay'] * 1e12:.1f} ps",
        ".subckt oscillator vreg restart fb vdd vss",
        f"b_frequency ghz vss v=max(pwl(v(vreg), {frequency}), 0)",
        f"b_load vreg vss i={ring_load(table)}",
        f"b_run run vss v=0.5*(1 - tanh((v(restart) - {half:.4f})/0.05))",
        f"b_phase vss theta i=1e-12*v(run)*v(ghz)*1e9/{RATIO}",
        "c_phase theta vss 1p",
        f"b_lagged lagged vss v=v(theta) - v(ghz)*1e9*{oscillator['delay']:.5e}/{RATIO}",
        f"b_out out vss v={half:.4f}*(1 + tanh(100*(cos(2*pi*v(lagged) - {center:.6f}) - cos({center:.6f}))))"
        "*0.5*(1 + tanh(50*(v(theta) + 0.5)))",
        "r_out out fb 500",
        ".ends oscillator",
    ])


def closing(preset, release, ramp, held=True):
    """The logic's levels for a loop closed at release, when rst falls.

    With held the filter is preset until FLOAT_CYCLES reference periods
    before release, as the logic does; without it the preset stays off from
    the start.
    """
    levels = (sources.scheduled("preset", [(0, 1), (release - FLOAT_CYCLES * PERIOD, 0)], ramp) if held
              else sources.static("preset", 0))
    return (sources.scheduled("rst", [(0, 1), (release, 0)], ramp) + sources.static("en_bias", 1, ramp)
            + sources.static("en_reg", 1, ramp) + sources.static("en_cp", 1, ramp)
            + sources.static_code("trim", preset["trim"], 4, ramp) + sources.static_code("tap_sel", preset["tap"], 5, ramp)
            + sources.static("tap_en", 1, ramp) + levels)


def settling_macro():
    """The macro with the ring, output buffer and dividers replaced by the fitted oscillator, and its ports.

    The pass device and vreg decoupling stay as kit devices, because they are
    the regulator's output stage and its dominant pole.
    """
    ports = [port for port in macro.macro_ports()
             if port not in ("clk_out", "mon_clk", "band0", "band1", "band2", "ratio0", "ratio1", "ratio2", "ratio3")]
    pump, probe = probed_pump()
    return ports, macro.variant(
        "pll_settling", ports,
        drop=("xbuf", "xdiv", "xpre", "cw_ring0", "cw_ring1", "cw_ring2", "cw_clk_div", "cw_clk_mon"),
        replace={"xvco": "xsupply gate vreg vdd vss vco_supply", "xcp": pump},
        add=("xosc vreg restart fb vdd vss oscillator", probe))


def held_states(netlist_text):
    """Nets whose slow states the transistor run takes from the settling run, as macro paths."""
    found = []
    for instance, cell in HELD_STATES:
        for outer, unit in macro.grounded_capacitors(netlist_text, cell):
            found += [f"{instance}.{outer}", f"{instance}.{unit}.1"]
    for instance, cell in HELD_NETS:
        found += [net for net in macro.inner_nets(netlist_text, instance, cell, NOT_HELD) if net not in found]
    return found


def step_tap(preset):
    """The tap next to the calibrated one, on the side away from the lock point."""
    tap = preset["tap"] + (1 if preset["lock_tap"] <= preset["tap"] else -1)
    if not 0 <= tap < TAPS:
        raise measure.MeasurementError(f"no tap T{tap} beside the calibrated T{preset['tap']}")
    return tap


def frequency_table(oscillator):
    return ", ".join(f"{vreg:.5f}, {value / 1e9:.6f}" for vreg, value, _ in oscillator["table"])


def monitor_clock(oscillator, vdd):
    """mon_clk for the logic: the fitted band's frequency over 8 at the run's vreg, with a ring's rounded edges.

    The fitted oscillator has no prescaler. The ring runs while the divider
    is held, so this phase is not held by restart.
    """
    return [
        f"b_mon_phase 0 mon_phase i=1e-12*max(pwl(v(xpll.vreg), {frequency_table(oscillator)}), 0)*1e9/8",
        "c_mon_phase mon_phase 0 1p",
        f"b_mon mon_clk_drive 0 v={vdd:.4f}*0.5*(1 + tanh(4*sin(2*pi*v(mon_phase)))/tanh(4))",
        "r_mon mon_clk_drive mon_clk 1k",
        f"c_mon mon_clk 0 {MON_CLK_LOAD}",
    ]


def edge_time(number):
    """Mid-swing time of the reference's rising edge of that number, the first being 0."""
    return number * PERIOD + EDGE / 2


def released(time, rst, level):
    """Time at which rst falls through level, once and for good, in a run."""
    found = measure.crossings(time, rst, level, False)
    if found.size == 0:
        raise measure.MeasurementError("rst never fell")
    if found.size > 1 or rst[-1] >= level:
        raise measure.MeasurementError(f"rst fell {found.size} times or did not stay low")
    return float(found[0])


def settling(corner, folder, preset, tap, name):
    """The loop closed by the co-simulated logic from the codes at a tap, until held.

    The divider's stand-in starts LAG behind a ring at the target, so the
    first comparison is about LAG late. The release and the first error are
    read from the run.
    """
    vdd = corner["vdd"]
    build = logic_cosim.synthesise(folder, corner["process"])
    writes = [(FIRST_WRITE, RATIO, logic_cosim.code_word(preset["band"], tap, preset["trim"])),
              (FIRST_WRITE + 1, logic_cosim.ADDR_RATIO, RATIO),
              (FIRST_WRITE + 2, logic_cosim.ADDR_CONTROL, logic_cosim.ENABLE | logic_cosim.SKIP_CALIBRATION)]
    enabled = edge_time(FIRST_WRITE + 2)
    expected = enabled + logic_cosim.startup_cycles() * PERIOD + PERIOD / 2
    stop = expected + LOCK_WINDOW
    start_phase = 1 + (LAG - preset["oscillator"]["delay"]) * TARGET / RATIO
    vcd = folder / f"{name}.vcd"
    deck = [
        *monitor_clock(preset["oscillator"], vdd),
        *logic_cosim.bus(writes, PERIOD, edge_time),
        *logic_cosim.deck_lines(build, vdd, "ref", "mon_clk", RESET_RELEASE),
        f".ic v(xpll.xosc.theta)={-start_phase:.6f}",
    ]
    # ngspice drops trtol to 1 once there is an XSPICE device, which doubles the time points
    control = {"before": ["set xtrtol=7"], "after": [f"eprvcd {' '.join(logic_cosim.recorded(build))} > {vcd.name}"]}
    if vcd.exists():
        vcd.unlink()
    wave, held = settling_run(corner, folder, preset, name, deck, stop, control)
    logic = logic_figures(logic_cosim.events(count.read_vcd(vcd)), preset, tap, enabled, expected)
    release = released(wave["time"], wave["v(rst)"], vdd / 2)
    if abs(release - logic["release"]) > 1e-9:
        raise measure.MeasurementError(f"rst crossed mid-supply at {release * 1e9:.3f} ns, the logic released it at "
                                       f"{logic['release'] * 1e9:.3f} ns")
    figures, state = settled(wave, vdd, release, held)
    figures.update({key: value for key, value in logic.items() if key.startswith("logic_")})
    return figures, state


def stepped_settling(corner, folder, preset, tap, name):
    """The loop from the preset at a tap, closed by the bench's sources standing for the logic, until held.

    From the calibrated tap this is the settling run whose lock figures the
    rows judge and whose state starts the transistor run; from the tap beside
    it, the frequency-step run. Both are step-response stimuli for the model,
    so they start from the operating point with the filter preset and the
    feedback LAG late at the first comparison, without the logic's start-up.
    """
    first = reference_edge(CLOSE + HOLD_BEFORE)
    release = first - HOLD_BEFORE
    restart = first + LAG - START_PHASE * RATIO / TARGET - preset["oscillator"]["delay"]
    # restart is held from the start, so the fitted phase stays put until the divider restarts
    deck = [
        *closing({**preset, "tap": tap}, release, None),
        *sources.scheduled("restart", [(0, 1), (restart, 0)]),
        f".ic v(xpll.xosc.theta)={-START_PHASE}",
    ]
    wave, held = settling_run(corner, folder, preset, name, deck, release + SETTLE_WINDOW)
    return settled(wave, corner["vdd"], released(wave["time"], wave["v(rst)"], corner["vdd"] / 2), held)


def settling_run(corner, folder, preset, name, controls, stop, control=None):
    """One settling run with the given logic or its stand-ins, repeated once at a finer step if it stops."""
    ports, cell = settling_macro()
    held = held_states(corner["netlist"].read_text())
    signals = ["v(ref)", "v(fb)", "v(rst)", "v(xpll.vctrl)", "v(xpll.xlf.plate)", "v(xpll.vreg)", "i(v.xpll.v_pump)"]
    signals += [f"v(xpll.{node})" for node in held]
    deck = [
        macro.supply_stage(corner["netlist"].read_text()),
        fitted_oscillator(corner, preset["oscillator"]),
        cell,
        "vdd vdd 0 {vdd}",
        *reference(),
        f"xpll {macro.instance_ports(ports)} pll_settling",
        "cabove above 0 5f",
        *controls,
        ".save " + " ".join(signals),
        # the whole-macro runs' shunts and xmu: without them the run at fast stopped on a time step
        # too small at the detector's rst node 0.65 us after release
        ".options method=trap reltol=1e-4 xmu=0.4 rshunt=1e13",
    ]
    control = control or {}
    try:
        wave = spice.run(name, "\n".join(deck + [f".tran {SETTLE_STEP:g} {stop:.6e} 0 {SETTLE_STEP:g}"]), signals,
                         folder, corner["header"], corner["netlist"], **control)
    except spice.SimulationError:
        output = folder / f"{name}.log"
        if not output.exists() or "Timestep too small" not in output.read_text():
            raise
        output.rename(folder / f"{name}_stopped.log")
        log(f"{name}: stopped on a time step too small, repeated with a {SETTLE_RETRY_STEP * 1e12:.0f} ps step")
        wave = spice.run(name, "\n".join(deck + [f".tran {SETTLE_RETRY_STEP:g} {stop:.6e} 0 {SETTLE_RETRY_STEP:g}"]),
                         signals, folder, corner["header"], corner["netlist"], **control)
    return wave, held


def settled(wave, vdd, release, held):
    """The lock figures over the window after release, the mean levels over its held cycles, and the slow states."""
    figures, window = lock_figures(wave["time"], wave["v(ref)"], wave["v(fb)"], vdd / 2, release,
                                   release + SETTLE_WINDOW)
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
    vreg = float(np.mean(wave["v(xpll.vreg)"][inside]))
    figures["vctrl_v"] = float(np.mean(wave["v(xpll.vctrl)"][inside]))
    figures["plate_v"] = float(np.mean(wave["v(xpll.xlf.plate)"][inside]))
    figures["headroom_v"] = vdd - vreg
    figures["vreg_ratio"] = vreg / figures["vctrl_v"]
    state = {node: float(np.mean(wave[f"v(xpll.{node})"][inside])) for node in held}
    return figures, state


def logic_figures(changes, preset, tap, enabled, expected):
    """The logic's closure against the codes written, and its lock time from the release and from the enabling write."""
    done = logic_cosim.closure(changes, PERIOD)
    wanted = {"band": preset["band"], "ratio": RATIO, "tap": tap, "trim": preset["trim"]}
    for key, value in wanted.items():
        if done[key] != value:
            raise measure.MeasurementError(f"the logic closed the loop with {key} {done[key]}, where {value} was written")
    if done["cal_error"] != "0":
        raise measure.MeasurementError("the logic raised cal_error")
    if done["release"] > expected + 1e-9:
        raise measure.MeasurementError(f"the logic released rst at {done['release'] * 1e6:.4f} us, after the "
                                       f"{expected * 1e6:.4f} us that the run's window was set from")
    if done["lock"] is None:
        raise measure.MeasurementError("the logic never declared lock")
    return {
        **done,
        "logic_start_cycles": int(round((done["restart"] - enabled) / PERIOD)),
        "logic_lock_cycles": done["lock_cycles"],
        "logic_lock_us": (done["lock"] - done["release"]) * 1e6,
        "logic_write_lock_us": (done["lock"] - enabled) * 1e6,
        "logic_lock_losses": done["lock_losses"],
    }


def lock_figures(time, ref, fb, level, release, stop=None):
    """Phase error over the last HELD reference cycles before stop, the first error and the settling time."""
    ref_edges, fb_edges = measure.paired_edges(time, ref, fb, level, release, stop)
    errors = fb_edges - ref_edges
    if errors.size < HELD + 1:
        raise measure.MeasurementError("fewer reference cycles than the hold window")
    outside = np.nonzero(np.abs(errors) * 1e12 >= LOCK_PS)[0]
    settled = 0 if outside.size == 0 else outside[-1] + 1
    figures = {
        "phase_error_ps": measure.worst_abs(errors[-HELD:]) * 1e12,
        "phase_error_initial_ps": errors[0] * 1e12,
    }
    if settled < errors.size - HELD + 1:
        figures["settle_us"] = (ref_edges[settled] - ref_edges[0]) * 1e6
    return figures, (ref_edges[-HELD - 1], ref_edges[-1])


# transistor run

def probed_pump():
    """The pump's instance line with its output on pump_out, and the 0 V probe from there to vctrl."""
    line = macro.instance_line("xcp").split()
    if line[-4] != "vctrl":
        raise measure.MeasurementError("the pump's output is not its port before vdd vss in analog/pll.sp")
    line[-4] = "pump_out"
    return " ".join(line), "v_pump pump_out vctrl 0"


def probed_macro():
    """The macro with a current probe between the pump and vctrl."""
    pump, probe = probed_pump()
    return macro.variant("pll_probed", replace={"xcp": pump}, add=(probe,))


def whole(corner, folder, preset, vctrl, state, reference_delay, release, stop, name):
    """The whole transistor macro started at a set control voltage with the pump idle.

    The run starts from an operating point with the supply up, in which C1,
    C2, the preset buffer's nets and the slow nets of the bias, pump and
    regulator are held where the settling run left them. A supply ramp with
    uic instead left the bias line and the regulator's mirrors to start from
    zero, which takes several hundred ns, and vreg fell to 0.15 V. ring0 is
    held low in the operating point, so the ring starts from an unbalanced
    state. The PFD is held in reset until release.
    """
    netlist = corner["netlist"].read_text()
    start = [f"v(xpll.{node})={vctrl:.6f}" for node in ("vctrl", "xlf.plate")]
    start += [f"v(xpll.xlf.{unit}.1)={vctrl:.6f}" for unit in macro.filter_capacitors(netlist)]
    start += [f"v(xpll.xlf.{net})={vctrl:.6f}" for net in macro.nets(netlist, "loopfilter", PRESET_NETS)]
    start += [f"v(xpll.{node})={value:.6f}" for node, value in state.items()]
    start += ["v(xpll.ring0)=0"]
    controls = (closing(preset, release, None, held=False)
                + sources.static_code("band", preset["band"], 3)
                + sources.static_code("ratio", RATIO, 4)
                + sources.scheduled("restart", [(0, 1), (RESTART, 0)]))
    signals = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(xpll.vreg)", "i(vdd)", "i(v.xpll.v_pump)"]
    body = "\n".join([
        probed_macro(),
        "vdd vdd 0 {vdd}",
        *reference(reference_delay),
        *controls,
        f"xpll {macro.instance_ports(macro.macro_ports())} pll_probed",
        "cload clk_out 0 100f",
        "cmonitor mon_clk 0 5f",
        "cabove above 0 5f",
        ".save " + " ".join(signals),
        ".ic " + " ".join(start),
        WHOLE_OPTIONS,
        f".tran {WHOLE_STEP:.4g} {stop:.6e} 0 {WHOLE_STEP:.4g}",
    ])
    return spice.run(name, body, signals, folder, corner["header"], corner["netlist"])


def transistor(corner, folder, preset, vctrl, state):
    """Ten reference cycles of the whole transistor loop started in lock, the feedback WHOLE_LAG late.

    The first pass finds the first feedback edge after the divider's restart;
    the second, identical up to the PFD's release, places the reference
    WHOLE_LAG ahead of it.
    """
    vdd = corner["vdd"]
    level = vdd / 2
    probe_stop = RESTART + 1.5 * PERIOD
    wave = whole(corner, folder, preset, vctrl, state, 0.0, probe_stop, probe_stop, "start")
    first_fb = measure.edges(wave["time"], wave["v(fb)"], level, RESTART, minimum=1)[0]
    first_ref = first_fb - WHOLE_LAG
    release = first_ref - HOLD_BEFORE
    delay = (first_ref - EDGE / 2) % PERIOD
    stop = first_ref + CYCLES * PERIOD + 2e-9
    log(f"transistor run: first feedback edge {first_fb * 1e9:.4f} ns, reference delay {delay * 1e9:.4f} ns")
    wave = whole(corner, folder, preset, vctrl, state, delay, release, stop, "whole")
    time = wave["time"]
    ref_edges, fb_edges = measure.paired_edges(time, wave["v(ref)"], wave["v(fb)"], level, release)
    if ref_edges.size < CYCLES + 1:
        raise measure.MeasurementError(f"{ref_edges.size} paired edges where {CYCLES + 1} are needed")
    ref_edges, fb_edges = ref_edges[:CYCLES + 1], fb_edges[:CYCLES + 1]
    # each of the ten cycles is one comparison and the feedback period after it
    errors = (fb_edges - ref_edges)[:CYCLES]
    centres = ((ref_edges + fb_edges) / 2)[:CYCLES]
    charges = measure.window_charges(time, wave["i(v.xpll.v_pump)"], centres, 0.4 * PERIOD)
    judged, wrong = measure.correction_signs(errors, charges, JUDGED_PS * 1e-12)
    for error, charge in zip(errors, charges):
        log(f"transistor run: error {error * 1e12:8.1f} ps, net pump charge {charge * 1e15:8.3f} fC")
    if judged < JUDGED_MIN:
        raise measure.MeasurementError(f"only {judged} cycles with over {JUDGED_PS:g} ps of error to judge")
    start, stop = ref_edges[0], ref_edges[-1]
    inside = (time >= start) & (time <= stop)
    vctrl_run = float(np.mean(wave["v(xpll.vctrl)"][inside]))
    frequency, fitted = start_frequency(time, wave["v(xpll.vreg)"], fb_edges, preset["oscillator"]["table"])
    return {
        "start_frequency_error_pct": abs(frequency),
        "start_frequency_error_signed_pct": frequency,
        "start_fit_error_pct": abs(fitted),
        "start_fit_error_signed_pct": fitted,
        "count_errors": measure.period_errors(ref_edges, fb_edges, 0.01),
        "correction_sign_errors": wrong,
        "judged_cycles": judged,
        "transistor_error_initial_ps": errors[0] * 1e12,
        "power_mw": measure.average_power(time, wave["i(vdd)"], vdd, start, stop) * 1e3,
        "vctrl_start_v": float(np.interp(release, time, wave["v(xpll.vctrl)"])),
        "vreg_ratio_transistor": float(np.mean(wave["v(xpll.vreg)"][inside])) / vctrl_run,
    }


def start_frequency(time, vreg, fb_edges, table):
    """Mean frequency error of the feedback over the ten cycles, against N times fref and against the fitted oscillator.

    Both are signed, positive where the feedback runs fast. The second takes
    the fitted frequency at each cycle's mean vreg, so the loop's own pull on
    vreg drops out of it.
    """
    periods = np.diff(fb_edges)
    against_reference = 100 * (PERIOD / float(np.mean(periods)) - 1)
    vregs, frequencies, _ = zip(*table)
    errors = []
    for begin, end, period in zip(fb_edges[:-1], fb_edges[1:], periods):
        inside = (time >= begin) & (time <= end)
        fitted = float(np.interp(np.mean(vreg[inside]), vregs, frequencies)) / RATIO
        errors.append(1 / (period * fitted) - 1)
        log(f"transistor run: feedback period {period * 1e9:.4f} ns, vreg {np.mean(vreg[inside]):.5f} V, "
            f"fitted oscillator {RATIO * fitted / 1e6:.2f} MHz, run {RATIO / period / 1e6:.2f} MHz")
    return against_reference, 100 * float(np.mean(errors))


# whole loop from the preset, by request

def whole_loop(corner, folder, preset):
    """The whole transistor loop from power-up and the preset, closed once the bias has settled."""
    first = reference_edge(BIAS_SETTLE + CLOSE + HOLD_BEFORE)
    release = first - HOLD_BEFORE
    # the divider's first edge follows the Nth clock edge after restart, so it lands within a
    # ring period of this
    restart = first + LAG - RATIO / TARGET - preset["oscillator"]["delay"]
    stop = release + WHOLE_WINDOW
    controls = (closing(preset, release, RAMP) + sources.static_code("band", preset["band"], 3, RAMP)
                + sources.static_code("ratio", RATIO, 4, RAMP) + sources.scheduled("restart", [(0, 1), (restart, 0)], RAMP))
    signals = ["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(xpll.vreg)", "i(vdd)"]
    body = "\n".join([
        f".include {macro.MACRO}",
        f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
        *reference(),
        *controls,
        f"xpll {macro.instance_ports(macro.macro_ports())} pll",
        "cload clk_out 0 100f",
        "cmonitor mon_clk 0 5f",
        "cabove above 0 5f",
        ".save " + " ".join(signals),
        ".options method=trap reltol=1e-3",
        f".tran {WHOLE_LOOP_STEP:g} {stop:g} 0 {WHOLE_LOOP_STEP:g}",
    ])
    wave = spice.run("loop", body, signals, folder, corner["header"], corner["netlist"])
    time = wave["time"]
    figures, (start, stop) = lock_figures(time, wave["v(ref)"], wave["v(fb)"], corner["vdd"] / 2, release)
    inside = (time >= start) & (time <= stop)
    figures["power_mw"] = measure.average_power(time, wave["i(vdd)"], corner["vdd"], start, stop) * 1e3
    figures["headroom_v"] = corner["vdd"] - float(np.mean(wave["v(xpll.vreg)"][inside]))
    figures["vctrl_v"] = float(np.mean(wave["v(xpll.vctrl)"][inside]))
    return figures


def main():
    if os.environ.get("REIMON_RATIO_CHANGE") == "1":
        from benches import ratio_change
        ratio_change.main()
        return
    corner = spice.corner()
    folder = corner["dir"]
    preset = calibrate(corner, folder)
    log(f"preset: band {preset['band']}, tap {preset['tap']}, gain {preset['gain'] / 1e9:.3f} GHz/V, "
        f"trim {preset['trim']}")
    figures = {"band": preset["band"], "tap": preset["tap"], "trim": preset["trim"],
               "kvco_ghz_per_v": preset["gain"] / 1e9, "icp_ua": preset["current"] * 1e6}
    if WHOLE_LOOP:
        figures.update(whole_loop(corner, folder, preset))
    else:
        tap = step_tap(preset)
        with_logic = LOGIC_SETTLING
        with ThreadPoolExecutor(max_workers=3) as pool:
            stepped = pool.submit(stepped_settling, corner, folder, preset, tap, STEP_RUN)
            closed = pool.submit(settling, corner, folder, preset, preset["tap"], LOGIC_RUN) if with_logic else None
            settled, state = stepped_settling(corner, folder, preset, preset["tap"], "settling")
            for name, value in {**settled, **state}.items():
                log(f"settling run: {name} = {value:.6g}")
            stepped, _ = stepped.result()
            for name, value in stepped.items():
                log(f"frequency-step run from T{tap}: {name} = {value:.6g}")
            # the model's comparison and the transistor run need only the runs with the bench's
            # sources, so they go beside the logic's run
            compared = pool.submit(agreement.compare, corner, folder, preset, "settling", STEP_RUN)
            locked = transistor(corner, folder, preset, settled["plate_v"], state)
            figures.update(compared.result())
            if closed is not None:
                logic, _ = closed.result()
                for name, value in logic.items():
                    log(f"settling run closed by the logic: {name} = {value:.6g}")
                figures.update({name if name.startswith("logic_") else f"logic_{name}": value
                                for name, value in logic.items()})
        figures.update(settled)
        figures["vreg_ratio_settling"] = figures.pop("vreg_ratio")
        figures["frequency_step_tap"] = tap
        figures.update(locked)
        figures["vreg_ratio_difference_pct"] = 100 * abs(locked["vreg_ratio_transistor"]
                                                         / figures["vreg_ratio_settling"] - 1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        log(f"loop: {error}")
        sys.exit(1)
