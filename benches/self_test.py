"""One band of the self-test on transistors: the chain at both control limits, counted by the co-simulated monitor."""

import sys
from concurrent.futures import ThreadPoolExecutor

from benches import chain, macro, monitor, search, sources
from model import blocks
from reimon import count, measure

# the loop bench's band for N = 12 at typical, whose T31 count is the limit check of 600 MHz
BAND = 6
LIMITS = (0, chain.TAPS - 1)
RATIO = 12

# Supply ramp with uic, in place of the chain's operating point, which the divider's and the
# counter's flip-flops leave without a single solution. The bias block starts about 450 ns after
# the ramp, and in a 1 us run at T31 vreg still crept by 0.5 mV in each 50 ns at 1 us, so the
# counter is released later.
RAMP = 50e-9
RELEASE = 1605e-9
STOP = RELEASE + (3 + count.WINDOW_CYCLES + 3) * monitor.REFERENCE_PERIOD

# The model's band edges come from its band sweep (the T0 and T31 parts), whose counts moved by up
# to 0.27 % at T31 between a 40 and a 20 ps step, so that share bounds the sweep's own error.
SWEEP_ERROR = 0.003


def log(text):
    print(text, file=sys.stderr, flush=True)


def sweep_settings(tap):
    """Dwell, count time and step of the model's band sweep at one of its taps."""
    index = blocks.SWEEP_TAPS.index(tap)
    return blocks.SWEEP_DWELL[index], blocks.SWEEP_COUNT[index], blocks.SWEEP_STEP[index]


def predicted(corner, taps, tap):
    """The model's band-edge figure for BAND at tap: its band sweep's run at that tap alone."""
    dwell, length, step = sweep_settings(tap)
    result = chain.sweep(corner, corner["dir"], f"bands_t{tap}", (tap,), dwell, length, 1, step, levels=taps)
    return result[BAND, tap]


def deck(corner, tap, level, compiled, mon_clk_load, netlist_text):
    """The chain from the supply ramp with the band fixed, vctrl at a tap and mon_clk into the counter.

    The divider is held in restart and the plate is held at the tap, as the
    self-test's preset holds them, and vctrl follows through the filter's
    own resistor and C2.
    """
    _, _, step = sweep_settings(tap)
    high = monitor.REFERENCE_PERIOD / 2 - monitor.REFERENCE_EDGE
    ports = search.CHAIN_PORTS
    lines = [
        macro.variant("chain", ports, drop=search.DROPPED),
        f"xchain {macro.instance_ports(ports)} chain",
        f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
        f"v_plate plate 0 pwl(0 0 {RAMP:g} {level:.5f})",
        *search.filter_elements(netlist_text, "plate"),

        "* the logic's levels during the self-test",
        *sources.static("en_bias", 1, RAMP),
        *sources.static("en_reg", 1, RAMP),
        *sources.static_code("band", BAND, 3, RAMP),
        *sources.static_code("ratio", RATIO, 4, RAMP),
        *sources.static("restart", 1, RAMP),

        "* reference and the counter's own inputs",
        f"v_ref ref_drive 0 pulse(0 {{vdd}} {RAMP:g} {monitor.REFERENCE_EDGE:g} {monitor.REFERENCE_EDGE:g} "
        f"{high:.6e} {monitor.REFERENCE_PERIOD:.6e})",
        f"r_ref ref_drive ref {monitor.REFERENCE_SOURCE}",
        f"c_ref ref 0 {monitor.REFERENCE_PIN}",
        *sources.scheduled("rst_n", [(0, 0), (RELEASE, 1)]),
        *sources.static("abort", 0),

        "* loads",
        *search.LOADS,
        "cfb fb 0 5f",
        f"c_mon_clk mon_clk 0 {mon_clk_load:.4g}",

        "* counter",
        *monitor.counter(corner, compiled),

        ".save v(mon_clk) v(ref) v(xchain.vreg)",
        ".options method=trap reltol=1e-3",
        f".tran {step:.4g} {STOP:.6e} 0 {step:.4g} uic",
    ]
    return "\n".join(lines)


def limit_run(corner, taps, tap, compiled, mon_clk_load, netlist_text):
    """The model's figure at one limit, then the chain's run there; both in this thread, one after the other."""
    model = predicted(corner, taps, tap)
    log(f"model: band {BAND} at T{tap}: {model['frequency'] / 1e6:.3f} MHz, vreg {model['vreg']:.4f} V")
    body = deck(corner, tap, float(taps[tap]), compiled, mon_clk_load, netlist_text)
    waves, windows, cpu = monitor.simulate(f"self_test_t{tap}", body, corner["dir"], corner,
                                           ("v(mon_clk)", "v(ref)", "v(xchain.vreg)"))
    chain.started(waves["time"], waves["v(xchain.vreg)"], RELEASE)
    found, edges = monitor.judge(corner, RATIO, waves, windows)
    time, vreg = waves["time"], waves["v(xchain.vreg)"]
    end = windows[0]["time"]
    tenth = (end - RELEASE) / 10
    inside = (time >= RELEASE) & (time <= end)
    early = (time >= RELEASE) & (time <= RELEASE + tenth)
    late = (time >= end - tenth) & (time <= end)
    return {"count": found, "edges": edges, "vreg": float(vreg[inside].mean()),
            "drift": float(vreg[late].mean() - vreg[early].mean()), "cpu": cpu,
            "model": model["frequency"], "model_vreg": model["vreg"]}


def compare(found, model_hz, sweep_error=SWEEP_ERROR):
    """Frequency of a count, its difference from the model's, and the tolerance on that difference, in Hz.

    One count is the counter's own resolution, since a window holds a whole
    number of mon_clk edges, and the sweep's error adds to it.
    """
    frequency = count.frequency(found)
    if not model_hz > 0:
        raise measure.MeasurementError(f"model frequency {model_hz!r} is not positive")
    tolerance = count.frequency(1) + sweep_error * model_hz
    return {"frequency": frequency, "difference": frequency - model_hz, "tolerance": tolerance,
            "within": abs(frequency - model_hz) <= tolerance}


def run(corner):
    folder = corner["dir"]
    netlist_text = corner["netlist"].read_text()
    taps = search.tap_levels(corner, folder)
    if len(taps) != chain.TAPS:
        raise measure.MeasurementError(f"the tap string has {len(taps)} taps, not {chain.TAPS}")
    netlist, compiled, liberty = monitor.synthesise(folder, corner["process"])
    flops, pins = monitor.clock_load(netlist, liberty)
    log(f"counter: {flops} flops on mon_clk, {pins * 1e15:.1f} fF of clock pins")

    # one thread a limit, each the model's sweep and then the chain's run
    with ThreadPoolExecutor(max_workers=len(LIMITS)) as pool:
        runs = {tap: pool.submit(limit_run, corner, taps, tap, compiled, pins + monitor.MON_CLK_WIRE, netlist_text)
                for tap in LIMITS}
        results = {tap: future.result() for tap, future in runs.items()}

    failed = False
    for tap in LIMITS:
        result = results[tap]
        figures = compare(result["count"], result["model"])
        if result["count"] != result["edges"]:
            log(f"T{tap}: the counter counted {result['count']} where mon_clk gave {result['edges']} edges")
            failed = True
        if not figures["within"]:
            log(f"T{tap}: {figures['frequency'] / 1e6:.4f} MHz lies {figures['difference'] / 1e6:+.3f} MHz from "
                f"the model's {result['model'] / 1e6:.3f} MHz, beyond {figures['tolerance'] / 1e6:.3f} MHz")
            failed = True
        print(f"t{tap}_vctrl_v = {taps[tap]:.5f}")
        print(f"t{tap}_vreg_v = {result['vreg']:.5f}")
        print(f"t{tap}_vreg_drift_mv = {result['drift'] * 1e3:.3f}")
        print(f"t{tap}_model_vreg_v = {result['model_vreg']:.5f}")
        print(f"t{tap}_count = {result['count']}")
        print(f"t{tap}_edges = {result['edges']}")
        print(f"t{tap}_frequency_mhz = {figures['frequency'] / 1e6:.4f}")
        print(f"t{tap}_model_mhz = {result['model'] / 1e6:.4f}")
        print(f"t{tap}_difference_mhz = {figures['difference'] / 1e6:.4f}")
        print(f"t{tap}_tolerance_mhz = {figures['tolerance'] / 1e6:.4f}")
        print(f"t{tap}_cpu_s = {result['cpu']:.0f}")
    return 1 if failed else 0
