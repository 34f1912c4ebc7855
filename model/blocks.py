"""Block measurements for the loop model, at the corner signoff hands over or at another temperature."""

import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from benches import chain, macro, search, sources
from benches.chain import TAPS
from model.calibration import SCAN_TAPS
from reimon import measure, spice

FREF = 50e6
RATIOS = tuple(range(6, 13))

# band sweep at the control limits and the band search's own taps, so that the limit check counts
# measured frequencies, from the chain's operating point, in three runs side by side. Band 0 runs near
# 34 MHz at T0 at slow and -40 C, so the T0 counts last 100 ns, and near 150 MHz at T12 and 195 MHz
# at T16 there, so every count holds three periods or more.
SWEEP_TAPS = (0,) + SCAN_TAPS + (TAPS - 1,)
SWEEP_DWELL = (130e-9, 50e-9, 38e-9, 38e-9, 40e-9)
SWEEP_COUNT = (100e-9, 25e-9, 20e-9, 20e-9, 20e-9)
# Largest time step at each tap, which bounds a counting run's CPU (benches.chain.STEP): 86 steps a
# period of band 7 at T0 and 57 at T12 at typical (290 and 700 MHz), 20 ps at T16 and T20, and 18 ps
# at T31, where band 7 reaches 1098 MHz at fast and -40 C (50 steps a period)
SWEEP_STEP = (40e-12, 25e-12, 20e-12, 20e-12, 18e-12)
SWEEP_PARTS = 4

DIVIDER_CYCLES = 3

PRESET_DECK = Path(__file__).resolve().parent.parent / "benches" / "preset.sp"
# the last read, 300 ns after the third preset rise at 2500 ns
PRESET_STOP = 2805e-9

PUMP_CODES = 16
PUMP_MARGIN = 0.05
PUMP_STEP = 0.01

# small-signal runs
FILTER_POINTS = (1e4, 1e8)
REGULATOR_POINTS = (1e5, 3e8)
# the loop crosses over near here, so the ring's lag is matched to one pole at this frequency
POLE_FIT = 3e6
LEAD_MAX = 10.0


# the temperature ends are measured in threads beside the corner's own, so each line names its set
_where = threading.local()


def log(text):
    prefix = getattr(_where, "prefix", "")
    print(f"{prefix}{text}", file=sys.stderr, flush=True)


def moved_header(corner, line, replacement, folder_name):
    """The corner's header with one line replaced, written to a folder of its own."""
    text = corner["header"].read_text()
    if not re.search(line, text, re.MULTILINE | re.IGNORECASE):
        raise measure.MeasurementError(f"no line matching {line} in {corner['header']}")
    folder = corner["dir"] / folder_name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(re.sub(line, replacement, text, flags=re.MULTILINE | re.IGNORECASE))
    return header, folder


def at_temperature(corner, temp):
    """The corner at another temperature, in a folder of its own."""
    header, folder = moved_header(corner, r"^\.temp\s.*$", f".temp {temp:g}", f"temp_{temp:g}")
    return {**corner, "temp": float(temp), "header": header, "dir": folder}


def at_supply(corner, vdd):
    """The corner at another supply, in a folder of its own."""
    header, folder = moved_header(corner, r"^\.param\s+vdd\s*=.*$", f".param vdd={vdd:g}", f"vdd_{vdd:g}")
    return {**corner, "vdd": float(vdd), "header": header, "dir": folder}


def preset_residual(corner):
    """Largest error of the filter nodes against the tap 300 ns after a preset step.

    The preset bench's deck runs over its first three steps, which take the
    string from T0 to T31 and back, until its last error read, and without
    its settling-time and comparator reads.
    """
    text = PRESET_DECK.read_text()
    trims = [(r"^tran 0\.5n 6700n$", f"tran 0.5n {PRESET_STOP * 1e9:g}n"), (r"^while index lt 6$", "while index lt 3"),
             (r"^let settle_ns = 0\n", ""), (r"^  meas tran last_in .*?^  let settle_ns = [^\n]*\n", ""),
             (r"^echo \"settle_ns[^\n]*\n", ""),
             (r"^\* comparator after presets.*?(?=^echo \"error_mv)", ""), (r"^echo \"above_ok.*$", "")]
    for pattern, replacement in trims:
        text, found = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE | re.DOTALL)
        if found != 1:
            raise measure.MeasurementError(f"{PRESET_DECK} has changed: no line matches {pattern}")
    lines = text.splitlines()
    deck = [lines[0], f".include {corner['header']}", f".include {corner['netlist']}", *lines[1:]]
    folder = Path(corner["dir"])
    spice.write_spiceinit(folder)
    path = folder / "preset.sp"
    path.write_text("\n".join(deck) + "\n")
    output, code, cpu = spice.ngspice(path)
    log_path = path.with_name("preset.log")
    log_path.write_text(output)
    if code != 0:
        raise spice.SimulationError(f"preset: ngspice exit {code}, see {log_path}")
    found = re.findall(r"^error_mv = (\S+)$", output, re.MULTILINE)
    try:
        error = float(found[-1]) * 1e-3 if len(found) == 1 else math.nan
    except ValueError:
        error = math.nan
    # gmin and source stepping may fail on the way to the transient operating point, which then holds
    if re.search(r"^\s*(error|fatal)\b|meas.*failed|op failed|no such|could not find|timestep too small|interrupted",
                 output, re.IGNORECASE | re.MULTILINE) or not 0 <= error < 0.1:
        raise measure.MeasurementError(f"the preset deck gave no error_mv, or a garbled one, see {log_path}")
    print(f"{folder.name}/preset: {cpu:.0f} s of CPU", file=sys.stderr, flush=True)
    log(f"preset: both nodes within {error * 1e3:.2f} mV of the tap 300 ns after the largest step")
    return error


def bands(corner, taps):
    """Frequency, vreg and supply current of every band at the sweep taps, as arrays against vctrl."""
    result = chain.sweep(corner, corner["dir"], "bands", SWEEP_TAPS, SWEEP_DWELL, SWEEP_COUNT, SWEEP_PARTS,
                         SWEEP_STEP, levels=taps)
    table = {}
    for band in range(8):
        rows = [(float(taps[tap]), result[band, tap]) for tap in SWEEP_TAPS]
        table[band] = {
            "vctrl": np.array([vctrl for vctrl, _ in rows]),
            "frequency": np.array([value["frequency"] for _, value in rows]),
            "vreg": np.array([value["vreg"] for _, value in rows]),
            "current": np.array([value["power"] / corner["vdd"] for _, value in rows]),
        }
        log(f"band {band}: " + ", ".join(f"{v:.3f} V {f / 1e6:.1f} MHz vreg {r:.3f} V"
                                         for v, f, r in zip(table[band]["vctrl"], table[band]["frequency"],
                                                            table[band]["vreg"])))
    return table


def fit_filter(frequency, admittance):
    """R, C1 and C2 from the admittance into vctrl, Y = jwC2 + jwC1/(1 + jwRC1)."""
    omega = 2 * math.pi * np.asarray(frequency)
    admittance = np.asarray(admittance)
    if omega.size < 5 or not np.all(np.isfinite(admittance)):
        raise measure.MeasurementError("filter admittance missing or not finite")
    total = float(np.imag(admittance[0]) / omega[0])
    high = float(np.imag(admittance[-1]) / omega[-1])
    conductance = float(np.real(admittance[-1]))
    if not total > high > 0 or conductance <= 0:
        raise measure.MeasurementError("filter admittance is not that of a series RC beside C2")
    guess = np.log([1 / conductance, total - high, high])

    def residual(x):
        r, c1, c2 = np.exp(x)
        model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
        difference = (model - admittance) / np.abs(admittance)
        return np.concatenate([difference.real, difference.imag])

    solution = optimize.least_squares(residual, guess)
    worst = float(np.max(np.abs(residual(solution.x))))
    if worst > 0.02:
        raise measure.MeasurementError(f"filter admittance fits R, C1 and C2 only to {100 * worst:.1f} %")
    return tuple(float(value) for value in np.exp(solution.x))


def filter_values(corner):
    """R, C1 and C2 of the loop filter cell at the corner, from an AC run into vctrl."""
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "vtest vctrl 0 dc {0.5*vdd} ac 1",
        "xlf vctrl 0 0 0 0 0 0 0 0 above vdd 0 loopfilter",
        "cabove above 0 5f",
        f".ac dec 20 {FILTER_POINTS[0]:g} {FILTER_POINTS[1]:g}",
    ])
    wave = spice.run("filter", body, ["real(i(vtest))", "imag(i(vtest))"], corner["dir"], corner["header"],
                     corner["netlist"])
    # current leaves the source's positive node into the filter
    admittance = -(wave["real(i(vtest))"] + 1j * wave["imag(i(vtest))"])
    r, c1, c2 = fit_filter(wave["time"], admittance)
    log(f"filter: R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF")
    return {"resistance": r, "c1": c1, "c2": c2}


def fit_pole(frequency, response):
    """DC gain, -3 dB frequency and the single pole whose phase lag matches at POLE_FIT."""
    frequency = np.asarray(frequency)
    response = np.asarray(response)
    if frequency.size < 5 or not np.all(np.isfinite(response)) or frequency[0] > POLE_FIT:
        raise measure.MeasurementError("regulator response missing or not finite")
    gain = float(np.abs(response[0]))
    if gain <= 0:
        raise measure.MeasurementError("no regulator response at low frequency")
    if response[0].real <= 0:
        raise measure.MeasurementError("regulator response inverted at low frequency")
    lag = -np.unwrap(np.angle(response))
    at_fit = float(np.interp(math.log(POLE_FIT), np.log(frequency), lag))
    if not 0 < at_fit < math.pi / 2:
        raise measure.MeasurementError(f"regulator response lags by {math.degrees(at_fit):.1f} degrees at "
                                       f"{POLE_FIT / 1e6:g} MHz, not as a low-pass")
    # a doublet may lead by a few degrees below the crossover; a lead beyond LEAD_MAX is no low-pass
    above = frequency >= POLE_FIT / 10
    lead = float(np.max(-lag[above]))
    if lead > math.radians(LEAD_MAX):
        where = float(frequency[above][np.argmax(-lag[above])])
        raise measure.MeasurementError(f"regulator response leads by {math.degrees(lead):.1f} degrees at "
                                       f"{where / 1e6:.3g} MHz, not as a low-pass")
    # tan(lag)/f is flat for one pole, so it interpolates without the grid's error
    time_constant = float(np.interp(math.log(POLE_FIT), np.log(frequency), np.tan(np.minimum(lag, 1.5)) / frequency))
    below = np.nonzero(np.abs(response) < gain / math.sqrt(2))[0]
    corner_frequency = float("nan")
    if below.size and below[0] > 0:
        index = below[0]
        level = 20 * np.log10(np.abs(response[index - 1:index + 1]) / gain) + 3.0103
        share = level[0] / (level[0] - level[1])
        corner_frequency = float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)
    return gain, corner_frequency, 1 / time_constant


def regulator(corner, points):
    """vreg/vctrl against frequency at each lock point, with the ring as a linear load on vreg.

    points holds (name, vctrl, vreg, load current, load conductance). Every
    point gets its own bias, regulator and vco_core supply stage in one AC run.
    """
    lines = [macro.supply_stage(corner["netlist"].read_text()), "vdd vdd 0 {vdd}", *sources.static("en", 1)]
    signals = []
    for name, vctrl, vreg, current, conductance in points:
        lines += [
            f"vctrl_{name} vctrl_{name} 0 dc {vctrl:.6f} ac 1",
            f"xbias_{name} en ibias_cp_{name} ibias_reg_{name} vref_{name} vdd 0 bias",
            f"cvref_{name} vref_{name} 0 0.2p",
            f"r_pump_{name} ibias_cp_{name} vdd 50k",
            f"xreg_{name} vctrl_{name} en ibias_reg_{name} vreg_{name} gate_{name} vdd 0 regulator",
            f"xsupply_{name} gate_{name} vreg_{name} vdd 0 vco_supply",
            f"g_ring_{name} vreg_{name} 0 vreg_{name} 0 {conductance:.6e}",
            f"i_ring_{name} vreg_{name} 0 dc {current - conductance * vreg:.6e}",
        ]
        signals += [f"real(v(vreg_{name}))", f"imag(v(vreg_{name}))"]
    lines.append(f".ac dec 20 {REGULATOR_POINTS[0]:g} {REGULATOR_POINTS[1]:g}")
    wave = spice.run("regulator_ac", "\n".join(lines), signals, corner["dir"], corner["header"], corner["netlist"])
    result = {}
    for name, vctrl, _, current, conductance in points:
        response = wave[f"real(v(vreg_{name}))"] + 1j * wave[f"imag(v(vreg_{name}))"]
        gain, corner_frequency, pole = fit_pole(wave["time"], response)
        result[name] = {"gain": gain, "corner": corner_frequency, "pole": pole}
        log(f"regulator at {name}: vctrl {vctrl:.3f} V, load {current * 1e3:.2f} mA and {conductance * 1e3:.2f} mS, "
            f"gain {gain:.3f}, -3 dB at {corner_frequency / 1e6:.1f} MHz, pole {pole / 1e6:.1f} MHz")
    return result


def pump_currents(corner, taps):
    """Up and down current of every code over the control window, as arrays [code, point].

    Each code and direction has its own bias and pump, all sensed at one vctrl
    that a dc sweep moves across the tap string and a little beyond.
    """
    vdd = corner["vdd"]
    low, high = taps[0] - PUMP_MARGIN, taps[TAPS - 1] + PUMP_MARGIN
    lines = ["vdd vdd 0 {vdd}", "vctrl vctrl 0 {0.5*vdd}", *sources.static("high", 1), *sources.static("low", 0)]
    signals = []
    for code in range(PUMP_CODES):
        trim = " ".join("high" if sources.bit(code, bit) else "low" for bit in range(4))
        for direction in ("up", "dn"):
            name = f"{direction}{code}"
            switches = "high low low high" if direction == "up" else "low high high low"
            lines += [
                f"vsense_{name} vctrl out_{name} 0",
                f"xbias_{name} high ibias_cp_{name} ibias_reg_{name} vref_{name} vdd 0 bias",
                f"cvref_{name} vref_{name} 0 0.2p",
                f"xcp_{name} {switches} {trim} high ibias_cp_{name} out_{name} vdd 0 chargepump",
                # the regulator's input diode and its wire
                f"xregload_{name} ibias_reg_{name} ibias_reg_{name} vdd vdd sg13_lv_pmos w=4u l=2u ng=2",
                f"cregload_{name} ibias_reg_{name} 0 10f",
            ]
            signals.append(f"i(vsense_{name})")
    # The 32 biases' operating point comes only from source stepping: gmin stepping failed twice
    # first at fast and 125 C, where the run took 131 s of CPU, against 29 s going straight to it
    lines += [".options reltol=1e-4 gmin=1e-15 gminsteps=0", f".dc vctrl {low:.6f} {high + 1e-6:.6f} {PUMP_STEP * vdd:.6f}"]
    wave = spice.run("pump_codes", "\n".join(lines), signals, corner["dir"], corner["header"], corner["netlist"])

    # the sense source carries the pump's output current from vctrl, so an up current reads negative
    up = np.array([-wave[f"i(vsense_up{code})"] for code in range(PUMP_CODES)])
    down = np.array([wave[f"i(vsense_dn{code})"] for code in range(PUMP_CODES)])
    check_pump(wave["time"], up, down)
    middle = int(np.argmin(np.abs(wave["time"] - taps[16])))
    log("pump up at T16: " + ", ".join(f"{value * 1e6:.2f}" for value in up[:, middle]) + " uA")
    return {"vctrl": wave["time"], "up": up, "down": down}


def check_pump(vctrl, up, down):
    if up.shape != (PUMP_CODES, np.size(vctrl)) or down.shape != up.shape or np.size(vctrl) < 2:
        raise measure.MeasurementError(f"pump currents of shape {up.shape} and {down.shape} against "
                                       f"{np.size(vctrl)} points")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise measure.MeasurementError("pump current not finite")
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasurementError("a pump current has the wrong sign")


def divider_delay(corner):
    """Clock-to-feedback delay of the divider at N = 12 and 600 MHz, with the detector as its load."""
    ratio = max(RATIOS)
    period = 1 / (FREF * ratio)
    release = 4 * period
    stop = release + (DIVIDER_CYCLES * ratio + 1) * period
    body = "\n".join([
        "vdd vdd 0 pwl(0 0 100p {vdd})",
        f"vclk clk_src 0 pulse(0 {{vdd}} {period / 2:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})",
        "rclk clk_src clk 200",
        *sources.scheduled("restart", [(0, 1), (release, 0)]),
        *sources.static_code("ratio", ratio, 4),
        *sources.static("load_rst", 1),
        "xdivider clk ratio0 ratio1 ratio2 ratio3 restart fb vdd 0 divider",
        "xload 0 fb load_rst load_up load_upb load_dn load_dnb vdd 0 pfd",
        ".options method=trap",
        f".tran {period / 50:.6g} {stop:.6g} 0 {period / 50:.6g} uic",
    ])
    wave = spice.run("divider", body, ["v(clk)", "v(fb)"], corner["dir"], corner["header"], corner["netlist"])
    level = corner["vdd"] / 2
    clock = measure.edges(wave["time"], wave["v(clk)"], level, release)
    divided = measure.edges(wave["time"], wave["v(fb)"], level, release, minimum=DIVIDER_CYCLES)
    delays = [edge - clock[clock < edge][-1] for edge in divided if np.any(clock < edge)]
    delay = float(np.median(delays))
    if not 0 < delay < period:
        raise measure.MeasurementError(f"divider delay of {delay * 1e12:.1f} ps")
    log(f"divider delay {delay * 1e12:.1f} ps over {len(delays)} edges")
    return delay


def measure_all(corner, tagged=False):
    """Every block figure the model needs at one temperature; with tagged, each log line names it.

    The blocks need nothing from each other, so the pump's, the divider's and
    the preset's runs go beside the filter's and the band sweep's.
    """
    prefix = f"[{corner['temp']:g} C, {corner['vdd']:g} V] " if tagged else ""
    _where.prefix = prefix

    def beside(function, *arguments):
        _where.prefix = prefix
        return function(corner, *arguments)

    log(f"blocks at {corner['name']}, {corner['temp']:g} C, {corner['vdd']:g} V")
    taps = search.tap_levels(corner, corner["dir"])
    if taps.size != TAPS:
        raise measure.MeasurementError(f"the tap string has {taps.size} taps, not {TAPS}")
    log("taps: " + ", ".join(f"T{tap} {taps[tap]:.4f} V" for tap in (0, *SCAN_TAPS, TAPS - 1)))
    with ThreadPoolExecutor(max_workers=3) as pool:
        pump = pool.submit(beside, pump_currents, taps)
        delay = pool.submit(beside, divider_delay)
        preset = pool.submit(beside, preset_residual)
        values = {"filter": filter_values(corner), "bands": bands(corner, taps)}
        values.update(pump=pump.result(), delay=delay.result(), preset=preset.result())
    return {"vdd": corner["vdd"], "temp": corner["temp"], "taps": taps, **values}
