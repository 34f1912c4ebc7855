"""Reference spur at 600 MHz: detector, pump, filter and bias at lock, combined with the ring's gain."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import macro, search, sources
from reimon import measure, spice, tone

TARGET = 600e6
RATIO = round(TARGET / search.FREF)
PERIOD = 1 / search.FREF
# natural frequency that gain trim holds at every ratio and corner
NATURAL_HZ = 0.55e6

KVCO_COUNT = 30e-9

# trim run: up current of every code into a source at the lock voltage
CODE_TIME = 40e-9
CODE_SETTLE = 0.6

# spur run: the feedback leads or lags by each offset for a block of cycles
EDGE = 60e-12
SOURCE_OHMS = 200
PRESET_RELEASE = 2e-9
FIRST_EDGE = 10e-9
LEAD_CYCLES = 1
OFFSETS = (-20e-12, 0.0, 20e-12)
# vctrl settles with R C2 (about 13 ns) after an offset step, so two cycles of each block go
# before the two that are measured
BLOCK = 4
MEASURED = 2
SPUR_STEP = 50e-12


def note(text):
    print(text, file=sys.stderr, flush=True)


def lock_point(corner, folder):
    """Band, tap, lock vctrl, gain and ring current at the target, as band search and a local count find them."""
    picked, levels = search.search(corner, folder, (TARGET,))
    band, tap = picked[TARGET]
    point = search.locate(corner, folder, "kvco", TARGET, band, tap, levels, KVCO_COUNT)
    note(f"lock: band {band}, T{tap}, vctrl {point['vctrl']:.4f} V, vreg {point['vreg']:.4f} V, "
         f"{point['kvco'] / 1e9:.3f} GHz/V, chain current {point['current'] * 1e3:.3f} mA")
    return point


def filter_capacitance(corner, folder):
    """C1 + C2 of the loop filter, from its reactance at vctrl at 10 kHz."""
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        *sources.static("tap_en", 1), *sources.static("preset", 0), *sources.static_code("tap_sel", 16, 5),
        *sources.static("en", 1),
        "xbias en ibias_cp ibias_reg vref vdd 0 bias",
        "rpump ibias_cp vdd 50k",
        "rreg ibias_reg vdd 50k",
        "xlf vctrl vref tap_sel0 tap_sel1 tap_sel2 tap_sel3 tap_sel4 preset tap_en above vdd 0 loopfilter",
        # dc path for the operating point, 1e4 times the reactance
        "rdc vctrl 0 1e10",
        "iprobe 0 vctrl dc 0 ac 1",
        ".ac lin 3 9e3 11e3",
    ])
    wave = spice.run("capacitance", body, ["imag(v(vctrl))"], folder, corner["header"], corner["netlist"])
    frequency, reactance = wave["time"], wave["imag(v(vctrl))"]
    if np.any(reactance >= 0):
        raise measure.MeasurementError("the filter does not look capacitive at 10 kHz")
    return float(np.mean(-1 / (2 * math.pi * frequency * reactance)))


def code_currents(corner, folder, vctrl):
    """Up current of every trim code into vctrl held at the lock voltage."""
    schedule = [(CODE_TIME * code, code) for code in range(16)]
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.6f}",
        *sources.static("en", 1), *sources.static("up", 1), *sources.static("upb", 0),
        *sources.static("dn", 0), *sources.static("dnb", 1), *sources.scheduled_code("trim", schedule, 4),
        macro.instance_line("xbias").replace("en_bias", "en").replace(" vss ", " 0 "),
        "xregload ibias_reg ibias_reg vdd vdd sg13_lv_pmos w=4u l=2u ng=2",
        "xcp up upb dn dnb trim0 trim1 trim2 trim3 en ibias_cp vctrl vdd 0 chargepump",
        ".options method=trap reltol=1e-4",
        f".tran 100p {CODE_TIME * 16:g} 0 100p",
    ])
    wave = spice.run("codes", body, ["i(vctrl)"], folder, corner["header"], corner["netlist"])
    currents = []
    for code in range(16):
        start, stop = CODE_TIME * (code + CODE_SETTLE), CODE_TIME * (code + 1)
        # current into vctrl enters the source's positive node; the mean is charge over time
        charge = measure.window_charges(wave["time"], wave["i(vctrl)"], [(start + stop) / 2], (stop - start) / 2)
        currents.append(float(charge[0]) / (stop - start))
    currents = np.array(currents)
    if np.any(currents <= 0):
        raise measure.MeasurementError("pump current not into vctrl with up high")
    return currents


def feedback_source():
    """Reference and feedback clocks, the feedback shifted by the block's offset, and their edges."""
    offsets = [OFFSETS[0]] * LEAD_CYCLES + [offset for offset in OFFSETS for _ in range(BLOCK)]
    references = FIRST_EDGE + PERIOD * np.arange(len(offsets))
    points = ["0 0"]
    for edge, offset in zip(references, offsets):
        rise = edge + offset - EDGE / 2
        fall = rise + PERIOD / 2
        points.append(f"{rise:.6e} 0 {rise + EDGE:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + EDGE:.6e} 0")
    lines = [
        f"v_ref ref_drive 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.6e} {EDGE:g} {EDGE:g} "
        f"{PERIOD / 2 - EDGE:g} {PERIOD:g})",
        f"r_ref ref_drive ref {SOURCE_OHMS}",
        f"v_fb fb_drive 0 pwl({' '.join(points)})",
        f"r_fb fb_drive fb {SOURCE_OHMS}",
    ]
    return lines, references, np.array(offsets)


def spur_run(corner, folder, lock, code):
    """Net pump charge and the vctrl tone at the reference rate for each offset block."""
    netlist = corner["netlist"].read_text()
    clocks, references, offsets = feedback_source()
    stop = references[-1] + PERIOD
    release = FIRST_EDGE - 5e-9
    ring_load = lock["vreg"] / lock["current"]
    pump = macro.instance_line("xcp").split()
    if pump[-4] != "vctrl":
        raise measure.MeasurementError("the pump's output is not its port before vdd vss in analog/pll.sp")
    pump[-4] = "pump_out"
    body = "\n".join([
        macro.supply_stage(netlist),
        "vdd vdd 0 {vdd}",
        *clocks,
        *sources.scheduled("rst", [(0, 1), (release, 0)]),
        *sources.scheduled("preset", [(0, 1), (PRESET_RELEASE, 0)]),
        *sources.static("tap_en", 1), *sources.static_code("tap_sel", lock["tap"], 5),
        *sources.static("en_bias", 1), *sources.static("en_reg", 1), *sources.static("en_cp", 1),
        *sources.static_code("trim", code, 4),
        ".subckt detector ref fb rst en_bias en_reg en_cp trim0 trim1 trim2 trim3 tap_sel0 tap_sel1 tap_sel2 "
        "tap_sel3 tap_sel4 preset tap_en above wide vctrl vreg vdd vss",
        *[macro.instance_line(name) for name in ("xpfd", "xlw", "xlf", "xbias", "xreg")],
        " ".join(pump),
        "v_pump pump_out vctrl 0",
        "xsupply gate vreg vdd vss vco_supply",
        *[macro.instance_line(name) for name in ("cw_up", "cw_upb", "cw_dn", "cw_dnb", "cw_vctrl", "cw_ibias_cp",
                                                 "cw_ibias_reg", "cw_vref", "cw_gate", "cw_vreg", "cw_wide")],
        ".ends detector",
        "xdetector ref fb rst en_bias en_reg en_cp trim0 trim1 trim2 trim3 tap_sel0 tap_sel1 tap_sel2 tap_sel3 "
        "tap_sel4 preset tap_en above wide vctrl vreg vdd 0 detector",
        f"r_ring vreg 0 {ring_load:.2f}",
        "cabove above 0 5f",
        "cwide wide 0 2f",
        ".save v(vctrl) i(v.xdetector.v_pump) v(vreg)",
        ".options method=trap reltol=1e-4",
        f".tran {SPUR_STEP:g} {stop:.6e} 0 {SPUR_STEP:g}",
    ])
    signals = ["v(vctrl)", "i(v.xdetector.v_pump)", "v(vreg)"]
    wave = spice.run("spur", body, signals, folder, corner["header"], corner["netlist"])
    time = wave["time"]
    blocks = []
    for number, offset in enumerate(OFFSETS):
        first = LEAD_CYCLES + number * BLOCK + BLOCK - MEASURED
        starts = references[first:first + MEASURED] - PERIOD / 2
        charges = measure.window_charges(time, wave["i(v.xdetector.v_pump)"], starts + PERIOD / 2, PERIOD / 2)
        ripple = tone.phasor(time, wave["v(vctrl)"], search.FREF, starts[0], MEASURED, detrend=True)
        blocks.append((offset, float(np.mean(charges)), ripple))
        note(f"spur: feedback {offset * 1e12:+.0f} ps: net pump charge {np.mean(charges) * 1e15:+.4f} fC a cycle, "
             f"vctrl tone {abs(ripple) * 1e6:.3f} uV")
    inside = time > references[LEAD_CYCLES] - PERIOD / 2
    return blocks, float(np.mean(wave["v(vctrl)"][inside])), float(np.mean(wave["v(vreg)"][inside]))


def balance(blocks):
    """Offset at which the net pump charge is zero, and the vctrl tone there, both fitted on a straight line."""
    offsets = np.array([offset for offset, _, _ in blocks])
    charges = np.array([charge for _, charge, _ in blocks])
    tones = np.array([value for _, _, value in blocks])
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise measure.MeasurementError("net pump charge does not rise as the feedback lags")
    static = -intercept / slope
    if abs(static) > 3 * np.max(np.abs(offsets)):
        raise measure.MeasurementError(f"static phase offset {static * 1e12:.0f} ps lies far outside the offsets run")
    real = np.polyval(np.polyfit(offsets, tones.real, 1), static)
    imaginary = np.polyval(np.polyfit(offsets, tones.imag, 1), static)
    return static, complex(real, imaginary)


def spur_dbc(kvco, amplitude, reference):
    """Narrowband FM sideband: 20 log10(Kvco Vm / (2 fref))."""
    if not (kvco > 0 and amplitude > 0 and reference > 0):
        raise measure.MeasurementError("spur needs a positive gain, amplitude and reference rate")
    return 20 * math.log10(kvco * amplitude / (2 * reference))


def main():
    corner = spice.corner()
    folder = corner["dir"]
    # the filter's capacitance needs nothing from the lock point, so its run goes beside
    with ThreadPoolExecutor(max_workers=1) as pool:
        filtered = pool.submit(filter_capacitance, corner, folder)
        lock = lock_point(corner, folder)
        capacitance = filtered.result()
    currents = code_currents(corner, folder, lock["vctrl"])
    wanted = (2 * math.pi * NATURAL_HZ) ** 2 * RATIO * capacitance / lock["kvco"]
    code = int(np.argmin(np.abs(np.log(currents / wanted))))
    note(f"trim: C1 + C2 {capacitance * 1e12:.2f} pF, wanted {wanted * 1e6:.2f} uA, code {code} gives "
         f"{currents[code] * 1e6:.2f} uA")
    blocks, vctrl, vreg = spur_run(corner, folder, lock, code)
    static, ripple = balance(blocks)
    figures = {
        "spur_dbc": spur_dbc(lock["kvco"], abs(ripple), search.FREF),
        "static_offset_ps": static * 1e12,
        "vctrl_tone_uv": abs(ripple) * 1e6,
        "kvco_ghz_per_v": lock["kvco"] / 1e9,
        "icp_ua": currents[code] * 1e6,
        "trim": code,
        "band": lock["band"],
        "tap": lock["tap"],
        "vctrl_v": vctrl,
        "vreg_v": vreg,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
